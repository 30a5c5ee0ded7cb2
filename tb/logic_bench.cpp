#include "loop.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using elk::Loop;
using elk::Params;

enum State { off = 0, start = 1, search = 2, track = 3, calfail = 4 };

constexpr double lock_limit_s = 15e-6;
constexpr int calfail_limit_cycles = 1500;
constexpr int window_cycles = 32;

struct Outcome {
    std::string reason; // empty when the case passes
};

std::string format(const char* pattern, double a = 0, double b = 0, double c = 0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

double vcore_of(const Loop& loop) { return loop.params().vcore_v; }

double centre_hz(const Params& p, int band, double vcore)
{
    return p.ring_freq(band, p.vdda_v / 2, vcore);
}

// the guarded part of a band, between the window comparator's set points
bool band_holds(const Params& p, int band, double target_hz, double vcore)
{
    double a = p.ring_freq(band, p.lo_on_v, vcore);
    double b = p.ring_freq(band, p.hi_on_v, vcore);
    return target_hz >= std::min(a, b) && target_hz <= std::max(a, b);
}

int nearest_centre(const Params& p, double target_hz, double vcore)
{
    int best = -1;
    for (int band = 0; band < elk::band_count; ++band)
        if (p.has_band(band)
            && (best < 0 || std::fabs(centre_hz(p, band, vcore) - target_hz) < std::fabs(centre_hz(p, best, vcore) - target_hz)))
            best = band;
    return best;
}

double fastest_hz(const Params& p, double vcore)
{
    double f = 0;
    for (int band = 0; band < elk::band_count; ++band)
        if (p.has_band(band))
            for (double v : p.curves[band].volts())
                f = std::max(f, p.ring_freq(band, v, vcore));
    return f;
}

double slowest_hz(const Params& p, double vcore)
{
    double f = std::numeric_limits<double>::infinity();
    for (int band = 0; band < elk::band_count; ++band)
        if (p.has_band(band))
            for (double v : p.curves[band].volts())
                f = std::min(f, p.ring_freq(band, v, vcore));
    return f;
}

// steps of one reference cycle until done() holds or the limit passes
bool run_until(Loop& loop, double limit_s, double step_s, const std::function<bool()>& done)
{
    double end = loop.time() + limit_s;
    while (!done()) {
        if (loop.time() >= end)
            return false;
        loop.run_for(step_s);
    }
    return true;
}

// reference running, registers out of reset, band preset, enable still low
void power_up(Loop& loop, double fref, int preset_band, double duty = 0.5)
{
    loop.set_reference(fref, duty);
    loop.set_pins(true, true, false);
    loop.run_for(8 / fref);
    loop.preset(preset_band, loop.params().vdda_v / 2, 0);

    // the preset's own write can fall on a reference edge that the new phase moves, so the
    // register is written again and read back
    loop.write_register(1, preset_band);
    if (loop.read_register(1) != unsigned(preset_band))
        throw std::runtime_error("BAND does not read back the preset");
}

// from enable to the lock flag; returns the lock time, or NaN, and the band the search chose
struct Lock {
    double time_s = NAN;
    int searched = -1;
    int started = -1;
    bool ref_lost = false;
};

Lock enable_and_lock(Loop& loop, double fref)
{
    Lock lock;
    loop.set_pins(true, true, true);
    double t0 = loop.time();
    bool locked = run_until(loop, lock_limit_s, 1 / fref, [&] {
        if (lock.started < 0 && loop.state() == start)
            lock.started = loop.band();
        if (lock.searched < 0 && loop.state() == track)
            lock.searched = loop.band();
        lock.ref_lost = lock.ref_lost || loop.ref_lost();
        return loop.locked();
    });
    if (locked)
        lock.time_s = loop.time() - t0;
    return lock;
}

std::string check_lock(const Loop& loop, const Lock& lock, double fref)
{
    const Params& p = loop.params();
    double target = 16 * fref;
    if (std::isnan(lock.time_s))
        return format("no lock within %.0f us (state %.0f, band %.0f)", lock_limit_s * 1e6, loop.state(), loop.band());
    if (lock.ref_lost)
        return "ref_lost set with the reference running";
    int nearest = nearest_centre(p, target, vcore_of(loop));
    if (std::abs(lock.searched - nearest) > 1)
        return format("search ended on band %.0f, the nearest centre is band %.0f", lock.searched, nearest);
    if (!band_holds(p, loop.band(), target, vcore_of(loop)))
        return format("locked on band %.0f, whose guarded reach misses %.1f MHz", loop.band(), target / 1e6);
    return "";
}

// lock holds for a number of windows, with no slip and no ref_lost
std::string hold_lock(Loop& loop, double fref, int windows)
{
    long drops = loop.lock_drops();
    loop.clear_slips();
    for (int k = 0; k < windows; ++k) {
        loop.run_for(window_cycles / fref);
        if (loop.ref_lost())
            return format("ref_lost set in locked window %.0f", k);
        if (!loop.locked() || loop.lock_drops() != drops)
            return format("lock dropped in window %.0f", k);
        if (loop.state() != track)
            return format("state %.0f in locked window %.0f", loop.state(), k);
    }
    if (loop.slips() != 0)
        return format("%.0f slips over %.0f locked windows", loop.slips(), windows);
    return "";
}

// R1: search and lock across the reference range from the ends and middle of the bank
Outcome lock_case(const Params& p, double fref, int preset, double duty = 0.5)
{
    Loop loop(p);
    power_up(loop, fref, preset, duty);
    Lock lock = enable_and_lock(loop, fref);
    std::string reason = check_lock(loop, lock, fref);
    if (reason.empty() && lock.started != preset)
        reason = format("band %.0f in START, preset %.0f", lock.started, preset);
    if (reason.empty())
        reason = hold_lock(loop, fref, 200);
    return {reason};
}

// R5: a target between two band centres ends on a band that reaches it
Outcome between_case(const Params& p, double fraction)
{
    double vcore = p.vcore_v;
    int band = 0;
    while (band < elk::band_count - 2 && centre_hz(p, band + 1, vcore) >= 800e6)
        ++band;
    double a = centre_hz(p, band, vcore), b = centre_hz(p, band + 1, vcore);
    double target = a + fraction * (b - a);
    double fref = target / 16;

    Loop loop(p);
    power_up(loop, fref, 31);
    Lock lock = enable_and_lock(loop, fref);
    std::string reason = check_lock(loop, lock, fref);
    if (reason.empty() && loop.band() != band && loop.band() != band + 1)
        reason = format("locked on band %.0f, not on band %.0f or %.0f", loop.band(), band, band + 1);
    if (reason.empty())
        reason = hold_lock(loop, fref, 50);
    return {reason};
}

// R6: the reference stops, en falls, the reference comes back at 47 MHz, en returns
Outcome reference_stop_case(const Params& p, int where)
{
    double fref = 50e6;
    Loop loop(p);
    power_up(loop, fref, 31);
    loop.set_pins(true, true, true);
    double cycle = 1 / fref;

    bool reached = false;
    if (where == search)
        reached = run_until(loop, 5e-6, cycle, [&] { return loop.state() == search; }) && (loop.run_for(100 * cycle), loop.state() == search);
    else if (where == track)
        reached = run_until(loop, lock_limit_s, cycle, [&] { return loop.state() == track; }) && (loop.run_for(4 * cycle), !loop.locked());
    else
        reached = run_until(loop, lock_limit_s, cycle, [&] { return loop.locked(); }) && (loop.run_for(10 * window_cycles * cycle), loop.locked());
    if (!reached)
        return {format("did not reach the starting point (state %.0f, locked %.0f)", loop.state(), loop.locked())};

    int band = loop.band();
    loop.set_reference(0);
    loop.run_for(2e-6);
    if (!loop.ref_lost())
        return {"ref_lost not set 2 us after the reference stopped"};
    if (loop.locked())
        return {"locked still set with the reference stopped"};
    if (loop.band() != band)
        return {format("band moved from %.0f to %.0f with the reference stopped", band, loop.band())};

    loop.set_pins(true, true, false);
    if (loop.state() != off || loop.ring_en())
        return {format("en low left state %.0f, ring_en %.0f", loop.state(), loop.ring_en())};
    loop.run_for(1e-6);
    fref = 47e6;
    loop.set_reference(fref);
    loop.run_for(1e-6);
    if (loop.state() != off || loop.ring_en())
        return {format("the returning reference left OFF with en low (state %.0f)", loop.state())};

    Lock lock = enable_and_lock(loop, fref);
    std::string reason = check_lock(loop, lock, fref);
    if (reason.empty() && loop.ref_lost())
        reason = "ref_lost still set after relock";
    return {reason};
}

// the reference stops while locked and returns with en held high
Outcome reference_return_case(const Params& p)
{
    double fref = 50e6, cycle = 1 / fref;
    Loop loop(p);
    power_up(loop, fref, 31);
    Lock lock = enable_and_lock(loop, fref);
    std::string reason = check_lock(loop, lock, fref);
    if (!reason.empty())
        return {reason};
    loop.run_for(10 * window_cycles * cycle);

    loop.set_reference(0);
    loop.run_for(2e-6);
    if (!loop.ref_lost() || loop.locked())
        return {"ref_lost not set, or locked not cleared, with the reference stopped"};
    loop.set_reference(fref);

    bool searched = false;
    bool relocked = run_until(loop, lock_limit_s, cycle, [&] {
        searched = searched || loop.state() != track;
        return loop.locked() && !loop.ref_lost();
    });
    if (searched)
        return {"the returning reference started a search"};
    if (!relocked)
        return {format("no relock within %.0f us of the reference's return", lock_limit_s * 1e6)};
    return {hold_lock(loop, fref, 20)};
}

// R8: a short reference jump out of the band's reach drops lock, and the loop relocks in its
// band without a search
Outcome reference_jump_case(const Params& p)
{
    double fref = 50e6, cycle = 1 / fref;
    Loop loop(p);
    power_up(loop, fref, 31);
    Lock lock = enable_and_lock(loop, fref);
    std::string reason = check_lock(loop, lock, fref);
    if (!reason.empty())
        return {reason};
    loop.run_for(4 * window_cycles * cycle);

    int band = loop.band();
    double reach = std::max(p.ring_freq(band, p.vdda_v / 6, p.vcore_v), p.ring_freq(band, 5 * p.vdda_v / 6, p.vcore_v));
    long drops = loop.lock_drops();
    bool searched = false;
    auto watch = [&] {
        searched = searched || loop.state() != track;
        return false;
    };
    loop.set_reference(1.05 * reach / 16);
    run_until(loop, 150 * cycle, cycle, watch);
    loop.set_reference(fref);
    bool relocked = run_until(loop, lock_limit_s, cycle, [&] {
        watch();
        return loop.locked();
    });

    if (loop.lock_drops() == drops)
        return {"lock held through a reference 5% beyond the band's reach"};
    if (searched)
        return {"the jump started a search"};
    if (!relocked)
        return {format("no relock within %.0f us of the reference's return", lock_limit_s * 1e6)};
    return {hold_lock(loop, fref, 20)};
}

// the reference steps from 50 to 54 MHz while locked, beyond the band's reach, and the loop
// ends locked on a band that holds the new target
Outcome reference_step_case(const Params& p)
{
    double fref = 50e6, cycle = 1 / fref;
    Loop loop(p);
    power_up(loop, fref, 31);
    Lock lock = enable_and_lock(loop, fref);
    std::string reason = check_lock(loop, lock, fref);
    if (!reason.empty())
        return {reason};
    loop.run_for(4 * window_cycles * cycle);

    fref = 54e6;
    loop.set_reference(fref);
    loop.run_for(4 * window_cycles / fref);
    bool calibration_failed = false;
    bool relocked = run_until(loop, 2 * lock_limit_s, 1 / fref, [&] {
        calibration_failed = calibration_failed || loop.cal_fail();
        return loop.locked();
    });
    if (calibration_failed)
        return {"CALFAIL after a step inside the reference range"};
    if (!relocked)
        return {format("no lock within %.0f us of the step (state %.0f, band %.0f)", 2 * lock_limit_s * 1e6, loop.state(), loop.band())};
    if (!band_holds(p, loop.band(), 16 * fref, p.vcore_v))
        return {format("locked on band %.0f, whose guarded reach misses %.1f MHz", loop.band(), 16 * fref / 1e6)};
    return {hold_lock(loop, fref, 20)};
}

// R7, S3: references beyond the ends of the bank end flagged
Outcome calfail_case(const Params& p, double fref, int end_band)
{
    double cycle = 1 / fref;
    Loop loop(p);
    power_up(loop, fref, 31);
    loop.set_pins(true, true, true);
    if (!run_until(loop, calfail_limit_cycles * cycle, cycle, [&] { return loop.state() == calfail; }))
        return {format("no CALFAIL within %.0f reference cycles (state %.0f, band %.0f)", calfail_limit_cycles, loop.state(), loop.band())};
    if (!loop.cal_fail() || !loop.hold() || loop.odiv() != 3 || loop.locked())
        return {"CALFAIL without cal_fail, hold and odiv 11, or with locked"};
    if (loop.band() != end_band)
        return {format("CALFAIL on band %.0f, expected %.0f", loop.band(), end_band)};

    loop.run_for(5e-6);
    if (loop.state() != calfail || loop.band() != end_band || !loop.cal_fail())
        return {"CALFAIL not held for 5 us"};

    // restart leaves CALFAIL for a new search, and en low ends it
    loop.write_register(0, 0x04);
    loop.run_for(4 * cycle);
    if (loop.state() != search || loop.cal_fail())
        return {format("restart left state %.0f", loop.state())};
    loop.set_pins(true, true, false);
    if (loop.state() != off || loop.ring_en() || loop.cal_fail())
        return {"en low did not enter OFF"};
    return {};
}

// S2, T11: clk_out is held until the first lock, then runs at the set period
Outcome output_case(const Params& p, int code)
{
    double fref = 50e6, cycle = 1 / fref;
    double period = (1 << code) / (16 * fref);
    Loop loop(p);
    power_up(loop, fref, 31);
    loop.write_register(0, code);
    loop.set_pins(true, true, true);
    loop.clear_clk_out_stats();

    // fine steps in TRACK, so the reading stops within a ring cycle of the lock flag
    if (!run_until(loop, lock_limit_s, cycle, [&] { return loop.state() == track; }))
        return {"TRACK not reached"};
    if (!run_until(loop, lock_limit_s, 0.2e-9, [&] { return loop.locked(); }))
        return {"no lock"};
    double before = loop.clk_out_min_period();
    if (before < period)
        return {format("shortest clk_out period before lock %.1f ps, set period %.1f ps", before * 1e12, period * 1e12)};

    loop.clear_clk_out_stats();
    loop.run_for(2e-6);
    double after = loop.clk_out_min_period();
    if (!std::isfinite(after) || after < 0.99 * period)
        return {format("shortest clk_out period after lock %.1f ps, set period %.1f ps", after * 1e12, period * 1e12)};
    if (loop.odiv() != code)
        return {format("odiv %.0f after lock, CTRL holds %.0f", loop.odiv(), code)};
    return {};
}

// S1, T5: vcore ramps 1.71 to 1.89 V and back while locked
Outcome rail_drift_case(const Params& p)
{
    double fref = 50e6, cycle = 1 / fref;
    Loop loop(p);
    loop.set_vcore(1.71);
    power_up(loop, fref, 31);
    Lock lock = enable_and_lock(loop, fref);
    if (std::isnan(lock.time_s))
        return {"no lock at 1.71 V"};
    loop.run_for(4 * window_cycles * cycle);
    long drops = loop.lock_drops(), steps = loop.band_steps();

    loop.ramp_vcore(1.89, 50e-6);
    loop.run_for(50e-6);
    loop.ramp_vcore(1.71, 50e-6);
    loop.run_for(50e-6);
    loop.run_for(4 * window_cycles * cycle);

    if (loop.lock_drops() != drops)
        return {format("%.0f lock drops during the ramp", loop.lock_drops() - drops)};
    if (loop.band_steps() == steps)
        return {"no band step during the ramp"};
    if (!loop.locked() || loop.ref_lost())
        return {"not locked after the ramp"};
    return {};
}

// register port: refused divider code, band and status read back, last window's count
Outcome register_case(const Params& p)
{
    double fref = 50e6;
    Loop loop(p);
    power_up(loop, fref, 31);
    loop.write_register(0, 0x01);
    loop.write_register(0, 0x03);
    if (loop.read_register(0) != 0x01)
        return {format("CTRL reads %.0f after a refused write of 11 over 01", loop.read_register(0))};
    if (loop.read_register(1) != 31)
        return {format("BAND reads %.0f in OFF with preset 31", loop.read_register(1))};

    Lock lock = enable_and_lock(loop, fref);
    std::string reason = check_lock(loop, lock, fref);
    if (!reason.empty())
        return {reason};
    loop.run_for(2 * window_cycles / fref);
    unsigned status = loop.read_register(2);
    if ((status & 0x0f) != 0x01)
        return {format("STATUS reads %.0f while locked, where locked alone of its low four bits is expected", status)};
    if (loop.read_register(1) != unsigned(loop.band()))
        return {format("BAND reads %.0f, band is %.0f", loop.read_register(1), loop.band())};
    unsigned count = loop.read_register(3) | loop.read_register(4) << 8;
    if (count < 127 || count > 129)
        return {format("COUNT reads %.0f while locked", count)};
    if (loop.odiv() != 1)
        return {format("odiv %.0f after lock with CTRL at 01", loop.odiv())};
    return {};
}

// pg falls in every state: OFF at once, ring_en low at once
Outcome pg_case(const Params& p, int where, bool lock_state)
{
    double fref = where == calfail ? 1.01 * fastest_hz(p, p.vcore_v) / 16 : 50e6;
    double cycle = 1 / fref;
    Loop loop(p);
    power_up(loop, fref, 31);
    bool reached = true;
    if (where != off) {
        loop.set_pins(true, true, true);
        if (where == start)
            reached = run_until(loop, 1e-6, cycle, [&] { return loop.state() == start; }) && (loop.run_for(4 * cycle), loop.state() == start);
        else if (lock_state)
            reached = run_until(loop, lock_limit_s, cycle, [&] { return loop.locked(); });
        else if (where == search)
            reached = run_until(loop, 5e-6, cycle, [&] { return loop.state() == search; }) && (loop.run_for(60 * cycle), loop.state() == search);
        else if (where == track)
            reached = run_until(loop, lock_limit_s, cycle, [&] { return loop.state() == track; }) && (loop.run_for(3 * cycle), !loop.locked());
        else
            reached = run_until(loop, calfail_limit_cycles * cycle, cycle, [&] { return loop.state() == calfail; });
    }
    if (!reached)
        return {format("did not reach the starting point (state %.0f)", loop.state())};

    loop.set_pins(true, false, where != off);
    if (loop.state() != off || loop.ring_en() || !loop.hold() || loop.locked() || loop.cal_fail() || loop.odiv() != 3)
        return {format("pg low left state %.0f, ring_en %.0f, locked %.0f", loop.state(), loop.ring_en(), loop.locked())};
    loop.run_for(1e-6);
    if (loop.state() != off || loop.ring_en())
        return {"left OFF with pg low"};
    return {};
}

struct Case {
    std::string name;
    std::function<Outcome()> run;
    bool calibration = false;
};

std::string corner_of(const std::string& path)
{
    std::string name = path.substr(path.find_last_of('/') + 1);
    if (name.rfind("params_", 0) == 0)
        name = name.substr(7);
    return name.substr(0, name.find('.'));
}

// known answers for the helpers above, on a bank with centres 1000 MHz - code MHz and a fine
// curve of +-1% that falls or rises with vctrl as asked
Params test_bank(bool falling, int fastest_band)
{
    Params p;
    p.vdda_v = 1.8;
    p.vcore_v = 1.8;
    p.lo_on_v = 0.45;
    p.hi_on_v = 1.35;
    for (int band = 0; band < elk::band_count; ++band) {
        std::array<double, 7> hz{};
        for (size_t k = 0; k < hz.size(); ++k) {
            double centre = 1e9 - 1e6 * band;
            double slope = (falling ? -0.01 : 0.01) * (elk::band_line_fractions[k] - 0.5) / (1.0 / 3);
            hz[k] = centre * (1 + slope);
        }
        if (band == fastest_band)
            hz[3] = 2e9;
        p.curves[band] = elk::band_line_curve(p.vdda_v, hz);
    }
    return p;
}

int self_test()
{
    int errors = 0;
    auto expect = [&](bool ok, const char* what) {
        if (!ok) {
            std::fprintf(stderr, "logic_bench self-test: %s\n", what);
            ++errors;
        }
    };

    Params p = test_bank(true, -1);
    expect(nearest_centre(p, 970.4e6, 1.8) == 30, "nearest centre below the midpoint");
    expect(nearest_centre(p, 969.6e6, 1.8) == 30, "nearest centre above the midpoint");
    expect(nearest_centre(p, 969.4e6, 1.8) == 31, "nearest centre past the midpoint");
    expect(std::fabs(centre_hz(p, 10, 1.8) - 990e6) < 1, "band centre");
    p.curves[30] = elk::BandCurve();
    expect(nearest_centre(p, 970.4e6, 1.8) == 29, "nearest centre skips a missing band");

    for (bool falling : {true, false}) {
        Params q = test_bank(falling, -1);
        expect(band_holds(q, 20, 980e6 * 1.007, 1.8), "target inside the guarded reach");
        expect(!band_holds(q, 20, 980e6 * 1.009, 1.8), "target above the guarded reach");
        expect(!band_holds(q, 20, 980e6 * 0.991, 1.8), "target below the guarded reach");
    }

    for (int band : {0, 63})
        expect(std::fabs(fastest_hz(test_bank(true, band), 1.8) - 2e9) < 1, "fastest point at either end");
    Params slow = test_bank(true, -1);
    expect(std::fabs(slowest_hz(slow, 1.8) - 937e6 * 0.99) < 1e3, "slowest point");
    auto slowest = slow.curves[0].hz();
    slowest[6] = 1e8;
    slow.curves[0] = elk::BandCurve(slow.curves[0].volts(), slowest);
    expect(std::fabs(slowest_hz(slow, 1.8) - 1e8) < 1, "slowest point in the first band");

    expect(corner_of("tests/cases/model/params_ss.txt") == "ss", "corner from a file name");
    return errors;
}

} // namespace

