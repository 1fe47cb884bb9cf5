#pragma once

#include <complex>
#include <string>
#include <vector>

namespace herzlock {

// SI units throughout (A, Hz/V, ohm, F, s, Hz).
struct LoopParams {
    double icp = 240e-6;    // pump current, A
    double kvco = 375e6;    // oscillator gain, Hz/V
    double n = 32;          // feedback division
    double r1 = 10.5e3;     // zero resistor, ohm
    double c1 = 27e-12;     // integrating capacitor, F
    double c2 = 0.45e-12;   // ripple capacitor at the pump node, F
    double r3 = 0.0;        // third-pole resistor, ohm (0: no third pole)
    double c3 = 0.0;        // third-pole capacitor at the tune node, F
    double fref = 500e6;    // reference frequency, Hz (time-domain figures only)
};

// Throws std::invalid_argument with a message naming the bad value.
void validate(const LoopParams& p);

// ---- DETECTOR, OSCILLATOR AND FILTER
//   (1) i_cp = (Icp / 2 pi) theta_e                   A per rad at the reference
//   (2) theta_out(s) = (2 pi Kvco / s) v_tune(s)      Kvco in Hz/V
//   (3) Z(s) = v_t / i_cp = (1 + s T2) / (s (A0 + A1 s + A2 s^2)),   T2 = R1 C1,
//         A0 = C1 + C2 + C3,
//         A1 = R1 C1 (C2 + C3) + R3 C3 (C1 + C2),
//         A2 = R1 R3 C1 C2 C3,
//       by nodal analysis of the ladder (R1 + C1 and C2 from the pump node p to ground, R3
//       from p to the tune node t, C3 from t to ground). With C2 = C3 = 0 it reduces to
//       R1 + 1/(s C1).
//
// ---- OPEN AND CLOSED LOOP
//   (4) G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N = K Z(s) / s,   K = Icp Kvco / N
//   (5) H(s) = theta_out / theta_ref = N G / (1 + G) = N K (1 + s T2) / D(s),
//         D(s) = A2 s^4 + A1 s^3 + A0 s^2 + K T2 s + K

// Filter coefficients of equation (3).
struct FilterCoeffs {
    double t2, a0, a1, a2;
};
FilterCoeffs filter_coeffs(const LoopParams& p);

std::complex<double> filter_impedance(const LoopParams& p, double f_hz);  // Z(j 2 pi f), eq. (3)
std::complex<double> open_loop(const LoopParams& p, double f_hz);         // G(j 2 pi f), eq. (4)
std::complex<double> closed_loop(const LoopParams& p, double f_hz);       // H(j 2 pi f), eq. (5)

// Phase of G in degrees, continuous (no wrap), eq. (4): -180 + atan(w T2) - arg(A0 - A2 w^2 + j A1 w).
double open_loop_phase_deg(const LoopParams& p, double f_hz);

struct FreqFigures {
    double crossover_hz;      // |G| = 1
    double phase_margin_deg;  // 180 + arg G at crossover
    double bandwidth_hz;      // |H / N| falls through -3 dB
    double peaking_db;        // max of 20 log10 |H / N|
};
// Fine logarithmic sweep from f_min to f_max (points_per_decade), crossings interpolated
// linearly in log frequency.
FreqFigures frequency_figures(const LoopParams& p, double f_min = 1e3, double f_max = 1e10,
                              int points_per_decade = 4000);

// ---- STEP RESPONSE
//   (6) Output frequency error (Hz) after a reference phase step dtheta (rad) at t = 0 and an
//       oscillator offset df0 (Hz) present from t = 0, with the tune node at the hold level,
//         F(s) = s theta_out / 2 pi
//              = [N K dtheta / (2 pi) (1 + s T2) + df0 s (A0 + A1 s + A2 s^2)] / D(s).
//       f_err(t) is the impulse response of this strictly proper ratio. Its first term is
//       H(s) dtheta / (2 pi) and its second df0 / s * 1 / (1 + G(s)).
//   (7) Controllable canonical state form of b(s)/a(s), a monic of degree n,
//         x' = A x, x(0) = e_n (the impulse loads the last state), f_err = c . x,
//       integrated by classical fourth-order Runge-Kutta.
//   (8) Settling. The frequency error is averaged over `avg_cycles` reference periods, as the
//       behavioural bench measures the feedback period over 20 reference cycles,
//         f_avg(t) = (1 / Tw) * integral_{t - Tw}^{t} f_err dt,   Tw = avg_cycles / fref,
//       and the settle time is the last time |f| exceeds ppm * N * fref.
struct StepInput {
    double ref_step_s = 100e-12;  // reference edge moved ahead by this time (rad = 2 pi fref t)
    double vco_offset_hz = 0.0;   // oscillator offset at the hold level, Hz at the output
    double t_stop = 5e-6;
    double dt = 20e-12;
    double ppm = 20.0;
    int avg_cycles = 20;          // 0: no averaging
};
struct StepResult {
    std::vector<double> t;        // s
    std::vector<double> f_err;    // Hz at the output, eq. (6)
    std::vector<double> f_avg;    // Hz, eq. (8) (equals f_err when avg_cycles = 0)
    double settle_s;              // last time |f_err| > limit (instantaneous)
    double settle_avg_s;          // last time |f_avg| > limit
    double final_ppm;             // |f_avg| at t_stop in ppm of N fref
    double peak_hz;               // max |f_err|
    bool settled;                 // final |f_avg| below the limit and the last excursion before t_stop / 2
};
StepResult step_response(const LoopParams& p, const StepInput& in);

// Polynomial helpers (coefficients in ascending powers of s).
std::vector<double> closed_loop_denominator(const LoopParams& p);  // D(s), eq. (5)

}  // namespace herzlock
