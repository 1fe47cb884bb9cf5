#pragma once

#include <array>

namespace herzlock {

struct FilterValues {
    double r1, c1, c2, r3, c3;  // R1 + C1 and C2 at the pump node, R3 to vtune, C3 at vtune
    double r_hold;              // hold switch, pump node to vmid
    double vmid;
};

struct FilterVoltages {
    double c1;    // C1's top plate (node n1)
    double pump;  // pump node (C2)
    double tune;  // vtune (C3)
};

// The loop filter solved exactly for a constant pump current over each interval.
//
// Nodal equations, node voltages x, capacitances C (diagonal), conductances G, inputs u = (i, vmid):
//   C x' = -G x + B u                                  (1)
// A node without capacitance is algebraic and is eliminated (Kron reduction), and a zero resistor
// merges its two nodes. With y = C^(1/2) x the reduced system is symmetric:
//   y' = -S y + C^(-1/2) B u,  S = C^(-1/2) G C^(-1/2) = Q diag(lambda) Q^T,  lambda >= 0   (2)
// and each mode z = Q^T y moves on its own:
//   z_k(t) = exp(-lambda_k t) z_k(0) + (1 - exp(-lambda_k t)) / lambda_k * beta_k(u)      (3)
// (t itself when lambda_k = 0: the integrator that C1 makes without hold).
class LoopFilter {
public:
    explicit LoopFilter(const FilterValues& values);

    // Every capacitor at its own voltage, merged nodes sharing their charge.
    void set_capacitors(double v_c1, double v_c2, double v_c3);

    // Node voltages now and dt ahead, for a pump current i (A, into the pump node) held over dt.
    FilterVoltages voltages(double i, bool hold) const;
    FilterVoltages voltages_after(double dt, double i, bool hold) const;
    void advance(double dt, double i, bool hold);

    // A charge (C) put on the pump node at once, shared with the nodes merged with it.
    void add_charge(double q);

    // Longest step over which each mode that still moves vtune by more than tol (V) from its
    // final value covers at most `fraction` of its time constant, or infinity when none does.
    double step_limit(double i, bool hold, double tol, double fraction) const;

    const FilterValues& values() const { return values_; }

private:
    struct Mode {
        int states = 0;
        std::array<double, 3> lambda{};
        std::array<std::array<double, 3>, 3> to_modal{};    // z = to_modal x
        std::array<std::array<double, 3>, 3> from_modal{};  // x = from_modal z
        std::array<double, 3> beta_i{}, beta_vmid{};         // modal input a unit of i and of vmid
        std::array<std::array<double, 3>, 3> out_x{};        // node voltages from the states
        std::array<double, 3> out_i{}, out_vmid{};           // and from the inputs (algebraic nodes)
    };

    Mode build(bool hold) const;
    std::array<double, 3> states_after(const Mode& m, double dt, double i) const;
    FilterVoltages output(const Mode& m, const std::array<double, 3>& x, double i) const;

    FilterValues values_;
    std::array<int, 3> group_{};         // node to merged group
    std::array<int, 3> state_of_group_{}; // group to state index, -1 when algebraic
    std::array<double, 3> group_c_{};
    int groups_ = 0;
    Mode free_, held_;
    std::array<double, 3> x_{};          // state voltages
};

}  // namespace herzlock
