// ----------------------------------------------------------------------------
// signal.cpp : helpers on a nonuniform time grid
// ----------------------------------------------------------------------------
#include "signal.hpp"

#include <algorithm>

namespace gondo::meas {

namespace {

// y on the straight line through (t0, y0) and (t1, y1), at tq.
double lerp(double t0, double y0, double t1, double y1, double tq) {
    return y0 + (y1 - y0) * (tq - t0) / (t1 - t0);
}

}  // namespace

std::vector<double> difference(const std::vector<double>& a, const std::vector<double>& b) {
    if (b.empty()) return a;
    std::vector<double> d(a.size());
    for (std::size_t i = 0; i < a.size(); ++i) d[i] = a[i] - b[i];
    return d;
}

double interpolate(const std::vector<double>& t, const std::vector<double>& y, double tq) {
    auto hi = std::upper_bound(t.begin(), t.end(), tq);
    if (hi == t.begin()) return y.front();
    if (hi == t.end()) return y.back();
    std::size_t i = static_cast<std::size_t>(hi - t.begin()) - 1;
    return lerp(t[i], y[i], t[i + 1], y[i + 1], tq);
}

double mean_over(const std::vector<double>& t, const std::vector<double>& y, double from,
                 double to) {
    // Trapezoids between the points (from, interior samples..., to).
    double t_prev = from, y_prev = interpolate(t, y, from), area = 0;
    auto first = std::upper_bound(t.begin(), t.end(), from);
    for (auto it = first; it != t.end() && *it < to; ++it) {
        double y_here = y[static_cast<std::size_t>(it - t.begin())];
        area += 0.5 * (y_prev + y_here) * (*it - t_prev);
        t_prev = *it;
        y_prev = y_here;
    }
    area += 0.5 * (y_prev + interpolate(t, y, to)) * (to - t_prev);
    return area / (to - from);
}

ForwardInterpolator::ForwardInterpolator(const std::vector<double>& t, const std::vector<double>& y)
    : t_(t), y_(y) {}

double ForwardInterpolator::at(double tq) {
    if (tq <= t_.front()) return y_.front();
    if (tq >= t_.back()) return y_.back();
    while (t_[i_ + 1] <= tq) ++i_;
    return lerp(t_[i_], y_[i_], t_[i_ + 1], y_[i_ + 1], tq);
}

}  // namespace gondo::meas
