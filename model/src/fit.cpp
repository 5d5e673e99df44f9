// ----------------------------------------------------------------------------
// fit.cpp : fit file reader and DCO table
// ----------------------------------------------------------------------------
#include "fit.hpp"

#include "error.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace gondo::model {

namespace {

std::string trim(const std::string& s) {
    auto first = s.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    auto last = s.find_last_not_of(" \t\r");
    return s.substr(first, last - first + 1);
}

bool parse_number(const std::string& word, double& value) {
    if (word.empty()) return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtod(word.c_str(), &end);
    return *end == '\0' && errno != ERANGE && std::isfinite(value);
}

bool parse_integer(const std::string& word, long& value) {
    if (word.empty()) return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtol(word.c_str(), &end, 10);
    return *end == '\0' && errno != ERANGE;
}

struct Row {
    long fine;
    double hz;
    int line;
};

const char* const kKeys[] = {"corner",             "fref_hz",            "divide_ratio",
                             "divider_delay_s",    "sampler_flip_s",     "sampler_noise_s",
                             "meta_window_s",      "meta_delay_s",       "coarse_delay_on_s",
                             "coarse_delay_off_s", "fine_delay_on_s",    "fine_delay_off_s",
                             "dither_delay_on_s",  "dither_delay_off_s", "dither_unit_lsb",
                             "dco_white_fm_dbc_1mhz", "dco_flicker_corner_hz",
                             "deterministic_jitter_s"};

}  // namespace

