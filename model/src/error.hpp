// ----------------------------------------------------------------------------
// error.hpp : failures reported by gondo_model
// ----------------------------------------------------------------------------
#pragma once

#include <cstdio>
#include <stdexcept>
#include <string>

namespace gondo::model {

// A bad input (fit file, a run that cannot give its figure). Exit status 1.
struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A wrong command line. Exit status 2.
struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Up to 12 significant digits
inline std::string num(double x) {
    char buf[40];
    std::snprintf(buf, sizeof buf, "%.12g", x);
    return buf;
}

}  // namespace gondo::model
