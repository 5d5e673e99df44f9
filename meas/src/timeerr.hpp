// ----------------------------------------------------------------------------
// timeerr.hpp : time error of divided against reference edges
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <iosfwd>
#include <vector>

namespace gondo::meas {

// One reference edge and, when matched, its time error te = t_div - t_ref
// (positive when the divided edge is late).
struct EdgeError {
    std::size_t index;  // 0, 1, ... over the reference edges judged
    double t_ref_s;
    bool matched;       // a divided edge lies within half a period
    double te_s;        // valid only when matched
};

// For each rising reference edge in [from, to] whose +-period/2 window lies
// inside the record [t_start, t_end], the nearest rising divided edge within
// half a reference period. Edges too near either end of the record are not
// judged, since their divided edge may lie outside it.
std::vector<EdgeError> match_edges(const std::vector<double>& ref_edges,
                                   const std::vector<double>& div_edges, double ref_period,
                                   double from, double to, double t_start, double t_end);

struct TimeErrSummary {
    std::size_t edges;       // matched edges
    double te_first_ps;
    double te_last_ps;
    double te_mean_last_ps;  // over the last N matched edges
    double te_rms_last_ps;   // about zero, over the last N
    double te_peak_last_ps;  // largest |te| over the last N
    long settle_edges;       // first index from which every edge is matched and
                             // |te| <= band to the end; -1 if never
};

// Throws MeasError when no edge is matched.
TimeErrSummary summarize(const std::vector<EdgeError>& edges, std::size_t last_n, double band_ps);

// CSV with header `index,t_ref_s,te_ps`, one line per matched edge.
void write_csv(std::ostream& out, const std::vector<EdgeError>& edges);

struct TimeErrSignals {
    const std::vector<double>& t;
    const std::vector<double>& ref;
    double ref_level;
    const std::vector<double>& div;  // divided signal (minus its reference, if any)
    double div_level;
};

// Rising crossings of both signals, the reference period from the
// least-squares fit of all reference crossings, then match_edges.
std::vector<EdgeError> measure_time_error(const TimeErrSignals& s, double from, double to);

}  // namespace gondo::meas
