#include "measure.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <map>
#include <numeric>
#include <sstream>

namespace meas {

namespace {

const double pi = 3.14159265358979323846;

void check_window(const Window& window)
{
    if (!(window.from < window.to))
        throw Error("empty window: FROM must be below TO");
}

std::vector<double> rising_edges(const Waveform& wave, double level, const Window& window,
                                 size_t needed)
{
    check_window(window);
    auto edges = inside(crossings(wave, level).rising, window);
    if (edges.size() < needed)
        throw Error(wave.name + ": " + std::to_string(edges.size()) + " rising edges at "
                    + std::to_string(level) + ", need " + std::to_string(needed));
    return edges;
}

std::vector<double> differences(const std::vector<double>& times)
{
    std::vector<double> steps;
    for (size_t i = 1; i < times.size(); ++i)
        steps.push_back(times[i] - times[i - 1]);
    return steps;
}

double average(const std::vector<double>& values)
{
    return std::accumulate(values.begin(), values.end(), 0.0) / values.size();
}

}

Figures period(const Waveform& wave, double level, const Window& window)
{
    auto edges = rising_edges(wave, level, window, 3);
    double seconds = (edges.back() - edges.front()) / (edges.size() - 1);
    return {{"freq_mhz", 1e-6 / seconds}, {"period_ns", seconds * 1e9}};
}

Figures duty(const Waveform& wave, double level, const Window& window)
{
    auto rising = rising_edges(wave, level, window, 2);
    auto falling = crossings(wave, level).falling;

    std::vector<double> percent;
    for (size_t i = 0; i + 1 < rising.size(); ++i) {
        auto fall = std::upper_bound(falling.begin(), falling.end(), rising[i]);
        double high = *fall - rising[i];
        percent.push_back(100 * high / (rising[i + 1] - rising[i]));
    }
    return {{"duty_min_pct", *std::min_element(percent.begin(), percent.end())},
            {"duty_max_pct", *std::max_element(percent.begin(), percent.end())},
            {"duty_mean_pct", average(percent)}};
}

Figures stretch(const Waveform& wave, double level, double t_step, long cycles)
{
    auto rising = crossings(wave, level).rising;

    std::vector<double> before, after;
    for (size_t i = 0; i + 1 < rising.size(); ++i) {
        double length = rising[i + 1] - rising[i];
        if (rising[i + 1] <= t_step)
            before.push_back(length);
        else if (rising[i] >= t_step && after.size() < static_cast<size_t>(cycles))
            after.push_back(length);
    }
    if (before.size() < 8)
        throw Error(wave.name + ": " + std::to_string(before.size())
                    + " whole periods before the step, need 8");
    if (after.size() < static_cast<size_t>(cycles))
        throw Error(wave.name + ": " + std::to_string(after.size())
                    + " whole periods after the step, need " + std::to_string(cycles));

    before.erase(before.begin(), before.end() - 8);
    double reference = average(before);
    double longest = *std::max_element(after.begin(), after.end());
    return {{"stretch_pct", 100 * (longest / reference - 1)},
            {"period_before_ns", reference * 1e9}};
}

Figures pulse(const Waveform& wave, double level, const Window& window)
{
    check_window(window);
    auto edges = crossings(wave, level);

    std::vector<std::pair<double, bool>> events;
    for (double t : inside(edges.rising, window))
        events.push_back({t, true});
    for (double t : inside(edges.falling, window))
        events.push_back({t, false});
    std::sort(events.begin(), events.end());

    std::vector<double> high, low;
    for (size_t i = 0; i + 1 < events.size(); ++i) {
        double length = events[i + 1].first - events[i].first;
        (events[i].second ? high : low).push_back(length);
    }
    auto rising = inside(edges.rising, window);
    auto periods = differences(rising);
    if (high.empty() || low.empty() || periods.empty())
        throw Error(wave.name + ": too few edges for a high phase, a low phase and a period");

    double min_high = *std::min_element(high.begin(), high.end());
    double min_low = *std::min_element(low.begin(), low.end());
    return {{"min_high_ps", min_high * 1e12},
            {"min_low_ps", min_low * 1e12},
            {"min_pulse_ps", std::min(min_high, min_low) * 1e12},
            {"min_period_ps", *std::min_element(periods.begin(), periods.end()) * 1e12}};
}

namespace {

// spurs of the phase modulation at FREF and 2 FREF over one set of rising edges, in dBc
std::array<double, 2> reference_spurs(const std::vector<double>& edges, double fref,
                                      const std::string& name)
{
    size_t count = edges.size();

    // straight-line fit t_n = a + n*T
    double n_mean = (count - 1) / 2.0;
    double t_mean = average(edges);
    double covariance = 0, variance = 0;
    for (size_t n = 0; n < count; ++n) {
        covariance += (n - n_mean) * (edges[n] - t_mean);
        variance += (n - n_mean) * (n - n_mean);
    }
    double carrier = covariance / variance;
    double start = t_mean - carrier * n_mean;

    double span = edges.back() - edges.front();
    if (span * fref < 2)
        throw Error(name + ": window holds less than two reference periods of edges");
    if (2 * fref >= 0.5 / carrier)
        throw Error(name + ": offset " + std::to_string(2 * fref)
                    + " Hz is at or above half the edge rate, so the spur would alias");

    // hann-weighted transform of the phase error at the edge times
    std::array<double, 2> dbc{};
    for (int k = 1; k <= 2; ++k) {
        double offset = k * fref;
        std::complex<double> sum = 0;
        double weight_sum = 0;
        for (size_t n = 0; n < count; ++n) {
            double phase_error = 2 * pi * (edges[n] - start - n * carrier) / carrier;
            double weight = 0.5 - 0.5 * std::cos(2 * pi * (edges[n] - edges.front()) / span);
            sum += weight * phase_error * std::polar(1.0, -2 * pi * offset * edges[n]);
            weight_sum += weight;
        }
        double beta = 2 * std::abs(sum) / weight_sum;
        dbc[k - 1] = beta > 0 ? std::max(-200.0, 20 * std::log10(beta / 2)) : -200.0;
    }
    return dbc;
}

void check_fref(double fref)
{
    if (!(fref > 0))
        throw Error("FREF must be a positive frequency in hertz");
}

}

Figures spur(const Waveform& wave, double level, double fref, const Window& window)
{
    check_fref(fref);
    auto edges = rising_edges(wave, level, window, 8);
    auto dbc = reference_spurs(edges, fref, wave.name);

    Figures figures;
    for (int k = 1; k <= 2; ++k) {
        char name[48];
        std::snprintf(name, sizeof name, "spur_%ld_dbc", std::lround(k * fref * 1e-6));
        figures.push_back({name, dbc[k - 1]});
    }
    return figures;
}

Figures spur_windows(const Waveform& wave, double level, double fref, const Window& window,
                     const Waveform& divider, double divider_level, long cycles)
{
    check_fref(fref);
    if (cycles < 1)
        throw Error("CYCLES must be at least one divider cycle");
    auto bounds = rising_edges(divider, divider_level, window, 2 * cycles + 1);
    auto all = crossings(wave, level).rising;

    // windows of whole divider cycles from the first divider edge, each holding the edges
    // from its first divider edge up to but not including its last
    std::vector<std::array<double, 2>> spurs;
    for (size_t j = 0; j + cycles < bounds.size(); j += cycles) {
        double from = bounds[j], to = bounds[j + cycles];
        std::vector<double> edges;
        for (double t : all)
            if (t >= from && t < to)
                edges.push_back(t);
        std::string name = wave.name + " in window " + std::to_string(spurs.size() + 1);
        if (edges.size() < 8)
            throw Error(name + ": " + std::to_string(edges.size()) + " rising edges at "
                        + std::to_string(level) + ", need 8");
        spurs.push_back(reference_spurs(edges, fref, name));
    }

    // the worst window sets each figure, and the spread shows how far the others sit below it
    Figures figures;
    const char* names[2][2] = {{"spur_50_dbc", "spur_50_spread_db"},
                               {"spur_100_dbc", "spur_100_spread_db"}};
    for (int k = 0; k < 2; ++k) {
        double worst = spurs[0][k], best = spurs[0][k];
        for (const auto& window_spurs : spurs) {
            worst = std::max(worst, window_spurs[k]);
            best = std::min(best, window_spurs[k]);
        }
        figures.push_back({names[k][0], worst});
        figures.push_back({names[k][1], worst - best});
    }
    figures.push_back({"spur_windows", static_cast<double>(spurs.size())});
    return figures;
}

Figures lock(const Waveform& ref, const Waveform& div, double level, long cycles)
{
    auto ref_edges = crossings(ref, level).rising;
    auto div_edges = crossings(div, level).rising;
    size_t periods = static_cast<size_t>(cycles);
    if (ref_edges.size() < periods + 1)
        throw Error(ref.name + ": " + std::to_string(ref_edges.size())
                    + " rising edges, need " + std::to_string(periods + 1));

    bool one_each = true;
    std::vector<double> offsets;
    for (size_t j = ref_edges.size() - periods - 1; j + 1 < ref_edges.size(); ++j) {
        auto first = std::lower_bound(div_edges.begin(), div_edges.end(), ref_edges[j]);
        auto last = std::lower_bound(div_edges.begin(), div_edges.end(), ref_edges[j + 1]);
        if (last - first != 1)
            one_each = false;
        if (first != last)
            offsets.push_back(360 * (*first - ref_edges[j]) / (ref_edges[j + 1] - ref_edges[j]));
    }

    // a divider that never fires still gets figures, with the spread at a full turn
    double phase = 0, spread = 360;
    if (!offsets.empty()) {
        auto [lowest, highest] = std::minmax_element(offsets.begin(), offsets.end());
        phase = average(offsets);
        spread = *highest - *lowest;
    }
    bool locked = one_each && spread < 10;
    return {{"locked", locked ? 1.0 : 0.0},
            {"lock_phase_deg", phase},
            {"phase_spread_deg", spread}};
}

Figures lock_time(const Waveform& enable, const Waveform& locked, double level)
{
    if (enable.time.empty() || locked.time.empty())
        throw Error("lock_time needs both the enable and the locked record");
    auto starts = crossings(enable, level).rising;
    if (starts.empty())
        throw Error(enable.name + ": never rises through " + std::to_string(level));
    double start = starts.front();

    // the lock that counts is the last rise after enable, and only if the flag holds to the end
    auto edges = crossings(locked, level);
    auto rises = inside(edges.rising, Window{start, locked.time.back()});
    auto falls = inside(edges.falling, Window{start, locked.time.back()});
    bool held = locked.value.back() >= level && !rises.empty()
                && (falls.empty() || falls.back() < rises.back());
    Figures figures{{"locked", held ? 1.0 : 0.0},
                    {"lock_drops", static_cast<double>(falls.size())}};
    if (held)
        figures.push_back({"lock_time_us", 1e6 * (rises.back() - start)});
    return figures;
}

Figures mean(const Waveform& wave, const Window& window)
{
    check_window(window);
    const auto& t = wave.time;
    if (window.from < t.front() || window.to > t.back())
        throw Error(wave.name + ": window reaches outside the simulated time");

    double area = 0;
    double previous_time = window.from;
    double previous_value = value_at(wave, window.from);
    auto first = std::upper_bound(t.begin(), t.end(), window.from);
    for (size_t i = static_cast<size_t>(first - t.begin()); i < t.size() && t[i] < window.to; ++i) {
        area += 0.5 * (previous_value + wave.value[i]) * (t[i] - previous_time);
        previous_time = t[i];
        previous_value = wave.value[i];
    }
    area += 0.5 * (previous_value + value_at(wave, window.to)) * (window.to - previous_time);
    return {{"mean", area / (window.to - window.from)}};
}

namespace {

struct EdgeList {
    std::vector<double> time;
    std::vector<Edge> kind;
};

EdgeList all_edges(const Waveform& wave, double level)
{
    auto found = crossings(wave, level);
    std::vector<std::pair<double, Edge>> merged;
    for (double t : found.rising)
        merged.push_back({t, Edge::rising});
    for (double t : found.falling)
        merged.push_back({t, Edge::falling});
    std::sort(merged.begin(), merged.end());

    EdgeList list;
    for (const auto& [t, kind] : merged) {
        list.time.push_back(t);
        list.kind.push_back(kind);
    }
    return list;
}

std::string edge_name(Edge edge)
{
    return edge == Edge::rising ? "rising" : "falling";
}

std::string seconds(double t)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g s", t);
    return text;
}

}

