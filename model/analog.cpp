#include "analog.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <utility>

namespace elk {

BandCurve::BandCurve(std::vector<double> volts, std::vector<double> hz)
    : volts_(std::move(volts)), hz_(std::move(hz))
{
    size_t n = volts_.size();
    if (n != hz_.size())
        throw std::invalid_argument("a curve needs as many frequencies as control voltages");
    if (n < least_points)
        throw std::invalid_argument("a curve needs at least " + std::to_string(least_points) + " points, not "
                                    + std::to_string(n));
    for (size_t k = 0; k < n; ++k) {
        if (!std::isfinite(volts_[k]) || !(hz_[k] > 0) || !std::isfinite(hz_[k]))
            throw std::invalid_argument("a curve needs finite control voltages and positive frequencies");
        if (k > 0 && !(volts_[k] > volts_[k - 1]))
            throw std::invalid_argument("curve points must rise in vctrl");
    }

    // Fritsch-Carlson slopes at the points
    std::vector<double> secant(n - 1);
    for (size_t k = 0; k + 1 < n; ++k)
        secant[k] = (hz_[k + 1] - hz_[k]) / (volts_[k + 1] - volts_[k]);
    slopes_.assign(n, 0);
    slopes_[0] = secant[0];
    slopes_[n - 1] = secant[n - 2];
    for (size_t k = 1; k + 1 < n; ++k)
        slopes_[k] = secant[k - 1] * secant[k] <= 0 ? 0 : (secant[k - 1] + secant[k]) / 2;
    for (size_t k = 0; k + 1 < n; ++k) {
        if (secant[k] == 0) {
            slopes_[k] = slopes_[k + 1] = 0;
            continue;
        }
        double a = slopes_[k] / secant[k], b = slopes_[k + 1] / secant[k];
        double r = std::hypot(a, b);
        if (r > 3) {
            slopes_[k] = 3 * a / r * secant[k];
            slopes_[k + 1] = 3 * b / r * secant[k];
        }
    }
}

void BandCurve::evaluate(double v, double& value, double& derivative) const
{
    if (empty())
        throw std::runtime_error("an empty band curve was evaluated");
    if (is_fitted()) {
        evaluate_fit(v, value, derivative);
        return;
    }
    size_t n = volts_.size();
    if (v <= volts_[0]) {
        value = hz_[0] + slopes_[0] * (v - volts_[0]);
        derivative = slopes_[0];
        return;
    }
    if (v >= volts_[n - 1]) {
        value = hz_[n - 1] + slopes_[n - 1] * (v - volts_[n - 1]);
        derivative = slopes_[n - 1];
        return;
    }
    size_t k = std::upper_bound(volts_.begin(), volts_.end(), v) - volts_.begin() - 1;
    double h = volts_[k + 1] - volts_[k], s = (v - volts_[k]) / h;
    double h00 = (1 + 2 * s) * (1 - s) * (1 - s), h10 = s * (1 - s) * (1 - s);
    double h01 = s * s * (3 - 2 * s), h11 = s * s * (s - 1);
    value = h00 * hz_[k] + h10 * h * slopes_[k] + h01 * hz_[k + 1] + h11 * h * slopes_[k + 1];
    double d00 = 6 * s * s - 6 * s, d10 = 3 * s * s - 4 * s + 1;
    double d01 = -d00, d11 = 3 * s * s - 2 * s;
    derivative = (d00 * hz_[k] + d01 * hz_[k + 1]) / h + d10 * slopes_[k] + d11 * slopes_[k + 1];
}

double BandCurve::value(double vctrl_v) const
{
    double value, derivative;
    evaluate(vctrl_v, value, derivative);
    return value;
}

double BandCurve::slope(double vctrl_v) const
{
    double value, derivative;
    evaluate(vctrl_v, value, derivative);
    return derivative;
}

BandCurve band_line_curve(double vdda_v, const std::array<double, 7>& hz)
{
    std::vector<double> volts;
    for (double fraction : band_line_fractions)
        volts.push_back(fraction * vdda_v);
    return BandCurve(volts, std::vector<double>(hz.begin(), hz.end()));
}

namespace {

int checked_band(const Params& p, int band)
{
    band = std::clamp(band, 0, band_count - 1);
    if (!p.has_band(band))
        throw std::runtime_error("band " + std::to_string(band) + " is not in the parameters");
    return band;
}

// position of vcore between the two curve levels, zero with one level
double level_fraction(const Params& p, double vcore_v)
{
    if (!p.two_levels())
        return 0;
    return (vcore_v - p.curve_vcore_low_v) / (p.curve_vcore_high_v - p.curve_vcore_low_v);
}

}

double Params::ring_freq(int band, double vctrl_v, double vcore_now) const
{
    band = checked_band(*this, band);
    double f = curves[band].value(vctrl_v);
    if (two_levels())
        f += level_fraction(*this, vcore_now) * (curves_high[band].value(vctrl_v) - f);

    // keep the ring running if a table is extrapolated far outside its window
    return std::max(f, 1e6);
}

double Params::ring_slope(int band, double vctrl_v, double vcore_now) const
{
    band = checked_band(*this, band);
    double slope = curves[band].slope(vctrl_v);
    if (two_levels())
        slope += level_fraction(*this, vcore_now) * (curves_high[band].slope(vctrl_v) - slope);
    return slope;
}

double Params::vcore_slope(int band, double vctrl_v) const
{
    band = checked_band(*this, band);
    if (!two_levels())
        throw std::runtime_error("the parameters hold band curves at one vcore only");
    return (curves_high[band].value(vctrl_v) - curves[band].value(vctrl_v)) / (curve_vcore_high_v - curve_vcore_low_v);
}

std::vector<double> Params::rail_grid() const
{
    if (!two_levels())
        return {vcore_v};
    std::vector<double> grid;
    for (int k = 0; k <= rail_grid_steps; ++k)
        grid.push_back(rail_low_v + (rail_high_v - rail_low_v) * k / rail_grid_steps);
    return grid;
}

double Exponentials::at(double tau) const
{
    return u + a1 * std::exp(l1 * tau) + a2 * std::exp(l2 * tau);
}

double Exponentials::integral(double tau) const
{
    return u * tau + a1 * std::expm1(l1 * tau) / l1 + a2 * std::expm1(l2 * tau) / l2;
}

Ladder::Ladder(double ra_ohm, double c1_f, double r2_ohm, double c2_f)
{
    if (!(ra_ohm > 0 && c1_f > 0 && r2_ohm > 0 && c2_f > 0))
        throw std::runtime_error("filter values must be positive");
    a11_ = -(1 / (ra_ohm * c1_f) + 1 / (r2_ohm * c1_f));
    a12_ = 1 / (r2_ohm * c1_f);
    a21_ = 1 / (r2_ohm * c2_f);
    a22_ = -1 / (r2_ohm * c2_f);

    // the ladder's poles are real and distinct for any positive values
    double half_trace = (a11_ + a22_) / 2;
    double det = a11_ * a22_ - a12_ * a21_;
    double root = std::sqrt(half_trace * half_trace - det);
    l1_ = half_trace + root;
    l2_ = half_trace - root;
}

Exponentials Ladder::trajectory(double u, int row) const
{
    double y1 = v1_ - u, y2 = v2_ - u;
    double p1, p2;
    if (row == 0) {
        p1 = (a11_ - l2_) * y1 + a12_ * y2;
        p2 = (a11_ - l1_) * y1 + a12_ * y2;
    } else {
        p1 = a21_ * y1 + (a22_ - l2_) * y2;
        p2 = a21_ * y1 + (a22_ - l1_) * y2;
    }
    double gap = l1_ - l2_;
    return {u, p1 / gap, -p2 / gap, l1_, l2_};
}

Exponentials Ladder::v1_trajectory(double u) const { return trajectory(u, 0); }
Exponentials Ladder::v2_trajectory(double u) const { return trajectory(u, 1); }

void Ladder::advance(double u, double tau)
{
    double v1 = trajectory(u, 0).at(tau);
    double v2 = trajectory(u, 1).at(tau);
    v1_ = v1;
    v2_ = v2;
}

double Rail::at(double t) const
{
    if (knots_.empty() || t < knots_.front().first)
        return base_;
    size_t k = 0;
    while (k + 1 < knots_.size() && knots_[k + 1].first <= t)
        ++k;
    if (k + 1 == knots_.size())
        return knots_[k].second;
    auto [t0, v0] = knots_[k];
    auto [t1, v1] = knots_[k + 1];
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

double Rail::next_knot(double t) const
{
    for (const auto& knot : knots_)
        if (knot.first > t)
            return knot.first;
    return inf;
}

void Rail::cut(double t)
{
    double now = at(t);
    while (!knots_.empty() && knots_.back().first >= t)
        knots_.pop_back();
    knots_.push_back({t, now});
}

void Rail::step(double t, double volts)
{
    cut(t);
    knots_.push_back({t, volts});
}

void Rail::ramp(double t, double volts, double seconds)
{
    cut(t);
    knots_.push_back({t + seconds, volts});
}

void Rail::droop(double t, double depth, double edge, double length)
{
    double start = at(t);
    cut(t);
    knots_.push_back({t + edge, start - depth});
    knots_.push_back({t + edge + length, start - depth});
    knots_.push_back({t + 2 * edge + length, start});
}

Analog::Analog(const Params& params)
    : p_(params), ladder_(params.rpd_ohm + params.r1_ohm, params.c1_f, params.r2_ohm, params.c2_f),
      rail_(params.vcore_v)
{
}

void Analog::set_reference(double freq_hz, double duty)
{
    if (freq_hz < 0 || duty <= 0 || duty >= 1)
        throw std::runtime_error("reference frequency or duty out of range");
    fref_ = freq_hz;
    duty_ = duty;
    if (freq_hz == 0) {
        next_rise_ = inf;
        return;
    }
    if (next_rise_ == inf && last_grid_ == -inf)
        schedule_rise(t_);
    else if (last_grid_ > -inf)
        schedule_rise(std::max(t_, last_grid_ + 1 / freq_hz));
}

void Analog::set_reference_edge(double rise_time)
{
    schedule_rise(std::max(rise_time, t_));
}

void Analog::schedule_rise(double grid)
{
    grid_ = grid;
    next_rise_ = grid + (reference_offset ? reference_offset(grid) : 0);
}

void Analog::preset(double vctrl_v, double mid_v, double ring_phase_cycles, bool div_level, bool div4_level)
{
    ladder_.set(mid_v, vctrl_v);
    phase_ = ring_phase_cycles;
    div_pending_.clear();
    div4_pending_.clear();
    div_ = div_level;
    div4_ = div4_level;
}

double Analog::detector_level() const
{
    bool ref_input = ref_ && !hold;
    return ref_input != div_ ? p_.pd_high_v : p_.pd_low_v;
}

double Analog::frequency(double vctrl_v, double t) const
{
    return p_.ring_freq(band, vctrl_v, rail_.at(t));
}

double Analog::ring_freq() const
{
    return ring_en ? frequency(ladder_.v2(), t_) : 0;
}

// phase gained over [t0, t0 + tau], three-point Gauss-Legendre
double Analog::phase_gain(const Exponentials& vctrl, double t0, double tau) const
{
    static const double node = std::sqrt(0.6);
    double half = tau / 2, middle = t0 + half;
    double sum = 5.0 / 9 * frequency(vctrl.at(half - half * node), middle - half * node)
                 + 8.0 / 9 * frequency(vctrl.at(half), middle)
                 + 5.0 / 9 * frequency(vctrl.at(half + half * node), middle + half * node);
    return half * sum;
}

double Analog::time_to_phase(const Exponentials& vctrl, double t0, double target, double limit) const
{
    double need = target - phase_;
    double f_now = frequency(vctrl.at(0), t0);
    if (f_now * limit < 0.5 * need)
        return inf;
    if (limit < inf && phase_gain(vctrl, t0, limit) < need)
        return inf;

    // safeguarded newton on the phase, bracketed by [low, high]
    double low = 0, high = limit;
    double tau = std::min(need / f_now, limit);
    for (int iteration = 0; iteration < 30; ++iteration) {
        double error = phase_gain(vctrl, t0, tau) - need;
        if (error > 0)
            high = tau;
        else
            low = tau;
        double next = tau - error / frequency(vctrl.at(tau), t0 + tau);
        if (!(next > low && next < high))
            next = (low + high) / 2;
        if (std::abs(next - tau) < 1e-18)
            return next;
        tau = next;
    }
    return tau;
}

double Analog::window_crossing(const Exponentials& vctrl, double tau, Event& which) const
{
    auto crossed = [&](double s, bool lo_side) {
        double v = vctrl.at(s);
        if (lo_side)
            return lo_ ? v > p_.lo_off_v : v < p_.lo_on_v;
        return hi_ ? v < p_.hi_off_v : v > p_.hi_on_v;
    };
    double earliest = inf;
    for (bool lo_side : {true, false}) {
        if (!crossed(tau, lo_side))
            continue;
        double a = 0, b = tau;
        for (int k = 0; k < 60; ++k) {
            double m = (a + b) / 2;
            (crossed(m, lo_side) ? b : a) = m;
        }
        if (b < earliest) {
            earliest = b;
            which = lo_side ? Event::lo : Event::hi;
        }
    }
    return earliest;
}

void Analog::advance(double tau, const Exponentials& vctrl)
{
    if (ring_en)
        phase_ += phase_gain(vctrl, t_, tau);
    vctrl_area_ += vctrl.integral(tau);
    ladder_.advance(detector_level(), tau);
    t_ += tau;
}

Event Analog::step(double t_stop)
{
    Event event = Event::stop;
    double until = t_stop;
    auto consider = [&](double when, Event which) {
        if (when < until) {
            until = when;
            event = which;
        }
    };
    consider(next_rise_, Event::ref_rise);
    consider(next_fall_, Event::ref_fall);
    if (!div_pending_.empty())
        consider(div_pending_.front().first, Event::div);
    if (!div4_pending_.empty())
        consider(div4_pending_.front().first, Event::div4);
    consider(rail_.next_knot(t_), Event::knot);
    double tau = std::max(until - t_, 0.0);

    auto vctrl = ladder_.v2_trajectory(detector_level());
    double target = std::floor(phase_) + 1;
    if (ring_en) {
        double edge = time_to_phase(vctrl, t_, target, tau);
        if (edge <= tau) {
            tau = edge;
            event = Event::ring;
        }
    }
    Event window = Event::none;
    double crossing = window_crossing(vctrl, tau, window);
    if (crossing < tau) {
        tau = crossing;
        event = window;
    }

    advance(tau, vctrl);
    if (event != Event::ring && event != Event::lo && event != Event::hi)
        t_ = until;

    switch (event) {
    case Event::ref_rise:
        if (last_rise_ > -inf && t_ > last_rise_) {
            vctrl_average.time.push_back(last_rise_);
            vctrl_average.value.push_back(vctrl_area_ / (t_ - last_rise_));
        }
        vctrl_area_ = 0;
        last_rise_ = t_;
        ++ref_rises;
        ref_ = true;
        last_grid_ = grid_;
        next_fall_ = fref_ > 0 ? t_ + duty_ / fref_ : t_;
        if (fref_ > 0)
            schedule_rise(grid_ + 1 / fref_);
        else
            next_rise_ = inf;
        break;
    case Event::ref_fall:
        ref_ = false;
        next_fall_ = inf;
        break;
    case Event::div:
        div_ = div_pending_.front().second;
        div_pending_.pop_front();
        if (div_ && last_rise_ > -inf && fref_ > 0)
            last_phase_deg = std::fmod(360 * (t_ - last_rise_) * fref_, 360.0);
        break;
    case Event::div4:
        div4_ = div4_pending_.front().second;
        div4_pending_.pop_front();
        break;
    case Event::ring:
        phase_ = target;
        ring_edge();
        break;
    case Event::lo:
        lo_ = !lo_;
        break;
    case Event::hi:
        hi_ = !hi_;
        break;
    default:
        break;
    }
    return event;
}

void Analog::ring_edge()
{
    long n = std::lround(phase_);
    auto scheduled = [](const std::deque<std::pair<double, bool>>& pending, bool level) {
        return pending.empty() ? level : pending.back().second;
    };
    if (n % 2 == 0)
        div4_pending_.push_back({t_ + p_.div4_delay_s, !scheduled(div4_pending_, div4_)});
    if (n % 8 == 0)
        div_pending_.push_back({t_ + p_.div_delay_s, !scheduled(div_pending_, div_)});
    output_divider_edge();
}

void Analog::output_divider_edge()
{
    if (!clk_out_ && odiv != odiv_active_) {
        odiv_active_ = odiv;
        odiv_count_ = 0;
    }
    bool rise = false;
    switch (odiv_active_) {
    case 0:
        rise = true;
        clk_out_ = false; // back low half a cycle later, before the next edge
        break;
    case 1:
        clk_out_ = !clk_out_;
        rise = clk_out_;
        break;
    case 2:
        if (++odiv_count_ == 2) {
            odiv_count_ = 0;
            clk_out_ = !clk_out_;
            rise = clk_out_;
        }
        break;
    default:
        clk_out_ = false;
        break;
    }
    if (rise) {
        if (clk_out_last_rise > -inf)
            clk_out_min_period = std::min(clk_out_min_period, t_ - clk_out_last_rise);
        clk_out_last_rise = t_;
    }
}

double step_error_pct(const std::vector<double>& transistor, const std::vector<double>& model,
                      double final_value)
{
    size_t n = std::min(transistor.size(), model.size());
    if (n == 0)
        throw std::runtime_error("step error: no reference periods to compare");
    double peak = 0, error = 0;
    for (size_t k = 0; k < n; ++k) {
        peak = std::max(peak, std::abs(transistor[k] - final_value));
        error = std::max(error, std::abs(model[k] - transistor[k]));
    }
    if (!(peak > 0))
        throw std::runtime_error("step error: the transistors' vctrl never leaves its final value");
    return 100 * error / peak;
}

LadderState fit_ladder_state(const Params& params, const std::vector<double>& time,
                             const std::vector<double>& vctrl,
                             const std::vector<std::pair<double, double>>& levels, double at)
{
    if (time.size() != vctrl.size() || time.size() < 3)
        throw std::runtime_error("ladder fit: needs at least three samples, each with a time");
    if (levels.empty() || levels.front().first > time.front())
        throw std::runtime_error("ladder fit: no detector level at the first sample");
    if (at < time.back())
        throw std::runtime_error("ladder fit: the state is asked before the last sample");

    // vctrl is linear in the state at the first sample: v = a * from_mid + b * from_vctrl + driven
    double ra = params.rpd_ohm + params.r1_ohm;
    Ladder from_mid(ra, params.c1_f, params.r2_ohm, params.c2_f);
    Ladder from_vctrl = from_mid, driven = from_mid;
    from_mid.set(1, 0);
    from_vctrl.set(0, 1);
    driven.set(0, 0);

    size_t next = 0;
    double level = 0, now = time.front();
    auto advance_to = [&](double until) {
        while (true) {
            while (next < levels.size() && levels[next].first <= now)
                level = levels[next++].second;
            double stop = next < levels.size() ? std::min(until, levels[next].first) : until;
            if (stop > now) {
                from_mid.advance(0, stop - now);
                from_vctrl.advance(0, stop - now);
                driven.advance(level, stop - now);
                now = stop;
            }
            if (stop >= until)
                return;
        }
    };

    // samples weighted by the time that each stands for, since the solver's steps are uneven
    double g11 = 0, g12 = 0, g22 = 0, h1 = 0, h2 = 0;
    for (size_t k = 0; k < time.size(); ++k) {
        if (k > 0 && !(time[k] >= time[k - 1]))
            throw std::runtime_error("ladder fit: sample times must rise");
        advance_to(time[k]);
        double before = k > 0 ? time[k] - time[k - 1] : 0;
        double after = k + 1 < time.size() ? time[k + 1] - time[k] : 0;
        double weight = (before + after) / 2;
        double x1 = from_mid.v2(), x2 = from_vctrl.v2(), y = vctrl[k] - driven.v2();
        g11 += weight * x1 * x1;
        g12 += weight * x1 * x2;
        g22 += weight * x2 * x2;
        h1 += weight * x1 * y;
        h2 += weight * x2 * y;
    }
    double det = g11 * g22 - g12 * g12;
    if (!(std::abs(det) > 1e-12 * g11 * g22))
        throw std::runtime_error("ladder fit: the samples do not fix both capacitor voltages");
    double a = (h1 * g22 - h2 * g12) / det;
    double b = (h2 * g11 - h1 * g12) / det;

    advance_to(at);
    return {a * from_mid.v1() + b * from_vctrl.v1() + driven.v1(),
            a * from_mid.v2() + b * from_vctrl.v2() + driven.v2()};
}

}
