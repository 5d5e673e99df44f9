// ----------------------------------------------------------------------------
// linear.cpp : linearised loop with latency
// ----------------------------------------------------------------------------
#include "linear.hpp"

#include "error.hpp"

#include <cmath>

namespace gondo::model {

namespace {
constexpr double kPi = 3.14159265358979323846;
}

std::vector<double> LinearLoop::characteristic() const {
    if (latency < 0) throw ModelError("linear loop: negative latency");
    std::vector<double> c(static_cast<std::size_t>(latency) + 3, 0.0);
    c[0] = 1;
    c[1] = -2;
    c[2] = 1;
    c[c.size() - 2] += gain * (1 + ratio);
    c[c.size() - 1] += -gain;
    return c;
}

double LinearLoop::largest_pole() const {
    double largest = 0;
    for (const auto& root : polynomial_roots(characteristic()))
        largest = std::max(largest, std::abs(root));
    return largest;
}

std::complex<double> LinearLoop::transfer(double f_over_fref) const {
    std::complex<double> z = std::polar(1.0, 2 * kPi * f_over_fref);
    std::complex<double> drive = gain * ((1 + ratio) * z - 1.0);
    return drive / (std::pow(z, latency) * (z - 1.0) * (z - 1.0) + drive);
}

std::vector<double> LinearLoop::respond(const std::vector<double>& input) const {
    std::size_t lag = static_cast<std::size_t>(latency);
    std::vector<double> output(input.size(), 0.0), decision(input.size(), 0.0);
    double integral = 0, y = 0;
    for (std::size_t n = 0; n < input.size(); ++n) {
        output[n] = y;
        decision[n] = y - input[n];
        double d = n >= lag ? decision[n - lag] : 0.0;
        integral += d;
        y -= gain * (d + ratio * integral);
    }
    return output;
}

std::vector<std::complex<double>> polynomial_roots(const std::vector<double>& coefficients) {
    std::size_t first = 0;
    while (first < coefficients.size() && coefficients[first] == 0) ++first;
    if (coefficients.size() - first < 2) throw ModelError("polynomial of degree below one");
    std::vector<double> c(coefficients.begin() + static_cast<long>(first), coefficients.end());
    std::size_t degree = c.size() - 1;
    for (double& value : c) value /= coefficients[first];

    // Durand-Kerner from points off the real axis and off the unit circle
    std::vector<std::complex<double>> roots(degree);
    std::complex<double> seed(0.4, 0.9);
    for (std::size_t i = 0; i < degree; ++i) roots[i] = std::pow(seed, static_cast<double>(i));
    auto value = [&](std::complex<double> z) {
        std::complex<double> sum = 0;
        for (double a : c) sum = sum * z + a;
        return sum;
    };
    for (int iteration = 0; iteration < 2000; ++iteration) {
        double moved = 0;
        for (std::size_t i = 0; i < degree; ++i) {
            std::complex<double> denominator = 1;
            for (std::size_t j = 0; j < degree; ++j)
                if (j != i) denominator *= roots[i] - roots[j];
            std::complex<double> delta = value(roots[i]) / denominator;
            roots[i] -= delta;
            moved = std::max(moved, std::abs(delta));
        }
        if (moved < 1e-14) return roots;
    }
    throw ModelError("polynomial roots did not converge");
}

double limit_cycle_rms(double step, int latency) {
    std::size_t lag = static_cast<std::size_t>(latency);
    constexpr std::size_t kCycles = 4000;
    std::vector<double> e(kCycles, 0.0);
    e[0] = 0.1 * step;
    for (std::size_t n = 0; n + 1 < kCycles; ++n) {
        double d = n >= lag ? (e[n - lag] > 0 ? 1.0 : -1.0) : 0.0;
        e[n + 1] = e[n] - step * d;
    }
    double sum = 0, square = 0;
    std::size_t count = kCycles / 2;
    for (std::size_t n = kCycles - count; n < kCycles; ++n) {
        sum += e[n];
        square += e[n] * e[n];
    }
    double mean = sum / static_cast<double>(count);
    return std::sqrt(square / static_cast<double>(count) - mean * mean);
}

double linearised_gain(double step_s, double input_sigma_s, int latency) {
    double own = limit_cycle_rms(step_s, latency);
    double sigma = std::sqrt(input_sigma_s * input_sigma_s + own * own);
    if (!(sigma > 0)) throw ModelError("linearised gain: no jitter at the sampler");
    return std::sqrt(2 / kPi) / sigma * step_s;
}

}  // namespace gondo::model
