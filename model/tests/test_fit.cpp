// ----------------------------------------------------------------------------
// test_fit.cpp : fit file reader cases
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "fit_text.hpp"

#include "error.hpp"
#include "fit.hpp"

#include <filesystem>
#include <fstream>

using namespace gondo::model;
using gondo::test::fit_keys;
using gondo::test::fit_rows;
using gondo::test::linear_fit_hz;

namespace {

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("test text lacks '" + from + "'");
    return text.replace(at, from.size(), to);
}

Fit good() { return parse_fit(fit_keys() + fit_rows(), "good.fit"); }

}  // namespace

TEST(committed_tt_fit_reads) {
    Fit fit = read_fit(GONDO_MODEL_CASES "/tt.fit");
    CHECK(fit.corner == "tt");
    CHECK(fit.divide_ratio == 16);
    CHECK(fit.fine_grid.size() == 17);
    CHECK(!fit.dco_white_fm_dbc_1mhz.has_value());
    CHECK(fit.dco_hz(0, 0.0) > fit.dco_hz(31, 2047.0));
}

TEST(grid_points_and_linear_between) {
    Fit fit = good();
    CHECK(!fit.dco_white_fm_dbc_1mhz);
    CHECK_NEAR(fit.dco_hz(5, 256.0), linear_fit_hz(5, 256), 0.01);
    CHECK_NEAR(fit.dco_hz(5, 2047.0), linear_fit_hz(5, 2047), 0.01);
    CHECK_NEAR(fit.dco_hz(5, 300.0), linear_fit_hz(5, 300), 0.01);
    CHECK_NEAR(fit.fine_slope_hz(5, 300.0), -60e6 / 2047, 1e-5);
}

TEST(table_that_bends_is_interpolated_per_segment) {
    // Band 3 rises by 1 MHz at fine 128 only: half-way gets half of it
    std::string rows = fit_rows();
    std::ostringstream old_row, new_row;
    old_row.precision(12);
    new_row.precision(12);
    old_row << "dco 3 128 " << linear_fit_hz(3, 128) << "\n";
    new_row << "dco 3 128 " << linear_fit_hz(3, 128) + 1e6 << "\n";
    Fit fit = parse_fit(fit_keys() + replaced(rows, old_row.str(), new_row.str()), "bend.fit");
    CHECK_NEAR(fit.dco_hz(3, 64.0), linear_fit_hz(3, 64) + 0.5e6, 0.01);
    CHECK_NEAR(fit.dco_hz(3, 192.0), linear_fit_hz(3, 192) + 0.5e6, 0.01);
    CHECK_NEAR(fit.dco_hz(3, 256.0), linear_fit_hz(3, 256), 0.01);
}

TEST(dither_units_move_the_code_by_their_unit) {
    Fit whole = good();
    CHECK_NEAR(whole.dco_hz(7, 1000, 20), whole.dco_hz(7, 1004.0), 1e-6);
    CHECK_NEAR(whole.dco_hz(7, 1000, 12), whole.dco_hz(7, 996.0), 1e-6);
    Fit half = parse_fit(fit_keys(0.5) + fit_rows(), "half.fit");
    CHECK_NEAR(half.dco_hz(7, 1000, 20), half.dco_hz(7, 1002.0), 1e-6);
    CHECK_NEAR(half.dco_hz(7, 1000, 16), half.dco_hz(7, 1000.0), 1e-6);
    // Past the ends the end segments go on
    CHECK_NEAR(whole.dco_hz(7, 2047, 32), linear_fit_hz(7, 2047) - 16 * 60e6 / 2047, 0.01);
}

TEST(noise_number_is_kept) {
    Fit fit = parse_fit(fit_keys(1.0, "-112.5") + fit_rows(), "noise.fit");
    CHECK(fit.dco_white_fm_dbc_1mhz.has_value());
    CHECK_NEAR(*fit.dco_white_fm_dbc_1mhz, -112.5, 1e-12);
}

TEST(missing_file_fails) {
    CHECK_THROWS(ModelError, read_fit(GONDO_MODEL_SCRATCH "/no_such.fit"), "cannot open");
}

TEST(garbled_file_fails) {
    std::filesystem::create_directories(GONDO_MODEL_SCRATCH);
    std::string path = GONDO_MODEL_SCRATCH "/garbled.fit";
    std::ofstream(path) << fit_keys() << "dco 4 128 1.6e9 extra\n" << fit_rows();
    CHECK_THROWS(ModelError, read_fit(path), "garbled.fit:18: unparsed line");
    std::ofstream(path) << "\x01\x02 binary \xff\n";
    CHECK_THROWS(ModelError, read_fit(path), "garbled.fit:1:");
}

