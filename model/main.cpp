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

struct DroopCase {
    long slips = 0;
    long searches = 0;
    double relock_us = 0; // from the droop's end to the lock flag, 0 if it never fell
    bool relocked = false;
    int band_before = 0, band_after = 0;
};

// a droop from a settled lock, watched for 5 us after it ends
DroopCase droop_case(const Params& p, int preset, double fref, double skew, const std::string& label)
{
    Loop loop(p);
    auto lock = lock_case(p, preset, fref, p.vcore_v, matrix_duty, skew, loop);
    if (!lock.locked)
        throw std::runtime_error("droop case " + label + " did not lock: " + lock.miss);
    loop.run_for(2e-6);

    DroopCase result;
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
    std::fprintf(stderr, "droop %s: preset %d, %.4g MHz, vctrl %.3f V, phase %.1f deg: %ld slips, %ld searches, "
                 "lock back %.3g us after the droop, band %d to %d\n", label.c_str(), preset, fref / 1e6, lock.vctrl,
                 lock.phase_deg, result.slips, result.searches, result.relock_us, result.band_before, result.band_after);
    return result;
}

// a lock at one end of the window, then 256 reference cycles that must keep the flag
bool skew_case(const Params& p, const LockCase& point, const std::string& end, double ref_duty, double skew)
{
    Loop loop(p);
    auto lock = lock_case(p, point.preset, point.fref, p.vcore_v, ref_duty, skew, loop);
    bool held = false;
    std::string outcome = lock.miss;
    double phase = NAN, gap = NAN;
    if (lock.locked) {
        phase = loop.lock_phase_deg();
        gap = sample_edge_gap(phase, point.fref, ref_duty, skew);
        loop.clear_slips();
        long drops = loop.lock_drops();
        loop.run_for(256 / point.fref);
        held = loop.locked() && loop.lock_drops() == drops && loop.slips() == 0;
        outcome = held ? "held" : "lost (" + std::to_string(loop.lock_drops() - drops) + " drops, "
                                      + std::to_string(loop.slips()) + " slips)";
    }
    std::fprintf(stderr, "skew case %s vctrl, %.2f MHz, duty %.0f%%, skew %+.3f ns: band %d, vctrl %.3f V, "
                 "div rise %.1f deg after ref rise, nearest div edge %.3f ns from a sample: %s\n", end.c_str(),
                 point.fref / 1e6, 100 * ref_duty, 1e9 * skew, loop.band(), lock.locked ? lock.vctrl : loop.vctrl(),
                 phase, 1e9 * gap, outcome.c_str());
    return held;
}

struct DriftCase {
    long drops = 0;
    long slips = 0;
    long band_steps = 0;
    bool locked = false;
};

// locked at 800 MHz with vcore at 1.71 V, then vcore up to 1.89 V over 50 us and back
DriftCase rail_drift(const Params& p, double skew)
{
    Loop drift(p);
    auto start = lock_case(p, 32, 50e6, 1.71, matrix_duty, skew, drift);
    if (!start.locked)
        throw std::runtime_error("no lock at 1.71 V for the rail-drift case: " + start.miss);
    drift.run_for(2e-6);
    drift.clear_slips();
    long drops = drift.lock_drops(), steps = drift.band_steps();
    int band_low = drift.band();
    drift.ramp_vcore(1.89, 50e-6);
    drift.run_for(50e-6);
    int band_high = drift.band();
    drift.ramp_vcore(1.71, 50e-6);
    drift.run_for(55e-6);

    DriftCase result;
    result.drops = drift.lock_drops() - drops;
    result.slips = drift.slips();
    result.band_steps = drift.band_steps() - steps;
    result.locked = drift.locked();
    std::fprintf(stderr, "rail drift, skew %+.3f ns: band %d at 1.71 V, %d at 1.89 V, %d back at 1.71 V, %ld drops, "
                 "%ld slips, %s at the end\n", 1e9 * skew, band_low, band_high, drift.band(), result.drops,
                 result.slips, result.locked ? "locked" : "unlocked");
    return result;
}

