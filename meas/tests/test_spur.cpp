// ----------------------------------------------------------------------------
// test_spur.cpp : reference spur cases
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "signals.hpp"

#include "error.hpp"
#include "spur.hpp"

using namespace gondo::meas;
using gondo::test::jittered_grid;
using gondo::test::kPi;
using gondo::test::sample;

namespace {

constexpr double kFc = 1.6e9;    // carrier
constexpr double kFref = 40e6;   // reference: carrier = 40 fref
constexpr double kT0 = 100e-9;   // analysis starts here, not at the record's start
constexpr int kCycles = 10;      // as the spur figure is taken

double amplitude(double dbc) { return std::pow(10.0, dbc / 20); }

// A 0.4 V carrier about 0.45 V with sidebands at fc + k_upper fref (upper_dbc)
// and fc - k_lower fref (lower_dbc), 400 ns on a grid of 6.25 ps +- 30 %.
SpurResult measure(double upper_dbc, double lower_dbc, int k_upper = 1, int k_lower = 1) {
    std::vector<double> t = jittered_grid(400e-9, 6.25e-12, 0.3, 5);
    double au = 0.4 * amplitude(upper_dbc), al = 0.4 * amplitude(lower_dbc);
    std::vector<double> y = sample(t, [&](double x) {
        return 0.45 + 0.4 * std::sin(2 * kPi * kFc * x) +
               au * std::sin(2 * kPi * (kFc + k_upper * kFref) * x + 0.7) +
               al * std::sin(2 * kPi * (kFc - k_lower * kFref) * x + 1.9);
    });
    return measure_spur(t, y, {kT0, kCycles, kFref});
}

}  // namespace

TEST(lower_sideband_larger_is_picked) {
    SpurResult s = measure(-50, -30);
    CHECK_NEAR(s.spur_dbc, -30.0, 0.05);
    CHECK_NEAR(s.spur_offset_hz, -kFref, 1e-3);
    CHECK_NEAR(s.carrier_hz, kFc, 1e3);
}

TEST(upper_sideband_larger_is_picked) {
    SpurResult s = measure(-30, -50);
    CHECK_NEAR(s.spur_dbc, -30.0, 0.05);
    CHECK_NEAR(s.spur_offset_hz, kFref, 1e-3);
}

TEST(spur_level_is_not_off_by_a_factor) {
    SpurResult s = measure(-50, -70);
    CHECK_NEAR(s.spur_dbc, -50.0, 0.05);  // amplitude vs power or x2 slips show as dB
}

TEST(higher_harmonic_spur_is_found) {
    SpurResult s = measure(-45, -60, 3, 1);
    CHECK_NEAR(s.spur_dbc, -45.0, 0.05);
    CHECK_NEAR(s.spur_offset_hz, 3 * kFref, 1e-3);
}

// A tone between bins: y = carrier at fc + carrier_shift plus a -40 dBc tone
// at fc + kFref + spur_shift.
SpurResult measure_off_bin(double carrier_shift, double spur_shift) {
    std::vector<double> t = jittered_grid(400e-9, 6.25e-12, 0.3, 5);
    double fc = kFc + carrier_shift, fs = kFc + kFref + spur_shift, a = 0.4 * amplitude(-40);
    std::vector<double> y = sample(t, [&](double x) {
        return 0.4 * std::sin(2 * kPi * fc * x) + a * std::sin(2 * kPi * fs * x + 0.7);
    });
    return measure_spur(t, y, {kT0, kCycles, kFref});
}

TEST(power_is_summed_over_the_tone_not_one_bin) {
    const double bin = kFref / kCycles;
    // half a bin off: one bin alone would lose 0.8 dB of the spur
    CHECK_NEAR(measure_off_bin(0, 0.5 * bin).spur_dbc, -40.0, 0.05);
    CHECK_NEAR(measure_off_bin(0, 0.25 * bin).spur_dbc, -40.0, 0.05);
}

TEST(off_bin_carrier_frequency_from_its_power_centre) {
    const double bin = kFref / kCycles;
    SpurResult s = measure_off_bin(0.3 * bin, 0.3 * bin);
    CHECK_NEAR(s.carrier_hz, kFc + 0.3 * bin, 0.05 * bin);
    CHECK_NEAR(s.spur_dbc, -40.0, 0.05);
}

TEST(clean_carrier_is_floor_limited_not_infinite) {
    std::vector<double> t = jittered_grid(400e-9, 6.25e-12, 0.3, 5);
    std::vector<double> y =
        sample(t, [](double x) { return 0.45 + 0.4 * std::sin(2 * kPi * kFc * x); });
    SpurResult s = measure_spur(t, y, {kT0, kCycles, kFref});
    CHECK(std::isfinite(s.spur_dbc));
    CHECK(s.spur_dbc < -90);
    CHECK(s.spur_dbc >= -300);
}

TEST(window_spacing_and_sizes) {
    CHECK(fft_size_at_least(1000) == 1000);
    CHECK(fft_size_at_least(1001) == 1024);
    CHECK(fft_size_at_least(7) == 8);
    std::vector<double> w = blackman_harris(8);
    CHECK_NEAR(w[0], 0.35875 - 0.48829 + 0.14128 - 0.01168, 1e-12);
    CHECK_NEAR(w[4], 1.0, 1e-12);  // periodic window peaks at m / 2
}

TEST(bad_windows_fail_clearly) {
    std::vector<double> t{0, 1e-6}, y{0, 1};
    CHECK_THROWS(MeasError, measure_spur(t, y, {0.0, 4, kFref}), "too few");
    CHECK_THROWS(MeasError, measure_spur(t, y, {0.9e-6, kCycles, kFref}), "not inside the record");
    std::vector<double> flat{0.5, 0.5};
    CHECK_THROWS(MeasError, measure_spur(t, flat, {0.0, kCycles, kFref}), "no carrier");
}
