// logic.hpp: the model's view of the logic `pll_ctrl` (rtl/pll_ctrl.sv), Verilated in logic_vl.cpp.
#pragma once

#include <memory>

#include "pll_model.hpp"

namespace pll {

// The logic's inputs (the ports of the interfaces, "Logic top").
struct LogicIn {
    bool clk_ref = false, rst_n = true, pclk = false, wide = false, bias_ok = false, wr = false;
    int addr = 0, wdata = 0;
};

class Logic {
public:
    virtual ~Logic() = default;
    // Applies the inputs, evaluates (clock edges are the changes of clk_ref, pclk and rst_n since
    // the previous call) and returns the outputs.
    virtual Pins eval(const LogicIn& in) = 0;
};

// The Verilated pll_ctrl.
std::unique_ptr<Logic> make_logic();

}  // namespace pll
