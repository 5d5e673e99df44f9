// ----------------------------------------------------------------------------
// test_cli.cpp : command-line cases
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "signals.hpp"

#include "cli.hpp"

#include <filesystem>
#include <map>
#include <sstream>

using gondo::meas::run_cli;
using namespace gondo::test;

namespace {

const std::string kScratch = GONDO_MEAS_SCRATCH "/cli";
const std::string kCases = GONDO_MEAS_CASES;

struct Run {
    int rc;
    std::string out, err;
    std::map<std::string, double> figures;  // parsed `name = number` lines
    bool only_figures = true;               // nothing else on stdout
};

Run run(const std::vector<std::string>& args) {
    std::ostringstream out, err;
    Run r{run_cli(args, out, err), out.str(), err.str(), {}, true};
    std::istringstream lines(r.out);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string name, eq, extra;
        double value = 0;
        if (words >> name >> eq >> value && eq == "=" && !(words >> extra))
            r.figures[name] = value;
        else
            r.only_figures = false;
    }
    return r;
}

std::string path(const std::string& name) {
    std::filesystem::create_directories(kScratch);
    return kScratch + "/" + name;
}

// 200 cycles of a 1.6 GHz differential sine plus a supply current.
std::string sine_file() {
    std::string p = path("sine.txt");
    std::vector<double> t = jittered_grid(200 / 1.6e9, 12.5e-12, 0.4, 21);
    auto xp = sample(t, [](double x) { return 0.45 + 0.2 * std::sin(2 * kPi * 1.6e9 * x); });
    auto xn = sample(t, [](double x) { return 0.45 - 0.2 * std::sin(2 * kPi * 1.6e9 * x); });
    auto i = sample(t, [](double) { return -5e-3; });
    write_wrdata(p, {"time", "v(xp)", "v(xn)", "i(vdd)"}, {t, xp, xn, i});
    return p;
}

void expect_failure(const Run& r, int rc, const std::string& text) {
    CHECK(r.rc == rc);
    CHECK(r.out.empty());
    if (r.err.find(text) == std::string::npos)
        fail(__FILE__, __LINE__, "stderr '" + r.err + "' lacks '" + text + "'");
}

}  // namespace

TEST(freq_prints_only_its_figures) {
    Run r = run({"freq", sine_file(), "--signal", "v(xp)", "--minus", "v(xn)", "--level", "0"});
    CHECK(r.rc == 0);
    CHECK(r.err.empty());
    CHECK(r.only_figures);
    CHECK(r.figures.size() == 3);
    CHECK_NEAR(r.figures["freq_hz"], 1.6e9, 1.6e3);
    CHECK_NEAR(r.figures["period_s"], 625e-12, 625e-18);
    CHECK(r.figures["crossings"] == 200 || r.figures["crossings"] == 199);
}

TEST(power_from_a_file) {
    Run r = run({"power", sine_file(), "--current", "i(vdd)", "--vdd", "1.8"});
    CHECK(r.rc == 0);
    CHECK(r.only_figures);
    CHECK_NEAR(r.figures["power_mw"], 9.0, 1e-9);
    CHECK_NEAR(r.figures["current_ma"], 5.0, 1e-9);
}

TEST(real_ngspice_file_freq_timeerr_power) {
    std::string f = kCases + "/ngspice_signals.txt";
    Run fr = run({"freq", f, "--signal", "v(osc)", "--level", "0.45"});
    CHECK(fr.rc == 0);
    CHECK_NEAR(fr.figures["freq_hz"], 1.6e9, 1.6e3);

    std::string csv = path("ngspice_te.csv");
    Run te = run({"timeerr", f, "--ref", "v(ref)", "--ref-level", "0.45", "--div", "v(divp)",
                  "--div-minus", "v(divn)", "--div-level", "0", "--out", csv, "--band", "0.1"});
    CHECK(te.rc == 0);
    CHECK(te.only_figures);
    CHECK(te.figures.size() == 7);
    CHECK(te.figures["edges"] == 9);  // edges at 0.02 .. 9.02 ns; the first is too near the start
    CHECK_NEAR(te.figures["te_first_ps"], 3.0, 1e-3);
    CHECK_NEAR(te.figures["te_last_ps"], 3.0, 1e-3);
    CHECK_NEAR(te.figures["te_rms_last_ps"], 3.0, 1e-3);
    CHECK(te.figures["settle_edges"] == -1);
    CHECK(std::filesystem::exists(csv));

    Run pw = run({"power", f, "--current", "i(vdd)", "--vdd", "0.9"});
    CHECK_NEAR(pw.figures["power_mw"], 0.81, 1e-9);
    CHECK_NEAR(pw.figures["current_ma"], 0.9, 1e-9);
}

