#pragma once

#include <vector>

#include "lock_point.hpp"
#include "params.hpp"

namespace herzlock {

// Closed-loop response of the event model to a small reference phase step in lock.
//
//   y_k = (t_fb,k(step) - t_fb,k(no step)) / shift        the step response, edge by edge  (1)
//   h_k = y_k - y_(k-1)                                   its impulse response              (2)
//   H(f) = sum_k h_k exp(-j 2 pi f k / f_ref)             the sampled-data closed loop      (3)
// Both runs start from one copy of the loop in lock, so the difference holds the step alone.
struct StepResponse {
    std::vector<double> y;       // eq. (1), one a reference cycle
    double bandwidth_hz = 0;     // |H| falls through -3 dB
    double peaking_db = 0;       // max of 20 log10 |H|
};

StepResponse step_response(const ModelParams& p, const LockPoint& lock, double gain_scale,
                           double shift = 5e-12, int cycles = 2500);

}  // namespace herzlock
