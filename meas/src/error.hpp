// ----------------------------------------------------------------------------
// error.hpp : failures reported by gondo_meas
// ----------------------------------------------------------------------------
#pragma once

#include <cstdio>
#include <stdexcept>
#include <string>

namespace gondo::meas {

// The input data cannot give the asked-for figure (missing file or column,
// garbled row, no crossings, ...). The tool exits with status 1.
struct MeasError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The command line is wrong (unknown subcommand or option, missing value).
// The tool exits with status 2.
struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A number for messages and results: up to 12 significant digits.
inline std::string num(double x) {
    char buf[40];
    std::snprintf(buf, sizeof buf, "%.12g", x);
    return buf;
}

}  // namespace gondo::meas
