// ----------------------------------------------------------------------------
// test_gears.cpp : linearised poles of the logic's own gear table
// ----------------------------------------------------------------------------
#include "check.hpp"

#include "fit.hpp"
#include "linear.hpp"
#include "logic.hpp"

#include <cmath>
#include <complex>
#include <iostream>

using namespace gondo::model;

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr int kLatency = 3;
constexpr double kInputSigma = 1e-12;   // time-error budget at the sampler

int reset_value(Logic& logic, int address) {
    logic.set_register_port(address, 0, false);
    logic.eval();
    return logic.read_data();
}

}  // namespace

TEST(roots_of_a_known_cubic) {
    // (z - 0.5)(z + 0.25)(z - 0.9)
    const double expected[3] = {0.5, -0.25, 0.9};
    int found = 0;
    for (const auto& r : polynomial_roots({1.0, -1.15, 0.1, 0.1125})) {
        CHECK(std::fabs(r.imag()) < 1e-9);
        for (double e : expected)
            if (std::fabs(r.real() - e) < 1e-9) ++found;
    }
    CHECK(found == 3);
}

// e[n+1] = e[n] - K e[n-L] is stable below K = 2 sin(pi / (2 (2L + 1)))
TEST(first_order_delay_loop_limit) {
    for (int latency : {1, 3}) {
        double limit = 2 * std::sin(kPi / (2 * (2 * latency + 1)));
        std::vector<double> c(static_cast<std::size_t>(latency) + 2, 0.0);
        c[0] = 1;
        c[1] = -1;
        c.back() += 0.98 * limit;
        double inside = 0;
        for (const auto& r : polynomial_roots(c)) inside = std::max(inside, std::abs(r));
        c.back() += 0.04 * limit;
        double outside = 0;
        for (const auto& r : polynomial_roots(c)) outside = std::max(outside, std::abs(r));
        CHECK(inside < 1);
        CHECK(outside > 1);
    }
}

TEST(limit_cycle_without_latency) {
    CHECK_NEAR(limit_cycle_rms(2e-12, 0) / 1e-12, 1.0, 1e-9);
    CHECK(limit_cycle_rms(2e-12, 3) > 3 * limit_cycle_rms(2e-12, 0));
}

// Kp = 8 alpha with Ki = 2 alpha has a pole outside
TEST(integral_of_a_quarter_is_unstable) {
    double step = 8 * 0.38 * 27e3 / 1.6e9 * 1e-8;
    LinearLoop gear{kLatency, linearised_gain(step, kInputSigma, kLatency), 0.25};
    CHECK(gear.largest_pole() > 1);
}

// Gains as the logic resets them, read through its register port
TEST(every_gear_of_the_reset_table_is_stable) {
    Fit fit = read_fit(GONDO_MODEL_CASES "/tt.fit");
    double target = fit.divide_ratio * fit.fref_hz;
    int band = 0;
    for (int b = 1; b < kBands; ++b)
        if (std::fabs(fit.dco_hz(b, 1024.0) - target) < std::fabs(fit.dco_hz(band, 1024.0) - target))
            band = b;
    double lsb_hz = std::fabs(fit.fine_slope_hz(band, 1024.0));
    double period = 1 / fit.fref_hz;

    Logic logic;
    logic.reset();
    int gain = reset_value(logic, reg::kGain);
    CHECK(gain > 0);

    auto check_gear = [&](const char* name, double kp, double ki) {
        double step = kp / 4096 * lsb_hz / target * period;
        LinearLoop loop{kLatency, linearised_gain(step, kInputSigma, kLatency), ki / kp};
        double pole = loop.largest_pole();
        std::cout << name << ": Kp " << kp / 4096 << " LSB, Ki " << ki / 4096
                  << " LSB, loop gain " << loop.gain << ", largest pole " << pole << "\n";
        CHECK(ki <= kp / 64);
        CHECK(pole < 1);
    };
    for (int g = 0; g < 4; ++g) {
        int word = reset_value(logic, reg::kGear0 + g);
        int kp_shift = word & 0xF, ki_shift = (word >> 4) & 0xF;
        CHECK(ki_shift >= 6);
        double kp = std::ldexp(gain, kp_shift);
        double ki = std::floor(std::ldexp(kp, -ki_shift));
        std::string name = "gear " + std::to_string(g);
        check_gear(name.c_str(), kp, ki);
    }
    check_gear("tracking", gain, std::floor(gain / 256.0));
}
