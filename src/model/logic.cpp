// Verilated weylock_logic

#include "logic.hpp"

#include "Vweylock_logic.h"
#include "verilated.h"

namespace weylock::model {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(new VerilatedContext), top_(new Vweylock_logic(context_.get())) {}
    ~VerilatedLogic() override { top_->final(); }

    void eval(const LogicInputs& inputs) override {
        top_->ref_clk = inputs.ref_clk;
        top_->rst_n = inputs.rst_n;
        top_->fdiv = inputs.fdiv;
        top_->mon_clk = inputs.mon_clk;
        top_->mon_q = inputs.mon_q;
        top_->reg_we = inputs.reg_we;
        top_->reg_addr = inputs.reg_addr & 0xf;
        top_->reg_wdata = inputs.reg_wdata & 0xff;
        top_->eval();
    }

    Controls outputs() const override {
        Controls controls;
        controls.vco_en = top_->vco_en;
        controls.hold = top_->hold;
        controls.sel = top_->sel;
        controls.pfd_en = top_->pfd_en;
        controls.band = top_->band;
        controls.m = top_->m;
        controls.mon_en = top_->mon_en;
        controls.mon_cal = top_->mon_cal;
        controls.mon_code = top_->mon_code;
        controls.locked = top_->locked;
        controls.reg_rdata = top_->reg_rdata;
        return controls;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vweylock_logic> top_;
};

}  // namespace

std::unique_ptr<Logic> Logic::make() { return std::make_unique<VerilatedLogic>(); }

}  // namespace weylock::model
