// ----------------------------------------------------------------------------
// cli.cpp : figures and exit status of a GONDO tool
// ----------------------------------------------------------------------------
#include "gondo/cli.hpp"

#include "gondo/error.hpp"

namespace gondo {

void Results::add(const std::string& name, double value) { lines_.emplace_back(name, num(value)); }

void Results::add_count(const std::string& name, long long value) {
    lines_.emplace_back(name, std::to_string(value));
}

void Results::print(std::ostream& out) const {
    for (const auto& [name, value] : lines_) out << name << " = " << value << '\n';
}

int run_tool(const std::string& tool, const char* usage, const std::vector<std::string>& args,
             std::ostream& out, std::ostream& err, const Subcommand& subcommand) {
    for (const auto& a : args)
        if (a == "-h" || a == "--help") {
            out << usage;
            return 0;
        }
    if (args.empty()) {
        err << usage;
        return 2;
    }
    const std::string& sub = args.front();
    try {
        std::vector<std::string> words(args.begin() + 1, args.end());
        subcommand(sub, words).print(out);
        return 0;
    } catch (const UsageError& e) {
        err << tool << " " << sub << ": usage error: " << e.what() << "\n"
            << "run `" << tool << " --help` for the options\n";
        return 2;
    } catch (const InputError& e) {
        err << tool << " " << sub << ": error: " << e.what() << "\n";
        return 1;
    } catch (const std::exception& e) {
        err << tool << " " << sub << ": internal error: " << e.what() << "\n";
        return 1;
    }
}

}  // namespace gondo