Fit parse_fit(const std::string& text, const std::string& name) {
    std::map<std::string, std::pair<std::string, int>> values;
    std::array<std::vector<Row>, kBands> rows;
    std::istringstream in(text);
    std::string raw;
    int line = 0;
    auto fail = [&](int at, const std::string& what) {
        throw ModelError(name + ":" + std::to_string(at) + ": " + what);
    };

    // Lines
    while (std::getline(in, raw)) {
        ++line;
        std::string body = trim(raw.substr(0, raw.find('#')));
        if (body.empty()) continue;

        auto equals = body.find('=');
        if (equals != std::string::npos) {
            std::string key = trim(body.substr(0, equals));
            std::string value = trim(body.substr(equals + 1));
            if (std::find(std::begin(kKeys), std::end(kKeys), key) == std::end(kKeys))
                fail(line, "unknown key '" + key + "'");
            if (value.empty() || value.find_first_of(" \t") != std::string::npos)
                fail(line, "key '" + key + "' needs one value");
            if (!values.emplace(key, std::make_pair(value, line)).second)
                fail(line, "key '" + key + "' given twice (first on line " +
                               std::to_string(values[key].second) + ")");
            continue;
        }

        std::istringstream words(body);
        std::string tag, band_word, fine_word, hz_word, extra;
        words >> tag >> band_word >> fine_word >> hz_word;
        long band = 0, fine = 0;
        double hz = 0;
        if (tag != "dco" || hz_word.empty() || (words >> extra) ||
            !parse_integer(band_word, band) || !parse_integer(fine_word, fine) ||
            !parse_number(hz_word, hz))
            fail(line, "unparsed line '" + body + "'");
        if (band < 0 || band >= kBands) fail(line, "band " + band_word + " outside 0..31");
        if (fine < 0 || fine > kFineMax) fail(line, "fine code " + fine_word + " outside 0..2047");
        if (!(hz > 0)) fail(line, "frequency must be positive");
        std::vector<Row>& band_rows = rows[static_cast<std::size_t>(band)];
        if (!band_rows.empty() && fine <= band_rows.back().fine)
            fail(line, "fine grid of band " + band_word + " does not increase");
        band_rows.push_back({fine, hz, line});
    }

    // Keys
    Fit fit;
    auto value_of = [&](const char* key) -> std::pair<std::string, int> {
        auto it = values.find(key);
        if (it == values.end()) throw ModelError(name + ": missing key '" + key + "'");
        return it->second;
    };
    auto number_of = [&](const char* key) {
        auto [word, at] = value_of(key);
        double x = 0;
        if (!parse_number(word, x)) fail(at, "key '" + std::string(key) + "': '" + word +
                                                 "' is not a number");
        return x;
    };
    auto at_least = [&](const char* key, double x, double low) {
        if (!(x >= low)) fail(value_of(key).second, std::string(key) + " = " + num(x) +
                                                        " is below " + num(low));
        return x;
    };

    fit.corner = value_of("corner").first;
    fit.fref_hz = number_of("fref_hz");
    if (!(fit.fref_hz > 0)) fail(value_of("fref_hz").second, "fref_hz must be positive");
    {
        auto [word, at] = value_of("divide_ratio");
        long ratio = 0;
        if (!parse_integer(word, ratio) || ratio < 2 || ratio % 2 != 0)
            fail(at, "divide_ratio must be an even integer of 2 or more");
        fit.divide_ratio = static_cast<int>(ratio);
    }
    fit.divider_delay_s = at_least("divider_delay_s", number_of("divider_delay_s"), 0);
    fit.sampler_flip_s = number_of("sampler_flip_s");
    fit.sampler_noise_s = at_least("sampler_noise_s", number_of("sampler_noise_s"), 0);
    fit.meta_window_s = at_least("meta_window_s", number_of("meta_window_s"), 0);
    fit.meta_delay_s = at_least("meta_delay_s", number_of("meta_delay_s"), 0);
    auto delays = [&](const char* on, const char* off) {
        return BankDelays{at_least(on, number_of(on), 0), at_least(off, number_of(off), 0)};
    };
    fit.coarse_delay = delays("coarse_delay_on_s", "coarse_delay_off_s");
    fit.fine_delay = delays("fine_delay_on_s", "fine_delay_off_s");
    fit.dither_delay = delays("dither_delay_on_s", "dither_delay_off_s");
    fit.dither_unit_lsb = number_of("dither_unit_lsb");
    if (!(fit.dither_unit_lsb > 0))
        fail(value_of("dither_unit_lsb").second, "dither_unit_lsb must be positive");
    if (value_of("dco_white_fm_dbc_1mhz").first != "none") {
        double dbc = number_of("dco_white_fm_dbc_1mhz");
        if (!(dbc < 0)) fail(value_of("dco_white_fm_dbc_1mhz").second,
                             "dco_white_fm_dbc_1mhz must be negative (dBc/Hz) or none");
        fit.dco_white_fm_dbc_1mhz = dbc;
    }
    auto optional_key = [&](const char* key) -> std::optional<double> {
        auto it = values.find(key);
        if (it == values.end() || it->second.first == "none") return std::nullopt;
        return number_of(key);
    };
    fit.dco_flicker_corner_hz = optional_key("dco_flicker_corner_hz");
    if (fit.dco_flicker_corner_hz) {
        int at = values["dco_flicker_corner_hz"].second;
        if (!(*fit.dco_flicker_corner_hz > 0))
            fail(at, "dco_flicker_corner_hz must be positive (Hz) or none");
        if (!fit.dco_white_fm_dbc_1mhz)
            fail(at, "dco_flicker_corner_hz needs dco_white_fm_dbc_1mhz, which is none");
    }
    fit.deterministic_jitter_s = optional_key("deterministic_jitter_s");
    if (fit.deterministic_jitter_s)
        at_least("deterministic_jitter_s", *fit.deterministic_jitter_s, 0);

    // Table
    for (int band = 0; band < kBands; ++band) {
        const std::vector<Row>& band_rows = rows[static_cast<std::size_t>(band)];
        if (band_rows.empty()) throw ModelError(name + ": band " + std::to_string(band) + " has no dco rows");
        if (band_rows.size() < 2)
            fail(band_rows.front().line, "band " + std::to_string(band) + " needs two fine points or more");
        std::vector<double> grid;
        for (const Row& r : band_rows) grid.push_back(static_cast<double>(r.fine));
        if (band == 0) {
            fit.fine_grid = grid;
            if (grid.front() != 0 || grid.back() != kFineMax)
                fail(band_rows.front().line, "the fine grid must run from 0 to 2047");
        } else if (grid != fit.fine_grid) {
            fail(band_rows.front().line, "band " + std::to_string(band) +
                                             " has a fine grid unlike band 0");
        }
        for (const Row& r : band_rows) fit.frequency[static_cast<std::size_t>(band)].push_back(r.hz);
    }
    return fit;
}

Fit read_fit(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw ModelError(path + ": cannot open the fit file");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_fit(text.str(), path);
}

namespace {

// Index of the grid segment used for `fine`
std::size_t segment_of(const std::vector<double>& grid, double fine) {
    auto upper = std::upper_bound(grid.begin() + 1, grid.end() - 1, fine);
    return static_cast<std::size_t>(upper - grid.begin()) - 1;
}

}  // namespace

double Fit::dco_hz(int band, double fine) const {
    const std::vector<double>& f = frequency[static_cast<std::size_t>(band)];
    std::size_t i = segment_of(fine_grid, fine);
    double weight = (fine - fine_grid[i]) / (fine_grid[i + 1] - fine_grid[i]);
    return f[i] + (f[i + 1] - f[i]) * weight;
}

double Fit::fine_slope_hz(int band, double fine) const {
    const std::vector<double>& f = frequency[static_cast<std::size_t>(band)];
    std::size_t i = segment_of(fine_grid, fine);
    return (f[i + 1] - f[i]) / (fine_grid[i + 1] - fine_grid[i]);
}

Fit Fit::scaled(double factor) const {
    Fit copy = *this;
    for (auto& band : copy.frequency)
        for (double& hz : band) hz *= factor;
    return copy;
}

}  // namespace gondo::model
