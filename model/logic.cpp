#include "logic.hpp"

#include <stdexcept>

#include "Vherzlock_ctrl.h"
#include "Vherzlock_ctrl___024root.h"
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
    t.amp_hi = 0;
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
    auto& t = design_->top;
    const bool write = level && !t.clk && write_pending_;
    if (write) {
        t.reg_we = 1;
        t.reg_addr = static_cast<CData>(write_addr_);
        t.reg_wdata = static_cast<SData>(write_data_);
        t.eval();
    }
    t.clk = level;
    t.eval();
    if (write) {
        write_pending_ = false;
        t.reg_we = 0;
        t.reg_addr = kStatusAddr;
        t.eval();
    }
}

void Logic::write_register(int addr, unsigned data) {
    if (addr < 0 || addr > 15 || data > 0xffff) throw std::invalid_argument("logic: register write out of range");
    write_pending_ = true;
    write_addr_ = addr;
    write_data_ = data;
}

void Logic::set_cnt_clk(bool level) {
    design_->top.cnt_clk = level;
    design_->top.eval();
}

void Logic::set_amp_hi(bool level) { design_->top.amp_hi = level; }

Controls Logic::controls() const {
    const auto& t = design_->top;
    Controls c;
    c.bias_en = t.bias_en;
    c.amp_en = t.amp_en;
    c.hold = t.hold;
    c.band = t.band;
    c.icp = t.icp;
    c.tail = t.tail;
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

LogicFlags Logic::flags() const {
    const auto& t = design_->top;
    return {t.cal_done != 0, t.cal_fail != 0, t.locked != 0, t.lol != 0};
}

LogicProbe Logic::probe() const {
    const auto* r = design_->top.rootp;
    LogicProbe p;
    p.search_start = r->herzlock_ctrl__DOT__search_start;
    p.count_start = r->herzlock_ctrl__DOT__fc_start;
    p.window = r->herzlock_ctrl__DOT__u_count__DOT__win;
    p.count_done = r->herzlock_ctrl__DOT__fc_done;
    p.timeout = r->herzlock_ctrl__DOT__fc_timeout;
    p.lock_watch = r->herzlock_ctrl__DOT__l_active;
    p.count = r->herzlock_ctrl__DOT__fc_m;
    p.check_start = r->herzlock_ctrl__DOT__check_start;
    p.checking = r->herzlock_ctrl__DOT__u_search__DOT__checking;
    p.checked = r->herzlock_ctrl__DOT__s_checked;
    p.check_ok = r->herzlock_ctrl__DOT__s_check_ok;
    return p;
}

}  // namespace herzlock