TEST(every_key_is_required) {
    for (const char* key : {"corner", "fref_hz", "divide_ratio", "divider_delay_s", "sampler_flip_s",
                            "sampler_noise_s", "meta_window_s", "meta_delay_s", "coarse_delay_on_s",
                            "coarse_delay_off_s", "fine_delay_on_s", "fine_delay_off_s",
                            "dither_delay_on_s", "dither_delay_off_s", "dither_unit_lsb",
                            "dco_white_fm_dbc_1mhz"}) {
        std::string keys = fit_keys();
        auto start = keys.find(std::string("\n") + key + " =");
        CHECK(start != std::string::npos);
        auto end = keys.find('\n', start + 1);
        keys.erase(start, end - start);
        CHECK_THROWS(ModelError, parse_fit(keys + fit_rows(), "short.fit"),
                     std::string("missing key '") + key + "'");
    }
}

TEST(bad_lines_fail_with_their_reason) {
    std::string keys = fit_keys(), rows = fit_rows();
    CHECK_THROWS(ModelError, parse_fit(keys + "fine_delay_off_s = 1e-9\n" + rows, "dup.fit"),
                 "given twice");
    CHECK_THROWS(ModelError, parse_fit(keys + "code_delay_s = 1e-9\n" + rows, "old.fit"),
                 "unknown key 'code_delay_s'");
    CHECK_THROWS(ModelError,
                 parse_fit(replaced(keys, "fine_delay_on_s = 0.5e-9", "fine_delay_on_s = -1e-12") + rows,
                           "late.fit"),
                 "fine_delay_on_s = -1e-12 is below 0");
    CHECK_THROWS(ModelError, parse_fit(keys + "loop_gain = 3\n" + rows, "key.fit"), "unknown key");
    CHECK_THROWS(ModelError, parse_fit(replaced(keys, "fref_hz = 1e8", "fref_hz = fast") + rows, "n.fit"),
                 "is not a number");
    CHECK_THROWS(ModelError, parse_fit(replaced(keys, "fref_hz = 1e8", "fref_hz =") + rows, "e.fit"),
                 "needs one value");
    CHECK_THROWS(ModelError, parse_fit(keys + fit_rows(7), "band.fit"), "band 7 has no dco rows");
    CHECK_THROWS(ModelError, parse_fit(keys + rows + "dco 9 2047 1.6e9\n", "grid.fit"),
                 "fine grid of band 9 does not increase");
    CHECK_THROWS(ModelError, parse_fit(keys + replaced(rows, "dco 2 256 ", "dco 2 250 "), "odd.fit"),
                 "unlike band 0");
    CHECK_THROWS(ModelError, parse_fit(keys + "dco 32 0 1.6e9\n" + rows, "b.fit"), "outside 0..31");
    CHECK_THROWS(ModelError, parse_fit(keys + replaced(rows, "dco 0 0 ", "dco 0 0 -"), "neg.fit"),
                 "must be positive");
    CHECK_THROWS(ModelError, parse_fit(replaced(keys, "divide_ratio = 16", "divide_ratio = 15") + rows,
                                       "ratio.fit"),
                 "even integer");
    CHECK_THROWS(ModelError, parse_fit(replaced(keys, "= none", "= -3 dB") + rows, "word.fit"),
                 "needs one value");
}

// Flicker corner and edge scatter may be absent or none; numbers are checked
TEST(optional_noise_keys) {
    Fit plain = good();
    CHECK(!plain.dco_flicker_corner_hz && !plain.deterministic_jitter_s);
    std::string keys = fit_keys(1.0, "-118"), rows = fit_rows();
    Fit none = parse_fit(keys + "dco_flicker_corner_hz = none\ndeterministic_jitter_s = none\n" + rows,
                         "none.fit");
    CHECK(!none.dco_flicker_corner_hz && !none.deterministic_jitter_s);
    Fit full = parse_fit(keys + "dco_flicker_corner_hz = 3e5\ndeterministic_jitter_s = 2.5e-13\n" + rows,
                         "full.fit");
    CHECK(full.dco_flicker_corner_hz && full.deterministic_jitter_s);
    CHECK_NEAR(*full.dco_flicker_corner_hz, 3e5, 1e-9);
    CHECK_NEAR(*full.deterministic_jitter_s * 1e15, 250, 1e-9);

    CHECK_THROWS(ModelError, parse_fit(keys + "dco_flicker_corner_hz = 0\n" + rows, "z.fit"),
                 "must be positive");
    CHECK_THROWS(ModelError, parse_fit(keys + "dco_flicker_corner_hz = fast\n" + rows, "w.fit"),
                 "is not a number");
    CHECK_THROWS(ModelError, parse_fit(fit_keys() + "dco_flicker_corner_hz = 3e5\n" + rows, "o.fit"),
                 "needs dco_white_fm_dbc_1mhz");
    CHECK_THROWS(ModelError, parse_fit(keys + "deterministic_jitter_s = -1e-13\n" + rows, "d.fit"),
                 "is below 0");
    CHECK_THROWS(ModelError, parse_fit(keys + "deterministic_jitter_s =\n" + rows, "e.fit"),
                 "needs one value");
}
