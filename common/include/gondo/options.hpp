// ----------------------------------------------------------------------------
// options.hpp : subcommand options
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace gondo {

class Options {
public:
    enum class File { none, required };

    // Parses words such as `FILE --signal v(xp) --level 0.45`. Each option
    // takes exactly one value and may appear once; names outside `allowed`,
    // and a FILE missing or not wanted, are UsageErrors.
    Options(const std::vector<std::string>& words, const std::set<std::string>& allowed,
            File file = File::none);

    const std::string& file() const { return file_; }
    bool has(const std::string& name) const { return values_.count(name) != 0; }

    std::string text(const std::string& name) const;  // required
    std::string text_or(const std::string& name, const std::string& fallback) const;
    double number(const std::string& name) const;     // required, finite
    double number_or(const std::string& name, double fallback) const;
    long integer(const std::string& name) const;      // required
    long integer_or(const std::string& name, long fallback) const;

private:
    std::string file_;
    std::map<std::string, std::string> values_;
};

}  // namespace gondo
