// The Verilated labon_ctrl as the loop model's controller, with a register bus, a reset pulse,
// a clock-tree skew and a duty model for the trim
#pragma once

#include "controller.hpp"

#include <functional>
#include <memory>
#include <vector>

class Vlabon_ctrl;
class VerilatedContext;

namespace bench {

enum Address { CTRL = 0, DIV = 1, BAND = 2, ICP = 3, TRIM_I = 4, TRIM_Q = 5, STATUS = 6, COUNT = 7 };

constexpr int status_err = 0x20;

// Outputs of labon_ctrl after one evaluation
struct Snapshot {
    double time = 0.0;
    int band = 0;
    int icp = 0;
    bool hold = false;
    bool div_rst = false;
    int ratio = 0;
    bool locked = false;
    bool lol = false;
    bool cal_fail = false;
    bool ref_lost = false;
    bool ready = false;
    bool bias_fast = false;
    int trim_i = 0;
    int trim_q = 0;

    bool same_as(const Snapshot& other) const;
};

// A value on reg_rdata, with the index of the logic's rising edge that registered it
struct Readback {
    double time = 0.0;
    std::size_t edge = 0;
    int address = 0;
    int value = 0;
};

class Harness : public labon::Controller {
public:
    explicit Harness(int ratio);
    ~Harness() override;

    // The write is sampled on the first rising clk_ref edge at or after the time
    void write(double at, int address, int data);

    // rst_n held low over [from, to), on top of the loop's own release
    void pulse_reset(double from, double to);

    // The logic sees every reference edge this much later than the PFD does
    void set_skew(double skew) { skew_ = skew; }

    // reg_addr between writes
    void watch(int address) { watched_ = address; }

    // Duty of each output as a function of time, before the trim, in percent; the trim adds
    // its code less 32 times the step
    std::function<double(double)> duty_i = [](double) { return 52.0; };
    std::function<double(double)> duty_q = [](double) { return 48.6; };
    double trim_step = 0.4;

    double duty(bool quadrature, double t) const;

    void drive(double t, const labon::ControlInputs& inputs) override;
    labon::ControlOutputs outputs() const override;
    double next_change() const override;

    const std::vector<Snapshot>& trace() const { return trace_; }
    const std::vector<Readback>& readbacks() const { return readbacks_; }
    const std::vector<double>& rising_edges() const { return rising_; }
    const std::vector<double>& falling_edges() const { return falling_; }
    const std::vector<double>& feedback_edges() const { return feedback_; }
    const Snapshot& now() const { return trace_.back(); }

private:
    struct Write {
        double at;
        int address;
        int data;
    };
    struct Edge {
        double at;
        bool level;
    };

    void clock(double t, bool level);
    Snapshot take(double t) const;
    void record(double t);
    bool reset_forced(double t) const;

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vlabon_ctrl> top_;
    int div_value_ = 0;
    int edges_since_reset_ = 0;
    bool rst_n_ = false;
    std::vector<Write> writes_;
    std::vector<Edge> pending_;
    bool last_clock_ = false;
    double skew_ = 0.0;
    int watched_ = COUNT;
    double reset_from_ = -1.0;
    double reset_to_ = -1.0;
    bool last_fb_ = false;
    double last_drive_ = -1.0;

    std::vector<Snapshot> trace_;
    std::vector<Readback> readbacks_;
    std::vector<double> rising_;
    std::vector<double> falling_;
    std::vector<double> feedback_;
};

}  // namespace bench
