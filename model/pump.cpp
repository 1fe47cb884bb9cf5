#include "pump.hpp"

#include <algorithm>
#include <stdexcept>

#include "table.hpp"

namespace herzlock {

ChargePump::ChargePump(const ModelParams& p, double gain_scale)
    : v_(p.cp_v), iup_(p.cp_iup), idn_(p.cp_idn), v_top_(2 * p.vmid), gain_up_(p.pump_gain_up),
      gain_dn_(p.pump_gain_dn), pulse_scale_(1.0 + p.pump_switch_c * p.f_ref / p.dump_g),
      table_code_(p.cp_code), gain_scale_(gain_scale) {
    if (!(gain_scale > 0)) throw InputError("gain scale must be > 0");
}

double ChargePump::scale(int icp) const {
    if (icp < 0 || icp > 7) throw std::runtime_error("pump: code outside 0 to 7");
    return gain_scale_ * (1.0 + icp) / (1.0 + table_code_);
}

double ChargePump::up(double v_out, int icp) const {
    double i = interpolate(v_, iup_, v_out);
    if (v_out > v_.back() && v_top_ > v_.back()) i *= std::max(0.0, (v_top_ - v_out) / (v_top_ - v_.back()));
    return scale(icp) * i;
}

double ChargePump::down(double v_out, int icp) const {
    double i = interpolate(v_, idn_, v_out);
    if (v_out < v_.front() && v_.front() > 0) i *= std::max(0.0, v_out / v_.front());
    return scale(icp) * i;
}

double ChargePump::current(bool up_on, bool down_on, double v_out, int icp) const {
    if (up_on && down_on) return up(v_out, icp) - down(v_out, icp);
    // Eq. (3).
    if (up_on) return pulse_scale_ * gain_up_ * up(v_out, icp);
    if (down_on) return -pulse_scale_ * gain_dn_ * down(v_out, icp);
    return 0;
}

}  // namespace herzlock
