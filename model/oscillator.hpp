#pragma once

#include <vector>

#include "params.hpp"

namespace herzlock {

// f(code, vtune) = 1 / (2 pi sqrt(lc0 + sum_k b_k ldc_k + lcv(vtune)))        (1)
// lcv is the varactor's table, linear between its points and held at its end values outside
// them (the tuning window is 0.30 to 0.90 V).
class Oscillator {
public:
    explicit Oscillator(const ModelParams& p);

    double lc(int code, double vtune) const;
    double frequency(int code, double vtune) const;             // Hz, eq. (1)

    // df/dvtune (Hz/V) by a central difference over a 25 mV step, as the fit measures it.
    double gain(int code, double vtune, double step = 25e-3) const;

    // vtune at which f(code, vtune) = f, false when f lies outside the table's window.
    bool tune_for(int code, double f, double& vtune) const;

    double v_low() const { return v_.front(); }
    double v_high() const { return v_.back(); }

private:
    double lcv(double vtune) const;

    double lc0_;
    std::vector<double> ldc_;
    std::vector<double> v_, lcv_;
};

}  // namespace herzlock
