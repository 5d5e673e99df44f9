// ----------------------------------------------------------------------------
// test_transfer.cpp : bandwidth and peaking on a known type-II loop
// ----------------------------------------------------------------------------
#include "check.hpp"

#include "linear.hpp"
#include "spectrum.hpp"

#include <cmath>
#include <random>

using namespace gondo::model;

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr double kFref = 1e8;

// -3 dB point of the loop's own transfer, by bisection above its peak
double exact_bandwidth(const LinearLoop& loop) {
    double low = 1e-5, high = 0.5;
    auto gain = [&](double f) { return std::norm(loop.transfer(f)); };
    double peak = low;
    for (double f = low; f < 0.5; f *= 1.001)
        if (gain(f) > gain(peak)) peak = f;
    low = peak;
    for (int i = 0; i < 200; ++i) {
        double mid = 0.5 * (low + high);
        (gain(mid) > 0.5 ? low : high) = mid;
    }
    return low * kFref;
}

double exact_peaking_db(const LinearLoop& loop) {
    double best = 0;
    for (double f = 1e-5; f < 0.5; f *= 1.001) best = std::max(best, std::norm(loop.transfer(f)));
    return 10 * std::log10(best);
}

TransferFigures measured(const LinearLoop& loop, std::uint64_t seed) {
    std::mt19937_64 random(seed);
    std::normal_distribution<double> gaussian(0.0, 0.8e-12);
    std::vector<double> input(1 << 19);
    for (double& x : input) x = gaussian(random);
    std::vector<double> output = loop.respond(input);
    return transfer_figures(welch(input, output, 4096, kFref));
}

// Tracking gear: beta of 9.5 kHz at 1 ps, Ki = Kp / 256, three cycles
const LinearLoop kTracking{3, 0.047, 1.0 / 256};

}  // namespace

TEST(known_loop_bandwidth_and_peaking) {
    double exact = exact_bandwidth(kTracking);
    TransferFigures t = measured(kTracking, 11);
    std::cout << "exact " << exact * 1e-6 << " MHz, " << exact_peaking_db(kTracking)
              << " dB; measured " << t.bandwidth_hz * 1e-6 << " MHz, " << t.peaking_db << " dB\n";
    CHECK_NEAR(t.bandwidth_hz / exact, 1.0, 0.03);
    CHECK_NEAR(t.peaking_db, exact_peaking_db(kTracking), 0.1);
}

// With three cycles of latency the -3 dB point lies well above the
// proportional crossover K fref / 2 pi, which must never be reported.
TEST(crossover_is_not_reported_as_bandwidth) {
    double crossover = kTracking.gain * kFref / (2 * kPi);
    double exact = exact_bandwidth(kTracking);
    CHECK(exact / crossover > 1.2);
    TransferFigures t = measured(kTracking, 12);
    CHECK(t.bandwidth_hz / crossover > 1.2);
}

TEST(twice_the_gain_is_seen) {
    LinearLoop doubled = kTracking;
    doubled.gain *= 2;
    TransferFigures t = measured(doubled, 13);
    CHECK_NEAR(t.bandwidth_hz / exact_bandwidth(doubled), 1.0, 0.03);
    CHECK(t.bandwidth_hz / measured(kTracking, 13).bandwidth_hz > 1.7);
}

// At a gain of 0.2 two more cycles of latency lift the peak by about 2 dB
TEST(latency_raises_peaking) {
    LinearLoop quick{1, 0.2, 1.0 / 256}, slow{3, 0.2, 1.0 / 256};
    TransferFigures a = measured(quick, 14), b = measured(slow, 14);
    CHECK_NEAR(a.peaking_db, exact_peaking_db(quick), 0.15);
    CHECK_NEAR(b.peaking_db, exact_peaking_db(slow), 0.15);
    CHECK(b.peaking_db > a.peaking_db + 1.5);
}
