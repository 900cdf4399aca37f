// logic_vl.cpp: the Verilated pll_ctrl behind the model's Logic interface (logic.hpp).
#include <memory>

#include "Vpll_ctrl.h"
#include "logic.hpp"
#include "verilated.h"

namespace pll {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : ctx_(new VerilatedContext), top_(new Vpll_ctrl(ctx_.get(), "pll_ctrl")) {}
    ~VerilatedLogic() override { top_->final(); }

    Pins eval(const LogicIn& in) override {
        top_->clk_ref = in.clk_ref;
        top_->rst_n = in.rst_n;
        top_->pclk = in.pclk;
        top_->fb = in.fb;
        top_->wide = in.wide;
        top_->bias_ok = in.bias_ok;
        top_->wr = in.wr;
        top_->addr = in.addr & 0xf;
        top_->wdata = in.wdata & 0xff;
        top_->eval();
        Pins p;
        p.band = top_->band;
        p.code = top_->code;
        p.pre = top_->pre;
        p.p = top_->p;
        p.s = top_->s;
        p.en_pump = top_->en_pump;
        p.bfast = top_->bfast;
        p.rstb_div = top_->rstb_div;
        p.lock = top_->lock;
        p.lol = top_->lol;
        p.cal_fail = top_->cal_fail;
        p.ref_lost = top_->ref_lost;
        p.rdata = top_->rdata;
        return p;
    }

    FracPins frac_pins() const override {
        FracPins f;
        f.step = top_->step;
        f.frac_en = top_->frac_en;
        return f;
    }

private:
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vpll_ctrl> top_;
};

}  // namespace

std::unique_ptr<Logic> make_logic() { return std::make_unique<VerilatedLogic>(); }

}  // namespace pll
