// ----------------------------------------------------------------------------
// power.cpp : mean supply power
// ----------------------------------------------------------------------------
#include "power.hpp"

#include "error.hpp"
#include "signal.hpp"

namespace gondo::meas {

PowerResult measure_power(const std::vector<double>& t, const std::vector<double>& current,
                          double vdd, double from, double to) {
    if (!(from < to)) throw MeasError("--from " + num(from) + " is not before --to " + num(to));
    if (from < t.front() || to > t.back())
        throw MeasError("window " + num(from) + " s .. " + num(to) +
                        " s is not inside the record " + num(t.front()) + " s .. " +
                        num(t.back()) + " s");
    const double delivered_a = -mean_over(t, current, from, to);
    return {vdd * delivered_a * 1e3, delivered_a * 1e3};
}

}  // namespace gondo::meas
