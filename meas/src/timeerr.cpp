// ----------------------------------------------------------------------------
// timeerr.cpp : time error of divided against reference edges
// ----------------------------------------------------------------------------
#include "timeerr.hpp"

#include "crossings.hpp"
#include "error.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ostream>

namespace gondo::meas {

namespace {

constexpr double kPsPerS = 1e12;

// The divided edge nearest to time r (div_edges sorted, not empty).
double nearest(const std::vector<double>& div_edges, double r) {
    auto it = std::lower_bound(div_edges.begin(), div_edges.end(), r);
    if (it == div_edges.end()) return div_edges.back();
    if (it == div_edges.begin()) return *it;
    double after = *it, before = *(it - 1);
    return (after - r) < (r - before) ? after : before;
}

std::vector<double> last_matched_ps(const std::vector<EdgeError>& edges, std::size_t last_n) {
    std::vector<double> te;
    for (auto it = edges.rbegin(); it != edges.rend() && te.size() < last_n; ++it)
        if (it->matched) te.push_back(it->te_s * kPsPerS);
    return te;
}

long settle_index(const std::vector<EdgeError>& edges, double band_ps) {
    long settle = -1;
    for (auto it = edges.rbegin(); it != edges.rend(); ++it) {
        if (!it->matched || std::fabs(it->te_s * kPsPerS) > band_ps) break;
        settle = static_cast<long>(it->index);
    }
    return settle;
}

}  // namespace

std::vector<EdgeError> match_edges(const std::vector<double>& ref_edges,
                                   const std::vector<double>& div_edges, double ref_period,
                                   double from, double to, double t_start, double t_end) {
    const double half = ref_period / 2;
    std::vector<EdgeError> edges;
    for (double r : ref_edges) {
        bool in_window = r >= from && r <= to;
        bool judgeable = r - half >= t_start && r + half <= t_end;
        if (!in_window || !judgeable) continue;
        EdgeError e{edges.size(), r, false, 0.0};
        if (!div_edges.empty()) {
            double d = nearest(div_edges, r);
            e.matched = std::fabs(d - r) <= half;
            e.te_s = e.matched ? d - r : 0.0;
        }
        edges.push_back(e);
    }
    return edges;
}

TimeErrSummary summarize(const std::vector<EdgeError>& edges, std::size_t last_n, double band_ps) {
    std::vector<double> all = last_matched_ps(edges, edges.size());  // newest first
    if (all.empty())
        throw MeasError("no divided edge lies within half a reference period of any "
                        "reference edge");
    std::vector<double> last = last_matched_ps(edges, last_n);
    double sum = 0, sum_sq = 0, peak = 0;
    for (double te : last) {
        sum += te;
        sum_sq += te * te;
        peak = std::max(peak, std::fabs(te));
    }
    const double n = static_cast<double>(last.size());
    return {all.size(), all.back(), all.front(), sum / n, std::sqrt(sum_sq / n), peak,
            settle_index(edges, band_ps)};
}

void write_csv(std::ostream& out, const std::vector<EdgeError>& edges) {
    out << "index,t_ref_s,te_ps\n";
    char line[96];
    for (const auto& e : edges) {
        if (!e.matched) continue;
        std::snprintf(line, sizeof line, "%zu,%.12e,%.6f\n", e.index, e.t_ref_s,
                      e.te_s * kPsPerS);
        out << line;
    }
}

std::vector<EdgeError> measure_time_error(const TimeErrSignals& s, double from, double to) {
    std::vector<double> ref_edges = rising_crossings(s.t, s.ref, s.ref_level);
    if (ref_edges.size() < 2)
        throw MeasError("reference: " + std::to_string(ref_edges.size()) +
                        " rising crossing(s) of level " + num(s.ref_level) +
                        " found; need at least 2 for its period");
    std::vector<double> div_edges = rising_crossings(s.t, s.div, s.div_level);
    if (div_edges.empty())
        throw MeasError("divided signal: no rising crossings of level " + num(s.div_level) +
                        " found");
    double period = fit_index_line(ref_edges).slope;
    std::vector<EdgeError> edges =
        match_edges(ref_edges, div_edges, period, from, to, s.t.front(), s.t.back());
    if (edges.empty())
        throw MeasError("no reference crossings found in the window (away from the record's "
                        "ends by half a period)");
    return edges;
}

}  // namespace gondo::meas
