// ----------------------------------------------------------------------------
// flicker.cpp : seeded flicker FM of the DCO
// ----------------------------------------------------------------------------
#include "flicker.hpp"

#include "error.hpp"

#include <cmath>

namespace gondo::model {

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr double kLowestCorner = 1e3;    // a decade below the jitter band
constexpr int kCorners = 10;             // 1 kHz to 31.6 MHz
constexpr double kPerDecade = 2;

// The top process folds its tail back from above the Nyquist frequency, so
// it is drawn at 0.6 of its share to keep the sum within 1 dB of 1/f.
constexpr double kTopShare = 0.6;

}  // namespace

// Processes of variance s^2 and corner f_k have the density
//   2 s^2 / (pi f_k) / (1 + (f / f_k)^2)
// and, spaced by r in corner, sum to s^2 / (f ln r) between the corners.
FlickerFm::FlickerFm(double coefficient, double period_s, std::uint64_t seed)
    : period_(period_s), random_(seed) {
    if (!(coefficient >= 0) || !(period_s > 0))
        throw ModelError("flicker FM needs a coefficient of 0 or more and a positive period");
    double variance = coefficient * std::log(10.0) / kPerDecade;
    for (int k = 0; k < kCorners; ++k) {
        double corner = kLowestCorner * std::pow(10.0, k / kPerDecade);
        double share = k == kCorners - 1 ? kTopShare : 1.0;
        decay_.push_back(std::exp(-2 * kPi * corner * period_s));
        sigma_.push_back(std::sqrt(variance * share));
        drive_.push_back(sigma_.back() * std::sqrt(1 - decay_.back() * decay_.back()));
    }

    // Start in the stationary state
    for (double s : sigma_) state_.push_back(s * gaussian_(random_));
}

double FlickerFm::next() {
    double sum = 0;
    for (std::size_t k = 0; k < state_.size(); ++k) {
        state_[k] = decay_[k] * state_[k] + drive_[k] * gaussian_(random_);
        sum += state_[k];
    }
    return sum;
}

// x[n] = a x[n-1] + s sqrt(1 - a^2) w[n] has the one-sided density
//   2 T s^2 (1 - a^2) / (1 - 2 a cos(2 pi f T) + a^2)
double FlickerFm::density(double f) const {
    double omega = 2 * kPi * f * period_, sum = 0;
    for (std::size_t k = 0; k < decay_.size(); ++k) {
        double a = decay_[k], s = sigma_[k];
        sum += 2 * period_ * s * s * (1 - a * a) / (1 - 2 * a * std::cos(omega) + a * a);
    }
    return sum;
}

}  // namespace gondo::model
