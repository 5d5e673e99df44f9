// ----------------------------------------------------------------------------
// cli.cpp : gondo_meas subcommands freq, timeerr, spur and power
// ----------------------------------------------------------------------------
#include "cli.hpp"

#include "crossings.hpp"
#include "error.hpp"
#include "power.hpp"
#include "signal.hpp"
#include "spur.hpp"
#include "timeerr.hpp"
#include "wrdata.hpp"

#include "gondo/cli.hpp"
#include "gondo/options.hpp"

#include <cstdio>
#include <fstream>
#include <limits>
#include <ostream>
#include <set>

namespace gondo::meas {

namespace {

constexpr double kInf = std::numeric_limits<double>::infinity();

const char* const kUsage =
    "usage: gondo_meas SUBCOMMAND FILE [options]\n"
    "\n"
    "FILE is an ngspice wrdata file written with `set wr_singlescale` and\n"
    "`set wr_vecnames`; columns are picked by name. Results are printed as\n"
    "`name = number` lines.\n"
    "\n"
    "  freq    FILE --signal NAME [--minus NAME2] --level V [--from T0] [--to T1]\n"
    "          -> freq_hz, period_s, crossings\n"
    "  timeerr FILE --ref NAME --ref-level V --div NAME [--div-minus NAME]\n"
    "          --div-level V [--from T0] [--to T1] [--out CSV] [--last N] [--band PS]\n"
    "          -> edges, te_first_ps, te_last_ps, te_mean_last_ps, te_rms_last_ps,\n"
    "             te_peak_last_ps, settle_edges\n"
    "  spur    FILE --signal NAME [--minus NAME2] --from T0 --cycles N --fref HZ\n"
    "          -> carrier_hz, spur_dbc, spur_offset_hz\n"
    "  power   FILE --current NAME --vdd V [--from T0] [--to T1]\n"
    "          -> power_mw, current_ma\n";

// Signal column minus an optional second column, both read from `table`.
std::vector<double> signal_of(const Table& table, const std::string& name,
                              const std::string& minus) {
    return minus.empty() ? table.column(name)
                         : difference(table.column(name), table.column(minus));
}

std::vector<std::string> named(std::initializer_list<std::string> names) {
    std::vector<std::string> kept;
    for (const auto& n : names)
        if (!n.empty()) kept.push_back(n);
    return kept;
}

// Runs a measurement, naming the data file in any MeasError it throws.
template <class Measure>
auto on_file(const std::string& file, Measure&& measure) {
    try {
        return measure();
    } catch (const MeasError& e) {
        throw MeasError(file + ": " + e.what());
    }
}

void check_window(double from, double to) {
    if (!(from < to)) throw UsageError("--from " + num(from) + " is not before --to " + num(to));
}

Results run_freq(const Options& o) {
    std::string signal = o.text("signal"), minus = o.text_or("minus", "");
    double level = o.number("level");
    double from = o.number_or("from", -kInf), to = o.number_or("to", kInf);
    check_window(from, to);
    Table table = read_wrdata(o.file(), named({signal, minus}));
    FreqResult f = on_file(o.file(), [&] {
        return measure_freq(table.time, signal_of(table, signal, minus), level, from, to);
    });
    Results r;
    r.add("freq_hz", f.freq_hz);
    r.add("period_s", f.period_s);
    r.add_count("crossings", static_cast<long long>(f.crossings));
    return r;
}

void write_csv_file(const std::string& path, const std::vector<EdgeError>& edges) {
    std::ofstream csv(path);
    if (!csv) throw MeasError(path + ": cannot open for writing");
    write_csv(csv, edges);
    if (!csv.flush()) throw MeasError(path + ": write failed");
}

Results run_timeerr(const Options& o) {
    std::string ref = o.text("ref"), div = o.text("div"), div_minus = o.text_or("div-minus", "");
    double ref_level = o.number("ref-level"), div_level = o.number("div-level");
    double from = o.number_or("from", -kInf), to = o.number_or("to", kInf);
    long last = o.integer_or("last", 100);
    double band = o.number_or("band", 1.0);
    check_window(from, to);
    if (last < 1) throw UsageError("--last must be at least 1");
    if (band < 0) throw UsageError("--band must not be negative");

    Table table = read_wrdata(o.file(), named({ref, div, div_minus}));
    std::vector<double> div_signal = signal_of(table, div, div_minus);
    TimeErrSignals s{table.time, table.column(ref), ref_level, div_signal, div_level};
    std::vector<EdgeError> edges =
        on_file(o.file(), [&] { return measure_time_error(s, from, to); });
    TimeErrSummary sum =
        on_file(o.file(), [&] { return summarize(edges, static_cast<std::size_t>(last), band); });
    if (o.has("out")) write_csv_file(o.text("out"), edges);

    Results r;
    r.add_count("edges", static_cast<long long>(sum.edges));
    r.add("te_first_ps", sum.te_first_ps);
    r.add("te_last_ps", sum.te_last_ps);
    r.add("te_mean_last_ps", sum.te_mean_last_ps);
    r.add("te_rms_last_ps", sum.te_rms_last_ps);
    r.add("te_peak_last_ps", sum.te_peak_last_ps);
    r.add_count("settle_edges", sum.settle_edges);
    return r;
}

Results run_spur(const Options& o) {
    std::string signal = o.text("signal"), minus = o.text_or("minus", "");
    long cycles = o.integer("cycles");
    if (cycles < 1 || cycles > 1000000) throw UsageError("--cycles must be 1 .. 1000000");
    SpurWindow w{o.number("from"), static_cast<int>(cycles), o.number("fref")};
    if (!(w.fref > 0)) throw UsageError("--fref must be positive");
    Table table = read_wrdata(o.file(), named({signal, minus}));
    SpurResult s = on_file(o.file(), [&] {
        return measure_spur(table.time, signal_of(table, signal, minus), w);
    });
    Results r;
    r.add("carrier_hz", s.carrier_hz);
    r.add("spur_dbc", s.spur_dbc);
    r.add("spur_offset_hz", s.spur_offset_hz);
    return r;
}

Results run_power(const Options& o) {
    std::string current = o.text("current");
    double vdd = o.number("vdd");
    Table table = read_wrdata(o.file(), {current});
    double from = o.number_or("from", table.time.front());
    double to = o.number_or("to", table.time.back());
    PowerResult p = on_file(o.file(), [&] {
        return measure_power(table.time, table.column(current), vdd, from, to);
    });
    Results r;
    r.add("power_mw", p.power_mw);
    r.add("current_ma", p.current_ma);
    return r;
}

// Every subcommand reads one data FILE
Options with_file(const std::vector<std::string>& words, const std::set<std::string>& allowed) {
    return Options(words, allowed, Options::File::required);
}

Results run_subcommand(const std::string& name, const std::vector<std::string>& words) {
    if (name == "freq")
        return run_freq(with_file(words, {"signal", "minus", "level", "from", "to"}));
    if (name == "timeerr")
        return run_timeerr(with_file(words, {"ref", "ref-level", "div", "div-minus", "div-level",
                                             "from", "to", "out", "last", "band"}));
    if (name == "spur")
        return run_spur(with_file(words, {"signal", "minus", "from", "cycles", "fref"}));
    if (name == "power") return run_power(with_file(words, {"current", "vdd", "from", "to"}));
    throw UsageError("unknown subcommand '" + name + "' (freq, timeerr, spur, power)");
}

}  // namespace

int run_cli(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    return run_tool("gondo_meas", kUsage, args, out, err, run_subcommand);
}

}  // namespace gondo::meas
