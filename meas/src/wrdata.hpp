// ----------------------------------------------------------------------------
// wrdata.hpp : reader for ngspice wrdata files
// ----------------------------------------------------------------------------

// The files are written with `set wr_singlescale` and `set wr_vecnames`:
// the first line holds the column names (time first), then every line holds
// one row of whitespace-separated numbers, one per column.
#pragma once

#include <iosfwd>
#include <map>
#include <string>
#include <vector>

namespace gondo::meas {

struct Table {
    std::string source;               // file name, for messages
    std::vector<std::string> names;   // every column name in the header
    std::vector<double> time;         // first column
    std::map<std::string, std::vector<double>> columns;  // the requested ones

    // The requested column `name`; throws MeasError if it was not read.
    const std::vector<double>& column(const std::string& name) const;
};

// Reads `path`, keeping the time column and the columns named in `wanted`.
// Every row is checked: numeric, finite, one value per column, time strictly
// increasing, and at least two rows. Throws MeasError with the file name and
// line number on any problem.
Table read_wrdata(const std::string& path, const std::vector<std::string>& wanted);

// The same on an already opened stream; `source` names it in messages.
Table parse_wrdata(std::istream& in, const std::string& source,
                   const std::vector<std::string>& wanted);

}  // namespace gondo::meas