ChainStage toggle(const Waveform& wave, double level, Edge clock)
{
    return {wave, level, clock, clock};
}

ChainStage buffer(const Waveform& wave, double level, bool inverting)
{
    if (inverting)
        return {wave, level, Edge::falling, Edge::rising};
    return {wave, level, Edge::rising, Edge::falling};
}

ChainDelay chain_delay(const std::vector<ChainStage>& chain, const Window& window)
{
    check_window(window);
    if (chain.size() < 2)
        throw Error("a delay chain needs a source and at least one stage");
    size_t count = chain.size();
    std::vector<EdgeList> edges;
    for (const auto& stage : chain)
        edges.push_back(all_edges(stage.wave, stage.level));

    // last signal's edges in the window
    const auto& times = edges.back().time;
    size_t first = std::lower_bound(times.begin(), times.end(), window.from) - times.begin();
    size_t end = std::upper_bound(times.begin(), times.end(), window.to) - times.begin();
    if (end < first + 2)
        throw Error(chain.back().wave.name + ": " + std::to_string(end > first ? end - first : 0)
                    + " edges in the window, need 2");

    // pair back to the source, one stage at a time
    std::vector<size_t> low(count), high(count);
    std::vector<std::vector<size_t>> cause(count);
    low.back() = first;
    high.back() = end - 1;
    for (size_t k = count - 1; k >= 1; --k) {
        const ChainStage& stage = chain[k];
        const EdgeList& out = edges[k];
        const EdgeList& in = edges[k - 1];
        const std::string& before = chain[k - 1].wave.name;

        for (size_t i = low[k]; i <= high[k]; ++i) {
            Edge wanted = out.kind[i] == Edge::rising ? stage.rise_from : stage.fall_from;
            size_t j = std::lower_bound(in.time.begin(), in.time.end(), out.time[i]) - in.time.begin();
            while (j > 0 && in.kind[j - 1] != wanted)
                --j;
            if (j == 0)
                throw Error(stage.wave.name + ": no " + edge_name(wanted) + " edge of " + before
                            + " before its edge at " + seconds(out.time[i]));
            cause[k].push_back(j - 1);
        }

        // a lost count, a glitch or a wrong order skips a clocking edge or uses one twice
        auto clocking = [&](size_t j) { return in.kind[j] == stage.rise_from || in.kind[j] == stage.fall_from; };
        for (size_t i = 1; i < cause[k].size(); ++i) {
            size_t next = cause[k][i - 1] + 1;
            while (next < in.kind.size() && !clocking(next))
                ++next;
            if (cause[k][i] != next)
                throw Error(stage.wave.name + ": edges at " + seconds(out.time[low[k] + i - 1]) + " and "
                            + seconds(out.time[low[k] + i]) + " do not follow consecutive "
                            + (stage.rise_from == stage.fall_from ? edge_name(stage.rise_from) + " " : "")
                            + "edges of " + before);
        }
        low[k - 1] = cause[k].front();
        high[k - 1] = cause[k].back();
    }

    ChainDelay result;
    result.edges = end - first;
    result.stage_s.assign(count - 1, 0);
    for (size_t i = first; i < end; ++i) {
        size_t index = i;
        for (size_t k = count - 1; k >= 1; --k) {
            size_t from = cause[k][index - low[k]];
            result.stage_s[k - 1] += edges[k].time[index] - edges[k - 1].time[from];
            index = from;
        }
    }
    for (double& stage : result.stage_s) {
        stage /= result.edges;
        result.total_s += stage;
    }
    return result;
}

