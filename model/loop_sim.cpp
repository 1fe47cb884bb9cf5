#include "loop_sim.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace herzlock {

namespace {

// A mode that moves vtune by less than this has no effect on the phase worth a shorter step;
// a moving one is stepped at half its time constant, where Simpson's rule is exact to 1e-5.
constexpr double kSettledVolts = 10e-6;
constexpr double kModeFraction = 0.5;
constexpr double kSettledUnits = 1e-4;

FilterValues filter_values(const ModelParams& p) {
    return {p.r1, p.c1, p.c2, p.r3, p.c3, p.r_hold, p.vmid};
}

}  // namespace

LoopSim::LoopSim(const ModelParams& p, const LoopOptions& options)
    : params_(p),
      options_(options),
      oscillator_(p),
      pump_(p, options.gain_scale),
      filter_(filter_values(p)),
      t_ref_period_(1.0 / p.f_ref),
      ref_lag_(std::max(0.0, -p.pfd_skew)),
      fb_lag_(std::max(0.0, p.pfd_skew)) {
    if (!(options.max_substep > 0)) throw std::invalid_argument("loop: max_substep must be > 0");
    controls_.icp = p.cp_code;
    tail_from_ = tail_to_ = tail_target(controls_);
}

double LoopSim::tail_target(const Controls& c) const {
    if (!c.bias_en) return 0.0;
    return oscillator_.tail_units(c.tail < 0 ? params_.osc_tail_fit : c.tail);
}

// Eq. (8).
double LoopSim::tail_units_at(double t) const {
    if (params_.tail_tau_s <= 0) return tail_to_;
    if (t <= tail_t0_) return tail_from_;
    return tail_to_ + (tail_from_ - tail_to_) * std::exp(-(t - tail_t0_) / params_.tail_tau_s);
}

// Eq. (9).
double LoopSim::oscillator_frequency(int band, double vtune, double t) const {
    return f_scale_ * oscillator_.frequency(band, vtune, oscillator_.tail_code(tail_units_at(t)));
}

void LoopSim::set_capacitors(double v_c1, double v_c2, double v_c3) {
    filter_.set_capacitors(v_c1, v_c2, v_c3);
    v_dump_ = filter_.voltages(0.0, controls_.hold).pump;
}

void LoopSim::set_reference(double first_edge) {
    if (started_) throw std::logic_error("loop: reference set after the run started");
    ref_first_ = first_edge;
}

void LoopSim::set_reference_step(double from, double shift) {
    step_from_ = from;
    step_shift_ = shift;
}

void LoopSim::set_phase(double cycles) {
    const double n = params_.n_div;
    phase_ = cycles - n * std::floor(cycles / n);
}

double LoopSim::reference_time(long k) const {
    const double t = ref_first_ + static_cast<double>(k) * t_ref_period_;
    return t >= step_from_ ? t + step_shift_ : t;
}

void LoopSim::schedule(double t, EventKind kind, long token) {
    queue_.push(Event{std::max(t, t_), seq_++, kind, token});
}

void LoopSim::set_controls(const Controls& c) {
    const bool hold_changed = c.hold != controls_.hold;
    const double target = tail_target(c);
    if (target != tail_to_) {
        tail_from_ = tail_units_at(t_);
        tail_to_ = target;
        tail_t0_ = t_;
    }
    controls_ = c;
    if (hold_changed || c.hold) pfd_.set_hold(c.hold);
}

void LoopSim::schedule_controls(double t, const Controls& c) {
    pending_.push_back(c);
    schedule(t, EventKind::control, static_cast<long>(pending_.size() - 1));
}

void LoopSim::set_frequency_scale(double scale) {
    if (!(scale > 0)) throw std::invalid_argument("loop: frequency scale must be > 0");
    f_scale_ = scale;
}

double LoopSim::frequency() const {
    if (!controls_.bias_en) return 0.0;
    return oscillator_frequency(controls_.band, voltages().tune, t_);
}

double LoopSim::amplitude() const {
    if (!controls_.bias_en) return 0.0;
    return oscillator_.amplitude(oscillator_.tail_code(tail_units_at(t_)), frequency());
}

bool LoopSim::amp_hi() const { return controls_.amp_en && amplitude() >= params_.amp_trip_v; }

// Eq. (1).
double LoopSim::pump_current() const {
    if (controls_.hold || !controls_.bias_en) return 0.0;
    if (!pfd_.up() && !pfd_.dn()) return 0.0;
    const double v_out = filter_.voltages(i_, false).pump;
    return pump_.current(pfd_.up(), pfd_.dn(), v_out, controls_.icp);
}

Event LoopSim::next() {
    if (!started_) {
        started_ = true;
        const long k0 = static_cast<long>(std::ceil((t_ - ref_first_) * params_.f_ref - 1e-9));
        schedule(reference_time(k0), EventKind::ref, k0);
        if (options_.logic_clock) {
            const long c0 = 4 * static_cast<long>(std::ceil((t_ - ref_first_) * params_.f_ref / 4 - 1e-9));
            schedule(ref_first_ + c0 * t_ref_period_, EventKind::clk_rise, c0);
        }
    }
    for (;;) {
        const double t_next = queue_.top().t;
        if (advance_to(t_next)) continue;  // a tank crossing queued new events, so look again
        const Event e = queue_.top();
        queue_.pop();
        t_ = e.t;
        handle(e);
        return e;
    }
}

