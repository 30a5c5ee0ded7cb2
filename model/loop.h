#pragma once

#include <array>
#include <memory>
#include <string>
#include <vector>

namespace elk {

constexpr int band_count = 64;

// control voltages of a `band` line, as fractions of vdda
constexpr std::array<double, 7> band_line_fractions{
    1.0 / 6, 1.0 / 4, 3.0 / 8, 1.0 / 2, 5.0 / 8, 3.0 / 4, 5.0 / 6};

// a band's frequency against vctrl, the monotone cubic of Fritsch and Carlson through points of
// rising vctrl and straight lines beyond the end points. the constructor throws
// std::invalid_argument on fewer than three points, vctrl not rising, or a frequency that is
// not positive
class BandCurve {
public:
    static constexpr size_t least_points = 3;

    // a fitted curve is the least-squares cubic through its points, and the same straight lines
    // beyond them
    static constexpr int fit_degree = 3;
    static constexpr size_t least_fit_points = fit_degree + 1;

    BandCurve() = default;
    BandCurve(std::vector<double> volts, std::vector<double> hz);

    // throws std::invalid_argument as the constructor does, on fewer than least_fit_points
    // points, and on a fit whose slope changes sign between the end points
    static BandCurve fitted(std::vector<double> volts, std::vector<double> hz);

    bool empty() const { return volts_.empty(); }
    bool is_fitted() const { return !coefficients_.empty(); }
    const std::vector<double>& volts() const { return volts_; }
    const std::vector<double>& hz() const { return hz_; }
    double value(double vctrl_v) const;
    double slope(double vctrl_v) const;

    // largest distance of a point from the fit, relative to its frequency; zero when not fitted
    double misfit() const { return misfit_; }

private:
    std::vector<double> volts_, hz_, slopes_;

    // the fit in x = (vctrl - centre_) / half_span_, from the constant term up
    std::vector<double> coefficients_;
    double centre_ = 0, half_span_ = 1, misfit_ = 0;

    void evaluate(double vctrl_v, double& value, double& slope) const;
    void evaluate_fit(double vctrl_v, double& value, double& slope) const;
};

// the curve of a `band` line, seven frequencies at band_line_fractions of vdda
BandCurve band_line_curve(double vdda_v, const std::array<double, 7>& hz);

struct Params {
    double vdda_v = 0;
    double vcore_v = 0;

    // detector
    double pd_high_v = 0;
    double pd_low_v = 0;
    double rpd_ohm = 0;

    // filter
    double r1_ohm = 0;
    double c1_f = 0;
    double r2_ohm = 0;
    double c2_f = 0;

    // dividers, from a ring edge to the output edge
    double div_delay_s = 0;
    double div4_delay_s = 0;

    // window comparator on vctrl
    double lo_on_v = 0;
    double lo_off_v = 0;
    double hi_on_v = 0;
    double hi_off_v = 0;

    // ring, a curve a band at each of two vcore levels, straight between them in vcore. with the
    // levels equal the curves hold at one vcore only, and vcore is then ignored
    double curve_vcore_low_v = 0;
    double curve_vcore_high_v = 0;
    std::array<BandCurve, band_count> curves;
    std::array<BandCurve, band_count> curves_high;

    bool two_levels() const { return curve_vcore_high_v > curve_vcore_low_v; }
    bool has_band(int band) const
    {
        return band >= 0 && band < band_count && !curves[band].empty() && (!two_levels() || !curves_high[band].empty());
    }

    double ring_freq(int band, double vctrl_v, double vcore_v) const;
    double ring_slope(int band, double vctrl_v, double vcore_v) const; // df/dvctrl in Hz/V
    double vcore_slope(int band, double vctrl_v) const;                // df/dvcore in Hz/V

    // vcore levels where a held window is judged: the specification's rail range with two levels,
    // the corner's vcore with one
    std::vector<double> rail_grid() const;
};

// the core rail's range, where the band curves are measured
constexpr double rail_low_v = 1.71;
constexpr double rail_high_v = 1.89;
constexpr int rail_grid_steps = 6;

Params read_params(const std::string& path);

// clk_ref arrival at the phase-pattern flops minus clk_div arrival at their D pins, over the
// slow and fast corners of the routed logic
struct ClockTree {
    double sample_skew_min_s = 0;
    double sample_skew_max_s = 0;
};

ClockTree read_clock_tree(const std::string& path);

class Logic;
class Analog;
enum class Event;

class Loop {
public:
    explicit Loop(const Params& params);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    void set_pins(bool rst_n, bool pg, bool en);
    void set_reference(double freq_hz, double duty = 0.5);
    void set_vcore(double volts);
    void ramp_vcore(double to_volts, double seconds);
    // length_s is the time at full depth, between the falling and the rising edge
    void droop(double depth_volts, double edge_s, double length_s);

