#include "step_bandwidth.hpp"

#include <cmath>
#include <complex>
#include <stdexcept>

#include "loop_sim.hpp"

namespace herzlock {

namespace {

constexpr double kPi = 3.14159265358979323846;

void run_until(LoopSim& sim, double t) {
    while (sim.time() < t) sim.next();
}

std::vector<double> edges_after(const std::vector<double>& edges, double t, std::size_t count) {
    std::vector<double> out;
    for (double e : edges)
        if (e >= t && out.size() < count) out.push_back(e);
    return out;
}

}  // namespace

StepResponse step_response(const ModelParams& p, const LockPoint& lock, double gain_scale, double shift, int cycles) {
    if (!(std::abs(shift) > 0) || cycles < 100) throw std::invalid_argument("step response: shift != 0 and 100 or more cycles");
    const double period = 1.0 / p.f_ref;

    // ---- LOOP IN LOCK
    LoopOptions options;
    options.gain_scale = gain_scale;
    LoopSim sim(p, options);
    sim.set_controls(Controls{true, false, lock.code, lock.icp});
    sim.set_capacitors(lock.vtune, lock.vtune, lock.vtune);
    const double first_ref = 2 * period;
    const double crossing = first_ref - p.div_delay - p.pfd_skew;  // fb where the detector balances
    sim.set_phase(-crossing * p.n_div * p.f_ref);
    run_until(sim, first_ref + 2000 * period);

    // ---- TWO COPIES, ONE STEPPED
    const double t_step = sim.time() + 0.5 * period;
    LoopSim stepped = sim;
    stepped.set_reference_step(t_step, shift);
    const double t_end = t_step + (cycles + 2) * period;
    run_until(sim, t_end);
    run_until(stepped, t_end);

    const auto base = edges_after(sim.fb_edges(), t_step, static_cast<std::size_t>(cycles));
    const auto moved = edges_after(stepped.fb_edges(), t_step, static_cast<std::size_t>(cycles));
    if (base.size() != moved.size() || base.size() < static_cast<std::size_t>(cycles))
        throw std::runtime_error("step response: the loop lost its feedback edges");

    StepResponse r;
    for (std::size_t k = 0; k < base.size(); ++k) r.y.push_back((moved[k] - base[k]) / shift);  // eq. (1)

    // ---- SAMPLED-DATA CLOSED LOOP, eqs. (2) and (3)
    std::vector<double> h(r.y.size());
    for (std::size_t k = 0; k < r.y.size(); ++k) h[k] = r.y[k] - (k ? r.y[k - 1] : 0.0);
    auto gain_db = [&](double f) {
        std::complex<double> sum = 0;
        const std::complex<double> rot = std::polar(1.0, -2 * kPi * f * period);
        std::complex<double> w = 1;
        for (double hk : h) {
            sum += hk * w;
            w *= rot;
        }
        return 20 * std::log10(std::abs(sum));
    };
    const double minus3 = 20 * std::log10(1 / std::sqrt(2.0));
    const int per_decade = 400;
    const double f_min = 1e4, f_max = 0.4 * p.f_ref;
    const int n = static_cast<int>(std::ceil(std::log10(f_max / f_min) * per_decade));
    double prev_f = 0, prev_db = 0;
    r.bandwidth_hz = NAN;
    r.peaking_db = -1e300;
    for (int i = 0; i <= n; ++i) {
        const double f = f_min * std::pow(10.0, static_cast<double>(i) / per_decade);
        const double db = gain_db(f);
        r.peaking_db = std::max(r.peaking_db, db);
        if (i > 0 && std::isnan(r.bandwidth_hz) && prev_db >= minus3 && db < minus3) {
            const double x = (prev_db - minus3) / (prev_db - db);
            r.bandwidth_hz = std::pow(10.0, std::log10(prev_f) + x * (std::log10(f) - std::log10(prev_f)));
        }
        prev_f = f;
        prev_db = db;
    }
    if (std::isnan(r.bandwidth_hz)) throw std::runtime_error("step response: no -3 dB point below 0.4 f_ref");
    return r;
}

}  // namespace herzlock
