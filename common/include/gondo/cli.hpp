// ----------------------------------------------------------------------------
// cli.hpp : figures and exit status of a GONDO tool
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

namespace gondo {

// Figures in order, printed only once the whole run has succeeded
class Results {
public:
    void add(const std::string& name, double value);
    void add_count(const std::string& name, long long value);
    void print(std::ostream& out) const;

private:
    std::vector<std::pair<std::string, std::string>> lines_;
};

// Runs the subcommand `name` on the words after it
using Subcommand =
    std::function<Results(const std::string& name, const std::vector<std::string>& words)>;

// Help, dispatch and messages of the tool `tool`. Returns 0, 1 for an
// InputError or any other exception, and 2 for a UsageError or no words.
int run_tool(const std::string& tool, const char* usage, const std::vector<std::string>& args,
             std::ostream& out, std::ostream& err, const Subcommand& subcommand);

}  // namespace gondo
