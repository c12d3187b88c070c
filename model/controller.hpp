// The loop's view of labon_ctrl: inputs it drives, outputs it obeys
#pragma once

#include <limits>

namespace labon {

struct ControlInputs {
    bool rst_n = false;
    bool clk_ref = false;
    bool fb = false;
    bool win_up = false;
    bool win_dn = false;
};

struct ControlOutputs {
    int band = 0;
    int icp = 0;
    bool hold = false;
    int hsel = 4;  // tie level in ladder steps above vlo (0 vlo, 4 vmid, 8 vhi)
    bool div_rst = false;
    int ratio = 14;  // 4 M + A from m4 and a
    bool locked = false;
    bool cal_fail = false;
};

class Controller {
public:
    virtual ~Controller() = default;

    // New inputs at time t; outputs follow at once
    virtual void drive(double t, const ControlInputs& inputs) = 0;
    virtual ControlOutputs outputs() const = 0;

    // Next time the controller changes by itself, without an input edge
    virtual double next_change() const { return std::numeric_limits<double>::infinity(); }
};

// Band, code and N preset, hold off, the divider released at a set time: the transistor
// loop bench's start
class PresetController : public Controller {
public:
    PresetController(int band, int code, int ratio, double release)
        : release_(release)
    {
        outputs_.band = band;
        outputs_.icp = code;
        outputs_.ratio = ratio;
        outputs_.hold = false;
        outputs_.div_rst = true;
    }

    void drive(double t, const ControlInputs&) override
    {
        if (t >= release_)
            outputs_.div_rst = false;
    }

    ControlOutputs outputs() const override { return outputs_; }

    double next_change() const override
    {
        return outputs_.div_rst ? release_ : std::numeric_limits<double>::infinity();
    }

private:
    double release_;
    ControlOutputs outputs_;
};

}  // namespace labon
