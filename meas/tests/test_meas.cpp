#include "cli.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

const double pi = 3.14159265358979323846;
const double vdd = 1.8;
const double ramp = 50e-12;

int passed = 0;
int failed = 0;
fs::path scratch;
fs::path cases;

struct Result {
    int code;
    std::string out;
    std::string err;

    double figure(const std::string& name) const
    {
        std::istringstream lines(out);
        std::string line;
        while (std::getline(lines, line)) {
            auto equals = line.find(" = ");
            if (equals != std::string::npos && line.substr(0, equals) == name)
                return std::strtod(line.c_str() + equals + 3, nullptr);
        }
        return NAN;
    }
};

Result meas(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    int code = meas::run(args, out, err);
    return {code, out.str(), err.str()};
}

void record(bool ok, const std::string& name, const std::string& detail)
{
    if (ok) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << ": " << detail << "\n";
}

void expect_near(const std::string& name, const Result& result, const std::string& figure,
                 double want, double tolerance)
{
    double got = result.figure(figure);
    std::ostringstream detail;
    detail << figure << " = " << got << ", want " << want << " +- " << tolerance;
    if (result.code != 0)
        detail << " (exit " << result.code << ": " << result.err << ")";
    record(result.code == 0 && std::abs(got - want) <= tolerance, name, detail.str());
}

void expect_below(const std::string& name, const Result& result, const std::string& figure,
                  double limit)
{
    double got = result.figure(figure);
    record(result.code == 0 && got < limit, name,
           figure + " = " + std::to_string(got) + ", want below " + std::to_string(limit));
}

void expect_fail(const std::string& name, const Result& result)
{
    record(result.code != 0 && result.out.empty() && !result.err.empty(), name,
           "exit " + std::to_string(result.code) + ", stdout '" + result.out + "'");
}

// deterministic uniform numbers, independent of the library's distributions
struct Random {
    std::uint64_t state;
    double uniform(double low, double high)
    {
        state = state * 6364136223846793005ULL + 1442695040888963407ULL;
        return low + (high - low) * static_cast<double>(state >> 11) / 9007199254740992.0;
    }
};

// a clock given by the mid-points of its edges, starting low
struct Clock {
    std::string name;
    std::vector<double> rising;
    std::vector<double> falling;
};

double clock_value(const Clock& clock, double t)
{
    double value = 0;
    auto add = [&](const std::vector<double>& edges, double sign) {
        for (double edge : edges) {
            double fraction = (t - edge) / ramp + 0.5;
            value += sign * vdd * std::clamp(fraction, 0.0, 1.0);
        }
    };
    add(clock.rising, 1);
    add(clock.falling, -1);
    return value;
}

// uneven steps, fine across every ramp and coarse between them
std::vector<double> sample_times(const std::vector<Clock>& clocks, double stop, std::uint64_t seed)
{
    std::vector<double> edges;
    for (const auto& clock : clocks) {
        edges.insert(edges.end(), clock.rising.begin(), clock.rising.end());
        edges.insert(edges.end(), clock.falling.begin(), clock.falling.end());
    }
    std::sort(edges.begin(), edges.end());

    const double margin = ramp / 2 + 15e-12;
    Random random{seed};
    std::vector<double> times;
    size_t next = 0;
    for (double t = 0; t < stop;) {
        times.push_back(t);
        while (next < edges.size() && edges[next] + margin < t)
            ++next;
        bool near = next < edges.size() && edges[next] - margin <= t;
        double step = near ? random.uniform(1e-12, 10e-12) : random.uniform(20e-12, 150e-12);
        if (!near && next < edges.size())
            step = std::min(step, edges[next] - margin - t + 1e-13);
        t += step;
    }
    return times;
}

// values are computed at the printed time, so rounding in the file costs no accuracy
std::string write_clocks(const std::string& file, const std::vector<Clock>& clocks, double stop,
                         std::uint64_t seed = 1, bool with_ramp = false)
{
    fs::path path = scratch / file;
    std::ofstream out(path);
    out << " time";
    for (const auto& clock : clocks)
        out << "  " << clock.name;
    if (with_ramp)
        out << "  v(ramp)";
    out << "\n";

    char text[32];
    for (double t : sample_times(clocks, stop, seed)) {
        std::snprintf(text, sizeof text, "%.8e", t);
        double printed = std::strtod(text, nullptr);
        out << " " << text;
        for (const auto& clock : clocks) {
            std::snprintf(text, sizeof text, "%.8e", clock_value(clock, printed));
            out << "  " << text;
        }
        if (with_ramp) {
            std::snprintf(text, sizeof text, "%.8e", printed * 1e9);
            out << "  " << text;
        }
        out << "\n";
    }
    return path.string();
}

// cycles as (period, duty in %), closed by one more rising edge
Clock cycles(const std::string& name, double start,
             const std::vector<std::pair<double, double>>& list)
{
    Clock clock{name, {}, {}};
    double t = start;
    for (const auto& [period, duty] : list) {
        clock.rising.push_back(t);
        clock.falling.push_back(t + period * duty / 100);
        t += period;
    }
    clock.rising.push_back(t);
    return clock;
}

std::vector<std::pair<double, double>> repeat(double period, double duty, int count)
{
    return std::vector<std::pair<double, double>>(count, {period, duty});
}

template <typename T>
std::vector<T> join(std::vector<T> first, const std::vector<T>& second)
{
    first.insert(first.end(), second.begin(), second.end());
    return first;
}

