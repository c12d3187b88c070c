#include "loop.hpp"

#include <unsupported/Eigen/MatrixFunctions>

#include <algorithm>
#include <cmath>

namespace labon {

namespace {

// The VCO is linearised about vctrl at the start of each step, so steps stay short
constexpr double longest_step = 2e-9;
constexpr double same_time = 1e-15;

// fb is high for one prescaler period of four VCO cycles
constexpr double fb_width_cycles = 4.0;

}  // namespace

Loop::Loop(const Parameters& parameters, Controller& controller)
    : p_(parameters), controller_(controller), detector_(parameters)
{
    for (const auto& [band, points] : p_.tuning)
        bands_.emplace_back(points);
    for (const auto& [code, points] : p_.pump)
        codes_.emplace_back(points);
    period_ = 1.0 / p_.fref;
    controls_ = controller_.outputs();
}

void Loop::start(double first_reference_edge, double reset_release)
{
    next_ref_rise_ = first_reference_edge;
    next_given_ = given_edges_.empty() ? 0 : 1;
    next_ref_fall_ = first_reference_edge + 0.5 * period_;
    reset_release_ = reset_release;
    inputs_ = ControlInputs{};
    inputs_.rst_n = reset_release <= time_;
    drive_controller();
}

double Loop::frequency() const
{
    const TuningCurve& curve = bands_.at(controls_.band);
    double floor = 0.1 * curve.frequency(p_.window_low);
    return std::max(curve.frequency(state_.vctrl), floor) * scale();
}

double Loop::pump_current() const
{
    if (controls_.hold)
        return 0.0;
    const PumpCurve& pump = codes_.at(controls_.icp);
    double current = 0.0;
    if (up_)
        current += pump.up(state_.vcp);
    if (down_)
        current -= pump.down(state_.vcp);
    return current;
}

void Loop::track_pump(double dt)
{
    delivered_ += pump_current() * dt;
    if (controls_.hold && (up_ || down_))
        held_in_cycle_ = true;
}

// What the pulses alone would give at this skew with vcp held where it is now
double Loop::pulse_charge(double skew) const
{
    const PumpCurve& pump = codes_.at(controls_.icp);
    double up_on = p_.pfd_ref_delay;
    double down_on = skew + p_.pfd_fb_delay;
    double reset = std::max(up_on, down_on) + p_.pfd_reset;
    return pump.up(state_.vcp) * (reset - up_on) - pump.down(state_.vcp) * (reset - down_on);
}

// At the reset, C1 takes the measured charge for this cycle's skew less what the pulses gave.
// Past the table's ends the step is held at its value there and the pulses carry the rest at
// the pump's own currents, so a skew of many nanoseconds still sees UP and DN as they are.
void Loop::detector_step()
{
    if (!held_in_cycle_ && !controls_.hold) {
        double skew = down_edge_ - up_edge_;
        double inside = std::clamp(skew, detector_.first_skew(), detector_.last_skew());
        double pulses = inside == skew ? delivered_ : pulse_charge(inside);
        double step = detector_.charge(controls_.icp, inside, state_.vcp) - pulses;
        state_.vcp += step / p_.filter.c1;
    }
    delivered_ = 0.0;
    held_in_cycle_ = false;
}

// State z = [vcp, c2top, vctrl, phase, 1]; between events dz/dt = M z with
//   C1 dvcp/dt   = I + gt (Vt - vcp) - (vcp - c2top) / R2 - (vcp - vctrl) / R3
//   C2 dc2top/dt = (vcp - c2top) / R2
//   C3 dvctrl/dt = (vcp - vctrl) / R3
//   dphase/dt    = f0 + Kvco (vctrl - v0)
// where I is the pump current, gt and Vt the hold tie (zero when released), and f0 and Kvco
// the band's curve at v0, vctrl at the start of the step.
Loop::Matrix Loop::dynamics() const
{
    const Filter& f = p_.filter;
    double tie_conductance = 0.0;
    double tie_level = 0.0;
    if (controls_.hold) {
        tie_conductance = 1.0 / p_.hold_resistance;
        tie_level = p_.tie_level(controls_.hsel);
    }

    const TuningCurve& curve = bands_.at(controls_.band);
    double v0 = state_.vctrl;
    double f0 = frequency();
    double kvco = f0 > curve.frequency(v0) * scale() ? 0.0 : curve.slope(v0) * scale();

    Matrix m = Matrix::Zero();
    m(0, 0) = -(1.0 / f.r2 + 1.0 / f.r3 + tie_conductance) / f.c1;
    m(0, 1) = 1.0 / (f.r2 * f.c1);
    m(0, 2) = 1.0 / (f.r3 * f.c1);
    m(0, 4) = (pump_current() + tie_conductance * tie_level) / f.c1;
    m(1, 0) = 1.0 / (f.r2 * f.c2);
    m(1, 1) = -1.0 / (f.r2 * f.c2);
    m(2, 0) = 1.0 / (f.r3 * f.c3);
    m(2, 2) = -1.0 / (f.r3 * f.c3);
    m(3, 2) = kvco;
    m(3, 4) = f0 - kvco * v0;
    return m;
}

Loop::Vector Loop::augmented() const
{
    Vector z;
    z << state_.vcp, state_.c2top, state_.vctrl, state_.phase, 1.0;
    return z;
}

void Loop::advance(double dt)
{
    if (dt <= 0.0)
        return;
    Vector z = (dynamics() * dt).exp() * augmented();
    track_pump(dt);
    state_ = {z(0), z(1), z(2), z(3)};
    time_ += dt;
}

// Advances to t, or stops early at the divider's next counted VCO edge
void Loop::step_to(double t)
{
    double dt = std::min(t - time_, longest_step);
    if (dt <= 0.0)
        return;

    Matrix m = dynamics();
    Vector z0 = augmented();
    Vector z = (m * dt).exp() * z0;
    if (!divider_running_ || z(3) < next_count_) {
        track_pump(dt);
        state_ = {z(0), z(1), z(2), z(3)};
        time_ += dt;
        return;
    }

    // counted edge inside the step: Newton on the exact solution, kept inside its bracket
    double low = 0.0;
    double high = dt;
    double tau = std::clamp((next_count_ - z0(3)) / frequency(), 0.0, dt);
    for (int i = 0; i < 40; ++i) {
        Vector zt = (m * tau).exp() * z0;
        double error = zt(3) - next_count_;
        if (error < 0.0)
            low = tau;
        else
            high = tau;
        if (std::fabs(error) < 1e-9)
            break;
        double rate = (m * zt)(3);
        double next = rate > 0.0 ? tau - error / rate : 0.5 * (low + high);
        tau = next > low && next < high ? next : 0.5 * (low + high);
    }
    z = (m * tau).exp() * z0;
    track_pump(tau);
    state_ = {z(0), z(1), z(2), z(3)};
    time_ += tau;

    pending_fb_.push_back(time_ + p_.divider_delay);
    next_count_ += controls_.ratio;
}

double Loop::next_event() const
{
    double t = std::min({next_ref_rise_, next_ref_fall_, up_on_, down_on_, reset_at_, up_sample_, down_sample_,
                         fb_fall_, controller_.next_change()});
    if (!inputs_.rst_n)
        t = std::min(t, reset_release_);
    if (!pending_fb_.empty())
        t = std::min(t, pending_fb_.front());
    return t;
}

void Loop::drive_controller()
{
    controller_.drive(time_, inputs_);
    apply_controls();
}

void Loop::apply_controls()
{
    ControlOutputs next = controller_.outputs();

    if (next.div_rst && !controls_.div_rst) {
        divider_running_ = false;
        pending_fb_.clear();
        fb_fall_ = inf;
        inputs_.fb = false;
    }
    if (controls_.hold && !next.hold && hold_release_ < 0.0)
        hold_release_ = time_;
    controls_ = next;
    if (!next.div_rst && !divider_running_) {
        // first fb edge after release, in VCO cycles, less the delay the fb edge carries
        divider_running_ = true;
        if (first_feedback_ > time_)
            next_count_ = state_.phase + (first_feedback_ - p_.divider_delay - time_) * frequency();
        else
            next_count_ = state_.phase + p_.divider_first.at(next.ratio) - p_.divider_delay * frequency();
    }

    if (next.locked && lock_time_ < 0.0)
        lock_time_ = time_ - reset_release_;
}

void Loop::handle_events()
{
    double now = time_ + same_time;

    if (!inputs_.rst_n && reset_release_ <= now) {
        inputs_.rst_n = true;
        drive_controller();
    }
    if (controller_.next_change() <= now)
        drive_controller();

    if (next_ref_rise_ <= now) {
        double edge = next_ref_rise_;
        next_ref_rise_ = next_given_ < given_edges_.size() ? given_edges_[next_given_++] : edge + period_;
        if (!stopped(edge)) {
            reference_edges_.push_back(edge);
            if (edge + p_.pfd_ref_delay < up_on_) {
                up_on_ = edge + p_.pfd_ref_delay;
                up_input_ = edge;
            }
            inputs_.clk_ref = true;
            drive_controller();
        }
    }
    if (next_ref_fall_ <= now) {
        double edge = next_ref_fall_;
        next_ref_fall_ += period_;
        if (!stopped(edge)) {
            inputs_.clk_ref = false;
            drive_controller();
        }
    }

    if (!pending_fb_.empty() && pending_fb_.front() <= now) {
        double edge = pending_fb_.front();
        pending_fb_.erase(pending_fb_.begin());
        feedback_edges_.push_back(edge);
        if (edge + p_.pfd_fb_delay < down_on_) {
            down_on_ = edge + p_.pfd_fb_delay;
            down_input_ = edge;
        }
        fb_fall_ = edge + fb_width_cycles / frequency();
        inputs_.fb = true;
        drive_controller();
    }
    if (fb_fall_ <= now) {
        fb_fall_ = inf;
        inputs_.fb = false;
        drive_controller();
    }

    // A set flop ignores further clock edges until the reset clears both
    if (up_on_ <= now) {
        up_on_ = inf;
        if (!up_) {
            up_ = true;
            up_edge_ = up_input_;
            up_sample_ = time_ + p_.pfd_window;
            if (down_)
                reset_at_ = time_ + p_.pfd_reset;
        }
    }
    if (down_on_ <= now) {
        down_on_ = inf;
        if (!down_) {
            down_ = true;
            down_edge_ = down_input_;
            down_sample_ = time_ + p_.pfd_window;
            if (up_)
                reset_at_ = time_ + p_.pfd_reset;
        }
    }
    if (reset_at_ <= now) {
        reset_at_ = inf;
        detector_step();
        up_ = down_ = false;
    }

    // window flags hold what they sampled until the next sample
    if (up_sample_ <= now) {
        up_sample_ = inf;
        inputs_.win_up = up_;
        drive_controller();
    }
    if (down_sample_ <= now) {
        down_sample_ = inf;
        inputs_.win_dn = down_;
        drive_controller();
    }
}

void Loop::run(double t_end, bool stop_at_lock)
{
    handle_events();
    while (time_ < t_end) {
        if (stop_at_lock && lock_time_ >= 0.0)
            return;
        double t = std::min(next_event(), t_end);
        step_to(t);
        handle_events();
    }
}

std::optional<double> Loop::first_error_after_close() const
{
    if (hold_release_ < 0.0 || feedback_edges_.empty())
        return std::nullopt;
    auto edge = std::lower_bound(reference_edges_.begin(), reference_edges_.end(), hold_release_ - same_time);
    if (edge == reference_edges_.end())
        return std::nullopt;
    double t = *edge;
    double best = feedback_edges_.front();
    for (double fb : feedback_edges_)
        if (std::fabs(fb - t) < std::fabs(best - t))
            best = fb;
    return best - t;
}

}  // namespace labon
