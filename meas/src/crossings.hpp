// ----------------------------------------------------------------------------
// crossings.hpp : rising level crossings and their period
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace gondo::meas {

// Times where y rises through `level`: y[i] < level <= y[i+1], placed on the
// straight line between the two samples.
std::vector<double> rising_crossings(const std::vector<double>& t, const std::vector<double>& y,
                                     double level);

// The crossings with from <= time <= to.
std::vector<double> within(const std::vector<double>& times, double from, double to);

// Least-squares line time_k = intercept + slope * k over k = 0, 1, ...
// Needs at least two times.
struct LineFit {
    double intercept;
    double slope;
};
LineFit fit_index_line(const std::vector<double>& times);

struct FreqResult {
    double freq_hz;
    double period_s;
    std::size_t crossings;
};

// Frequency of y from its rising crossings of `level` in [from, to]; the
// period is the least-squares slope of crossing time against index.
// Throws MeasError when fewer than two crossings are found.
FreqResult measure_freq(const std::vector<double>& t, const std::vector<double>& y, double level,
                        double from, double to);

}  // namespace gondo::meas
