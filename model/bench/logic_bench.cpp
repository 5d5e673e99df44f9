// ----------------------------------------------------------------------------
// logic_bench.cpp : self-checking bench of gondo_logic around the model
// ----------------------------------------------------------------------------
#include "error.hpp"
#include "fit.hpp"
#include "loop.hpp"
#include "runs.hpp"

#include "gondo/options.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

using namespace gondo::model;
using gondo::Options;

namespace {

constexpr long kLockWait = 30000;       // cycles allowed for the lock flag
constexpr long kCarryHold = 2000;       // tracking cycles held at the carry
constexpr std::uint64_t kSeed = 7001;

// ============================================================================
// Bench helpers
// ============================================================================
struct Outcome {
    bool pass = true;
    std::ostringstream measured;

    // A failed expectation is kept in the case's line
    void expect(bool condition, const std::string& what) {
        if (!condition) {
            pass = false;
            measured << " [failed: " << what << "]";
        }
    }
};

std::unique_ptr<Loop> new_loop(const Fit& fit, std::uint64_t seed, double start_phase = 0) {
    LoopSettings settings;
    settings.seed = seed;
    settings.start_phase_cycles = start_phase;
    return std::make_unique<Loop>(fit, settings);
}

double target_hz(const Fit& fit) { return fit.divide_ratio * fit.fref_hz; }

bool is(const Cycle& c, State state) { return c.status.state == static_cast<int>(state); }

// Steps until `done` holds; the cycle count, or -1 after `limit` cycles
long run_until(Loop& loop, long limit, const std::function<bool(const Cycle&)>& done) {
    for (long n = 1; n <= limit; ++n)
        if (done(loop.step())) return n;
    return -1;
}

double mean(const std::vector<double>& values, std::size_t last) {
    double sum = 0;
    for (std::size_t k = values.size() - last; k < values.size(); ++k) sum += values[k];
    return sum / static_cast<double>(last);
}

// Exact preset word for the target in `band`, and the band overrides
void override_preset(Loop& loop, const Fit& fit, int band) {
    long word = std::lround(target_fine(fit, band) * 4096);
    write_field(loop, reg::kCoarse, 0x1F, band);
    write_field(loop, reg::kFine, 0x7FF, static_cast<int>(word >> 12));
    loop.write_register(reg::kFraction, static_cast<int>(word & 0xFFF));
}

// Places the next reference edge so that the divided edge lags the flip
// point by `lag`
void set_time_error(Loop& loop, double lag) {
    double drift = loop.fit().divide_ratio / loop.dco_hz() - loop.reference_period();
    loop.shift_reference(loop.last().error + drift - (loop.fit().sampler_flip_s + lag));
}

std::string us(double seconds) { return num(std::round(seconds * 1e8) / 100); }

// ============================================================================
// Cases
// ============================================================================
// Reset values, then the whole sequence with normalisation to the lock flag.
// Normalisation alone takes 82 us, so the 40 us bound is left to the
// stored-gain cases.
Outcome reset_to_lock(const Fit& fit) {
    Outcome o;
    auto loop = new_loop(fit, kSeed);
    const Cycle& c0 = loop->last();
    o.expect(is(c0, State::idle) && c0.codes.power_down && !c0.codes.dco_enable &&
                 c0.codes.div_reset && !c0.codes.locked && !c0.codes.cal_failed &&
                 !c0.codes.tracking,
             "reset outputs");

    start_sequence(*loop, reg::kRun);
    std::vector<int> states{c0.status.state};
    std::vector<double> error, time;
    long bias = 0, start = 0, flag = -1;
    bool outputs_right = true;
    auto counting = [](const Cycle& c) {
        return is(c, State::search) || is(c, State::normalise) || is(c, State::preset);
    };
    for (long n = 0; n < kLockWait && (flag < 0 || n < flag + 1500); ++n) {
        const Cycle& c = loop->step();
        if (c.status.state != states.back()) states.push_back(c.status.state);
        if (is(c, State::bias)) {
            ++bias;
            outputs_right &= !c.codes.power_down && c.codes.bypass && !c.codes.dco_enable;
        }
        if (is(c, State::start)) {
            ++start;
            outputs_right &= c.codes.dco_enable && c.codes.bypass && c.codes.div_reset;
        }
        if (c.status.state >= static_cast<int>(State::search))
            outputs_right &= c.codes.bypass == counting(c);
        error.push_back(c.error);
        time.push_back(c.t_ref);
        if (flag < 0 && c.status.locked) flag = n;
    }

    std::vector<int> expected{0, 1, 2, 3, 5, 4, 6, 8, 9};
    std::string sequence;
    for (int s : states) sequence += std::string(sequence.empty() ? "" : ">") + state_name(s);
    o.measured << " sequence " << sequence << ", BIAS " << bias << " START " << start << " cycles";
    o.expect(states == expected, "state sequence");
    o.expect(outputs_right, "outputs in BIAS, START or after");
    o.expect(bias == 200 && start == 50, "BIAS 200 and START 50 cycles");
    o.expect(flag >= 0, "lock flag within " + std::to_string(kLockWait) + " cycles");
    if (flag >= 0) {
        double e_lock = mean(error, 1000);
        std::size_t from = settle_index(error, e_lock, kLockBand);
        double lock_s = from < time.size() ? time[from] : time.back();
        o.measured << ", true lock " << us(lock_s) << " us, flag " << us(time[flag]) << " us";
        o.expect(static_cast<long>(from) <= flag, "flag only once |e - e_lock| < 10 ps");
    }
    return o;
}

// R8: the target is swept over one band step in eighths, so that it lies
// half a band from a boundary and everywhere between
Outcome band_boundary(const Fit& base, const GainCode& code) {
    Outcome o;
    int band = nearest_band(base, 1024);
    double upper = base.dco_hz(band, 1024.0), lower = base.dco_hz(band + 1, 1024.0);
    o.measured << " band, preset:";
    for (int p = 0; p < 8; ++p) {
        Fit fit = base.scaled(target_hz(base) / (upper - (upper - lower) * p / 8.0));
        auto loop = new_loop(fit, kSeed + 10 + static_cast<std::uint64_t>(p), 2.1 * p);
        start_sequence(*loop, reg::kRun | reg::kStoredGain, &code);
        long n = run_until(*loop, 20000, [](const Cycle& c) {
            return is(c, State::restart) || is(c, State::failed);
        });
        const Cycle& c = loop->last();
        o.measured << " " << c.codes.coarse << ", " << c.codes.fine << ";";
        o.expect(n > 0 && is(c, State::restart), "reached RESTART");
        o.expect(c.codes.fine >= 0.2 * kFineMax && c.codes.fine <= 0.8 * kFineMax,
                 "preset in the middle 60% of the fine range");
    }
    return o;
}

// GAIN = beta / Kfine * 4096 and PRESET_GAIN = 64 * 1.5625 MHz / Kfine
Outcome normalisation(const Fit& fit, GainCode& code) {
    Outcome o;
    auto loop = new_loop(fit, kSeed + 20);
    start_sequence(*loop, reg::kRun);
    long n = run_until(*loop, 20000, [](const Cycle& c) { return is(c, State::normalise) || is(c, State::failed); });
    int band = loop->last().codes.coarse;
    if (n > 0) n = run_until(*loop, 20000, [](const Cycle& c) { return !is(c, State::normalise); });
    o.expect(n > 0 && is(loop->last(), State::preset), "NORMALISE done, then PRESET");

    code.gain = loop->read_register(reg::kGain);
    code.preset_gain = loop->read_register(reg::kPresetGain);
    double beta_hz = loop->read_register(reg::kBeta) / 4.02653;
    double kfine = (fit.dco_hz(band, 256.0) - fit.dco_hz(band, 1792.0)) / 1536;
    double gain = beta_hz / kfine * 4096, preset_gain = 64 * preset_count_hz(fit) / kfine;
    o.measured << " band " << band << ", Kfine " << num(std::round(kfine)) << " Hz, GAIN "
               << code.gain << " against " << num(std::round(gain)) << ", PRESET_GAIN "
               << code.preset_gain << " against " << num(std::round(preset_gain));
    o.expect(std::fabs(code.gain / gain - 1) < 0.03, "GAIN within 3%");
    o.expect(std::fabs(code.preset_gain / preset_gain - 1) < 0.03, "PRESET_GAIN within 3%");
    return o;
}

// R1: one count of preset error either way, stored gain, band search included
Outcome preset_error(const Fit& fit, const GainCode& code) {
    Outcome o;
    for (int counts : {1, -1}) {
        LockRun run = run_lock(fit, code, 5.3, counts, kSeed + 30 + static_cast<std::uint64_t>(counts + 1), 8000);
        o.measured << " " << (counts > 0 ? "+" : "") << counts << " count: lock " << us(run.lock_s)
                   << " us;";
        o.expect(run.settled && run.lock_s < 40e-6, "true lock within 40 us");
        o.expect(run.final_state == static_cast<int>(State::track), "ends in TRACK");
    }
    return o;
}

// Open-loop hold with the fine override: the code follows FINE and FRACTION
// writes without a restart, and a finite hold count then starts tracking
// from the code written last
Outcome hold_follows(const Fit& fit) {
    Outcome o;
    auto loop = new_loop(fit, kSeed + 20);
    write_field(*loop, reg::kCoarse, 0x1F, 16);
    write_field(*loop, reg::kFine, 0x7FF, 1000);
    loop->write_register(reg::kHoldCycles, 0xFFFF);
    start_sequence(*loop, reg::kRun | reg::kStoredGain | reg::kBandOverride |
                              reg::kFineOverride | reg::kTrackOnly);
    run_to_state(*loop, State::hold, 5000, "hold_follows");
    run_until(*loop, 20, [](const Cycle&) { return false; });
    bool held = is(loop->last(), State::hold) && loop->last().codes.fine == 1000;

    write_field(*loop, reg::kFine, 0x7FF, 1100);
    long followed = run_until(*loop, 8, [](const Cycle& c) { return c.codes.fine == 1100; });
    bool stayed = is(loop->last(), State::hold);

    loop->write_register(reg::kHoldCycles, 2);
    long tracked = run_until(*loop, 8, [](const Cycle& c) { return is(c, State::track); });
    bool from_code = tracked > 0 && std::abs(loop->last().codes.fine - 1100) <= 1;
    o.measured << " code followed after " << followed << " cycle(s), TRACK after " << tracked
               << " cycle(s) at fine " << loop->last().codes.fine;
    o.expect(held, "holds fine 1000 in HOLD");
    o.expect(followed > 0 && stayed, "follows the FINE write and stays in HOLD");
    o.expect(from_code, "tracks from the code written last");
    return o;
}

// The zero-drift code at kCarryCode, just above the middle segment carry.
// The band is written, because the search drops a band whose zero-drift code
// lies just above fine 1024.
Outcome carry_zero_drift(const Fit& base, const GainCode& code) {
    Outcome o;
    int band = nearest_band(base, kCarryCode);
    Fit fit = zero_drift_at(base, kCarryCode, 0);
    auto loop = new_loop(fit, kSeed + 100, 3.3);
    write_field(*loop, reg::kCoarse, 0x1F, band);
    start_sequence(*loop, reg::kRun | reg::kStoredGain | reg::kBandOverride, &code);

    // Carries counted from ACQUIRE on
    std::vector<double> error, time, held;
    long flag = -1, carries = 0;
    int fine = -1;
    auto record = [&](const Cycle& c) {
        error.push_back(c.error);
        time.push_back(c.t_ref);
        if (c.status.state >= static_cast<int>(State::acquire)) {
            if (fine >= 0 && (fine >= 1024) != (c.codes.fine >= 1024)) ++carries;
            fine = c.codes.fine;
        }
    };
    for (long n = 0; n < kLockWait && flag < 0; ++n) {
        const Cycle& c = loop->step();
        record(c);
        if (c.status.locked) flag = n;
    }
    o.expect(flag >= 0, "lock flag within " + std::to_string(kLockWait) + " cycles");
    if (flag < 0) return o;
    long carries_to_flag = carries;

    // Held in tracking
    Status at_flag = loop->last().status;
    bool kept = true;
    for (long n = 0; n < kCarryHold; ++n) {
        const Cycle& c = loop->step();
        record(c);
        kept &= is(c, State::track) && c.status.locked && c.status.restarts == at_flag.restarts &&
                c.status.slip == at_flag.slip;
        held.push_back(c.codes.fine + (c.codes.dither_units - kDitherCentre) * fit.dither_unit_lsb);
    }
    double e_lock = mean(error, 1000);
    std::size_t from = settle_index(error, e_lock, kLockBand);
    double lock_s = from < time.size() ? time[from] : time.back();
    o.measured << " band " << loop->last().codes.coarse << ", true lock " << us(lock_s)
               << " us, flag " << us(time[static_cast<std::size_t>(flag)]) << " us, mean code held "
               << num(std::round(mean(held, held.size()) * 100) / 100) << ", carries "
               << carries_to_flag << " to the flag and " << carries - carries_to_flag << " held";
    o.expect(loop->last().codes.coarse == band, "band " + std::to_string(band));
    o.expect(lock_s < 40e-6, "true lock within 40 us, held to the end");
    o.expect(kept, "TRACK and the lock flag held for " + std::to_string(kCarryHold) +
                       " cycles without a restart or slip");
    return o;
}

// Locked loop with the stored gain; null if the flag never came
std::unique_ptr<Loop> locked_loop(const Fit& fit, const GainCode& code, std::uint64_t seed,
                                  Outcome& o) {
    auto loop = new_loop(fit, seed, 7.7);
    start_sequence(*loop, reg::kRun | reg::kStoredGain | (2 << reg::kReadbackShift), &code);
    long n = run_until(*loop, kLockWait, [](const Cycle& c) { return c.status.locked; });
    o.expect(n > 0, "lock flag within " + std::to_string(kLockWait) + " cycles");
    if (n < 0) return nullptr;
    run_until(*loop, 300, [](const Cycle&) { return false; });
    return loop;
}

// R2: a 20 ps phase step in tracking keeps lock
Outcome phase_step(const Fit& fit, const GainCode& code) {
    Outcome o;
    auto loop = locked_loop(fit, code, kSeed + 40, o);
    if (!loop) return o;
    std::vector<double> error;
    run_until(*loop, 200, [&](const Cycle& c) { error.push_back(c.error); return false; });
    double before = mean(error, 200);
    int restarts = loop->last().status.restarts;

    loop->shift_reference(-20e-12);
    bool kept = true;
    long back = -1;
    error.clear();
    for (long n = 0; n < 1500; ++n) {
        const Cycle& c = loop->step();
        kept &= is(c, State::track) && c.status.locked && c.status.restarts == restarts;
        error.push_back(c.error);
        if (back < 0 && n > 0 && std::fabs(c.error - before) < 2e-12) back = n;
    }
    o.measured << " back within 2 ps after " << back << " cycles, final offset "
               << num(std::round((mean(error, 200) - before) * 1e14) / 100) << " ps";
    o.expect(kept, "stayed in TRACK with the flag and no restart");
    o.expect(back > 0 && std::fabs(mean(error, 200) - before) < 2e-12, "time error back");
    return o;
}

// R2: a 1 MHz step drops lock within 500 cycles, and the sequence recovers
Outcome frequency_step(const Fit& fit, const GainCode& code) {
    Outcome o;
    auto loop = locked_loop(fit, code, kSeed + 50, o);
    if (!loop) return o;
    loop->set_frequency_offset(1e6);
    long drop = run_until(*loop, 2000, [](const Cycle& c) {
        return !is(c, State::track) || !c.status.locked;
    });
    int restarts = loop->last().status.restarts;
    int left_to = loop->last().status.state;
    long again = drop > 0 ? run_until(*loop, 40000, [](const Cycle& c) { return c.status.locked; }) : -1;
    std::vector<double> error;
    if (again > 0) run_until(*loop, 1000, [&](const Cycle& c) { error.push_back(c.error); return false; });
    o.measured << " lock dropped after " << drop << " cycles (to " << state_name(left_to)
               << ", restarts " << restarts << "), locked again after " << again << " cycles";
    o.expect(drop > 0 && drop <= 500, "lock dropped within 500 cycles");
    o.expect(restarts == 1, "one restart counted");
    o.expect(again > 0, "locked again");
    if (again > 0)
        o.expect(settle_index(error, mean(error, 1000), kLockBand) == 0, "true error settled at the end");
    return o;
}

// R3: tracking 6.25 MHz off never asserts lock
Outcome off_frequency(const Fit& fit, const GainCode& code) {
    Outcome o;
    auto loop = new_loop(fit, kSeed + 60);
    override_preset(*loop, fit, nearest_band(fit, 1024));
    start_sequence(*loop, reg::kRun | reg::kStoredGain | reg::kBandOverride | reg::kFineOverride |
                              reg::kTrackOnly,
                   &code);
    long n = run_until(*loop, 5000, [](const Cycle& c) { return is(c, State::track); });
    o.expect(n > 0, "reached TRACK");
    loop->set_frequency_offset(4 * preset_count_hz(fit));
    bool flagged = false, slipped = false;
    int most_restarts = 0;
    run_until(*loop, 6000, [&](const Cycle& c) {
        flagged |= c.status.locked;
        slipped |= c.status.slip;
        most_restarts = std::max(most_restarts, c.status.restarts);
        return false;
    });
    o.measured << " 6000 cycles: lock flag " << (flagged ? "set" : "never set") << ", slip "
               << (slipped ? "seen" : "not seen") << ", restarts up to " << most_restarts
               << ", ends in " << state_name(loop->last().status.state);
    o.expect(!flagged, "lock never asserted");
    return o;
}

// R18: a gear with Kp = 16 LSB and Ki = 0.25 LSB from a 1 ns start crosses
// zero once at speed; it must neither leave gear 0 nor declare lock in the
// 64 decisions after. The start is swept so that the crossing falls at
// every place of the 32-decision window.
Outcome zero_crossing(const Fit& fit) {
    Outcome o;
    int band = nearest_band(fit, 1024);
    int left = 0;
    for (int k = 0; k < 12; ++k) {
        double start = 1e-9 - 40e-12 * k;
        auto loop = new_loop(fit, kSeed + 70 + static_cast<std::uint64_t>(k));
        override_preset(*loop, fit, band);
        loop->write_register(reg::kGain, 1024);
        loop->write_register(reg::kGear0, 0x66);
        start_sequence(*loop, reg::kRun | reg::kStoredGain | reg::kBandOverride | reg::kFineOverride);
        long n = run_until(*loop, 5000, [](const Cycle& c) {
            return is(c, State::acquire) && std::isfinite(c.error);
        });
        if (n < 0) {
            o.expect(false, "reached ACQUIRE");
            return o;
        }
        set_time_error(*loop, start);

        long crossing = -1, after = 0;
        bool stayed = true;
        for (long m = 0; m < 2000 && after < 64; ++m) {
            const Cycle& c = loop->step();
            if (crossing < 0 && c.error - fit.sampler_flip_s < 0) crossing = m;
            if (crossing >= 0) {
                ++after;
                stayed &= is(c, State::acquire) && c.status.gear == 0 && !c.status.locked;
            }
        }
        if (crossing < 0 || !stayed) ++left;
        if (k == 0) o.measured << " first crossing " << crossing << " cycles after a 1 ns start;";
        o.expect(crossing >= 0, "phase crossed zero from " + num(start * 1e12) + " ps");
    }
    o.measured << " gear 0 left or lock declared after the crossing in " << left << " of 12 starts";
    o.expect(left == 0, "gear 0 kept after one crossing");
    return o;
}

// Calibration fails with the bands held: three restarts on a target below
// fine 32 of band 0, and a target above every band
Outcome unreachable(const Fit& base, const GainCode& code) {
    Outcome o;
    auto held = [&](Loop& loop, const char* name) {
        // The proportional part leaves the fine code on the cycle after FAILED is entered
        long n = run_until(loop, 60000, [](const Cycle& c) { return is(c, State::failed); });
        loop.step();
        Codes at_fail = loop.last().codes;
        int restarts = loop.last().status.restarts;
        bool still = true, flagged = false;
        run_until(loop, 2000, [&](const Cycle& c) {
            still &= is(c, State::failed) && c.codes.cal_failed && c.codes.coarse == at_fail.coarse &&
                     c.codes.fine == at_fail.fine && c.codes.dither_units == at_fail.dither_units;
            flagged |= c.status.locked;
            return false;
        });
        o.measured << " " << name << ": FAILED after " << n << " cycles with restarts " << restarts
                   << ", band " << at_fail.coarse << " fine " << at_fail.fine << ";";
        o.expect(n > 0 && still, std::string(name) + " fails with the bands held");
        o.expect(!flagged, std::string(name) + " never locked");
        return restarts;
    };

    // Band 0 reaches the target only at fine 16, below the loss-of-lock edge
    Fit near = base.scaled(target_hz(base) / base.dco_hz(0, 16.0));
    auto loop = new_loop(near, kSeed + 80);
    write_field(*loop, reg::kCoarse, 0x1F, 0);
    write_field(*loop, reg::kFine, 0x7FF, 64);
    loop->write_register(reg::kFraction, 0);
    start_sequence(*loop, reg::kRun | reg::kStoredGain | reg::kBandOverride | reg::kFineOverride, &code);
    o.expect(held(*loop, "fine 16") == 3, "three restarts before FAILED");

    // Every band 10% below the target
    Fit low = base.scaled(0.9 * target_hz(base) / base.dco_hz(0, 0.0));
    loop = new_loop(low, kSeed + 81);
    start_sequence(*loop, reg::kRun | reg::kStoredGain, &code);
    held(*loop, "out of range");
    return o;
}

// R10: one decision, and nothing else, differs between two runs from the
// same seed; the integral word must first differ one cycle later, and
// upwards for an early decision.
Outcome decision_latency(const Fit& fit, const GainCode& code) {
    Outcome o;
    auto first = locked_loop(fit, code, kSeed + 90, o);
    auto second = locked_loop(fit, code, kSeed + 90, o);
    if (!first || !second) return o;
    bool natural = first->step().early;
    second->force_decision(natural ? 0 : 1);
    second->step();
    second->force_decision(-1);

    // READBACK shows the integral fraction, and fine is its integer in TRACK
    auto word = [](Loop& loop) {
        return static_cast<long>(loop.last().codes.fine) * 4096 + loop.read_register(reg::kReadback);
    };
    long latency = -1, difference = 0;
    for (long n = 1; n <= 8 && latency < 0; ++n) {
        first->step();
        second->step();
        difference = word(*second) - word(*first);
        if (difference != 0) latency = n;
    }
    o.measured << " integral differs " << latency << " cycle(s) after the decision, by "
               << difference << "/4096 LSB for " << (natural ? "a late" : "an early") << " decision";
    o.expect(latency == 1, "latency of one cycle");
    o.expect(natural ? difference < 0 : difference > 0, "early raises the integral");
    return o;
}

}  // namespace

