#pragma once

#include <vector>

#include "params.hpp"

namespace herzlock {

// Iup(v) and Idn(v) from the tables at cp_code, linear between points. Another pump code scales
// both by (1 + icp) / (1 + cp_code), and gain_scale scales the loop gain. Outside the table each
// source runs out of headroom. up falls linearly to zero at 2 vmid (vmid sits mid-supply), down
// to zero at ground, and each is held at its end value on its other side.
//
// A source steered out alone delivers pump_gain_up (pump_gain_dn) of its DC current in steady
// cycles, as the detector fit gives it. With both on, the output carries Iup - Idn.
//
// The dump node. Each source runs into the dump node while it is off, so the dump takes every
// pulse's charge with the opposite sign, and an amplifier of transconductance dump_g pulls it
// back to the output:
//   dump_c dv_dump/dt = -i(t) + dump_g (v_pump - v_dump)                               (1)
// A pulse's first switch moves its source's node from the dump's level to the output's, which
// takes a charge from the output to the dump:
//   q_switch = -pump_switch_c (v_pump - v_dump)                                          (2)
// In steady cycles of charge Q, (1) holds v_pump - v_dump near Q f_ref / dump_g, so a source
// alone delivers its share g_pulse of the DC current, with
//   g_pulse = g (1 + pump_switch_c f_ref / dump_g)                                       (3)
// where g is pump_gain_up (pump_gain_dn), the steady share that the linear loop takes. (3)
// leaves out the dump's ripple within a cycle (Q / dump_c, about a seventh of its offset at
// slow), which puts steady cycles about 1 % above it.
class ChargePump {
public:
    ChargePump(const ModelParams& p, double gain_scale);

    double up(double v_out, int icp) const;
    double down(double v_out, int icp) const;

    // Net current into the filter (A): up's source less down's sink, each alone at its share
    // g_pulse of eq. (3).
    double current(bool up_on, bool down_on, double v_out, int icp) const;

    // Mean of the two sources' delivered currents at v_out: the Icp of the linear loop.
    double mean(double v_out, int icp) const {
        return 0.5 * (gain_up_ * up(v_out, icp) + gain_dn_ * down(v_out, icp));
    }

private:
    double scale(int icp) const;

    std::vector<double> v_, iup_, idn_;
    double v_top_;
    double gain_up_, gain_dn_;    // steady shares
    double pulse_scale_;          // g_pulse / g, eq. (3)
    int table_code_;
    double gain_scale_;
};

}  // namespace herzlock
