#include "analog.h"

#include "Velkdroopclock_ctrl.h"
#include "Velkdroopclock_ctrl___024root.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <deque>
#include <fstream>
#include <stdexcept>

namespace elk {

class Logic {
public:
    Logic() : top(&context) {}
    VerilatedContext context;
    Velkdroopclock_ctrl top;

    bool bypassed = false;
    int state = 0;
    int last_band = 0;
    bool last_locked = false;
    bool last_en = false;

    long band_steps = 0;
    long lock_drops = 0;
    long slips = 0;
    long slip_offset = 0;
    double slip_base = NAN;

    Loop::Record enable, locked, vctrl_average;
    std::ofstream trace;

    // clock inputs on their way to the logic, in time order
    struct Delayed {
        double time;
        Event input;
        bool level;
    };
    double sample_skew = 0;
    std::deque<Delayed> delayed;
    long ref_rises = 0;
};

Loop::Loop(const Params& params) : analog_(std::make_unique<Analog>(params)), logic_(std::make_unique<Logic>())
{
    auto& top = logic_->top;
    top.clk_ref = top.clk_div = top.div4 = 0;
    top.lo = top.hi = 0;
    top.rst_n = top.pg = top.en = 0;
    top.addr = top.wdata = top.we = 0;
    step_logic();
    logic_->enable.time = {0};
    logic_->enable.value = {0};
    logic_->locked.time = {0};
    logic_->locked.value = {0};
}

Loop::~Loop() = default;

// evaluate the logic and hand its outputs to the analog side
void Loop::step_logic()
{
    auto& logic = *logic_;
    if (logic.bypassed)
        return;
    auto& top = logic.top;
    top.eval();

    int state = top.rootp->elkdroopclock_ctrl__DOT__sequencer__DOT__state;
    int band = top.band;
    if (band != logic.last_band && state == 3 && logic.state == 3)
        ++logic.band_steps;
    logic.state = state;
    logic.last_band = band;

    bool locked = top.locked;
    if (locked != logic.last_locked) {
        if (!locked)
            ++logic.lock_drops;
        logic.locked.time.insert(logic.locked.time.end(), {time(), time()});
        logic.locked.value.insert(logic.locked.value.end(), {double(logic.last_locked), double(locked)});
        logic.last_locked = locked;
    }

    auto& analog = *analog_;
    analog.band = band;
    analog.hold = top.hold;
    analog.ring_en = top.ring_en;
    analog.odiv = top.odiv;
}

void Loop::drive_controls(int band, bool hold, bool ring_en, int odiv)
{
    logic_->bypassed = true;
    analog_->band = band;
    analog_->hold = hold;
    analog_->ring_en = ring_en;
    analog_->odiv = odiv;
}

void Loop::set_pins(bool rst_n, bool pg, bool en)
{
    auto& top = logic_->top;
    top.rst_n = rst_n;
    top.pg = pg;
    top.en = en;
    if (en != logic_->last_en) {
        logic_->enable.time.insert(logic_->enable.time.end(), {time(), time()});
        logic_->enable.value.insert(logic_->enable.value.end(), {double(logic_->last_en), double(en)});
        logic_->last_en = en;
    }
    step_logic();
}

void Loop::set_reference(double freq_hz, double duty) { analog_->set_reference(freq_hz, duty); }

void Loop::set_vcore(double volts) { analog_->rail().step(time(), volts); }

void Loop::ramp_vcore(double to_volts, double seconds) { analog_->rail().ramp(time(), to_volts, seconds); }

void Loop::droop(double depth_volts, double edge_s, double length_s)
{
    analog_->rail().droop(time(), depth_volts, edge_s, length_s);
}

// the divider has just risen; the reference's next rise follows ref_phase_deg later
void Loop::preset(int band, double vctrl_volts, double ref_phase_deg)
{
    if (band < 0 || band >= band_count)
        throw std::runtime_error("preset band out of range");
    analog_->preset(vctrl_volts, vctrl_volts, 0, true, true);
    double fref = analog_->reference_freq();
    if (fref > 0)
        analog_->set_reference_edge(time() + std::fmod(ref_phase_deg / 360 + 1, 1.0) / fref);
    write_register(1, band);
}

void Loop::preset_edges(double vctrl_volts, double mid_volts, double div_rise_s, double ref_rise_s)
{
    const auto& p = analog_->params();
    double lead = p.ring_freq(analog_->band, vctrl_volts, analog_->vcore()) * (div_rise_s - p.div_delay_s - time());
    if (!(lead > 0))
        throw std::runtime_error("the divider's first rise comes before its own delay");

    // div toggles at every eighth ring edge; pick its level so that the toggle at edge 0 is a rise
    long toggles = static_cast<long>(std::ceil(lead / 8 - 1e-12));
    analog_->preset(vctrl_volts, mid_volts, -lead, toggles % 2 == 0, false);
    analog_->set_reference_edge(ref_rise_s);
}

void Loop::write_register(unsigned addr, unsigned data)
{
    if (!(analog_->reference_freq() > 0))
        throw std::runtime_error("a register write needs the reference running");
    auto& top = logic_->top;
    top.addr = addr;
    top.wdata = data;
    top.we = 1;
    step_logic();
    long rises = logic_->ref_rises;
    while (logic_->ref_rises == rises)
        run_for(1 / analog_->reference_freq());
    top.we = 0;
    step_logic();
}

unsigned Loop::read_register(unsigned addr)
{
    auto& top = logic_->top;
    top.addr = addr;
    step_logic();
    return top.rdata;
}

void Loop::set_sample_skew(double seconds)
{
    if (!std::isfinite(seconds))
        throw std::runtime_error("sample skew must be a finite number");
    logic_->sample_skew = seconds;
}

int Loop::phase_samples() const
{
    const auto* root = logic_->top.rootp;
    return root->elkdroopclock_ctrl__DOT__div_rise_sync__DOT__first << 1
           | root->elkdroopclock_ctrl__DOT__div_fall_sync__DOT__first;
}

// one input change, then the logic evaluated and traced
void Loop::drive(Event input, bool level)
{
    auto& logic = *logic_;
    auto& top = logic.top;
    switch (input) {
    case Event::ref_rise:
        top.clk_ref = 1;
        ++logic.ref_rises;
        break;
    case Event::ref_fall:
        top.clk_ref = 0;
        break;
    case Event::div:
        top.clk_div = level;
        break;
    case Event::div4:
        top.div4 = level;
        break;
    case Event::lo:
        top.lo = level;
        break;
    case Event::hi:
        top.hi = level;
        break;
    default:
        return;
    }
    step_logic();
    if (logic.trace.is_open()) {
        const auto& analog = *analog_;
        double v = analog.params().vdda_v;
        logic.trace << time() << ' ' << v * analog.ref() << ' ' << v * analog.div() << ' ' << v * analog.div4()
                    << ' ' << analog.vctrl() << ' ' << analog.band << ' ' << v * locked() << ' '
                    << v * logic.last_en << ' ' << analog.vcore() << '\n';
    }
}

void Loop::run_for(double seconds)
{
    auto& analog = *analog_;
    auto& logic = *logic_;
    double end = time() + seconds;
    while (time() < end) {
        double until = logic.delayed.empty() ? end : std::min(end, logic.delayed.front().time);
        Event event = analog.step(until);
        bool level = false;
        double delay = 0;
        switch (event) {
        case Event::ref_rise: {
            // slips, from the ring's phase at each reference rise
            double lag = analog.ring_phase() / 16 - analog.ref_rises;
            if (std::isnan(logic.slip_base))
                logic.slip_base = lag;
            long turns = std::lround(lag - logic.slip_base);
            logic.slips += std::labs(turns - logic.slip_offset);
            logic.slip_offset = turns;
            level = true;
            delay = logic.sample_skew;
            break;
        }
        case Event::ref_fall:
            delay = logic.sample_skew;
            break;
        case Event::div:
            level = analog.div();
            delay = -logic.sample_skew;
            break;
        case Event::div4:
            level = analog.div4();
            delay = -logic.sample_skew;
            break;
        case Event::lo:
            level = analog.lo();
            break;
        case Event::hi:
            level = analog.hi();
            break;
        default:
            event = Event::none;
            break;
        }

        if (event != Event::none) {
            if (delay > 0) {
                Logic::Delayed change{time() + delay, event, level};
                auto later = std::upper_bound(logic.delayed.begin(), logic.delayed.end(), change.time,
                                              [](double t, const Logic::Delayed& other) { return t < other.time; });
                logic.delayed.insert(later, change);
            } else {
                drive(event, level);
            }
        }

        while (!logic.delayed.empty() && logic.delayed.front().time <= time()) {
            auto change = logic.delayed.front();
            logic.delayed.pop_front();
            drive(change.input, change.level);
        }
    }
}

double Loop::time() const { return analog_->time(); }

int Loop::band() const { return analog_->band; }
bool Loop::locked() const { return logic_->top.locked; }
bool Loop::cal_fail() const { return logic_->top.cal_fail; }
bool Loop::ref_lost() const { return logic_->top.ref_lost; }
bool Loop::hold() const { return analog_->hold; }
bool Loop::ring_en() const { return analog_->ring_en; }
int Loop::odiv() const { return analog_->odiv; }
int Loop::state() const { return logic_->state; }
double Loop::vctrl() const { return analog_->vctrl(); }
double Loop::ring_freq() const { return analog_->ring_freq(); }

double Loop::clk_out_min_period() const { return analog_->clk_out_min_period; }

void Loop::clear_clk_out_stats()
{
    analog_->clk_out_min_period = inf;
    analog_->clk_out_last_rise = -inf;
}

long Loop::slips() const { return logic_->slips; }

void Loop::clear_slips()
{
    logic_->slips = 0;
    logic_->slip_offset = 0;
    logic_->slip_base = NAN;
}

long Loop::band_steps() const { return logic_->band_steps; }
long Loop::lock_drops() const { return logic_->lock_drops; }
bool Loop::any_unknown() const { return false; }

void Loop::trace(const std::string& path)
{
    logic_->trace.open(path);
    if (!logic_->trace)
        throw std::runtime_error(path + ": cannot write the trace");
    logic_->trace.precision(12);
    logic_->trace << "time v(ref_clk) v(div_clk) v(div4) v(vctrl) band v(locked) v(en) v(vcore)\n";
}

double Loop::lock_phase_deg() const { return analog_->last_phase_deg; }

double sample_edge_gap(double phase_deg, double fref_hz, double ref_duty, double skew_s)
{
    if (!(fref_hz > 0) || !(ref_duty > 0 && ref_duty < 1) || !std::isfinite(phase_deg) || !std::isfinite(skew_s))
        throw std::runtime_error("sample edge gap: reference, duty, phase or skew out of range");
    double half = 0.5 / fref_hz;
    double edge = phase_deg / 360 / fref_hz;
    double gap = inf;
    for (double sample : {skew_s, ref_duty / fref_hz + skew_s}) {
        double apart = std::fmod(std::abs(sample - edge), half);
        gap = std::min({gap, apart, half - apart});
    }
    return gap;
}

const Loop::Record& Loop::enable_record() const
{
    auto& record = logic_->enable;
    if (time() > record.time.back()) {
        record.time.push_back(time());
        record.value.push_back(record.value.back());
    }
    return record;
}

const Loop::Record& Loop::locked_record() const
{
    auto& record = logic_->locked;
    if (time() > record.time.back()) {
        record.time.push_back(time());
        record.value.push_back(record.value.back());
    }
    return record;
}

const Loop::Record& Loop::vctrl_average_record() const { return analog_->vctrl_average; }

const Params& Loop::params() const { return analog_->params(); }

}
