#include "loop.h"

#include <cmath>
#include <stdexcept>
#include <string>

namespace elk {

namespace {

bool serves(double hz)
{
    return hz >= serve_low_hz && hz <= serve_high_hz;
}

// a judged band must be measured across the whole window at every vcore level, finely or at
// enough points for its fit
void check_fine(const Params& p, int band)
{
    // sweep windows print vctrl to six digits
    double spacing = p.vdda_v / fine_points_per_vdda * (1 + 1e-3);
    std::string name = "band " + std::to_string(band);
    for (const auto* curves : {&p.curves, &p.curves_high}) {
        if (curves == &p.curves_high && !p.two_levels())
            break;
        const auto& curve = (*curves)[band];
        const auto& volts = curve.volts();
        std::string level = curves == &p.curves ? " (lower vcore)" : " (higher vcore)";
        if (volts.front() > p.lo_on_v || volts.back() < p.hi_on_v)
            throw std::runtime_error(name + " serves inside the held window, but its curve" + level
                                     + " does not span the window");
        if (curve.is_fitted())
            continue;
        for (size_t k = 0; k + 1 < volts.size(); ++k)
            if (volts[k + 1] > p.lo_on_v && volts[k] < p.hi_on_v && volts[k + 1] - volts[k] > spacing)
                throw std::runtime_error(name + " serves inside the held window, but its curve" + level + " has points "
                                         + std::to_string(volts[k + 1] - volts[k]) + " V apart there");
    }
}

}

std::vector<double> held_grid(const Params& p)
{
    double width = p.hi_on_v - p.lo_on_v;
    if (!(width > 0) || !(p.vdda_v > 0))
        throw std::runtime_error("the held window is empty: lo_on_v " + std::to_string(p.lo_on_v) + " V, hi_on_v "
                                 + std::to_string(p.hi_on_v) + " V");
    int steps = int(std::ceil(width / (p.vdda_v / held_grid_per_vdda) - 1e-9));
    std::vector<double> grid;
    for (int k = 0; k <= steps; ++k)
        grid.push_back(k == steps ? p.hi_on_v : p.lo_on_v + width * k / steps);
    return grid;
}

std::vector<int> serving_bands(const Params& p)
{
    auto grid = held_grid(p);
    auto rails = p.rail_grid();
    std::vector<int> bands;
    for (int band = 0; band < band_count; ++band) {
        if (!p.has_band(band))
            continue;
        bool any = false;
        for (double vcore : rails)
            for (double v : grid)
                any = any || serves(p.ring_freq(band, v, vcore));
        if (any)
            bands.push_back(band);
    }
    return bands;
}

HeldFigures judge_held(const Params& p)
{
    auto grid = held_grid(p);
    HeldFigures figures;
    figures.vctrl_min_v = p.lo_on_v;
    figures.vctrl_max_v = p.hi_on_v;
    auto rails = p.rail_grid();
    for (int band : serving_bands(p)) {
        check_fine(p, band);
        for (double vcore : rails) {
            for (double v : grid) {
                if (!serves(p.ring_freq(band, v, vcore)))
                    continue;
                auto loop = linearise(p, band, v, vcore);

                // a flat curve gives no loop at all, which reads as zero bandwidth
                LoopFigures result;
                bool flat = std::abs(loop.kvco_hz_per_v) < 1e3;
                if (!flat)
                    result = analyse(loop);
                figures.rows.push_back({band, v, vcore, loop.kvco_hz_per_v, result.bandwidth_hz,
                                        flat ? NAN : result.phase_margin_deg});
                HeldPoint point{band, v, vcore, loop.kvco_hz_per_v, result.bandwidth_hz};
                if (figures.points == 0 || point.value < figures.bw_min.value)
                    figures.bw_min = point;
                if (figures.points == 0 || point.value > figures.bw_max.value)
                    figures.bw_max = point;
                point.value = result.phase_margin_deg;
                if (!flat && (figures.pm_min.band < 0 || point.value < figures.pm_min.value))
                    figures.pm_min = point;
                ++figures.points;
            }
        }
    }
    if (figures.points == 0)
        throw std::runtime_error("no band runs between " + std::to_string(serve_low_hz / 1e6) + " and "
                                 + std::to_string(serve_high_hz / 1e6) + " MHz inside the held window");
    return figures;
}

std::vector<std::pair<int, double>> held_crossings(const Params& p, double freq_hz, double vcore_v)
{
    held_grid(p);
    std::vector<std::pair<int, double>> crossings;
    for (int band = 0; band < band_count; ++band) {
        if (!p.has_band(band))
            continue;
        double a = p.lo_on_v, b = p.hi_on_v;
        double fa = p.ring_freq(band, a, vcore_v) - freq_hz, fb = p.ring_freq(band, b, vcore_v) - freq_hz;
        if (fa * fb > 0)
            continue;
        for (int k = 0; k < 60; ++k) {
            double m = (a + b) / 2, fm = p.ring_freq(band, m, vcore_v) - freq_hz;
            if ((fm > 0) == (fa > 0)) {
                a = m;
                fa = fm;
            } else {
                b = m;
            }
        }
        crossings.push_back({band, (a + b) / 2});
    }
    return crossings;
}

}
