// ----------------------------------------------------------------------------
// test_phase.cpp : DCO phase accumulator and divider known answers
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "fit_text.hpp"

#include "error.hpp"
#include "fit.hpp"
#include "loop.hpp"
#include "phase.hpp"
#include "runs.hpp"

#include <cmath>

using namespace gondo::model;

TEST(constant_frequency) {
    PhaseAccumulator phase(0.0, 0.25, 1.6e9);
    CHECK_NEAR(phase.theta_at(10e-9), 16.25, 1e-9);
    CHECK_NEAR(phase.time_at(16.25) * 1e12, 10000.0, 1e-6);
    CHECK_NEAR(phase.time_at(1.25) * 1e12, 625.0, 1e-6);
}

TEST(frequency_change_keeps_the_phase_continuous) {
    PhaseAccumulator phase(0.0, 0.0, 1.6e9);
    phase.set_frequency(5e-9, 1.7e9);
    CHECK_NEAR(phase.theta_at(5e-9), 8.0, 1e-9);
    CHECK_NEAR(phase.theta_at(10e-9), 16.5, 1e-9);
    // Before and after the change, from the history
    CHECK_NEAR(phase.time_at(4.0) * 1e12, 2500.0, 1e-6);
    CHECK_NEAR(phase.time_at(16.0) * 1e12, (5e-9 + 8.0 / 1.7e9) * 1e12, 1e-6);
    CHECK_NEAR(phase.theta_at(2.5e-9), 4.0, 1e-9);
}

TEST(stopped_oscillator_never_reaches_a_later_phase) {
    PhaseAccumulator phase(0.0, 3.0, 0.0);
    CHECK(std::isinf(phase.time_at(4.0)));
    phase.set_frequency(1e-9, 1e9);
    CHECK_NEAR(phase.time_at(4.0) * 1e9, 2.0, 1e-9);
}

TEST(change_back_in_time_fails) {
    PhaseAccumulator phase(0.0, 0.0, 1e9);
    phase.set_frequency(2e-9, 1.1e9);
    CHECK_THROWS(ModelError, phase.set_frequency(1e-9, 1.2e9), "back in time");
}

// The whole loop held open at fixed codes: the DCO runs at the table's
// frequency for the logic's codes, and each divided edge is 16 DCO periods
// after the last, so the time error walks by 16 / f - Tref a cycle.
TEST(open_loop_dco_follows_the_table) {
    Fit fit = parse_fit(gondo::test::fit_keys() + gondo::test::fit_rows(), "open.fit");
    fit.sampler_noise_s = 0;
    LoopSettings settings;
    settings.ref_jitter_s = 0;
    Loop loop(fit, settings);
    write_field(loop, reg::kCoarse, 0x1F, 9);
    write_field(loop, reg::kFine, 0x7FF, 1300);
    loop.write_register(reg::kFraction, 0);
    loop.write_register(reg::kHoldCycles, 0xFFFF);
    loop.write_register(reg::kControl, reg::kRun | reg::kStoredGain | reg::kBandOverride |
                                           reg::kFineOverride);
    int hold = 0;
    for (int n = 0; n < 4000 && hold < 40; ++n)
        if (loop.step().status.state == static_cast<int>(State::hold)) ++hold;
    CHECK(hold == 40);

    const Codes& codes = loop.last().codes;
    CHECK(codes.coarse == 9);
    CHECK(codes.fine == 1300);
    CHECK(codes.dither_units == 16);
    double hz = fit.dco_hz(9, 1300, 16);
    CHECK_NEAR(loop.dco_hz(), hz, 1e-3);

    double before = loop.last().error;
    loop.step();
    double walk = loop.last().error - before;
    CHECK_NEAR(walk * 1e15, (16 / hz - 1e-8) * 1e15, 1e-3);
}
