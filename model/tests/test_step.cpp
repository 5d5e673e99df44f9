// ----------------------------------------------------------------------------
// test_step.cpp : step runs at the transistor loop's zero and gain
// ----------------------------------------------------------------------------
#include "check.hpp"

#include "error.hpp"
#include "fit.hpp"
#include "runs.hpp"

#include <algorithm>
#include <cmath>

using namespace gondo::model;

namespace {

constexpr int kBand = 12;
constexpr long kZeroWord = 6314460;    // fine 1541, fraction 2524
constexpr double kBeta = 9500;

Fit case_fit() { return read_fit(GONDO_MODEL_CASES "/tt.fit"); }

StepSetup held_at_zero(const Fit& fit) {
    StepSetup setup;
    setup.band = kBand;
    setup.preset_word = kZeroWord;
    setup.zero_word = static_cast<double>(kZeroWord);
    setup.kp = kp_counts(fit, kBand, setup.zero_word, kBeta);
    setup.step_s = 0;
    setup.cycles = 1000;
    return setup;
}

}  // namespace

// The fit's own zero lies about 39 LSB below the word, so the shift is large
TEST(shifted_band_has_the_given_zero_drift_word) {
    Fit fit = case_fit();
    double own = zero_drift_word(fit, kBand);
    CHECK(std::fabs(own - kZeroWord) > 20 * kWordOne);

    StepRun run = run_step(fit, 1, held_at_zero(fit));
    Fit shifted = fit;
    for (double& hz : shifted.frequency[kBand]) hz += run.offset_hz;
    CHECK_NEAR(zero_drift_word(shifted, kBand), static_cast<double>(kZeroWord), 1.0);
}

// Started on the flip point at the zero-drift word, the loop stays there
TEST(zero_step_at_the_zero_word_holds_the_flip_point) {
    Fit fit = case_fit();
    StepRun run = run_step(fit, 1, held_at_zero(fit));
    CHECK(run.trace.size() == 1000);
    double worst = 0;
    for (const Cycle& c : run.trace) worst = std::max(worst, std::fabs(c.error - fit.sampler_flip_s));
    CHECK(worst < 0.5e-12);
    CHECK_NEAR(run.start_error_s * 1e12, 0.0, 0.01);
    CHECK_NEAR((run.final_error_s - fit.sampler_flip_s) * 1e12, 0.0, 0.2);

    // Without the shift the same start drifts off and the loop slips
    StepSetup unshifted = held_at_zero(fit);
    unshifted.zero_word = -1;
    CHECK_THROWS(ModelError, run_step(fit, 1, unshifted), "left tracking");
}

// 128 LSB between the rows of fine 1536 and 1664, times the dither unit
TEST(kp_from_beta_uses_the_table_around_the_zero_word) {
    Fit fit = case_fit();
    double unit = (1.599047490e9 - 1.595440886e9) / 128 * fit.dither_unit_lsb;
    CHECK_NEAR(dither_unit_hz(fit, kBand, kZeroWord), unit, 1e-3);
    int kp = kp_counts(fit, kBand, kZeroWord, kBeta);
    CHECK(kp == 1386);
    CHECK_NEAR(kp * unit / kWordOne, kBeta, 0.5 * unit / kWordOne);
    CHECK_THROWS(ModelError, kp_counts(fit, kBand, kZeroWord, 1e6), "outside 1..4095");
}
