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

// Two white inputs through known filters and a white rest: each coherent
// part holds its filter's power, and an input not in y holds none
TEST(coherent_parts_split_the_output_by_source) {
    std::mt19937_64 random(11);
    std::normal_distribution<double> gaussian(0.0, 1.0);
    std::size_t n = 1 << 20;
    std::vector<double> a(n), b(n), stranger(n), y(n);
    for (std::size_t i = 0; i < n; ++i) {
        a[i] = gaussian(random);
        b[i] = gaussian(random);
        stranger[i] = gaussian(random);
    }
    for (std::size_t i = 1; i < n; ++i)
        y[i] = 0.5 * a[i] + 0.3 * a[i - 1] - 0.2 * b[i] + 0.4 * gaussian(random);
    double fs = 1e8, top = fs / 2;
    auto part = [&](const std::vector<double>& x) {
        CrossSpectrum s = welch(x, y, 4096, fs);
        return integrate_density(s.frequency, coherent_density(s), 0, top);
    };
    CrossSpectrum whole = welch(y, y, 4096, fs);
    double total = integrate_density(whole.frequency, whole.syy, 0, top);
    CHECK_NEAR(total, 0.25 + 0.09 + 0.04 + 0.16, 0.01);
    CHECK_NEAR(part(a) / 0.34, 1.0, 0.02);
    CHECK_NEAR(part(b) / 0.04, 1.0, 0.05);
    CHECK(part(stranger) < 0.001);
}

// The estimate's own bias is taken off: with 255 segments, an input that
// explains 1% of y reads within 10% of that, where the raw |Sxy|^2 / Sxx
// would add about 0.4% of y.
TEST(coherent_part_of_a_weak_source_is_unbiased) {
    std::mt19937_64 random(5);
    std::normal_distribution<double> gaussian(0.0, 1.0);
    std::size_t n = 1 << 19;
    std::vector<double> weak(n), y(n);
    for (std::size_t i = 0; i < n; ++i) {
        weak[i] = gaussian(random);
        y[i] = 0.1 * weak[i] + gaussian(random);
    }
    CrossSpectrum s = welch(weak, y, 4096, 1e8);
    double part = integrate_density(s.frequency, coherent_density(s), 0, 5e7);
    CHECK_NEAR(part / 0.01, 1.0, 0.1);
}
