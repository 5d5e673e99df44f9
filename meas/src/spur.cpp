// ----------------------------------------------------------------------------
// spur.cpp : reference spur from a windowed FFT
// ----------------------------------------------------------------------------
#include "spur.hpp"

#include "crossings.hpp"
#include "error.hpp"
#include "signal.hpp"

#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <memory>
#include <new>

namespace gondo::meas {

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr int kSumBins = 3;         // power summed over +-3 bins
constexpr int kMaxHarmonic = 8;     // spurs at carrier +- k fref, k = 1..8
constexpr int kMinCycles = 8;       // keeps the spur's bins off the carrier's lobe
constexpr std::size_t kPointsPerCycle = 64;
constexpr std::size_t kMaxPoints = std::size_t{1} << 26;
constexpr double kFloorDb = -300;   // lowest dBc reported (an exactly zero spur)

double mean(const std::vector<double>& x) {
    double sum = 0;
    for (double v : x) sum += v;
    return sum / static_cast<double>(x.size());
}

// Number of carrier cycles in the window, from rising crossings of its mean;
// used only to choose how finely to resample.
std::size_t count_cycles(const std::vector<double>& t, const std::vector<double>& y, double t0,
                         double t1) {
    double level = mean_over(t, y, t0, t1);
    return within(rising_crossings(t, y, level), t0, t1).size();
}

// Sum of power over bins centre-3 .. centre+3, and its power-weighted centre bin.
struct Tone {
    double power;
    double centre_bin;
};
Tone tone_at(const std::vector<double>& p, long centre) {
    double sum = 0, moment = 0;
    for (long k = centre - kSumBins; k <= centre + kSumBins; ++k) {
        sum += p[static_cast<std::size_t>(k)];
        moment += static_cast<double>(k) * p[static_cast<std::size_t>(k)];
    }
    return {sum, sum > 0 ? moment / sum : static_cast<double>(centre)};
}

// A tone's +-3 bins lie inside the band, clear of DC's own lobe and Nyquist.
bool in_band(long centre, std::size_t bins) {
    return centre - kSumBins > kSumBins && centre + kSumBins < static_cast<long>(bins);
}

long largest_bin(const std::vector<double>& p) {
    long best = -1;
    for (long k = 0; k < static_cast<long>(p.size()); ++k)
        if (in_band(k, p.size()) && (best < 0 || p[k] > p[best])) best = k;
    return best;
}

// The largest tone at carrier +- k fref, k = 1..8, inside the band; a
// reference period is `cycles` bins. harmonic == 0 when none lies in band.
struct Spur {
    int harmonic;
    int side;  // +1 above the carrier, -1 below
    Tone tone;
};
Spur worst_spur(const std::vector<double>& p, long carrier_bin, int cycles) {
    Spur worst{0, 0, {0.0, 0.0}};
    for (int k = 1; k <= kMaxHarmonic; ++k) {
        for (int side : {+1, -1}) {
            long centre = carrier_bin + side * k * cycles;
            if (!in_band(centre, p.size())) continue;
            Tone tone = tone_at(p, centre);
            if (worst.harmonic == 0 || tone.power > worst.tone.power) worst = {k, side, tone};
        }
    }
    return worst;
}

}  // namespace

std::vector<double> resample_uniform(const std::vector<double>& t, const std::vector<double>& y,
                                     double t0, double duration, std::size_t m) {
    ForwardInterpolator interp(t, y);
    std::vector<double> x(m);
    for (std::size_t j = 0; j < m; ++j)
        x[j] = interp.at(t0 + duration * static_cast<double>(j) / static_cast<double>(m));
    return x;
}

std::vector<double> blackman_harris(std::size_t m) {
    const double a0 = 0.35875, a1 = 0.48829, a2 = 0.14128, a3 = 0.01168;
    std::vector<double> w(m);
    for (std::size_t j = 0; j < m; ++j) {
        double phase = 2 * kPi * static_cast<double>(j) / static_cast<double>(m);
        w[j] = a0 - a1 * std::cos(phase) + a2 * std::cos(2 * phase) - a3 * std::cos(3 * phase);
    }
    return w;
}

