// Verilated weylock_logic

#include "logic.hpp"

#include "Vweylock_logic.h"
#include "verilated.h"
#include "verilated_vcd_c.h"

#include <cmath>

namespace weylock::model {

namespace {

std::uint64_t picoseconds(double time) { return static_cast<std::uint64_t>(std::llround(time * 1e12)); }

class VerilatedLogic : public Logic {
public:
    // Clock out of reset first, so that the loop's first low rst_n is an edge on the internal
    // reset too. Verilator applies an asynchronous reset only on an edge, and a gated clock
    // gives no edge in reset.
    VerilatedLogic() : context_(new VerilatedContext) {
        context_->traceEverOn(true);
        top_.reset(new Vweylock_logic(context_.get()));
        top_->rst_n = 1;
        for (int edge = 0; edge < 6; ++edge) {
            top_->ref_clk = edge % 2;
            top_->eval();
        }
        top_->ref_clk = 0;
        top_->eval();
    }

    ~VerilatedLogic() override {
        close_trace();
        top_->final();
    }

    // Dump the state that the last instant settled on before taking a later one, because
    // Verilator drops a second dump at the same time
    void eval(const LogicInputs& inputs, double time) override {
        if (trace_) {
            std::uint64_t now = picoseconds(time);
            if (now > instant_) {
                trace_->dump(instant_);
                instant_ = now;
            }
        }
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

    void open_trace(const std::string& path, double time) override {
        close_trace();
        trace_ = std::make_unique<VerilatedVcdC>();
        top_->trace(trace_.get(), 99);
        trace_->open(path.c_str());
        if (!trace_->isOpen())
            throw ModelError("cannot write " + path);
        instant_ = picoseconds(time);
    }

    void close_trace() override {
        if (!trace_)
            return;
        trace_->dump(instant_);
        trace_->close();
        trace_.reset();
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vweylock_logic> top_;
    std::unique_ptr<VerilatedVcdC> trace_;
    std::uint64_t instant_ = 0;
};

}  // namespace

std::unique_ptr<Logic> Logic::make() { return std::make_unique<VerilatedLogic>(); }

}  // namespace weylock::model
