// ----------------------------------------------------------------------------
// fit_text.hpp : small fit files made in the tests
// ----------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <sstream>
#include <string>

namespace gondo::test {

// A complete fit: each band falls linearly by 60 MHz over the fine range and
// bands step down by 10 MHz from 1.75 GHz at fine 0.
inline double linear_fit_hz(int band, int fine) { return 1.75e9 - 10e6 * band - 60e6 * fine / 2047.0; }

inline std::string fit_keys(double dither_unit = 1.0, const std::string& noise = "none") {
    std::ostringstream s;
    s << "# made by the tests\n"
      << "corner = tt\n"
      << "fref_hz = 1e8\n"
      << "divide_ratio = 16\n"
      << "divider_delay_s = 250e-12\n"
      << "sampler_flip_s = 39e-12\n"
      << "sampler_noise_s = 0.1e-12   # estimate\n"
      << "meta_window_s = 1e-15\n"
      << "meta_delay_s = 1e-9\n"
      << "coarse_delay_on_s = 0.9e-9\n"
      << "coarse_delay_off_s = 2e-9\n"
      << "fine_delay_on_s = 0.5e-9\n"
      << "fine_delay_off_s = 1.4e-9\n"
      << "dither_delay_on_s = 0.08e-9\n"
      << "dither_delay_off_s = 0.13e-9\n"
      << "dither_unit_lsb = " << dither_unit << "\n"
      << "dco_white_fm_dbc_1mhz = " << noise << "\n";
    return s.str();
}

inline std::string fit_rows(int skip_band = -1) {
    std::ostringstream s;
    s.precision(12);
    for (int band = 0; band < 32; ++band) {
        if (band == skip_band) continue;
        for (int fine = 0; fine <= 2048; fine += 128) {
            int code = fine == 2048 ? 2047 : fine;
            s << "dco " << band << " " << code << " " << linear_fit_hz(band, code) << "\n";
        }
    }
    return s.str();
}

}  // namespace gondo::test
