// ----------------------------------------------------------------------------
// spur.hpp : reference spur from a windowed FFT
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace gondo::meas {

// Samples y(t) at m uniform times t0 + j * duration / m, j = 0 .. m-1, by
// linear interpolation. The window [t0, t0 + duration] must lie in the record.
std::vector<double> resample_uniform(const std::vector<double>& t, const std::vector<double>& y,
                                     double t0, double duration, std::size_t m);

// Periodic 4-term Blackman-Harris window of length m (sidelobes at -92 dB,
// main lobe +-4 bins).
std::vector<double> blackman_harris(std::size_t m);

// |X_k|^2 for k = 0 .. m/2 of the real input x (FFTW, r2c).
std::vector<double> power_spectrum(const std::vector<double>& x);

// Smallest n >= target whose only prime factors are 2, 3 and 5.
std::size_t fft_size_at_least(std::size_t target);

struct SpurResult {
    double carrier_hz;      // power-weighted centre of the carrier's +-3 bins
    double spur_dbc;        // worst spur over the carrier, dB
    double spur_offset_hz;  // signed: + above the carrier, - below
};

struct SpurWindow {
    double t0;      // start time, s
    int cycles;     // whole reference periods analysed (at least 8)
    double fref;    // reference frequency, Hz
};

// Takes exactly `cycles` reference periods from t0, resamples with at least
// 64 points per carrier cycle, windows, FFTs. The carrier is the largest bin
// (DC's own lobe excluded); the spur is the largest of the tones at carrier
// +- k fref, k = 1..8, that lie inside the band. Powers are summed over +-3
// bins. Throws MeasError on a window outside the record or a flat signal.
SpurResult measure_spur(const std::vector<double>& t, const std::vector<double>& y,
                        const SpurWindow& w);

}  // namespace gondo::meas
