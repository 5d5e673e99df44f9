// ----------------------------------------------------------------------------
// error.hpp : failures shared by the GONDO tools
// ----------------------------------------------------------------------------
#pragma once

#include <cstdio>
#include <stdexcept>
#include <string>

namespace gondo {

// The input cannot give the asked-for figure. Exit status 1. Each tool
// derives its own error from it.
struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The command line is wrong (unknown subcommand or option, missing value).
// Exit status 2.
struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A number for messages and results: up to 12 significant digits.
inline std::string num(double x) {
    char buf[40];
    std::snprintf(buf, sizeof buf, "%.12g", x);
    return buf;
}

}  // namespace gondo
