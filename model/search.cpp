#include "search.hpp"

#include <algorithm>
#include <cmath>

#include "loop_sim.hpp"

namespace herzlock {

namespace {
constexpr double kBoundPpm = 20.0;
constexpr int kWindowCycles = 20;
constexpr int kTailCycles = 60;
constexpr int kJudgeEvery = 64;    // clk cycles between lock judgements
}

SearchResult run_search(const ModelParams& p, const SearchOptions& options) {
    LoopOptions loop_options;
    loop_options.gain_scale = options.gain_scale;
    loop_options.cnt_dead_from_code = options.cnt_dead_from_code;
    loop_options.logic_clock = true;
    LoopSim sim(p, loop_options);
    sim.set_reference(0.5 / p.f_ref);

    Logic logic;
    logic.set_reset(true);
    sim.set_controls(logic.controls());
    bool in_reset = true;
    long clk_cycles = 0;
    double t_cal_done = -1;

    SearchResult r;
    for (;;) {
        const Event e = sim.next();
        switch (e.kind) {
            case EventKind::clk_rise:
                logic.set_amp_hi(sim.amp_hi());
                logic.set_clk(true);
                sim.set_controls(logic.controls());
                ++clk_cycles;
                break;
            case EventKind::clk_fall:
                logic.set_clk(false);
                if (in_reset && sim.time() >= options.reset_release_s) {
                    logic.set_reset(false);
                    in_reset = false;
                }
                break;
            case EventKind::cnt_rise:
                logic.set_cnt_clk(true);
                break;
            case EventKind::cnt_fall:
                logic.set_cnt_clk(false);
                break;
            default:
                continue;
        }
        if (e.kind != EventKind::clk_rise) continue;

        // ---- JUDGEMENT
        r.status = logic.status();
        r.controls = sim.controls();
        if (r.search_tail < 0 && logic.probe().search_start) r.search_tail = r.controls.tail;
        r.t_end = sim.time();
        if (r.status.cal_done && t_cal_done < 0) t_cal_done = sim.time();
        if (r.status.cal_fail || sim.time() >= options.until_s) break;
        if (!r.status.locked || clk_cycles % kJudgeEvery != 0) continue;
        const WindowErrors w = window_errors(sim.fb_edges(), p.f_ref, kWindowCycles, t_cal_done);
        const Settle s = settle(w, kBoundPpm, kTailCycles / p.f_ref);
        if (s.held) {
            r.lock = true;
            r.lock_time_s = s.t;
            r.worst_hold_ppm = s.worst_tail_ppm;
            break;
        }
    }
    r.vtune_end = sim.voltages().tune;
    if (!r.lock) {
        r.lock_time_s = options.until_s;
        const double from = sim.time() - (kTailCycles + kWindowCycles + 1) / p.f_ref;
        const WindowErrors w = window_errors(sim.fb_edges(), p.f_ref, kWindowCycles, from);
        for (double e : w.ppm) r.worst_hold_ppm = std::max(r.worst_hold_ppm, std::abs(e));
    }
    return r;
}

}  // namespace herzlock