    // the divider rises now and the reference ref_phase_deg of its period later
    void preset(int band, double vctrl_volts, double ref_phase_deg);
    void write_register(unsigned addr, unsigned data);
    unsigned read_register(unsigned addr);
    void run_for(double seconds);
    double time() const;

    // the logic's copy of clk_ref lags the detector's by a positive skew, and its copies of
    // clk_div and div4 lag the divider's by a negative one
    void set_sample_skew(double seconds);

    // first stages of the phase-pattern flops, the clk_ref rise in bit 1 and the fall in bit 0
    int phase_samples() const;

    int band() const;
    bool locked() const;
    bool cal_fail() const;
    bool ref_lost() const;
    bool hold() const;
    bool ring_en() const;
    int odiv() const;
    int state() const;
    double vctrl() const;
    double ring_freq() const;
    double clk_out_min_period() const;
    void clear_clk_out_stats();
    long slips() const;
    void clear_slips();
    long band_steps() const;
    long lock_drops() const;
    bool any_unknown() const;
    void trace(const std::string& path);

    // the analog loop alone: band, hold and ring enable held by the caller, logic ignored
    void drive_controls(int band, bool hold, bool ring_en, int odiv);

    // analog start: the divider output next rises at div_rise_s and the reference at ref_rise_s
    void preset_edges(double vctrl_volts, double mid_volts, double div_rise_s, double ref_rise_s);

    // delay of the last divider rise after the reference rise before it, in degrees
    double lock_phase_deg() const;

    // records of en and locked, one sample at every change
    struct Record {
        std::vector<double> time;
        std::vector<double> value;
    };
    const Record& enable_record() const;
    const Record& locked_record() const;

    // vctrl averaged over each reference period, from the first reference rise
    const Record& vctrl_average_record() const;

    const Params& params() const;

private:
    std::unique_ptr<Analog> analog_;
    std::unique_ptr<Logic> logic_;
    void step_logic();
    void drive(Event input, bool level);
};

struct LinearLoop {
    double kpd_v_per_rad = 0;
    double kvco_hz_per_v = 0;
    double rpd_ohm = 0, r1_ohm = 0, c1_f = 0, r2_ohm = 0, c2_f = 0;
    int n_div = 16;
    double delay_s = 0;
};

struct LoopFigures {
    double bandwidth_hz = 0;
    double phase_margin_deg = 0;
    double crossover_hz = 0;
};

LinearLoop linearise(const Params& params, int band, double vctrl_v, double vcore_v);

// time from a phase sample to the nearest clk_div edge, from the divider's rise phase after
// the reference rise; clk_div has 50% duty
double sample_edge_gap(double phase_deg, double fref_hz, double ref_duty, double skew_s);
LoopFigures analyse(const LinearLoop& loop);

// the held window runs from lo's assert level to hi's, where TRACK leaves a lock point alone.
// every band is judged there on a grid of vdda/64 and at every rail level of rail_grid wherever
// it runs inside the output range, and its curves must have points across the window, no more
// than vdda/16 apart or fitted
constexpr double serve_low_hz = 704e6;
constexpr double serve_high_hz = 896e6;
constexpr int held_grid_per_vdda = 64;
constexpr int fine_points_per_vdda = 16;

struct HeldPoint {
    int band = -1;
    double vctrl_v = 0;
    double vcore_v = 0;
    double kvco_hz_per_v = 0;
    double value = 0;
};

struct HeldRow {
    int band = 0;
    double vctrl_v = 0, vcore_v = 0, kvco_hz_per_v = 0, bandwidth_hz = 0, phase_margin_deg = 0;
};

struct HeldFigures {
    long points = 0;
    std::vector<HeldRow> rows;
    double vctrl_min_v = 0, vctrl_max_v = 0;
    HeldPoint bw_min, bw_max, pm_min; // bandwidth in Hz, phase margin in degrees
};

std::vector<double> held_grid(const Params& params);
std::vector<int> serving_bands(const Params& params);
HeldFigures judge_held(const Params& params);

// band and vctrl inside the held window where each band that reaches freq_hz there runs at it
std::vector<std::pair<int, double>> held_crossings(const Params& params, double freq_hz, double vcore_v);

}
