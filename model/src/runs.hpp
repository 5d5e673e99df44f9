// ----------------------------------------------------------------------------
// runs.hpp : loop runs behind the model's figures
// ----------------------------------------------------------------------------
#pragma once

#include "fit.hpp"
#include "loop.hpp"
#include "spectrum.hpp"

#include <cstdint>
#include <string>
#include <vector>

namespace gondo::model {

constexpr double kLockBand = 10e-12;     // |e - e_lock| for lock time
constexpr long kLockPointCycles = 1000;  // cycles that set e_lock

// GAIN and PRESET_GAIN as normalisation leaves them
struct GainCode {
    int gain = 0;
    int preset_gain = 0;
};

// Register writes, then CONTROL with `control`; the gain code is written
// when given.
void start_sequence(Loop& loop, int control, const GainCode* stored = nullptr);

// Read-modify-write of the bits in `mask`, because COARSE and FINE also hold
// the settling and normalisation timing in their upper bits
void write_field(Loop& loop, int address, int mask, int value);

// Fine code, with fraction, at which `band` runs at the target
double target_fine(const Fit& fit, int band);

// Frequency of one count of the 1024-cycle preset count
double preset_count_hz(const Fit& fit);

// Zero-drift code just above the middle segment carry (1023 to 1024), where
// b0..b6 and one 128-LSB segment switch together, the largest fine step
constexpr double kCarryCode = 1024.2;

// The fit scaled so that the band nearest the target at `code` reaches the
// target there once `offset_hz` is added to the DCO
Fit zero_drift_at(const Fit& fit, double code, double offset_hz);

// Index from which |value - reference| < band holds to the end; size() when
// the last value is outside, and a NaN counts as outside.
std::size_t settle_index(const std::vector<double>& values, double reference, double band);

// Steps until `state` is reached; throws after `limit` cycles
long run_to_state(Loop& loop, State state, long limit, const std::string& what);

// ----------------------------------------------------------------------------
GainCode calibrate(const Fit& fit, std::uint64_t seed);

struct LockRun {
    bool settled = false;      // |e - e_lock| < 10 ps over the last kLockPointCycles at least
    double lock_s = 0;         // time after reset from which |e - e_lock| < 10 ps
    double e_lock_s = 0;       // mean time error of the last kLockPointCycles
    bool flagged = false;      // lock flag set at the end
    double flag_s = 0;         // time from which the lock flag stays set
    long false_lock_cycles = 0;
    int final_state = 0;
    int band = 0;              // coarse code at the end
    double mean_code = 0;      // fine + (u - 16) dither_unit_lsb over the last kLockPointCycles
};

// A band of 0 or more is written with the band override, which skips the search
LockRun run_lock(const Fit& fit, const GainCode& code, double start_phase_cycles,
                 int preset_error_counts, std::uint64_t seed, long cycles, int band = -1);

// Output jitter, 10 kHz to 50 MHz, split by source. Each source's part is the
// output power coherent with its own sequence, |Sxy|^2 / Sxx, in the one run
// with every source on, so the bang-bang gain is the one of the full input
// jitter. The rest has no source of its own: the detector's dithering.
struct JitterParts {
    double reference_s = 0;
    double dco_white_s = 0;
    double dco_flicker_s = 0;
    double sampler_s = 0;
    double dithering_s = 0;
};

struct TransferRun {
    TransferFigures figures;
    double jitter_s = 0;         // output jitter, 10 kHz to 50 MHz
    JitterParts parts;
    double input_sigma_s = 0;    // rms time error at the sampler in tracking
    double peak_error_db = 0;    // standard error of |H| at the peak, from its coherence
};

TransferRun run_transfer(const Fit& fit, std::uint64_t seed, long cycles);

// Integral word with 12 fraction bits, as in the GAIN and FRACTION registers
constexpr double kWordOne = 4096.0;

// Mean DCO frequency of an integral word, its fraction dithered between the
// centre unit and the one above
double word_hz(const Fit& fit, int band, double word);

// Word at which `band` runs at the target on average
double zero_drift_word(const Fit& fit, int band);

// One dither unit above the centre at the word's integer code, in Hz
double dither_unit_hz(const Fit& fit, int band, double word);

// GAIN counts whose proportional step is `beta_hz` around `word`
int kp_counts(const Fit& fit, int band, double word, double beta_hz);

struct StepSetup {
    int band = 0;
    long preset_word = 0;
    double zero_word = -1;       // negative: the table as fitted
    int kp = 0;
    double step_s = 0;           // divided edge later than the flip point at closure
    long cycles = 0;
};

struct StepRun {
    bool settled = false;        // within 10% of the step for the last 100 cycles at least
    long settle_cycles = 0;
    long first_flip_cycles = 0;  // first cycle at or past the flip point, from closure
    double start_error_s = 0;    // first tracking decision's error against the flip point
    double final_error_s = 0;    // mean of the last 100 cycles
    double final_rms_s = 0;      // rms about that mean, the noiseless limit cycle
    double offset_hz = 0;        // added to the band for the zero-drift word
    std::vector<Cycle> trace;
};

StepRun run_step(const Fit& fit, std::uint64_t seed, const StepSetup& setup);

// Band whose frequency at `fine` is nearest the target
int nearest_band(const Fit& fit, double fine);

struct SearchRun {
    int band = 0;
    int fine_preset = 0;
    int fraction_preset = 0;
    long tracking_cycles = 0;
};

SearchRun run_search(const Fit& fit, const GainCode& code, std::uint64_t seed);

double run_speed(const Fit& fit, std::uint64_t seed, long cycles);

}  // namespace gondo::model