Figures delay(const std::vector<ChainStage>& chain, const Window& window)
{
    auto result = chain_delay(chain, window);
    Figures figures{{"delay_ps", 1e12 * result.total_s},
                    {"delay_edges", static_cast<double>(result.edges)}};
    for (size_t k = 0; k < result.stage_s.size(); ++k)
        figures.push_back({"delay_stage" + std::to_string(k + 1) + "_ps", 1e12 * result.stage_s[k]});
    return figures;
}

std::vector<BandPoint> read_band_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");

    std::vector<BandPoint> points;
    std::string line;
    long number = 0;
    while (std::getline(file, line)) {
        ++number;
        line = line.substr(0, line.find('#'));
        std::istringstream stream(line);
        std::vector<std::string> fields;
        std::string field;
        while (stream >> field)
            fields.push_back(field);
        if (fields.empty())
            continue;
        std::string where = path + ":" + std::to_string(number);
        if (fields.size() != 3)
            throw Error(where + ": expected 'band vctrl_volts freq_mhz'");

        double band = parse_number(fields[0], where + " band");
        if (band != std::floor(band))
            throw Error(where + ": band is not a whole number");
        points.push_back({static_cast<long>(band), parse_number(fields[1], where + " vctrl"),
                          parse_number(fields[2], where + " frequency")});
    }
    return points;
}

