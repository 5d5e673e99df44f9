// ----------------------------------------------------------------------------
// loop.cpp : event-driven loop around the Verilated logic
// ----------------------------------------------------------------------------
#include "loop.hpp"

#include "error.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace gondo::model {

namespace {

constexpr double kInf = std::numeric_limits<double>::infinity();
constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

// One seed a random source, so that adding draws to one leaves the others alone
std::uint64_t derived_seed(std::uint64_t seed, std::uint64_t source) {
    std::uint64_t z = seed + 0x9E3779B97F4A7C15ULL * (source + 1);
    z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ULL;
    z = (z ^ (z >> 27)) * 0x94D049BB133111EBULL;
    return z ^ (z >> 31);
}

Codes reset_codes(Logic& logic) {
    logic.reset();
    return logic.codes();
}

}  // namespace

Loop::Loop(const Fit& fit, const LoopSettings& settings)
    : fit_(fit),
      settings_(settings),
      phase_(0.0, settings.start_phase_cycles, 0.0),
      period_(1.0 / fit.fref_hz),
      ratio_(fit.divide_ratio),
      reference_random_(derived_seed(settings.seed, 0)),
      dco_random_(derived_seed(settings.seed, 1)),
      sampler_random_(derived_seed(settings.seed, 2)),
      seen_(reset_codes(logic_)),
      coarse_(coarse_weights(), fit.coarse_delay, static_cast<std::uint32_t>(seen_.coarse)),
      fine_(fine_weights(), fit.fine_delay, fine_word(seen_.fine, seen_.fine_segments)),
      dither_(dither_weights(), fit.dither_delay, seen_.dither) {
    // White FM: a phase random walk of variance fm^2 L(fm) dt cycles^2,
    // drawn as one frequency deviation a reference cycle. Its one-sided
    // density is S_nu = 2 fm^2 L(fm), and flicker FM adds S_nu fc / f.
    if (settings.dco_noise && fit.dco_white_fm_dbc_1mhz) {
        double level = std::pow(10.0, *fit.dco_white_fm_dbc_1mhz / 10.0);
        dco_sigma_hz_ = 1e6 * std::sqrt(level / period_);
        if (fit.dco_flicker_corner_hz) {
            double white_density = 2 * 1e12 * level;
            flicker_.emplace(white_density * *fit.dco_flicker_corner_hz, period_,
                             derived_seed(settings.seed, 3));
        }
    }

    if (settings.keep_bank_history)
        bank_history_.push_back({0.0, coarse_.code(), fine_.code(), dither_.code()});
    epochs_.push_back({0.0, !seen_.div_reset, 0.0});
    div_boundary_ = ratio_;
    cycle_.status = Status::decode(logic_.read_data());
    cycle_.codes = seen_;
    cycle_.t_div = cycle_.error = kNaN;
}

// ============================================================================
// Reference cycle
// ============================================================================
const Cycle& Loop::step() {
    ++n_;
    double jitter = settings_.ref_jitter_s * gaussian_(reference_random_);
    t_rise_ = static_cast<double>(n_) * period_ + jitter + shift_;
    t_fall_ = t_rise_ + period_ / 2;
    if (!(t_rise_ > now_))
        throw ModelError("reference edge " + std::to_string(n_) + " falls before the present time");
    run_until(t_rise_);
    now_ = t_rise_;

    // Rising edge
    logic_.set_div_q(divided_level(t_rise_, true));
    bool writing = !writes_.empty();
    if (writing) logic_.set_register_port(writes_.front().first, writes_.front().second, true);
    logic_.set_ref_clk(true);
    logic_.eval();
    if (writing) {
        writes_.pop_front();
        logic_.set_register_port(reg::kStatus, 0, false);
        logic_.eval();
    }
    after_eval(t_rise_);
    cycle_.status = Status::decode(logic_.read_data());
    cycle_.codes = seen_;

    // DCO noise for this cycle
    double white_hz = 0, flicker_hz = 0;
    if (dco_sigma_hz_ > 0) {
        white_hz = dco_sigma_hz_ * gaussian_(dco_random_);
        if (flicker_) flicker_hz = flicker_->next();
        noise_hz_ = white_hz + flicker_hz;
        update_frequency(t_rise_);
    }

    // Sampler and falling edge
    double sampler_noise = fit_.sampler_noise_s * gaussian_(sampler_random_);
    t_sample_ = t_rise_ + fit_.sampler_flip_s - sampler_noise;
    sample_pending_ = true;
    run_until(t_fall_);
    now_ = t_fall_;
    bool captured = t_decision_ <= t_fall_ ? decision_ : early_;
    if (forced_ >= 0) captured = forced_ != 0;
    logic_.set_early(captured);
    logic_.set_ref_clk(false);
    logic_.eval();
    after_eval(t_fall_);
    early_ = forced_ >= 0 ? forced_ != 0 : decision_;

    cycle_.n = n_;
    cycle_.t_ref = t_rise_;
    cycle_.jitter = jitter;
    cycle_.sampler_noise = sampler_noise;
    cycle_.dco_white_hz = white_hz;
    cycle_.dco_flicker_hz = flicker_hz;
    cycle_.t_div = nearest_divided_edge(t_rise_);
    cycle_.error = cycle_.t_div - t_rise_;
    cycle_.early = decision_;
    return cycle_;
}

void Loop::run_until(double limit) {
    for (;;) {
        double t_bank =
            std::min({coarse_.next_moment(), fine_.next_moment(), dither_.next_moment()});
        double t_divider = next_divider_time();
        double t_sample = sample_pending_ ? std::max(t_sample_, now_) : kInf;
        double t = std::min({t_bank, t_divider, t_sample});
        if (!(t < limit)) return;
        now_ = std::max(now_, t);
        if (t == t_sample) {
            sample();
        } else if (t == t_bank) {
            switch_banks(t);
        } else {
            divider_event();
        }
    }
}

