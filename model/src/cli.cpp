// ----------------------------------------------------------------------------
// cli.cpp : gondo_model subcommands
// ----------------------------------------------------------------------------
#include "cli.hpp"

#include "error.hpp"
#include "fit.hpp"
#include "runs.hpp"

#include "gondo/cli.hpp"
#include "gondo/options.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>

namespace gondo::model {

namespace {

constexpr std::uint64_t kDefaultSeed = 20261;
constexpr double kCarrySpread = 4.0;    // LSB, mean code at lock from kCarryCode

const char* const kUsage =
    "usage: gondo_model SUBCOMMAND --fit FILE [--seed N] [options]\n"
    "\n"
    "Figures are printed as `name = number` lines, notes go to stderr.\n"
    "\n"
    "  search    -> band, fine_preset, fraction_preset, tracking_cycles\n"
    "  lock      [--phases N] [--cycles N]\n"
    "            -> lock_us, lock_us_mean, runs, unsettled_runs, lock_flag_us,\n"
    "               unflagged_runs, false_lock_cycles\n"
    "  transfer  [--cycles N]\n"
    "            -> bandwidth_mhz, peaking_db, input_jitter_ps, peaking_error_db, and with\n"
    "               DCO noise and edge scatter in the fit jitter_est_ps, jitter_model_ps,\n"
    "               jitter_ref_ps, jitter_dco_white_ps, jitter_dco_flicker_ps,\n"
    "               jitter_sampler_ps, jitter_dithering_ps, jitter_deterministic_ps\n"
    "  step      --preset-word W --step-ps S (--kp K | --beta-hz H) [--zero-word Z]\n"
    "            [--band B] [--cycles N] [--out CSV]\n"
    "            -> settle_cycles (when settled), first_flip_cycles, pull_in_slew_ps,\n"
    "               start_error_ps, final_error_ps, te_rms_ps, band, kp_counts\n"
    "  speed     [--cycles N] -> ref_cycles_per_s\n";

struct Context {
    Fit fit;
    std::uint64_t seed;
    std::ostream& err;
};

Context context_of(const Options& o, std::ostream& err) {
    long seed = o.integer_or("seed", static_cast<long>(kDefaultSeed));
    if (seed < 0) throw UsageError("--seed must not be negative");
    Fit fit = read_fit(o.text("fit"));
    if (!fit.dco_white_fm_dbc_1mhz)
        err << "note: the fit gives no DCO phase noise (none), so the DCO is noiseless here\n";
    return {fit, static_cast<std::uint64_t>(seed), err};
}

long positive(const Options& o, const std::string& name, long fallback) {
    long value = o.integer_or(name, fallback);
    if (value < 1) throw UsageError("--" + name + " must be positive");
    return value;
}

// ============================================================================
// Subcommands
// ============================================================================
Results run_search_command(const Options& o, std::ostream& err) {
    Context c = context_of(o, err);
    GainCode code = calibrate(c.fit, c.seed);
    SearchRun s = run_search(c.fit, code, c.seed + 1);
    Results r;
    r.add("band", s.band);
    r.add("fine_preset", s.fine_preset);
    r.add("fraction_preset", s.fraction_preset);
    r.add("tracking_cycles", static_cast<double>(s.tracking_cycles));
    return r;
}

Results run_lock_command(const Options& o, std::ostream& err) {
    Context c = context_of(o, err);
    long phases = positive(o, "phases", 17);
    long cycles = positive(o, "cycles", 8000);
    if (phases < 16) throw UsageError("--phases must be 16 or more");

    // Stored gain code from one normalisation at this corner
    GainCode code = calibrate(c.fit, c.seed);

    // Every start on the fit as measured, then again with the zero-drift code
    // at kCarryCode once the preset error is added. Carry starts write the
    // band, because the search keeps a band only while its 128-cycle count at
    // fine 1024 exceeds 128, so it drops the band whose zero-drift code is
    // 1024.2 and locks one band faster, a band step above 1024.
    int carry_band = nearest_band(c.fit, kCarryCode);
    double worst = 0, total = 0, worst_flag = 0, worst_carry = 0;
    long runs = 0, unsettled = 0, unflagged = 0, false_locks = 0;
    for (bool carry : {false, true}) {
        for (int counts = -1; counts <= 1; ++counts) {
            double offset_hz = counts * preset_count_hz(c.fit);
            Fit fit = carry ? zero_drift_at(c.fit, kCarryCode, offset_hz) : c.fit;
            for (long p = 0; p < phases; ++p) {
                double start = fit.divide_ratio * static_cast<double>(p) / static_cast<double>(phases);
                std::uint64_t seed = c.seed + 100 + static_cast<std::uint64_t>(runs);
                LockRun run = run_lock(fit, code, start, counts, seed, cycles, carry ? carry_band : -1);
                ++runs;
                std::string name = std::string(carry ? "carry start" : "start") + " phase " +
                                   std::to_string(p) + "/" + std::to_string(phases) +
                                   ", preset error " + std::to_string(counts) + " count";
                if (!run.settled) {
                    ++unsettled;
                    c.err << "note: " << name << " did not settle in " << cycles << " cycles (state "
                          << state_name(run.final_state) << "); its lock time is the run length\n";
                }
                if (!run.flagged) {
                    ++unflagged;
                    c.err << "note: " << name << " ends without the lock flag (state "
                          << state_name(run.final_state) << ")\n";
                }
                // A carry start that settles elsewhere would not test the carry
                if (carry && run.settled &&
                    (run.band != carry_band || std::fabs(run.mean_code - kCarryCode) > kCarrySpread))
                    throw ModelError(name + " settled at band " + std::to_string(run.band) +
                                     ", code " + num(run.mean_code) + " instead of band " +
                                     std::to_string(carry_band) + ", code " + num(kCarryCode));
                worst = std::max(worst, run.lock_s);
                if (carry) worst_carry = std::max(worst_carry, run.lock_s);
                worst_flag = std::max(worst_flag, run.flag_s);
                total += run.lock_s;
                false_locks += run.false_lock_cycles;
            }
        }
    }
    Results r;
    r.add("lock_us", worst * 1e6);
    r.add("lock_us_mean", total / static_cast<double>(runs) * 1e6);
    r.add("lock_us_carry", worst_carry * 1e6);
    r.add("runs", static_cast<double>(runs));
    r.add("unsettled_runs", static_cast<double>(unsettled));
    r.add("lock_flag_us", worst_flag * 1e6);
    r.add("unflagged_runs", static_cast<double>(unflagged));
    r.add("false_lock_cycles", static_cast<double>(false_locks));
    return r;
}

Results run_transfer_command(const Options& o, std::ostream& err) {
    Context c = context_of(o, err);
    long cycles = positive(o, "cycles", 1L << 23);
    TransferRun t = run_transfer(c.fit, c.seed, cycles);

    // The bang-bang gain depends on every source, so the transfer comes
    // from the same run as the jitter
    std::string sources = "reference";
    if (c.fit.sampler_noise_s > 0) sources += ", sampler";
    if (c.fit.dco_white_fm_dbc_1mhz) sources += ", DCO white FM";
    if (c.fit.dco_flicker_corner_hz) sources += ", DCO flicker FM";
    err << "note: bandwidth_mhz and peaking_db come from one run with these noise sources on: "
        << sources << "\n";

    Results r;
    r.add("bandwidth_mhz", t.figures.bandwidth_hz * 1e-6);
    r.add("peaking_db", t.figures.peaking_db);

    // Integrated jitter only with every part in the fit
    std::vector<std::string> missing;
    if (!c.fit.dco_white_fm_dbc_1mhz) missing.push_back("dco_white_fm_dbc_1mhz");
    if (!c.fit.dco_flicker_corner_hz) missing.push_back("dco_flicker_corner_hz");
    if (!c.fit.deterministic_jitter_s) missing.push_back("deterministic_jitter_s");
    if (missing.empty()) {
        double deterministic = *c.fit.deterministic_jitter_s;
        double estimate = std::hypot(t.jitter_s, deterministic);
        r.add("jitter_est_ps", estimate * 1e12);
        r.add("jitter_model_ps", t.jitter_s * 1e12);
        r.add("jitter_ref_ps", t.parts.reference_s * 1e12);
        r.add("jitter_dco_white_ps", t.parts.dco_white_s * 1e12);
        r.add("jitter_dco_flicker_ps", t.parts.dco_flicker_s * 1e12);
        r.add("jitter_sampler_ps", t.parts.sampler_s * 1e12);
        r.add("jitter_dithering_ps", t.parts.dithering_s * 1e12);
        r.add("jitter_deterministic_ps", deterministic * 1e12);
        err << "note: jitter_est_ps is an estimate, 10 kHz to 50 MHz: the model's output jitter\n"
               "  with the sampler's noise from .noise, the DCO's phase noise from .noise and\n"
               "  its impulse sensitivity function, and bang-bang dithering, plus in power the\n"
               "  transistor deck's deterministic edge scatter. Each source's part is the output\n"
               "  power coherent with it in that one run; jitter_dithering_ps is the rest.\n";
    } else {
        std::string names;
        for (const std::string& name : missing) names += (names.empty() ? "" : ", ") + name;
        err << "note: no jitter_est_ps, because the fit gives none for " << names << "\n";
    }
    r.add("input_jitter_ps", t.input_sigma_s * 1e12);
    r.add("peaking_error_db", t.peak_error_db);
    return r;
}

void write_trace(const std::string& path, const StepRun& s, double flip) {
    std::ofstream csv(path);
    if (!csv) throw ModelError(path + ": cannot open for writing");
    csv << "cycle,t_ref_s,error_ps,error_from_flip_ps,early,fine,dither_units,state\n";
    for (std::size_t k = 0; k < s.trace.size(); ++k) {
        const Cycle& c = s.trace[k];
        csv << k << ',' << num(c.t_ref) << ',' << num(c.error * 1e12) << ','
            << num((c.error - flip) * 1e12) << ',' << (c.early ? 1 : 0) << ',' << c.codes.fine
            << ',' << c.codes.dither_units << ',' << state_name(c.status.state) << '\n';
    }
    if (!csv.flush()) throw ModelError(path + ": write failed");
}

Results run_step_command(const Options& o, std::ostream& err) {
    Context c = context_of(o, err);
    StepSetup setup;
    setup.preset_word = o.integer("preset-word");
    setup.step_s = o.number("step-ps") * 1e-12;
    setup.cycles = positive(o, "cycles", 300);
    if (setup.step_s == 0) throw UsageError("--step-ps must not be zero");
    if (o.has("kp") == o.has("beta-hz")) throw UsageError("give exactly one of --kp and --beta-hz");
    if (o.has("zero-word")) {
        long zero = o.integer("zero-word");
        if (zero < 0) throw UsageError("--zero-word must not be negative");
        setup.zero_word = static_cast<double>(zero);
    }
    setup.band = o.has("band") ? static_cast<int>(o.integer("band"))
                               : nearest_band(c.fit, static_cast<double>(setup.preset_word) / kWordOne);

    // Kp from beta around the zero-drift word in use
    if (o.has("kp")) {
        long kp = o.integer("kp");
        if (kp < 1 || kp > 4095) throw UsageError("--kp must be 1 .. 4095");
        setup.kp = static_cast<int>(kp);
    } else {
        double beta = o.number("beta-hz");
        if (!(beta > 0)) throw UsageError("--beta-hz must be positive");
        double centre = setup.zero_word >= 0 ? setup.zero_word : zero_drift_word(c.fit, setup.band);
        setup.kp = kp_counts(c.fit, setup.band, centre, beta);
    }

    err << "note: step runs noiseless, as the transistor loop it is compared with\n";
    StepRun s = run_step(c.fit, c.seed, setup);
    if (setup.zero_word >= 0)
        err << "note: band " << setup.band << " is shifted by " << num(s.offset_hz)
            << " Hz from its table, which moves its zero-drift code by "
            << num(-s.offset_hz / c.fit.fine_slope_hz(setup.band, setup.zero_word / kWordOne))
            << " fine LSB to word " << num(setup.zero_word) << "\n";
    if (o.has("out")) write_trace(o.text("out"), s, c.fit.sampler_flip_s);

    Results r;
    if (s.settled)
        r.add("settle_cycles", static_cast<double>(s.settle_cycles));
    else
        err << "note: no settle_cycles, because the time error did not stay within 10% of the "
               "step for the last 100 of "
            << setup.cycles << " cycles\n";
    r.add("first_flip_cycles", static_cast<double>(s.first_flip_cycles));
    r.add("pull_in_slew_ps", s.start_error_s * 1e12 / static_cast<double>(s.first_flip_cycles));
    r.add("start_error_ps", s.start_error_s * 1e12);
    r.add("final_error_ps", (s.final_error_s - c.fit.sampler_flip_s) * 1e12);
    r.add("te_rms_ps", s.final_rms_s * 1e12);
    r.add("band", setup.band);
    r.add("kp_counts", setup.kp);
    return r;
}

Results run_speed_command(const Options& o, std::ostream& err) {
    Context c = context_of(o, err);
    long cycles = positive(o, "cycles", 200000);
    Results r;
    r.add("ref_cycles_per_s", run_speed(c.fit, c.seed, cycles));
    return r;
}

Results run_subcommand(const std::string& name, const std::vector<std::string>& words,
                       std::ostream& err) {
    if (name == "search") return run_search_command(Options(words, {"fit", "seed"}), err);
    if (name == "lock")
        return run_lock_command(Options(words, {"fit", "seed", "phases", "cycles"}), err);
    if (name == "transfer")
        return run_transfer_command(Options(words, {"fit", "seed", "cycles"}), err);
    if (name == "step")
        return run_step_command(Options(words, {"fit", "seed", "preset-word", "zero-word",
                                                "step-ps", "kp", "beta-hz", "band", "cycles",
                                                "out"}),
                                err);
    if (name == "speed") return run_speed_command(Options(words, {"fit", "seed", "cycles"}), err);
    throw UsageError("unknown subcommand '" + name + "' (search, lock, transfer, step, speed)");
}

}  // namespace

int run_cli(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    return run_tool("gondo_model", kUsage, args, out, err,
                    [&err](const std::string& name, const std::vector<std::string>& words) {
                        return run_subcommand(name, words, err);
                    });
}

}  // namespace gondo::model
