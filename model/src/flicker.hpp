// ----------------------------------------------------------------------------
// flicker.hpp : seeded flicker FM of the DCO
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <random>
#include <vector>

namespace gondo::model {

// Frequency deviation held over each period, with the one-sided density
//   S_nu(f) = coefficient / f   (Hz^2/Hz)
// from 10 kHz to the Nyquist frequency, drawn as a sum of first-order
// processes with corners two a decade from 1 kHz up.
class FlickerFm {
public:
    FlickerFm(double coefficient, double period_s, std::uint64_t seed);

    // Deviation for the next period, Hz
    double next();

    // Density of the drawn sequence at f, Hz^2/Hz (the design, not an estimate)
    double density(double f) const;

private:
    double period_;
    std::vector<double> decay_;      // a_k = exp(-2 pi f_k T)
    std::vector<double> sigma_;      // stationary rms of each process
    std::vector<double> drive_;      // s_k sqrt(1 - a_k^2)
    std::vector<double> state_;
    std::mt19937_64 random_;
    std::normal_distribution<double> gaussian_{0.0, 1.0};
};

}  // namespace gondo::model
