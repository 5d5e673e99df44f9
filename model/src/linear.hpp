// ----------------------------------------------------------------------------
// linear.hpp : linearised loop with latency
// ----------------------------------------------------------------------------
#pragma once

#include <complex>
#include <vector>

namespace gondo::model {

// Time-error loop, one step a reference cycle:
//   e[n+1] = e[n] - K (d[n-L] + r * sum of d[k-L] up to n),  d = e
// K is the proportional loop gain a cycle, r = Ki / Kp and L the latency in
// cycles between a decision and the first cycle it steers.
struct LinearLoop {
    int latency = 3;
    double gain = 0;
    double ratio = 0;

    // z^L (z - 1)^2 + K ((1 + r) z - 1), highest power first
    std::vector<double> characteristic() const;
    double largest_pole() const;

    // Jitter transfer from the reference to the divided edge at f / fref
    std::complex<double> transfer(double f_over_fref) const;

    // Output sequence for an input (reference) sequence, from rest
    std::vector<double> respond(const std::vector<double>& input) const;
};

// Roots of a polynomial with real coefficients, highest power first
std::vector<std::complex<double>> polynomial_roots(const std::vector<double>& coefficients);

// rms time error of the proportional-only bang-bang loop's own limit cycle,
// for a step of `step` a cycle
double limit_cycle_rms(double step, int latency);

// Bang-bang gain sqrt(2/pi)/sigma times the proportional step, with sigma
// the input jitter and the gear's own limit cycle added in power
double linearised_gain(double step_s, double input_sigma_s, int latency);

}  // namespace gondo::model
