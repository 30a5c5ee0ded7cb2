#include "loop.h"

#include <cmath>
#include <complex>
#include <stdexcept>

namespace elk {

namespace {

using Complex = std::complex<double>;
constexpr double pi = 3.14159265358979323846;

Complex filter(const LinearLoop& loop, double w)
{
    double ra = loop.rpd_ohm + loop.r1_ohm;
    Complex s(0, w);
    double a1 = ra * loop.c1_f + loop.r2_ohm * loop.c2_f + ra * loop.c2_f;
    double a2 = ra * loop.c1_f * loop.r2_ohm * loop.c2_f;
    return 1.0 / (1.0 + s * a1 + s * s * a2);
}

Complex open_loop(const LinearLoop& loop, double w)
{
    Complex s(0, w);
    double kvco = 2 * pi * std::abs(loop.kvco_hz_per_v);
    return loop.kpd_v_per_rad * kvco * filter(loop, w) * std::exp(-s * loop.delay_s) / (double(loop.n_div) * s);
}

double closed_loop_gain(const LinearLoop& loop, double w)
{
    Complex l = open_loop(loop, w);
    return std::abs(double(loop.n_div) * l / (1.0 + l));
}

// first frequency, going up from f_low, where above(f) turns false
template <typename Test>
double first_crossing(Test above, double f_low, double f_high)
{
    double step = std::pow(10.0, 1.0 / 200);
    double a = f_low;
    if (!above(a))
        throw std::runtime_error("loop analysis: no crossing above " + std::to_string(f_low) + " Hz");
    for (double b = a * step; b <= f_high; a = b, b *= step) {
        if (above(b))
            continue;
        for (int k = 0; k < 60; ++k) {
            double m = std::sqrt(a * b);
            (above(m) ? a : b) = m;
        }
        return std::sqrt(a * b);
    }
    throw std::runtime_error("loop analysis: no crossing below " + std::to_string(f_high) + " Hz");
}

}

LinearLoop linearise(const Params& params, int band, double vctrl_v, double vcore_v)
{
    LinearLoop loop;
    loop.kpd_v_per_rad = (params.pd_high_v - params.pd_low_v) / pi;
    loop.kvco_hz_per_v = params.ring_slope(band, vctrl_v, vcore_v);
    loop.rpd_ohm = params.rpd_ohm;
    loop.r1_ohm = params.r1_ohm;
    loop.c1_f = params.c1_f;
    loop.r2_ohm = params.r2_ohm;
    loop.c2_f = params.c2_f;
    loop.delay_s = params.div_delay_s;
    return loop;
}

LoopFigures analyse(const LinearLoop& loop)
{
    if (!(loop.kpd_v_per_rad > 0) || loop.kvco_hz_per_v == 0)
        throw std::runtime_error("loop analysis: detector or oscillator gain is zero");

    LoopFigures figures;
    double n = loop.n_div;
    figures.bandwidth_hz = first_crossing(
        [&](double f) { return closed_loop_gain(loop, 2 * pi * f) >= n / std::sqrt(2.0); }, 1e3, 1e10);
    figures.crossover_hz = first_crossing(
        [&](double f) { return std::abs(open_loop(loop, 2 * pi * f)) >= 1; }, 1e3, 1e10);
    double phase = std::arg(open_loop(loop, 2 * pi * figures.crossover_hz)) * 180 / pi;

    // arg folds into (-180, 180]; the loop's own phase lies between -90 and -360
    if (phase > -90)
        phase -= 360;
    figures.phase_margin_deg = 180 + phase;
    return figures;
}

}
