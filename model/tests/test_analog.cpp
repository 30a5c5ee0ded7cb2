#include "analog.h"
#include "check.h"
#include "params_case.h"
#include "throws.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <algorithm>
#include <functional>
#include <string>

using namespace elk;

namespace {

constexpr double pi = 3.14159265358979323846;

// a flat or linear ring around 800 MHz, the filter of the lpf block
Params linear_params(double kvco_hz_per_v)
{
    Params p;
    p.vdda_v = p.vcore_v = 1.8;
    p.pd_high_v = 1.8;
    p.pd_low_v = 0;
    p.rpd_ohm = 440;
    p.r1_ohm = 20e3;
    p.c1_f = 0.72e-12;
    p.r2_ohm = 60e3;
    p.c2_f = 0.24e-12;
    p.div_delay_s = 300e-12;
    p.div4_delay_s = 150e-12;
    p.lo_on_v = 0.44, p.lo_off_v = 0.46, p.hi_on_v = 1.36, p.hi_off_v = 1.34;
    std::array<double, 7> hz{};
    for (size_t k = 0; k < hz.size(); ++k)
        hz[k] = 800e6 + kvco_hz_per_v * (band_line_fractions[k] - 0.5) * 1.8;
    p.curves.fill(band_line_curve(1.8, hz));
    return p;
}

void ladder_step()
{
    double ra = 20440, c1 = 0.72e-12, r2 = 60e3, c2 = 0.24e-12;
    Ladder ladder(ra, c1, r2, c2);

    // poles of 1 + a1 s + a2 s^2, found apart from the ladder's own algebra
    double a1 = ra * c1 + r2 * c2 + ra * c2, a2 = ra * c1 * r2 * c2;
    double root = std::sqrt(a1 * a1 - 4 * a2);
    double p1 = (-a1 + root) / (2 * a2), p2 = (-a1 - root) / (2 * a2);
    near(ladder.pole(0), p1, 1e-9 * std::abs(p1), "ladder slow pole");
    near(ladder.pole(1), p2, 1e-9 * std::abs(p2), "ladder fast pole");

    // unit step from rest, one jump against many small ones
    for (double t : {2e-9, 10e-9, 40e-9, 150e-9}) {
        double want = 1 + (p2 * std::exp(p1 * t) - p1 * std::exp(p2 * t)) / (p1 - p2);
        Ladder once(ra, c1, r2, c2);
        once.advance(1.0, t);
        near(once.v2(), want, 1e-9, "ladder step at " + std::to_string(t * 1e9) + " ns");
        Ladder steps(ra, c1, r2, c2);
        for (int k = 0; k < 1000; ++k)
            steps.advance(1.0, t / 1000);
        near(steps.v2(), want, 1e-9, "ladder step in 1000 parts at " + std::to_string(t * 1e9) + " ns");
    }

    // mid node and the integral from a charged start
    Ladder charged(ra, c1, r2, c2);
    charged.set(1.2, 0.6);
    auto v2 = charged.v2_trajectory(0.0);
    double sum = 0, dt = 1e-12;
    for (int k = 0; k < 50000; ++k)
        sum += dt * (v2.at(k * dt) + v2.at((k + 1) * dt)) / 2;
    near(v2.integral(50e-9), sum, 1e-6 * sum, "ladder integral over 50 ns");
    near(charged.v1_trajectory(0.0).at(0), 1.2, 1e-12, "mid node at the start");

    // current into c2 only through r2: v2 starts flat
    Ladder flat(ra, c1, r2, c2);
    auto rising = flat.v2_trajectory(1.0);
    check(rising.at(1e-12) < 1e-6 && rising.at(1e-12) > 0, "output leaves rest with zero slope");
}

void curve()
{
    std::array<double, 7> hz{};
    for (size_t k = 0; k < hz.size(); ++k)
        hz[k] = 900e6 - 40e6 * band_line_fractions[k] * 1.8;
    auto straight = band_line_curve(1.8, hz);
    near(straight.value(0.77), 900e6 - 40e6 * 0.77, 1, "straight curve inside");
    near(straight.value(0.1), 900e6 - 40e6 * 0.1, 1, "straight curve below the window");
    near(straight.slope(1.1), -40e6, 1, "straight curve slope");

    // a bent curve stays monotone between points
    hz = {1000e6, 990e6, 950e6, 949e6, 948e6, 900e6, 899e6};
    auto bent = band_line_curve(1.8, hz);
    double last = 2e9;
    bool monotone = true;
    for (double v = 0.3; v < 1.5; v += 0.001) {
        double f = bent.value(v);
        monotone = monotone && f <= last;
        last = f;
    }
    check(monotone, "bent curve monotone");
    near(bent.value(0.9), 949e6, 1e-3, "bent curve through its points");

    // three uneven points, and straight lines beyond them with the end slopes
    BandCurve three({0.3, 0.9, 1.5}, {820e6, 800e6, 760e6});
    near(three.value(0.9), 800e6, 1e-3, "three points through the middle one");
    near(three.slope(0.2), (800e6 - 820e6) / 0.6, 1, "three points: slope below the first");
    near(three.value(1.7), 760e6 + 0.2 * (760e6 - 800e6) / 0.6, 1, "three points: straight above the last");
    check(std::abs(three.slope(1.4)) > std::abs(three.slope(0.4)), "three points steeper where the points fall faster");

    // the same line through 3 and through 13 points gives the same slope
    std::vector<double> volts, line;
    for (int k = 3; k <= 13; ++k) {
        volts.push_back(1.8 * k / 16);
        line.push_back(900e6 - 30e6 * volts.back());
    }
    BandCurve fine(volts, line);
    for (double v : {0.4, 0.77, 1.2, 1.5})
        near(fine.slope(v), -30e6, 1, "thirteen points on a line at " + std::to_string(v) + " V");

    check(throws([] { BandCurve({0.3, 0.9}, {800e6, 790e6}); }), "curve: two points");
    check(throws([] { BandCurve({0.3, 0.9, 0.6}, {800e6, 790e6, 780e6}); }), "curve: points out of order");
    check(throws([] { BandCurve({0.3, 0.9, 0.9}, {800e6, 790e6, 780e6}); }), "curve: a point repeated");
    check(throws([] { BandCurve({0.3, 0.6, 0.9}, {800e6, -790e6, 780e6}); }), "curve: a negative frequency");
    check(throws([] { BandCurve({0.3, 0.6, 0.9}, {800e6, 790e6}); }), "curve: a frequency missing");
    check(throws([] { BandCurve().value(0.9); }), "curve: an empty curve evaluated");
}

void params_file()
{
    std::string dir = "/tmp/model_test_params";
    auto write = case_writer(dir);
    std::string scalars = block_scalars;
    std::string table;
    for (int band = 0; band < band_count; ++band) {
        table += "band " + std::to_string(band);
        for (int k = 0; k < 7; ++k)
            table += " " + std::to_string(1e9 - 5e6 * band - 30e6 * k);
        table += "\n";
    }

    auto p = read_params(write("good.txt", "# header\n" + scalars + table + "# comment\n"));
    near(p.pd_high_v, 1.79, 1e-12, "params scalar");
    near(p.curves[63].hz()[6], 1e9 - 5e6 * 63 - 180e6, 1e-3, "params last band");
    near(p.curves[63].volts()[6], 1.5, 1e-12, "params band line at 5/6 of vdda");
    near(p.ring_freq(20, 0.9, 1.71), p.ring_freq(20, 0.9, 1.89), 1e-3, "params: one vcore level ignores vcore");
    check(throws([&] { p.vcore_slope(20, 0.9); }), "params: no vcore slope from one level");

    check(throws([&] { read_params(dir + "/absent.txt"); }), "params: missing file");
    check(throws([&] { read_params(write("no_rpd.txt", scalars.substr(scalars.find("r1_ohm")) + table)); }),
          "params: missing entry");
    check(throws([&] { read_params(write("garbled.txt", scalars + "c2_f = 2.4e-1x\n" + table)); }),
          "params: garbled value");
    check(throws([&] { read_params(write("twice.txt", scalars + "rpd_ohm = 400\n" + table)); }),
          "params: repeated entry");
    check(throws([&] { read_params(write("short.txt", scalars + table + "band 3 1e9 1e9\n")); }),
          "params: short band line");
    auto partial = read_params(write("band63.txt", scalars + table.substr(0, table.rfind("band 63"))));
    check(throws([&] { partial.ring_freq(63, 0.9, 1.8); }), "params: a missing band fails where it is used");
    check(!throws([&] { partial.ring_freq(62, 0.9, 1.8); }), "params: the bands present still serve");
    check(throws([&] { read_params(write("noband.txt", scalars)); }), "params: no band at all");
    std::string swapped = scalars;
    swapped.replace(swapped.find("lo_on_v = 0.44"), 14, "lo_on_v = 0.48");
    check(throws([&] { read_params(write("swapped.txt", swapped + table)); }), "params: thresholds swapped");

    // curve lines beside band lines, and band lines before vdda_v
    std::string curve3 = "curve 63 0.3 7.6e8 0.9 7.4e8 1.5 7.0e8\n";
    std::string no63 = table.substr(0, table.rfind("band 63"));
    auto mixed = read_params(write("curve.txt", no63 + scalars + curve3));
    near(mixed.ring_freq(63, 0.9, 1.8), 7.4e8, 1e-3, "params: curve line through its point");
    near(mixed.curves[62].volts()[0], 0.3, 1e-12, "params: band line read before vdda_v");
    auto message = [&](const std::string& name, const std::string& body) {
        try {
            read_params(write(name, body));
        } catch (const std::exception& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };
    std::string lines = scalars + no63;
    int line = 1 + int(std::count(lines.begin(), lines.end(), '\n'));
    std::string where = dir + "/bad_curve.txt:" + std::to_string(line) + ":";
    for (const auto& [body, what] : {std::pair{"curve 63 0.3 7.6e8 0.9 7.4e8\n", "too few points"},
                                     std::pair{"curve 63 0.9 7.6e8 0.3 7.4e8 1.5 7.0e8\n", "points out of order"},
                                     std::pair{"curve 63 0.3 7.6e8 0.9 7.4e8 1.5\n", "an odd count"},
                                     std::pair{"curve 63 0.3 7.6e8 0.9 7.4x8 1.5 7.0e8\n", "a garbled number"},
                                     std::pair{"curve 63 0.3 7.6e8 0.9 0 1.5 7.0e8\n", "a zero frequency"},
                                     std::pair{"curve 62 0.3 7.6e8 0.9 7.4e8 1.5 7.0e8\n", "a band given twice"},
                                     std::pair{"curve 64 0.3 7.6e8 0.9 7.4e8 1.5 7.0e8\n", "a band out of range"}}) {
        auto text = message("bad_curve.txt", lines + body);
        check(text.rfind(where, 0) == 0, std::string("params: curve line with ") + what + " names its line: " + text);
    }
    check(throws([&] { read_params(write("bad_band.txt", scalars + "band 3 1e9 1e9 -1e9 1e9 1e9 1e9 1e9\n")); }),
          "params: band line with a negative frequency");

    // curves at two vcore levels, straight between them
    std::string levels = "curve_vcore_low_v = 1.71\ncurve_vcore_high_v = 1.89\n", high;
    for (int band = 0; band < band_count; ++band) {
        high += "curve_high " + std::to_string(band);
        for (int k = 0; k < 3; ++k)
            high += " " + std::to_string(0.3 + 0.6 * k) + " " + std::to_string(1.2e9 - 5e6 * band - 60e6 * k);
        high += "\n";
    }
    auto two = read_params(write("two.txt", scalars + table + levels + high));
    double low_at = 1e9 - 5e6 * 20 - 90e6, high_at = 1.2e9 - 5e6 * 20 - 60e6;
    near(two.curves[20].value(0.9), low_at, 1e-3, "two levels: the lower curve at its point");
    near(two.ring_freq(20, 0.9, 1.71), low_at, 1e-3, "two levels: the lower level");
    near(two.ring_freq(20, 0.9, 1.89), high_at, 1e-3, "two levels: the higher level");
    near(two.ring_freq(20, 0.9, 1.80), (low_at + high_at) / 2, 1e-3, "two levels: halfway between");
    near(two.ring_freq(20, 0.9, 1.98), high_at + (high_at - low_at) / 2, 1e-3, "two levels: straight beyond the higher");
    near(two.vcore_slope(20, 0.9), (high_at - low_at) / 0.18, 1e-3, "two levels: vcore slope");
    near(two.ring_slope(20, 0.9, 1.89), two.curves_high[20].slope(0.9), 1e-3, "two levels: slope at the higher level");
    near(two.ring_slope(20, 0.9, 1.80), (two.curves[20].slope(0.9) + two.curves_high[20].slope(0.9)) / 2, 1e-3,
         "two levels: slope halfway between");
    check(two.rail_grid().size() == size_t(rail_grid_steps + 1), "two levels: the rail grid");
    near(two.rail_grid().front(), 1.71, 1e-12, "two levels: rail grid from 1.71 V");
    near(two.rail_grid().back(), 1.89, 1e-12, "two levels: rail grid to 1.89 V");
    check(p.rail_grid().size() == 1 && std::abs(p.rail_grid()[0] - 1.8) < 1e-12, "one level: the corner's vcore alone");

    std::string high62 = high.substr(0, high.rfind("curve_high 63"));
    check(throws([&] { read_params(write("high62.txt", scalars + table + levels + high62)); }),
          "two levels: a band without its higher curve");
    check(throws([&] { read_params(write("no_levels.txt", scalars + table + high)); }),
          "two levels: higher curves without the levels");
    check(throws([&] { read_params(write("one_level.txt", scalars + table + "curve_vcore_low_v = 1.71\n" + high)); }),
          "two levels: one level named");
    check(throws([&] { read_params(write("reversed_levels.txt", scalars + table + "curve_vcore_low_v = 1.89\ncurve_vcore_high_v = 1.71\n" + high)); }),
          "two levels: levels reversed");
    check(throws([&] { read_params(write("high_twice.txt", scalars + table + levels + high + "curve_high 3 0.3 1e9 0.9 9e8 1.5 8e8\n")); }),
          "two levels: a higher curve given twice");
}

void run(Analog& analog, double until, const std::function<void(Event)>& each = {})
{
    while (analog.time() < until) {
        auto event = analog.step(until);
        if (each)
            each(event);
    }
}

void divider_edges()
{
    auto p = linear_params(0);
    Analog analog(p);
    analog.band = 10;
    analog.ring_en = true;
    analog.odiv = 0;
    analog.preset(0.9, 0.9, 0, false, false);
    std::vector<double> div_rises, div4_rises;
    bool div = false, div4 = false;
    run(analog, 200e-9, [&](Event event) {
        if (event == Event::div && analog.div() && !div)
            div_rises.push_back(analog.time());
        if (event == Event::div4 && analog.div4() && !div4)
            div4_rises.push_back(analog.time());
        div = analog.div();
        div4 = analog.div4();
    });

    // with no reference the detector sits low, so vctrl decays and the ring stays at 800 MHz
    check(div_rises.size() == 10, "div rises in 200 ns: " + std::to_string(div_rises.size()));
    if (div_rises.size() >= 2) {
        near(div_rises[0], 8 / 800e6 + 300e-12, 1e-15, "first div rise, 8 ring edges and the delay");
        near(div_rises[1] - div_rises[0], 20e-9, 1e-15, "div period");
    }
    if (div4_rises.size() >= 2) {
        near(div4_rises[0], 2 / 800e6 + 150e-12, 1e-15, "first div4 rise, 2 ring edges and the delay");
        near(div4_rises[1] - div4_rises[0], 5e-9, 1e-15, "div4 period");
    }
    near(analog.clk_out_min_period, 1.25e-9, 1e-15, "clk_out period at divide-by-1");

    // divide-by-4 after a change, and code 11 holds the output
    analog.odiv = 2;
    run(analog, 210e-9);
    analog.clk_out_min_period = inf;
    run(analog, 300e-9);
    near(analog.clk_out_min_period, 5e-9, 1e-15, "clk_out period at divide-by-4");
    analog.odiv = 3;
    run(analog, 310e-9);
    double last = analog.clk_out_last_rise;
    run(analog, 400e-9);
    check(analog.clk_out_last_rise == last, "code 11 holds clk_out low");
}

void linear_lock()
{
    double kvco = -40e6;
    auto p = linear_params(kvco);
    auto figures = analyse(linearise(p, 10, 0.9, 1.8));

    // a 1 kHz wide phase modulation at 1/10 and at 1 times the bandwidth
    for (double ratio : {0.1, 1.0}) {
        double fm = figures.bandwidth_hz * ratio;
        double amplitude = 20e-12;
        Analog analog(p);
        analog.band = 10;
        analog.ring_en = true;
        analog.preset(0.9, 0.9, 0, true, true);
        analog.set_reference(50e6, 0.5);
        analog.set_reference_edge(15e-9);
        analog.reference_offset = [&](double t) { return t < 2e-6 ? 0 : amplitude * std::sin(2 * pi * fm * t); };

        std::vector<double> rises;
        bool div = analog.div();
        double settle = 2e-6 + 5 / fm;
        double end = settle + 20 / fm;
        run(analog, end, [&](Event event) {
            if (event == Event::div && analog.div() && !div && analog.time() > settle)
                rises.push_back(analog.time());
            div = analog.div();
        });

        // fit a + b n + c sin + d cos to the div rises
        double sum[4][5] = {};
        for (size_t n = 0; n < rises.size(); ++n) {
            double t = rises[n];
            double row[5] = {1, double(n), std::sin(2 * pi * fm * t), std::cos(2 * pi * fm * t), t};
            for (int i = 0; i < 4; ++i)
                for (int j = 0; j < 5; ++j)
                    sum[i][j] += row[i] * row[j];
        }
        for (int i = 0; i < 4; ++i)
            for (int k = i + 1; k < 4; ++k) {
                double factor = sum[k][i] / sum[i][i];
                for (int j = i; j < 5; ++j)
                    sum[k][j] -= factor * sum[i][j];
            }
        double x[4];
        for (int i = 3; i >= 0; --i) {
            x[i] = sum[i][4];
            for (int j = i + 1; j < 4; ++j)
                x[i] -= sum[i][j] * x[j];
            x[i] /= sum[i][i];
        }
        double gain = std::hypot(x[2], x[3]) / amplitude;
        double want = ratio == 1.0 ? 1 / std::sqrt(2.0) : 1.0;
        near(gain, want, 0.06, "phase transfer at " + std::to_string(ratio) + " of the bandwidth");
        near(x[1], 20e-9, 1e-13, "locked at 16 times the reference");
    }
    check(figures.bandwidth_hz > 1e6 && figures.bandwidth_hz < 4e6,
          "bandwidth of the test loop in range: " + std::to_string(figures.bandwidth_hz));
    check(figures.phase_margin_deg > 45 && figures.phase_margin_deg < 90,
          "phase margin of the test loop: " + std::to_string(figures.phase_margin_deg));

    // twice the gain, wider loop; the order of the two cannot swap
    auto wider = analyse(linearise(linear_params(2 * kvco), 10, 0.9, 1.8));
    check(wider.bandwidth_hz > 1.5 * figures.bandwidth_hz, "bandwidth grows with Kvco");
    check(wider.phase_margin_deg < figures.phase_margin_deg, "phase margin falls with Kvco");
}

void step_error()
{
    std::vector<double> transistor{0.9, 1.0, 1.1, 1.0, 0.95, 0.9}, model{0.9, 1.02, 1.1, 1.0, 0.95, 0.9};
    near(step_error_pct(transistor, model, 0.9), 10, 1e-9, "step error 0.02 of 0.2");
    near(step_error_pct(model, transistor, 0.9), 100 * 0.02 / 0.2, 1e-9, "step error, sides swapped");
    check(throws([] { step_error_pct({}, {}, 0); }), "step error: empty input");
    check(throws([] { step_error_pct({1, 1}, {1, 1}, 1); }), "step error: flat transistors");
}

// a 50 MHz square drive from a known state, sampled every 10 ps with and without a 2.4 GHz ripple
void ladder_fit()
{
    auto p = linear_params(0);
    double ra = p.rpd_ohm + p.r1_ohm, from = 260e-9, at = 300e-9;
    std::vector<std::pair<double, double>> levels;
    for (int k = 0; k < 8; ++k)
        levels.push_back({from - 3e-9 + 10e-9 * k, k % 2 ? p.pd_low_v : p.pd_high_v});

    Ladder truth(ra, p.c1_f, p.r2_ohm, p.c2_f);
    truth.set(1.1, 0.85);
    std::vector<double> time, clean, rippled;
    double now = from - 3e-9;
    size_t next = 0;
    for (int k = 0; k <= 4000; ++k) {
        double t = from + 10e-12 * k;
        while (now < t) {
            double level = levels[next].second;
            double stop = next + 1 < levels.size() ? std::min(t, levels[next + 1].first) : t;
            truth.advance(level, stop - now);
            now = stop;
            if (next + 1 < levels.size() && levels[next + 1].first <= now)
                ++next;
        }
        time.push_back(t);
        clean.push_back(truth.v2());
        rippled.push_back(truth.v2() + 0.016 * std::sin(2 * pi * 2.39e9 * t + 1));
    }

    auto exact = fit_ladder_state(p, time, clean, levels, at);
    near(exact.vctrl_v, truth.v2(), 1e-6, "ladder fit: vctrl at the end");
    near(exact.mid_v, truth.v1(), 1e-5, "ladder fit: mid at the end");
    check(std::abs(truth.v1() - truth.v2()) > 0.03, "ladder fit: mid and vctrl apart at the end");

    auto rough = fit_ladder_state(p, time, rippled, levels, at);
    near(rough.vctrl_v, truth.v2(), 1e-3, "ladder fit through the ripple: vctrl");
    near(rough.mid_v, truth.v1(), 5e-3, "ladder fit through the ripple: mid");
    check(std::abs(rippled.back() - truth.v2()) > 5e-3, "ladder fit: the last sample alone is off");

    // the state carried 5 ns past the last sample
    Ladder later = truth;
    later.advance(levels[4].second, 5e-9);
    auto ahead = fit_ladder_state(p, time, clean, levels, at + 5e-9);
    near(ahead.vctrl_v, later.v2(), 1e-6, "ladder fit: vctrl 5 ns past the samples");

    std::vector<double> short_time(time.begin(), time.begin() + 2), short_vctrl(clean.begin(), clean.begin() + 2);
    check(throws([&] { fit_ladder_state(p, short_time, short_vctrl, levels, at); }), "ladder fit: two samples");
    check(throws([&] { fit_ladder_state(p, time, short_vctrl, levels, at); }), "ladder fit: sizes differ");
    auto late = levels;
    late.front().first = from + 1e-9;
    check(throws([&] { fit_ladder_state(p, time, clean, late, at); }), "ladder fit: no level at the first sample");
    check(throws([&] { fit_ladder_state(p, time, clean, {}, at); }), "ladder fit: no levels");
    check(throws([&] { fit_ladder_state(p, time, clean, levels, at - 1e-9); }), "ladder fit: state before the samples end");
    auto backward = time;
    std::swap(backward[10], backward[11]);
    check(throws([&] { fit_ladder_state(p, backward, clean, levels, at); }), "ladder fit: times out of order");
}

}

void clock_tree_file(const std::string& dir)
{
    auto tree = read_clock_tree(dir + "/routed.txt");
    near(tree.sample_skew_min_s, -0.25e-9, 1e-15, "clock tree: least sample skew in seconds");
    near(tree.sample_skew_max_s, 0.75e-9, 1e-15, "clock tree: greatest sample skew in seconds");

    check(throws([&] { read_clock_tree(dir + "/absent.txt"); }), "clock tree: missing file");
    check(throws([&] { read_clock_tree(dir + "/no_max.txt"); }), "clock tree: missing key");
    check(throws([&] { read_clock_tree(dir + "/garbled.txt"); }), "clock tree: garbled value");
    check(throws([&] { read_clock_tree(dir + "/no_equals.txt"); }), "clock tree: line without '='");
    check(throws([&] { read_clock_tree(dir + "/repeated.txt"); }), "clock tree: repeated key");
    check(throws([&] { read_clock_tree(dir + "/reversed.txt"); }), "clock tree: least skew above greatest");
}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: test_analog CLOCK_TREE_CASES\n");
        return 2;
    }
    ladder_step();
    curve();
    params_file();
    clock_tree_file(argv[1]);
    divider_edges();
    linear_lock();
    step_error();
    ladder_fit();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
