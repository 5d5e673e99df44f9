// ----------------------------------------------------------------------------
// test_power.cpp : supply power cases
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "signals.hpp"

#include "error.hpp"
#include "power.hpp"

using namespace gondo::meas;
using gondo::test::jittered_grid;
using gondo::test::kPi;
using gondo::test::sample;

namespace {

// ngspice's i(vdd) of a supply delivering 1 mA until 1 ns, ramping to 3 mA by
// 2 ns, then 3 mA until 4 ns: negative, since the source delivers power.
double supply_current(double t) {
    if (t < 1e-9) return -1e-3;
    if (t < 2e-9) return -1e-3 - 2e-3 * (t - 1e-9) / 1e-9;
    return -3e-3;
}

struct Record {
    std::vector<double> t = jittered_grid(4e-9, 7e-12, 0.5, 3, {1e-9, 2e-9});
    std::vector<double> i = sample(t, supply_current);
};

}  // namespace

TEST(delivered_power_is_positive_over_the_record) {
    Record r;
    // (1 mA * 1 ns + 2 mA * 1 ns + 3 mA * 2 ns) / 4 ns = 2.25 mA
    PowerResult p = measure_power(r.t, r.i, 1.8, 0.0, 4e-9);
    CHECK_NEAR(p.current_ma, 2.25, 1e-9);
    CHECK_NEAR(p.power_mw, 1.8 * 2.25, 1e-9);
}

TEST(window_ends_between_samples) {
    Record r;
    // 0.5 .. 1.5 ns: 1 mA * 0.5 ns + 1.5 mA * 0.5 ns = 1.25 mA ns over 1 ns
    PowerResult p = measure_power(r.t, r.i, 1.8, 0.5e-9, 1.5e-9);
    CHECK_NEAR(p.current_ma, 1.25, 1e-9);
    CHECK_NEAR(p.power_mw, 2.25, 1e-9);
}

TEST(absorbed_current_gives_negative_power) {
    Record r;
    for (double& x : r.i) x = -x;
    PowerResult p = measure_power(r.t, r.i, 1.8, 0.0, 4e-9);
    CHECK_NEAR(p.power_mw, -1.8 * 2.25, 1e-9);
}

TEST(ripple_averages_out_on_a_nonuniform_grid) {
    // -(2 mA + 1 mA sin) over 50 whole cycles of 1.6 GHz
    std::vector<double> t = jittered_grid(50 / 1.6e9, 12.5e-12, 0.4, 9);
    std::vector<double> i =
        sample(t, [](double x) { return -2e-3 - 1e-3 * std::sin(2 * kPi * 1.6e9 * x); });
    PowerResult p = measure_power(t, i, 1.8, 0.0, t.back());
    CHECK_NEAR(p.current_ma, 2.0, 2e-4);
    CHECK_NEAR(p.power_mw, 3.6, 4e-4);
}

TEST(bad_window_fails_clearly) {
    Record r;
    CHECK_THROWS(MeasError, measure_power(r.t, r.i, 1.8, 2e-9, 1e-9), "is not before");
    CHECK_THROWS(MeasError, measure_power(r.t, r.i, 1.8, 0.0, 5e-9), "not inside the record");
}
