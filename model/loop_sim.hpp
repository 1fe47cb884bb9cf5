#pragma once

#include <cstdint>
#include <queue>
#include <vector>

#include "filter.hpp"
#include "oscillator.hpp"
#include "params.hpp"
#include "pfd.hpp"
#include "pump.hpp"

namespace herzlock {

// What the logic drives into the analog loop.
struct Controls {
    bool bias_en = true;
    bool hold = false;
    int band = 0;
    int icp = 3;
    int tail = -1;                   // tail code, -1: the fit's own (osc_tail_fit)
    bool amp_en = true;              // peak detector; its output is low while off
};

enum class EventKind {
    ref,         // reference edge at the loop's input
    ref_at_pfd,  // the same edge where the detector's up flip-flop sees it
    fb,          // feedback edge: tank crossing plus div_delay
    fb_at_pfd,   // the same edge where the dn flip-flop sees it
    pfd_reset,   // the detector's reset pulse ends
    cnt_rise,
    cnt_fall,
    clk_rise,    // logic clock, reference / 4
    clk_fall,
    control,     // scheduled change of the controls
};

struct Event {
    double t;
    long seq;
    EventKind kind;
    long token;
};

struct LoopOptions {
    double gain_scale = 1.0;
    int cnt_dead_from_code = 64;     // cnt_clk stops while band >= this code
    std::uint64_t cnt_dead_codes = 0;  // and while band is one of these (bit c for code c)
    bool logic_clock = false;        // schedule clk edges for a logic driver
    double max_substep = 250e-12;    // s, phase integration step between events
};

// The loop between events: the filter solved exactly, the oscillator's phase integrated
// through the exact vtune(t), the detector and pump as a state machine.
//
//   i(t)       = gup Iup(v_pump) (up alone), -gdn Idn(v_pump) (dn alone),
//                Iup - Idn (both), held over each sub-step                           (1)
//   phi(t)     = integral f(band, vtune(t)) dt, in tank cycles                         (2)
//   fb edge    at each crossing of phi through a multiple of n_div, plus div_delay     (3)
//   cnt_clk    rises at every 4th fb crossing and falls halfway, plus cnt_delay        (4)
//   pfd inputs ref + max(0, -pfd_skew), fb + max(0, pfd_skew)                          (5)
//   v_dump     pump.hpp's (1) over each sub-step, v_pump at its Simpson mean              (6)
//   a pulse's first edge moves pump.hpp's charge (2) from the pump node to the dump      (7)
//   u(t)       = u_new + (u(t0) - u_new) exp(-(t - t0) / tail_tau_s) after a tail step     (8)
//                at t0 to u_new = u(tail) (oscillator.hpp's (3)), or 0 with bias_en low
//   f          = oscillator.hpp's (2) at the tail code that u(t) stands at               (9)
//
// Sub-steps of (2) use Simpson's rule on f at the start, middle and end (exact vtune at each),
// at most max_substep and at most half the time constant of any filter mode or the tail still moving;
// a crossing inside a sub-step is found on that quadratic f.
class LoopSim {
public:
    LoopSim(const ModelParams& p, const LoopOptions& options);

    // ---- SET-UP (before the first event)
    void set_reference(double first_edge);                 // edges at first_edge + k / f_ref
    void set_reference_step(double from, double shift);    // edges at or after `from` move by shift
    void set_capacitors(double v_c1, double v_c2, double v_c3);  // the dump node at the pump node's level
    void set_phase(double cycles);                         // tank cycles since the last fb crossing

    // RUN
    void set_controls(const Controls& c);                  // now
    void schedule_controls(double t, const Controls& c);
    Event next();                                          // advance to the next event, handle it

    // ---- DISTURBANCES (any time)
    void set_frequency_scale(double scale);                // f(code, vtune) times scale from now on
    double frequency_scale() const { return f_scale_; }
    void set_cnt_dead_codes(std::uint64_t codes) { options_.cnt_dead_codes = codes; }

    // ---- STATE
    double time() const { return t_; }
    const Controls& controls() const { return controls_; }
    const std::vector<double>& ref_edges() const { return ref_edges_; }
    const std::vector<double>& fb_edges() const { return fb_edges_; }
    FilterVoltages voltages() const { return filter_.voltages(i_, controls_.hold); }
    double frequency() const;
    double amplitude() const;                             // V, oscillator.hpp's (4)
    bool amp_hi() const;                                  // the peak detector's comparator
    double tail_units() const { return tail_units_at(t_); }
    double phase() const { return phase_; }
    const ModelParams& params() const { return params_; }
    const Oscillator& oscillator() const { return oscillator_; }
    const ChargePump& pump() const { return pump_; }
    bool up() const { return pfd_.up(); }
    bool dn() const { return pfd_.dn(); }
    double current() const { return i_; }                 // pump current of the last sub-step
    double dump_voltage() const { return v_dump_; }

private:
    struct Later {
        bool operator()(const Event& a, const Event& b) const {
            return a.t > b.t || (a.t == b.t && a.seq > b.seq);
        }
    };

    void schedule(double t, EventKind kind, long token = 0);
    bool advance_to(double t_end);
    void crossing();
    void advance_dump(double h, double v_pump_mean);
    void pulse_edge(bool was_idle);
    void handle(const Event& e);
    double pump_current() const;
    double reference_time(long k) const;
    double tail_units_at(double t) const;                 // eq. (8)
    double tail_target(const Controls& c) const;
    double oscillator_frequency(int band, double vtune, double t) const;  // eq. (9)

    ModelParams params_;
    LoopOptions options_;
    Oscillator oscillator_;
    ChargePump pump_;
    LoopFilter filter_;
    PhaseDetector pfd_;

    std::priority_queue<Event, std::vector<Event>, Later> queue_;
    long seq_ = 0;
    double t_ = 0;
    Controls controls_;
    std::vector<Controls> pending_;

    double f_scale_ = 1.0;
    double tail_from_ = 0, tail_to_ = 0, tail_t0_ = 0;   // eq. (8)

    double t_ref_period_;
    double ref_first_ = 0;
    double step_from_ = 1e300, step_shift_ = 0;
    bool started_ = false;

    double phase_ = 0;            // tank cycles since the last fb crossing
    long crossings_ = 0;
    double i_ = 0;                // pump current of the present sub-step
    double v_dump_ = 0;           // the pump's dump node
    double ref_lag_, fb_lag_;

    std::vector<double> ref_edges_, fb_edges_;
};

}  // namespace herzlock
