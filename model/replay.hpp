#pragma once

#include <vector>

#include "measure.hpp"
#include "params.hpp"

namespace herzlock {

// A transistor run's start. hold is high from t = 0 (pump node tied to vmid through r_hold, C1
// at its preset, C2 and C3 at vmid) and released at t_release. The oscillator runs at `code`,
// placed so that its first fb edge after the release falls at fb0, and the reference edges are
// at ref0 + k / f_ref.
struct ReplayInput {
    int code = 0;
    double c1_v = 0;
    double t_release = 0;
    double fb0 = 0;
    double ref0 = 0;
    int cycles = 0;
    double gain_scale = 1.0;
    double f_scale = 1.0;    // the oscillator at f(code, vtune) times this, as the run's level runs
};

struct ReplayResult {
    std::vector<PairedError> errors;  // the first `cycles` edges from the release
    Settle settle;                    // times from t = 0
    double settle_after_release = 0;  // s
};

// Runs until `cycles` reference cycles are recorded and lock is judged with 60 cycles past it
// (at most 50 us after the release). Throws InputError on inputs that cannot be met.
ReplayResult run_replay(const ModelParams& p, const ReplayInput& in);

}  // namespace herzlock
