#include "loop_linear.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace herzlock {

namespace {

constexpr double kPi = 3.14159265358979323846;

void require(bool ok, const char* name, double value, const char* rule) {
    if (ok) return;
    std::ostringstream msg;
    msg << "loop_linear: " << name << " must be " << rule << " (got " << value << ")";
    throw std::invalid_argument(msg.str());
}


// Drop leading (highest-power) zero coefficients.
std::vector<double> trimmed(std::vector<double> c) {
    while (c.size() > 1 && c.back() == 0.0) c.pop_back();
    return c;
}

}  // namespace

void validate(const LoopParams& p) {
    auto finite = [](double v) { return std::isfinite(v); };
    require(finite(p.icp) && p.icp > 0, "Icp", p.icp, "> 0 A");
    require(finite(p.kvco) && p.kvco > 0, "Kvco", p.kvco, "> 0 Hz/V (DR-1: f rises with vtune)");
    require(finite(p.n) && p.n >= 1, "N", p.n, ">= 1");
    require(finite(p.r1) && p.r1 > 0, "R1", p.r1, "> 0 ohm");
    require(finite(p.c1) && p.c1 > 0, "C1", p.c1, "> 0 F");
    require(finite(p.c2) && p.c2 >= 0, "C2", p.c2, ">= 0 F");
    require(finite(p.r3) && p.r3 >= 0, "R3", p.r3, ">= 0 ohm");
    require(finite(p.c3) && p.c3 >= 0, "C3", p.c3, ">= 0 F");
    require(finite(p.fref) && p.fref > 0, "fref", p.fref, "> 0 Hz");
}

// Eq. (3).
FilterCoeffs filter_coeffs(const LoopParams& p) {
    validate(p);
    FilterCoeffs k;
    k.t2 = p.r1 * p.c1;
    k.a0 = p.c1 + p.c2 + p.c3;
    k.a1 = p.r1 * p.c1 * (p.c2 + p.c3) + p.r3 * p.c3 * (p.c1 + p.c2);
    k.a2 = p.r1 * p.r3 * p.c1 * p.c2 * p.c3;
    return k;
}

// Eq. (3): Z(s) = (1 + s T2) / (s (A0 + A1 s + A2 s^2)).
std::complex<double> filter_impedance(const LoopParams& p, double f_hz) {
    const FilterCoeffs k = filter_coeffs(p);
    const std::complex<double> s(0.0, 2 * kPi * f_hz);
    return (1.0 + s * k.t2) / (s * (k.a0 + k.a1 * s + k.a2 * s * s));
}

// Eq. (4): G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N.
std::complex<double> open_loop(const LoopParams& p, double f_hz) {
    const std::complex<double> s(0.0, 2 * kPi * f_hz);
    const double kpd = p.icp / (2 * kPi);        // eq. (1), A/rad
    const std::complex<double> kvco = 2 * kPi * p.kvco / s;  // eq. (2), rad/s/V over s
    return kpd * filter_impedance(p, f_hz) * kvco / p.n;
}

// Eq. (5): H = N G / (1 + G).
std::complex<double> closed_loop(const LoopParams& p, double f_hz) {
    const std::complex<double> g = open_loop(p, f_hz);
    return p.n * g / (1.0 + g);
}

// Eq. (4), phase without wrap: the two poles at the origin give -180 deg, the zero +atan(w T2),
// and the quadratic A0 - A2 w^2 + j A1 w has a positive imaginary part, so its principal
// argument runs continuously from 0 to 180 deg.
double open_loop_phase_deg(const LoopParams& p, double f_hz) {
    const FilterCoeffs k = filter_coeffs(p);
    const double w = 2 * kPi * f_hz;
    const double zero = std::atan(w * k.t2);
    const double poles = std::arg(std::complex<double>(k.a0 - k.a2 * w * w, k.a1 * w));
    return (-kPi + zero - poles) * 180.0 / kPi;
}

