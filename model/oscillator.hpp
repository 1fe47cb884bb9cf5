#pragma once

#include <vector>

#include "params.hpp"

namespace herzlock {

// f(code, vtune) = 1 / (2 pi sqrt(lc0 + sum_k b_k ldc_k + lcv(vtune)))        (1)
// lcv is the varactor's table, linear between its points and held at its end values outside
// them (the tuning window is 0.30 to 0.90 V). The table holds at the tail code osc_tail_fit;
// the tail x (a code, or the code its current stands at while it settles) moves f and sets the
// swing, with the tank's resistance going as f^2:
//   f(code, vtune, x) = f(code, vtune) + osc_df_tail_hz (x - osc_tail_fit)             (2)
//   u(x) = tail_units_fixed + tail_units_lsb x                                          (3)
//   A(x, f) = min(amp_sat_v, amp_max_v u(x) / u(15) (f / 16 GHz)^2)                     (4)
//   amp_hi = A >= amp_trip_v                                                            (5)
class Oscillator {
public:
    explicit Oscillator(const ModelParams& p);

    double lc(int code, double vtune) const;
    double frequency(int code, double vtune) const;             // Hz, eq. (1)
    double frequency(int code, double vtune, double tail) const;  // Hz, eq. (2)

    double tail_units(double tail) const;                       // eq. (3)
    double tail_code(double units) const;                       // inverse of (3)
    double amplitude(double tail, double f) const;              // V, eq. (4)
    bool amp_hi(double tail, double f) const;                   // eq. (5)

    // df/dvtune (Hz/V) by a central difference over a 25 mV step, as the fit measures it.
    double gain(int code, double vtune, double step = 25e-3) const;

    // vtune at which f(code, vtune) = f, false when f lies outside the table's window.
    bool tune_for(int code, double f, double& vtune) const;

    double v_low() const { return v_.front(); }
    double v_high() const { return v_.back(); }

private:
    double lcv(double vtune) const;

    double lc0_;
    double df_tail_;
    int tail_fit_;
    double amp_max_, amp_sat_, amp_trip_;
    double units_fixed_, units_lsb_;
    std::vector<double> ldc_;
    std::vector<double> v_, lcv_;
};

}  // namespace herzlock
