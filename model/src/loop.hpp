// ----------------------------------------------------------------------------
// loop.hpp : event-driven loop around the Verilated logic
// ----------------------------------------------------------------------------
#pragma once

#include "bank.hpp"
#include "fit.hpp"
#include "flicker.hpp"
#include "logic.hpp"
#include "phase.hpp"

#include <cstdint>
#include <deque>
#include <optional>
#include <random>
#include <vector>

namespace gondo::model {

struct LoopSettings {
    std::uint64_t seed = 1;
    double ref_jitter_s = 0.8e-12;     // rms, white
    double start_phase_cycles = 0;     // DCO phase when it is enabled
    bool dco_noise = true;             // white and flicker FM from the fit, when it has them
    bool keep_bank_history = false;    // every change of the codes in effect
};

// Bank codes in effect at the DCO from `time` on
struct BankCodes {
    double time = 0;
    int coarse = 0;
    int fine = 0;
    int dither_units = 0;
};

// One reference cycle, recorded at its falling edge
struct Cycle {
    long n = 0;
    double t_ref = 0;        // rising edge n, jitter and shifts included
    double jitter = 0;       // its white jitter alone
    double sampler_noise = 0;  // sampler noise v of this decision, s
    double dco_white_hz = 0;   // DCO white FM over this cycle
    double dco_flicker_hz = 0; // DCO flicker FM over this cycle
    double t_div = 0;        // nearest divided edge at the sampler, NaN if none
    double error = 0;        // t_div - t_ref, NaN if none
    bool early = false;      // decision launched at this edge
    Status status;           // after the rising edge
    Codes codes;             // after the rising edge
};

class Loop {
public:
    Loop(const Fit& fit, const LoopSettings& settings);

    // One reference cycle: events up to and through rising edge n, then up
    // to and through its falling edge. Registers are accessed between calls.
    const Cycle& step();

    // Queued; one write is made at each rising edge
    void write_register(int address, int data);
    int read_register(int address);

    // Bench stimuli, from the present time on
    void set_frequency_offset(double hz);
    void shift_reference(double seconds);   // later reference edges move by this
    void force_decision(int value);         // 0 or 1 forces early, -1 releases

    const Fit& fit() const { return fit_; }
    const Cycle& last() const { return cycle_; }
    double now() const { return now_; }
    double dco_hz() const { return phase_.frequency(); }
    double reference_period() const { return period_; }
    const std::vector<BankCodes>& bank_history() const { return bank_history_; }

private:
    struct Epoch {
        double time;
        bool running;
        double origin;
    };

    void run_until(double limit);
    double next_divider_time();
    void divider_event();
    void switch_banks(double time);
    void update_frequency(double time);
    void after_eval(double time);
    bool divided_level(double time, bool quarter) const;
    double nearest_divided_edge(double t_ref) const;
    const Epoch& epoch_at(double time) const;
    void sample();

    Fit fit_;
    LoopSettings settings_;
    Logic logic_;
    PhaseAccumulator phase_;
    double period_;
    double ratio_;

    std::mt19937_64 reference_random_;
    std::mt19937_64 dco_random_;
    std::mt19937_64 sampler_random_;
    std::normal_distribution<double> gaussian_{0.0, 1.0};
    double dco_sigma_hz_ = 0;
    std::optional<FlickerFm> flicker_;

    // Time and reference
    double now_ = 0;
    long n_ = 0;
    double shift_ = 0;
    double t_rise_ = 0;
    double t_fall_ = 0;

    // Drive of the analog blocks
    Codes seen_;
    Bank coarse_;
    Bank fine_;
    Bank dither_;
    std::vector<BankCodes> bank_history_;
    double offset_hz_ = 0;
    double noise_hz_ = 0;

    // Divider
    std::vector<Epoch> epochs_;
    std::size_t div_epoch_ = 0;
    double div_boundary_ = 0;
    bool div_level_ = false;

    // Sampler
    bool sample_pending_ = false;
    double t_sample_ = 0;
    bool decision_ = false;
    double t_decision_ = 0;
    bool early_ = false;
    int forced_ = -1;

    // Register port
    std::deque<std::pair<int, int>> writes_;

    Cycle cycle_;
};

}  // namespace gondo::model
