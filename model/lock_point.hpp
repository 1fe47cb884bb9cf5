#pragma once

#include "loop_linear.hpp"
#include "params.hpp"

namespace herzlock {

// Where the loop sits in lock at a code: f(code, vtune) = n_div f_ref.
struct LockPoint {
    int code = 0;
    int icp = 0;
    double vtune = 0;      // V
    double kvco = 0;       // Hz/V, slope of f over a 25 mV step at vtune
    double icp_a = 0;      // A, mean of Iup and Idn at vtune (code and gain scale applied)
};

// Code of least |f(code, vmid) - n_div f_ref|, the lower code on a tie.
int nearest_code(const ModelParams& p);

// Throws std::runtime_error when the target lies outside the code's tuning window.
LockPoint lock_point(const ModelParams& p, int code, int icp, double gain_scale);

// The linear loop of loop_linear.hpp at that point: Icp, Kvco, N and the fitted filter.
LoopParams linear_params(const ModelParams& p, const LockPoint& lock);

}  // namespace herzlock
