// ----------------------------------------------------------------------------
// test_tool.cpp : cases on the built tool
// ----------------------------------------------------------------------------
// Run as `test_tool PATH_TO_GONDO_MEAS`.
#include "check.hpp"

#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

using namespace gondo::test;

namespace {

const std::string kScratch = GONDO_MEAS_SCRATCH "/tool";
const std::string kCases = GONDO_MEAS_CASES;

std::string slurp(const std::string& path) {
    std::ifstream in(path);
    std::stringstream s;
    s << in.rdbuf();
    return s.str();
}

// The program under test, given as the first argument.
std::string program() { return args().empty() ? "gondo_meas" : args().front(); }

struct Run {
    int rc;
    std::string out, err;
};

// Runs the tool with `args` (already shell-quoted), capturing both streams.
Run tool(const std::string& args) {
    std::filesystem::create_directories(kScratch);
    std::string out = kScratch + "/stdout", err = kScratch + "/stderr";
    std::string command = "'" + program() + "' " + args + " >'" + out + "' 2>'" + err + "'";
    int status = std::system(command.c_str());
    int rc = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return {rc, slurp(out), slurp(err)};
}

}  // namespace

TEST(success_prints_name_equals_number_lines_only) {
    Run r = tool("freq '" + kCases + "/ngspice_signals.txt' --signal 'v(osc)' --level 0.45");
    CHECK(r.rc == 0);
    CHECK(r.err.empty());
    std::istringstream lines(r.out);
    int count = 0;
    for (std::string line; std::getline(lines, line); ++count) {
        std::istringstream words(line);
        std::string name, eq, extra;
        double value = 0;
        CHECK(words >> name >> eq >> value && eq == "=" && !(words >> extra));
        if (count == 0) {
            CHECK(name == "freq_hz");
            CHECK_NEAR(value, 1.6e9, 1.6e3);  // ngspice's 8 digits and 20 ps steps: < 1 ppm
        }
    }
    CHECK(count == 3);
}

TEST(failure_exits_non_zero_with_message_on_stderr) {
    Run r = tool("freq /nonexistent/none.txt --signal 'v(a)' --level 0");
    CHECK(r.rc == 1);
    CHECK(r.out.empty());
    CHECK(r.err.find("cannot open file") != std::string::npos);
    Run u = tool("freq");
    CHECK(u.rc == 2);
    CHECK(u.out.empty());
}
