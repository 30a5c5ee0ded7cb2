#include "analog.h"
#include "fit.h"

#include "measure.h"
#include "wave.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace elk;

namespace {

constexpr double matrix_duty = 0.45;

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

meas::Waveform waveform(const Loop::Record& record, const std::string& name)
{
    return {name, record.time, record.value};
}

// vctrl averaged over the last few reference periods
double settled_vctrl(const Loop& loop, int periods)
{
    const auto& values = loop.vctrl_average_record().value;
    if (values.size() < size_t(periods))
        throw std::runtime_error("too few reference periods to average vctrl");
    double sum = 0;
    for (auto it = values.end() - periods; it != values.end(); ++it)
        sum += *it;
    return sum / periods;
}

// detector phase folded into 0 to 180 degrees
double folded(double degrees)
{
    degrees = std::fmod(degrees + 360, 360.0);
    return degrees > 180 ? 360 - degrees : degrees;
}

struct LockCase {
    int preset = 0;
    double fref = 0;
    bool locked = false;
    double lock_time_us = 0;
    int band = 0;
    double vctrl = 0;
    double phase_deg = 0;
    std::string miss;
};

// from en rising to a held lock flag, then 2 us of checks
LockCase lock_case(const Params& p, int preset, double fref, double vcore, double ref_duty, double skew, Loop& loop)
{
    LockCase result;
    result.preset = preset;
    result.fref = fref;
    loop.set_sample_skew(skew);
    if (vcore != p.vcore_v)
        loop.set_vcore(vcore);
    loop.set_reference(fref, ref_duty);
    loop.set_pins(true, true, false);
    loop.run_for(4 / fref);
    loop.preset(preset, p.vdda_v / 2, 90);
    loop.run_for(2 / fref);

    double start = loop.time();
    loop.set_pins(true, true, true);
    while (!loop.locked() && loop.time() - start < 30e-6)
        loop.run_for(0.1e-6);
    if (!loop.locked()) {
        result.miss = "no lock flag within 30 us, state " + std::to_string(loop.state()) + ", band "
                      + std::to_string(loop.band());
        return result;
    }

    // the flag must hold with no slip, so the count is 16 and the phase is steady
    loop.clear_slips();
    long drops = loop.lock_drops();
    loop.run_for(2e-6);
    if (loop.slips() != 0 || loop.lock_drops() != drops) {
        result.miss = "flag set while slipping (" + std::to_string(loop.slips()) + " slips, "
                      + std::to_string(loop.lock_drops() - drops) + " drops)";
        return result;
    }

    auto figures = meas::lock_time(waveform(loop.enable_record(), "en"), waveform(loop.locked_record(), "locked"), 0.5);
    for (const auto& [name, value] : figures)
        if (name == "lock_time_us")
            result.lock_time_us = value;
    if (!(result.lock_time_us > 0) || result.lock_time_us > 30) {
        result.miss = "lock time " + std::to_string(result.lock_time_us) + " us";
        return result;
    }
    result.locked = true;
    result.band = loop.band();
    result.vctrl = settled_vctrl(loop, 20);
    result.phase_deg = folded(loop.lock_phase_deg());
    return result;
}

// a case starts from a preset and a reference, or from a held-window edge of one band, which a
// slow walk of the reference reaches from a lock at the band's centre
struct Start {
    std::string label;
    int preset = 0;
    double fref = 0;
    int band = -1;
    double edge_v = NAN;
    bool at_edge() const { return band >= 0; }
};

// the edge starts sit two hundredths of vdda inside lo's or hi's assert level, beyond the
// ripple, which reached lo at ff from one hundredth, and the reference walks there at 0.05% of
// its frequency a microsecond
constexpr double edge_inset = 0.02;
constexpr double ref_min_hz = 44e6, ref_max_hz = 56e6;
constexpr double edge_tolerance = 0.004;
constexpr double walk_rate_per_s = 0.0005 / 1e-6;
constexpr int walk_steps = 200;
constexpr double walk_settle_s = 4e-6;

LockCase start_lock(const Params& p, const Start& start, double vcore, double ref_duty, double skew, Loop& loop)
{
    if (!start.at_edge())
        return lock_case(p, start.preset, start.fref, vcore, ref_duty, skew, loop);

    double centre = p.ring_freq(start.band, p.vdda_v / 2, vcore) / 16;
    auto lock = lock_case(p, start.band, centre, vcore, ref_duty, skew, loop);
    if (!lock.locked)
        return lock;
    auto missed = [&](const std::string& why) {
        lock.locked = false;
        lock.miss = why;
        lock.vctrl = settled_vctrl(loop, 20);
        lock.band = loop.band();
        return lock;
    };
    if (lock.band != start.band)
        return missed("locked in band " + std::to_string(lock.band) + ", not " + std::to_string(start.band));

    // walk, then settle and correct once on the curve's local slope
    long steps = loop.band_steps(), drops = loop.lock_drops();
    loop.clear_slips();
    double fref = p.ring_freq(start.band, start.edge_v, vcore) / 16;
    double dwell = std::abs(fref / centre - 1) / walk_steps / walk_rate_per_s;
    for (int k = 1; k <= walk_steps; ++k) {
        loop.set_reference(centre + (fref - centre) * k / walk_steps, ref_duty);
        loop.run_for(dwell);
    }
    loop.run_for(walk_settle_s);
    double vctrl = settled_vctrl(loop, 50);
    if (std::abs(vctrl - start.edge_v) > edge_tolerance * p.vdda_v / 2) {
        fref += p.ring_slope(start.band, vctrl, vcore) * (start.edge_v - vctrl) / 16;
        loop.set_reference(fref, ref_duty);
        loop.run_for(walk_settle_s);
        vctrl = settled_vctrl(loop, 50);
    }

    char where[160];
    std::snprintf(where, sizeof where, "walk to %.3f V ended at %.3f V in band %d, %ld band steps, %ld drops, %ld slips",
                  start.edge_v, vctrl, loop.band(), loop.band_steps() - steps, loop.lock_drops() - drops, loop.slips());
    if (loop.band_steps() != steps || loop.band() != start.band || loop.lock_drops() != drops || loop.slips() != 0
        || !loop.locked() || std::abs(vctrl - start.edge_v) > edge_tolerance * p.vdda_v)
        return missed(where);
    lock.fref = fref;
    lock.vctrl = vctrl;
    lock.phase_deg = folded(loop.lock_phase_deg());
    return lock;
}

struct DroopCase {
    bool started = false;
    long slips = 0;
    long searches = 0;
    double relock_us = 0; // from the droop's end to the lock flag, 0 if it never fell
    bool relocked = false;
    int band_before = 0, band_after = 0;
};

// a droop from a settled lock, watched for 5 us after it ends
DroopCase droop_case(const Params& p, const Start& start, double skew)
{
    Loop loop(p);
    auto lock = start_lock(p, start, p.vcore_v, matrix_duty, skew, loop);
    DroopCase result;
    if (!lock.locked) {
        if (!start.at_edge())
            throw std::runtime_error("droop case " + start.label + " did not lock: " + lock.miss);
        std::fprintf(stderr, "droop %s: start missed, band %d, vctrl %.3f V: %s\n", start.label.c_str(), lock.band,
                     lock.vctrl, lock.miss.c_str());
        return result;
    }
    result.started = true;
    loop.run_for(2e-6);

    result.band_before = loop.band();
    loop.clear_slips();
    long drops = loop.lock_drops();
    double depth = 0.09, edge = 2e-9, length = 100e-9;
    loop.droop(depth, edge, length);
    double recovered = loop.time() + 2 * edge + length;
    int last_state = loop.state();
    double last_unlocked = -1;
    while (loop.time() < recovered + 5e-6) {
        loop.run_for(5e-9);
        if (loop.state() == 2 && last_state != 2)
            ++result.searches;
        last_state = loop.state();
        if (!loop.locked())
            last_unlocked = loop.time();
    }
    result.relocked = loop.locked();
    // a lock still lost at the end reads as the whole watch
    if (loop.lock_drops() != drops)
        result.relock_us = std::max(0.0, 1e6 * (last_unlocked - recovered));
    result.slips = loop.slips();
    result.band_after = loop.band();
    std::fprintf(stderr, "droop %s: band %d, %.4g MHz, vctrl %.3f V, phase %.1f deg: %ld slips, %ld searches, "
                 "lock back %.3g us after the droop, band %d to %d\n", start.label.c_str(), lock.band,
                 lock.fref / 1e6, lock.vctrl, lock.phase_deg, result.slips, result.searches, result.relock_us,
                 result.band_before, result.band_after);
    return result;
}

// a lock at one start, then 256 reference cycles that must keep the flag
bool skew_case(const Params& p, const Start& start, double ref_duty, double skew)
{
    Loop loop(p);
    auto lock = start_lock(p, start, p.vcore_v, ref_duty, skew, loop);
    bool held = false;
    std::string outcome = lock.miss;
    double phase = NAN, gap = NAN;
    if (lock.locked) {
        phase = loop.lock_phase_deg();
        gap = sample_edge_gap(phase, lock.fref, ref_duty, skew);
        loop.clear_slips();
        long drops = loop.lock_drops();
        loop.run_for(256 / lock.fref);
        held = loop.locked() && loop.lock_drops() == drops && loop.slips() == 0;
        outcome = held ? "held" : "lost (" + std::to_string(loop.lock_drops() - drops) + " drops, "
                                      + std::to_string(loop.slips()) + " slips)";
    }
    std::fprintf(stderr, "skew case %s, %.2f MHz, duty %.0f%%, skew %+.3f ns: band %d, vctrl %.3f V, "
                 "div rise %.1f deg after ref rise, nearest div edge %.3f ns from a sample: %s\n", start.label.c_str(),
                 lock.fref / 1e6, 100 * ref_duty, 1e9 * skew, loop.band(), lock.locked ? lock.vctrl : loop.vctrl(),
                 phase, 1e9 * gap, outcome.c_str());
    return held;
}

struct DriftCase {
    bool started = false;
    long drops = 0;
    long slips = 0;
    long band_steps = 0;
    bool locked = false;
};

// locked with vcore at one end of 1.71 to 1.89 V, then vcore to the other end over 50 us and back
// at the rail's far end the least-gain band can need a reference outside 44 to 56 MHz at the
// edge, so the drift starts from the nearest band whose edge reference lies inside
Start drift_edge(const Params& p, Start edge, double vcore)
{
    int step = 0;
    while (edge.band >= 0 && edge.band < band_count) {
        double fref = p.ring_freq(edge.band, edge.edge_v, vcore) / 16;
        if (fref >= ref_min_hz && fref <= ref_max_hz)
            return edge;
        int toward = fref < ref_min_hz ? -1 : 1;
        if (step == -toward)
            break;
        step = toward;
        edge.band += step;
    }
    throw std::runtime_error("no band reaches the " + edge.label + " at " + std::to_string(vcore)
                             + " V of vcore with a reference of 44 to 56 MHz");
}

DriftCase rail_drift(const Params& p, const Start& start, double skew, double from_v, double to_v)
{
    Loop drift(p);
    auto lock = start_lock(p, start, from_v, matrix_duty, skew, drift);
    DriftCase result;
    if (!lock.locked) {
        if (!start.at_edge())
            throw std::runtime_error("no lock at " + std::to_string(from_v) + " V for the rail-drift case: "
                                     + lock.miss);
        std::fprintf(stderr, "rail drift %s: start missed, band %d, vctrl %.3f V: %s\n", start.label.c_str(),
                     lock.band, lock.vctrl, lock.miss.c_str());
        return result;
    }
    result.started = true;
    drift.run_for(2e-6);
    drift.clear_slips();
    long drops = drift.lock_drops(), steps = drift.band_steps();
    int band_from = drift.band();
    drift.ramp_vcore(to_v, 50e-6);
    drift.run_for(50e-6);
    int band_to = drift.band();
    drift.ramp_vcore(from_v, 50e-6);
    drift.run_for(55e-6);

    result.drops = drift.lock_drops() - drops;
    result.slips = drift.slips();
    result.band_steps = drift.band_steps() - steps;
    result.locked = drift.locked();
    std::fprintf(stderr, "rail drift %s, skew %+.3f ns: %.4g MHz, vctrl %.3f V, band %d at %.2f V, %d at %.2f V, "
                 "%d back at %.2f V, %ld drops, %ld slips, %s at the end\n", start.label.c_str(), 1e9 * skew,
                 lock.fref / 1e6, lock.vctrl, band_from, from_v, band_to, to_v, drift.band(), from_v, result.drops,
                 result.slips, result.locked ? "locked" : "unlocked");
    return result;
}

// the serving band whose least gain over the held window is least, among those that run inside
// 704 to 896 MHz at both edge starts
int least_gain_band(const Params& p)
{
    int best = -1;
    double best_kvco = inf;
    for (int band : serving_bands(p)) {
        double low = p.ring_freq(band, p.lo_on_v + edge_inset * p.vdda_v, p.vcore_v);
        double high = p.ring_freq(band, p.hi_on_v - edge_inset * p.vdda_v, p.vcore_v);
        if (std::min(low, high) < serve_low_hz || std::max(low, high) > serve_high_hz)
            continue;
        double kvco = inf;
        for (double v : held_grid(p))
            kvco = std::min(kvco, std::abs(p.ring_slope(band, v, p.vcore_v)));
        if (kvco < best_kvco) {
            best_kvco = kvco;
            best = band;
        }
    }
    if (best < 0)
        throw std::runtime_error("no serving band runs inside 704 to 896 MHz at both edges of the held window");
    std::fprintf(stderr, "least gain over the held window: band %d, %.1f MHz/V\n", best, best_kvco / 1e6);
    return best;
}

// least or greatest figure, and where it falls
struct Worst {
    double value = NAN;
    int band = -1;
    double vctrl_v = 0, vcore_v = 0, kvco_hz_per_v = 0;
    void take(double candidate, int at_band, double at_vctrl, double at_vcore, double kvco, bool least)
    {
        if (std::isnan(value) || (least ? candidate < value : candidate > value)) {
            value = candidate;
            band = at_band;
            vctrl_v = at_vctrl;
            vcore_v = at_vcore;
            kvco_hz_per_v = kvco;
        }
    }
    void take(const HeldPoint& point, bool least)
    {
        take(point.value, point.band, point.vctrl_v, point.vcore_v, point.kvco_hz_per_v, least);
    }
    void print_as(const std::string& name, double scale) const
    {
        print(name, value * scale);
        auto stem = name.substr(0, name.rfind('_'));
        print(stem + "_band", band);
        print(stem + "_vctrl_v", vctrl_v);
        print(stem + "_vcore_v", vcore_v);
        print(stem + "_kvco_mhz_per_v", std::abs(kvco_hz_per_v) / 1e6);
    }
};

void print_held(const HeldFigures& held)
{
    print("held_vctrl_min_v", held.vctrl_min_v);
    print("held_vctrl_max_v", held.vctrl_max_v);
    print("held_points", held.points);
}

int held(const Params& p, const std::string& table_path)
{
    auto figures = judge_held(p);
    if (!table_path.empty()) {
        FILE* table = std::fopen(table_path.c_str(), "w");
        if (!table)
            throw std::runtime_error("cannot write " + table_path);
        std::fprintf(table, "# band vctrl_v kvco_mhz_per_v bandwidth_mhz phase_margin_deg vcore_v\n");
        for (const auto& row : figures.rows)
            std::fprintf(table, "%d %.5f %.3f %.4f %.2f %.3f\n", row.band, row.vctrl_v, row.kvco_hz_per_v / 1e6,
                         row.bandwidth_hz / 1e6, row.phase_margin_deg, row.vcore_v);
        if (std::fclose(table) != 0)
            throw std::runtime_error("cannot write " + table_path);
    }
    Worst bw_min, bw_max, pm_min;
    bw_min.take(figures.bw_min, true);
    bw_max.take(figures.bw_max, false);
    pm_min.take(figures.pm_min, true);
    bw_min.print_as("bw_min_mhz", 1e-6);
    bw_max.print_as("bw_max_mhz", 1e-6);
    pm_min.print_as("pm_min_deg", 1);
    print_held(figures);
    return 0;
}

int cases(const Params& p, const ClockTree& tree)
{
    for (int band = 0; band < band_count; ++band)
        if (!p.has_band(band))
            throw std::runtime_error("the cases need all 64 bands; band " + std::to_string(band) + " is missing");

    // the held window first, so that a table that cannot be judged fails before the long cases
    auto held_figures = judge_held(p);
    int least = least_gain_band(p);

    std::vector<int> presets;
    for (int band = 0; band < 64; band += 8)
        presets.push_back(band);
    presets.push_back(63);

    // the worse direction of the skew depends on the lock phase and the duty, so the matrix takes
    // the larger skew and the skew cases take both
    double matrix_skew = tree.sample_skew_max_s;
    std::fprintf(stderr, "sample skew %+.3f to %+.3f ns, matrix, droop and rail drift at %+.3f ns\n",
                 1e9 * tree.sample_skew_min_s, 1e9 * tree.sample_skew_max_s, 1e9 * matrix_skew);

    // lock matrix
    std::vector<LockCase> results;
    for (int preset : presets)
        for (int step = 0; step <= 48; ++step) {
            double fref = 44e6 + 0.25e6 * step;
            Loop loop(p);
            results.push_back(lock_case(p, preset, fref, p.vcore_v, matrix_duty, matrix_skew, loop));
            const auto& last = results.back();
            if (!last.locked)
                std::fprintf(stderr, "miss: preset %d, %.2f MHz: %s\n", preset, fref / 1e6, last.miss.c_str());
        }

    long misses = 0;
    double lock_time_max = 0;
    Worst lock_bw_min, lock_bw_max, lock_pm_min;
    double kvco_min = inf, kvco_max = 0;
    double phase_min = inf, phase_max = 0, vctrl_min = inf, vctrl_max = 0;
    const LockCase* lowest = nullptr;
    const LockCase* highest = nullptr;
    for (const auto& result : results) {
        if (!result.locked) {
            ++misses;
            continue;
        }
        lock_time_max = std::max(lock_time_max, result.lock_time_us);
        auto loop = linearise(p, result.band, result.vctrl, p.vcore_v);
        auto figures = analyse(loop);
        auto where = [&](const char* what, double value) {
            std::fprintf(stderr, "%s %.4g: preset %d, %.2f MHz, band %d, vctrl %.3f V, Kvco %.1f MHz/V\n", what, value,
                         result.preset, result.fref / 1e6, result.band, result.vctrl, loop.kvco_hz_per_v / 1e6);
        };
        if (std::isnan(lock_bw_min.value) || figures.bandwidth_hz < lock_bw_min.value)
            where("least bandwidth at a lock point (MHz)", figures.bandwidth_hz / 1e6);
        if (std::isnan(lock_bw_max.value) || figures.bandwidth_hz > lock_bw_max.value)
            where("greatest bandwidth at a lock point (MHz)", figures.bandwidth_hz / 1e6);
        lock_bw_min.take(figures.bandwidth_hz, result.band, result.vctrl, p.vcore_v, loop.kvco_hz_per_v, true);
        lock_bw_max.take(figures.bandwidth_hz, result.band, result.vctrl, p.vcore_v, loop.kvco_hz_per_v, false);
        lock_pm_min.take(figures.phase_margin_deg, result.band, result.vctrl, p.vcore_v, loop.kvco_hz_per_v, true);
        kvco_min = std::min(kvco_min, std::abs(loop.kvco_hz_per_v));
        kvco_max = std::max(kvco_max, std::abs(loop.kvco_hz_per_v));
        phase_min = std::min(phase_min, result.phase_deg);
        phase_max = std::max(phase_max, result.phase_deg);
        if (!lowest || result.vctrl < lowest->vctrl)
            lowest = &result;
        if (!highest || result.vctrl > highest->vctrl)
            highest = &result;
        vctrl_min = std::min(vctrl_min, result.vctrl);
        vctrl_max = std::max(vctrl_max, result.vctrl);
    }
    print("lock_cases", results.size());
    print("lock_misses", misses);
    if (misses == long(results.size())) {
        std::fprintf(stderr, "no case locked\n");
        return 1;
    }
    print("lock_time_max_us", lock_time_max);

    // the loop's gain over the held window and at the lock points
    Worst bw_min = lock_bw_min, bw_max = lock_bw_max, pm_min = lock_pm_min;
    bw_min.take(held_figures.bw_min, true);
    bw_max.take(held_figures.bw_max, false);
    pm_min.take(held_figures.pm_min, true);
    bw_min.print_as("bw_min_mhz", 1e-6);
    bw_max.print_as("bw_max_mhz", 1e-6);
    pm_min.print_as("pm_min_deg", 1);
    print_held(held_figures);
    print("lock_bw_min_mhz", lock_bw_min.value / 1e6);
    print("lock_bw_max_mhz", lock_bw_max.value / 1e6);
    print("lock_pm_min_deg", lock_pm_min.value);
    print("kvco_lock_min_mhz_per_v", kvco_min / 1e6);
    print("kvco_lock_max_mhz_per_v", kvco_max / 1e6);
    print("lock_phase_min_deg", phase_min);
    print("lock_phase_max_deg", phase_max);
    print("lock_vctrl_min_v", vctrl_min);
    print("lock_vctrl_max_v", vctrl_max);

    // starts at the centre of the 50 MHz band, at the extreme lock points, and at both edges of
    // the held window in the band with the least gain
    Loop centre_loop(p);
    auto at_50 = lock_case(p, 32, 50e6, p.vcore_v, matrix_duty, matrix_skew, centre_loop);
    if (!at_50.locked)
        throw std::runtime_error("no lock at 50 MHz for the droop cases: " + at_50.miss);
    double fref_centre = p.ring_freq(at_50.band, p.vdda_v / 2, p.vcore_v) / 16;
    Start centre{"centre", at_50.band, fref_centre};
    Start lowest_start{"lowest vctrl", lowest->preset, lowest->fref};
    Start highest_start{"highest vctrl", highest->preset, highest->fref};
    Start low_edge{"held low edge", 0, 0, least, p.lo_on_v + edge_inset * p.vdda_v};
    Start high_edge{"held high edge", 0, 0, least, p.hi_on_v - edge_inset * p.vdda_v};
    long start_misses = 0;

    // droop
    std::vector<DroopCase> droops;
    for (const Start* start : {&centre, &lowest_start, &highest_start, &low_edge, &high_edge})
        droops.push_back(droop_case(p, *start, matrix_skew));
    long slips = 0, searches = 0;
    double relock = 0;
    bool relocked = true;
    for (const auto& droop : droops) {
        if (!droop.started) {
            ++start_misses;
            continue;
        }
        slips += droop.slips;
        searches += droop.searches;
        relock = std::max(relock, droop.relock_us);
        relocked = relocked && droop.relocked;
    }
    print("droop_slips", slips);
    print("droop_slips_centre", droops[0].slips);
    print("droop_slips_held_edges", droops[3].slips + droops[4].slips);
    print("droop_searches", searches);
    print("droop_relock_max_us", relock);
    print("droop_relocked", relocked);

    // rail drift at 800 MHz from 1.71 V, and from each edge toward which the first ramp pushes
    // vctrl, so that the band steps come at once
    double vctrl_per_vcore = -p.vcore_slope(least, p.vdda_v / 2) / p.ring_slope(least, p.vdda_v / 2, p.vcore_v);
    bool up_raises = vctrl_per_vcore > 0;
    auto drift = rail_drift(p, Start{"800 MHz", 32, 50e6}, matrix_skew, 1.71, 1.89);
    double low_from = up_raises ? 1.89 : 1.71, high_from = up_raises ? 1.71 : 1.89;
    auto drift_low = rail_drift(p, drift_edge(p, low_edge, low_from), matrix_skew, low_from, 1.71 + 1.89 - low_from);
    auto drift_high = rail_drift(p, drift_edge(p, high_edge, high_from), matrix_skew, high_from, 1.71 + 1.89 - high_from);
    long drift_drops = 0, drift_slips = 0, drift_steps = 0;
    bool drift_locked = true;
    for (const DriftCase* result : {&drift, &drift_low, &drift_high}) {
        if (!result->started) {
            ++start_misses;
            continue;
        }
        drift_drops += result->drops;
        drift_slips += result->slips;
        drift_steps = std::max(drift_steps, result->band_steps);
        drift_locked = drift_locked && result->locked;
    }
    print("rail_drift_lock_drops", drift_drops);
    print("rail_drift_slips", drift_slips);
    print("rail_drift_band_steps", drift_steps);
    print("rail_drift_locked", drift_locked);

    // skew cases at the extreme lock points and the held edges, and the centre's rail drift,
    // whose band steps sweep the lock phase over the guarded window, at both ends of the skew
    long skew_cases = 0, skew_misses = 0;
    for (const Start* start : {&lowest_start, &highest_start, &low_edge, &high_edge})
        for (double ref_duty : {0.45, 0.55})
            for (double skew : {tree.sample_skew_min_s, tree.sample_skew_max_s}) {
                ++skew_cases;
                if (skew_case(p, *start, ref_duty, skew))
                    continue;
                ++skew_misses;
                if (start->at_edge())
                    ++start_misses;
            }
    for (double skew : {tree.sample_skew_min_s, tree.sample_skew_max_s}) {
        auto result = skew == matrix_skew ? drift : rail_drift(p, Start{"800 MHz", 32, 50e6}, skew, 1.71, 1.89);
        ++skew_cases;
        if (result.drops != 0 || result.slips != 0 || !result.locked)
            ++skew_misses;
    }
    print("skew_cases", skew_cases);
    print("skew_misses", skew_misses);
    print("held_edge_band", least);
    print("held_start_misses", start_misses);
    return 0;
}

// the linearised loop at the 800 MHz point of every band that reaches it inside the held
// window, at both ends of the rail range and at the corner's vcore, a file a point in DIR for
// the jitter estimate
int loop_params(const Params& p, const std::string& dir)
{
    // the corner's vcore is one of the rail ends at ss and ff, and is then taken once
    std::vector<double> rails{p.vcore_v};
    if (p.two_levels())
        for (double end : {rail_low_v, rail_high_v})
            if (std::abs(end - p.vcore_v) > 1e-6)
                rails.push_back(end);
    long points = 0;
    for (double vcore : rails) {
        for (auto [band, vctrl] : held_crossings(p, 800e6, vcore)) {
            ++points;
            auto linear = linearise(p, band, vctrl, vcore);
            char name[64];
            std::snprintf(name, sizeof name, "/loop_params_%d_%.3f.txt", band, vcore);
            std::string path = dir + name;
            FILE* out = std::fopen(path.c_str(), "w");
            if (!out)
                throw std::runtime_error(path + ": cannot write");
            auto put = [&](const char* name, double value) { std::fprintf(out, "%s = %.6g\n", name, value); };
            std::fprintf(out, "# 800 MHz point: band %d, vctrl %.4f V, vcore %.3f V\n", band, vctrl, vcore);
            put("kpd_v_per_rad", linear.kpd_v_per_rad);
            put("kvco_hz_per_v", std::abs(linear.kvco_hz_per_v));
            put("r1_ohm", linear.r1_ohm);
            put("c1_f", linear.c1_f);
            put("r2_ohm", linear.r2_ohm);
            put("c2_f", linear.c2_f);
            put("rpd_ohm", linear.rpd_ohm);
            put("n_div", linear.n_div);
            put("fref_hz", 50e6);
            put("fout_hz", 800e6);
            put("divider_delay_s", linear.delay_s);
            put("vdda_v", p.vdda_v);
            if (std::fclose(out) != 0)
                throw std::runtime_error(path + ": cannot write");
            std::printf("%d %.6f %.3f %s\n", band, vctrl, vcore, path.c_str());
        }
    }
    if (points == 0)
        throw std::runtime_error("no band reaches 800 MHz inside the held window");
    return 0;
}

// the model from the transistor run's state at release, compared period by period from the
// first reference rise after it
int step(const Params& p, int band, const std::string& wave_path, double release, const std::string& out_path)
{
    auto table = meas::read_wrdata(wave_path);
    auto ref = meas::column(table, "v(ref_clk)");
    auto div = meas::column(table, "v(div_clk)");
    auto vctrl = meas::column(table, "v(vctrl)");
    double level = p.vdda_v / 2;

    auto ref_edges = meas::crossings(ref, level);
    auto div_edges = meas::crossings(div, level);
    auto rises = meas::inside(ref_edges.rising, meas::Window{release, vctrl.time.back()});
    if (rises.size() < 16 || div_edges.rising.empty())
        throw std::runtime_error(wave_path + ": too few reference or divider edges after the loop closes");
    double start = rises.front();
    double fref = (rises.size() - 1) / (rises.back() - rises.front());
    auto fall = std::upper_bound(ref_edges.falling.begin(), ref_edges.falling.end(), start);
    if (fall == ref_edges.falling.end())
        throw std::runtime_error(wave_path + ": the reference never falls");
    double ref_duty = (*fall - start) * fref;

    // the model starts at the divider's last edge before release, where the detector still
    // follows the divider alone, because an edge already on its way through the divider at the
    // start would be lost. started at release itself, ss lost 2 ns of div high and its first
    // period read 37 mV low
    auto last_before = [&](const std::vector<double>& edges) {
        auto after = std::upper_bound(edges.begin(), edges.end(), release);
        return after == edges.begin() ? -inf : *(after - 1);
    };
    double begin = std::max(last_before(div_edges.rising), last_before(div_edges.falling));
    if (!(begin > release - 1 / fref))
        throw std::runtime_error(wave_path + ": no divider edge in the last reference period of hold");
    auto anchor = std::upper_bound(div_edges.rising.begin(), div_edges.rising.end(), begin + p.div_delay_s + 1e-9);
    if (anchor == div_edges.rising.end())
        throw std::runtime_error(wave_path + ": no divider rise to start from");
    auto first_div = std::upper_bound(div_edges.rising.begin(), div_edges.rising.end(), start);
    if (first_div == div_edges.rising.end())
        throw std::runtime_error(wave_path + ": no divider rise after the first reference rise");

    // vctrl carries a ripple at three times the ring's frequency (14 mV at tt), so a single
    // sample misplaces the filter's state. the state is fitted over two reference periods of hold
    // instead, where the detector follows the divider alone
    meas::Window hold_tail{begin - 2 / fref, begin};
    if (hold_tail.from < vctrl.time.front())
        throw std::runtime_error(wave_path + ": the run holds for less than two reference periods");
    std::vector<std::pair<double, double>> levels{
        {hold_tail.from, meas::value_at(div, hold_tail.from) > level ? p.pd_high_v : p.pd_low_v}};
    for (double t : meas::inside(div_edges.rising, hold_tail))
        levels.push_back({t, p.pd_high_v});
    for (double t : meas::inside(div_edges.falling, hold_tail))
        levels.push_back({t, p.pd_low_v});
    std::sort(levels.begin(), levels.end());
    std::vector<double> sample_time, sample_vctrl;
    for (size_t k = 0; k < vctrl.time.size(); ++k)
        if (hold_tail.contains(vctrl.time[k])) {
            sample_time.push_back(vctrl.time[k]);
            sample_vctrl.push_back(vctrl.value[k]);
        }
    auto state = fit_ladder_state(p, sample_time, sample_vctrl, levels, begin);

    Loop loop(p);
    loop.drive_controls(band, false, true, 0);
    loop.preset_edges(state.vctrl_v, state.mid_v, *anchor - begin, start - begin);
    loop.set_reference(fref, ref_duty);
    loop.run_for(vctrl.time.back() - begin);

    std::vector<double> transistor;
    for (size_t k = 0; k + 1 < rises.size(); ++k) {
        auto mean = meas::mean(vctrl, meas::Window{rises[k], rises[k + 1]});
        transistor.push_back(mean.front().second);
    }
    const auto& model = loop.vctrl_average_record().value;
    size_t n = std::min(transistor.size(), model.size());
    if (n < 10)
        throw std::runtime_error("too few reference periods in common");
    transistor.resize(n);
    std::vector<double> model_values(model.begin(), model.begin() + n);

    double final_value = 0;
    for (size_t k = n - 5; k < n; ++k)
        final_value += transistor[k] / 5;
    double peak = 0;
    for (double v : transistor)
        peak = std::max(peak, std::abs(v - final_value));

    if (!out_path.empty()) {
        FILE* out = std::fopen(out_path.c_str(), "w");
        if (!out)
            throw std::runtime_error(out_path + ": cannot write");
        std::fprintf(out, "time transistor model\n");
        for (size_t k = 0; k < n; ++k)
            std::fprintf(out, "%.6e %.6f %.6f\n", rises[k], transistor[k], model_values[k]);
        std::fclose(out);
    }
    print("step_start_phase_deg", 360 * (*first_div - start) * fref);
    print("step_start_vctrl_v", state.vctrl_v);
    print("step_start_mid_v", state.mid_v);
    print("step_error_pct", step_error_pct(transistor, model_values, final_value));
    print("step_peak_deviation_mv", 1e3 * peak);
    print("step_final_vctrl_v", final_value);
    print("step_model_final_vctrl_v", model_values.back());
    return 0;
}

// div16's stages each toggle on the rising edge of the one before, and its div and div4 drivers
// are two inverters each
int divider_delay(const std::string& wave_path, const std::string& divider, double ck_level, double div_level,
                  double from, double to)
{
    auto table = meas::read_wrdata(wave_path);
    auto node = [&](const std::string& name) { return meas::column(table, "v(" + divider + "." + name + ")"); };
    std::vector<meas::ChainStage> chain = {{meas::column(table, "v(ck)"), ck_level}};
    for (const char* name : {"q1", "q2", "q3", "q4"})
        chain.push_back(meas::toggle(node(name), div_level, meas::Edge::rising));

    std::vector<meas::ChainStage> div = chain;
    div.push_back(meas::buffer(meas::column(table, "v(div)"), div_level));
    std::vector<meas::ChainStage> div4(chain.begin(), chain.begin() + 3);
    div4.push_back(meas::buffer(meas::column(table, "v(div4)"), div_level));

    for (auto [name, stages] : {std::pair{"div_delay_s", div}, {"div4_delay_s", div4}}) {
        auto delay = meas::chain_delay(stages, meas::Window{from, to});
        if (delay.edges < 8)
            throw std::runtime_error(stages.back().wave.name + ": " + std::to_string(delay.edges)
                                     + " edges in the window, fewer than four periods");
        print(name, delay.total_s);
    }
    return 0;
}

// mean frequency from the first to the last rising edge inside a window, over at least PERIODS
// whole periods
double window_freq(const meas::Waveform& ck, double level, double from, double to, long periods)
{
    auto rises = meas::inside(meas::crossings(ck, level).rising, meas::Window{from, to});
    if (rises.size() < size_t(std::max(periods, 1L) + 1))
        throw std::runtime_error(ck.name + ": " + std::to_string(rises.size()) + " rising edges in "
                                 + std::to_string(from) + " to " + std::to_string(to) + " s, fewer than "
                                 + std::to_string(periods) + " periods");
    return (rises.size() - 1) / (rises.back() - rises.front());
}

std::vector<std::vector<double>> read_rows(const std::string& path, size_t fields)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");
    std::vector<std::vector<double>> rows;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        auto hash = line.find('*');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::vector<double> row;
        for (std::string word; words >> word;)
            row.push_back(meas::parse_number(word, path));
        if (row.empty())
            continue;
        if (row.size() != fields)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": a line needs " + std::to_string(fields)
                                     + " fields");
        rows.push_back(row);
    }
    return rows;
}

