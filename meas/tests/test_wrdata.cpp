// ----------------------------------------------------------------------------
// test_wrdata.cpp : wrdata reader cases
// ----------------------------------------------------------------------------
#include "check.hpp"

#include "error.hpp"
#include "wrdata.hpp"

#include <sstream>

using gondo::meas::MeasError;
using gondo::meas::parse_wrdata;
using gondo::meas::read_wrdata;
using gondo::meas::Table;

namespace {

Table parse(const std::string& text, const std::vector<std::string>& wanted) {
    std::istringstream in(text);
    return parse_wrdata(in, "case.txt", wanted);
}

const char* const kGood =
    " time            v(xp)           v(xn)           i(vdd)         \n"
    " 0.00000000e+00  9.00000000e-01  0.00000000e+00 -1.00000000e-03 \n"
    " 1.00000000e-13  8.00000000e-01  5.02654740e-04 -2.00000000e-03 \n"
    " 3.00000000e-13  7.00000000e-01  1.00530897e-03 -3.00000000e-03 \n";

}  // namespace

TEST(picks_columns_by_name) {
    Table t = parse(kGood, {"i(vdd)", "v(xp)"});
    CHECK(t.names.size() == 4);
    CHECK(t.time.size() == 3);
    CHECK_NEAR(t.time[2], 3e-13, 1e-25);
    CHECK_NEAR(t.column("v(xp)")[1], 0.8, 1e-15);
    CHECK_NEAR(t.column("i(vdd)")[2], -3e-3, 1e-15);
    CHECK(t.columns.count("v(xn)") == 0);  // only what was asked is kept
}

TEST(name_match_falls_back_to_any_case) {
    Table t = parse(kGood, {"V(XP)"});
    CHECK_NEAR(t.column("V(XP)")[0], 0.9, 1e-15);
}

TEST(same_column_twice_is_read_once) {
    Table t = parse(kGood, {"v(xp)", "v(xp)"});
    CHECK(t.column("v(xp)").size() == 3);
}

TEST(blank_lines_are_skipped) {
    Table t = parse(std::string("\n") + kGood + "\n\n", {"v(xn)"});
    CHECK(t.time.size() == 3);
}

TEST(missing_column_is_named_with_the_choices) {
    CHECK_THROWS(MeasError, parse(kGood, {"v(nope)"}), "no column named 'v(nope)'");
    CHECK_THROWS(MeasError, parse(kGood, {"v(nope)"}), "columns: time, v(xp), v(xn), i(vdd)");
}

TEST(time_column_is_not_a_signal) {
    CHECK_THROWS(MeasError, parse(kGood, {"time"}), "time column");
}

TEST(garbled_row_names_line_and_value) {
    std::string text = kGood;
    text += " 4.0e-13 0.6 0.001 -4e-3x \n";
    CHECK_THROWS(MeasError, parse(text, {"v(xp)"}), "line 5: non-numeric value '-4e-3x'");
    CHECK_THROWS(MeasError, parse(text, {"v(xp)"}), "column 'i(vdd)'");
}

TEST(not_a_number_and_infinity_are_rejected) {
    CHECK_THROWS(MeasError, parse(std::string(kGood) + " 4e-13 nan 0 0\n", {"v(xp)"}),
                 "non-numeric value 'nan'");
    CHECK_THROWS(MeasError, parse(std::string(kGood) + " 4e-13 inf 0 0\n", {"v(xp)"}),
                 "non-numeric value 'inf'");
}

TEST(number_forms) {
    Table t = parse(" time v(a)\n 0 +1.5\n 1e-12 -2.5E+00\n 2e-12 1e-320\n 3e-12 .5\n", {"v(a)"});
    CHECK_NEAR(t.column("v(a)")[0], 1.5, 0);
    CHECK_NEAR(t.column("v(a)")[1], -2.5, 0);
    CHECK_NEAR(t.column("v(a)")[2], 0.0, 1e-300);  // underflow is a tiny number
    CHECK_NEAR(t.column("v(a)")[3], 0.5, 0);
    CHECK_THROWS(MeasError, parse(" time v(a)\n 0 1\n 1e-12 1e999\n", {"v(a)"}), "'1e999'");
    CHECK_THROWS(MeasError, parse(" time v(a)\n 0 1\n 1e-12 +-1\n", {"v(a)"}), "'+-1'");
    CHECK_THROWS(MeasError, parse(" time v(a)\n 0 1\n 1e-12 0x10\n", {"v(a)"}), "'0x10'");
}

TEST(short_row_is_rejected) {
    CHECK_THROWS(MeasError, parse(std::string(kGood) + " 4e-13 0.5 0\n", {"v(xp)"}),
                 "line 5: expected 4 values, found 3");
}

TEST(too_few_rows) {
    CHECK_THROWS(MeasError, parse(" time v(a)\n 0 1\n", {"v(a)"}), "too few rows (1 data row(s))");
    CHECK_THROWS(MeasError, parse(" time v(a)\n", {"v(a)"}), "too few rows (0 data row(s))");
}

TEST(time_must_increase) {
    CHECK_THROWS(MeasError, parse(" time v(a)\n 0 1\n 1e-12 2\n 1e-12 3\n", {"v(a)"}),
                 "line 4: time 1e-12 does not increase");
    CHECK_THROWS(MeasError, parse(" time v(a)\n 0 1\n 2e-12 2\n 1e-12 3\n", {"v(a)"}),
                 "does not increase");
}

TEST(header_is_required) {
    CHECK_THROWS(MeasError, parse(" 0 1\n 1e-12 2\n", {"v(a)"}), "set wr_vecnames");
    CHECK_THROWS(MeasError, parse("", {"v(a)"}), "empty file");
    CHECK_THROWS(MeasError, parse(" time\n 0\n 1\n", {}), "only one column");
}

TEST(missing_file) {
    CHECK_THROWS(MeasError, read_wrdata("/nonexistent/gondo/none.txt", {"v(a)"}),
                 "/nonexistent/gondo/none.txt: cannot open file");
    CHECK_THROWS(MeasError, read_wrdata("/", {"v(a)"}), "is a directory");
}
