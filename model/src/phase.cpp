// ----------------------------------------------------------------------------
// phase.cpp : DCO phase accumulator with a short history
// ----------------------------------------------------------------------------
#include "phase.hpp"

#include "error.hpp"

#include <limits>

namespace gondo::model {

PhaseAccumulator::PhaseAccumulator(double t0, double theta0, double hz) {
    segments_[0] = {t0, theta0, hz};
}

void PhaseAccumulator::set_frequency(double t, double hz) {
    const Segment& last = newest();
    if (t < last.t0) throw ModelError("phase accumulator: frequency change back in time");
    if (hz == last.hz) return;
    double theta = last.theta0 + last.hz * (t - last.t0);
    if (t == last.t0) {
        segments_[head_].hz = hz;
        return;
    }
    head_ = (head_ + 1) % kHistory;
    segments_[head_] = {t, theta, hz};
    if (count_ < kHistory) ++count_;
}

double PhaseAccumulator::theta_at(double t) const {
    for (std::size_t k = 0; k < count_; ++k) {
        const Segment& s = back(k);
        if (s.t0 <= t) return s.theta0 + s.hz * (t - s.t0);
    }
    throw ModelError("phase accumulator: time " + num(t) + " is older than the history");
}

double PhaseAccumulator::time_at(double theta) const {
    for (std::size_t k = 0; k < count_; ++k) {
        const Segment& s = back(k);
        if (s.theta0 <= theta) {
            if (s.hz <= 0) return theta == s.theta0 ? s.t0 : std::numeric_limits<double>::infinity();
            return s.t0 + (theta - s.theta0) / s.hz;
        }
    }
    throw ModelError("phase accumulator: phase " + num(theta) + " is older than the history");
}

}  // namespace gondo::model
