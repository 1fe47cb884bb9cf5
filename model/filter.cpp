#include "filter.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <vector>

namespace herzlock {

namespace {

using Matrix = std::vector<std::vector<double>>;

Matrix zeros(std::size_t rows, std::size_t cols) { return Matrix(rows, std::vector<double>(cols, 0.0)); }

Matrix multiply(const Matrix& a, const Matrix& b) {
    Matrix c = zeros(a.size(), b.empty() ? 0 : b[0].size());
    for (std::size_t i = 0; i < a.size(); ++i)
        for (std::size_t k = 0; k < b.size(); ++k)
            for (std::size_t j = 0; j < c[i].size(); ++j) c[i][j] += a[i][k] * b[k][j];
    return c;
}

// A^-1 B by Gauss-Jordan with partial pivoting (A at most 3 x 3).
Matrix solve(Matrix a, Matrix b) {
    const std::size_t n = a.size();
    for (std::size_t col = 0; col < n; ++col) {
        std::size_t pivot = col;
        for (std::size_t r = col + 1; r < n; ++r)
            if (std::abs(a[r][col]) > std::abs(a[pivot][col])) pivot = r;
        if (!(std::abs(a[pivot][col]) > 0)) throw std::runtime_error("filter: a node without capacitance floats");
        std::swap(a[col], a[pivot]);
        std::swap(b[col], b[pivot]);
        for (std::size_t r = 0; r < n; ++r) {
            if (r == col) continue;
            const double f = a[r][col] / a[col][col];
            for (std::size_t j = 0; j < n; ++j) a[r][j] -= f * a[col][j];
            for (std::size_t j = 0; j < b[r].size(); ++j) b[r][j] -= f * b[col][j];
        }
    }
    for (std::size_t r = 0; r < n; ++r)
        for (double& v : b[r]) v /= a[r][r];
    return b;
}

// Symmetric eigenproblem by cyclic Jacobi rotations: s = q diag(lambda) q^T.
void eigen_symmetric(Matrix s, std::vector<double>& lambda, Matrix& q) {
    const std::size_t n = s.size();
    q = zeros(n, n);
    for (std::size_t i = 0; i < n; ++i) q[i][i] = 1;
    for (int sweep = 0; sweep < 60; ++sweep) {
        double off = 0, scale = 0;
        for (std::size_t i = 0; i < n; ++i)
            for (std::size_t j = 0; j < n; ++j) (i == j ? scale : off) += s[i][j] * s[i][j];
        if (off <= 1e-30 * scale) break;
        for (std::size_t p = 0; p < n; ++p)
            for (std::size_t r = p + 1; r < n; ++r) {
                if (s[p][r] == 0) continue;
                const double theta = (s[r][r] - s[p][p]) / (2 * s[p][r]);
                const double t = (theta >= 0 ? 1 : -1) / (std::abs(theta) + std::sqrt(theta * theta + 1));
                const double c = 1 / std::sqrt(t * t + 1), sn = t * c;
                for (std::size_t k = 0; k < n; ++k) {
                    const double skp = s[k][p], skr = s[k][r];
                    s[k][p] = c * skp - sn * skr;
                    s[k][r] = sn * skp + c * skr;
                }
                for (std::size_t k = 0; k < n; ++k) {
                    const double spk = s[p][k], srk = s[r][k];
                    s[p][k] = c * spk - sn * srk;
                    s[r][k] = sn * spk + c * srk;
                }
                for (std::size_t k = 0; k < n; ++k) {
                    const double qkp = q[k][p], qkr = q[k][r];
                    q[k][p] = c * qkp - sn * qkr;
                    q[k][r] = sn * qkp + c * qkr;
                }
            }
    }
    lambda.resize(n);
    for (std::size_t i = 0; i < n; ++i) lambda[i] = s[i][i];
}

// (1 - exp(-lambda t)) / lambda, and t when lambda t is negligible.
double charge_factor(double lambda, double t) {
    const double x = lambda * t;
    if (std::abs(x) < 1e-12) return t;
    return -std::expm1(-x) / lambda;
}

constexpr int kC1 = 0, kPump = 1, kTune = 2;

}  // namespace

LoopFilter::LoopFilter(const FilterValues& v) : values_(v) {
    if (!(v.c1 > 0 && v.c2 >= 0 && v.c3 >= 0 && v.r1 >= 0 && v.r3 >= 0 && v.r_hold > 0))
        throw std::invalid_argument("filter: c1 > 0, c2, c3, r1, r3 >= 0 and r_hold > 0 are needed");

    // ---- NODE MERGING
    group_ = {kC1, kPump, kTune};
    if (v.r1 == 0) group_[kC1] = kPump;
    if (v.r3 == 0) group_[kTune] = kPump;
    std::array<int, 3> index{-1, -1, -1};
    groups_ = 0;
    for (int node = 0; node < 3; ++node)
        if (index[group_[node]] < 0) index[group_[node]] = groups_++;
    for (int node = 0; node < 3; ++node) group_[node] = index[group_[node]];

    const double caps[3] = {v.c1, v.c2, v.c3};
    group_c_ = {0, 0, 0};
    for (int node = 0; node < 3; ++node) group_c_[group_[node]] += caps[node];
    int states = 0;
    for (int g = 0; g < groups_; ++g) state_of_group_[g] = group_c_[g] > 0 ? states++ : -1;

    free_ = build(false);
    held_ = build(true);
    set_capacitors(v.vmid, v.vmid, v.vmid);
}

LoopFilter::Mode LoopFilter::build(bool hold) const {
    const FilterValues& v = values_;
    const int n = groups_;

    // ---- NODAL MATRICES, eq. (1)
    Matrix g = zeros(n, n), b = zeros(n, 2);
    auto conductance = [&](int na, int nb, double gval) {
        const int a = group_[na], c = group_[nb];
        if (a == c) return;
        g[a][a] += gval;
        g[c][c] += gval;
        g[a][c] -= gval;
        g[c][a] -= gval;
    };
    if (v.r1 > 0) conductance(kC1, kPump, 1 / v.r1);
    if (v.r3 > 0) conductance(kPump, kTune, 1 / v.r3);
    const int gp = group_[kPump];
    b[gp][0] = 1;
    if (hold) {
        g[gp][gp] += 1 / v.r_hold;
        b[gp][1] = 1 / v.r_hold;
    }

    // ---- KRON REDUCTION OF THE ALGEBRAIC NODES
    std::vector<int> dyn, alg;
    for (int k = 0; k < n; ++k) (state_of_group_[k] >= 0 ? dyn : alg).push_back(k);
    const std::size_t nd = dyn.size(), na = alg.size();
    auto pick = [](const Matrix& m, const std::vector<int>& rows, const std::vector<int>& cols) {
        Matrix out = zeros(rows.size(), cols.size());
        for (std::size_t i = 0; i < rows.size(); ++i)
            for (std::size_t j = 0; j < cols.size(); ++j) out[i][j] = m[rows[i]][cols[j]];
        return out;
    };
    const std::vector<int> inputs{0, 1};
    Matrix gr = pick(g, dyn, dyn), br = pick(b, dyn, inputs);
    Matrix alg_from_x = zeros(na, nd), alg_from_u = zeros(na, 2);  // x_a = alg_from_x x_d + alg_from_u u
    if (na > 0) {
        const Matrix gaa = pick(g, alg, alg), gad = pick(g, alg, dyn), gda = pick(g, dyn, alg);
        const Matrix ba = pick(b, alg, inputs);
        const Matrix gaa_gad = solve(gaa, gad), gaa_ba = solve(gaa, ba);
        const Matrix corr_g = multiply(gda, gaa_gad), corr_b = multiply(gda, gaa_ba);
        for (std::size_t i = 0; i < nd; ++i) {
            for (std::size_t j = 0; j < nd; ++j) gr[i][j] -= corr_g[i][j];
            for (std::size_t j = 0; j < 2; ++j) br[i][j] -= corr_b[i][j];
        }
        for (std::size_t i = 0; i < na; ++i) {
            for (std::size_t j = 0; j < nd; ++j) alg_from_x[i][j] = -gaa_gad[i][j];
            for (std::size_t j = 0; j < 2; ++j) alg_from_u[i][j] = gaa_ba[i][j];
        }
    }

    // ---- SYMMETRIC FORM AND MODES, eq. (2)
    std::vector<double> root(nd);
    for (std::size_t i = 0; i < nd; ++i) root[i] = std::sqrt(group_c_[dyn[i]]);
    Matrix s = zeros(nd, nd);
    for (std::size_t i = 0; i < nd; ++i)
        for (std::size_t j = 0; j < nd; ++j) s[i][j] = gr[i][j] / (root[i] * root[j]);
    std::vector<double> lambda;
    Matrix q;
    eigen_symmetric(s, lambda, q);

    Mode m;
    m.states = static_cast<int>(nd);
    for (std::size_t k = 0; k < nd; ++k) {
        m.lambda[k] = std::max(0.0, lambda[k]);
        for (std::size_t i = 0; i < nd; ++i) {
            m.to_modal[k][i] = q[i][k] * root[i];
            m.from_modal[i][k] = q[i][k] / root[i];
        }
        for (std::size_t i = 0; i < nd; ++i) {
            m.beta_i[k] += q[i][k] * br[i][0] / root[i];
            m.beta_vmid[k] += q[i][k] * br[i][1] / root[i];
        }
    }

    // ---- NODE VOLTAGES FROM STATES AND INPUTS
    for (int node = 0; node < 3; ++node) {
        const int grp = group_[node];
        const int st = state_of_group_[grp];
        if (st >= 0) {
            m.out_x[node][st] = 1;
            continue;
        }
        std::size_t row = 0;
        while (alg[row] != grp) ++row;
        for (std::size_t j = 0; j < nd; ++j) m.out_x[node][j] = alg_from_x[row][j];
        m.out_i[node] = alg_from_u[row][0];
        m.out_vmid[node] = alg_from_u[row][1];
    }
    return m;
}

void LoopFilter::set_capacitors(double v_c1, double v_c2, double v_c3) {
    const double caps[3] = {values_.c1, values_.c2, values_.c3};
    const double volts[3] = {v_c1, v_c2, v_c3};
    std::array<double, 3> charge{0, 0, 0};
    for (int node = 0; node < 3; ++node) charge[group_[node]] += caps[node] * volts[node];
    x_ = {0, 0, 0};
    for (int g = 0; g < groups_; ++g)
        if (state_of_group_[g] >= 0) x_[state_of_group_[g]] = charge[g] / group_c_[g];
}

// Eq. (3).
std::array<double, 3> LoopFilter::states_after(const Mode& m, double dt, double i) const {
    std::array<double, 3> z{}, x{};
    for (int k = 0; k < m.states; ++k) {
        double zk = 0;
        for (int j = 0; j < m.states; ++j) zk += m.to_modal[k][j] * x_[j];
        const double drive = m.beta_i[k] * i + m.beta_vmid[k] * values_.vmid;
        z[k] = std::exp(-m.lambda[k] * dt) * zk + charge_factor(m.lambda[k], dt) * drive;
    }
    for (int j = 0; j < m.states; ++j)
        for (int k = 0; k < m.states; ++k) x[j] += m.from_modal[j][k] * z[k];
    return x;
}

FilterVoltages LoopFilter::output(const Mode& m, const std::array<double, 3>& x, double i) const {
    double v[3];
    for (int node = 0; node < 3; ++node) {
        v[node] = m.out_i[node] * i + m.out_vmid[node] * values_.vmid;
        for (int j = 0; j < m.states; ++j) v[node] += m.out_x[node][j] * x[j];
    }
    return {v[kC1], v[kPump], v[kTune]};
}

FilterVoltages LoopFilter::voltages(double i, bool hold) const {
    return output(hold ? held_ : free_, x_, i);
}

FilterVoltages LoopFilter::voltages_after(double dt, double i, bool hold) const {
    const Mode& m = hold ? held_ : free_;
    return output(m, states_after(m, dt, i), i);
}

double LoopFilter::step_limit(double i, bool hold, double tol, double fraction) const {
    const Mode& m = hold ? held_ : free_;
    double limit = HUGE_VAL;
    for (int k = 0; k < m.states; ++k) {
        if (!(m.lambda[k] > 0)) continue;
        double zk = 0, gain = 0;
        for (int j = 0; j < m.states; ++j) {
            zk += m.to_modal[k][j] * x_[j];
            gain += m.out_x[kTune][j] * m.from_modal[j][k];
        }
        const double settled = (m.beta_i[k] * i + m.beta_vmid[k] * values_.vmid) / m.lambda[k];
        if (std::abs(gain * (zk - settled)) > tol) limit = std::min(limit, fraction / m.lambda[k]);
    }
    return limit;
}

void LoopFilter::add_charge(double q) {
    const int st = state_of_group_[group_[kPump]];
    if (st < 0) throw std::logic_error("filter: a charge on a pump node without capacitance");
    x_[st] += q / group_c_[group_[kPump]];
}

void LoopFilter::advance(double dt, double i, bool hold) {
    x_ = states_after(hold ? held_ : free_, dt, i);
}

}  // namespace herzlock