struct Sweep {
    std::string prefix;
    std::map<int, meas::Waveform> waves;
    const meas::Waveform& ck(int band)
    {
        if (!waves.count(band))
            waves[band] = meas::column(meas::read_wrdata(prefix + "_" + std::to_string(band) + ".txt"), "v(ck)");
        return waves[band];
    }
};

// points of one band at one vcore level, vctrl and mean frequency
using Curve = std::vector<std::pair<double, double>>;
using Level = std::map<int, Curve>;

// vcore levels are told apart to a millivolt
long level_key(double vcore_v) { return std::lround(vcore_v * 1e3); }

struct SweepFiles {
    std::string windows, prefix;
    bool fit = false;
};

// curve lines from one or more sweeps, a later sweep's points standing in for all of an earlier
// one's at the same band and vcore, and fit lines for the points of a sweep read for a fit. with
// two vcore levels every band needs a curve at the lower one; a band with too few points at the
// higher one gets the lower curve scaled by its own ratio of the two at a shared vctrl, or by the
// ratio interpolated between the nearest bands that have one, and a scaled curve is never fitted
int band_table(long periods, const std::vector<SweepFiles>& sweeps)
{
    std::map<long, Level> levels;
    std::map<long, std::map<int, bool>> fitted;
    for (const auto& [windows, prefix, fit] : sweeps) {
        Sweep sweep{prefix, {}};
        std::map<long, Level> taken;
        for (const auto& row : read_rows(windows, 5)) {
            int band = int(row[0]);
            double vctrl = row[1], vcore = row[2];
            if (band < 0 || band >= band_count || !(vcore > 0))
                throw std::runtime_error(windows + ": band " + std::to_string(band) + " at " + std::to_string(vcore)
                                         + " V of vcore is out of range");
            auto& points = taken[level_key(vcore)][band];
            for (const auto& old : points)
                if (std::abs(old.first - vctrl) < 1e-4)
                    throw std::runtime_error(windows + ": band " + std::to_string(band) + " read twice at "
                                             + std::to_string(vctrl) + " V");
            points.push_back({vctrl, window_freq(sweep.ck(band), vcore / 2, row[3], row[4], periods)});
            std::sort(points.begin(), points.end());
        }
        for (auto& [key, bands] : taken)
            for (auto& [band, points] : bands) {
                levels[key][band] = std::move(points);
                fitted[key][band] = fit;
            }
    }
    if (levels.empty())
        throw std::runtime_error("band table: no window");
    if (levels.size() > 2)
        throw std::runtime_error("band table: windows at " + std::to_string(levels.size()) + " vcore levels, not one or two");

    double misfit = 0;
    std::string misfit_where;
    auto print_curve = [&](std::string kind, int band, const Curve& points, bool fit) {
        std::vector<double> volts, hz;
        for (auto [v, f] : points) {
            volts.push_back(v);
            hz.push_back(f);
        }
        if (fit)
            kind.replace(0, 5, "fit");
        try {
            auto check = fit ? BandCurve::fitted(volts, hz) : BandCurve(volts, hz);
            if (check.misfit() > misfit) {
                misfit = check.misfit();
                misfit_where = kind + " of band " + std::to_string(band);
            }
        } catch (const std::invalid_argument& error) {
            throw std::runtime_error(kind + " of band " + std::to_string(band) + ": " + error.what());
        }
        std::printf("%s %d", kind.c_str(), band);
        for (auto [v, f] : points)
            std::printf(" %.6f %.7e", v, f);
        std::printf("\n");
    };
    auto print_misfit = [&] {
        if (!misfit_where.empty())
            std::printf("# fit_misfit_max_pct %.4g in the %s\n", 100 * misfit, misfit_where.c_str());
    };

    const Level& low = levels.begin()->second;
    const auto& low_fitted = fitted.begin()->second;
    if (levels.size() == 1) {
        for (const auto& [band, points] : low)
            print_curve("curve", band, points, low_fitted.at(band));
        print_misfit();
        return 0;
    }
    const auto& high_fitted = fitted.rbegin()->second;
    const Level& high = levels.rbegin()->second;
    std::printf("curve_vcore_low_v = %.3f\n", levels.begin()->first / 1e3);
    std::printf("curve_vcore_high_v = %.3f\n", levels.rbegin()->first / 1e3);

    // ratio of the higher level to the lower at the shared vctrl nearest the middle of each band's
    // lower curve
    std::map<int, double> ratios;
    for (const auto& [band, points] : high) {
        auto lower = low.find(band);
        if (lower == low.end())
            throw std::runtime_error("band table: band " + std::to_string(band) + " has points at the higher vcore only");
        double middle = (lower->second.front().first + lower->second.back().first) / 2, nearest = inf;
        for (auto [v, f] : points)
            for (auto [lv, lf] : lower->second)
                if (std::abs(lv - v) < 1e-4 && std::abs(v - middle) < nearest) {
                    nearest = std::abs(v - middle);
                    ratios[band] = f / lf;
                }
    }
    if (ratios.empty())
        throw std::runtime_error("band table: no band has points at both vcore levels at one vctrl");
    auto ratio_at = [&](int band) {
        auto above = ratios.lower_bound(band);
        if (above == ratios.end())
            return ratios.rbegin()->second;
        if (above->first == band || above == ratios.begin())
            return above->second;
        auto below = std::prev(above);
        return below->second + (above->second - below->second) * (band - below->first) / double(above->first - below->first);
    };

    std::string derived;
    for (const auto& [band, points] : low) {
        print_curve("curve", band, points, low_fitted.at(band));
        auto measured = high.find(band);
        bool fit = measured != high.end() && high_fitted.at(band);
        size_t least = fit ? BandCurve::least_fit_points : BandCurve::least_points;
        if (measured != high.end() && measured->second.size() >= least) {
            print_curve("curve_high", band, measured->second, fit);
            continue;
        }
        Curve scaled;
        double ratio = ratio_at(band);
        for (auto [v, f] : points)
            scaled.push_back({v, f * ratio});
        print_curve("curve_high", band, scaled, false);
        derived += " " + std::to_string(band);
    }
    if (!derived.empty())
        std::printf("# curve_high scaled from the lower curve in bands%s\n", derived.c_str());
    print_misfit();
    return 0;
}

