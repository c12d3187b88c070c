// labon_ctrl's DIV value for a divide ratio, and its inputs at rest before reset is released
#pragma once

#include "parameters.hpp"

#include <string>

namespace labon {

// N = 4 (3 + m4) + a
inline int div_register_value(int ratio)
{
    int m = ratio / 4 - 3;
    int a = ratio % 4;
    if (m < 0 || m > 1 || ratio > 16)
        throw ModelError("labon_ctrl cannot divide by " + std::to_string(ratio));
    return (m << 2) | a;
}

template <class Top>
void rest_inputs(Top& top)
{
    top.rst_n = 0;
    top.clk_ref = 0;
    top.fb = 0;
    top.win_up = 0;
    top.win_dn = 0;
    top.dhi_i = 0;
    top.dhi_q = 0;
    top.reg_we = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
}

}  // namespace labon