// Eqs. (1) and (2), up to t_end or the next fb crossing, whichever comes first.
bool LoopSim::advance_to(double t_end) {
    const bool hold = controls_.hold;
    const double n = params_.n_div;
    while (t_ < t_end) {
        i_ = pump_current();
        const double span = t_end - t_;
        if (!controls_.bias_en) {
            advance_dump(span, 0.5 * (filter_.voltages(i_, hold).pump + filter_.voltages_after(span, i_, hold).pump));
            filter_.advance(span, i_, hold);
            t_ = t_end;
            return false;
        }
        double longest = std::min(options_.max_substep, filter_.step_limit(i_, hold, kSettledVolts, kModeFraction));
        if (std::abs(tail_units_at(t_) - tail_to_) > kSettledUnits)
            longest = std::min(longest, kModeFraction * params_.tail_tau_s);
        const bool last = span <= longest;
        const double h = last ? span : longest;

        // ---- SIMPSON SUB-STEP OF (2)
        const int band = controls_.band;
        const FilterVoltages v0 = filter_.voltages(i_, hold);
        const FilterVoltages vm = filter_.voltages_after(0.5 * h, i_, hold);
        const FilterVoltages ve = filter_.voltages_after(h, i_, hold);
        const double f0 = oscillator_frequency(band, v0.tune, t_);
        const double fm = oscillator_frequency(band, vm.tune, t_ + 0.5 * h);
        const double fe = oscillator_frequency(band, ve.tune, t_ + h);
        const double v_pump_mean = (v0.pump + 4 * vm.pump + ve.pump) / 6;
        const double dphi = h / 6 * (f0 + 4 * fm + fe);
        const double to_go = n - phase_;

        if (dphi >= to_go) {
            // ---- CROSSING
            // f(s) = f0 + a s + b s^2, phi(s) = f0 s + a s^2 / 2 + b s^3 / 3
            const double a = (4 * fm - 3 * f0 - fe) / h;
            const double b = 2 * (f0 + fe - 2 * fm) / (h * h);
            double s = std::min(h, to_go / (dphi / h));
            for (int it = 0; it < 30; ++it) {
                const double g = s * (f0 + s * (a / 2 + s * b / 3)) - to_go;
                const double dg = f0 + s * (a + s * b);
                const double ds = g / dg;
                s = std::clamp(s - ds, 0.0, h);
                if (std::abs(ds) < 1e-20) break;
            }
            advance_dump(s, v_pump_mean);
            filter_.advance(s, i_, hold);
            t_ += s;
            phase_ = 0;
            crossing();
            return true;
        }
        advance_dump(h, v_pump_mean);
        filter_.advance(h, i_, hold);
        t_ = last ? t_end : t_ + h;
        phase_ += dphi;
    }
    return false;
}

// Eq. (6): pump.hpp's (1) with v_pump held at its mean, exact for that.
void LoopSim::advance_dump(double h, double v_pump_mean) {
    const double settled = v_pump_mean - i_ / params_.dump_g;
    v_dump_ = settled + (v_dump_ - settled) * std::exp(-h * params_.dump_g / params_.dump_c);
}

// Eq. (7), at an edge that may start a pulse.
void LoopSim::pulse_edge(bool was_idle) {
    if (!was_idle || !(pfd_.up() || pfd_.dn()) || params_.pump_switch_c == 0) return;
    const double q = -params_.pump_switch_c * (filter_.voltages(0.0, controls_.hold).pump - v_dump_);
    filter_.add_charge(q);
    v_dump_ -= q / params_.dump_c;
}

// Eqs. (3) and (4).
void LoopSim::crossing() {
    ++crossings_;
    schedule(t_ + params_.div_delay, EventKind::fb);
    const int band = controls_.band;
    if (band >= options_.cnt_dead_from_code || (options_.cnt_dead_codes >> band & 1)) return;
    if (crossings_ % 4 == 0) schedule(t_ + params_.cnt_delay, EventKind::cnt_rise);
    if (crossings_ % 4 == 2) schedule(t_ + params_.cnt_delay, EventKind::cnt_fall);
}

void LoopSim::handle(const Event& e) {
    switch (e.kind) {
        case EventKind::ref:
            ref_edges_.push_back(e.t);
            schedule(e.t + ref_lag_, EventKind::ref_at_pfd);  // eq. (5)
            schedule(reference_time(e.token + 1), EventKind::ref, e.token + 1);
            break;
        case EventKind::ref_at_pfd: {
            const bool idle = !pfd_.up() && !pfd_.dn();
            if (pfd_.ref_edge()) schedule(e.t + params_.pfd_reset, EventKind::pfd_reset, pfd_.token());
            pulse_edge(idle);
            break;
        }
        case EventKind::fb:
            fb_edges_.push_back(e.t);
            schedule(e.t + fb_lag_, EventKind::fb_at_pfd);     // eq. (5)
            break;
        case EventKind::fb_at_pfd: {
            const bool idle = !pfd_.up() && !pfd_.dn();
            if (pfd_.fb_edge()) schedule(e.t + params_.pfd_reset, EventKind::pfd_reset, pfd_.token());
            pulse_edge(idle);
            break;
        }
        case EventKind::pfd_reset:
            pfd_.reset_done(e.token);
            break;
        case EventKind::clk_rise:
            schedule(e.t + 2 * t_ref_period_, EventKind::clk_fall);
            schedule(ref_first_ + (e.token + 4) * t_ref_period_, EventKind::clk_rise, e.token + 4);
            break;
        case EventKind::control:
            set_controls(pending_.at(static_cast<std::size_t>(e.token)));
            break;
        case EventKind::cnt_rise:
        case EventKind::cnt_fall:
        case EventKind::clk_fall:
            break;
    }
}

}  // namespace herzlock
