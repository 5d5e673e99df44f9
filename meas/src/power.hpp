// ----------------------------------------------------------------------------
// power.hpp : mean supply power
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace gondo::meas {

struct PowerResult {
    double power_mw;    // delivered by the supply, positive
    double current_ma;  // delivered current, positive (= -mean of ngspice's i(vdd))
};

// ngspice's current through a voltage source is negative when the source
// delivers power, so the delivered current is -mean(i) over [from, to]
// (trapezoidal on the nonuniform grid) and the power is vdd times that.
// Throws MeasError unless t.front() <= from < to <= t.back().
PowerResult measure_power(const std::vector<double>& t, const std::vector<double>& current,
                          double vdd, double from, double to);

}  // namespace gondo::meas
