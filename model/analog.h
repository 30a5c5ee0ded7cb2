#pragma once

#include "loop.h"

#include <deque>
#include <functional>
#include <limits>
#include <vector>

namespace elk {

constexpr double inf = std::numeric_limits<double>::infinity();

// v(tau) = u + a1 exp(l1 tau) + a2 exp(l2 tau)
struct Exponentials {
    double u = 0, a1 = 0, a2 = 0, l1 = 0, l2 = 0;
    double at(double tau) const;
    double integral(double tau) const;
};

// RC-RC ladder driven through Ra = Rpd + R1
class Ladder {
public:
    Ladder(double ra_ohm, double c1_f, double r2_ohm, double c2_f);
    void set(double v1, double v2) { v1_ = v1, v2_ = v2; }
    double v1() const { return v1_; }
    double v2() const { return v2_; }
    Exponentials v1_trajectory(double u) const;
    Exponentials v2_trajectory(double u) const;
    void advance(double u, double tau);
    double pole(int k) const { return k == 0 ? l1_ : l2_; }

private:
    double a11_, a12_, a21_, a22_;
    double l1_, l2_;
    double v1_ = 0, v2_ = 0;
    Exponentials trajectory(double u, int row) const;
};

// vcore as a piecewise-linear schedule
class Rail {
public:
    explicit Rail(double volts) : base_(volts) {}
    double at(double t) const;
    double next_knot(double t) const;
    void step(double t, double volts);
    void ramp(double t, double volts, double seconds);
    void droop(double t, double depth, double edge, double length);

private:
    double base_;
    std::vector<std::pair<double, double>> knots_;
    void cut(double t);
};

enum class Event { none, ref_rise, ref_fall, div, div4, ring, lo, hi, knot, stop };

class Analog {
public:
    explicit Analog(const Params& params);

    const Params& params() const { return p_; }
    double time() const { return t_; }

    // controls from the logic
    int band = 0;
    bool hold = false;
    bool ring_en = false;
    int odiv = 3;

    void set_reference(double freq_hz, double duty);
    void set_reference_edge(double rise_time);

    // shift of each reference rise from its ideal time, for phase modulation
    std::function<double(double)> reference_offset;
    void preset(double vctrl_v, double mid_v, double ring_phase_cycles, bool div_level, bool div4_level);
    Rail& rail() { return rail_; }
    const Rail& rail() const { return rail_; }

    // advances to the next event at or before t_stop and reports it
    Event step(double t_stop);

    bool ref() const { return ref_; }
    bool div() const { return div_; }
    bool div4() const { return div4_; }
    bool lo() const { return lo_; }
    bool hi() const { return hi_; }
    double vctrl() const { return ladder_.v2(); }
    double vcore() const { return rail_.at(t_); }
    double ring_freq() const;
    double ring_phase() const { return phase_; }
    double reference_freq() const { return fref_; }

    // statistics
    double last_phase_deg = 0;      // div rise after ref rise, degrees of the reference
    double clk_out_min_period = inf;
    double clk_out_last_rise = -inf;
    long ref_rises = 0;
    Loop::Record vctrl_average; // mean vctrl over each reference period, at the period's start

private:
    Params p_;
    Ladder ladder_;
    Rail rail_;
    double t_ = 0;

    bool ref_ = false;
    double fref_ = 0, duty_ = 0.5;
    double next_rise_ = inf, next_fall_ = inf;
    double grid_ = inf, last_grid_ = -inf;
    double last_rise_ = -inf;
    double vctrl_area_ = 0;

    double phase_ = 0; // ring cycles; a ring rising edge at every whole number
    long ring_edges_ = 0;
    bool div_ = false, div4_ = false;
    std::deque<std::pair<double, bool>> div_pending_, div4_pending_;
    bool lo_ = false, hi_ = false;

    int odiv_active_ = 3;
    int odiv_count_ = 0;
    bool clk_out_ = false;

    void schedule_rise(double grid);
    double detector_level() const;
    double frequency(double vctrl_v, double t) const;
    double phase_gain(const Exponentials& vctrl, double t0, double tau) const;
    double time_to_phase(const Exponentials& vctrl, double t0, double target, double limit) const;
    double window_crossing(const Exponentials& vctrl, double tau, Event& which) const;
    void advance(double tau, const Exponentials& vctrl);
    void ring_edge();
    void output_divider_edge();
};

// step error of vctrl, per reference period, model against transistors, in percent of the
// transistors' peak deviation from their final value
double step_error_pct(const std::vector<double>& transistor, const std::vector<double>& model,
                      double final_value);

struct LadderState {
    double mid_v = 0;
    double vctrl_v = 0;
};

// the ladder's capacitor voltages at `at`, fitted by least squares to vctrl sampled at `time`
// while the detector's output stood at each (time, volts) of `levels` from that time on. the
// first level starts at or before the first sample, and `at` is not before the last sample
LadderState fit_ladder_state(const Params& params, const std::vector<double>& time,
                             const std::vector<double>& vctrl,
                             const std::vector<std::pair<double, double>>& levels, double at);

}
