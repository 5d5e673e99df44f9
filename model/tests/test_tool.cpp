// ----------------------------------------------------------------------------
// test_tool.cpp : cases on the built gondo_model
// ----------------------------------------------------------------------------
// Run as `test_tool PATH_TO_GONDO_MODEL`.
#include "check.hpp"

#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <vector>

using namespace gondo::test;

namespace {

const std::string kScratch = GONDO_MODEL_SCRATCH "/tool";
const std::string kFit = GONDO_MODEL_CASES "/tt.fit";

std::string slurp(const std::string& path) {
    std::ifstream in(path);
    std::stringstream s;
    s << in.rdbuf();
    return s.str();
}

std::string program() { return args().empty() ? "gondo_model" : args().front(); }

struct Run {
    int rc;
    std::string out, err;
};

Run tool(const std::string& words) {
    std::filesystem::create_directories(kScratch);
    std::string out = kScratch + "/stdout", err = kScratch + "/stderr";
    std::string command = "'" + program() + "' " + words + " >'" + out + "' 2>'" + err + "'";
    int status = std::system(command.c_str());
    int rc = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return {rc, slurp(out), slurp(err)};
}

bool has(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

// Value of a `name = number` line, NaN when there is none
double figure(const std::string& out, const std::string& name) {
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(name + " = ", 0) == 0) return std::stod(line.substr(name.size() + 3));
    return std::nan("");
}

// error_from_flip_ps, the fourth column of a step trace
std::vector<double> flip_errors(const std::string& path) {
    std::istringstream lines(slurp(path));
    std::string line;
    std::vector<double> errors;
    std::getline(lines, line);
    while (std::getline(lines, line)) {
        std::istringstream cells(line);
        std::string cell;
        for (int k = 0; k < 4; ++k) std::getline(cells, cell, ',');
        errors.push_back(std::stod(cell));
    }
    return errors;
}

const std::string kStep = "step --fit '" + kFit +
                          "' --band 12 --preset-word 6313640 --zero-word 6314460 --cycles 1000";

}  // namespace

TEST(missing_fit_fails) {
    for (const char* sub : {"search", "lock", "transfer", "speed"}) {
        Run r = tool(std::string(sub) + " --fit '" + kScratch + "/absent.fit'");
        CHECK(r.rc == 1);
        CHECK(r.out.empty());
        CHECK(has(r.err, "cannot open the fit file"));
    }
}

TEST(garbled_fit_fails) {
    std::filesystem::create_directories(kScratch);
    std::string path = kScratch + "/garbled.fit";
    std::string text = slurp(kFit);
    std::string half = text.substr(0, text.find("dco 16 0 "));
    CHECK(half.size() < text.size());
    std::ofstream(path) << half << "dco 12 1024 1.6e9 1.7e9\n";
    Run r = tool("lock --fit '" + path + "'");
    CHECK(r.rc == 1);
    CHECK(r.out.empty());
    CHECK(has(r.err, "unparsed line"));

    std::ofstream(path) << half;
    r = tool("search --fit '" + path + "'");
    CHECK(r.rc == 1);
    CHECK(has(r.err, "band 16 has no dco rows"));
}

TEST(fit_without_a_delay_key_fails) {
    std::filesystem::create_directories(kScratch);
    std::string path = kScratch + "/short.fit";
    std::string text = slurp(kFit);
    auto start = text.find("\nfine_delay_off_s");
    CHECK(start != std::string::npos);
    if (start == std::string::npos) return;
    text.erase(start, text.find('\n', start + 1) - start);
    std::ofstream(path) << text;
    Run r = tool("lock --fit '" + path + "'");
    CHECK(r.rc == 1);
    CHECK(r.out.empty());
    CHECK(has(r.err, "missing key 'fine_delay_off_s'"));
}

TEST(usage_errors) {
    CHECK(tool("").rc == 2);
    CHECK(tool("lock").rc == 2);
    CHECK(tool("orbit --fit '" + kFit + "'").rc == 2);
    CHECK(tool("lock --fit '" + kFit + "' --phases 8").rc == 2);
    CHECK(tool("step --fit '" + kFit + "' --step-ps 10 --kp 1556").rc == 2);
    CHECK(tool("lock --fit '" + kFit + "' --fit '" + kFit + "'").rc == 2);
    CHECK(tool(kStep + " --step-ps 4").rc == 2);
    CHECK(tool(kStep + " --step-ps 4 --kp 1386 --beta-hz 9500").rc == 2);
    CHECK(tool(kStep + " --step-ps 4 --beta-hz -9500").rc == 2);
}

// Kp counts of 9.5 kHz at the zero-drift word, from the table of band 12
TEST(step_takes_kp_from_beta) {
    Run r = tool(kStep + " --step-ps 4 --beta-hz 9500");
    CHECK(r.rc == 0);
    CHECK(figure(r.out, "kp_counts") == 1386);
    Run given = tool(kStep + " --step-ps 4 --kp 1386");
    CHECK(given.rc == 0);
    CHECK(given.out == r.out);
}