namespace {

using Curve = std::vector<std::pair<double, double>>;

std::map<long, Curve> band_curves(const std::vector<BandPoint>& points)
{
    std::map<long, Curve> table;
    for (const auto& point : points)
        table[point.band].push_back({point.vctrl, point.freq_mhz});
    if (table.size() < 2)
        throw Error("band table: fewer than two bands");

    for (auto& [number, curve] : table) {
        std::string name = "band " + std::to_string(number);
        if (curve.size() < 3)
            throw Error(name + ": fewer than three points");
        std::sort(curve.begin(), curve.end());
        for (size_t i = 1; i < curve.size(); ++i)
            if (curve[i].first == curve[i - 1].first)
                throw Error(name + ": vctrl " + std::to_string(curve[i].first) + " appears twice");
    }
    return table;
}

// a point within the tolerance of an end counts as that end
double interpolate(const Curve& curve, double vctrl, double tolerance)
{
    if (std::abs(vctrl - curve.front().first) <= tolerance)
        return curve.front().second;
    for (size_t i = 1; i < curve.size(); ++i) {
        if (std::abs(vctrl - curve[i].first) <= tolerance)
            return curve[i].second;
        if (vctrl < curve[i].first) {
            double fraction = (vctrl - curve[i - 1].first) / (curve[i].first - curve[i - 1].first);
            return curve[i - 1].second + fraction * (curve[i].second - curve[i - 1].second);
        }
    }
    return curve.back().second;
}

double slope(const Curve& curve, size_t a, size_t b)
{
    return std::abs((curve[b].second - curve[a].second) / (curve[b].first - curve[a].first));
}

double tolerance_of(const Curve& curve)
{
    return 1e-9 * (curve.back().first - curve.front().first);
}

// the part of a curve between two voltages, its ends interpolated
Curve section(const Curve& curve, double from, double to, const std::string& what,
              const std::string& name)
{
    double tolerance = tolerance_of(curve);
    if (curve.front().first > from + tolerance || curve.back().first < to - tolerance)
        throw Error(name + ": points do not span the " + what);

    Curve part = {{from, interpolate(curve, from, tolerance)}};
    for (const auto& point : curve)
        if (point.first > from + tolerance && point.first < to - tolerance)
            part.push_back(point);
    part.push_back({to, interpolate(curve, to, tolerance)});
    return part;
}

std::pair<double, double> frequency_span(const Curve& curve)
{
    double low = curve[0].second, high = curve[0].second;
    for (const auto& point : curve) {
        low = std::min(low, point.second);
        high = std::max(high, point.second);
    }
    return {low, high};
}

}