// a parameter file whose finely swept curves, those of COUNT points or more, are cut to COUNT
// points at the indices round(j (n - 1) / (COUNT - 1)) that benches/model.sh sweeps and written
// as fit lines. every other line is copied
std::string refit(const std::string& path, long count)
{
    if (count < long(BandCurve::least_fit_points))
        throw std::runtime_error("refit: a fit needs at least " + std::to_string(BandCurve::least_fit_points) + " points");
    read_params(path);
    std::ifstream file(path);
    std::ostringstream out;
    std::string text;
    long cut = 0;
    while (std::getline(file, text)) {
        std::istringstream words(text);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        long n = (long(fields.size()) - 2) / 2;
        bool curve = !fields.empty() && (fields[0] == "curve" || fields[0] == "curve_high");
        if (!curve || n < count) {
            out << text << "\n";
            continue;
        }
        out << (fields[0] == "curve" ? "fit" : "fit_high") << " " << fields[1];
        for (long j = 0; j < count; ++j) {
            long k = std::lround(double(j) * (n - 1) / (count - 1));
            out << " " << fields[2 + 2 * k] << " " << fields[3 + 2 * k];
        }
        out << "\n";
        ++cut;
    }
    if (cut == 0)
        throw std::runtime_error(path + ": no curve has " + std::to_string(count) + " points or more");
    return out.str();
}