// Eq. (5): D(s) = A2 s^4 + A1 s^3 + A0 s^2 + K T2 s + K, ascending.
std::vector<double> closed_loop_denominator(const LoopParams& p) {
    const FilterCoeffs k = filter_coeffs(p);
    const double kk = p.icp * p.kvco / p.n;  // K of eq. (4)
    return trimmed({kk, kk * k.t2, k.a0, k.a1, k.a2});
}

FreqFigures frequency_figures(const LoopParams& p, double f_min, double f_max, int points_per_decade) {
    validate(p);
    if (!(f_min > 0 && f_max > f_min && points_per_decade >= 10))
        throw std::invalid_argument("loop_linear: sweep needs 0 < f_min < f_max and >= 10 points a decade");
    const int n = static_cast<int>(std::ceil(std::log10(f_max / f_min) * points_per_decade));
    FreqFigures r{NAN, NAN, NAN, -1e300};
    double prev_f = 0, prev_g_db = 0, prev_h_db = 0;
    const double minus3 = 20 * std::log10(1 / std::sqrt(2.0));
    for (int i = 0; i <= n; ++i) {
        const double f = f_min * std::pow(10.0, static_cast<double>(i) / points_per_decade);
        const double g_db = 20 * std::log10(std::abs(open_loop(p, f)));
        const double h_db = 20 * std::log10(std::abs(closed_loop(p, f)) / p.n);
        r.peaking_db = std::max(r.peaking_db, h_db);
        if (i > 0) {
            const double lf0 = std::log10(prev_f), lf1 = std::log10(f);
            if (std::isnan(r.crossover_hz) && prev_g_db >= 0 && g_db < 0) {
                const double x = prev_g_db / (prev_g_db - g_db);
                r.crossover_hz = std::pow(10.0, lf0 + x * (lf1 - lf0));
            }
            if (std::isnan(r.bandwidth_hz) && prev_h_db >= minus3 && h_db < minus3) {
                const double x = (prev_h_db - minus3) / (prev_h_db - h_db);
                r.bandwidth_hz = std::pow(10.0, lf0 + x * (lf1 - lf0));
            }
        }
        prev_f = f;
        prev_g_db = g_db;
        prev_h_db = h_db;
    }
    if (std::isnan(r.crossover_hz) || std::isnan(r.bandwidth_hz))
        throw std::runtime_error("loop_linear: crossover or -3 dB point outside the sweep");
    r.phase_margin_deg = 180.0 + open_loop_phase_deg(p, r.crossover_hz);
    return r;
}

