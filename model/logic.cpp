#include "logic.hpp"

#include "Vherzlock_ctrl.h"
#include "verilated.h"

namespace herzlock {

namespace {
constexpr int kStatusAddr = 8;
}

struct Logic::Design {
    VerilatedContext context;
    Vherzlock_ctrl top{&context};
};

Logic::Logic() : design_(std::make_unique<Design>()) {
    auto& t = design_->top;
    t.clk = 0;
    t.cnt_clk = 0;
    t.rst_n = 1;
    t.reg_we = 0;
    t.reg_addr = kStatusAddr;
    t.reg_wdata = 0;
    t.eval();
}

Logic::~Logic() { design_->top.final(); }

void Logic::set_reset(bool asserted) {
    design_->top.rst_n = asserted ? 0 : 1;
    design_->top.eval();
}

void Logic::set_clk(bool level) {
    design_->top.clk = level;
    design_->top.eval();
}

void Logic::set_cnt_clk(bool level) {
    design_->top.cnt_clk = level;
    design_->top.eval();
}

Controls Logic::controls() const {
    const auto& t = design_->top;
    Controls c;
    c.bias_en = t.bias_en;
    c.hold = t.hold;
    c.band = t.band;
    c.icp = t.icp;
    return c;
}

LogicStatus Logic::status() const {
    const unsigned r = design_->top.reg_rdata;
    LogicStatus s;
    s.cal_done = r & 1;
    s.cal_fail = r >> 1 & 1;
    s.restarted = r >> 2 & 1;
    s.locked = r >> 3 & 1;
    s.lol = r >> 4 & 1;
    s.busy = r >> 5 & 1;
    s.code = static_cast<int>(r >> 8 & 0x3f);
    return s;
}

}  // namespace herzlock