Figures bands(const std::vector<BandPoint>& points)
{
    auto table = band_curves(points);

    struct Band {
        long number;
        double f_min, f_max, f_centre, kvco_centre, kvco_min;
    };
    std::vector<Band> summary;
    for (const auto& [number, curve] : table) {
        // the middle point usually sits exactly on the centre, so match it with a tolerance
        double v_low = curve.front().first, v_high = curve.back().first;
        double v_centre = 0.5 * (v_low + v_high);
        double tolerance = 1e-9 * (v_high - v_low);
        size_t above = 1;
        while (curve[above].first < v_centre - tolerance)
            ++above;
        double f_centre, kvco_centre;
        if (std::abs(curve[above].first - v_centre) <= tolerance) {
            f_centre = curve[above].second;
            kvco_centre = slope(curve, above - 1, above + 1);
        } else {
            f_centre = interpolate(curve, v_centre, tolerance);
            kvco_centre = slope(curve, above - 1, above);
        }

        double kvco_min = slope(curve, 0, 1);
        double f_min = curve[0].second, f_max = curve[0].second;
        for (size_t i = 1; i < curve.size(); ++i) {
            kvco_min = std::min(kvco_min, slope(curve, i - 1, i));
            f_min = std::min(f_min, curve[i].second);
            f_max = std::max(f_max, curve[i].second);
        }
        summary.push_back({number, f_min, f_max, f_centre, kvco_centre, kvco_min});
    }

    double f_low = summary[0].f_min, f_high = summary[0].f_max;
    double kvco_centre_min = summary[0].kvco_centre, kvco_centre_max = summary[0].kvco_centre;
    double kvco_window_min = summary[0].kvco_min;
    double fine_range_min = 1e300, overlap_min = 1e300, step_max = -1e300;
    for (size_t i = 0; i < summary.size(); ++i) {
        const Band& band = summary[i];
        f_low = std::min(f_low, band.f_min);
        f_high = std::max(f_high, band.f_max);
        kvco_centre_min = std::min(kvco_centre_min, band.kvco_centre);
        kvco_centre_max = std::max(kvco_centre_max, band.kvco_centre);
        kvco_window_min = std::min(kvco_window_min, band.kvco_min);
        double fine = std::min(band.f_max - band.f_centre, band.f_centre - band.f_min);
        fine_range_min = std::min(fine_range_min, 100 * fine / band.f_centre);
        if (i == 0)
            continue;

        const Band& slower = summary[i - 1];
        double overlap = std::min(band.f_max, slower.f_max) - std::max(band.f_min, slower.f_min);
        overlap_min = std::min(overlap_min, overlap);
        double faster = std::max(band.f_centre, slower.f_centre);
        step_max = std::max(step_max, 100 * std::abs(band.f_centre - slower.f_centre) / faster);
    }

    Figures figures = {{"f_low_mhz", f_low},
                       {"f_high_mhz", f_high},
                       {"overlap_min_mhz", overlap_min},
                       {"step_max_pct", step_max},
                       {"kvco_centre_min", kvco_centre_min},
                       {"kvco_centre_max", kvco_centre_max},
                       {"kvco_window_min", kvco_window_min},
                       {"fine_range_min_pct", fine_range_min}};
    for (const Band& band : summary) {
        char suffix[32];
        std::snprintf(suffix, sizeof suffix, "_b%02ld", band.number);
        figures.push_back({std::string("kvco_centre") + suffix, band.kvco_centre});
        figures.push_back({std::string("kvco_min") + suffix, band.kvco_min});
    }
    return figures;
}

