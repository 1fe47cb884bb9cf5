#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace herzlock {

// Eq. (1).
WindowErrors window_errors(const std::vector<double>& fb, double f_target, int cycles, double t_from) {
    if (!(f_target > 0) || cycles < 1) throw std::invalid_argument("window errors: f_target > 0 and cycles >= 1");
    WindowErrors w;
    const auto first = std::lower_bound(fb.begin(), fb.end(), t_from);
    const std::size_t start = static_cast<std::size_t>(first - fb.begin());
    for (std::size_t i = start + static_cast<std::size_t>(cycles); i < fb.size(); ++i) {
        const double span = fb[i] - fb[i - static_cast<std::size_t>(cycles)];
        w.t_end.push_back(fb[i]);
        w.ppm.push_back((cycles / span / f_target - 1.0) * 1e6);
    }
    return w;
}

Settle settle(const WindowErrors& w, double bound_ppm, double tail) {
    Settle s;
    if (w.t_end.empty()) return s;
    std::size_t after = 0;  // first window that ends after the settle time
    for (std::size_t i = 0; i < w.ppm.size(); ++i)
        if (std::abs(w.ppm[i]) > bound_ppm) after = i + 1;
    s.t = after == 0 ? w.t_end.front() : w.t_end[after - 1];
    for (std::size_t i = after; i < w.ppm.size(); ++i) s.worst_tail_ppm = std::max(s.worst_tail_ppm, std::abs(w.ppm[i]));
    s.held = after < w.ppm.size() && w.t_end.back() - s.t >= tail;
    return s;
}

std::vector<PairedError> paired_errors(const std::vector<double>& ref, const std::vector<double>& fb) {
    std::vector<PairedError> out;
    if (ref.empty() || fb.empty()) return out;
    const auto hi = std::lower_bound(ref.begin(), ref.end(), fb.front());
    std::size_t first = static_cast<std::size_t>(hi - ref.begin());
    if (first == ref.size() || (first > 0 && fb.front() - ref[first - 1] <= ref[first] - fb.front())) --first;
    for (std::size_t k = 0; k < fb.size() && first + k < ref.size(); ++k)
        out.push_back({ref[first + k], fb[k] - ref[first + k]});
    return out;
}

}  // namespace herzlock
