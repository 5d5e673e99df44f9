// ----------------------------------------------------------------------------
// fit.hpp : block figures fitted at one corner
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <optional>
#include <string>
#include <vector>

namespace gondo::model {

constexpr int kBands = 32;
constexpr int kFineMax = 2047;
constexpr int kDitherCentre = 16;

// Logic edge to half of a unit's charge moved, for units turning on and off
struct BankDelays {
    double on_s = 0;
    double off_s = 0;
};

struct Fit {
    std::string corner;
    double fref_hz = 0;
    int divide_ratio = 0;
    double divider_delay_s = 0;
    double sampler_flip_s = 0;
    double sampler_noise_s = 0;
    double meta_window_s = 0;
    double meta_delay_s = 0;
    BankDelays coarse_delay;
    BankDelays fine_delay;
    BankDelays dither_delay;
    double dither_unit_lsb = 0;
    std::optional<double> dco_white_fm_dbc_1mhz;  // empty when the file says none
    std::optional<double> dco_flicker_corner_hz;  // 1/f^3 corner; none or absent
    std::optional<double> deterministic_jitter_s; // transistor edge scatter; none or absent

    // Same fine grid in every band; frequency[band][point]
    std::vector<double> fine_grid;
    std::array<std::vector<double>, kBands> frequency;

    // Linear in fine between grid points, extended past the ends by the end
    // segments because dither can push the effective code outside 0..2047.
    double dco_hz(int band, double fine) const;
    double dco_hz(int band, int fine, int dither_units) const {
        return dco_hz(band, fine + (dither_units - kDitherCentre) * dither_unit_lsb);
    }

    // Slope of the segment holding `fine`, Hz a fine LSB (negative: a higher
    // code adds capacitance)
    double fine_slope_hz(int band, double fine) const;

    // Every DCO frequency multiplied by `factor`
    Fit scaled(double factor) const;
};

// Throws ModelError naming the file and line for anything it cannot use.
Fit read_fit(const std::string& path);
Fit parse_fit(const std::string& text, const std::string& name);

}  // namespace gondo::model