// The first flip is the first trace row at or past the flip point, from
// either side, and the slew is the start error over it
TEST(step_first_flip_from_both_sides) {
    for (double step : {4.0, -4.0}) {
        std::string csv = kScratch + "/step.csv";
        Run r = tool(kStep + " --beta-hz 9500 --step-ps " + std::to_string(step) + " --out '" +
                     csv + "'");
        CHECK(r.rc == 0);
        double flip = figure(r.out, "first_flip_cycles");
        double start = figure(r.out, "start_error_ps");
        CHECK(flip >= 1);
        CHECK_NEAR(start, step, 0.01);
        CHECK_NEAR(figure(r.out, "pull_in_slew_ps"), start / flip, 1e-9);

        std::vector<double> errors = flip_errors(csv);
        CHECK(errors.size() == 1000);
        if (!(flip >= 1 && flip < static_cast<double>(errors.size()))) continue;
        std::size_t first = static_cast<std::size_t>(flip);
        for (std::size_t k = 0; k < first; ++k) CHECK(errors[k] * step > 0);
        CHECK(errors[first] * step <= 0);
    }
}

// Both sets of starts: every phase and preset error, as measured and at the carry
TEST(lock_runs_the_carry_starts) {
    Run r = tool("lock --fit '" + kFit + "' --phases 16 --cycles 4000");
    CHECK(r.rc == 0);
    CHECK(has(r.out, "runs = 96\n"));
    CHECK(has(r.out, "lock_us_carry = "));
}

TEST(speed_prints_one_figure) {
    Run r = tool("speed --fit '" + kFit + "' --cycles 20000");
    CHECK(r.rc == 0);
    std::istringstream words(r.out);
    std::string name, eq, extra;
    double value = 0;
    CHECK(words >> name >> eq >> value && !(words >> extra));
    CHECK(name == "ref_cycles_per_s" && eq == "=");
    CHECK(value > 1e4);
}

// Parts of the jitter add up in power to the model's figure, the edge
// scatter is added to it, and a fit without them prints no jitter
TEST(transfer_names_the_jitter_parts) {
    std::string fit = kScratch + "/noisy.fit";
    std::string text = slurp(kFit);
    auto at = text.find("\ndco_white_fm_dbc_1mhz ");
    CHECK(at != std::string::npos);
    if (at == std::string::npos) return;
    text.replace(at + 1, text.find('\n', at + 1) - at - 1,
                 "dco_white_fm_dbc_1mhz = -118\ndco_flicker_corner_hz = 3e5\n"
                 "deterministic_jitter_s = 0.2e-12");
    std::ofstream(fit) << text;
    Run r = tool("transfer --fit '" + fit + "' --cycles 262144");
    CHECK(r.rc == 0);
    double power = 0;
    for (const char* name : {"jitter_ref_ps", "jitter_dco_white_ps", "jitter_dco_flicker_ps",
                             "jitter_sampler_ps", "jitter_dithering_ps"}) {
        double part = figure(r.out, name);
        CHECK(part >= 0);
        power += part * part;
    }
    double model = figure(r.out, "jitter_model_ps");
    CHECK_NEAR(std::sqrt(power), model, 1e-6 * model);
    CHECK(figure(r.out, "jitter_dco_white_ps") > 0.1);
    CHECK(figure(r.out, "jitter_dco_flicker_ps") > 0.05);
    CHECK_NEAR(figure(r.out, "jitter_deterministic_ps"), 0.2, 1e-9);
    CHECK_NEAR(figure(r.out, "jitter_est_ps"), std::hypot(model, 0.2), 1e-6);
    CHECK(has(r.err, "DCO flicker FM"));
    CHECK(has(r.err, "estimate"));

    Run plain = tool("transfer --fit '" + kFit + "' --cycles 262144");
    CHECK(plain.rc == 0);
    for (const char* name : {"jitter_est_ps", "jitter_model_ps", "jitter_ref_ps"})
        CHECK(std::isnan(figure(plain.out, name)));
    CHECK(has(plain.err, "no jitter_est_ps, because the fit gives none for dco_white_fm_dbc_1mhz, "
                         "dco_flicker_corner_hz, deterministic_jitter_s"));
}

// The noiseless limit cycle: rms about the mean of the trace's last 100 rows
TEST(step_prints_its_limit_cycle) {
    std::string csv = kScratch + "/limit.csv";
    Run r = tool(kStep + " --beta-hz 9500 --step-ps 4 --out '" + csv + "'");
    CHECK(r.rc == 0);
    std::vector<double> errors = flip_errors(csv);
    CHECK(errors.size() == 1000);
    if (errors.size() < 100) return;
    double mean = 0, square = 0;
    for (std::size_t k = errors.size() - 100; k < errors.size(); ++k) mean += errors[k] / 100;
    for (std::size_t k = errors.size() - 100; k < errors.size(); ++k)
        square += (errors[k] - mean) * (errors[k] - mean) / 100;
    double rms = figure(r.out, "te_rms_ps");
    CHECK(square > 0);
    CHECK_NEAR(rms, std::sqrt(square), 1e-6);
}
