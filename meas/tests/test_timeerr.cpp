// ----------------------------------------------------------------------------
// test_timeerr.cpp : time error cases
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "signals.hpp"

#include "error.hpp"
#include "timeerr.hpp"

#include <limits>
#include <sstream>

using namespace gondo::meas;
using gondo::test::jittered_grid;
using gondo::test::pulse_train;
using gondo::test::sample;

namespace {

constexpr double kInf = std::numeric_limits<double>::infinity();
constexpr double kT = 25e-9;      // 40 MHz reference
constexpr double kRamp = 40e-12;  // 0 -> 0.9 V edges, mid-level at kRamp / 2
constexpr double kPs = 1e-12;
constexpr int kEdges = 40;

// Reference pulses with 40 % duty and divided pulses with 25 % duty (so that a
// falling edge taken by mistake lies far from any rising one), the divided
// edge k delayed by delay_ps(k).
template <class Delay>
std::vector<EdgeError> run(Delay delay_ps, double t_end = (kEdges + 1) * kT,
                           const std::vector<int>& missing = {}) {
    std::vector<double> ref_starts, div_starts;
    for (int k = 0; k < kEdges; ++k) {
        double start = kT / 2 + k * kT;
        ref_starts.push_back(start);
        bool skip = std::find(missing.begin(), missing.end(), k) != missing.end();
        if (!skip) div_starts.push_back(start + delay_ps(k) * kPs);
    }
    std::vector<double> t = jittered_grid(t_end, 5e-12, 0.4, 11);
    auto ref =
        sample(t, [&](double x) { return pulse_train(x, ref_starts, 0.4 * kT, kRamp, 0.9); });
    auto div =
        sample(t, [&](double x) { return pulse_train(x, div_starts, 0.25 * kT, kRamp, 0.9); });
    return measure_time_error({t, ref, 0.45, div, 0.45}, -kInf, kInf);
}

}  // namespace

TEST(late_divided_edge_is_positive) {
    auto edges = run([](int) { return 3.0; });
    TimeErrSummary s = summarize(edges, 100, 5.0);
    CHECK(s.edges == kEdges);
    CHECK_NEAR(s.te_first_ps, 3.0, 1e-6);
    CHECK_NEAR(s.te_last_ps, 3.0, 1e-6);
    CHECK_NEAR(s.te_mean_last_ps, 3.0, 1e-6);
    CHECK_NEAR(s.te_rms_last_ps, 3.0, 1e-6);
    CHECK_NEAR(s.te_peak_last_ps, 3.0, 1e-6);
    CHECK(s.settle_edges == 0);
    CHECK(summarize(edges, 100, 1.0).settle_edges == -1);  // 3 ps is outside a 1 ps band
}

TEST(early_divided_edge_is_negative) {
    TimeErrSummary s = summarize(run([](int) { return -3.0; }), 100, 5.0);
    CHECK_NEAR(s.te_first_ps, -3.0, 1e-6);
    CHECK_NEAR(s.te_mean_last_ps, -3.0, 1e-6);
    CHECK_NEAR(s.te_rms_last_ps, 3.0, 1e-6);   // rms about zero
    CHECK_NEAR(s.te_peak_last_ps, 3.0, 1e-6);  // largest |te|
}

TEST(sign_follows_a_change_from_late_to_early) {
    auto edges = run([](int k) { return k < kEdges / 2 ? 3.0 : -3.0; });
    TimeErrSummary s = summarize(edges, 10, 5.0);
    CHECK_NEAR(s.te_first_ps, 3.0, 1e-6);
    CHECK_NEAR(s.te_last_ps, -3.0, 1e-6);
    CHECK_NEAR(s.te_mean_last_ps, -3.0, 1e-6);  // last 10 edges are all early
    CHECK_NEAR(summarize(edges, kEdges, 5.0).te_mean_last_ps, 0.0, 1e-6);
    for (const auto& e : edges) CHECK_NEAR(e.te_s / kPs, e.index < kEdges / 2 ? 3.0 : -3.0, 1e-6);
}

TEST(settling_index_and_last_n_statistics) {
    // te_k = 50 ps * (-1/2)^k: |te| <= 1 ps from k = 6, <= 2 ps from k = 5.
    auto delay = [](int k) { return 50.0 * std::pow(-0.5, k); };
    auto edges = run(delay);
    CHECK(summarize(edges, 100, 1.0).settle_edges == 6);
    CHECK(summarize(edges, 100, 2.0).settle_edges == 5);
    TimeErrSummary s = summarize(edges, 3, 1.0);
    double a = delay(kEdges - 3), b = delay(kEdges - 2), c = delay(kEdges - 1);
    CHECK_NEAR(s.te_mean_last_ps, (a + b + c) / 3, 1e-6);
    CHECK_NEAR(s.te_rms_last_ps, std::sqrt((a * a + b * b + c * c) / 3), 1e-6);
    CHECK_NEAR(s.te_peak_last_ps, std::fabs(a), 1e-6);
    CHECK_NEAR(s.te_first_ps, 50.0, 1e-6);
}

TEST(missing_divided_edge_is_skipped_and_breaks_settling) {
    auto edges = run([](int) { return 0.5; }, (kEdges + 1) * kT, {10});
    TimeErrSummary s = summarize(edges, 100, 1.0);
    CHECK(s.edges == kEdges - 1);
    CHECK(s.settle_edges == 11);
    std::ostringstream csv;
    write_csv(csv, edges);
    CHECK(csv.str().find("\n9,") != std::string::npos);
    CHECK(csv.str().find("\n10,") == std::string::npos);
    CHECK(csv.str().find("\n11,") != std::string::npos);
}

TEST(edge_too_near_the_record_end_is_not_judged) {
    // The record stops 1 ps after the last reference edge's mid-level, before
    // its divided edge (3 ps late): that edge is left out, not counted unmatched.
    double last_mid = kT / 2 + (kEdges - 1) * kT + kRamp / 2;
    auto edges = run([](int) { return 3.0; }, last_mid + 1e-12);
    TimeErrSummary s = summarize(edges, 100, 5.0);
    CHECK(s.edges == kEdges - 1);
    CHECK(s.settle_edges == 0);
}

TEST(csv_rows_match_the_edges) {
    auto edges = run([](int) { return 3.0; });
    std::ostringstream csv;
    write_csv(csv, edges);
    std::istringstream in(csv.str());
    std::string line;
    std::getline(in, line);
    CHECK(line == "index,t_ref_s,te_ps");
    std::getline(in, line);
    CHECK(line.rfind("0,", 0) == 0);
    CHECK(line.find(",3.000000") != std::string::npos);
    int rows = 1;
    while (std::getline(in, line)) ++rows;
    CHECK(rows == kEdges);
}

TEST(no_match_fails_clearly) {
    std::vector<EdgeError> none{{0, 1e-9, false, 0.0}};
    CHECK_THROWS(MeasError, summarize(none, 100, 1.0), "no divided edge");
    std::vector<double> t{0, 1e-9, 2e-9}, flat{0, 0, 0}, ref{0, 1, 0};
    CHECK_THROWS(MeasError, measure_time_error({t, ref, 0.5, flat, 0.5}, -kInf, kInf),
                 "reference: 1 rising crossing(s)");
}
