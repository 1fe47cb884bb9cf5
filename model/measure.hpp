#pragma once

#include <vector>

namespace herzlock {

// 20-cycle frequency error of the feedback, at the end of each window:
//   e_i = (cycles / (t_i - t_(i - cycles)) / f_target - 1) 1e6 ppm                   (1)
struct WindowErrors {
    std::vector<double> t_end;
    std::vector<double> ppm;
};
WindowErrors window_errors(const std::vector<double>& fb_edges, double f_target, int cycles = 20,
                           double t_from = -1e300);

// The end of the last window outside the bound: after it every later window stays within.
// When none is outside, the end of the first window. `held` says that the record goes on
// for at least `tail` seconds past that time, so that the judgement covers that tail.
struct Settle {
    double t = 0;
    bool held = false;
    double worst_tail_ppm = 0;  // worst |e| over the windows that end after t
};
Settle settle(const WindowErrors& w, double bound_ppm, double tail);

// Phase error of each feedback edge against its own reference edge (fb minus ref, s): the first
// is paired with its nearest reference edge and each later one with the edge as many periods
// on, so that a slipped cycle shows as a whole period.
struct PairedError {
    double t_ref;
    double error;
};
std::vector<PairedError> paired_errors(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges);

}  // namespace herzlock
