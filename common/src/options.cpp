// ----------------------------------------------------------------------------
// options.cpp : subcommand options
// ----------------------------------------------------------------------------
#include "gondo/options.hpp"

#include "gondo/error.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>

namespace gondo {

Options::Options(const std::vector<std::string>& words, const std::set<std::string>& allowed,
                 File file) {
    for (std::size_t i = 0; i < words.size(); ++i) {
        const std::string& word = words[i];
        if (word.rfind("--", 0) != 0) {
            if (file == File::none || !file_.empty())
                throw UsageError("unexpected argument '" + word + "'");
            file_ = word;
            continue;
        }
        std::string name = word.substr(2);
        if (!allowed.count(name)) throw UsageError("unknown option '" + word + "'");
        if (i + 1 >= words.size()) throw UsageError("option '" + word + "' needs a value");
        if (!values_.emplace(name, words[++i]).second)
            throw UsageError("option '" + word + "' given twice");
    }
    if (file == File::required && file_.empty()) throw UsageError("no data FILE given");
}

std::string Options::text(const std::string& name) const {
    auto it = values_.find(name);
    if (it == values_.end()) throw UsageError("missing required option '--" + name + "'");
    return it->second;
}

std::string Options::text_or(const std::string& name, const std::string& fallback) const {
    return has(name) ? text(name) : fallback;
}

double Options::number(const std::string& name) const {
    std::string value = text(name);
    char* end = nullptr;
    errno = 0;
    double x = std::strtod(value.c_str(), &end);
    if (value.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(x))
        throw UsageError("--" + name + ": '" + value + "' is not a finite number");
    return x;
}

double Options::number_or(const std::string& name, double fallback) const {
    return has(name) ? number(name) : fallback;
}

long Options::integer(const std::string& name) const {
    std::string value = text(name);
    char* end = nullptr;
    errno = 0;
    long n = std::strtol(value.c_str(), &end, 10);
    if (value.empty() || *end != '\0' || errno == ERANGE)
        throw UsageError("--" + name + ": '" + value + "' is not an integer");
    return n;
}

long Options::integer_or(const std::string& name, long fallback) const {
    return has(name) ? integer(name) : fallback;
}

}  // namespace gondo
