// ----------------------------------------------------------------------------
// cli.hpp : gondo_model command line
// ----------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace gondo::model {

// Runs one subcommand; returns the exit status (0, 1 for a bad input or a
// run that cannot give its figure, 2 for a usage error).
int run_cli(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace gondo::model