int cases(const Params& p, const ClockTree& tree)
{
    for (int band = 0; band < band_count; ++band)
        if (!p.has_band[band])
            throw std::runtime_error("the cases need all 64 bands; band " + std::to_string(band) + " is missing");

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
    double bw_min = inf, bw_max = 0, pm_min = inf, kvco_min = inf, kvco_max = 0;
    double phase_min = inf, phase_max = 0, vctrl_min = inf, vctrl_max = 0;
    const LockCase* lowest = nullptr;
    const LockCase* highest = nullptr;
    for (const auto& result : results) {
        if (!result.locked) {
            ++misses;
            continue;
        }
        lock_time_max = std::max(lock_time_max, result.lock_time_us);
        auto loop = linearise(p, result.band, result.vctrl);
        auto figures = analyse(loop);
        auto where = [&](const char* what, double value) {
            std::fprintf(stderr, "%s %.4g: preset %d, %.2f MHz, band %d, vctrl %.3f V, Kvco %.1f MHz/V\n", what, value,
                         result.preset, result.fref / 1e6, result.band, result.vctrl, loop.kvco_hz_per_v / 1e6);
        };
        if (figures.bandwidth_hz < bw_min)
            where("least bandwidth (MHz)", figures.bandwidth_hz / 1e6);
        if (figures.bandwidth_hz > bw_max)
            where("greatest bandwidth (MHz)", figures.bandwidth_hz / 1e6);
        bw_min = std::min(bw_min, figures.bandwidth_hz);
        bw_max = std::max(bw_max, figures.bandwidth_hz);
        pm_min = std::min(pm_min, figures.phase_margin_deg);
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
    print("bw_min_mhz", bw_min / 1e6);
    print("bw_max_mhz", bw_max / 1e6);
    print("pm_min_deg", pm_min);
    print("kvco_lock_min_mhz_per_v", kvco_min / 1e6);
    print("kvco_lock_max_mhz_per_v", kvco_max / 1e6);
    print("lock_phase_min_deg", phase_min);
    print("lock_phase_max_deg", phase_max);
    print("lock_vctrl_min_v", vctrl_min);
    print("lock_vctrl_max_v", vctrl_max);

    // droop at both extreme lock points and at the centre of the 50 MHz band
    Loop centre_loop(p);
    auto at_50 = lock_case(p, 32, 50e6, p.vcore_v, matrix_duty, matrix_skew, centre_loop);
    if (!at_50.locked)
        throw std::runtime_error("no lock at 50 MHz for the droop cases: " + at_50.miss);
    double fref_centre = p.ring_freq(at_50.band, p.vdda_v / 2, p.vcore_v) / 16;
    std::vector<DroopCase> droops{droop_case(p, at_50.band, fref_centre, matrix_skew, "centre"),
                                  droop_case(p, lowest->preset, lowest->fref, matrix_skew, "lowest vctrl"),
                                  droop_case(p, highest->preset, highest->fref, matrix_skew, "highest vctrl")};
    long slips = 0, searches = 0;
    double relock = 0;
    bool relocked = true;
    for (const auto& droop : droops) {
        slips += droop.slips;
        searches += droop.searches;
        relock = std::max(relock, droop.relock_us);
        relocked = relocked && droop.relocked;
    }
    print("droop_slips", slips);
    print("droop_slips_centre", droops[0].slips);
    print("droop_searches", searches);
    print("droop_relock_max_us", relock);
    print("droop_relocked", relocked);

    // rail drift at 800 MHz
    auto drift = rail_drift(p, matrix_skew);
    print("rail_drift_lock_drops", drift.drops);
    print("rail_drift_slips", drift.slips);
    print("rail_drift_band_steps", drift.band_steps);
    print("rail_drift_locked", drift.locked);

    // skew cases at both ends of the window, and the rail drift, whose band steps sweep the
    // lock phase over the guarded window, at both ends of the skew
    long skew_cases = 0, skew_misses = 0;
    for (auto [end, point] : {std::pair{"lowest", lowest}, std::pair{"highest", highest}})
        for (double ref_duty : {0.45, 0.55})
            for (double skew : {tree.sample_skew_min_s, tree.sample_skew_max_s}) {
                ++skew_cases;
                if (!skew_case(p, *point, end, ref_duty, skew))
                    ++skew_misses;
            }
    for (double skew : {tree.sample_skew_min_s, tree.sample_skew_max_s}) {
        auto result = skew == matrix_skew ? drift : rail_drift(p, skew);
        ++skew_cases;
        if (result.drops != 0 || result.slips != 0 || !result.locked)
            ++skew_misses;
    }
    print("skew_cases", skew_cases);
    print("skew_misses", skew_misses);
    return 0;
}

int loop_params(const Params& p)
{
    Loop loop(p);
    auto lock = lock_case(p, 32, 50e6, p.vcore_v, matrix_duty, 0, loop);
    if (!lock.locked)
        throw std::runtime_error("no lock at 50 MHz: " + lock.miss);
    loop.run_for(2e-6);
    double vctrl = settled_vctrl(loop, 50);
    auto linear = linearise(p, loop.band(), vctrl);
    std::printf("# lock point: band %d, vctrl %.4f V\n", loop.band(), vctrl);
    print("kpd_v_per_rad", linear.kpd_v_per_rad);
    print("kvco_hz_per_v", std::abs(linear.kvco_hz_per_v));
    print("r1_ohm", linear.r1_ohm);
    print("c1_f", linear.c1_f);
    print("r2_ohm", linear.r2_ohm);
    print("c2_f", linear.c2_f);
    print("rpd_ohm", linear.rpd_ohm);
    print("n_div", linear.n_div);
    print("fref_hz", 50e6);
    print("fout_hz", 800e6);
    print("divider_delay_s", linear.delay_s);
    print("vdda_v", p.vdda_v);
    return 0;
}

// the model from the transistor run's state at its first reference rise after the loop
// closes, compared period by period
int step(const Params& p, int band, const std::string& wave_path, double closing, const std::string& out_path)
{
    auto table = meas::read_wrdata(wave_path);
    auto ref = meas::column(table, "v(ref_clk)");
    auto div = meas::column(table, "v(div_clk)");
    auto vctrl = meas::column(table, "v(vctrl)");
    auto mid = meas::column(table, "v(xtop.xlf.mid)");
    double level = p.vdda_v / 2;

    auto ref_edges = meas::crossings(ref, level);
    auto div_edges = meas::crossings(div, level);
    auto rises = meas::inside(ref_edges.rising, meas::Window{closing, vctrl.time.back()});
    if (rises.size() < 16 || div_edges.rising.empty())
        throw std::runtime_error(wave_path + ": too few reference or divider edges after the loop closes");
    double start = rises.front();
    double fref = (rises.size() - 1) / (rises.back() - rises.front());
    auto fall = std::upper_bound(ref_edges.falling.begin(), ref_edges.falling.end(), start);
    if (fall == ref_edges.falling.end())
        throw std::runtime_error(wave_path + ": the reference never falls");
    double ref_duty = (*fall - start) * fref;

    auto anchor = std::upper_bound(div_edges.rising.begin(), div_edges.rising.end(), start + p.div_delay_s + 1e-9);
    if (anchor == div_edges.rising.end())
        throw std::runtime_error(wave_path + ": no divider rise to start from");

    // the model's time 0 is the transistors' start
    Loop loop(p);
    loop.drive_controls(band, false, true, 0);
    loop.preset_edges(meas::value_at(vctrl, start), meas::value_at(mid, start), *anchor - start, 0);
    loop.set_reference(fref, ref_duty);
    loop.run_for(vctrl.time.back() - start);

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
    print("step_error_pct", step_error_pct(transistor, model_values, final_value));
    print("step_peak_deviation_mv", 1e3 * peak);
    print("step_final_vctrl_v", final_value);
    print("step_model_final_vctrl_v", model_values.back());
    return 0;
}

int divider_delay(const std::string& wave_path, double ck_level, double div_level, double from, double to)
{
    auto table = meas::read_wrdata(wave_path);
    auto ck = meas::crossings(meas::column(table, "v(ck)"), ck_level).rising;
    for (const char* name : {"v(div)", "v(div4)"}) {
        auto out = meas::crossings(meas::column(table, name), div_level);
        std::vector<double> edges = out.rising;
        edges.insert(edges.end(), out.falling.begin(), out.falling.end());
        double sum = 0;
        int count = 0;
        for (double edge : meas::inside(edges, meas::Window{from, to})) {
            auto before = std::lower_bound(ck.begin(), ck.end(), edge);
            if (before == ck.begin())
                continue;
            sum += edge - *(before - 1);
            ++count;
        }
        if (count < 2)
            throw std::runtime_error(std::string(name) + ": too few edges for the delay");
        print(std::string(name) == "v(div)" ? "div_delay_s" : "div4_delay_s", sum / count);
    }
    return 0;
}

// frequency from the first to the last rising edge inside a window, at least one whole period
double window_freq(const meas::Waveform& ck, double level, double from, double to)
{
    auto rises = meas::inside(meas::crossings(ck, level).rising, meas::Window{from, to});
    if (rises.size() < 2)
        throw std::runtime_error(ck.name + ": fewer than two rising edges in " + std::to_string(from) + " to "
                                 + std::to_string(to) + " s");
    return (rises.size() - 1) / (rises.back() - rises.front());
}

std::vector<std::vector<double>> read_rows(const std::string& path, size_t fields)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");
    std::vector<std::vector<double>> rows;
    std::string line;
    while (std::getline(file, line)) {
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
            throw std::runtime_error(path + ": a line needs " + std::to_string(fields) + " fields");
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

// seven frequencies a band from the windows of a sweep
std::map<int, std::vector<double>> sweep_points(const std::string& windows_path, Sweep& sweep, double vcore)
{
    std::map<int, std::vector<double>> points;
    for (const auto& row : read_rows(windows_path, 4)) {
        int band = int(row[0]);
        points[band].push_back(window_freq(sweep.ck(band), vcore / 2, row[2], row[3]));
    }
    if (points.empty())
        throw std::runtime_error(windows_path + ": no window");
    for (const auto& [band, list] : points)
        if (list.size() != ring_point_count)
            throw std::runtime_error("band " + std::to_string(band) + " has " + std::to_string(list.size())
                                     + " points, not 7");
    return points;
}

// band lines and supply sensitivities from the sweep's windows. a settled sweep of
// one band, when given, scales every band point by point to its own figures.
int band_table(const std::vector<std::string>& args, double vcore)
{
    Sweep sweep{args[2], {}};
    auto points = sweep_points(args[0], sweep, vcore);

    std::vector<double> scale(ring_point_count, 1.0);
    if (args.size() == 5) {
        Sweep settled_sweep{args[4], {}};
        auto settled = sweep_points(args[3], settled_sweep, vcore);
        if (settled.size() != 1 || !points.count(settled.begin()->first))
            throw std::runtime_error(args[3] + ": the settled sweep must hold one band of the main sweep");
        const auto& [band, list] = *settled.begin();
        std::fprintf(stderr, "settled band %d against the sweep, percent:", band);
        for (int k = 0; k < ring_point_count; ++k) {
            scale[k] = list[k] / points[band][k];
            std::fprintf(stderr, " %.3f", 100 * (scale[k] - 1));
        }
        std::fprintf(stderr, "\n");
        std::printf("# every band scaled point by point to band %d settled\n", band);
    }

    std::map<int, double> centre;
    for (const auto& [band, list] : points) {
        std::printf("band %d", band);
        for (int k = 0; k < ring_point_count; ++k)
            std::printf(" %.7e", list[k] * scale[k]);
        std::printf("\n");
        centre[band] = list[3];
    }

    // supply sensitivity is a ratio within the main sweep, so it takes no scale
    int supplies = 0;
    for (const auto& row : read_rows(args[1], 4)) {
        int band = int(row[0]);
        double low = row[1];
        double f = window_freq(sweep.ck(band), low / 2, row[2], row[3]);
        std::printf("vcore_sens %d %.5f\n", band, (centre.at(band) - f) / (centre.at(band) * (vcore - low)));
        ++supplies;
    }
    if (supplies == 0)
        throw std::runtime_error(args[1] + ": no supply window");
    return 0;
}

double arg_number(const char* text)
{
    return meas::parse_number(text, "argument");
}

int usage()
{
    std::fprintf(stderr, "usage: elkmodel cases PARAMS CLOCK_TREE\n"
                         "       elkmodel loop-params PARAMS\n"
                         "       elkmodel step PARAMS BAND WAVE CLOSING [OUT]\n"
                         "       elkmodel fit-lpf AC_FILE\n"
                         "       elkmodel band-table WINDOWS VCORE_WINDOWS PREFIX VCORE [SETTLED_WINDOWS SETTLED_PREFIX]\n"
                         "       elkmodel divider-delay WAVE CK_LEVEL DIV_LEVEL FROM TO\n");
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
        if (command == "loop-params" && argc == 3)
            return loop_params(read_params(argv[2]));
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
        if (command == "band-table" && (argc == 6 || argc == 8)) {
            std::vector<std::string> args{argv[2], argv[3], argv[4]};
            if (argc == 8)
                args.insert(args.end(), {argv[6], argv[7]});
            return band_table(args, arg_number(argv[5]));
        }
        if (command == "divider-delay" && argc == 7)
            return divider_delay(argv[2], arg_number(argv[3]), arg_number(argv[4]), arg_number(argv[5]),
                                 arg_number(argv[6]));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "elkmodel: %s\n", error.what());
        return 1;
    }
    return usage();
}
