#include "loop.h"
#include "check.h"
#include "throws.h"

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

using namespace elk;

namespace {

// bands 1.8% apart around 800 MHz, fine range of 8% over the window
Params bands()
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
    p.div_delay_s = 400e-12;
    p.div4_delay_s = 250e-12;
    p.lo_on_v = 0.44, p.lo_off_v = 0.46, p.hi_on_v = 1.36, p.hi_off_v = 1.34;
    for (int band = 0; band < band_count; ++band) {
        double centre = 1100e6 / (1 + 0.018 * band);
        std::array<double, 7> hz{};
        for (size_t k = 0; k < hz.size(); ++k)
            hz[k] = centre * (1 - 0.08 * (band_line_fractions[k] - 0.5));
        p.curves[band] = band_line_curve(p.vdda_v, hz);
    }

    // 0.7 of the frequency a volt of vcore, straight over the rail range
    p.curve_vcore_low_v = rail_low_v;
    p.curve_vcore_high_v = rail_high_v;
    auto scaled = [](const BandCurve& curve, double factor) {
        std::vector<double> hz;
        for (double f : curve.hz())
            hz.push_back(f * factor);
        return BandCurve(curve.volts(), hz);
    };
    for (int band = 0; band < band_count; ++band) {
        p.curves_high[band] = scaled(p.curves[band], 1 + 0.7 * (rail_high_v - p.vcore_v));
        p.curves[band] = scaled(p.curves[band], 1 + 0.7 * (rail_low_v - p.vcore_v));
    }
    return p;
}

void enable(Loop& loop, double fref)
{
    loop.set_reference(fref, 0.45);
    loop.set_pins(true, true, false);
    loop.run_for(4 / fref);
    loop.preset(40, 0.9, 90);
    loop.run_for(2 / fref);
    loop.set_pins(true, true, true);
}

void lock_at(double fref)
{
    auto p = bands();
    Loop loop(p);
    enable(loop, fref);
    bool searched = false;
    while (!loop.locked() && loop.time() < 30e-6) {
        loop.run_for(0.1e-6);
        searched = searched || loop.state() == 2;
    }
    std::string at = " at " + std::to_string(fref / 1e6) + " MHz";
    check(loop.locked(), "locked" + at);
    check(searched, "searched before lock" + at);
    check(loop.state() == 3, "tracking at lock" + at);

    loop.clear_slips();
    loop.clear_clk_out_stats();
    loop.run_for(2e-6);
    check(loop.slips() == 0, "no slip after lock" + at);
    check(std::abs(loop.ring_freq() / (16 * fref) - 1) < 0.002, "ring at 16 times the reference" + at);
    check(loop.vctrl() > 0.25 * 1.8 && loop.vctrl() < 0.75 * 1.8, "lock inside the guarded window" + at);

    // divide-by-1 after the first lock, so clk_out runs at the ring's period
    check(std::abs(loop.clk_out_min_period() * 16 * fref - 1) < 0.01, "clk_out at the ring's period" + at);
    check(loop.read_register(2) & 1, "STATUS reads locked" + at);
}

void stop_and_restart()
{
    auto p = bands();
    Loop loop(p);
    enable(loop, 50e6);
    loop.run_for(20e-6);
    check(loop.locked(), "locked before the reference stops");
    loop.set_reference(0);
    loop.run_for(2e-6);
    check(loop.ref_lost(), "ref_lost with the reference stopped");
    check(!loop.locked(), "lock cleared with the reference stopped");
    long drops = loop.lock_drops();
    check(drops == 1, "one lock drop counted");
    loop.set_pins(true, true, false);
    check(!loop.ring_en(), "ring off with en low");
}

