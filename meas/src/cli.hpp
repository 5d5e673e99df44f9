// ----------------------------------------------------------------------------
// cli.hpp : gondo_meas command line
// ----------------------------------------------------------------------------
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace gondo::meas {

// Runs one gondo_meas command; `args` are the words after the program name.
// Results go to `out` as `name = number` lines, messages to `err`.
// Returns 0 on success, 1 when the data cannot give the figure, 2 on a
// command-line error.
int run_cli(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace gondo::meas
