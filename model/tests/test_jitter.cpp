// ----------------------------------------------------------------------------
// test_jitter.cpp : integrated jitter on known spectra
// ----------------------------------------------------------------------------
#include "check.hpp"

#include "error.hpp"
#include "spectrum.hpp"

#include <cmath>
#include <random>

using namespace gondo::model;

namespace {

constexpr double kPi = 3.14159265358979323846;

std::vector<double> grid(double step, std::size_t count) {
    std::vector<double> f(count);
    for (std::size_t k = 0; k < count; ++k) f[k] = step * static_cast<double>(k);
    return f;
}

}  // namespace

TEST(flat_density_integrates_exactly) {
    std::vector<double> f = grid(6103.515625, 8193);
    std::vector<double> d(f.size(), 2e-30);
    CHECK_NEAR(integrate_density(f, d, 10e3, 50e6) / 1e-30, 2 * (50e6 - 10e3), 1e-3);
}

TEST(sloped_density_integrates_exactly_with_ends_between_points) {
    std::vector<double> f = grid(1000.0, 101);
    std::vector<double> d(f.size());
    for (std::size_t k = 0; k < f.size(); ++k) d[k] = 3.0 + 0.002 * f[k];
    double low = 12345.6, high = 87654.3;
    double exact = 3.0 * (high - low) + 0.001 * (high * high - low * low);
    CHECK_NEAR(integrate_density(f, d, low, high), exact, 1e-6 * exact);
}

TEST(band_outside_the_spectrum_fails) {
    std::vector<double> f = grid(1000.0, 11), d(11, 1.0);
    CHECK_THROWS(ModelError, integrate_density(f, d, 5000, 20000), "outside the spectrum");
    CHECK_THROWS(ModelError, integrate_density(f, d, 5000, 5000), "empty band");
    std::vector<double> back = f;
    back[4] = back[3];
    CHECK_THROWS(ModelError, integrate_density(back, d, 1000, 2000), "do not increase");
}

// A tone on a bin centre: the Hann-windowed density holds its power A^2 / 2
TEST(welch_density_holds_a_tone_power) {
    std::size_t n = 1 << 16, segment = 4096;
    double fs = 1e8, amplitude = 3e-12, bin = fs / static_cast<double>(segment), tone = 200 * bin;
    std::vector<double> x(n);
    for (std::size_t i = 0; i < n; ++i)
        x[i] = amplitude * std::sin(2 * kPi * tone * static_cast<double>(i) / fs + 0.3);
    CrossSpectrum s = welch(x, x, segment, fs);
    double power = integrate_density(s.frequency, s.syy, tone - 10 * bin, tone + 10 * bin);
    // Trapezoids over the window's bins add exactly the bin sum
    CHECK_NEAR(std::sqrt(power) / (amplitude / std::sqrt(2.0)), 1.0, 1e-3);
}

TEST(welch_density_of_white_noise_holds_its_variance) {
    std::mt19937_64 random(7);
    std::normal_distribution<double> gaussian(0.0, 0.8e-12);
    std::vector<double> x(1 << 18);
    for (double& v : x) v = gaussian(random);
    CrossSpectrum s = welch(x, x, 1024, 1e8);
    double power = integrate_density(s.frequency, s.syy, 0, 5e7);
    CHECK_NEAR(std::sqrt(power) * 1e12, 0.8, 0.02);
    // Half the variance lies in the lower half of the band
    double lower = integrate_density(s.frequency, s.syy, 0, 2.5e7);
    CHECK_NEAR(lower / power, 0.5, 0.02);
}