void start_from_edges()
{
    auto p = bands();
    Loop loop(p);
    loop.drive_controls(21, false, true, 0);
    loop.preset_edges(0.9, 0.9, 30e-9, 25e-9);
    loop.set_reference(50e6, 0.5);

    // the divider must first rise at 30 ns, whatever its level before
    bool div_seen_high = false;
    double rise = -1;
    double last = loop.lock_phase_deg();
    while (loop.time() < 40e-9 && rise < 0) {
        loop.run_for(0.05e-9);
        if (loop.lock_phase_deg() != last) {
            rise = loop.time();
            div_seen_high = true;
        }
        last = loop.lock_phase_deg();
    }
    check(div_seen_high && std::abs(rise - 30e-9) < 0.1e-9,
          "first divider rise after the first reference rise at 30 ns: " + std::to_string(rise * 1e9));
}


// every band at 800 MHz whatever vctrl and vcore, with no divider delay, so clk_div keeps the
// phase that a preset gives it
Params flat_bands()
{
    auto p = bands();
    p.div_delay_s = p.div4_delay_s = 0;
    std::array<double, 7> hz{};
    hz.fill(800e6);
    p.curves.fill(band_line_curve(p.vdda_v, hz));
    p.curves_high = p.curves;
    return p;
}

// first-stage phase samples with the divider rising div_lead_ns before the reference
int phase_samples(double div_lead_ns, double skew_ns)
{
    Loop loop(flat_bands());
    loop.set_sample_skew(skew_ns * 1e-9);
    loop.set_reference(50e6, 0.5);
    loop.set_pins(true, true, true);
    loop.run_for(10 / 50e6);
    loop.preset(0, 0.9, 360 * div_lead_ns / 20);
    loop.run_for(5 / 50e6);
    return loop.ring_en() ? loop.phase_samples() : -1;
}

void sample_skew()
{
    // clk_div rises 1 ns after the reference rise and falls 1 ns after the reference fall
    check(phase_samples(-1, 0) == 0b01, "div rising 1 ns late, no skew: low at the rise, high at the fall");
    check(phase_samples(-1, 0.7) == 0b01, "div rising 1 ns late, skew +0.7 ns: samples before the edges");
    check(phase_samples(-1, 1.3) == 0b10, "div rising 1 ns late, skew +1.3 ns: samples after the edges");
    check(phase_samples(-1, -1.3) == 0b01, "div rising 1 ns late, skew -1.3 ns: samples before the edges");

    // clk_div rises 1 ns before the reference rise
    check(phase_samples(1, 0) == 0b10, "div rising 1 ns early, no skew: high at the rise, low at the fall");
    check(phase_samples(1, -0.7) == 0b10, "div rising 1 ns early, skew -0.7 ns: samples after the edges");
    check(phase_samples(1, -1.3) == 0b01, "div rising 1 ns early, skew -1.3 ns: samples before the edges");
    check(phase_samples(1, 1.3) == 0b10, "div rising 1 ns early, skew +1.3 ns: samples after the edges");
}

void sample_gap()
{
    auto near = [](double got_s, double want_ns, const std::string& what) {
        check(std::abs(got_s * 1e9 - want_ns) < 1e-6, what + ": got " + std::to_string(got_s * 1e9) + " ns");
    };
    // div rises 1 ns after the reference rise at 50 MHz
    near(sample_edge_gap(18, 50e6, 0.45, 0.7e-9), 0.3, "gap at the rise sample, 45% duty, +0.7 ns");
    near(sample_edge_gap(18, 50e6, 0.55, -0.7e-9), 0.7, "gap at the fall sample, 55% duty, -0.7 ns");
    near(sample_edge_gap(18, 50e6, 0.45, -0.7e-9), 1.7, "gap, 45% duty, -0.7 ns");
    near(sample_edge_gap(378, 50e6, 0.5, 0), 1.0, "gap, phase past a turn");
    check(throws([] { sample_edge_gap(18, 0, 0.5, 0); }), "gap: no reference");
    check(throws([] { sample_edge_gap(18, 50e6, 1, 0); }), "gap: duty of 1");
    check(throws([] { sample_edge_gap(NAN, 50e6, 0.5, 0); }), "gap: phase not a number");
}

}

int main()
{
    lock_at(44e6);
    lock_at(50e6);
    lock_at(56e6);
    stop_and_restart();
    start_from_edges();
    sample_skew();
    sample_gap();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
