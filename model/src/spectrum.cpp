// ----------------------------------------------------------------------------
// spectrum.cpp : Welch spectra, jitter transfer and integrated jitter
// ----------------------------------------------------------------------------
#include "spectrum.hpp"

#include "error.hpp"

#include <fftw3.h>

#include <algorithm>
#include <cmath>

namespace gondo::model {

namespace {

constexpr double kPi = 3.14159265358979323846;

// One FFTW plan and buffers for real input of length n
class RealTransform {
public:
    explicit RealTransform(std::size_t n)
        : n_(n),
          input_(fftw_alloc_real(n)),
          output_(fftw_alloc_complex(n / 2 + 1)),
          plan_(fftw_plan_dft_r2c_1d(static_cast<int>(n), input_, output_, FFTW_ESTIMATE)) {
        if (!input_ || !output_ || !plan_) throw ModelError("FFTW could not make a plan");
    }
    ~RealTransform() {
        fftw_destroy_plan(plan_);
        fftw_free(output_);
        fftw_free(input_);
    }
    RealTransform(const RealTransform&) = delete;
    RealTransform& operator=(const RealTransform&) = delete;

    double* input() { return input_; }
    std::complex<double> bin(std::size_t k) const { return {output_[k][0], output_[k][1]}; }
    void run() { fftw_execute(plan_); }
    std::size_t size() const { return n_; }

private:
    std::size_t n_;
    double* input_;
    fftw_complex* output_;
    fftw_plan plan_;
};

void load_segment(RealTransform& fft, const std::vector<double>& data, std::size_t start,
                  const std::vector<double>& window) {
    std::size_t n = fft.size();
    double mean = 0;
    for (std::size_t i = 0; i < n; ++i) mean += data[start + i];
    mean /= static_cast<double>(n);
    for (std::size_t i = 0; i < n; ++i) fft.input()[i] = (data[start + i] - mean) * window[i];
    fft.run();
}

}  // namespace

CrossSpectrum welch(const std::vector<double>& x, const std::vector<double>& y,
                    std::size_t segment, double sample_rate) {
    if (x.size() != y.size()) throw ModelError("welch: input and output differ in length");
    if (segment < 8 || segment % 2 != 0) throw ModelError("welch: segment must be even, 8 or more");
    if (x.size() < segment) throw ModelError("welch: fewer samples than one segment");

    std::vector<double> window(segment);
    double power = 0;
    for (std::size_t i = 0; i < segment; ++i) {
        window[i] = 0.5 * (1 - std::cos(2 * kPi * static_cast<double>(i) / static_cast<double>(segment)));
        power += window[i] * window[i];
    }

    std::size_t bins = segment / 2 + 1;
    CrossSpectrum s;
    s.frequency.resize(bins);
    s.sxx.assign(bins, 0.0);
    s.syy.assign(bins, 0.0);
    s.sxy.assign(bins, {0.0, 0.0});
    for (std::size_t k = 0; k < bins; ++k)
        s.frequency[k] = sample_rate * static_cast<double>(k) / static_cast<double>(segment);

    // Segments
    RealTransform fx(segment), fy(segment);
    std::vector<std::complex<double>> bx(bins);
    for (std::size_t start = 0; start + segment <= x.size(); start += segment / 2) {
        load_segment(fx, x, start, window);
        load_segment(fy, y, start, window);
        for (std::size_t k = 0; k < bins; ++k) {
            std::complex<double> a = fx.bin(k), b = fy.bin(k);
            s.sxx[k] += std::norm(a);
            s.syy[k] += std::norm(b);
            s.sxy[k] += std::conj(a) * b;
        }
        ++s.segments;
    }

    // One-sided density
    for (std::size_t k = 0; k < bins; ++k) {
        double scale = (k == 0 || k == bins - 1 ? 1.0 : 2.0) /
                       (sample_rate * power * static_cast<double>(s.segments));
        s.sxx[k] *= scale;
        s.syy[k] *= scale;
        s.sxy[k] *= scale;
    }
    return s;
}

CrossSpectrum smoothed(const CrossSpectrum& s, double width) {
    if (!(width >= 0 && width < 1)) throw ModelError("smoothing width must lie in 0 .. 1");
    CrossSpectrum out = s;
    std::size_t bins = s.frequency.size(), low = 1, high = 1;
    for (std::size_t k = 1; k < bins; ++k) {
        double f = s.frequency[k];
        while (low < k && s.frequency[low] < f * (1 - width)) ++low;
        while (high + 1 < bins && s.frequency[high + 1] <= f * (1 + width)) ++high;
        high = std::max(high, k);
        double sxx = 0, syy = 0;
        std::complex<double> sxy = 0;
        for (std::size_t j = low; j <= high; ++j) {
            sxx += s.sxx[j];
            syy += s.syy[j];
            sxy += s.sxy[j];
        }
        double count = static_cast<double>(high - low + 1);
        out.sxx[k] = sxx / count;
        out.syy[k] = syy / count;
        out.sxy[k] = sxy / count;
    }
    return out;
}

TransferFigures transfer_figures(const CrossSpectrum& s) {
    std::size_t bins = s.frequency.size();
    if (bins < 4) throw ModelError("transfer: too few frequency bins");
    std::vector<double> gain_db(bins, 0.0);
    for (std::size_t k = 1; k < bins; ++k) {
        if (!(s.sxx[k] > 0)) throw ModelError("transfer: the input has no power at " +
                                              num(s.frequency[k]) + " Hz");
        gain_db[k] = 10 * std::log10(std::norm(s.sxy[k] / s.sxx[k]));
    }

    TransferFigures t;
    auto peak = std::max_element(gain_db.begin() + 1, gain_db.end());
    t.peaking_db = std::max(0.0, *peak);
    t.peak_hz = s.frequency[static_cast<std::size_t>(peak - gain_db.begin())];

    double half = 10 * std::log10(0.5);
    if (gain_db[1] < half) throw ModelError("transfer: already below -3 dB at the lowest bin");
    for (std::size_t k = 2; k < bins; ++k) {
        if (gain_db[k] < half) {
            double l0 = std::log(s.frequency[k - 1]), l1 = std::log(s.frequency[k]);
            double w = (half - gain_db[k - 1]) / (gain_db[k] - gain_db[k - 1]);
            t.bandwidth_hz = std::exp(l0 + w * (l1 - l0));
            return t;
        }
    }
    throw ModelError("transfer: |H| never falls 3 dB below its low-frequency value");
}

double integrate_density(const std::vector<double>& frequency, const std::vector<double>& density,
                         double f_low, double f_high) {
    if (frequency.size() != density.size() || frequency.size() < 2)
        throw ModelError("integrate: the frequency and density lists differ or are too short");
    if (!(f_low < f_high)) throw ModelError("integrate: empty band");
    if (f_low < frequency.front() || f_high > frequency.back())
        throw ModelError("integrate: band " + num(f_low) + " to " + num(f_high) +
                         " Hz lies outside the spectrum");
    for (std::size_t k = 1; k < frequency.size(); ++k)
        if (!(frequency[k] > frequency[k - 1]))
            throw ModelError("integrate: frequencies do not increase");

    auto at = [&](double f) {
        auto upper = std::upper_bound(frequency.begin(), frequency.end(), f);
        std::size_t k = std::min<std::size_t>(static_cast<std::size_t>(upper - frequency.begin()),
                                              frequency.size() - 1);
        k = std::max<std::size_t>(k, 1);
        double w = (f - frequency[k - 1]) / (frequency[k] - frequency[k - 1]);
        return density[k - 1] + w * (density[k] - density[k - 1]);
    };

    // Band ends, then every grid point strictly inside
    double total = 0, f_prev = f_low, d_prev = at(f_low);
    for (std::size_t k = 0; k < frequency.size(); ++k) {
        if (frequency[k] <= f_low || frequency[k] >= f_high) continue;
        total += 0.5 * (d_prev + density[k]) * (frequency[k] - f_prev);
        f_prev = frequency[k];
        d_prev = density[k];
    }
    total += 0.5 * (d_prev + at(f_high)) * (f_high - f_prev);
    return total;
}

// Carter's bias of the estimated coherence, (1 - g^2)^2 / n, is taken off,
// with n the segments over 1.056, their variance factor for a Hann window at
// half overlap.
std::vector<double> coherent_density(const CrossSpectrum& spectrum) {
    double averages = static_cast<double>(spectrum.segments) / 1.056;
    std::vector<double> density(spectrum.frequency.size(), 0.0);
    for (std::size_t k = 0; k < density.size(); ++k) {
        double sxx = spectrum.sxx[k], syy = spectrum.syy[k];
        if (!(sxx > 0 && syy > 0)) continue;
        double coherence = std::norm(spectrum.sxy[k]) / (sxx * syy);
        double bias = (1 - coherence) * (1 - coherence) / averages;
        density[k] = std::max(0.0, coherence - bias) * syy;
    }
    return density;
}

}  // namespace gondo::model
