#pragma once

#include <cstddef>
#include <vector>

namespace herzlock {

// Linear interpolation in an ascending table, held at the end values outside it.
inline double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (at <= x.front()) return y.front();
    if (at >= x.back()) return y.back();
    std::size_t hi = 1;
    while (x[hi] < at) ++hi;
    const double w = (at - x[hi - 1]) / (x[hi] - x[hi - 1]);
    return y[hi - 1] + w * (y[hi] - y[hi - 1]);
}

}  // namespace herzlock
