// ----------------------------------------------------------------------------
// signal.hpp : helpers on a nonuniform time grid
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace gondo::meas {

// a - b sample by sample (b may be empty: then a itself).
std::vector<double> difference(const std::vector<double>& a, const std::vector<double>& b);

// Linear interpolation of y(t) at tq, for t strictly increasing and
// t.front() <= tq <= t.back().
double interpolate(const std::vector<double>& t, const std::vector<double>& y, double tq);

// Mean of y over [from, to] by trapezoidal integration on the nonuniform
// grid, the ends interpolated; needs t.front() <= from < to <= t.back().
double mean_over(const std::vector<double>& t, const std::vector<double>& y, double from,
                 double to);

// Walks forward through t for a rising sequence of query times, so that
// many look-ups cost one pass over the data.
class ForwardInterpolator {
public:
    ForwardInterpolator(const std::vector<double>& t, const std::vector<double>& y);
    double at(double tq);  // tq must not decrease from call to call

private:
    const std::vector<double>& t_;
    const std::vector<double>& y_;
    std::size_t i_ = 0;  // t_[i_] <= tq < t_[i_ + 1] for the last tq
};

}  // namespace gondo::meas