StepResult step_response(const LoopParams& p, const StepInput& in) {
    validate(p);
    if (!(in.t_stop > 0 && in.dt > 0 && in.dt < in.t_stop && in.ppm > 0 && in.avg_cycles >= 0))
        throw std::invalid_argument("loop_linear: step needs 0 < dt < t_stop, ppm > 0, avg_cycles >= 0");
    const FilterCoeffs k = filter_coeffs(p);
    const double kk = p.icp * p.kvco / p.n;
    const double dtheta = 2 * kPi * p.fref * in.ref_step_s;  // ref phase step, rad

    // Eq. (6): F(s) = b(s) / a(s).
    std::vector<double> a = closed_loop_denominator(p);
    const double lead = p.n * kk * dtheta / (2 * kPi);
    std::vector<double> b = {lead, lead * k.t2 + in.vco_offset_hz * k.a0,
                             in.vco_offset_hz * k.a1, in.vco_offset_hz * k.a2};
    const std::size_t order = a.size() - 1;
    b.resize(order, 0.0);  // the dropped terms carry A's that are zero when a is of lower degree

    // Eq. (7) in scaled time tau = s0 t, s = s0 sigma, s0 = |a0 / an|^(1/n) (roots near 1).
    const double s0 = std::pow(std::abs(a[0] / a[order]), 1.0 / order);
    std::vector<double> am(order), bm(order);
    for (std::size_t i = 0; i < order; ++i) {
        am[i] = a[i] * std::pow(s0, static_cast<double>(i)) / (a[order] * std::pow(s0, static_cast<double>(order)));
        bm[i] = b[i] * std::pow(s0, static_cast<double>(i)) / (a[order] * std::pow(s0, static_cast<double>(order)));
    }
    // f_err(t) = s0 * g(s0 t), g the impulse response of bm(sigma) / am(sigma).
    auto deriv = [&](const std::vector<double>& x, std::vector<double>& dx) {
        for (std::size_t i = 0; i + 1 < order; ++i) dx[i] = x[i + 1];
        double acc = 0;
        for (std::size_t i = 0; i < order; ++i) acc += am[i] * x[i];
        dx[order - 1] = -acc;
    };
    auto output = [&](const std::vector<double>& x) {
        double y = 0;
        for (std::size_t i = 0; i < order; ++i) y += bm[i] * x[i];
        return s0 * y;
    };

    const std::size_t steps = static_cast<std::size_t>(std::ceil(in.t_stop / in.dt));
    const double h = in.dt * s0;
    std::vector<double> x(order, 0.0), k1(order), k2(order), k3(order), k4(order), tmp(order);
    x[order - 1] = 1.0;  // impulse

    StepResult r;
    r.t.reserve(steps + 1);
    r.f_err.reserve(steps + 1);
    for (std::size_t i = 0; i <= steps; ++i) {
        r.t.push_back(i * in.dt);
        r.f_err.push_back(output(x));
        deriv(x, k1);
        for (std::size_t j = 0; j < order; ++j) tmp[j] = x[j] + 0.5 * h * k1[j];
        deriv(tmp, k2);
        for (std::size_t j = 0; j < order; ++j) tmp[j] = x[j] + 0.5 * h * k2[j];
        deriv(tmp, k3);
        for (std::size_t j = 0; j < order; ++j) tmp[j] = x[j] + h * k3[j];
        deriv(tmp, k4);
        for (std::size_t j = 0; j < order; ++j) x[j] += h / 6 * (k1[j] + 2 * k2[j] + 2 * k3[j] + k4[j]);
    }

    // Eq. (8): moving average over Tw (mean over [0, t] while t < Tw), trapezoid integral.
    const std::size_t w = in.avg_cycles > 0
        ? std::max<std::size_t>(1, static_cast<std::size_t>(std::lround(in.avg_cycles / p.fref / in.dt)))
        : 0;
    std::vector<double> integral(r.f_err.size(), 0.0);
    for (std::size_t i = 1; i < r.f_err.size(); ++i)
        integral[i] = integral[i - 1] + 0.5 * in.dt * (r.f_err[i] + r.f_err[i - 1]);
    r.f_avg.resize(r.f_err.size());
    for (std::size_t i = 0; i < r.f_err.size(); ++i) {
        if (w == 0 || i == 0) {
            r.f_avg[i] = r.f_err[i];
        } else if (i < w) {
            r.f_avg[i] = integral[i] / (i * in.dt);
        } else {
            r.f_avg[i] = (integral[i] - integral[i - w]) / (w * in.dt);
        }
    }

    const double limit = in.ppm * 1e-6 * p.n * p.fref;
    auto last_above = [&](const std::vector<double>& v) {
        double t = 0;
        for (std::size_t i = 0; i < v.size(); ++i)
            if (std::abs(v[i]) > limit) t = r.t[std::min(i + 1, v.size() - 1)];
        return t;
    };
    r.settle_s = last_above(r.f_err);
    r.settle_avg_s = last_above(r.f_avg);
    r.final_ppm = std::abs(r.f_avg.back()) / (p.n * p.fref) * 1e6;
    r.peak_hz = 0;
    for (double v : r.f_err) r.peak_hz = std::max(r.peak_hz, std::abs(v));
    r.settled = r.final_ppm < in.ppm && std::max(r.settle_s, r.settle_avg_s) < 0.5 * in.t_stop;
    return r;
}

}  // namespace herzlock
