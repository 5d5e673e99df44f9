// ----------------------------------------------------------------------------
// options.hpp : subcommand options
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace gondo::model {

class Options {
public:
    // Every word is `--name value`; each name may appear once and must be
    // in `allowed`, otherwise a UsageError is thrown.
    Options(const std::vector<std::string>& words, const std::set<std::string>& allowed);

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    std::string text(const std::string& name) const;
    double number(const std::string& name) const;
    double number_or(const std::string& name, double fallback) const;
    long integer(const std::string& name) const;
    long integer_or(const std::string& name, long fallback) const;

private:
    std::map<std::string, std::string> values_;
};

}  // namespace gondo::model