Figures bands(const std::vector<BandPoint>& points, const BandGuard& guard)
{
    if (!(guard.vctrl_from < guard.vctrl_to))
        throw Error("guarded window: GUARD_FROM must be below GUARD_TO");
    if (!(guard.serve_from_mhz < guard.serve_to_mhz))
        throw Error("served range: F_FROM must be below F_TO");

    Figures figures = bands(points);
    auto table = band_curves(points);

    long serving = 0, first = 0, last = 0;
    double fine_min = 1e300, kvco_min = 1e300, kvco_max = -1e300, step_max = 0;
    bool previous_serves = false;
    double previous_centre = 0;
    for (const auto& [number, curve] : table) {
        std::string name = "band " + std::to_string(number);
        double tolerance = tolerance_of(curve);
        Curve window = section(curve, guard.vctrl_from, guard.vctrl_to, "guarded window", name);
        auto [f_min, f_max] = frequency_span(curve);
        bool serves = f_max >= guard.serve_from_mhz && f_min <= guard.serve_to_mhz;
        double centre = interpolate(curve, 0.5 * (guard.vctrl_from + guard.vctrl_to), tolerance);

        if (serves) {
            if (serving == 0)
                first = number;
            last = number;
            ++serving;

            double low = window[0].second, high = window[0].second;
            for (size_t i = 1; i < window.size(); ++i) {
                low = std::min(low, window[i].second);
                high = std::max(high, window[i].second);
                kvco_min = std::min(kvco_min, slope(window, i - 1, i));
                kvco_max = std::max(kvco_max, slope(window, i - 1, i));
            }
            fine_min = std::min(fine_min, 100 * std::min(high - centre, centre - low) / centre);
            if (previous_serves) {
                double faster = std::max(centre, previous_centre);
                step_max = std::max(step_max, 100 * std::abs(centre - previous_centre) / faster);
            }
        }
        previous_serves = serves;
        previous_centre = centre;
    }
    if (serving < 2)
        throw Error("band table: fewer than two bands serve the range");

    figures.insert(figures.begin() + 8,
                   {{"serving_bands", static_cast<double>(serving)},
                    {"serving_band_first", static_cast<double>(first)},
                    {"serving_band_last", static_cast<double>(last)},
                    {"serving_step_max_pct", step_max},
                    {"guard_fine_min_pct", fine_min},
                    {"guard_kvco_min_mhz_v", kvco_min},
                    {"guard_kvco_max_mhz_v", kvco_max}});
    return figures;
}

