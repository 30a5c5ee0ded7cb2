#include "fit.h"
#include "loop.h"
#include "check.h"
#include "params_case.h"
#include "throws.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

using namespace elk;

namespace {

constexpr double pi = 3.14159265358979323846;

// a filter far above the loop and no delay, so the loop is first order and its closed-loop
// bandwidth is Kpd Kvco / N exactly
Params first_order()
{
    Params p;
    p.vdda_v = p.vcore_v = 1.8;
    p.pd_high_v = 1.8;
    p.pd_low_v = 0;
    p.rpd_ohm = 0;
    p.r1_ohm = p.r2_ohm = 1;
    p.c1_f = p.c2_f = 1e-15;
    p.div_delay_s = p.div4_delay_s = 0;
    p.lo_on_v = 0.4, p.lo_off_v = 0.5, p.hi_on_v = 1.4, p.hi_off_v = 1.3;
    return p;
}

double analytic_bandwidth(double kvco_hz_per_v)
{
    return 1.8 / pi * std::abs(kvco_hz_per_v) / 16;
}

// points at vdda/6, every sixteenth from 3/16 to 13/16 and 5/6, falling at slope_low below
// knee_v and slope_high above it, through freq_hz at through_v
BandCurve two_slopes(double slope_low, double slope_high, double knee_v, double through_v, double freq_hz)
{
    auto line = [&](double v) {
        double at_knee = through_v >= knee_v ? freq_hz + slope_high * (through_v - knee_v)
                                             : freq_hz - slope_low * (knee_v - through_v);
        return v >= knee_v ? at_knee - slope_high * (v - knee_v) : at_knee + slope_low * (knee_v - v);
    };
    std::vector<double> volts{1.8 / 6}, hz;
    for (int k = 3; k <= 13; ++k)
        volts.push_back(1.8 * k / 16);
    volts.push_back(1.8 * 5 / 6);
    for (double v : volts)
        hz.push_back(line(v));
    return BandCurve(volts, hz);
}

void constant_gain()
{
    auto p = first_order();
    p.curves[20] = two_slopes(40e6, 40e6, 0.9, 0.9, 800e6);
    auto held = judge_held(p);
    double want = analytic_bandwidth(40e6);
    near(held.bw_min.value, want, 1e-4 * want, "constant gain: least bandwidth is Kpd Kvco / N");
    near(held.bw_max.value, want, 1e-4 * want, "constant gain: greatest bandwidth is Kpd Kvco / N");
    near(held.pm_min.value, 90, 0.01, "constant gain: first-order phase margin");
    near(held.bw_min.kvco_hz_per_v, -40e6, 1, "constant gain: Kvco where the least falls");
    check(held.bw_min.band == 20, "constant gain: the band judged");
    check(long(held.rows.size()) == held.points, "constant gain: one table row a judged point");
    near(held.rows.front().bandwidth_hz, want, 1e-4 * want, "constant gain: the table's bandwidth");
    near(held.rows.back().phase_margin_deg, 90, 0.01, "constant gain: the table's phase margin");
    check(held.rows.front().vctrl_v < held.rows.back().vctrl_v, "constant gain: the table runs up in vctrl");

    // every grid point of the window, both edges included, no coarser than vdda/64
    auto grid = held_grid(p);
    near(grid.front(), 0.4, 1e-12, "grid starts at lo's assert level");
    near(grid.back(), 1.4, 1e-12, "grid ends at hi's assert level");
    bool fine = true;
    for (size_t k = 0; k + 1 < grid.size(); ++k)
        fine = fine && grid[k + 1] - grid[k] <= 1.8 / 64 + 1e-12 && grid[k + 1] > grid[k];
    check(fine, "grid steps of vdda/64 or less");
    check(held.points == long(grid.size()), "every grid point judged: " + std::to_string(held.points));
    near(held.vctrl_min_v, 0.4, 1e-12, "held window from lo_on_v");
    near(held.vctrl_max_v, 1.4, 1e-12, "held window to hi_on_v");

    // with a divider delay the phase margin falls by the crossover's phase lag
    p.div_delay_s = 1e-9;
    auto delayed = judge_held(p);
    double lag = 2 * pi * want * 1e-9 * 180 / pi;
    near(delayed.pm_min.value, 90 - lag, 0.02, "constant gain: phase margin less the delay's lag");
}

void worst_where()
{
    // low gain at the bottom of the window: the least bandwidth falls there, the greatest and
    // the least margin at the top. the monotone cubic bends the slope past either end slope on
    // the two spans next to the knee, so the figures are bounded by the two slopes' loops
    auto p = first_order();
    p.div_delay_s = 2e-9;
    p.curves[20] = two_slopes(10e6, 50e6, 0.9, 0.9, 800e6);
    auto low_first = judge_held(p);
    check(low_first.bw_min.value <= analytic_bandwidth(10e6) * 1.001 && low_first.bw_min.value > 0,
          "low at the bottom: least bandwidth at or under the low slope's");
    check(low_first.bw_min.vctrl_v < 0.9, "low at the bottom: least bandwidth below the knee, at "
                                              + std::to_string(low_first.bw_min.vctrl_v) + " V");
    check(low_first.bw_max.value >= analytic_bandwidth(50e6) * 0.999, "low at the bottom: greatest bandwidth");
    check(low_first.bw_max.vctrl_v > 0.9, "low at the bottom: greatest bandwidth above the knee");
    check(low_first.pm_min.vctrl_v > 0.9, "low at the bottom: least phase margin above the knee");
    near(low_first.bw_min.kvco_hz_per_v, -low_first.bw_min.value * 16 * pi / 1.8, 0.01 * 4e6,
         "low at the bottom: Kvco reported with the least bandwidth");

    // the same with the slopes swapped
    p.curves[20] = two_slopes(50e6, 10e6, 0.9, 0.9, 800e6);
    auto low_last = judge_held(p);
    check(low_last.bw_min.value <= analytic_bandwidth(10e6) * 1.001, "low at the top: least bandwidth");
    check(low_last.bw_min.vctrl_v > 0.9, "low at the top: least bandwidth above the knee, at "
                                             + std::to_string(low_last.bw_min.vctrl_v) + " V");
    check(low_last.bw_max.vctrl_v < 0.9, "low at the top: greatest bandwidth below the knee");
    check(low_last.pm_min.vctrl_v < 0.9, "low at the top: least phase margin below the knee");

    // far from the knee the slopes are exact
    auto far = first_order();
    far.hi_on_v = 0.75;
    far.curves[20] = two_slopes(10e6, 50e6, 1.2, 0.9, 800e6);
    auto bottom = judge_held(far);
    near(bottom.bw_min.value, analytic_bandwidth(10e6), 1e-4 * analytic_bandwidth(10e6), "low slope alone: bandwidth");

    // of two bands the one with less gain holds the least, whichever comes first
    for (bool low_band_first : {true, false}) {
        auto q = first_order();
        q.curves[low_band_first ? 20 : 21] = two_slopes(15e6, 15e6, 0.9, 0.9, 790e6);
        q.curves[low_band_first ? 21 : 20] = two_slopes(45e6, 45e6, 0.9, 0.9, 810e6);
        auto two = judge_held(q);
        std::string order = low_band_first ? " (low band first)" : " (low band last)";
        check(two.bw_min.band == (low_band_first ? 20 : 21), "two bands: least bandwidth in the low-gain band" + order);
        check(two.bw_max.band == (low_band_first ? 21 : 20), "two bands: greatest bandwidth in the high-gain band" + order);
        check(two.points == 2 * long(held_grid(q).size()), "two bands: both judged" + order);
    }
}

void range_only()
{
    // only the part of a band inside 704 to 896 MHz counts: 30 MHz/V over the window from
    // 910 MHz at lo_on_v crosses 896 MHz at 0.4 + 14/30 V
    auto p = first_order();
    p.curves[5] = two_slopes(30e6, 30e6, 0.9, 0.4, 910e6);
    p.curves[6] = two_slopes(30e6, 30e6, 0.9, 0.9, 1500e6);
    auto held = judge_held(p);
    int inside = 0;
    for (double v : held_grid(p))
        inside += v >= 0.4 + 14.0 / 30;
    check(held.points == inside, "part of a band in range: " + std::to_string(held.points) + " points, want "
                                     + std::to_string(inside));
    check(serving_bands(p) == std::vector<int>{5}, "serving bands: the one in range");

    // 800 MHz points inside the window, and none in a band that misses it there
    p.curves[7] = two_slopes(20e6, 60e6, 0.9, 1.2, 800e6);
    auto crossings = held_crossings(p, 800e6, p.vcore_v);
    check(crossings.size() == 1 && crossings[0].first == 7, "800 MHz point in band 7 alone");
    if (!crossings.empty())
        near(crossings[0].second, 1.2, 1e-6, "800 MHz point's vctrl");
}

// curves at two vcore levels: the gain is judged at every rail level, and a band that serves only
// at the higher level is judged there
void rail_levels()
{
    auto p = first_order();
    p.curve_vcore_low_v = rail_low_v;
    p.curve_vcore_high_v = rail_high_v;
    p.curves[20] = two_slopes(40e6, 40e6, 0.9, 0.9, 800e6);
    p.curves_high[20] = two_slopes(20e6, 20e6, 0.9, 0.9, 880e6);
    p.curves[5] = two_slopes(30e6, 30e6, 0.9, 0.9, 600e6);
    p.curves_high[5] = two_slopes(30e6, 30e6, 0.9, 0.9, 760e6);
    check(serving_bands(p) == std::vector<int>{5, 20}, "rail levels: a band serving at the higher level alone");

    auto held = judge_held(p);
    near(held.bw_min.value, analytic_bandwidth(20e6), 1e-4 * analytic_bandwidth(20e6), "rail levels: least at the flatter level");
    near(held.bw_min.vcore_v, rail_high_v, 1e-9, "rail levels: the least falls at 1.89 V");
    near(held.bw_max.value, analytic_bandwidth(40e6), 1e-4 * analytic_bandwidth(40e6), "rail levels: greatest at the steeper level");
    near(held.bw_max.vcore_v, rail_low_v, 1e-9, "rail levels: the greatest falls at 1.71 V");

    // band 5 runs at 600 MHz at 1.71 V, so only its points from about 1.78 V of vcore are judged
    bool low_judged = false, high_judged = false;
    for (const auto& row : held.rows)
        if (row.band == 5) {
            low_judged = low_judged || row.vcore_v < 1.75;
            high_judged = high_judged || row.vcore_v > 1.85;
        }
    check(high_judged && !low_judged, "rail levels: band 5 judged only where it serves");

    // swapped levels give the extremes at the other ends
    std::swap(p.curves[20], p.curves_high[20]);
    auto swapped = judge_held(p);
    near(swapped.bw_min.vcore_v, rail_low_v, 1e-9, "rail levels swapped: the least falls at 1.71 V");
}

void refused()
{
    auto p = first_order();
    p.curves[20] = two_slopes(40e6, 40e6, 0.9, 0.9, 800e6);

    auto empty = p;
    empty.lo_on_v = empty.hi_on_v = 0.9;
    check(throws([&] { judge_held(empty); }), "held window empty");
    auto reversed = p;
    std::swap(reversed.lo_on_v, reversed.hi_on_v);
    check(throws([&] { judge_held(reversed); }), "held window reversed");

    auto none = first_order();
    none.curves[20] = two_slopes(40e6, 40e6, 0.9, 0.9, 1500e6);
    check(throws([&] { judge_held(none); }), "no point judged fails");
    check(throws([&] { judge_held(first_order()); }), "no band at all fails");

    auto coarse = first_order();
    coarse.curves[20] = BandCurve({0.3, 0.9, 1.5}, {824e6, 800e6, 776e6});
    check(throws([&] { judge_held(coarse); }), "a serving band on three points fails");
    auto short_curve = first_order();
    std::vector<double> volts, hz;
    for (int k = 4; k <= 13; ++k) {
        volts.push_back(1.8 * k / 16);
        hz.push_back(836e6 - 40e6 * volts.back());
    }
    short_curve.curves[20] = BandCurve(volts, hz);
    check(throws([&] { judge_held(short_curve); }), "a serving band whose points stop inside the window fails");

    // a coarse band out of range is left alone
    auto aside = p;
    aside.curves[40] = BandCurve({0.3, 0.9, 1.5}, {524e6, 500e6, 476e6});
    check(!throws([&] { judge_held(aside); }), "a coarse band out of range is not judged");
}


// a cubic of known coefficients is fitted exactly, and a line is found through errors that
// cancel in the least-squares sense
void polynomial()
{
    std::vector<double> x, y;
    for (int k = 0; k <= 6; ++k) {
        x.push_back(-1 + k / 3.0);
        y.push_back(2 - 3 * x.back() + 0.5 * x.back() * x.back() + 0.25 * std::pow(x.back(), 3));
    }
    auto cubic = fit_polynomial(x, y, 3);
    check(cubic.size() == 4, "polynomial: four coefficients of a cubic");
    if (cubic.size() == 4) {
        near(cubic[0], 2, 1e-9, "polynomial: constant term");
        near(cubic[1], -3, 1e-9, "polynomial: linear term");
        near(cubic[2], 0.5, 1e-9, "polynomial: square term");
        near(cubic[3], 0.25, 1e-9, "polynomial: cube term");
    }

    auto line = fit_polynomial({-1, 0, 1}, {1 - 2 + 0.1, 1 - 0.2, 1 + 2 + 0.1}, 1);
    near(line[0], 1, 1e-12, "polynomial: line through cancelling errors, offset");
    near(line[1], 2, 1e-12, "polynomial: line through cancelling errors, slope");

    check(throws([] { fit_polynomial({0, 1, 2}, {1, 2, 3}, 3); }), "polynomial: fewer points than coefficients");
    check(throws([] { fit_polynomial({0, 1, 2, 3}, {1, 2, 3}, 2); }), "polynomial: a value missing");
    check(throws([] { fit_polynomial({0, 1, 1, 1}, {1, 2, 2, 2}, 2); }), "polynomial: two distinct points for a quadratic");
    check(throws([] { fit_polynomial({0, 1, NAN, 3}, {1, 2, 3, 4}, 2); }), "polynomial: a point that is not a number");
}

// a band that falls 40 MHz/V at 0.9 V and bends with vctrl, read at five points
double bent_hz(double v)
{
    double d = v - 0.9;
    return 800e6 - 40e6 * d + 8e6 * d * d - 5e6 * d * d * d;
}

double bent_slope(double v)
{
    double d = v - 0.9;
    return -40e6 + 16e6 * d - 15e6 * d * d;
}

BandCurve bent_fit(const std::vector<double>& volts)
{
    std::vector<double> hz;
    for (double v : volts)
        hz.push_back(bent_hz(v));
    return BandCurve::fitted(volts, hz);
}

void fitted_curve()
{
    std::vector<double> volts{0.38, 0.64, 0.9, 1.16, 1.42};
    auto curve = bent_fit(volts);
    check(curve.is_fitted(), "fitted curve: marked as fitted");
    for (double v : {0.4, 0.7, 0.9, 1.05, 1.4}) {
        near(curve.value(v), bent_hz(v), 1e-3, "fitted curve: value at " + std::to_string(v) + " V");
        near(curve.slope(v), bent_slope(v), 1e-3, "fitted curve: slope at " + std::to_string(v) + " V");
    }
    near(curve.misfit(), 0, 1e-12, "fitted curve: no misfit on a cubic");

    // straight beyond the end points, on the end slopes
    near(curve.slope(0.2), bent_slope(0.38), 1e-3, "fitted curve: slope below the points");
    near(curve.value(0.2), bent_hz(0.38) - 0.18 * bent_slope(0.38), 1e-3, "fitted curve: value below the points");
    near(curve.slope(1.6), bent_slope(1.42), 1e-3, "fitted curve: slope above the points");

    // a point read 0.4 MHz high at the middle leaves a misfit and pulls the fit a fifth of it
    std::vector<double> hz;
    for (double v : volts)
        hz.push_back(bent_hz(v) + (v == 0.9 ? 0.4e6 : 0));
    auto bumped = BandCurve::fitted(volts, hz);
    check(bumped.misfit() > 1e-4 && bumped.misfit() < 5e-4, "fitted curve: misfit of a bumped point, "
                                                              + std::to_string(bumped.misfit()));
    check(bumped.value(0.9) - bent_hz(0.9) > 0.1e6 && bumped.value(0.9) - bent_hz(0.9) < 0.4e6,
          "fitted curve: a bumped point pulls the fit part of the way");

    check(throws([] { bent_fit({0.38, 0.9, 1.42}); }), "fitted curve: three points");
    check(throws([] { BandCurve::fitted({0.38, 0.64, 0.9, 1.16}, {800e6, 780e6, 820e6, 790e6}); }),
          "fitted curve: points that turn");
    check(throws([] { BandCurve::fitted({0.38, 0.64, 0.64, 1.16}, {800e6, 790e6, 780e6, 770e6}); }),
          "fitted curve: a point repeated");
}

// the held window judged on fitted curves: a straight band gives the first-order loop, and a
// fit that stops inside the window is refused
void fitted_held()
{
    auto p = first_order();
    std::vector<double> volts{0.39, 0.64, 0.9, 1.15, 1.41}, hz;
    for (double v : volts)
        hz.push_back(836e6 - 40e6 * v);
    p.curves[20] = BandCurve::fitted(volts, hz);
    auto held = judge_held(p);
    double want = analytic_bandwidth(40e6);
    near(held.bw_min.value, want, 1e-4 * want, "fitted held: least bandwidth is Kpd Kvco / N");
    near(held.bw_max.value, want, 1e-4 * want, "fitted held: greatest bandwidth is Kpd Kvco / N");
    check(held.points == long(held_grid(p).size()), "fitted held: every grid point judged");

    // the bent band's least gain is at the top of the window and its greatest at the bottom
    auto bent = first_order();
    bent.curves[20] = bent_fit({0.39, 0.64, 0.9, 1.15, 1.41});
    auto judged = judge_held(bent);
    near(judged.bw_min.value, analytic_bandwidth(bent_slope(1.4)), 1e-3 * analytic_bandwidth(40e6),
         "fitted held: least bandwidth at the top edge");
    near(judged.bw_max.value, analytic_bandwidth(bent_slope(0.4)), 1e-3 * analytic_bandwidth(40e6),
         "fitted held: greatest bandwidth at the bottom edge");

    auto inside = first_order();
    inside.curves[20] = BandCurve::fitted({0.5, 0.7, 0.9, 1.1, 1.41}, {816e6, 808e6, 800e6, 792e6, 779.6e6});
    check(throws([&] { judge_held(inside); }), "fitted held: a fit that starts inside the window fails");
}

// fit lines in a parameter file, and the lines that must fail
void fit_lines()
{
    std::string dir = "/tmp/model_test_held";
    auto write = case_writer(dir);
    std::string scalars = block_scalars +
        "curve_vcore_low_v = 1.71\ncurve_vcore_high_v = 1.89\n";
    std::string low = "fit 20 0.4 8.2e8 0.65 8.1e8 0.9 8.0e8 1.15 7.9e8 1.4 7.8e8\n";
    std::string high = "fit_high 20 0.4 9.2e8 0.65 9.1e8 0.9 9.0e8 1.15 8.9e8 1.4 8.8e8\n";

    auto p = read_params(write("fit.txt", scalars + low + high));
    check(p.curves[20].is_fitted() && p.curves_high[20].is_fitted(), "fit lines: both levels fitted");
    near(p.ring_slope(20, 0.9, 1.8), -40e6, 1e-3, "fit lines: slope between the levels");
    near(p.ring_freq(20, 0.9, 1.89), 9.0e8, 1e-3, "fit lines: the higher level through its point");

    auto mixed = read_params(write("mixed.txt", scalars + low + "curve_high 20 0.4 9.2e8 0.9 9.0e8 1.4 8.8e8\n"));
    check(mixed.curves[20].is_fitted() && !mixed.curves_high[20].is_fitted(), "fit lines: a curve beside a fit");

    auto fails = [&](const std::string& name, const std::string& body, const std::string& what) {
        std::string message;
        try {
            read_params(write(name, scalars + body));
        } catch (const std::exception& error) {
            message = error.what();
        }
        check(message.rfind(dir + "/" + name + ":", 0) == 0, "fit lines: " + what + " fails naming its line: " + message);
    };
    fails("three.txt", "fit 20 0.4 8.2e8 0.9 8.0e8 1.4 7.8e8\n" + high, "three points");
    fails("garbled.txt", "fit 20 0.4 8.2e8 0.65 8.1x8 0.9 8.0e8 1.15 7.9e8 1.4 7.8e8\n" + high, "a garbled number");
    fails("odd.txt", "fit 20 0.4 8.2e8 0.65 8.1e8 0.9 8.0e8 1.15 7.9e8 1.4\n" + high, "an odd count");
    fails("turns.txt", "fit 20 0.4 8.2e8 0.65 8.1e8 0.9 8.4e8 1.15 7.9e8 1.4 7.8e8\n" + high, "points that turn");
    fails("twice.txt", low + high + "curve 20 0.4 8.2e8 0.9 8.0e8 1.4 7.8e8\n", "a band given as a fit and a curve");
    check(throws([&] { read_params(write("no_high.txt", scalars + low)); }), "fit lines: a fit without its higher level");
}

}

int main()
{
    constant_gain();
    worst_where();
    range_only();
    rail_levels();
    refused();
    polynomial();
    fitted_curve();
    fitted_held();
    fit_lines();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
