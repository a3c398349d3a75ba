#include "methods/square_law.hpp"

#include <cmath>
#include <cstddef>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

namespace {

constexpr double window_tolerance = 1e-9;  // V
constexpr int min_window_points = 5;

}  // namespace

SquareLawFit fit_square_law(const std::vector<double>& gate_volts, const std::vector<double>& current, double vdd) {
    // sweep
    if (!std::isfinite(vdd) || vdd <= 0) throw Error(fmt::format("square-law fit: VDD of {} V is not positive", vdd));
    if (gate_volts.size() != current.size())
        throw Error(fmt::format("square-law fit: {} gate voltages against {} currents", gate_volts.size(),
                                current.size()));
    if (gate_volts.empty()) throw Error("square-law fit: the sweep is empty");
    for (std::size_t i = 0; i < gate_volts.size(); ++i) {
        if (!std::isfinite(gate_volts[i]) || !std::isfinite(current[i]))
            throw Error(fmt::format("square-law fit: point {} holds {} V, {} A", i, gate_volts[i], current[i]));
        if (current[i] < 0)
            throw Error(fmt::format("square-law fit: point {} has a negative current of {:.4g} A", i, current[i]));
        if (i > 0 && !(gate_volts[i] > gate_volts[i - 1]))
            throw Error(fmt::format("square-law fit: the gate voltage does not increase at point {} ({} V after {} V)",
                                    i, gate_volts[i], gate_volts[i - 1]));
    }

    // window
    const double low = vdd / 2 - window_tolerance, high = vdd + window_tolerance;
    std::vector<double> x, y;
    for (std::size_t i = 0; i < gate_volts.size(); ++i)
        if (gate_volts[i] >= low && gate_volts[i] <= high) {
            x.push_back(gate_volts[i]);
            y.push_back(std::sqrt(current[i]));
        }
    const int points = static_cast<int>(x.size());
    if (points < min_window_points)
        throw Error(fmt::format("square-law fit: only {} points lie between {:.4g} and {:.4g} V, too short for a fit "
                                "of at least {}",
                                points, vdd / 2, vdd, min_window_points));

    // least squares line through sqrt(I)
    double x_mean = 0, y_mean = 0;
    for (int i = 0; i < points; ++i) {
        x_mean += x[i];
        y_mean += y[i];
    }
    x_mean /= points;
    y_mean /= points;
    double sxx = 0, sxy = 0;
    for (int i = 0; i < points; ++i) {
        sxx += (x[i] - x_mean) * (x[i] - x_mean);
        sxy += (x[i] - x_mean) * (y[i] - y_mean);
    }
    const double slope = sxy / sxx;
    const double intercept = y_mean - slope * x_mean;

    // A positive slope already leaves at least two points above Vt0, so the count below guards
    // against rounding only.
    if (!(slope > 0))
        throw Error(fmt::format("square-law fit: no point above Vt between {:.4g} and {:.4g} V (slope of sqrt(I) "
                                "is {:.4g})",
                                vdd / 2, vdd, slope));
    const double vt0 = -intercept / slope;
    int above = 0;
    for (double volts : x)
        if (volts > vt0) ++above;
    if (above < 2)
        throw Error(fmt::format("square-law fit: no point above Vt, only {} of {} window points lie above the "
                                "fitted {:.4g} V",
                                above, points, vt0));

    return {vt0, 2 * slope * slope, points};
}

}  // namespace uxtri