// held-window figures of a finely swept parameter file, as judged on its interpolated curves
// and on a fit of all its points, against its refit to COUNT points, which is written to OUT.
// a figure that the fewer points move by more than 1% from the fit of all points fails
constexpr double fit_tolerance_pct = 1;

int fit_check(const std::string& path, long count, const std::string& out_path)
{
    auto params = read_params(path);
    long most = 0;
    for (int band = 0; band < band_count; ++band)
        if (params.has_band(band))
            most = std::max(most, long(params.curves[band].volts().size()));
    auto write = [&](const std::string& where, long points) {
        std::ofstream out(where);
        out << refit(path, points);
        if (!out)
            throw std::runtime_error(where + ": cannot write");
    };
    std::string all_path = out_path + ".all";
    write(out_path, count);
    write(all_path, most);
    auto full = judge_held(params);
    auto all = judge_held(read_params(all_path));
    auto fitted = judge_held(read_params(out_path));

    double worst = 0, worst_full = 0;
    auto compare = [&](const std::string& name, const HeldPoint& a, const HeldPoint& b, const HeldPoint& c,
                       double scale, const std::string& unit) {
        double from_full = 100 * (c.value / a.value - 1), from_all = 100 * (c.value / b.value - 1);
        print("full_" + name + unit, a.value * scale);
        print("all_fit_" + name + unit, b.value * scale);
        print("fit_" + name + unit, c.value * scale);
        print(name + "_from_full_pct", from_full);
        print(name + "_from_all_fit_pct", from_all);
        worst_full = std::max(worst_full, std::abs(from_full));
        worst = std::max(worst, std::abs(from_all));
    };
    compare("bw_min", full.bw_min, all.bw_min, fitted.bw_min, 1e-6, "_mhz");
    compare("bw_max", full.bw_max, all.bw_max, fitted.bw_max, 1e-6, "_mhz");
    compare("pm_min", full.pm_min, all.pm_min, fitted.pm_min, 1, "_deg");
    print("fit_points", count);
    print("all_points", most);
    print("from_full_max_pct", worst_full);
    print("from_all_fit_max_pct", worst);
    if (worst > fit_tolerance_pct) {
        std::fprintf(stderr, "elkmodel: the fit on %ld points moves a held-window figure by %.3g%% from the fit on "
                     "all %ld, more than %g%%\n", count, worst, most, fit_tolerance_pct);
        return 1;
    }
    return 0;
}