std::string fixed(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

void test_period_duty_pulse_mean()
{
    const double period = 1.25e-9;
    auto clock = cycles("v(ck)", 0.3e-9, repeat(period, 40, 24));
    std::string file = write_clocks("square.txt", {clock}, 31e-9, 1, true);

    auto result = meas({"period", file, "V(CK)", "0.9"});
    expect_near("period 800 MHz", result, "freq_mhz", 800, 0.01);
    expect_near("period 800 MHz", result, "period_ns", 1.25, 1e-5);

    result = meas({"duty", file, "v(ck)", "0.9"});
    expect_near("duty 40 %", result, "duty_min_pct", 40, 0.01);
    expect_near("duty 40 %", result, "duty_max_pct", 40, 0.01);
    expect_near("duty 40 %", result, "duty_mean_pct", 40, 0.01);

    result = meas({"pulse", file, "v(ck)", "0.9"});
    expect_near("pulse square", result, "min_high_ps", 500, 0.1);
    expect_near("pulse square", result, "min_low_ps", 750, 0.1);
    expect_near("pulse square", result, "min_pulse_ps", 500, 0.1);
    expect_near("pulse square", result, "min_period_ps", 1250, 0.1);

    // a level off centre moves both edges, so duty must follow the ramp shape
    result = meas({"duty", file, "v(ck)", "1.35"});
    expect_near("duty at 3/4 level", result, "duty_mean_pct", 100 * (0.5e-9 - 25e-12) / period,
                0.01);

    result = meas({"mean", file, "v(ck)", "0.1e-9", fixed(0.1e-9 + 20 * period)});
    expect_near("mean whole cycles", result, "mean", 0.4 * vdd, 1e-4);

    result = meas({"mean", file, "v(ramp)", "3.33333e-9", "17.777e-9"});
    expect_near("mean ramp", result, "mean", (3.33333e-9 + 17.777e-9) / 2 * 1e9, 1e-4);

    expect_fail("mean outside data", meas({"mean", file, "v(ck)", "1e-9", "40e-9"}));
    expect_fail("period empty window", meas({"period", file, "v(ck)", "0.9", "5e-9", "5e-9"}));
    expect_fail("period reversed window", meas({"period", file, "v(ck)", "0.9", "9e-9", "5e-9"}));
    expect_fail("period two edges", meas({"period", file, "v(ck)", "0.9", "1e-9", "3.2e-9"}));
    expect_fail("duty one edge", meas({"duty", file, "v(ck)", "0.9", "1e-9", "2e-9"}));
    expect_fail("pulse no edges", meas({"pulse", file, "v(ck)", "2.5"}));
    expect_fail("period level above swing", meas({"period", file, "v(ck)", "1.9"}));

    // the process itself, not only the library call
    fs::path out = scratch / "stdout.txt";
    std::string redirect = " >" + out.string() + " 2>/dev/null";
    int status = std::system(("'" + std::string(getenv("MEAS_BIN")) + "' period " + file
                              + " 'v(ck)' 0.9" + redirect).c_str());
    std::ifstream text(out);
    std::string first;
    std::getline(text, first);
    record(status == 0 && first == "freq_mhz = 800", "binary period", "first line '" + first + "'");

    status = std::system(("'" + std::string(getenv("MEAS_BIN")) + "' period " + file
                          + " 'v(nothing)' 0.9" + redirect).c_str());
    record(status != 0 && fs::file_size(out) == 0, "binary missing column",
           "status " + std::to_string(status));
}

void test_window()
{
    auto clock = cycles("v(ck)", 0.2e-9, join(repeat(1.25e-9, 50, 10), repeat(1e-6 / 700, 50, 10)));
    std::string file = write_clocks("chirp.txt", {clock}, 28e-9, 2);
    expect_near("period first window", meas({"period", file, "v(ck)", "0.9", "0", "12e-9"}),
                "freq_mhz", 800, 0.01);
    expect_near("period second window",
                meas({"period", file, "v(ck)", "0.9", "12.6e-9", "28e-9"}), "freq_mhz", 700,
                0.01);
}

void test_worst_cycle()
{
    auto list = join(join({{1.1e-9, 30}}, repeat(1.25e-9, 40, 10)),
                     std::vector<std::pair<double, double>>{{1.2e-9, 55}});
    auto reversed = list;
    std::reverse(reversed.begin(), reversed.end());
    std::string forward = write_clocks("worst_last.txt", {cycles("v(ck)", 0.3e-9, list)}, 16e-9, 3);
    std::string backward =
        write_clocks("worst_first.txt", {cycles("v(ck)", 0.3e-9, reversed)}, 16e-9, 4);

    for (const auto& [label, file] : {std::pair{"forward", forward}, {"reversed", backward}}) {
        std::string name = std::string("worst cycle ") + label;
        auto result = meas({"duty", file, "v(ck)", "0.9"});
        expect_near(name, result, "duty_min_pct", 30, 0.01);
        expect_near(name, result, "duty_max_pct", 55, 0.01);
        expect_near(name, result, "duty_mean_pct", (30 + 55 + 400) / 12.0, 0.01);

        result = meas({"pulse", file, "v(ck)", "0.9"});
        expect_near(name, result, "min_high_ps", 330, 0.1);
        expect_near(name, result, "min_low_ps", 540, 0.1);
        expect_near(name, result, "min_pulse_ps", 330, 0.1);
        expect_near(name, result, "min_period_ps", 1100, 0.1);
    }
}

void test_stretch()
{
    const double period = 1.25e-9;
    auto build = [&](const std::string& file, std::vector<double> after) {
        auto list = join(repeat(1.3e-9, 50, 12), repeat(period, 50, 9));
        for (double length : after)
            list.push_back({length, 50});
        list = join(list, repeat(period, 50, 4));
        return write_clocks(file, {cycles("v(out)", 0.2e-9, list)}, 50e-9, 5);
    };
    // the step lands inside the ninth 1.25 ns period, which counts on neither side
    double t_step = 0.2e-9 + 12 * 1.3e-9 + 8 * period + 0.4e-9;
    std::string step = fixed(t_step);

    std::string late = build("stretch_late.txt", {period, period, 1.04 * period, period, 1.08 * period});
    auto result = meas({"stretch", late, "v(out)", "0.9", step, "4"});
    expect_near("stretch 4 % third", result, "stretch_pct", 4, 0.01);
    expect_near("stretch 4 % third", result, "period_before_ns", 1.25, 1e-5);
    expect_near("stretch counts 5 cycles", meas({"stretch", late, "v(out)", "0.9", step, "5"}),
                "stretch_pct", 8, 0.01);

    std::string first = build("stretch_first.txt", {1.04 * period, period, period, period, period});
    expect_near("stretch 4 % first", meas({"stretch", first, "v(out)", "0.9", step, "4"}),
                "stretch_pct", 4, 0.01);
    std::string last = build("stretch_last.txt", {period, period, period, 1.04 * period, period});
    expect_near("stretch 4 % last", meas({"stretch", last, "v(out)", "0.9", step, "4"}),
                "stretch_pct", 4, 0.01);
    std::string faster = build("stretch_faster.txt", {0.96 * period, 0.96 * period, 0.96 * period});
    expect_near("stretch negative", meas({"stretch", faster, "v(out)", "0.9", step, "3"}),
                "stretch_pct", -4, 0.01);

    expect_fail("stretch 7 before", meas({"stretch", late, "v(out)", "0.9", "9e-9", "4"}));
    expect_fail("stretch too few after", meas({"stretch", late, "v(out)", "0.9", step, "12"}));
    expect_fail("stretch zero cycles", meas({"stretch", late, "v(out)", "0.9", step, "0"}));
}

std::string write_modulated(const std::string& file, double beta_50, double beta_100,
                            std::uint64_t seed, double settling = 0)
{
    // edges of an 800 MHz clock with a small frequency error, phase-modulated at 50 and 100 MHz
    const double period = 1.2501e-9;
    Clock clock{"v(ck)", {}, {}};
    for (int n = 0; n < 680; ++n) {
        double t = 0.4e-9 + n * period;
        double phase = beta_50 * std::cos(2 * pi * 50e6 * t + 0.7)
                       + beta_100 * std::cos(2 * pi * 100e6 * t - 1.9)
                       + settling * (t / 800e-9) * (t / 800e-9);
        double edge = t + phase * period / (2 * pi);
        clock.rising.push_back(edge);
        clock.falling.push_back(edge + period / 2);
    }
    return write_clocks(file, {clock}, 0.4e-9 + 680 * period + 0.3e-9, seed);
}

void test_spur()
{
    auto dbc = [](double beta) { return 20 * std::log10(beta / 2); };
    std::vector<std::string> window = {"0.9", "50e6", "10e-9", "810e-9"};

    std::string strong_50 = write_modulated("spur_50.txt", 0.02, 0.002, 6);
    auto result = meas(join({"spur", strong_50, "v(ck)"}, window));
    expect_near("spur strong 50 MHz", result, "spur_50_dbc", dbc(0.02), 0.5);
    expect_near("spur strong 50 MHz", result, "spur_100_dbc", dbc(0.002), 0.5);

    std::string strong_100 = write_modulated("spur_100.txt", 0.003, 0.03, 7);
    result = meas(join({"spur", strong_100, "v(ck)"}, window));
    expect_near("spur strong 100 MHz", result, "spur_50_dbc", dbc(0.003), 0.5);
    expect_near("spur strong 100 MHz", result, "spur_100_dbc", dbc(0.03), 0.5);

    // a frequency still settling leaks into the spur bins unless the window tapers
    std::string settling = write_modulated("spur_settling.txt", 0.002, 0.001, 10, 2.0);
    result = meas(join({"spur", settling, "v(ck)"}, window));
    expect_near("spur while settling", result, "spur_50_dbc", dbc(0.002), 0.5);
    expect_near("spur while settling", result, "spur_100_dbc", dbc(0.001), 0.5);

    std::string clean = write_modulated("spur_none.txt", 0, 0, 8);
    result = meas(join({"spur", clean, "v(ck)"}, window));
    expect_below("spur clean 50 MHz", result, "spur_50_dbc", -90);
    expect_below("spur clean 100 MHz", result, "spur_100_dbc", -90);

    expect_fail("spur too few edges",
                meas({"spur", clean, "v(ck)", "0.9", "50e6", "10e-9", "14e-9"}));
    expect_fail("spur above half edge rate",
                meas({"spur", clean, "v(ck)", "0.9", "250e6", "10e-9", "810e-9"}));
    expect_fail("spur missing window", meas({"spur", clean, "v(ck)", "0.9", "50e6"}));
}

// 800 MHz clock under a 50 MHz divider clock (rising at 5 ns, 50 % duty), phase-modulated at 50
// and 100 MHz with amplitudes that change at every seventh divider rising edge. the falling edges
// carry a stronger 50 MHz term of their own, so a reading taken on them is wrong
std::string write_windowed(const std::string& file, const std::vector<double>& beta_50,
                           const std::vector<double>& beta_100, std::uint64_t seed)
{
    const double period = 1.2501e-9;
    const double window = 7 * 20e-9;
    Clock clock{"v(ck)", {}, {}};
    for (int n = 0; n < 680; ++n) {
        double t = 0.4e-9 + n * period;
        size_t w = std::min<size_t>(t < 5e-9 ? 0 : static_cast<size_t>((t - 5e-9) / window),
                                    beta_50.size() - 1);
        double phase = beta_50[w] * std::cos(2 * pi * 50e6 * t + 0.7)
                       + beta_100[w] * std::cos(2 * pi * 100e6 * t - 1.9);
        double edge = t + phase * period / (2 * pi);
        clock.rising.push_back(edge);
        double skew = 0.03 * std::cos(2 * pi * 50e6 * t) * period / (2 * pi);
        clock.falling.push_back(edge + period / 2 + skew);
    }
    Clock divider = cycles("v(div)", 5e-9, repeat(20e-9, 50, 42));
    return write_clocks(file, {clock, divider}, 0.4e-9 + 680 * period + 0.3e-9, seed);
}

void test_spur_windows()
{
    auto dbc = [](double beta) { return 20 * std::log10(beta / 2); };
    auto spread = [](double high, double low) { return 20 * std::log10(high / low); };
    std::vector<std::string> tail = {"0.9", "50e6", "3e-9", "850e-9", "v(div)", "0.9", "7"};

    // the worst 50 MHz window first and the worst 100 MHz window last, then the reverse
    std::vector<double> beta_50 = {0.02, 0.006, 0.008, 0.004, 0.01, 0.007};
    std::vector<double> beta_100 = {0.003, 0.005, 0.002, 0.004, 0.006, 0.012};
    for (bool reversed : {false, true}) {
        auto first = beta_50, second = beta_100;
        if (reversed) {
            std::reverse(first.begin(), first.end());
            std::reverse(second.begin(), second.end());
        }
        std::string label = reversed ? "spur windows worst 50 MHz last" : "spur windows worst 50 MHz first";
        std::string file = write_windowed(reversed ? "windows_last.txt" : "windows_first.txt", first,
                                          second, reversed ? 12 : 11);
        auto result = meas(join({"spur_windows", file, "v(ck)"}, tail));
        expect_near(label, result, "spur_50_dbc", dbc(0.02), 0.5);
        expect_near(label, result, "spur_50_spread_db", spread(0.02, 0.004), 0.5);
        expect_near(label, result, "spur_100_dbc", dbc(0.012), 0.5);
        expect_near(label, result, "spur_100_spread_db", spread(0.012, 0.002), 0.5);
        // 43 divider rising edges from 5 ns make six windows of seven cycles; the 42 falling
        // edges would make five
        expect_near(label, result, "spur_windows", 6, 0);
    }

    // one window's worth of steady modulation reads the same in every window
    std::string steady = write_windowed("windows_steady.txt", {0.01}, {0.004}, 13);
    auto result = meas(join({"spur_windows", steady, "v(ck)"}, tail));
    expect_near("spur windows steady", result, "spur_50_dbc", dbc(0.01), 0.3);
    expect_near("spur windows steady", result, "spur_100_dbc", dbc(0.004), 0.3);
    expect_below("spur windows steady", result, "spur_50_spread_db", 0.3);
    expect_below("spur windows steady", result, "spur_100_spread_db", 0.3);

    auto with = [&](size_t index, const std::string& value) {
        auto args = join({"spur_windows", steady, "v(ck)"}, tail);
        args[index] = value;
        return meas(args);
    };
    expect_fail("spur windows missing divider", with(7, "v(nothing)"));
    expect_fail("spur windows garbled divider level", with(8, "0.9V"));
    expect_fail("spur windows zero cycles", with(9, "0"));
    expect_fail("spur windows fractional cycles", with(9, "2.5"));
    expect_fail("spur windows one cycle a window", with(9, "1"));
    expect_fail("spur windows one window", with(6, "250e-9"));
    expect_fail("spur windows reversed window", with(6, "2e-9"));
    expect_fail("spur windows zero reference", with(4, "0"));
    expect_fail("spur windows no cycles given",
                meas({"spur_windows", steady, "v(ck)", "0.9", "50e6", "3e-9", "850e-9", "v(div)", "0.9"}));
}

void test_lock()
{
    // 50 MHz reference, divided clock a quarter period late with a little wobble
    const double period = 20e-9;
    const int count = 30;
    Clock ref = cycles("v(ref)", 1e-9, repeat(period, 50, count));

    auto divided = [&](const std::string& name, auto shift, int missing, int extra) {
        Clock clock{name, {}, {}};
        for (int i = 0; i < count; ++i) {
            if (i == missing)
                continue;
            double rise = ref.rising[i] + 5e-9 + shift(i);
            clock.rising.push_back(rise);
            if (i == extra) {
                clock.falling.push_back(rise + 3e-9);
                clock.rising.push_back(rise + 5e-9);
            }
            clock.falling.push_back(rise + 10e-9);
        }
        return clock;
    };
    auto wobble = [](int i) { return (i % 3 - 1) * 0.1e-9; };
    auto drift = [&](int i) { return (i - count / 2) * (20.0 / 360 * period) / count; };
    auto outlier = [&](int at) {
        return [=](int i) { return i == at ? 15.0 / 360 * period : 0.0; };
    };

    std::vector<Clock> clocks = {
        ref,
        divided("v(good)", wobble, -1, -1),
        divided("v(slip_first)", wobble, 10, -1),
        divided("v(slip_last)", wobble, 29, -1),
        divided("v(slip_early)", wobble, 3, -1),
        divided("v(extra)", wobble, -1, 20),
        divided("v(drift)", drift, -1, -1),
        divided("v(outlier_first)", outlier(10), -1, -1),
        divided("v(outlier_last)", outlier(29), -1, -1),
    };
    std::string file = write_clocks("lock.txt", clocks, 1e-9 + count * period + 12e-9, 9);

    auto result = meas({"lock", file, "v(ref)", "v(good)", "0.9", "20"});
    expect_near("lock tracking", result, "locked", 1, 0);
    expect_near("lock tracking", result, "lock_phase_deg", 90, 0.5);
    expect_near("lock tracking", result, "phase_spread_deg", 3.6, 0.01);

    expect_near("lock slip early kept", meas({"lock", file, "v(ref)", "v(slip_early)", "0.9", "20"}),
                "locked", 1, 0);
    for (const std::string signal : {"v(slip_first)", "v(slip_last)", "v(extra)", "v(drift)",
                                     "v(outlier_first)", "v(outlier_last)"})
        expect_near("lock " + signal, meas({"lock", file, "v(ref)", signal, "0.9", "20"}),
                    "locked", 0, 0);

    expect_near("lock drift spread", meas({"lock", file, "v(ref)", "v(drift)", "0.9", "20"}),
                "phase_spread_deg", 19 * 20.0 / 30, 0.01);
    expect_near("lock outlier spread",
                meas({"lock", file, "v(ref)", "v(outlier_first)", "0.9", "20"}),
                "phase_spread_deg", 15, 0.01);
    expect_near("lock outlier spread",
                meas({"lock", file, "v(ref)", "v(outlier_last)", "0.9", "20"}),
                "phase_spread_deg", 15, 0.01);
    expect_near("lock slip counts 30", meas({"lock", file, "v(ref)", "v(slip_early)", "0.9", "30"}),
                "locked", 0, 0);

    expect_fail("lock too few reference edges",
                meas({"lock", file, "v(ref)", "v(good)", "0.9", "31"}));
    expect_fail("lock missing column", meas({"lock", file, "v(ref)", "v(div)", "0.9", "20"}));
}

void test_bands()
{
    auto table = [](const std::string& name) { return (cases / name).string(); };

    auto result = meas({"bands", table("bands_gap_last.txt")});
    expect_near("bands gap last", result, "f_low_mhz", 660, 1e-9);
    expect_near("bands gap last", result, "f_high_mhz", 1305, 1e-9);
    expect_near("bands gap last", result, "overlap_min_mhz", -70, 1e-9);
    expect_near("bands gap last", result, "step_max_pct", 100 * 310 / 1235.0, 1e-4);
    expect_near("bands gap last", result, "kvco_centre_min", 150, 1e-6);
    expect_near("bands gap last", result, "kvco_centre_max", 250, 1e-6);
    expect_near("bands gap last", result, "kvco_window_min", 50, 1e-6);
    expect_near("bands gap last", result, "fine_range_min_pct", 100 * 70 / 1235.0, 1e-4);
    expect_near("bands gap last", result, "kvco_centre_b00", 200, 1e-6);
    expect_near("bands gap last", result, "kvco_min_b02", 50, 1e-6);

    result = meas({"bands", table("bands_gap_first.txt")});
    expect_near("bands gap first", result, "f_low_mhz", 565, 1e-9);
    expect_near("bands gap first", result, "f_high_mhz", 1160, 1e-9);
    expect_near("bands gap first", result, "overlap_min_mhz", -50, 1e-9);
    expect_near("bands gap first", result, "step_max_pct", 100 * 290 / 925.0, 1e-4);
    expect_near("bands gap first", result, "kvco_centre_min", 150, 1e-6);
    expect_near("bands gap first", result, "kvco_centre_max", 300, 1e-6);
    expect_near("bands gap first", result, "kvco_window_min", 50, 1e-6);
    expect_near("bands gap first", result, "fine_range_min_pct", 100 * 70 / 635.0, 1e-4);
    expect_near("bands gap first", result, "kvco_min_b01", 50, 1e-6);
    expect_near("bands gap first", result, "kvco_centre_b03", 300, 1e-6);

    result = meas({"bands", table("bands_falling.txt")});
    expect_near("bands falling", result, "overlap_min_mhz", 20, 1e-9);
    expect_near("bands falling", result, "step_max_pct", 100 * 190 / 910.0, 1e-4);
    expect_near("bands falling", result, "kvco_centre_b00", 100, 1e-6);
    expect_near("bands falling", result, "kvco_centre_b01", 200, 1e-6);
    expect_near("bands falling", result, "kvco_window_min", 100, 1e-6);
    expect_near("bands falling", result, "fine_range_min_pct", 100 * 70 / 910.0, 1e-4);

    result = meas({"bands", table("bands_bent.txt")});
    expect_near("bands bent", result, "kvco_centre_b00", 140 / 0.6, 1e-3);
    expect_near("bands bent", result, "kvco_centre_b01", 500, 1e-4);
    expect_near("bands bent", result, "kvco_min_b01", 200, 1e-4);
    expect_near("bands bent", result, "step_max_pct", 100 * 130 / 850.0, 1e-4);

    for (const std::string name : {"bands_one_band.txt", "bands_two_points.txt",
                                   "bands_duplicate.txt", "bands_garbled.txt",
                                   "bands_short_line.txt", "no_such_table.txt"})
        expect_fail("bands " + name, meas({"bands", table(name)}));
}

void test_band_guard()
{
    auto table = [](const std::string& name) { return (cases / name).string(); };
    auto guarded = [&](const std::string& name, const std::string& from, const std::string& to) {
        return meas({"bands", table(name), from, to, "704", "896"});
    };

    // bands 1 to 3 serve; the outer segments and bands 0 and 4 would change every figure
    for (const std::string name : {"bands_guard.txt", "bands_guard_reversed.txt"}) {
        auto result = guarded(name, "0.45", "1.35");
        std::string what = "band guard " + name;
        expect_near(what, result, "serving_bands", 3, 0);
        expect_near(what, result, "serving_band_first", 1, 0);
        expect_near(what, result, "serving_band_last", 3, 0);
        expect_near(what, result, "guard_fine_min_pct", 100 * 15 / 825.0, 1e-4);
        expect_near(what, result, "guard_kvco_min_mhz_v", 5 / 0.225, 1e-4);
        expect_near(what, result, "guard_kvco_max_mhz_v", 70, 1e-4);
        expect_near(what, result, "serving_step_max_pct", 100 * 35 / 860.0, 1e-4);
        expect_near(what, result, "f_low_mhz", 694, 1e-9);
    }

    // guard ends halfway between points are interpolated
    auto result = guarded("bands_guard.txt", "0.5625", "1.2375");
    expect_near("band guard between points", result, "guard_fine_min_pct", 100 * 10 / 825.0, 1e-4);
    expect_near("band guard between points", result, "guard_kvco_max_mhz_v", 70, 1e-4);

    expect_fail("band guard beyond the points", guarded("bands_guard.txt", "0.2", "1.35"));
    expect_fail("band guard reversed", guarded("bands_guard.txt", "1.35", "0.45"));
    expect_fail("band guard garbled", guarded("bands_guard.txt", "0.45", "1.3S"));
    expect_fail("band guard nothing serves",
                meas({"bands", table("bands_guard.txt"), "0.45", "1.35", "2000", "3000"}));
    expect_fail("band guard missing table", guarded("no_such_table.txt", "0.45", "1.35"));
    expect_fail("band guard too few arguments",
                meas({"bands", table("bands_guard.txt"), "0.45", "1.35", "704"}));
}

void test_band_held()
{
    auto table = [](const std::string& name) { return (cases / name).string(); };
    auto held = [&](const std::string& path, const std::string& from, const std::string& to) {
        return meas({"bands", path, "0.45", "1.35", "704", "896", from, to});
    };

    // the same curves with band k renumbered 4 - k, lines reversed
    std::string renumbered = (scratch / "bands_held_renumbered.txt").string();
    {
        std::ifstream in(table("bands_held.txt"));
        std::vector<std::string> lines;
        std::string line;
        while (std::getline(in, line)) {
            if (line.empty() || line[0] == '#')
                continue;
            std::istringstream fields(line);
            long band;
            std::string vctrl, freq;
            fields >> band >> vctrl >> freq;
            lines.push_back(std::to_string(4 - band) + " " + vctrl + " " + freq);
        }
        std::ofstream out(renumbered);
        for (auto row = lines.rbegin(); row != lines.rend(); ++row)
            out << *row << "\n";
    }

    // bands 1 to 3 serve over the held window; bands 0 and 4 would change every held figure
    struct Order {
        std::string path;
        double min_band, fast_band;
    };
    for (const Order& order : {Order{table("bands_held.txt"), 3, 3}, Order{renumbered, 1, 1}}) {
        auto result = held(order.path, "0.396", "1.404");
        std::string what = "band held " + fs::path(order.path).filename().string();
        expect_near(what, result, "serving_bands", 5, 0);
        expect_near(what, result, "held_serving_bands", 3, 0);
        expect_near(what, result, "held_serving_band_first", 1, 0);
        expect_near(what, result, "held_serving_band_last", 3, 0);
        expect_near(what, result, "held_kvco_min", 15, 1e-4);
        expect_near(what, result, "held_kvco_min_band", order.min_band, 0);
        expect_near(what, result, "held_kvco_min_vctrl", 0.7875, 1e-9);
        expect_near(what, result, "held_kvco_max", 100, 1e-4);
        expect_near(what, result, "held_kvco_max_band", 2, 0);
        expect_near(what, result, "held_kvco_max_vctrl", 0.423, 1e-9);
        expect_near(what, result, "held_fine_fast_pct", 100 * (810.395 / 800 - 1), 1e-4);
        expect_near(what, result, "held_fine_fast_band", order.fast_band, 0);
        expect_near(what, result, "held_fine_slow_pct", 100 * (1 - 815.15 / 830), 1e-4);
        expect_near(what, result, "held_fine_slow_band", 2, 0);
        expect_near(what, result, "guard_kvco_max_mhz_v", 200, 1e-4);
    }

    // held edges halfway between points are interpolated
    auto result = held(table("bands_held.txt"), "0.423", "1.377");
    std::string what = "band held between points";
    expect_near(what, result, "held_kvco_max", 100, 1e-4);
    expect_near(what, result, "held_kvco_max_vctrl", 0.4365, 1e-9);
    expect_near(what, result, "held_fine_fast_pct", 100 * (809.585 / 800 - 1), 1e-4);
    expect_near(what, result, "held_fine_fast_band", 3, 0);
    expect_near(what, result, "held_fine_slow_pct", 100 * (1 - 815.825 / 830), 1e-4);
    expect_near(what, result, "held_fine_slow_band", 2, 0);

    // a rise inside a falling band reads as a negative gain
    result = held(table("bands_held_fold.txt"), "0.396", "1.404");
    what = "band held fold";
    expect_near(what, result, "held_kvco_min", -10, 1e-4);
    expect_near(what, result, "held_kvco_min_band", 1, 0);
    expect_near(what, result, "held_kvco_min_vctrl", 1.0125, 1e-9);
    expect_near(what, result, "held_kvco_max", 40, 1e-4);
    expect_near(what, result, "held_kvco_max_band", 0, 0);
    expect_near(what, result, "held_fine_slow_pct", 100 * (1 - 834.67 / 838), 1e-4);
    expect_near(what, result, "held_fine_slow_band", 1, 0);

    expect_near("band held edge only guarded",
                meas({"bands", table("bands_held_no_edge.txt"), "0.45", "1.35", "704", "896"}),
                "serving_bands", 2, 0);
    expect_fail("band held edge missing in one band",
                held(table("bands_held_no_edge.txt"), "0.396", "1.404"));
    expect_fail("band held below the points", held(table("bands_held.txt"), "0.2", "1.404"));
    expect_fail("band held above the points", held(table("bands_held.txt"), "0.396", "1.6"));
    expect_fail("band held short of the centre", held(table("bands_held.txt"), "0.396", "0.8"));
    expect_fail("band held reversed", held(table("bands_held.txt"), "1.404", "0.396"));
    expect_fail("band held garbled", held(table("bands_held.txt"), "0.396", "1.4O4"));
    expect_fail("band held garbled table", held(table("bands_garbled.txt"), "0.396", "1.404"));
    expect_fail("band held missing table", held(table("no_such_table.txt"), "0.396", "1.404"));
    expect_fail("band held too few arguments",
                meas({"bands", table("bands_held.txt"), "0.45", "1.35", "704", "896", "0.396"}));

    // 890 to 896 MHz is served by bands 0 and 1 over their whole range, by none over the held window
    expect_near("band held range guarded only",
                meas({"bands", table("bands_held.txt"), "0.45", "1.35", "890", "896"}),
                "serving_bands", 2, 0);
    expect_fail("band held nothing serves",
                meas({"bands", table("bands_held.txt"), "0.45", "1.35", "890", "896", "0.396",
                      "1.404"}));
}

void test_lock_time()
{
    // times in ns keep the file short; the figure is still in us
    const double ns = 1e-9;
    Clock enable{"v(en)", {10 * ns}, {}};
    std::vector<Clock> clocks = {
        enable,
        {"v(held)", {85 * ns}, {}},
        {"v(dropped)", {40 * ns, 100 * ns}, {50 * ns}},
        {"v(lost)", {60 * ns}, {190 * ns}},
        {"v(early)", {5 * ns}, {}},
        {"v(never)", {}, {}},
    };
    std::string file = write_clocks("lock_time.txt", clocks, 200 * ns, 11);
    auto run = [&](const std::string& flag) {
        return meas({"lock_time", file, "v(en)", flag, "0.9"});
    };

    expect_near("lock_time held", run("v(held)"), "lock_time_us", 0.075, 1e-5);
    expect_near("lock_time held", run("v(held)"), "locked", 1, 0);
    expect_near("lock_time after a drop", run("v(dropped)"), "lock_time_us", 0.090, 1e-5);
    expect_near("lock_time after a drop", run("v(dropped)"), "lock_drops", 1, 0);
    expect_near("lock_time lost at the end", run("v(lost)"), "locked", 0, 0);
    expect_near("lock_time lost at the end", run("v(lost)"), "lock_drops", 1, 0);
    expect_near("lock_time flag before enable", run("v(early)"), "locked", 0, 0);
    expect_near("lock_time never", run("v(never)"), "locked", 0, 0);
    record(run("v(never)").out.find("lock_time_us") == std::string::npos, "lock_time never",
           "an unlocked record printed a lock time");

    // enable and flag swapped: the flag column never rises after its own start
    expect_near("lock_time swapped", meas({"lock_time", file, "v(held)", "v(en)", "0.9"}),
                "locked", 0, 0);
    expect_fail("lock_time enable never rises",
                meas({"lock_time", file, "v(never)", "v(held)", "0.9"}));
    expect_fail("lock_time missing column", meas({"lock_time", file, "v(en)", "v(lock)", "0.9"}));
    expect_fail("lock_time garbled level", meas({"lock_time", file, "v(en)", "v(held)", "high"}));
    expect_fail("lock_time too few arguments", meas({"lock_time", file, "v(en)", "v(held)"}));
}

struct Delays {
    double rise, fall;
};

// toggles on every rising edge of INPUT but the SKIPth, starting low
Clock toggled(const std::string& name, const Clock& input, Delays delay, int skip = -1)
{
    Clock clock{name, {}, {}};
    bool high = false;
    for (size_t m = 0; m < input.rising.size(); ++m) {
        if (static_cast<int>(m) == skip)
            continue;
        double t = input.rising[m];
        if (high)
            clock.falling.push_back(t + delay.fall);
        else
            clock.rising.push_back(t + delay.rise);
        high = !high;
    }
    return clock;
}

Clock followed(const std::string& name, const Clock& input, Delays delay)
{
    Clock clock{name, {}, {}};
    for (double t : input.rising)
        clock.rising.push_back(t + delay.rise);
    for (double t : input.falling)
        clock.falling.push_back(t + delay.fall);
    return clock;
}

// an 800 MHz ring and div16 behind it: four toggles, div after the last and div4 after the second
std::string write_divider(const std::string& file, const std::vector<Delays>& toggles, Delays div,
                          Delays div4, std::uint64_t seed, int skip_q3 = -1)
{
    std::vector<Clock> clocks = {cycles("v(ck)", 0.3e-9, repeat(1.25e-9, 50, 100))};
    for (size_t k = 0; k < toggles.size(); ++k)
        clocks.push_back(toggled("v(xdiv.q" + std::to_string(k + 1) + ")", clocks.back(), toggles[k],
                                 k == 2 ? skip_q3 : -1));
    clocks.push_back(followed("v(div)", clocks[4], div));
    clocks.push_back(followed("v(div4)", clocks[2], div4));
    return write_clocks(file, clocks, 127e-9, seed);
}

void test_delay()
{
    auto chain = [](const std::string& file, std::vector<std::string> stages,
                    const std::vector<std::string>& window = {"20e-9", "120e-9"}) {
        std::vector<std::string> args = {"delay", file, "v(ck)", "0.9"};
        for (const auto& stage : stages) {
            auto space = stage.find(' ');
            args.insert(args.end(), {stage.substr(0, space), "0.9", stage.substr(space + 1)});
        }
        args.insert(args.end(), window.begin(), window.end());
        return meas(args);
    };
    const std::vector<std::string> div = {"v(xdiv.q1) rise", "v(xdiv.q2) rise", "v(xdiv.q3) rise",
                                          "v(xdiv.q4) rise", "v(div) buffer"};
    const std::vector<std::string> div4 = {"v(xdiv.q1) rise", "v(xdiv.q2) rise", "v(div4) buffer"};

    // q1 to q3 are traced through their rising edges only, q4, div and div4 through both.
    // the latest ring rise before each div edge would read 1.51 - 1.25 = 0.26 ns
    std::string slow = write_divider("divider_slow.txt", {{0.42e-9, 0.38e-9}, {0.35e-9, 0.31e-9},
                                                          {0.33e-9, 0.29e-9}, {0.30e-9, 0.36e-9}},
                                     {0.09e-9, 0.07e-9}, {0.12e-9, 0.10e-9}, 12);
    auto result = chain(slow, div);
    expect_near("delay beyond a ring period", result, "delay_ps", 1510, 0.05);
    expect_near("delay beyond a ring period", result, "delay_edges", 10, 0);
    expect_near("delay beyond a ring period", result, "delay_stage1_ps", 420, 0.05);
    expect_near("delay beyond a ring period", result, "delay_stage2_ps", 350, 0.05);
    expect_near("delay beyond a ring period", result, "delay_stage3_ps", 330, 0.05);
    expect_near("delay beyond a ring period", result, "delay_stage4_ps", 330, 0.05);
    expect_near("delay beyond a ring period", result, "delay_stage5_ps", 80, 0.05);
    result = chain(slow, div4);
    expect_near("delay div4 beyond", result, "delay_ps", 860, 0.05);
    expect_near("delay div4 beyond", result, "delay_edges", 40, 0);
    expect_near("delay div4 beyond", result, "delay_stage2_ps", 330, 0.05);

    std::string fast = write_divider("divider_fast.txt", {{0.12e-9, 0.10e-9}, {0.15e-9, 0.13e-9},
                                                          {0.20e-9, 0.18e-9}, {0.10e-9, 0.14e-9}},
                                     {0.05e-9, 0.03e-9}, {0.06e-9, 0.04e-9}, 13);
    result = chain(fast, div);
    expect_near("delay within a ring period", result, "delay_ps", 630, 0.05);
    expect_near("delay within a ring period", result, "delay_stage1_ps", 120, 0.05);
    expect_near("delay within a ring period", result, "delay_stage3_ps", 200, 0.05);
    expect_near("delay within a ring period", result, "delay_stage4_ps", 120, 0.05);
    expect_near("delay div4 within", chain(fast, div4), "delay_ps", 310, 0.05);
    // 51 rises and 50 falls of q1 over the whole record
    expect_near("delay without a window",
                meas({"delay", fast, "v(ck)", "0.9", "v(xdiv.q1)", "0.9", "rise"}), "delay_ps",
                (51 * 120 + 50 * 100) / 101.0, 0.05);

    // a wrong edge or order must not pass for the true delay
    auto wrong = [&](const std::string& name, const Result& got, double want) {
        double value = got.figure("delay_ps");
        record(got.code != 0 || std::abs(value - want) > 100, name,
               "delay_ps = " + std::to_string(value) + ", the true delay");
    };
    wrong("delay first stage on falling edges",
          chain(slow, {"v(xdiv.q1) fall", "v(xdiv.q2) rise", "v(xdiv.q3) rise", "v(xdiv.q4) rise",
                       "v(div) buffer"}),
          1510);
    wrong("delay inverted driver",
          chain(slow, {"v(xdiv.q1) rise", "v(xdiv.q2) rise", "v(xdiv.q3) rise", "v(xdiv.q4) rise",
                       "v(div) invert"}),
          1510);
    wrong("delay q3 on falling edges", chain(fast, {"v(xdiv.q1) rise", "v(xdiv.q2) rise",
                                                    "v(xdiv.q3) fall", "v(xdiv.q4) rise", "v(div) buffer"}),
          630);
    expect_fail("delay q1 and q2 swapped",
                chain(slow, {"v(xdiv.q2) rise", "v(xdiv.q1) rise", "v(xdiv.q3) rise",
                             "v(xdiv.q4) rise", "v(div) buffer"}));
    expect_fail("delay q3 and q4 swapped",
                chain(fast, {"v(xdiv.q1) rise", "v(xdiv.q2) rise", "v(xdiv.q4) rise",
                             "v(xdiv.q3) rise", "v(div) buffer"}));
    expect_fail("delay ring straight to div", chain(slow, {"v(div) rise"}));

    std::string lossy = write_divider("divider_lossy.txt", {{0.42e-9, 0.38e-9}, {0.35e-9, 0.31e-9},
                                                            {0.33e-9, 0.29e-9}, {0.30e-9, 0.36e-9}},
                                      {0.09e-9, 0.07e-9}, {0.12e-9, 0.10e-9}, 14, 12);
    expect_fail("delay q3 lost count", chain(lossy, div));
    expect_near("delay lost count after the window", chain(lossy, div, {"20e-9", "60e-9"}),
                "delay_ps", 1510, 0.05);

    expect_fail("delay one div edge", chain(slow, div, {"20e-9", "25e-9"}));
    expect_fail("delay no div edge", chain(slow, div, {"0", "1e-9"}));
    expect_fail("delay reversed window", chain(slow, div, {"120e-9", "20e-9"}));
    expect_fail("delay missing stage column",
                chain(slow, {"v(xdiv.q1) rise", "v(xdiv.q2) rise", "v(xdiv.q3) rise",
                             "v(xdiv.q5) rise", "v(div) buffer"}));
    expect_fail("delay unknown rule", chain(slow, {"v(xdiv.q1) toggle"}));
    expect_fail("delay garbled level", meas({"delay", slow, "v(ck)", "0.9", "v(div)", "O.9", "buffer"}));
    expect_fail("delay source alone", meas({"delay", slow, "v(ck)", "0.9"}));
    expect_fail("delay stage without rule", meas({"delay", slow, "v(ck)", "0.9", "v(div)", "0.9"}));
}

void test_bad_input()
{
    auto file = [](const std::string& name) { return (cases / name).string(); };
    expect_near("clean file", meas({"period", file("clean.txt"), "v(ck)", "0.9"}), "freq_mhz",
                1000, 1e-6);
    expect_near("current column", meas({"mean", file("clean.txt"), "I(VDD)", "1e-9", "3e-9"}),
                "mean", -1e-3, 1e-12);

    std::vector<std::vector<std::string>> commands = {
        {"period", "v(ck)", "0.9"},
        {"duty", "v(ck)", "0.9"},
        {"pulse", "v(ck)", "0.9"},
        {"stretch", "v(ck)", "0.9", "3e-9", "1"},
        {"spur", "v(ck)", "0.9", "50e6", "0", "6e-9"},
        {"spur_windows", "v(ck)", "0.9", "50e6", "0", "6e-9", "v(ck)", "0.9", "1"},
        {"lock", "v(ck)", "v(ck)", "0.9", "2"},
        {"lock_time", "v(ck)", "v(ck)", "0.9"},
        {"mean", "v(ck)", "1e-9", "3e-9"},
        {"delay", "v(ck)", "0.9", "v(ck)", "0.9", "rise"},
    };
    for (const auto& command : commands) {
        for (const std::string name : {"missing.txt", "garbled.txt", "short_line.txt",
                                       "long_line.txt", "backwards.txt"}) {
            auto args = command;
            args.insert(args.begin() + 1, file(name));
            expect_fail(command[0] + " " + name, meas(args));
        }
        auto args = command;
        args.insert(args.begin() + 1, file("clean.txt"));
        args[2] = "v(missing)";
        expect_fail(command[0] + " missing column", meas(args));
    }

    expect_fail("garbled level", meas({"period", file("clean.txt"), "v(ck)", "0.9V"}));
    expect_fail("garbled window", meas({"period", file("clean.txt"), "v(ck)", "0.9", "1n", "3n"}));
    expect_fail("one window bound", meas({"period", file("clean.txt"), "v(ck)", "0.9", "1e-9"}));
    expect_fail("unknown command", meas({"jitter", file("clean.txt"), "v(ck)", "0.9"}));
    expect_fail("no arguments", meas({}));
}

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: test_meas MEAS_BINARY CASE_FOLDER\n";
        return 2;
    }
    setenv("MEAS_BIN", argv[1], 1);
    cases = argv[2];
    char folder[] = "/tmp/meas_test_XXXXXX";
    if (!mkdtemp(folder)) {
        std::cerr << "cannot make a scratch folder\n";
        return 2;
    }
    scratch = folder;

    test_period_duty_pulse_mean();
    test_window();
    test_worst_cycle();
    test_stretch();
    test_spur();
    test_spur_windows();
    test_lock();
    test_lock_time();
    test_bands();
    test_band_guard();
    test_band_held();
    test_delay();
    test_bad_input();

    fs::remove_all(scratch);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
