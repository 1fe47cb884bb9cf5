#include "lock_point.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

#include "oscillator.hpp"
#include "pump.hpp"

namespace herzlock {

int nearest_code(const ModelParams& p) {
    const Oscillator osc(p);
    const double target = p.n_div * p.f_ref;
    int best = 0;
    double best_err = 1e300;
    for (int code = 0; code < 64; ++code) {
        const double err = std::abs(osc.frequency(code, p.vmid) - target);
        if (err < best_err) {
            best_err = err;
            best = code;
        }
    }
    return best;
}

LockPoint lock_point(const ModelParams& p, int code, int icp, double gain_scale) {
    const Oscillator osc(p);
    const ChargePump pump(p, gain_scale);
    LockPoint lock;
    lock.code = code;
    lock.icp = icp;
    if (!osc.tune_for(code, p.n_div * p.f_ref, lock.vtune))
        throw std::runtime_error("lock point: " + std::to_string(p.n_div * p.f_ref / 1e9) +
                                 " GHz lies outside the tuning window of code " + std::to_string(code));
    lock.kvco = osc.gain(code, lock.vtune);
    lock.icp_a = pump.mean(lock.vtune, icp);
    return lock;
}

LoopParams linear_params(const ModelParams& p, const LockPoint& lock) {
    LoopParams q;
    q.icp = lock.icp_a;
    q.kvco = lock.kvco;
    q.n = p.n_div;
    q.r1 = p.r1;
    q.c1 = p.c1;
    q.c2 = p.c2;
    q.r3 = p.r3;
    q.c3 = p.c3;
    q.fref = p.f_ref;
    return q;
}

}  // namespace herzlock
