// ----------------------------------------------------------------------------
// runs.cpp : loop runs behind the model's figures
// ----------------------------------------------------------------------------
#include "runs.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>

namespace gondo::model {

namespace {

constexpr std::size_t kTransferSegment = 4096;   // 24 kHz bins at 100 MHz
constexpr std::size_t kJitterSegment = 16384;    // 6.1 kHz bins, below 10 kHz
constexpr double kSmoothing = 0.2;               // +-20% in frequency
constexpr long kSettledTracking = 2000;          // tracking cycles before a transfer record
constexpr long kFinalCycles = 100;
constexpr double kWordLimit = 2048.0 * 4096.0;

std::string state_text(int code) { return std::string(state_name(code)); }

}  // namespace

void start_sequence(Loop& loop, int control, const GainCode* stored) {
    if (stored) {
        loop.write_register(reg::kGain, stored->gain);
        loop.write_register(reg::kPresetGain, stored->preset_gain);
    }
    loop.write_register(reg::kControl, control);
}

void write_field(Loop& loop, int address, int mask, int value) {
    loop.write_register(address, (loop.read_register(address) & ~mask) | (value & mask));
}

double target_fine(const Fit& fit, int band) {
    double target = fit.divide_ratio * fit.fref_hz, low = 0, high = kFineMax;
    if (fit.dco_hz(band, low) < target || fit.dco_hz(band, high) > target)
        throw ModelError("band " + std::to_string(band) + " does not reach the target");
    for (int i = 0; i < 60; ++i) {
        double mid = 0.5 * (low + high);
        (fit.dco_hz(band, mid) > target ? low : high) = mid;
    }
    return 0.5 * (low + high);
}

double preset_count_hz(const Fit& fit) { return fit.divide_ratio * fit.fref_hz / 1024.0; }

Fit zero_drift_at(const Fit& fit, double code, double offset_hz) {
    double target = fit.divide_ratio * fit.fref_hz;
    return fit.scaled((target - offset_hz) / fit.dco_hz(nearest_band(fit, code), code));
}

std::size_t settle_index(const std::vector<double>& values, double reference, double band) {
    std::size_t k = values.size();
    while (k > 0 && std::fabs(values[k - 1] - reference) < band) --k;
    return k;
}

long run_to_state(Loop& loop, State state, long limit, const std::string& what) {
    for (long n = 0; n < limit; ++n) {
        const Cycle& c = loop.step();
        if (c.status.state == static_cast<int>(state)) return c.n;
        if (c.status.state == static_cast<int>(State::failed))
            throw ModelError(what + ": calibration failed (state FAILED) at cycle " +
                             std::to_string(c.n));
    }
    throw ModelError(what + ": state " + state_text(static_cast<int>(state)) + " not reached in " +
                     std::to_string(limit) + " cycles (now " +
                     state_text(loop.last().status.state) + ")");
}

// ============================================================================
// Normalisation
// ============================================================================
GainCode calibrate(const Fit& fit, std::uint64_t seed) {
    LoopSettings settings;
    settings.seed = seed;
    Loop loop(fit, settings);
    start_sequence(loop, reg::kRun);
    run_to_state(loop, State::normalise, 20000, "normalisation");
    run_to_state(loop, State::restart, 20000, "normalisation");
    GainCode code;
    code.gain = loop.read_register(reg::kGain);
    code.preset_gain = loop.read_register(reg::kPresetGain);
    return code;
}

// ============================================================================
// Lock time
// ============================================================================
LockRun run_lock(const Fit& fit, const GainCode& code, double start_phase_cycles,
                 int preset_error_counts, std::uint64_t seed, long cycles, int band) {
    if (cycles < 2 * kLockPointCycles) throw ModelError("lock run shorter than its lock window");
    LoopSettings settings;
    settings.seed = seed;
    settings.start_phase_cycles = start_phase_cycles;
    Loop loop(fit, settings);
    int control = reg::kRun | reg::kStoredGain;
    if (band >= 0) {
        write_field(loop, reg::kCoarse, 0x1F, band);
        control |= reg::kBandOverride;
    }
    start_sequence(loop, control, &code);

    std::vector<double> error, time, held_code;
    std::vector<char> locked;
    bool preset_seen = false, offset_applied = false;
    for (long n = 0; n < cycles; ++n) {
        const Cycle& c = loop.step();
        error.push_back(c.error);
        time.push_back(c.t_ref);
        locked.push_back(c.status.locked);
        held_code.push_back(c.codes.fine + (c.codes.dither_units - kDitherCentre) * fit.dither_unit_lsb);

        // Preset error as a DCO offset once the preset count is over
        if (c.status.state == static_cast<int>(State::preset)) preset_seen = true;
        if (preset_seen && !offset_applied && c.status.state != static_cast<int>(State::preset)) {
            loop.set_frequency_offset(preset_error_counts * preset_count_hz(fit));
            offset_applied = true;
        }
    }

    LockRun run;
    run.final_state = loop.last().status.state;
    run.band = loop.last().codes.coarse;
    std::size_t n = error.size();
    double sum = 0, code_sum = 0;
    for (std::size_t k = n - kLockPointCycles; k < n; ++k) {
        sum += error[k];
        code_sum += held_code[k];
    }
    run.e_lock_s = sum / kLockPointCycles;
    run.mean_code = code_sum / kLockPointCycles;
    std::size_t from = settle_index(error, run.e_lock_s, kLockBand);
    run.settled = std::isfinite(run.e_lock_s) && from + kLockPointCycles <= n;
    run.lock_s = run.settled ? time[from] : time.back();

    // Lock flag, judged against the true error
    std::size_t flag_from = n;
    while (flag_from > 0 && locked[flag_from - 1]) --flag_from;
    run.flagged = flag_from < n;
    run.flag_s = run.flagged ? time[flag_from] : time.back();
    for (std::size_t k = 0; k < n; ++k)
        if (locked[k] && !(std::fabs(error[k] - run.e_lock_s) < kLockBand)) ++run.false_lock_cycles;
    return run;
}

// ============================================================================
// Jitter transfer
// ============================================================================
TransferRun run_transfer(const Fit& fit, std::uint64_t seed, long cycles) {
    if (cycles < static_cast<long>(kJitterSegment) * 4)
        throw ModelError("transfer run needs " + std::to_string(kJitterSegment * 4) +
                         " cycles or more");
    LoopSettings settings;
    settings.seed = seed;
    Loop loop(fit, settings);
    start_sequence(loop, reg::kRun);

    // Full sequence with normalisation, then a settled stretch in tracking
    long tracked = 0;
    for (long n = 0; tracked < kSettledTracking; ++n) {
        if (n > 40000) throw ModelError("transfer: the loop did not stay in TRACK for " +
                                        std::to_string(kSettledTracking) + " cycles within 40000");
        tracked = loop.step().status.state == static_cast<int>(State::track) ? tracked + 1 : 0;
    }

    std::vector<double> input, output, white, flicker, sampler;
    double sum = 0, square = 0;
    for (long n = 0; n < cycles; ++n) {
        const Cycle& c = loop.step();
        if (c.status.state != static_cast<int>(State::track) || !std::isfinite(c.error))
            throw ModelError("transfer: the loop left tracking at cycle " + std::to_string(c.n) +
                             " (state " + state_text(c.status.state) + ")");
        input.push_back(c.jitter);
        output.push_back(c.t_div - static_cast<double>(c.n) * loop.reference_period());
        white.push_back(c.dco_white_hz);
        flicker.push_back(c.dco_flicker_hz);
        sampler.push_back(c.sampler_noise);
        sum += c.error;
        square += c.error * c.error;
    }

    TransferRun run;
    double mean = sum / static_cast<double>(cycles);
    run.input_sigma_s = std::sqrt(std::max(0.0, square / static_cast<double>(cycles) - mean * mean));
    CrossSpectrum spectrum = welch(input, output, kTransferSegment, fit.fref_hz);
    CrossSpectrum smooth = smoothed(spectrum, kSmoothing);
    run.figures = transfer_figures(smooth);

    // Bendat and Piersol's random error of a gain estimate, 4.34 sqrt((1 - g) / (2 n g)) dB
    std::size_t peak = static_cast<std::size_t>(
        std::lower_bound(smooth.frequency.begin(), smooth.frequency.end(), run.figures.peak_hz) -
        smooth.frequency.begin());
    double coherence = std::norm(smooth.sxy[peak]) / (smooth.sxx[peak] * smooth.syy[peak]);
    double bin = smooth.frequency[1];
    double averages = static_cast<double>(spectrum.segments) *
                      std::floor(2 * kSmoothing * run.figures.peak_hz / bin + 1);
    run.peak_error_db = 4.34 * std::sqrt((1 - coherence) / (2 * averages * coherence));

    // Integrated jitter and its parts
    double top = std::min(50e6, fit.fref_hz / 2);
    CrossSpectrum fine_spectrum = welch(output, output, kJitterSegment, fit.fref_hz);
    double total = integrate_density(fine_spectrum.frequency, fine_spectrum.syy, 10e3, top);
    run.jitter_s = std::sqrt(total);
    auto part = [&](const std::vector<double>& source) {
        CrossSpectrum s = welch(source, output, kJitterSegment, fit.fref_hz);
        return integrate_density(s.frequency, coherent_density(s), 10e3, top);
    };
    double reference = part(input);
    double dco_white = part(white);
    double dco_flicker = part(flicker);
    double sampler_part = part(sampler);
    run.parts.reference_s = std::sqrt(reference);
    run.parts.dco_white_s = std::sqrt(dco_white);
    run.parts.dco_flicker_s = std::sqrt(dco_flicker);
    run.parts.sampler_s = std::sqrt(sampler_part);
    run.parts.dithering_s =
        std::sqrt(std::max(0.0, total - reference - dco_white - dco_flicker - sampler_part));
    return run;
}

// ============================================================================
// Phase step in tracking
// ============================================================================
int nearest_band(const Fit& fit, double fine) {
    double target = fit.divide_ratio * fit.fref_hz;
    int best = 0;
    for (int band = 1; band < kBands; ++band)
        if (std::fabs(fit.dco_hz(band, fine) - target) < std::fabs(fit.dco_hz(best, fine) - target))
            best = band;
    return best;
}

double word_hz(const Fit& fit, int band, double word) {
    double code = std::floor(word / kWordOne);
    double fraction = word / kWordOne - code;
    int fine = static_cast<int>(code);
    return (1 - fraction) * fit.dco_hz(band, fine, kDitherCentre) +
           fraction * fit.dco_hz(band, fine, kDitherCentre + 1);
}

double zero_drift_word(const Fit& fit, int band) {
    double target = fit.divide_ratio * fit.fref_hz, low = 0, high = kWordLimit - 1;
    if (word_hz(fit, band, low) < target || word_hz(fit, band, high) > target)
        throw ModelError("band " + std::to_string(band) + " does not reach the target");
    for (int i = 0; i < 60; ++i) {
        double mid = 0.5 * (low + high);
        (word_hz(fit, band, mid) > target ? low : high) = mid;
    }
    return 0.5 * (low + high);
}

double dither_unit_hz(const Fit& fit, int band, double word) {
    int fine = static_cast<int>(std::floor(word / kWordOne));
    return std::fabs(fit.dco_hz(band, fine, kDitherCentre) -
                     fit.dco_hz(band, fine, kDitherCentre + 1));
}

int kp_counts(const Fit& fit, int band, double word, double beta_hz) {
    double unit = dither_unit_hz(fit, band, word);
    if (!(unit > 0)) throw ModelError("dither unit of band " + std::to_string(band) + " has no gain");
    double counts = std::round(beta_hz * kWordOne / unit);
    if (!(counts >= 1 && counts <= 4095))
        throw ModelError("a step of " + num(beta_hz) + " Hz needs " + num(counts) +
                         " Kp counts at " + num(unit) + " Hz a dither unit, outside 1..4095");
    return static_cast<int>(counts);
}

StepRun run_step(const Fit& fit, std::uint64_t seed, const StepSetup& setup) {
    if (setup.band < 0 || setup.band >= kBands) throw ModelError("step: band outside 0..31");
    if (setup.preset_word < 0 || setup.preset_word >= (2048L << 12))
        throw ModelError("step: preset word outside the 23-bit integral word");
    if (setup.zero_word >= kWordLimit)
        throw ModelError("step: zero-drift word outside the 23-bit integral word");
    if (setup.kp < 1 || setup.kp > 4095) throw ModelError("step: Kp outside 1..4095");
    if (setup.cycles < 2 * kFinalCycles) throw ModelError("step: fewer than 200 cycles");

    // Noiseless, as the transistor loop it is compared with
    Fit quiet = fit;
    quiet.sampler_noise_s = 0;
    LoopSettings settings;
    settings.seed = seed;
    settings.ref_jitter_s = 0;
    settings.dco_noise = false;
    Loop loop(quiet, settings);

    // A constant offset moves the zero-drift word onto the given one and
    // keeps the table's own gain at that word. An offset on the code axis
    // would take the gain from the model's zero-drift code instead.
    StepRun run;
    if (setup.zero_word >= 0) {
        run.offset_hz = fit.divide_ratio * fit.fref_hz - word_hz(fit, setup.band, setup.zero_word);
        loop.set_frequency_offset(run.offset_hz);
    }

    write_field(loop, reg::kCoarse, 0x1F, setup.band);
    write_field(loop, reg::kFine, 0x7FF, static_cast<int>(setup.preset_word >> 12));
    loop.write_register(reg::kFraction, static_cast<int>(setup.preset_word & 0xFFF));
    loop.write_register(reg::kGain, setup.kp);
    loop.write_register(reg::kHoldCycles, 0);
    start_sequence(loop, reg::kRun | reg::kStoredGain | reg::kBandOverride |
                             reg::kFineOverride | reg::kTrackOnly);
    run_to_state(loop, State::track, 5000, "step");
    for (int n = 0; n < 4 && !std::isfinite(loop.last().error); ++n) loop.step();

    // The next edge is placed so that the divided edge lags the flip point by the step
    const Cycle& first = loop.last();
    if (!std::isfinite(first.error)) throw ModelError("step: no divided edge after entering TRACK");
    double drift = fit.divide_ratio / loop.dco_hz() - loop.reference_period();
    loop.shift_reference(first.error + drift - (fit.sampler_flip_s + setup.step_s));

    std::vector<double> error;
    for (long n = 0; n < setup.cycles; ++n) {
        const Cycle& c = loop.step();
        if (c.status.state != static_cast<int>(State::track))
            throw ModelError("step: the loop left tracking at cycle " + std::to_string(n) +
                             " (state " + state_text(c.status.state) + ")");
        run.trace.push_back(c);
        error.push_back(c.error);
    }
    run.start_error_s = error.front() - fit.sampler_flip_s;
    double sum = 0, square = 0;
    for (std::size_t k = error.size() - kFinalCycles; k < error.size(); ++k) sum += error[k];
    run.final_error_s = sum / kFinalCycles;
    for (std::size_t k = error.size() - kFinalCycles; k < error.size(); ++k)
        square += (error[k] - run.final_error_s) * (error[k] - run.final_error_s);
    run.final_rms_s = std::sqrt(square / kFinalCycles);

    // First flip, from the side the step starts on. A zero step starts on
    // the flip point and has neither a flip nor a settling time.
    if (setup.step_s == 0) return run;
    double side = setup.step_s > 0 ? 1.0 : -1.0;
    if (!(side * run.start_error_s > 0))
        throw ModelError("step: the first error, " + num(run.start_error_s * 1e12) +
                         " ps, is not on the side of the step");
    std::size_t flip = 1;
    while (flip < error.size() && !(side * (error[flip] - fit.sampler_flip_s) <= 0)) ++flip;
    if (flip == error.size())
        throw ModelError("step: the time error did not reach the flip point in " +
                         std::to_string(setup.cycles) + " cycles");
    run.first_flip_cycles = static_cast<long>(flip);

    std::size_t from = settle_index(error, run.final_error_s, 0.1 * std::fabs(setup.step_s));
    run.settled = from + kFinalCycles <= error.size();
    run.settle_cycles = static_cast<long>(from);
    return run;
}

// ============================================================================
// Band search and preset
// ============================================================================
SearchRun run_search(const Fit& fit, const GainCode& code, std::uint64_t seed) {
    LoopSettings settings;
    settings.seed = seed;
    Loop loop(fit, settings);
    start_sequence(loop, reg::kRun | reg::kStoredGain | (2 << reg::kReadbackShift), &code);
    run_to_state(loop, State::restart, 20000, "search");

    // READBACK holds the integral fraction
    SearchRun run;
    run.band = loop.last().codes.coarse;
    run.fine_preset = loop.last().codes.fine;
    run.fraction_preset = loop.read_register(reg::kReadback) & 0xFFF;
    run.tracking_cycles = run_to_state(loop, State::track, 20000, "search");
    return run;
}

// ============================================================================
// Run rate
// ============================================================================
double run_speed(const Fit& fit, std::uint64_t seed, long cycles) {
    LoopSettings settings;
    settings.seed = seed;
    Loop loop(fit, settings);
    start_sequence(loop, reg::kRun);
    std::clock_t begin = std::clock();
    for (long n = 0; n < cycles; ++n) loop.step();
    double seconds = static_cast<double>(std::clock() - begin) / CLOCKS_PER_SEC;
    if (!(seconds > 0)) throw ModelError("speed: the run took no measurable CPU time");
    return static_cast<double>(cycles) / seconds;
}

}  // namespace gondo::model
