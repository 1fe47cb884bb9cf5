#pragma once

#include "logic.hpp"
#include "measure.hpp"
#include "params.hpp"

namespace herzlock {

struct SearchOptions {
    double until_s = 400e-6;         // two searches of timed-out windows end by 240 us
    double gain_scale = 1.0;
    int cnt_dead_from_code = 64;
    double reset_release_s = 20e-9;
};

struct SearchResult {
    LogicStatus status{};
    Controls controls;
    int search_tail = -1;       // tail code at the search's first start, two over the coarse trim's
    bool lock = false;          // the logic's locked, and the frequency held within 20 ppm
    double lock_time_s = 0;     // reset to lock (the limit when there is none)
    double worst_hold_ppm = 0;  // worst 20-cycle error after lock_time_s, or over the last 60 cycles
    double t_end = 0;
    double vtune_end = 0;
};

// From reset through the Verilated sequencer's search to lock. The lock time is the end of the last
// 20-cycle window of the feedback outside 20 ppm, judged once the logic reports lock and the
// run has gone on 60 reference cycles past it.
SearchResult run_search(const ModelParams& p, const SearchOptions& options);

}  // namespace herzlock
