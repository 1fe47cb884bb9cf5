#pragma once

#include <vector>

#include "params.hpp"

namespace herzlock {

// Iup(v) and Idn(v) from the tables at cp_code, linear between points. Another pump code scales
// both by (1 + icp) / (1 + cp_code), and gain_scale scales the loop gain. Outside the table each
// source runs out of headroom. up falls linearly to zero at 2 vmid (vmid sits mid-supply), down
// to zero at ground, and each is held at its end value on its other side.
class ChargePump {
public:
    ChargePump(const ModelParams& p, double gain_scale);

    double up(double v_out, int icp) const;
    double down(double v_out, int icp) const;

    // Net current into the filter (A): up's source less down's sink.
    double current(bool up_on, bool down_on, double v_out, int icp) const;

    // Mean of up and down at v_out: the Icp of the linear loop.
    double mean(double v_out, int icp) const { return 0.5 * (up(v_out, icp) + down(v_out, icp)); }

private:
    double scale(int icp) const;

    std::vector<double> v_, iup_, idn_;
    double v_top_;
    int table_code_;
    double gain_scale_;
};

}  // namespace herzlock
