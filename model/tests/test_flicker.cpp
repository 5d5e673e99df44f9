// ----------------------------------------------------------------------------
// test_flicker.cpp : flicker FM level, slope and seeding
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "fit_text.hpp"

#include "error.hpp"
#include "flicker.hpp"
#include "loop.hpp"
#include "spectrum.hpp"

#include <cmath>
#include <vector>

using namespace gondo::model;
using gondo::test::fit_keys;
using gondo::test::fit_rows;

namespace {

constexpr double kPeriod = 10e-9;
constexpr double kRate = 1 / kPeriod;
constexpr double kCoefficient = 0.25;    // Hz^2/Hz at 1 Hz

// Mean of density * f over f (1 +- 10%), so a 1/f density gives its coefficient
double level_near(const CrossSpectrum& s, const std::vector<double>& density, double f) {
    double sum = 0;
    int count = 0;
    for (std::size_t k = 1; k < s.frequency.size(); ++k) {
        if (std::fabs(s.frequency[k] / f - 1) > 0.1) continue;
        sum += density[k] * s.frequency[k];
        ++count;
    }
    if (count == 0) throw ModelError("no bins near the frequency");
    return sum / count;
}

std::vector<double> drawn(std::uint64_t seed, std::size_t count) {
    FlickerFm flicker(kCoefficient, kPeriod, seed);
    std::vector<double> x(count);
    for (double& v : x) v = flicker.next();
    return x;
}

}  // namespace

TEST(design_density_is_one_over_f_within_1_db) {
    FlickerFm flicker(kCoefficient, kPeriod, 1);
    for (double f = 10e3; f <= 50e6; f *= 1.05) {
        double db = 10 * std::log10(flicker.density(f) * f / kCoefficient);
        CHECK_NEAR(db, 0.0, 1.0);
    }
}

// Level and slope of the drawn sequence against coefficient / f
TEST(drawn_sequence_has_the_level_and_slope) {
    std::vector<double> x = drawn(7, 1 << 22);
    CrossSpectrum s = welch(x, x, 16384, kRate);
    for (double f : {20e3, 200e3, 2e6, 20e6, 45e6}) {
        double db = 10 * std::log10(level_near(s, s.syy, f) / kCoefficient);
        CHECK_NEAR(db, 0.0, 1.5);
    }
    double low = level_near(s, s.syy, 20e3) / 20e3, high = level_near(s, s.syy, 20e6) / 20e6;
    CHECK_NEAR(std::log10(high / low) / 3, -1.0, 0.1);
}

TEST(seeds_repeat_and_differ) {
    CHECK(drawn(3, 1000) == drawn(3, 1000));
    CHECK(drawn(3, 1000) != drawn(4, 1000));
}

TEST(bad_settings_fail) {
    CHECK_THROWS(ModelError, FlickerFm(-1, kPeriod, 1), "flicker FM needs");
    CHECK_THROWS(ModelError, FlickerFm(1, 0, 1), "flicker FM needs");
}

// -118 dBc/Hz at 1 MHz is S_nu = 2 (1 MHz)^2 L = 3.17 Hz^2/Hz of white FM,
// and a 300 kHz corner adds 0.951 Hz^2/Hz of flicker FM at 1 MHz.
TEST(loop_draws_the_fit_levels) {
    Fit fit = parse_fit(fit_keys(1.0, "-118") + "dco_flicker_corner_hz = 300e3\n" + fit_rows(),
                        "flicker.fit");
    Loop loop(fit, LoopSettings{});
    std::vector<double> white, flicker;
    for (int n = 0; n < (1 << 18); ++n) {
        const Cycle& c = loop.step();
        white.push_back(c.dco_white_hz);
        flicker.push_back(c.dco_flicker_hz);
    }
    double white_density = 2e12 * std::pow(10.0, -11.8);
    CrossSpectrum w = welch(white, white, 4096, kRate);
    CHECK_NEAR(integrate_density(w.frequency, w.syy, 1e6, 49e6) / 48e6 / white_density, 1.0, 0.05);
    CrossSpectrum f = welch(flicker, flicker, 4096, kRate);
    CHECK_NEAR(10 * std::log10(level_near(f, f.syy, 1e6) / 1e6 / (white_density * 0.3)), 0.0, 1.0);

    // Without the corner the flicker is off, and the white stays as it was
    Loop plain(parse_fit(fit_keys(1.0, "-118") + fit_rows(), "white.fit"), LoopSettings{});
    for (int n = 0; n < 1000; ++n) {
        const Cycle& c = plain.step();
        CHECK(c.dco_flicker_hz == 0);
        CHECK(c.dco_white_hz == white[static_cast<std::size_t>(n)]);
    }
}