TEST(spur_from_a_file) {
    std::string p = path("spur.txt");
    std::vector<double> t = jittered_grid(300e-9, 6.25e-12, 0.3, 4);
    double side = 0.4 * std::pow(10.0, -40.0 / 20);
    auto y = sample(t, [&](double x) {
        return 0.4 * std::sin(2 * kPi * 1.6e9 * x) + side * std::sin(2 * kPi * 1.64e9 * x);
    });
    write_wrdata(p, {"time", "v(out)"}, {t, y});
    Run r = run({"spur", p, "--signal", "v(out)", "--from", "20e-9", "--cycles", "10",
                 "--fref", "40e6"});
    CHECK(r.rc == 0);
    CHECK(r.only_figures);
    CHECK_NEAR(r.figures["spur_dbc"], -40.0, 0.05);
    CHECK_NEAR(r.figures["spur_offset_hz"], 40e6, 1e-3);
    CHECK_NEAR(r.figures["carrier_hz"], 1.6e9, 1e3);
}

TEST(missing_file_fails) {
    expect_failure(run({"freq", "/nonexistent/x.txt", "--signal", "v(a)", "--level", "0"}), 1,
                   "/nonexistent/x.txt: cannot open file");
}

TEST(missing_column_fails) {
    expect_failure(run({"freq", sine_file(), "--signal", "v(nope)", "--level", "0"}), 1,
                   "no column named 'v(nope)'");
}

TEST(garbled_row_fails) {
    std::string p = path("garbled.txt");
    write_text(p, " time v(a)\n 0 0\n 1e-12 1\n 2e-12 zz\n 3e-12 0\n");
    expect_failure(run({"freq", p, "--signal", "v(a)", "--level", "0.5"}), 1,
                   "line 4: non-numeric value 'zz'");
}

TEST(too_few_rows_fails) {
    std::string p = path("short.txt");
    write_text(p, " time v(a)\n 0 0\n");
    expect_failure(run({"power", p, "--current", "v(a)", "--vdd", "1"}), 1, "too few rows");
}

TEST(time_not_increasing_fails) {
    std::string p = path("backwards.txt");
    write_text(p, " time v(a)\n 0 0\n 2e-12 1\n 1e-12 0\n");
    expect_failure(run({"freq", p, "--signal", "v(a)", "--level", "0.5"}), 1, "does not increase");
}

TEST(no_crossings_fails) {
    std::string p = sine_file();
    expect_failure(run({"freq", p, "--signal", "v(xp)", "--level", "2.0"}), 1,
                   "no rising crossings");
    expect_failure(run({"timeerr", p, "--ref", "v(xp)", "--ref-level", "0.45", "--div", "v(xn)",
                        "--div-level", "5"}),
                   1, "divided signal: no rising crossings");
}

TEST(command_line_mistakes_exit_2) {
    std::string p = sine_file();
    expect_failure(run({"fraq", p}), 2, "unknown subcommand 'fraq'");
    expect_failure(run({"freq", p, "--signal", "v(xp)"}), 2, "missing required option '--level'");
    expect_failure(run({"freq", p, "--signal", "v(xp)", "--level", "abc"}), 2,
                   "--level: 'abc' is not a finite number");
    expect_failure(run({"freq", p, "--signal", "v(xp)", "--level", "0", "--bogus", "1"}), 2,
                   "unknown option '--bogus'");
    expect_failure(run({"freq", "--signal", "v(xp)", "--level", "0"}), 2, "no data FILE");
    expect_failure(run({"freq", p, "--signal", "v(xp)", "--level"}), 2, "needs a value");
    expect_failure(run({"timeerr", p, "--ref", "v(xp)", "--ref-level", "0", "--div", "v(xn)",
                        "--div-level", "0", "--last", "0"}),
                   2, "--last must be at least 1");
    CHECK(run({}).rc == 2);
    Run help = run({"--help"});
    CHECK(help.rc == 0);
    CHECK(help.out.find("usage: gondo_meas") != std::string::npos);
}

TEST(unwritable_csv_fails) {
    std::string p = kCases + "/ngspice_signals.txt";
    expect_failure(run({"timeerr", p, "--ref", "v(ref)", "--ref-level", "0.45", "--div", "v(divp)",
                        "--div-level", "0.45", "--out", "/nonexistent/dir/te.csv"}),
                   1, "cannot open for writing");
}
