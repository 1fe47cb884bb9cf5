#pragma once

#include <vector>

#include "params.hpp"

namespace herzlock {

// Iup(v) and Idn(v) from the tables at cp_code, linear between points. Another pump code scales
// both by (1 + icp) / (1 + cp_code), and gain_scale scales the loop gain. Outside the table each
// source runs out of headroom. up falls linearly to zero at 2 vmid (vmid sits mid-supply), down
// to zero at ground, and each is held at its end value on its other side.
//
// A source steered out alone delivers pump_gain_up (pump_gain_dn) of its DC current, as the
// detector fit's steady cycles give it. With both on, the output carries Iup - Idn.
class ChargePump {
public:
    ChargePump(const ModelParams& p, double gain_scale);

    double up(double v_out, int icp) const;
    double down(double v_out, int icp) const;

    // Net current into the filter (A): up's source less down's sink.
    double current(bool up_on, bool down_on, double v_out, int icp) const;

    // Mean of the two sources' delivered currents at v_out: the Icp of the linear loop.
    double mean(double v_out, int icp) const {
        return 0.5 * (gain_up_ * up(v_out, icp) + gain_dn_ * down(v_out, icp));
    }

private:
    double scale(int icp) const;

    std::vector<double> v_, iup_, idn_;
    double v_top_;
    double gain_up_, gain_dn_;
    int table_code_;
    double gain_scale_;
};

}  // namespace herzlock
