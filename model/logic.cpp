#include "lock.hpp"

#include "ctrl_ports.hpp"

#include "Vlabon_ctrl.h"
#include "Vlabon_icp_table.h"
#include "verilated.h"

namespace labon {

namespace {

constexpr int div_address = 1;

// the reset synchroniser takes two edges, so the write waits for a fourth
constexpr int write_edge = 4;

// Drives the Verilated labon_ctrl. DIV is written a few clk_ref edges after rst_n is released,
// inside the start wait, so N changes without a restart.
class LogicController : public Controller {
public:
    explicit LogicController(int ratio) : top_(new Vlabon_ctrl(&context_)), div_value_(div_register_value(ratio))
    {
        rest_inputs(*top_);
        top_->eval();
    }

    ~LogicController() override { top_->final(); }

    void drive(double, const ControlInputs& in) override
    {
        bool rising = in.clk_ref && !top_->clk_ref;
        if (rising && in.rst_n)
            ++edges_;
        if (rising && edges_ == write_edge) {
            top_->reg_we = 1;
            top_->reg_addr = div_address;
            top_->reg_wdata = div_value_;
        }

        top_->rst_n = in.rst_n;
        top_->fb = in.fb;
        top_->win_up = in.win_up;
        top_->win_dn = in.win_dn;
        top_->clk_ref = in.clk_ref;
        top_->eval();

        if (top_->reg_we && rising) {
            top_->reg_we = 0;
            top_->eval();
        }
    }

    ControlOutputs outputs() const override
    {
        ControlOutputs out;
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

private:
    VerilatedContext context_;
    std::unique_ptr<Vlabon_ctrl> top_;
    int div_value_;
    int edges_ = 0;
};

}  // namespace

std::unique_ptr<Controller> make_logic(int ratio)
{
    return std::make_unique<LogicController>(ratio);
}

int logic_code(int band, int count)
{
    static VerilatedContext context;
    static Vlabon_icp_table table(&context);
    table.band = band;
    table.count = count < 0 ? 0 : count > 127 ? 127 : count;
    table.eval();
    return table.icp;
}

bool logic_built() { return true; }

}  // namespace labon