Figures bands(const std::vector<BandPoint>& points, const BandGuard& guard, const HeldWindow& held)
{
    double centre_vctrl = 0.5 * (guard.vctrl_from + guard.vctrl_to);
    if (!(held.vctrl_from < centre_vctrl && centre_vctrl < held.vctrl_to))
        throw Error("held window: HELD_FROM and HELD_TO must lie either side of the guarded centre");

    Figures figures = bands(points, guard);
    auto table = band_curves(points);

    struct Worst {
        double value;
        long band;
        double vctrl;
    };
    Worst kvco_min{1e300, 0, 0}, kvco_max{-1e300, 0, 0};
    Worst fast{1e300, 0, 0}, slow{1e300, 0, 0};
    long serving = 0, first = 0, last = 0;
    for (const auto& [number, curve] : table) {
        std::string name = "band " + std::to_string(number);
        Curve window = section(curve, held.vctrl_from, held.vctrl_to, "held window", name);
        auto [f_min, f_max] = frequency_span(window);
        if (f_max < guard.serve_from_mhz || f_min > guard.serve_to_mhz)
            continue;
        if (serving == 0)
            first = number;
        last = number;
        ++serving;

        // slopes run the band's own way across the window, so a fold reads negative
        double f_low_edge = window.front().second, f_high_edge = window.back().second;
        double direction = f_high_edge < f_low_edge ? -1 : 1;
        for (size_t i = 1; i < window.size(); ++i) {
            double gain = direction * (window[i].second - window[i - 1].second)
                          / (window[i].first - window[i - 1].first);
            double middle = 0.5 * (window[i - 1].first + window[i].first);
            if (gain < kvco_min.value)
                kvco_min = {gain, number, middle};
            if (gain > kvco_max.value)
                kvco_max = {gain, number, middle};
        }

        double f_centre = interpolate(curve, centre_vctrl, tolerance_of(curve));
        double fast_pct = 100 * (f_low_edge / f_centre - 1);
        double slow_pct = 100 * (1 - f_high_edge / f_centre);
        if (fast_pct < fast.value)
            fast = {fast_pct, number, held.vctrl_from};
        if (slow_pct < slow.value)
            slow = {slow_pct, number, held.vctrl_to};
    }
    if (serving == 0)
        throw Error("band table: no band serves the range over the held window");

    figures.insert(figures.begin() + 15,
                   {{"held_serving_bands", static_cast<double>(serving)},
                    {"held_serving_band_first", static_cast<double>(first)},
                    {"held_serving_band_last", static_cast<double>(last)},
                    {"held_kvco_min", kvco_min.value},
                    {"held_kvco_min_band", static_cast<double>(kvco_min.band)},
                    {"held_kvco_min_vctrl", kvco_min.vctrl},
                    {"held_kvco_max", kvco_max.value},
                    {"held_kvco_max_band", static_cast<double>(kvco_max.band)},
                    {"held_kvco_max_vctrl", kvco_max.vctrl},
                    {"held_fine_fast_pct", fast.value},
                    {"held_fine_fast_band", static_cast<double>(fast.band)},
                    {"held_fine_slow_pct", slow.value},
                    {"held_fine_slow_band", static_cast<double>(slow.band)}});
    return figures;
}

}
