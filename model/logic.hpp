// logic.hpp: the model's view of the logic `pll_ctrl` (rtl/pll_ctrl.sv), Verilated in logic_vl.cpp.
#pragma once

#include <memory>

#include "pll_model.hpp"

namespace pll {

// The logic's inputs (the ports of the interfaces, "Logic top").
struct LogicIn {
    bool clk_ref = false, rst_n = true, pclk = false, wide = false, bias_ok = false, wr = false;
    int addr = 0, wdata = 0;
    bool fb = false;  // the divider's output, the fractional modulator's clock (held low: integer mode)
};

// The logic's fractional-mode outputs (architecture, Fractional-N and spread-spectrum mode):
// phsel's steps in the present fb cycle and the mode. In integer mode step is 0 and frac_en low.
struct FracPins {
    int step = 0;          // step[2:0]
    bool frac_en = false;
};

class Logic {
public:
    virtual ~Logic() = default;
    // Applies the inputs, evaluates (clock edges are the changes of clk_ref, pclk, fb and rst_n since
    // the previous call) and returns the outputs.
    virtual Pins eval(const LogicIn& in) = 0;
    // The fractional-mode outputs as the last eval left them (fb's edges are its changes too).
    virtual FracPins frac_pins() const = 0;
};

// The Verilated pll_ctrl.
std::unique_ptr<Logic> make_logic();

}  // namespace pll