std::vector<double> power_spectrum(const std::vector<double>& x) {
    const int m = static_cast<int>(x.size());
    const std::size_t bins = x.size() / 2 + 1;
    std::vector<double> in(x);
    std::unique_ptr<fftw_complex[], decltype(&fftw_free)> out(
        static_cast<fftw_complex*>(fftw_malloc(sizeof(fftw_complex) * bins)), &fftw_free);
    if (!out) throw std::bad_alloc();
    fftw_plan plan = fftw_plan_dft_r2c_1d(m, in.data(), out.get(), FFTW_ESTIMATE);
    fftw_execute(plan);
    fftw_destroy_plan(plan);
    std::vector<double> p(bins);
    for (std::size_t k = 0; k < bins; ++k) p[k] = out[k][0] * out[k][0] + out[k][1] * out[k][1];
    return p;
}

std::size_t fft_size_at_least(std::size_t target) {
    for (std::size_t n = std::max<std::size_t>(target, 1);; ++n) {
        std::size_t r = n;
        for (std::size_t f : {2, 3, 5})
            while (r % f == 0) r /= f;
        if (r == 1) return n;
    }
}

namespace {

// Power spectrum of y over [t0, t1): resampled with at least 64 points per
// carrier cycle, mean removed, Blackman-Harris windowed.
std::vector<double> window_spectrum(const std::vector<double>& t, const std::vector<double>& y,
                                    double t0, double t1) {
    std::size_t carrier_cycles = count_cycles(t, y, t0, t1);
    if (carrier_cycles == 0) throw MeasError("no carrier crossings found in the spur window");
    std::size_t m = fft_size_at_least(kPointsPerCycle * (carrier_cycles + 1));
    if (m > kMaxPoints) throw MeasError("spur window holds too many carrier cycles to resample");

    std::vector<double> x = resample_uniform(t, y, t0, t1 - t0, m);
    const double dc = mean(x);
    std::vector<double> window = blackman_harris(m);
    for (std::size_t j = 0; j < m; ++j) x[j] = (x[j] - dc) * window[j];
    return power_spectrum(x);
}

}  // namespace

SpurResult measure_spur(const std::vector<double>& t, const std::vector<double>& y,
                        const SpurWindow& w) {
    if (w.cycles < kMinCycles)
        throw MeasError("--cycles " + std::to_string(w.cycles) + " is too few; need at least " +
                        std::to_string(kMinCycles) + " reference periods");
    if (!(w.fref > 0)) throw MeasError("--fref must be positive");
    const double duration = w.cycles / w.fref;
    const double t1 = w.t0 + duration;
    if (w.t0 < t.front() || t1 > t.back())
        throw MeasError("window " + num(w.t0) + " s .. " + num(t1) + " s (" +
                        std::to_string(w.cycles) + " reference periods) is not inside the record " +
                        num(t.front()) + " s .. " + num(t.back()) + " s");

    std::vector<double> p = window_spectrum(t, y, w.t0, t1);
    long carrier_bin = largest_bin(p);
    if (carrier_bin < 0 || !(p[carrier_bin] > 0))
        throw MeasError("no carrier found in the spur window (flat signal)");
    Tone carrier = tone_at(p, carrier_bin);
    const double bin_hz = 1.0 / duration;  // = fref / cycles

    Spur worst = worst_spur(p, carrier_bin, w.cycles);
    if (worst.harmonic == 0)
        throw MeasError("no spur offset carrier +- k fref (k = 1..8) lies inside the band");

    double ratio_db = 10 * std::log10(worst.tone.power / carrier.power);  // -inf if 0
    return {carrier.centre_bin * bin_hz, std::max(ratio_db, kFloorDb),
            worst.side * worst.harmonic * w.fref};
}

}  // namespace gondo::meas
