#include "replay.hpp"

#include <cmath>
#include <stdexcept>

#include "loop_sim.hpp"

namespace herzlock {

namespace {

constexpr double kBoundPpm = 20.0;
constexpr int kWindowCycles = 20;
constexpr int kTailCycles = 60;
constexpr double kLongest = 50e-6;  // s after the release

LoopSim start(const ModelParams& p, const ReplayInput& in, double phase0) {
    LoopOptions options;
    options.gain_scale = in.gain_scale;
    LoopSim sim(p, options);
    sim.set_controls(Controls{true, true, in.code, p.cp_code});
    sim.set_capacitors(in.c1_v, p.vmid, p.vmid);
    sim.set_frequency_scale(in.f_scale);
    sim.set_reference(in.ref0);
    sim.set_phase(phase0);
    sim.schedule_controls(in.t_release, Controls{true, false, in.code, p.cp_code});
    return sim;
}

// The first fb edge at or after the release.
double first_fb(LoopSim& sim, double t_release) {
    for (;;) {
        const Event e = sim.next();
        if (e.kind == EventKind::fb && e.t >= t_release) return e.t;
    }
}

}  // namespace

ReplayResult run_replay(const ModelParams& p, const ReplayInput& in) {
    if (in.code < 0 || in.code > 63) throw InputError("replay: --code must be 0 to 63");
    if (!(in.t_release >= 0)) throw InputError("replay: --t-release must be >= 0");
    if (in.cycles < 1) throw InputError("replay: --cycles must be >= 1");
    if (!(in.f_scale > 0.99 && in.f_scale < 1.01)) throw InputError("replay: --f-scale must lie within 1 % of 1");
    const double f0 = in.f_scale * Oscillator(p).frequency(in.code, p.vmid);
    const double fb_period = p.n_div / f0;
    if (!(in.fb0 >= in.t_release && in.fb0 < in.t_release + 1.05 * fb_period))
        throw InputError("replay: --fb0 must be the first fb edge after the release, within one fb period of it");
    if (in.fb0 - p.div_delay < 0) throw InputError("replay: --fb0 comes before the divider's delay from t = 0");

    // ---- PLACE THE FIRST FB EDGE
    // secant on the start phase
    const double crossing = in.fb0 - p.div_delay;
    double phase0 = -crossing * f0;
    double err = 0;
    for (int it = 0; it < 20; ++it) {
        LoopSim trial = start(p, in, phase0);
        err = first_fb(trial, in.t_release) - in.fb0;
        if (std::abs(err) < 1e-16) break;
        phase0 += err * trial.frequency();
    }
    if (std::abs(err) >= 1e-15) throw std::runtime_error("replay: the first fb edge could not be placed at --fb0");

    // ---- RUN AND JUDGE
    LoopSim sim = start(p, in, phase0);
    const double period = 1.0 / p.f_ref;
    double t_stop = in.t_release + (std::max(in.cycles, kTailCycles + kWindowCycles) + 2) * period;
    ReplayResult r;
    for (;;) {
        while (sim.time() < t_stop) sim.next();
        const WindowErrors w = window_errors(sim.fb_edges(), p.f_ref, kWindowCycles, in.t_release);
        r.settle = settle(w, kBoundPpm, kTailCycles * period);
        if (r.settle.held || t_stop > in.t_release + kLongest) break;
        t_stop += 200 * period;
    }
    r.settle_after_release = r.settle.t - in.t_release;

    std::vector<double> fb_after;
    for (double t : sim.fb_edges())
        if (t >= in.t_release) fb_after.push_back(t);
    r.errors = paired_errors(sim.ref_edges(), fb_after);
    if (r.errors.size() < static_cast<std::size_t>(in.cycles))
        throw std::runtime_error("replay: fewer reference cycles recorded than --cycles");
    r.errors.resize(static_cast<std::size_t>(in.cycles));
    return r;
}

}  // namespace herzlock
