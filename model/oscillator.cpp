#include "oscillator.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "table.hpp"

namespace herzlock {

namespace {
constexpr double kPi = 3.14159265358979323846;
constexpr double kF16 = 16e9;      // Hz, where amp_max_v is given
constexpr int kTailTop = 15;
}

Oscillator::Oscillator(const ModelParams& p)
    : lc0_(p.osc_lc0),
      df_tail_(p.osc_df_tail_hz),
      tail_fit_(p.osc_tail_fit),
      amp_max_(p.amp_max_v),
      amp_sat_(p.amp_sat_v),
      amp_trip_(p.amp_trip_v),
      units_fixed_(p.tail_units_fixed),
      units_lsb_(p.tail_units_lsb),
      ldc_(p.osc_ldc),
      v_(p.osc_v),
      lcv_(p.osc_lcv) {
    // The fit is relative to vmid, so a table without a point there is zero at vmid.
    bool has_vmid = false;
    for (double v : v_) has_vmid = has_vmid || std::abs(v - p.vmid) < 1e-6;
    if (!has_vmid) {
        std::size_t k = 0;
        while (k < v_.size() && v_[k] < p.vmid) ++k;
        v_.insert(v_.begin() + static_cast<long>(k), p.vmid);
        lcv_.insert(lcv_.begin() + static_cast<long>(k), 0.0);
    }
}

double Oscillator::lcv(double vtune) const { return interpolate(v_, lcv_, vtune); }

double Oscillator::lc(int code, double vtune) const {
    double sum = lc0_;
    for (int k = 0; k < 6; ++k)
        if (code >> k & 1) sum += ldc_[k];
    return sum + lcv(vtune);
}

// Eq. (1).
double Oscillator::frequency(int code, double vtune) const {
    const double x = lc(code, vtune);
    if (!(x > 0)) throw std::runtime_error("oscillator: L C not positive at code " + std::to_string(code));
    return 1.0 / (2 * kPi * std::sqrt(x));
}

// Eq. (2).
double Oscillator::frequency(int code, double vtune, double tail) const {
    return frequency(code, vtune) + df_tail_ * (tail - tail_fit_);
}

// Eq. (3) and its inverse.
double Oscillator::tail_units(double tail) const { return units_fixed_ + units_lsb_ * tail; }
double Oscillator::tail_code(double units) const { return (units - units_fixed_) / units_lsb_; }

// Eqs. (4) and (5).
double Oscillator::amplitude(double tail, double f) const {
    const double r = f / kF16;
    return std::min(amp_sat_, amp_max_ * tail_units(tail) / tail_units(kTailTop) * r * r);
}

bool Oscillator::amp_hi(double tail, double f) const { return amplitude(tail, f) >= amp_trip_; }

double Oscillator::gain(int code, double vtune, double step) const {
    return (frequency(code, vtune + step / 2) - frequency(code, vtune - step / 2)) / step;
}

bool Oscillator::tune_for(int code, double f, double& vtune) const {
    double lo = v_.front(), hi = v_.back();
    const double f_lo = frequency(code, lo), f_hi = frequency(code, hi);
    if ((f - f_lo) * (f - f_hi) > 0) return false;
    const bool rising = f_hi > f_lo;
    for (int i = 0; i < 200 && hi - lo > 1e-12; ++i) {
        const double mid = 0.5 * (lo + hi);
        ((frequency(code, mid) < f) == rising ? lo : hi) = mid;
    }
    vtune = 0.5 * (lo + hi);
    return true;
}

}  // namespace herzlock