double arg_number(const char* text)
{
    return meas::parse_number(text, "argument");
}

int usage()
{
    std::fprintf(stderr, "usage: elkmodel cases PARAMS CLOCK_TREE\n"
                         "       elkmodel held PARAMS [TABLE]\n"
                         "       elkmodel serving-bands PARAMS\n"
                         "       elkmodel loop-params PARAMS DIR\n"
                         "       elkmodel step PARAMS BAND WAVE RELEASE [OUT]\n"
                         "       elkmodel fit-lpf AC_FILE\n"
                         "       elkmodel band-table PERIODS [--fit] WINDOWS PREFIX [[--fit] WINDOWS PREFIX]...\n"
                         "       elkmodel refit PARAMS COUNT\n"
                         "       elkmodel fit-check PARAMS COUNT OUT\n"
                         "       elkmodel divider-delay WAVE DIVIDER CK_LEVEL DIV_LEVEL FROM TO\n");
    return 2;
}

}

int main(int argc, char** argv)
{
    if (argc < 3)
        return usage();
    std::string command = argv[1];
    try {
        if (command == "cases" && argc == 4)
            return cases(read_params(argv[2]), read_clock_tree(argv[3]));
        if (command == "held" && (argc == 3 || argc == 4))
            return held(read_params(argv[2]), argc == 4 ? argv[3] : "");
        if (command == "serving-bands" && argc == 3) {
            for (int band : serving_bands(read_params(argv[2])))
                std::printf("%d\n", band);
            return 0;
        }
        if (command == "loop-params" && argc == 4)
            return loop_params(read_params(argv[2]), argv[3]);
        if (command == "step" && (argc == 6 || argc == 7))
            return step(read_params(argv[2]), int(meas::parse_count(argv[3], "band")), argv[4], arg_number(argv[5]),
                        argc == 7 ? argv[6] : "");
        if (command == "fit-lpf" && argc == 3) {
            auto fit = fit_lpf(read_ac(argv[2]));
            print("r1_ohm", fit.r1_ohm);
            print("c1_f", fit.c1_f);
            print("r2_ohm", fit.r2_ohm);
            print("c2_f", fit.c2_f);
            print("fit_error_pct", fit.error_pct);
            return 0;
        }
        if (command == "band-table" && argc >= 5) {
            std::vector<SweepFiles> sweeps;
            for (int k = 3; k < argc; k += 2) {
                bool fit = std::string(argv[k]) == "--fit";
                k += fit;
                if (k + 1 >= argc)
                    return usage();
                sweeps.push_back({argv[k], argv[k + 1], fit});
            }
            return band_table(meas::parse_count(argv[2], "periods"), sweeps);
        }
        if (command == "refit" && argc == 4) {
            std::printf("%s", refit(argv[2], meas::parse_count(argv[3], "count")).c_str());
            return 0;
        }
        if (command == "fit-check" && argc == 5)
            return fit_check(argv[2], meas::parse_count(argv[3], "count"), argv[4]);
        if (command == "divider-delay" && argc == 8)
            return divider_delay(argv[2], argv[3], arg_number(argv[4]), arg_number(argv[5]), arg_number(argv[6]),
                                 arg_number(argv[7]));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "elkmodel: %s\n", error.what());
        return 1;
    }
    return usage();
}