// ============================================================================
// Bench
// ============================================================================
int main(int argc, char** argv) {
    try {
        Options options(std::vector<std::string>(argv + 1, argv + argc), {"fit"});
        Fit fit = read_fit(options.text("fit"));
        GainCode code;

        int failures = 0, cases = 0;
        auto report = [&](const char* name, const std::function<Outcome()>& body) {
            Outcome o;
            try {
                o = body();
            } catch (const std::exception& e) {
                o.pass = false;
                o.measured << " [error: " << e.what() << "]";
            }
            ++cases;
            if (!o.pass) ++failures;
            std::cout << name << " " << (o.pass ? "PASS" : "FAIL") << o.measured.str() << std::endl;
        };

        report("reset_to_lock", [&] { return reset_to_lock(fit); });
        report("normalisation", [&] { return normalisation(fit, code); });
        if (code.gain == 0) code = calibrate(fit, kSeed);
        report("band_boundary", [&] { return band_boundary(fit, code); });
        report("preset_error", [&] { return preset_error(fit, code); });
        report("phase_step", [&] { return phase_step(fit, code); });
        report("frequency_step", [&] { return frequency_step(fit, code); });
        report("off_frequency", [&] { return off_frequency(fit, code); });
        report("zero_crossing", [&] { return zero_crossing(fit); });
        report("unreachable", [&] { return unreachable(fit, code); });
        report("decision_latency", [&] { return decision_latency(fit, code); });
        report("hold_follows", [&] { return hold_follows(fit); });
        report("carry_zero_drift", [&] { return carry_zero_drift(fit, code); });

        std::cout << "failures = " << failures << "\n" << "cases = " << cases << "\n";
        return 0;
    } catch (const UsageError& e) {
        std::cerr << "gondo_logic_bench: usage error: " << e.what() << "\n";
        return 2;
    } catch (const std::exception& e) {
        std::cerr << "gondo_logic_bench: error: " << e.what() << "\n";
        return 1;
    }
}
