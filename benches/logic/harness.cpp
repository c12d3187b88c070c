#include "harness.hpp"

#include "Vlabon_ctrl.h"
#include "ctrl_ports.hpp"
#include "parameters.hpp"
#include "verilated.h"

#include <algorithm>
#include <string>

namespace bench {

namespace {

constexpr double same_time = 1e-15;

// the reset synchroniser takes two edges and the sequencer leaves IDLE on the third, so the
// fourth lies inside the start wait, where a DIV write sets N without a restart
constexpr int div_write_edge = 4;

}  // namespace

bool Snapshot::same_as(const Snapshot& o) const
{
    return band == o.band && icp == o.icp && hold == o.hold && div_rst == o.div_rst && ratio == o.ratio &&
           locked == o.locked && lol == o.lol && cal_fail == o.cal_fail && ref_lost == o.ref_lost &&
           ready == o.ready && bias_fast == o.bias_fast && trim_i == o.trim_i && trim_q == o.trim_q;
}

Harness::Harness(int ratio)
    : context_(new VerilatedContext), top_(new Vlabon_ctrl(context_.get())), div_value_(labon::div_register_value(ratio))
{
    labon::rest_inputs(*top_);
    top_->reg_addr = watched_;
    top_->eval();
    trace_.push_back(take(0.0));
}

Harness::~Harness() { top_->final(); }

void Harness::write(double at, int address, int data)
{
    writes_.push_back({at, address, data});
    std::stable_sort(writes_.begin(), writes_.end(), [](const Write& x, const Write& y) { return x.at < y.at; });
}

void Harness::pulse_reset(double from, double to)
{
    reset_from_ = from;
    reset_to_ = to;
}

bool Harness::reset_forced(double t) const
{
    return t + same_time >= reset_from_ && t + same_time < reset_to_;
}

double Harness::duty(bool quadrature, double t) const
{
    int code = quadrature ? top_->trim_q : top_->trim_i;
    double base = quadrature ? duty_q(t) : duty_i(t);
    return base + (code - 32) * trim_step;
}

void Harness::drive(double t, const labon::ControlInputs& in)
{
    last_drive_ = t;
    bool rst_n = in.rst_n && !reset_forced(t);
    if (rst_n && !rst_n_)
        edges_since_reset_ = 0;
    rst_n_ = rst_n;

    if (in.fb && !last_fb_)
        feedback_.push_back(t);
    last_fb_ = in.fb;

    if (in.clk_ref != last_clock_) {
        pending_.push_back({t + skew_, in.clk_ref});
        last_clock_ = in.clk_ref;
    }

    top_->rst_n = rst_n;
    top_->fb = in.fb;
    top_->win_up = in.win_up;
    top_->win_dn = in.win_dn;
    top_->dhi_i = duty(false, t) > 50.0;
    top_->dhi_q = duty(true, t) > 50.0;
    top_->eval();

    while (!pending_.empty() && pending_.front().at <= t + same_time) {
        Edge edge = pending_.front();
        pending_.erase(pending_.begin());
        clock(edge.at, edge.level);
    }
    record(t);
}

void Harness::clock(double t, bool level)
{
    if (!level) {
        top_->clk_ref = 0;
        top_->eval();
        falling_.push_back(t);
        return;
    }

    if (rst_n_)
        ++edges_since_reset_;
    int bus_address = top_->reg_addr;
    if (rst_n_ && edges_since_reset_ == div_write_edge) {
        top_->reg_we = 1;
        top_->reg_addr = bus_address = DIV;
        top_->reg_wdata = div_value_;
    } else if (!writes_.empty() && writes_.front().at <= t + same_time) {
        top_->reg_we = 1;
        top_->reg_addr = bus_address = writes_.front().address;
        top_->reg_wdata = writes_.front().data;
        writes_.erase(writes_.begin());
    }
    top_->clk_ref = 1;
    top_->eval();
    rising_.push_back(t);

    top_->reg_we = 0;
    top_->reg_addr = watched_;
    top_->eval();

    int value = top_->reg_rdata;
    if (readbacks_.empty() || readbacks_.back().value != value || readbacks_.back().address != bus_address)
        readbacks_.push_back({t, rising_.size() - 1, bus_address, value});
}

Snapshot Harness::take(double t) const
{
    Snapshot s;
    s.time = t;
    s.band = top_->band;
    s.icp = top_->icp;
    s.hold = top_->hold;
    s.div_rst = top_->div_rst;
    s.ratio = 4 * (3 + top_->m4) + top_->a;
    s.locked = top_->locked;
    s.lol = top_->lol;
    s.cal_fail = top_->cal_fail;
    s.ref_lost = top_->ref_lost;
    s.ready = top_->ready;
    s.bias_fast = top_->bias_fast;
    s.trim_i = top_->trim_i;
    s.trim_q = top_->trim_q;
    return s;
}

void Harness::record(double t)
{
    Snapshot s = take(t);
    if (!s.same_as(trace_.back()))
        trace_.push_back(s);
}

labon::ControlOutputs Harness::outputs() const
{
    labon::ControlOutputs out;
    out.band = top_->band;
    out.icp = top_->icp;
    out.hold = top_->hold;
    out.hsel = top_->hsel;
    out.div_rst = top_->div_rst;
    out.ratio = 4 * (3 + top_->m4) + top_->a;
    out.locked = top_->locked;
    out.cal_fail = top_->cal_fail;
    return out;
}

double Harness::next_change() const
{
    double t = labon::Controller::next_change();
    if (!pending_.empty())
        t = std::min(t, pending_.front().at);
    for (double edge : {reset_from_, reset_to_})
        if (edge >= 0.0 && edge > last_drive_ + same_time)
            t = std::min(t, edge);
    return t;
}

}  // namespace bench