// ============================================================================
// DCO and bank codes
// ============================================================================
// Bank units switch at their own delays. The divider reset and the DCO
// enable act at the logic's edge, because the fit has no delay for them.
void Loop::after_eval(double time) {
    Codes codes = logic_.codes();
    if (codes.div_reset != seen_.div_reset)
        epochs_.push_back({time, !codes.div_reset, std::floor(phase_.theta_at(time))});
    bool enable_changed = codes.dco_enable != seen_.dco_enable;
    seen_ = codes;

    coarse_.drive(static_cast<std::uint32_t>(codes.coarse), time);
    fine_.drive(fine_word(codes.fine, codes.fine_segments), time);
    dither_.drive(codes.dither, time);
    if (enable_changed) update_frequency(time);
}

void Loop::switch_banks(double time) {
    coarse_.advance(time);
    fine_.advance(time);
    dither_.advance(time);
    if (settings_.keep_bank_history)
        bank_history_.push_back({time, coarse_.code(), fine_.code(), dither_.code()});
    update_frequency(time);
}

// f = f(coarse, fine + (u - 16) dither_unit_lsb) with the codes in effect
void Loop::update_frequency(double time) {
    double hz = 0;
    if (seen_.dco_enable)
        hz = fit_.dco_hz(coarse_.code(), fine_.code(), dither_.code()) + offset_hz_ + noise_hz_;
    phase_.set_frequency(time, std::max(hz, 0.0));
}

void Loop::set_frequency_offset(double hz) {
    offset_hz_ = hz;
    update_frequency(now_);
}

void Loop::shift_reference(double seconds) { shift_ += seconds; }

void Loop::force_decision(int value) { forced_ = value; }

// ============================================================================
// Divider
// ============================================================================
// The divider counts DCO rising crossings (whole cycles of phase) from its
// release; its output rises at every `ratio` counts and falls half-way, and
// the quadrature output lags it by a quarter of its period.
const Loop::Epoch& Loop::epoch_at(double time) const {
    for (auto it = epochs_.rbegin(); it != epochs_.rend(); ++it)
        if (it->time <= time) return *it;
    return epochs_.front();
}

bool Loop::divided_level(double time, bool quarter) const {
    double tau = time - fit_.divider_delay_s;
    const Epoch& epoch = epoch_at(tau);
    if (!epoch.running || tau < epoch.time) return false;
    double count = phase_.theta_at(tau) - epoch.origin - (quarter ? ratio_ / 4 : 0.0);
    return count >= ratio_ && std::fmod(count, ratio_) < ratio_ / 2;
}

double Loop::nearest_divided_edge(double t_ref) const {
    double tau = t_ref - fit_.divider_delay_s;
    const Epoch& epoch = epoch_at(tau);
    if (!epoch.running || tau < epoch.time) return kNaN;
    double count = phase_.theta_at(tau) - epoch.origin;
    double k = std::max(1.0, std::round(count / ratio_));
    double t = phase_.time_at(epoch.origin + k * ratio_);
    return std::isfinite(t) ? t + fit_.divider_delay_s : kNaN;
}

double Loop::next_divider_time() {
    const Epoch& epoch = epochs_[div_epoch_];
    bool more = div_epoch_ + 1 < epochs_.size();
    double t_next_epoch = more ? epochs_[div_epoch_ + 1].time : kInf;
    if (epoch.running) {
        double crossing = phase_.time_at(epoch.origin + div_boundary_);
        if (crossing < t_next_epoch) return crossing + fit_.divider_delay_s;
    }
    return t_next_epoch + fit_.divider_delay_s;
}

void Loop::divider_event() {
    const Epoch& epoch = epochs_[div_epoch_];
    bool more = div_epoch_ + 1 < epochs_.size();
    double t_next_epoch = more ? epochs_[div_epoch_ + 1].time : kInf;
    bool crossing = epoch.running &&
                    phase_.time_at(epoch.origin + div_boundary_) < t_next_epoch;
    if (crossing) {
        div_level_ = std::fmod(div_boundary_, ratio_) == 0;
        div_boundary_ += ratio_ / 2;
    } else {
        ++div_epoch_;
        div_boundary_ = ratio_;
        if (!div_level_) return;
        div_level_ = false;
    }
    logic_.set_div_clk(div_level_);
    logic_.eval();
    after_eval(now_);
}

// ============================================================================
// Sampler
// ============================================================================
// The decision is the divided output's level at the reference edge plus the
// flip point less the sampler's noise, so e + v < flip reads early.
void Loop::sample() {
    sample_pending_ = false;
    decision_ = divided_level(t_sample_, false);
    t_decision_ = std::max(t_sample_, now_);
    double t_div = nearest_divided_edge(t_rise_);
    if (std::isfinite(t_div) && std::fabs(t_div - t_sample_) < fit_.meta_window_s) {
        decision_ = (sampler_random_() >> 63) != 0;
        t_decision_ += fit_.meta_delay_s;
    }
}

// ============================================================================
// Register port
// ============================================================================
void Loop::write_register(int address, int data) { writes_.emplace_back(address, data); }

int Loop::read_register(int address) {
    logic_.set_register_port(address, 0, false);
    logic_.eval();
    int value = logic_.read_data();
    logic_.set_register_port(reg::kStatus, 0, false);
    logic_.eval();
    return value;
}

}  // namespace gondo::model
