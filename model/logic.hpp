#pragma once

#include <memory>

#include "loop_sim.hpp"

namespace herzlock {

// The Verilated herzlock_ctrl, read and driven through its ports.
struct LogicStatus {
    bool cal_done, cal_fail, restarted, locked, lol, busy;
    int code;
};

// The output ports beside the controls.
struct LogicFlags {
    bool cal_done, cal_fail, locked, lol;
};

// Nets inside herzlock_ctrl that the logic bench watches (public through herzlock_ctrl.vlt).
struct LogicProbe {
    bool search_start;  // the sequencer starts the band search
    bool count_start;   // a window is asked of freq_count
    bool window;        // freq_count's window, clk domain
    bool count_done;    // count and timeout valid
    bool timeout;
    bool lock_watch;    // lock_detect owns the counter
    bool check_start;   // the sequencer asks for the check window
    bool checking;      // band_search's check window under way
    bool checked;       // the check's verdict valid
    bool check_ok;
    unsigned count;     // M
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
    void set_amp_hi(bool level);    // the peak detector, taken at the next clk edge

    // A register write on the next rising clk edge. The read port shows that register for the
    // cycle after it, so status() is stale for that one cycle.
    void write_register(int addr, unsigned data);

    Controls controls() const;
    LogicStatus status() const;     // STATUS register (address 8), held on the read port
    LogicFlags flags() const;
    LogicProbe probe() const;

private:
    struct Design;
    std::unique_ptr<Design> design_;
    bool write_pending_ = false;
    int write_addr_ = 0;
    unsigned write_data_ = 0;
};

}  // namespace herzlock
