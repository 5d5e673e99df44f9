// ----------------------------------------------------------------------------
// phase.hpp : DCO phase accumulator with a short history
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstddef>

namespace gondo::model {

// Phase in cycles, piecewise linear in time. Each frequency change starts a
// segment; the last kHistory segments are kept so that edges delayed by the
// divider can be looked up after the fact.
class PhaseAccumulator {
public:
    static constexpr std::size_t kHistory = 1024;

    PhaseAccumulator(double t0, double theta0, double hz);

    // From time t on (t not before the last change)
    void set_frequency(double t, double hz);

    double frequency() const { return newest().hz; }
    double theta_at(double t) const;

    // When the phase reaches theta, from the history or, past the newest
    // change, at the present frequency (infinity when it is zero).
    double time_at(double theta) const;

private:
    struct Segment {
        double t0;
        double theta0;
        double hz;
    };

    const Segment& newest() const { return segments_[head_]; }
    const Segment& back(std::size_t k) const {
        return segments_[(head_ + kHistory - k) % kHistory];
    }

    std::array<Segment, kHistory> segments_{};
    std::size_t head_ = 0;
    std::size_t count_ = 1;
};

}  // namespace gondo::model
