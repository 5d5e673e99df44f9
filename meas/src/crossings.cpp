// ----------------------------------------------------------------------------
// crossings.cpp : rising level crossings and their period
// ----------------------------------------------------------------------------
#include "crossings.hpp"

#include "error.hpp"


namespace gondo::meas {

std::vector<double> rising_crossings(const std::vector<double>& t, const std::vector<double>& y,
                                     double level) {
    std::vector<double> times;
    for (std::size_t i = 0; i + 1 < t.size(); ++i) {
        double below = y[i] - level;      // < 0 before the crossing
        double above = y[i + 1] - level;  // >= 0 after it
        if (below < 0 && above >= 0) {
            double fraction = -below / (above - below);
            times.push_back(t[i] + fraction * (t[i + 1] - t[i]));
        }
    }
    return times;
}

std::vector<double> within(const std::vector<double>& times, double from, double to) {
    std::vector<double> kept;
    for (double x : times)
        if (x >= from && x <= to) kept.push_back(x);
    return kept;
}

LineFit fit_index_line(const std::vector<double>& times) {
    const double n = static_cast<double>(times.size());
    const double k_mean = (n - 1) / 2;
    double t_mean = 0;
    for (double x : times) t_mean += x;
    t_mean /= n;
    double sum_kt = 0, sum_kk = 0;
    for (std::size_t k = 0; k < times.size(); ++k) {
        double dk = static_cast<double>(k) - k_mean;
        sum_kt += dk * (times[k] - t_mean);
        sum_kk += dk * dk;
    }
    double slope = sum_kt / sum_kk;
    return {t_mean - slope * k_mean, slope};
}

FreqResult measure_freq(const std::vector<double>& t, const std::vector<double>& y, double level,
                        double from, double to) {
    std::vector<double> times = within(rising_crossings(t, y, level), from, to);
    if (times.empty())
        throw MeasError("no rising crossings of level " + num(level) + " found");
    if (times.size() < 2)
        throw MeasError("only one rising crossing of level " + num(level) +
                        " found; need at least 2 for a frequency");
    double period = fit_index_line(times).slope;
    return {1.0 / period, period, times.size()};
}

}  // namespace gondo::meas
