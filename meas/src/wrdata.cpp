// ----------------------------------------------------------------------------
// wrdata.cpp : reader for ngspice wrdata files
// ----------------------------------------------------------------------------
#include "wrdata.hpp"

#include "error.hpp"

#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace gondo::meas {

namespace {

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::vector<std::string> split_words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string w; in >> w;) words.push_back(w);
    return words;
}

bool is_blank(const std::string& line) {
    for (char c : line)
        if (!std::isspace(static_cast<unsigned char>(c))) return false;
    return true;
}

// Parses the characters [begin, end) as a finite number; false if they are
// anything else. (from_chars: fast, and free of the locale.)
bool parse_number(const char* begin, const char* end, double& value) {
    if (end - begin > 1 && begin[0] == '+' && begin[1] != '-') ++begin;  // no '+' in from_chars
    auto [stop, ec] = std::from_chars(begin, end, value);
    if (stop != end || begin == end) return false;
    if (ec == std::errc::result_out_of_range) {  // underflow is a tiny number, overflow is not
        value = std::strtod(std::string(begin, end).c_str(), nullptr);
        return std::isfinite(value) && std::fabs(value) < 1;
    }
    return ec == std::errc() && std::isfinite(value);
}

bool parse_number(const std::string& word, double& value) {
    return parse_number(word.data(), word.data() + word.size(), value);
}

std::string where(const std::string& source, long line) {
    return source + ": line " + std::to_string(line) + ": ";
}

std::string list_names(const std::vector<std::string>& names) {
    std::string out;
    for (const auto& n : names) out += (out.empty() ? "" : ", ") + n;
    return out;
}

// Index of column `name` in the header: an exact match first, then a unique
// case-insensitive one (ngspice lower-cases vector names).
std::size_t find_column(const std::vector<std::string>& names, const std::string& name,
                        const std::string& source) {
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return i;
    std::size_t found = names.size();
    int matches = 0;
    for (std::size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == lower(name)) { found = i; ++matches; }
    if (matches == 1) return found;
    throw MeasError(source + ": no column named '" + name + "' (columns: " +
                    list_names(names) + ")");
}

// Reads one row of numbers, one per column, into `row` (no allocation on the
// common path: this runs once per line of files with millions of lines).
void read_row(const std::string& line, const std::vector<std::string>& names,
              std::vector<double>& row, const std::string& source, long line_no) {
    const char* p = line.c_str();
    std::size_t count = 0;
    for (;;) {
        while (std::isspace(static_cast<unsigned char>(*p))) ++p;
        if (*p == '\0') break;
        const char* word = p;
        while (*p != '\0' && !std::isspace(static_cast<unsigned char>(*p))) ++p;
        if (count < row.size()) {
            double value = 0;
            if (!parse_number(word, p, value))
                throw MeasError(where(source, line_no) + "non-numeric value '" +
                                std::string(word, p) + "' in column '" + names[count] + "'");
            row[count] = value;
        }
        ++count;
    }
    if (count != row.size())
        throw MeasError(where(source, line_no) + "expected " + std::to_string(row.size()) +
                        " values, found " + std::to_string(count));
}

std::vector<std::string> read_header(std::istream& in, const std::string& source, long& line_no) {
    std::string line;
    while (std::getline(in, line)) {
        ++line_no;
        if (is_blank(line)) continue;
        std::vector<std::string> names = split_words(line);
        double unused = 0;
        bool all_numeric = true;
        for (const auto& n : names) all_numeric = all_numeric && parse_number(n, unused);
        if (all_numeric)
            throw MeasError(where(source, line_no) +
                            "first line holds numbers, not column names "
                            "(write the file with `set wr_vecnames`)");
        if (names.size() < 2)
            throw MeasError(where(source, line_no) +
                            "header names only one column; need time and at least one signal");
        return names;
    }
    throw MeasError(source + ": empty file; expected a header line with column names");
}

}  // namespace

const std::vector<double>& Table::column(const std::string& name) const {
    auto it = columns.find(name);
    if (it == columns.end()) throw MeasError(source + ": column '" + name + "' was not read");
    return it->second;
}

Table parse_wrdata(std::istream& in, const std::string& source,
                   const std::vector<std::string>& wanted) {
    Table table;
    table.source = source;
    long line_no = 0;
    table.names = read_header(in, source, line_no);

    std::vector<std::pair<std::size_t, std::vector<double>*>> keep;
    for (const auto& name : wanted) {
        if (table.columns.count(name)) continue;  // asked for twice
        std::size_t index = find_column(table.names, name, source);
        if (index == 0)
            throw MeasError(source + ": column '" + name + "' is the time column, not a signal");
        keep.emplace_back(index, &table.columns[name]);
    }

    std::string line;
    std::vector<double> row(table.names.size());
    while (std::getline(in, line)) {
        ++line_no;
        if (is_blank(line)) continue;
        read_row(line, table.names, row, source, line_no);
        if (!table.time.empty() && !(row[0] > table.time.back()))
            throw MeasError(where(source, line_no) + "time " + num(row[0]) +
                            " does not increase (time must rise strictly row by row; if"
                            " rounding merged two points, write with `set numdgt=15`)");
        table.time.push_back(row[0]);
        for (auto& [index, values] : keep) values->push_back(row[index]);
    }
    if (table.time.size() < 2)
        throw MeasError(source + ": too few rows (" + std::to_string(table.time.size()) +
                        " data row(s)); need at least 2");
    return table;
}

Table read_wrdata(const std::string& path, const std::vector<std::string>& wanted) {
    std::error_code ec;
    if (std::filesystem::is_directory(path, ec))
        throw MeasError(path + ": is a directory, not a data file");
    std::ifstream in(path);
    if (!in) throw MeasError(path + ": cannot open file (missing or unreadable)");
    return parse_wrdata(in, path, wanted);
}

}  // namespace gondo::meas
