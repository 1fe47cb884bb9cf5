#include <cmath>
#include <complex>
#include <cstdio>
#include <stdexcept>
#include <string>

#include "loop_linear.hpp"

namespace {

constexpr double kPi = 3.14159265358979323846;
int failures = 0;

void check(bool ok, const std::string& what) {
    std::printf("%s  %s\n", ok ? "pass" : "FAIL", what.c_str());
    if (!ok) ++failures;
}

void check_rel(double got, double want, double tol, const std::string& what) {
    const double rel = std::abs(got - want) / std::abs(want);
    char buf[256];
    std::snprintf(buf, sizeof buf, "%s: got %.6g, want %.6g (rel %.2e, tol %.0e)", what.c_str(), got, want, rel, tol);
    check(rel <= tol, buf);
}

// ---- SECOND-ORDER LOOP IN CLOSED FORM
// With C2 = C3 = 0, G(s) = wn^2 (1 + 2 zeta s / wn) / s^2, where wn = sqrt(K / C1),
// K = Icp Kvco / N and zeta = wn R1 C1 / 2.
struct SecondOrder {
    double wn, zeta;
};
SecondOrder second_order(const herzlock::LoopParams& p) {
    const double k = p.icp * p.kvco / p.n;
    const double wn = std::sqrt(k / p.c1);
    return {wn, wn * p.r1 * p.c1 / 2};
}
// (w3 / wn)^2 = 2 zeta^2 + 1 + sqrt((2 zeta^2 + 1)^2 + 1)
double bw3_closed(const SecondOrder& s) {
    const double a = 2 * s.zeta * s.zeta + 1;
    return s.wn * std::sqrt(a + std::sqrt(a * a + 1)) / (2 * kPi);
}
// (wc / wn)^2 = 2 zeta^2 + sqrt(4 zeta^4 + 1), and PM = atan(2 zeta wc / wn)
double crossover_closed(const SecondOrder& s) {
    const double z2 = s.zeta * s.zeta;
    return s.wn * std::sqrt(2 * z2 + std::sqrt(4 * z2 * z2 + 1)) / (2 * kPi);
}
double peaking_closed(const SecondOrder& s) {
    const double z2 = s.zeta * s.zeta;
    const double x = (std::sqrt(1 + 8 * z2) - 1) / (4 * z2);  // (w / wn)^2 at the peak
    const double num = 1 + 4 * z2 * x;
    const double den = (1 - x) * (1 - x) + 4 * z2 * x;
    return 10 * std::log10(num / den);
}
// Impulse response of (a s + b) / (s^2 + 2 zeta wn s + wn^2). After a phase step dtheta the
// frequency error is that of (N dtheta / 2 pi) (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2).
double impulse_closed(const SecondOrder& s, double a, double b, double t) {
    const double sig = s.zeta * s.wn;
    if (s.zeta < 1) {
        const double wd = s.wn * std::sqrt(1 - s.zeta * s.zeta);
        return std::exp(-sig * t) * (a * std::cos(wd * t) + (b - a * sig) / wd * std::sin(wd * t));
    }
    const double r = s.wn * std::sqrt(s.zeta * s.zeta - 1);
    const double p1 = -sig + r, p2 = -sig - r;
    return (a * p1 + b) / (p1 - p2) * std::exp(p1 * t) + (a * p2 + b) / (p2 - p1) * std::exp(p2 * t);
}

herzlock::LoopParams second_order_params(double r1) {
    herzlock::LoopParams p;
    p.icp = 240e-6;
    p.kvco = 375e6;
    p.n = 32;
    p.r1 = r1;
    p.c1 = 27e-12;
    p.c2 = 0;
    p.r3 = 0;
    p.c3 = 0;
    return p;
}

void test_second_order(double r1) {
    const herzlock::LoopParams p = second_order_params(r1);
    const SecondOrder s = second_order(p);
    char tag[64];
    std::snprintf(tag, sizeof tag, "2nd order zeta %.3f", s.zeta);
    const auto f = herzlock::frequency_figures(p);
    check_rel(f.bandwidth_hz, bw3_closed(s), 0.01, std::string(tag) + " -3 dB bandwidth");
    check_rel(f.crossover_hz, crossover_closed(s), 0.01, std::string(tag) + " crossover");
    const double pm = std::atan(2 * s.zeta * crossover_closed(s) * 2 * kPi / s.wn) * 180 / kPi;
    check_rel(f.phase_margin_deg, pm, 0.005, std::string(tag) + " phase margin");
    check(std::abs(f.peaking_db - peaking_closed(s)) < 0.01,
          std::string(tag) + " peaking within 0.01 dB of " + std::to_string(peaking_closed(s)));

    // Icp x2 raises wn and zeta by sqrt2, and the bandwidth moves as the closed form says.
    herzlock::LoopParams p2 = p;
    p2.icp *= 2;
    const SecondOrder s2 = second_order(p2);
    const double ratio = herzlock::frequency_figures(p2).bandwidth_hz / f.bandwidth_hz;
    check_rel(ratio, bw3_closed(s2) / bw3_closed(s), 0.01, std::string(tag) + " bandwidth ratio for Icp x2");
    check(ratio > std::sqrt(2.0) && ratio < 2.0, std::string(tag) + " Icp x2 moves bandwidth by sqrt2..2");

    // Phase step of 100 ps at 500 MHz, and a 30 MHz oscillator offset, against the closed form.
    herzlock::StepInput in;
    in.ref_step_s = 100e-12;
    in.vco_offset_hz = 30e6;
    in.t_stop = 4e-6;
    in.dt = 10e-12;
    const auto r = herzlock::step_response(p, in);
    const double dtheta = 2 * kPi * p.fref * in.ref_step_s;
    const double g = p.n * dtheta / (2 * kPi);
    double worst = 0, scale = 0;
    for (std::size_t i = 0; i < r.t.size(); i += 50) {
        const double want = impulse_closed(s, g * 2 * s.zeta * s.wn, g * s.wn * s.wn, r.t[i]) +
                            impulse_closed(s, in.vco_offset_hz, 0.0, r.t[i]);
        worst = std::max(worst, std::abs(r.f_err[i] - want));
        scale = std::max(scale, std::abs(want));
    }
    check(worst < 1e-4 * scale, std::string(tag) + " step response within 1e-4 of the closed form");

    // Settle time against the closed form sampled on the same grid.
    const double limit = in.ppm * 1e-6 * p.n * p.fref;
    double t_last = 0;
    for (std::size_t i = 0; i < r.t.size(); ++i) {
        const double v = impulse_closed(s, g * 2 * s.zeta * s.wn, g * s.wn * s.wn, r.t[i]) +
                         impulse_closed(s, in.vco_offset_hz, 0.0, r.t[i]);
        if (std::abs(v) > limit) t_last = r.t[std::min(i + 1, r.t.size() - 1)];
    }
    check(std::abs(r.settle_s - t_last) <= 2 * in.dt, std::string(tag) + " settle time " +
          std::to_string(r.settle_s * 1e6) + " us matches closed form " + std::to_string(t_last * 1e6) + " us");
    check(r.settled && r.final_ppm < 1.0, std::string(tag) + " settles (type II): final " +
          std::to_string(r.final_ppm) + " ppm");
}

// Eq. (3) against the ladder by nodal combination.
void test_filter_ladder() {
    herzlock::LoopParams p;
    p.c2 = 0.45e-12;
    p.r3 = 5.9e3;
    p.c3 = 1e-12;
    double worst = 0;
    for (double f : {1e4, 3e5, 1e6, 4.5e6, 3e7, 5e8}) {
        const std::complex<double> s(0, 2 * kPi * f);
        const std::complex<double> za = 1.0 / (1.0 / (p.r1 + 1.0 / (s * p.c1)) + s * p.c2);
        const std::complex<double> zb = p.r3 + 1.0 / (s * p.c3);
        const std::complex<double> zin = za * zb / (za + zb);
        const std::complex<double> z = zin * (1.0 / (s * p.c3)) / zb;  // divider R3 -> C3
        worst = std::max(worst, std::abs(herzlock::filter_impedance(p, f) - z) / std::abs(z));
    }
    check(worst < 1e-12, "filter impedance eq. (3) equals the R1-C1 || C2, R3-C3 ladder");
    const double ph = herzlock::open_loop_phase_deg(p, 4.5e6);
    const double ph2 = std::arg(herzlock::open_loop(p, 4.5e6)) * 180 / kPi;
    check(std::abs(std::remainder(ph - ph2, 360.0)) < 1e-9, "unwrapped open-loop phase equals arg G mod 360");
}

void expect_throw(herzlock::LoopParams p, const std::string& key, const std::string& what) {
    try {
        herzlock::frequency_figures(p);
        check(false, what + ": no error");
    } catch (const std::invalid_argument& e) {
        const std::string msg = e.what();
        check(msg.find(key) != std::string::npos, what + ": \"" + msg + "\"");
    }
}

void test_bad_input() {
    herzlock::LoopParams p;
    p.r1 = -10e3;
    expect_throw(p, "R1 must be > 0", "negative R1");
    p = herzlock::LoopParams{};
    p.n = 0;
    expect_throw(p, "N must be >= 1", "zero N");
    p = herzlock::LoopParams{};
    p.r3 = -1;
    expect_throw(p, "R3 must be >= 0", "negative R3");
    p = herzlock::LoopParams{};
    p.c1 = 0;
    expect_throw(p, "C1 must be > 0", "zero C1");
    p = herzlock::LoopParams{};
    p.kvco = -375e6;
    expect_throw(p, "Kvco must be > 0", "negative Kvco");
    p = herzlock::LoopParams{};
    p.icp = NAN;
    expect_throw(p, "Icp must be > 0", "Icp not a number");
}

}  // namespace

int main() {
    test_second_order(10.5e3);  // zeta about 1.45, the project's R1 C1 without C2
    test_second_order(3.5e3);   // zeta about 0.48, underdamped
    test_filter_ladder();
    test_bad_input();
    std::printf("%s: %d failure(s)\n", failures ? "FAILED" : "OK", failures);
    return failures ? 1 : 0;
}
