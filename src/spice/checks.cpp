#include "spice/checks.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

namespace {

// Bounds given as decimal literals (2.5 fF, 10% of 1.8 V) land a few ulps either side
// of the sums and products computed here, so we allow a rounding margin on the limits.
constexpr double relative_slack = 1e-9;

}  // namespace

double external_load(double index, double z_capacitance) {
    const double minimum = z_capacitance + min_external_load;
    if (!(index >= minimum - relative_slack * std::abs(minimum)))
        throw InputError(fmt::format(
            "load index {:.4f} fF leaves less than {:.4f} fF beside the Z capacitance of {:.4f} fF",
            index * 1e15, min_external_load * 1e15, z_capacitance * 1e15));
    return index - z_capacitance;
}

std::optional<std::string> check_enable_state(const std::string& cell, const std::string& arc,
                                              bool output_rises, double vdd,
                                              double z_at_start, double z_at_end) {
    const double precharge = output_rises ? 0.0 : vdd;
    const double driven = output_rises ? vdd : 0.0;
    const double bound = 0.1 * std::abs(vdd) * (1 + relative_slack);

    if (!(std::abs(z_at_start - precharge) <= bound))
        return fmt::format("{} {}: {}: Z at {:.4f} V when the enable ramp started, "
                           "precharge rail {:.4f} V",
                           cell, arc, enable_state_refusal, z_at_start, precharge);
    if (!(std::abs(z_at_end - driven) <= bound))
        return fmt::format("{} {}: {}: Z at {:.4f} V at the end of the window, driven rail {:.4f} V",
                           cell, arc, enable_state_refusal, z_at_end, driven);
    return std::nullopt;
}

std::optional<std::string> check_settled(const std::string& cell, const std::string& arc, bool output_rises,
                                         double vdd, double z_at_end, double pct) {
    const double driven = output_rises ? vdd : 0.0;
    if (std::abs(z_at_end - driven) <= pct / 100 * std::abs(vdd) * (1 + relative_slack)) return std::nullopt;
    return fmt::format("{} {}: window ends before Z settles: Z at {:.4f} V, driven rail {:.4f} V", cell, arc,
                       z_at_end, driven);
}

bool within(double value, double reference, double pct, double abs_tol) {
    const double allowed = std::max(pct / 100 * std::abs(reference), abs_tol);
    return std::abs(value - reference) <= allowed;
}

bool within_factor(double value, double reference, double factor) {
    if (std::isnan(value) || std::isnan(reference)) return false;
    if (value == 0 || reference == 0) return value == reference;
    if ((value > 0) != (reference > 0)) return false;
    const double low = std::min(std::abs(value), std::abs(reference));
    const double high = std::max(std::abs(value), std::abs(reference));
    return high <= factor * low;
}

}  // namespace uxtri
