// Event-driven loop: PFD, pump, exact filter and VCO phase between events, divider, controller
#pragma once

#include "controller.hpp"
#include "curves.hpp"
#include "parameters.hpp"

#include <Eigen/Dense>

#include <functional>
#include <optional>
#include <vector>

namespace labon {

struct LoopState {
    double vcp = 0.0;    // C1
    double c2top = 0.0;  // C2
    double vctrl = 0.0;  // C3
    double phase = 0.0;  // VCO cycles
};

class Loop {
public:
    Loop(const Parameters& parameters, Controller& controller);

    void preset(const LoopState& state) { state_ = state; }

    // Puts the first fb edge after div_rst at t rather than where the divider's own first count
    // would; the VCO is taken to run free until then
    void place_first_feedback(double t) { first_feedback_ = t; }

    // Reference edges at the PFD input every period from the first; rst_n released at release
    void start(double first_reference_edge, double reset_release);

    // Reference edges at these times, as a transistor run's reference buffer gave them, and
    // every period after the last; call before start, whose first edge must be the first here
    void follow_reference(std::vector<double> edges) { given_edges_ = std::move(edges); }

    // Runs until t_end, or until the controller reports lock when stop_at_lock is set
    void run(double t_end, bool stop_at_lock = false);

    double time() const { return time_; }
    const LoopState& state() const { return state_; }
    const ControlOutputs& controls() const { return controls_; }
    double lock_time() const { return lock_time_; }  // negative until locked

    // fb minus ref at the first reference edge once hold is released after a close
    std::optional<double> first_error_after_close() const;

    const std::vector<double>& reference_edges() const { return reference_edges_; }
    const std::vector<double>& feedback_edges() const { return feedback_edges_; }

    // Frequency of the VCO now
    double frequency() const;

    // No reference edge reaches the PFD or the controller in [from, to); the reference comes
    // back on its old grid of edges
    void stop_reference(double from, double to)
    {
        stop_from_ = from;
        stop_to_ = to;
    }

    // Every band's f(vctrl) and its slope times scale(t), taken at the start of each step
    void set_frequency_scale(std::function<double(double)> scale) { scale_ = std::move(scale); }

private:
    using Matrix = Eigen::Matrix<double, 5, 5>;
    using Vector = Eigen::Matrix<double, 5, 1>;

    Matrix dynamics() const;
    Vector augmented() const;
    void advance(double dt);
    void step_to(double t);
    double next_event() const;
    void handle_events();
    void drive_controller();
    void apply_controls();
    double pump_current() const;
    void track_pump(double dt);
    double pulse_charge(double skew) const;
    void detector_step();

    const Parameters& p_;
    Controller& controller_;
    std::vector<TuningCurve> bands_;
    std::vector<PumpCurve> codes_;
    DetectorCurve detector_;

    LoopState state_;
    double time_ = 0.0;
    ControlInputs inputs_;
    ControlOutputs controls_;

    // reference
    double period_ = 0.0;
    double next_ref_rise_ = 0.0;
    double next_ref_fall_ = 0.0;
    std::vector<double> given_edges_;
    std::size_t next_given_ = 0;
    double reset_release_ = 0.0;

    // PFD
    bool up_ = false;
    bool down_ = false;
    double up_on_ = inf;
    double down_on_ = inf;
    double reset_at_ = inf;
    double up_sample_ = inf;
    double down_sample_ = inf;

    // the input edges behind the flops, and the pump's charge since the last reset
    double up_input_ = 0.0;
    double down_input_ = 0.0;
    double up_edge_ = 0.0;
    double down_edge_ = 0.0;
    double delivered_ = 0.0;
    bool held_in_cycle_ = false;

    // divider
    bool divider_running_ = false;
    double next_count_ = 0.0;  // VCO phase of the next counted edge
    std::vector<double> pending_fb_;
    double first_feedback_ = -1.0;
    double fb_fall_ = inf;

    double lock_time_ = -1.0;
    double stop_from_ = inf;
    double stop_to_ = inf;
    std::function<double(double)> scale_;
    double scale() const { return scale_ ? scale_(time_) : 1.0; }
    bool stopped(double edge) const { return edge >= stop_from_ && edge < stop_to_; }
    double hold_release_ = -1.0;

    std::vector<double> reference_edges_;
    std::vector<double> feedback_edges_;

    static constexpr double inf = std::numeric_limits<double>::infinity();
};

}  // namespace labon