int main(int argc, char** argv)
{
    if (argc == 2 && std::string(argv[1]) == "--self-test") {
        int errors = 0;
        try {
            errors = self_test();
        } catch (const std::exception& error) {
            std::fprintf(stderr, "logic_bench self-test: %s\n", error.what());
            errors = 1;
        }
        std::printf("logic_bench self-test: %s\n", errors ? "FAIL" : "pass");
        return errors ? 1 : 0;
    }
    if (argc < 2) {
        std::fprintf(stderr, "usage: logic_bench --self-test | PARAMS...\n");
        return 2;
    }

    std::vector<std::pair<std::string, Params>> sets;
    try {
        for (int k = 1; k < argc; ++k)
            sets.emplace_back(corner_of(argv[k]), elk::read_params(argv[k]));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 2;
    }

    int failures = 0;
    bool flagged = true;
    for (const auto& [corner, p] : sets) {
        std::vector<Case> cases;
        for (double fref : {44e6, 50e6, 56e6})
            for (int preset : {0, 31, 63})
                cases.push_back({format("lock_%.0fmhz_preset%.0f", fref / 1e6, preset), [&p, fref, preset] { return lock_case(p, fref, preset); }});
        for (double duty : {0.45, 0.55})
            cases.push_back({format("lock_50mhz_duty%.0f", duty * 100), [&p, duty] { return lock_case(p, 50e6, 31, duty); }});
        cases.push_back({"between_40pct", [&p] { return between_case(p, 0.4); }});
        cases.push_back({"between_60pct", [&p] { return between_case(p, 0.6); }});
        cases.push_back({"ref_stop_search", [&p] { return reference_stop_case(p, search); }});
        cases.push_back({"ref_stop_track", [&p] { return reference_stop_case(p, track); }});
        cases.push_back({"ref_stop_locked", [&p] { return reference_stop_case(p, -1); }});
        cases.push_back({"ref_return_locked", [&p] { return reference_return_case(p); }});
        cases.push_back({"ref_jump_relock", [&p] { return reference_jump_case(p); }});
        cases.push_back({"ref_step_54mhz", [&p] { return reference_step_case(p); }});
        double fast = fastest_hz(p, p.vcore_v), slow = slowest_hz(p, p.vcore_v);
        cases.push_back({"calfail_fast_end", [&p, fast] { return calfail_case(p, 1.01 * fast / 16, 0); }, true});
        cases.push_back({"calfail_slow_end", [&p, slow] { return calfail_case(p, 0.99 * slow / 16, 63); }, true});
        cases.push_back({"calfail_far_below", [&p, slow] { return calfail_case(p, 0.5 * slow / 16, 63); }, true});
        cases.push_back({"calfail_far_above", [&p, fast] { return calfail_case(p, 1.2 * fast / 16, 0); }, true});
        for (int code : {0, 1, 2})
            cases.push_back({format("clk_out_div%.0f", 1 << code), [&p, code] { return output_case(p, code); }});
        cases.push_back({"rail_drift", [&p] { return rail_drift_case(p); }});
        cases.push_back({"registers", [&p] { return register_case(p); }});
        cases.push_back({"pg_off", [&p] { return pg_case(p, off, false); }});
        cases.push_back({"pg_start", [&p] { return pg_case(p, start, false); }});
        cases.push_back({"pg_search", [&p] { return pg_case(p, search, false); }});
        cases.push_back({"pg_track", [&p] { return pg_case(p, track, false); }});
        cases.push_back({"pg_locked", [&p] { return pg_case(p, track, true); }});
        cases.push_back({"pg_calfail", [&p] { return pg_case(p, calfail, false); }});

        for (auto& c : cases) {
            Outcome outcome;
            try {
                outcome = c.run();
            } catch (const std::exception& error) {
                outcome.reason = std::string("model error: ") + error.what();
            }
            std::string name = corner + "." + c.name;
            if (outcome.reason.empty()) {
                std::printf("case %s pass\n", name.c_str());
            } else {
                std::printf("case %s FAIL: %s\n", name.c_str(), outcome.reason.c_str());
                ++failures;
                if (c.calibration)
                    flagged = false;
            }
            std::fflush(stdout);
        }
    }

    std::printf("failures = %d\n", failures);
    std::printf("cal_fail_flagged = %d\n", flagged ? 1 : 0);
    return 0;
}
