#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "filter.hpp"
#include "lock_point.hpp"
#include "loop_sim.hpp"
#include "measure.hpp"
#include "params.hpp"
#include "replay.hpp"
#include "search.hpp"
#include "step_bandwidth.hpp"

namespace {

using namespace herzlock;

int failures = 0;
std::string params_path, model_path;

void check(bool ok, const std::string& what) {
    std::printf("%s  %s\n", ok ? "pass" : "FAIL", what.c_str());
    if (!ok) ++failures;
}

std::string fmt(const char* f, double a, double b = 0, double c = 0) {
    char buf[256];
    std::snprintf(buf, sizeof buf, f, a, b, c);
    return buf;
}

std::string slurp(const std::string& path) {
    std::ifstream in(path);
    std::stringstream s;
    s << in.rdbuf();
    return s.str();
}

ModelParams typical() { return read_params(params_path); }

void run_until(LoopSim& sim, double t) {
    while (sim.time() < t) sim.next();
}

// ---- FILTER, CONSTANT CURRENT AGAINST CLOSED FORMS
void test_filter_closed_form() {
    // R1 + C1 || C2 (C3 = 0): vp = v0 + i t / Ct + i R1 C1^2 / Ct^2 (1 - exp(-t / tau)),
    // v1 = v0 + i t / Ct - i R1 C1 C2 / Ct^2 (1 - exp(-t / tau)), Ct = C1 + C2, tau = R1 C1 C2 / Ct.
    const double r1 = 11e3, c1 = 54e-12, c2 = 0.6e-12, i = 240e-6, v0 = 0.6;
    LoopFilter f({r1, c1, c2, 500, 0.0, 400, v0});
    const double ct = c1 + c2, tau = r1 * c1 * c2 / ct;
    double worst = 0;
    double t = 0;
    for (double dt : {3e-12, 50e-12, 1e-9, 7e-9, 40e-9}) {
        f.advance(dt, i, false);
        t += dt;
        const double e = 1 - std::exp(-t / tau);
        const double vp = v0 + i * t / ct + i * r1 * c1 * c1 / (ct * ct) * e;
        const double v1 = v0 + i * t / ct - i * r1 * c1 * c2 / (ct * ct) * e;
        const FilterVoltages v = f.voltages(i, false);
        worst = std::max({worst, std::abs(v.pump - vp), std::abs(v.c1 - v1), std::abs(v.tune - v.pump)});
    }
    check(worst < 1e-12, fmt("filter R1 C1 || C2 under a constant current matches its closed form (worst %.2e V)", worst));

    // Whole ladder, charge i t exactly without hold, and with hold every node ends at vmid + i r_hold.
    LoopFilter g({11e3, 54e-12, 0.6e-12, 500, 0.2e-12, 400, 0.6});
    g.set_capacitors(0.7, 0.5, 0.55);
    const double q0 = 54e-12 * 0.7 + 0.6e-12 * 0.5 + 0.2e-12 * 0.55;
    g.advance(123e-9, i, false);
    FilterVoltages v = g.voltages(i, false);
    const double q1 = 54e-12 * v.c1 + 0.6e-12 * v.pump + 0.2e-12 * v.tune;
    check(std::abs(q1 - q0 - i * 123e-9) < 1e-22, fmt("filter keeps charge: %.3e C against %.3e C", q1 - q0, i * 123e-9));
    g.advance(50e-6, i, true);
    v = g.voltages(i, true);
    const double want = 0.6 + i * 400;
    check(std::abs(v.c1 - want) < 1e-9 && std::abs(v.tune - want) < 1e-9,
          fmt("hold ties every node to vmid + i r_hold (%.6f V against %.6f V)", v.tune, want));
}

// ---- FILTER, WHOLE LADDER AGAINST A FINE RUNGE-KUTTA RUN
void test_filter_ladder() {
    const double r1 = 11e3, c1 = 54e-12, c2 = 0.6e-12, r3 = 500, c3 = 0.2e-12, rh = 400, vmid = 0.6;
    for (bool hold : {false, true}) {
        LoopFilter f({r1, c1, c2, r3, c3, rh, vmid});
        f.set_capacitors(0.45, 0.8, 0.3);
        const double i = hold ? 0.0 : -180e-6;
        f.advance(2e-9, i, hold);
        const FilterVoltages got = f.voltages(i, hold);

        double x[3] = {0.45, 0.8, 0.3};
        auto deriv = [&](const double* s, double* d) {
            const double i1 = (s[1] - s[0]) / r1, i3 = (s[1] - s[2]) / r3;
            const double ih = hold ? (s[1] - vmid) / rh : 0.0;
            d[0] = i1 / c1;
            d[1] = (i - i1 - i3 - ih) / c2;
            d[2] = i3 / c3;
        };
        const int steps = 200000;
        const double h = 2e-9 / steps;
        for (int n = 0; n < steps; ++n) {
            double k1[3], k2[3], k3[3], k4[3], s[3];
            deriv(x, k1);
            for (int j = 0; j < 3; ++j) s[j] = x[j] + 0.5 * h * k1[j];
            deriv(s, k2);
            for (int j = 0; j < 3; ++j) s[j] = x[j] + 0.5 * h * k2[j];
            deriv(s, k3);
            for (int j = 0; j < 3; ++j) s[j] = x[j] + h * k3[j];
            deriv(s, k4);
            for (int j = 0; j < 3; ++j) x[j] += h / 6 * (k1[j] + 2 * k2[j] + 2 * k3[j] + k4[j]);
        }
        const double worst = std::max({std::abs(got.c1 - x[0]), std::abs(got.pump - x[1]), std::abs(got.tune - x[2])});
        check(worst < 1e-9, fmt(hold ? "filter with hold against Runge-Kutta: worst %.2e V"
                                     : "filter with pump current against Runge-Kutta: worst %.2e V", worst));
    }
}

// ---- TYPE-I LOOP
// C1 is so large that it stays put and C2 = C3 = 0, so vtune = v1 + i R1 and each pulse moves
// the fb edge by a closed form, e_k = e0 (f0 / f_hi)^(k + 1) with the reference ahead and
// e_k = e0 (f_lo / f0)^k behind, where f_hi and f_lo are the oscillator at v1 +- I R1.
void test_type_one() {
    ModelParams p = typical();
    p.c1 = 1.0;
    p.c2 = 0;
    p.c3 = 0;
    p.r1 = 400;
    p.div_delay = 0;
    p.pfd_skew = 0;
    p.cp_iup.assign(p.cp_v.size(), 240e-6);
    p.cp_idn.assign(p.cp_v.size(), 240e-6);
    const int code = 41;
    const Oscillator osc(p);
    double v1 = 0;
    osc.tune_for(code, p.n_div * p.f_ref, v1);
    const double f0 = osc.frequency(code, v1);
    const double f_hi = osc.frequency(code, v1 + 240e-6 * p.r1), f_lo = osc.frequency(code, v1 - 240e-6 * p.r1);

    for (double e0 : {100e-12, -100e-12}) {
        LoopSim sim(p, LoopOptions{});
        sim.set_controls(Controls{true, false, code, p.cp_code});
        sim.set_capacitors(v1, v1, v1);
        const double first_ref = 0.5e-9;
        sim.set_reference(first_ref);
        sim.set_phase(-(first_ref + e0) * f0);
        run_until(sim, first_ref + 301 / p.f_ref);
        const auto errors = paired_errors(sim.ref_edges(), sim.fb_edges());
        double worst = 0;
        for (int k = 0; k < 300; ++k) {
            const double want = e0 > 0 ? e0 * std::pow(f0 / f_hi, k + 1) : e0 * std::pow(f_lo / f0, k);
            worst = std::max(worst, std::abs(errors[static_cast<std::size_t>(k)].error - want));
        }
        check(worst < 1e-16, fmt("type-I loop, %+.0f ps start: 300 edges on the closed form (worst %.2e s)", e0 * 1e12, worst));
    }
}

// ---- ICP x2 MUST SHOW IN BANDWIDTH, IN THE LINEAR H(s) AND IN THE EVENT MODEL'S STEP
void test_gain_in_bandwidth() {
    const ModelParams p = typical();
    const LockPoint one = lock_point(p, 41, 3, 1.0), two = lock_point(p, 41, 3, 2.0);
    const double lin1 = frequency_figures(linear_params(p, one)).bandwidth_hz;
    const double lin2 = frequency_figures(linear_params(p, two)).bandwidth_hz;
    const double ev1 = step_response(p, one, 1.0).bandwidth_hz;
    const double ev2 = step_response(p, two, 2.0).bandwidth_hz;
    check(std::abs(two.icp_a / one.icp_a - 2) < 1e-12, "gain scale 2 doubles Icp");
    check(lin2 / lin1 > 1.4 && lin2 / lin1 < 2.2, fmt("linear bandwidth moves x%.3f for Icp x2 (%.3f -> %.3f MHz)", lin2 / lin1, lin1 / 1e6, lin2 / 1e6));
    check(ev2 / ev1 > 1.4 && ev2 / ev1 < 2.2, fmt("event-model step bandwidth moves x%.3f for Icp x2 (%.3f -> %.3f MHz)", ev2 / ev1, ev1 / 1e6, ev2 / 1e6));
    check(std::abs(ev1 / lin1 - 1) < 0.05 && std::abs(ev2 / lin2 - 1) < 0.05,
          fmt("step bandwidth within 5 %% of the linear H(s): %.3f and %.3f of it", ev1 / lin1, ev2 / lin2));
    const LockPoint pump3 = lock_point(p, 41, 1, 1.0);
    check(std::abs(pump3.icp_a / one.icp_a - 0.5) < 1e-12, "pump code 1 gives half of code 3's current");
}

// ---- PUMP GAINS: A SOURCE ALONE DELIVERS ITS GAIN, BOTH ON GIVE IUP - IDN
void test_pump_gains() {
    ModelParams p = typical();
    const ChargePump plain(p, 1.0);
    p.pump_gain_up = 0.7;
    p.pump_gain_dn = 0.9;
    const ChargePump pump(p, 1.0);
    const double v = p.vmid, iu = plain.up(v, 3), id = plain.down(v, 3);
    check(std::abs(pump.current(true, false, v, 3) - 0.7 * iu) < 1e-15, "up alone delivers 0.7 of Iup");
    check(std::abs(pump.current(false, true, v, 3) + 0.9 * id) < 1e-15, "dn alone draws 0.9 of Idn");
    check(std::abs(pump.current(true, true, v, 3) - (iu - id)) < 1e-15, "both on carry Iup - Idn");
    check(std::abs(pump.mean(v, 3) - 0.5 * (0.7 * iu + 0.9 * id)) < 1e-15, "the linear Icp is the mean delivered current");
    const LockPoint weak = lock_point(p, 41, 3, 1.0), full = lock_point(typical(), 41, 3, 1.0);
    check(std::abs(weak.icp_a / full.icp_a - 0.8) < 1e-3, fmt("pump gains 0.7 and 0.9 give 0.8 of the loop's Icp (%.4f)", weak.icp_a / full.icp_a));
}

// ---- DUMP NODE
// The oscillator runs at N f_ref and the filter's capacitors are large, so the phase error holds
// at the reference's offset, and each cycle's charge is read off the filter 0.5 ns before the fb
// edge. The first pulse, with the dump at the output's level, delivers the pulse share of
// pump.hpp's (3), and steady cycles the steady share: pump_gain_up (pump_gain_dn) of the source's
// current over the phase, the both-on part (Iup - Idn) pfd_reset less by the same factor. (3)
// leaves out the dump's ripple within a cycle, which puts the steady cycles about 1 % above it.
std::vector<double> cycle_charges(const ModelParams& p, double lag, int cycles) {
    const int code = 41;
    double v = 0;
    Oscillator(p).tune_for(code, p.n_div * p.f_ref, v);
    LoopSim sim(p, LoopOptions{});
    const Controls run{true, false, code, p.cp_code};
    sim.set_controls(run);
    sim.set_capacitors(v, v, v);
    const double f = p.n_div * p.f_ref, t_fb = 1.0e-9, period = 1 / p.f_ref;
    sim.set_phase(p.n_div - (t_fb - p.div_delay) * f);
    sim.set_reference(t_fb - lag);
    for (int k = 0; k <= cycles; ++k) sim.schedule_controls(t_fb - 0.5e-9 + k * period, run);
    auto charge = [&] {
        const FilterVoltages x = sim.voltages();
        return p.c1 * x.c1 + p.c2 * x.pump + p.c3 * x.tune;
    };
    std::vector<double> q;
    double last = 0;
    bool first = true;
    while (static_cast<int>(q.size()) < cycles) {
        const Event e = sim.next();
        if (e.kind != EventKind::control) continue;
        const double now = charge();
        if (!first) q.push_back(now - last);
        first = false;
        last = now;
    }
    return q;
}

void test_dump_node() {
    ModelParams p = typical();
    p.c1 = 1e-6;
    p.c2 = 1e-6;
    p.pfd_skew = 0;
    p.pump_gain_up = 0.70;
    p.pump_gain_dn = 0.84;
    p.pump_switch_c = 44e-15;
    p.dump_c = 1.9e-12;
    p.dump_g = 127e-6;
    const double scale = 1 + p.pump_switch_c * p.f_ref / p.dump_g;
    const ChargePump pump(p, 1.0);
    double v = 0;
    Oscillator(p).tune_for(41, p.n_div * p.f_ref, v);
    const double iu = pump.up(v, p.cp_code), id = pump.down(v, p.cp_code), lag = 100e-12;
    const double both = (iu - id) * p.pfd_reset;

    const std::vector<double> up = cycle_charges(p, lag, 150), dn = cycle_charges(p, -lag, 150);
    const double up_first = scale * 0.70 * iu * lag + both, up_steady = 0.70 * iu * lag + both / scale;
    const double dn_first = -scale * 0.84 * id * lag + both, dn_steady = -0.84 * id * lag + both / scale;
    check(std::abs(up.front() / up_first - 1) < 0.005 && std::abs(up.back() / up_steady - 1) < 0.015,
          fmt("up: first pulse %.3f fC (%.3f wanted), steady %.3f fC", up.front() * 1e15, up_first * 1e15, up.back() * 1e15));
    check(std::abs(dn.front() / dn_first - 1) < 0.005 && std::abs(dn.back() / dn_steady - 1) < 0.015,
          fmt("dn: first pulse %.3f fC (%.3f wanted), steady %.3f fC", dn.front() * 1e15, dn_first * 1e15, dn.back() * 1e15));
    check(std::abs(up.front() / up.back() - scale) < 0.05, fmt("the first pulse over the steady one: %.3f (pulse scale %.3f)", up.front() / up.back(), scale));

    p.pump_switch_c = 0;
    const std::vector<double> plain = cycle_charges(p, lag, 40);
    check(std::abs(plain.front() / plain.back() - 1) < 1e-3 && std::abs(plain.back() / (0.70 * iu * lag + both) - 1) < 0.005,
          fmt("without the switch charge every pulse delivers %.3f fC (%.3f steady)", plain.front() * 1e15, plain.back() * 1e15));

    LoopFilter f({11e3, 54e-12, 0.6e-12, 500, 0.2e-12, 400, 0.6});
    f.set_capacitors(0.6, 0.6, 0.6);
    f.add_charge(-3e-15);
    check(std::abs(f.voltages(0, false).pump - (0.6 - 3e-15 / 0.6e-12)) < 1e-12, "a charge on the pump node moves it by q / C2");
}

// ---- LOOP SIGN
// With the varactor's table inverted (f falls as vtune rises, as with up and down swapped) the
// loop runs away from a small phase error, and with the right sign it settles.
double runaway_ppm(const ModelParams& p, int code) {
    double v = 0;
    Oscillator(p).tune_for(code, p.n_div * p.f_ref, v);
    LoopSim sim(p, LoopOptions{});
    sim.set_controls(Controls{true, false, code, p.cp_code});
    sim.set_capacitors(v, v, v);
    sim.set_reference(0.5e-9);
    sim.set_phase(-(0.5e-9 - p.div_delay + 20e-12) * p.n_div * p.f_ref);
    run_until(sim, 4e-6);
    const WindowErrors w = window_errors(sim.fb_edges(), p.f_ref, 20);
    double worst = 0;
    for (std::size_t k = w.ppm.size() - 40; k < w.ppm.size(); ++k) worst = std::max(worst, std::abs(w.ppm[k]));
    return worst;
}

void test_loop_sign() {
    ModelParams p = typical();
    const double right = runaway_ppm(p, 41);
    for (double& x : p.osc_lcv) x = -x;
    const double wrong = runaway_ppm(p, 41);
    check(right < 1.0, fmt("right loop sign holds lock: worst %.3f ppm over the last 40 windows", right));
    check(wrong > 1000.0, fmt("inverted loop sign loses lock: worst %.0f ppm over the last 40 windows", wrong));

    SearchOptions so;
    so.until_s = 110e-6;
    const SearchResult r = run_search(p, so);
    // The logic's own locked may rise here: vtune then swings from rail to rail, and the count
    // over P cycles averages near 16 GHz. The 20-cycle frequency judgement does not pass it.
    check(r.status.cal_done && !r.lock,
          fmt("search with the inverted sign: cal_done %.0f, no lock (20-cycle error %.0f ppm; logic's locked %.0f)",
              r.status.cal_done, r.worst_hold_ppm, r.status.locked));
}

// ---- DETECTOR
// In lock the fb edge sits pfd_skew ahead of the reference (dn's path slower).
void test_static_offset() {
    for (double skew : {20e-12, -15e-12}) {
        ModelParams p = typical();
        p.pfd_skew = skew;
        const LockPoint lock = lock_point(p, 41, 3, 1.0);
        LoopSim sim(p, LoopOptions{});
        sim.set_controls(Controls{true, false, 41, 3});
        sim.set_capacitors(lock.vtune, lock.vtune, lock.vtune);
        sim.set_reference(0.5e-9);
        sim.set_phase(-(0.5e-9 - p.div_delay) * p.n_div * p.f_ref);
        run_until(sim, 6e-6);
        const auto e = paired_errors(sim.ref_edges(), sim.fb_edges());
        double mean = 0;
        for (std::size_t k = e.size() - 100; k < e.size(); ++k) mean += e[k].error / 100;
        check(std::abs(mean + skew) < 1e-12, fmt("static phase error %.2f ps with pfd_skew %.0f ps (want -skew within 1 ps)", mean * 1e12, skew * 1e12));
    }
}

// ---- PHASE INTEGRATION
// Sub-steps of 250 ps and 10 ps give the same edges.
void test_substep() {
    const ModelParams p = typical();
    std::vector<double> edges[2];
    const double steps[2] = {250e-12, 10e-12};
    for (int n = 0; n < 2; ++n) {
        LoopOptions o;
        o.max_substep = steps[n];
        LoopSim sim(p, o);
        sim.set_controls(Controls{true, true, 41, 3});
        sim.set_capacitors(0.58, 0.6, 0.6);
        sim.set_reference(0.5e-9);
        sim.schedule_controls(6e-9, Controls{true, false, 41, 3});
        run_until(sim, 1e-6);
        edges[n] = sim.fb_edges();
    }
    double worst = 0;
    for (std::size_t k = 0; k < std::min(edges[0].size(), edges[1].size()); ++k) worst = std::max(worst, std::abs(edges[0][k] - edges[1][k]));
    // What is left is the pump current, taken at the pump node's voltage once a sub-step.
    check(edges[0].size() == edges[1].size() && worst < 50e-15, fmt("250 ps and 10 ps sub-steps agree on every fb edge over 1 us (worst %.2e s)", worst));
}

// ---- MEASURES
void test_measures() {
    // Unequal errors in both orders: 30 periods at +30 ppm and 30 at -26 ppm, in either order.
    // A window holds m of a stretch's periods: over 20 ppm from m = 14 at 30 ppm (21 ppm) and
    // m = 16 at 26 ppm (20.8 ppm), so the settle ends at edge 216 or 214 (the second stretch
    // ends at period 210).
    const double f = 500e6;
    for (int order = 0; order < 2; ++order) {
        std::vector<double> fb{0.0};
        for (int k = 1; k <= 500; ++k) {
            double period = 1 / f;
            if (k > 100 && k <= 130) period /= 1 + (order ? -26e-6 : 30e-6);
            if (k > 180 && k <= 210) period /= 1 + (order ? 30e-6 : -26e-6);
            fb.push_back(fb.back() + period);
        }
        const Settle s = settle(window_errors(fb, f, 20), 20.0, 60 / f);
        const double want = order ? fb[216] : fb[214];
        check(std::abs(s.t - want) < 1e-15 && s.held, fmt("settle ends at the last window over 20 ppm, order %.0f (%.4f us)", order, s.t * 1e6));
    }
    const Settle none = settle(window_errors({0, 2e-9, 4e-9}, f, 20), 20, 60 / f);
    check(!none.held, "settle is not held on a record shorter than a window");

    // A slip shows as a whole period in the paired errors.
    std::vector<double> ref, fb;
    for (int k = 0; k < 10; ++k) ref.push_back(k * 2e-9);
    for (int k = 0; k < 8; ++k) fb.push_back(k * 2e-9 + 0.1e-9 + (k >= 4 ? 2e-9 : 0.0));
    const auto e = paired_errors(ref, fb);
    check(std::abs(e[3].error - 0.1e-9) < 1e-18 && std::abs(e[4].error - 2.1e-9) < 1e-18, "a slipped cycle shows as a whole period");
}

// ---- PARAMETER READER
void expect_reject(const std::string& text, const std::string& word, const std::string& what) {
    try {
        parse_params(text, "case");
        check(false, what + ": accepted");
    } catch (const InputError& e) {
        const std::string msg = e.what();
        check(msg.find(word) != std::string::npos, what + ": \"" + msg + "\"");
    }
}

std::string replace_line(const std::string& text, const std::string& key, const std::string& line) {
    std::istringstream in(text);
    std::string out, raw;
    while (std::getline(in, raw)) out += (raw.rfind(key + " =", 0) == 0 ? line : raw) + "\n";
    return out;
}

void test_reader() {
    const std::string good = slurp(params_path);
    const ModelParams p = parse_params(good, "good");
    check(p.n_div == 32 && p.osc_ldc.size() == 6 && p.cp_code == 3 && p.r1 == 11e3, "reads the typical file");

    const std::string pairs = replace_line(replace_line(good, "r1", "r1 = 11e3  c1 = 54e-12  # two on a line"), "c1", "");
    check(parse_params(pairs, "pairs").c1 == 54e-12, "reads several key = value pairs on one line");

    expect_reject(replace_line(good, "c2", ""), "missing key 'c2'", "missing key");
    expect_reject(replace_line(good, "r3", "r3 = 5OO"), "'5OO' is not a number", "garbled number");
    expect_reject(replace_line(good, "vmid", "vmid = 0.6 V"), "'V' is not a number", "unit after a number");
    expect_reject(replace_line(good, "cp_idn", "cp_idn = 240e-6 240e-6"), "unequal lengths", "unequal pump lists");
    expect_reject(replace_line(good, "osc_lcv", "osc_lcv = 0 0 0"), "unequal lengths", "unequal varactor lists");
    expect_reject(replace_line(good, "osc_ldc", "osc_ldc = 1e-25 2e-25"), "6 values", "short bank list");
    expect_reject(good + "r_hold = 300\n", "given twice", "repeated key");
    expect_reject(good + "r_hld = 300\n", "unknown key", "unknown key");
    expect_reject(replace_line(good, "pump_gain_up", "pump_gain_up = 0.2"), "pump_gain_up and pump_gain_dn", "pump gain too low");
    expect_reject(replace_line(good, "pump_gain_dn", "pump_gain_dn = 1.5"), "pump_gain_up and pump_gain_dn", "pump gain too high");
    expect_reject(replace_line(good, "pump_gain_dn", ""), "missing key 'pump_gain_dn'", "missing pump gain");
    expect_reject(replace_line(good, "f_ref", "f_ref ="), "has no value", "empty value");
    expect_reject(replace_line(good, "n_div", "n_div = 32.5"), "whole number", "fractional divider");
    for (const char* key : {"amp_max_v", "amp_sat_v", "amp_trip_v", "tail_units_fixed", "tail_units_lsb",
                            "tail_tau_s", "osc_df_tail_hz", "osc_tail_fit"})
        expect_reject(replace_line(good, key, ""), std::string("missing key '") + key + "'", std::string("missing ") + key);
    expect_reject(replace_line(good, "amp_trip_v", "amp_trip_v = 1.2"), "amp_trip_v must lie", "trip over saturation");
    expect_reject(replace_line(good, "osc_tail_fit", "osc_tail_fit = 16"), "osc_tail_fit must be", "tail code 16");
    expect_reject(replace_line(good, "tail_tau_s", "tail_tau_s = 1e-6"), "tail_tau_s must lie", "tail slower than its settle");

    // The command exits 2 on a bad file or option.
    const std::string bad = "/tmp/herzlock_model_bad_params.txt";
    std::ofstream(bad) << replace_line(good, "r3", "r3 = 5OO");
    auto status = [&](const std::string& args) {
        const int rc = std::system((model_path + " " + args + " >/dev/null 2>&1").c_str());
        return WIFEXITED(rc) ? WEXITSTATUS(rc) : -1;
    };
    check(status(bad + " linear") == 2, "herzlock_model exits 2 on a garbled number");
    check(status(params_path + " search --gain-scale x1") == 2, "herzlock_model exits 2 on a garbled option");
    check(status(params_path + " replay --code 41") == 2, "herzlock_model exits 2 on a missing option");
    check(status("/nonexistent/params.txt linear") == 2, "herzlock_model exits 2 on a missing file");
    std::remove(bad.c_str());
}

// ---- REPLAY
// 0.75 and 1.25 times the gain differ from the 1.0 replay on the change of phase error over
// 4 cycles, as the bench's model_agreement judges it (DR-26). From the lock voltage they read
// 18 to 21 %, close to model_agreement's 20 %, and the test holds them over 10 %.
double agreement_pct(const std::vector<PairedError>& ref, const std::vector<PairedError>& model) {
    const std::size_t span = 4;
    double scale = 0, worst = 0;
    for (std::size_t k = span; k < ref.size(); ++k) {
        const double d_ref = ref[k].error - ref[k - span].error;
        const double d_mod = model[k].error - model[k - span].error;
        scale = std::max(scale, std::abs(d_ref));
        worst = std::max(worst, std::abs(d_mod - d_ref));
    }
    return 100 * worst / scale;
}

void test_replay_gain() {
    const ModelParams p = typical();
    const LockPoint lock = lock_point(p, 41, 3, 1.0);
    for (double start : {120e-12, -120e-12}) {
        ReplayInput in;
        in.code = 41;
        in.c1_v = lock.vtune;
        in.t_release = 6e-9;
        in.ref0 = 6.5e-9;
        in.fb0 = 6.5e-9 + start;
        in.cycles = 40;
        std::vector<PairedError> runs[3];
        const double gains[3] = {1.0, 0.75, 1.25};
        for (int g = 0; g < 3; ++g) {
            in.gain_scale = gains[g];
            runs[g] = run_replay(p, in).errors;
        }
        check(runs[0].size() == 40 && std::abs(runs[0][0].error - start) < 1e-15,
              fmt("replay places its first fb edge at fb0 (%+.4f ps)", runs[0][0].error * 1e12));
        const double low = agreement_pct(runs[0], runs[1]), high = agreement_pct(runs[0], runs[2]);
        check(low > 10 && high > 10, fmt("replay start %+.0f ps: gain x0.75 reads %.1f %%, x1.25 reads %.1f %% (both over 10)", start * 1e12, low, high));
        check(agreement_pct(runs[0], runs[0]) == 0, "the 1.0 replay against itself reads 0 %");
    }
}

// A faster oscillator (f_scale above 1) moves fb earlier: the phase error falls against the
// replay at 1, from the same first fb edge.
void test_replay_frequency_scale() {
    const ModelParams p = typical();
    const LockPoint lock = lock_point(p, 41, 3, 1.0);
    ReplayInput in;
    in.code = 41;
    in.c1_v = lock.vtune;
    in.t_release = 6e-9;
    in.ref0 = 6.5e-9;
    in.fb0 = 6.5e-9 + 120e-12;
    in.cycles = 40;
    const auto base = run_replay(p, in).errors;
    in.f_scale = 1 + 400e-6;
    const auto fast = run_replay(p, in).errors;
    check(std::abs(fast[0].error - base[0].error) < 1e-15, "f_scale keeps the first fb edge at fb0");
    const double d10 = fast[10].error - base[10].error;
    check(d10 < -5e-12 && d10 > -20e-12, fmt("400 ppm faster reads %+.2f ps after 10 cycles (want -5 to -20)", d10 * 1e12));
    in.f_scale = 1.02;
    bool refused = false;
    try {
        run_replay(p, in);
    } catch (const InputError&) {
        refused = true;
    }
    check(refused, "an f_scale 2 % off is refused");
}

// ---- TAIL AND SWING
void test_tail() {
    const ModelParams p = typical();
    const Oscillator osc(p);
    const double f = osc.frequency(41, p.vmid);
    check(std::abs(osc.frequency(41, p.vmid, p.osc_tail_fit) - f) < 1e-3 &&
              std::abs(osc.frequency(41, p.vmid, 15) - f - p.osc_df_tail_hz * (15 - p.osc_tail_fit)) < 1e-3,
          "the fitted f holds at osc_tail_fit and moves osc_df_tail_hz a tail code");
    check(std::abs(osc.amplitude(15, 16e9) - p.amp_max_v) < 1e-12 &&
              std::abs(osc.amplitude(5, 16e9) - p.amp_max_v * 27 / 57) < 1e-12,
          "swing amp_max_v at code 15 and 16 GHz, u(5) / u(15) = 27 / 57 of it at code 5");
    check(std::abs(osc.amplitude(7, 8e9) - p.amp_max_v * 33 / 57 / 4) < 1e-12 && osc.amplitude(15, 20e9) == p.amp_sat_v,
          "swing as f^2, clipped at amp_sat_v");
    check(osc.amp_hi(7, 16e9) && !osc.amp_hi(6, 16e9), "amp_hi from code 7 up at 16 GHz");

    // a step of the tail from 15 to 5 at t = 40 ns settles with tail_tau_s
    LoopOptions o;
    LoopSim sim(p, o);
    sim.set_reference(0.5 / p.f_ref);
    sim.set_controls(Controls{true, true, 41, p.cp_code, 15});
    sim.schedule_controls(40e-9, Controls{true, true, 41, p.cp_code, 5});
    run_until(sim, 40e-9 + p.tail_tau_s);
    const double one_tau = sim.tail_units();
    const double after = sim.time() - 40e-9;
    const double want = 27 + 30 * std::exp(-after / p.tail_tau_s);
    check(after < 3 * p.tail_tau_s && std::abs(one_tau - want) < 0.01,
          fmt("tail %.2f ns after the step: %.3f units (%.3f wanted)", after * 1e9, one_tau, want));
    run_until(sim, 40e-9 + 10 * p.tail_tau_s);
    check(std::abs(sim.frequency() - osc.frequency(41, p.vmid, 5)) < 1e3, "f after the tail's settle at tail code 5");
}

// ---- SEARCH TO LOCK
void test_search() {
    const ModelParams p = typical();
    const SearchResult r = run_search(p, SearchOptions{});
    check(r.status.cal_done && !r.status.cal_fail && !r.status.restarted && r.lock,
          fmt("search reaches cal_done, no restart and lock at code %.0f", r.status.code));
    check(r.lock_time_s > 66e-6 && r.lock_time_s <= 80e-6,
          fmt("lock time %.2f us (the coarse trim, 61 us of search, the fine trim, a check window, then phase "
              "lock; row 80 us)", r.lock_time_s * 1e6));
    check(r.search_tail == 6,
          fmt("the coarse trim at band 0 keeps tail code 4, the search runs two codes up (%.0f)", r.search_tail));
    check(r.controls.tail == 7, fmt("the fine trim keeps tail code 7 (%.0f)", r.controls.tail));
    check(r.status.code == 40 || r.status.code == 41, fmt("search picks code 40 or 41 (%.0f)", r.status.code));

    SearchOptions dead;
    dead.cnt_dead_from_code = 0;
    dead.until_s = 300e-6;
    const SearchResult d = run_search(p, dead);
    check(d.status.cal_fail && !d.lock, "a dead cnt_clk ends in cal_fail");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_model PARAMS HERZLOCK_MODEL\n");
        return 2;
    }
    params_path = argv[1];
    model_path = argv[2];
    try {
        test_reader();
        test_filter_closed_form();
        test_filter_ladder();
        test_type_one();
        test_measures();
        test_substep();
        test_static_offset();
        test_pump_gains();
        test_dump_node();
        test_gain_in_bandwidth();
        test_loop_sign();
        test_replay_gain();
        test_replay_frequency_scale();
        test_tail();
        test_search();
    } catch (const std::exception& e) {
        std::printf("FAIL  exception: %s\n", e.what());
        ++failures;
    }
    std::printf("%s: %d failure(s)\n", failures ? "FAILED" : "OK", failures);
    return failures ? 1 : 0;
}
