#pragma once

#include <memory>

#include "loop_sim.hpp"

namespace herzlock {

// The Verilated herzlock_ctrl, read and driven through its ports.
struct LogicStatus {
    bool cal_done, cal_fail, restarted, locked, lol, busy;
    int code;
};

class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void set_reset(bool asserted);
    void set_clk(bool level);       // evaluates the design
    void set_cnt_clk(bool level);   // evaluates the design

    Controls controls() const;
    LogicStatus status() const;     // STATUS register (address 8), held on the read port

private:
    struct Design;
    std::unique_ptr<Design> design_;
};

}  // namespace herzlock
