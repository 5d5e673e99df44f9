// ----------------------------------------------------------------------------
// spectrum.hpp : Welch spectra, jitter transfer and integrated jitter
// ----------------------------------------------------------------------------
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

namespace gondo::model {

// One-sided densities (units^2 / Hz) from Hann-windowed segments with half
// overlap, each segment's mean removed
struct CrossSpectrum {
    std::vector<double> frequency;
    std::vector<double> sxx;
    std::vector<double> syy;
    std::vector<std::complex<double>> sxy;
    std::size_t segments = 0;
};

CrossSpectrum welch(const std::vector<double>& x, const std::vector<double>& y,
                    std::size_t segment, double sample_rate);

// Each bin's densities averaged over the bins within f (1 +- width); the
// cross density is averaged as a complex number. DC is kept as it is.
CrossSpectrum smoothed(const CrossSpectrum& spectrum, double width);

struct TransferFigures {
    double bandwidth_hz = 0;   // first fall of |H| through -3 dB
    double peaking_db = 0;     // largest |H| in dB, 0 or more
    double peak_hz = 0;
};

// From H = Sxy / Sxx; the -3 dB point is interpolated in dB against log f
TransferFigures transfer_figures(const CrossSpectrum& spectrum);

// Density of y coherent with x, |Sxy|^2 / Sxx in each bin less the
// estimate's own bias (0 where Sxx is 0). For independent inputs through
// linear paths these parts add up to Syy less what no input explains.
std::vector<double> coherent_density(const CrossSpectrum& spectrum);

// Integral of a sampled density from f_low to f_high, trapezoidal with the
// ends interpolated, so it is exact for a piecewise-linear density.
double integrate_density(const std::vector<double>& frequency,
                         const std::vector<double>& density, double f_low, double f_high);

}  // namespace gondo::model
