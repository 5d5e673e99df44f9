// ----------------------------------------------------------------------------
// test_freq.cpp : crossing and frequency cases
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "signals.hpp"

#include "crossings.hpp"
#include "error.hpp"

#include <limits>

using namespace gondo::meas;
using gondo::test::jittered_grid;
using gondo::test::kPi;
using gondo::test::sample;

namespace {

constexpr double kInf = std::numeric_limits<double>::infinity();
constexpr double kF = 1.6e9;  // DCO frequency
constexpr double kPhase = 0.3;  // first rising crossing at kPhase / (2 pi f)

// 2000 cycles of a 1.6 GHz sine about 0.45 V on a grid of 12.5 ps +- 40 %.
struct Sine {
    std::vector<double> t = jittered_grid(2000 / kF, 12.5e-12, 0.4, 7);
    std::vector<double> y =
        sample(t, [](double x) { return 0.45 + 0.4 * std::sin(2 * kPi * kF * x - kPhase); });
};

}  // namespace

TEST(crossing_is_interpolated_on_the_segment) {
    std::vector<double> t{0, 1, 2, 3, 4}, y{0, 0, 2, 2, 0};
    std::vector<double> c = rising_crossings(t, y, 0.5);
    CHECK(c.size() == 1);       // the falling edge at 3..4 is not counted
    CHECK_NEAR(c[0], 1.25, 1e-15);
}

TEST(a_sample_on_the_level_counts_once) {
    std::vector<double> t{0, 1, 2, 3}, y{-1, 0, 1, 2};
    std::vector<double> c = rising_crossings(t, y, 0.0);
    CHECK(c.size() == 1);
    CHECK_NEAR(c[0], 1.0, 1e-15);
}

TEST(line_fit_of_evenly_spaced_times) {
    LineFit f = fit_index_line({5e-9, 7e-9, 9e-9, 11e-9});
    CHECK_NEAR(f.slope, 2e-9, 1e-22);
    CHECK_NEAR(f.intercept, 5e-9, 1e-22);
}

TEST(sine_1g6_on_nonuniform_grid_within_1ppm) {
    Sine s;
    FreqResult f = measure_freq(s.t, s.y, 0.45, -kInf, kInf);
    CHECK(f.crossings == 2000);
    CHECK_NEAR(f.freq_hz, kF, 1e-6 * kF);
    CHECK_NEAR(f.period_s, 1 / kF, 1e-6 / kF);
}

TEST(sine_off_centre_level_still_within_1ppm) {
    Sine s;  // level 0.7 V: crossings away from the inflection point
    FreqResult f = measure_freq(s.t, s.y, 0.7, -kInf, kInf);
    CHECK(f.crossings == 2000);
    CHECK_NEAR(f.freq_hz, kF, 1e-6 * kF);
}

TEST(differential_signal_with_minus) {
    Sine s;
    std::vector<double> p = s.y, n = s.y;
    for (std::size_t i = 0; i < p.size(); ++i) n[i] = 0.9 - p[i];
    std::vector<double> d(p.size());
    for (std::size_t i = 0; i < p.size(); ++i) d[i] = p[i] - n[i];
    FreqResult f = measure_freq(s.t, d, 0.0, -kInf, kInf);
    CHECK(f.crossings == 2000);
    CHECK_NEAR(f.freq_hz, kF, 1e-6 * kF);
}

TEST(window_keeps_only_its_crossings) {
    Sine s;
    double first = kPhase / (2 * kPi * kF);
    // crossings 100 .. 199 lie within [first + 99.5 T, first + 199.5 T]
    FreqResult f = measure_freq(s.t, s.y, 0.45, first + 99.5 / kF, first + 199.5 / kF);
    CHECK(f.crossings == 100);
    CHECK_NEAR(f.freq_hz, kF, 1e-6 * kF);
}

TEST(no_or_one_crossing_fails_clearly) {
    std::vector<double> t{0, 1, 2}, flat{0, 0, 0}, once{0, 1, 1};
    CHECK_THROWS(MeasError, measure_freq(t, flat, 0.5, -kInf, kInf), "no rising crossings");
    CHECK_THROWS(MeasError, measure_freq(t, once, 0.5, -kInf, kInf), "only one rising crossing");
}
