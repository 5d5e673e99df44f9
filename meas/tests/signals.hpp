// ----------------------------------------------------------------------------
// signals.hpp : known test signals and a wrdata writer
// ----------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <string>
#include <vector>

namespace gondo::test {

constexpr double kPi = 3.14159265358979323846;

// A fixed pseudo-random sequence in [-1, 1] (same on every machine).
class Jitter {
public:
    explicit Jitter(std::uint64_t seed) : state_(seed) {}
    double next() {
        state_ = state_ * 6364136223846793005ULL + 1442695040888963407ULL;
        return static_cast<double>(state_ >> 11) / 4503599627370496.0 - 1.0;  // 2^52
    }

private:
    std::uint64_t state_;
};

// 0 .. t_end in steps of step * (1 +- spread), ending exactly on t_end; the
// times in `breakpoints` are added, as ngspice adds its source corners.
inline std::vector<double> jittered_grid(double t_end, double step, double spread,
                                         std::uint64_t seed,
                                         std::vector<double> breakpoints = {}) {
    Jitter jitter(seed);
    std::vector<double> t{0.0};
    while (t.back() + step * (1 + spread) < t_end)
        t.push_back(t.back() + step * (1 + spread * jitter.next()));
    t.push_back(t_end);
    for (double b : breakpoints)
        if (b > 0 && b < t_end) t.push_back(b);
    std::sort(t.begin(), t.end());
    t.erase(std::unique(t.begin(), t.end(), [](double a, double b) { return b - a < 1e-18; }),
            t.end());
    return t;
}

template <class F>
std::vector<double> sample(const std::vector<double>& t, F f) {
    std::vector<double> y(t.size());
    for (std::size_t i = 0; i < t.size(); ++i) y[i] = f(t[i]);
    return y;
}

// A train of trapezoid pulses 0 -> vhi: pulse k ramps up from starts[k] over
// `ramp`, stays high for `high`, ramps down over `ramp`. The rising edge passes
// vhi/2 at starts[k] + ramp/2.
inline double pulse_train(double t, const std::vector<double>& starts, double high, double ramp,
                          double vhi) {
    auto next = std::upper_bound(starts.begin(), starts.end(), t);
    if (next == starts.begin()) return 0.0;
    double tau = t - *(next - 1);
    if (tau < ramp) return vhi * tau / ramp;
    if (tau < ramp + high) return vhi;
    if (tau < 2 * ramp + high) return vhi * (1 - (tau - ramp - high) / ramp);
    return 0.0;
}

// Writes a wrdata file as ngspice does with wr_singlescale and wr_vecnames.
inline void write_wrdata(const std::string& path, const std::vector<std::string>& names,
                         const std::vector<std::vector<double>>& columns) {
    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) return;
    for (const auto& n : names) std::fprintf(f, " %-15s", n.c_str());
    std::fprintf(f, "\n");
    for (std::size_t i = 0; i < columns[0].size(); ++i) {
        for (const auto& c : columns) std::fprintf(f, " %.15e", c[i]);
        std::fprintf(f, " \n");
    }
    std::fclose(f);
}

inline void write_text(const std::string& path, const std::string& text) {
    std::FILE* f = std::fopen(path.c_str(), "w");
    if (!f) return;
    std::fputs(text.c_str(), f);
    std::fclose(f);
}

}  // namespace gondo::test
