#pragma once

#include <optional>
#include <string>

namespace uxtri {

// Minimum distance between a load index and the driver's own Z capacitance.
constexpr double min_external_load = 0.5e-15;

// The external capacitor simulated for a total_output_net_capacitance index.
// Throws InputError when the index is below the Z capacitance plus min_external_load.
double external_load(double index, double z_capacitance);

// Start and end state of an enable measurement: Z must be within 10% of VDD of the
// precharge rail when the enable ramp starts, and of the driven rail at the end of the
// window. Returns the refusal message, or nothing when both hold.
std::optional<std::string> check_enable_state(const std::string& cell, const std::string& arc,
                                              bool output_rises, double vdd,
                                              double z_at_start, double z_at_end);

// The fixed text every refusal of check_enable_state contains.
constexpr const char* enable_state_refusal = "enable start state not reached";

// Z at the end of an edge's window: within pct percent of VDD of the rail it is driven to, or
// the window cut the edge short and its energy integral with it. Returns the refusal message.
std::optional<std::string> check_settled(const std::string& cell, const std::string& arc, bool output_rises,
                                         double vdd, double z_at_end, double pct);

// Two figures agree within pct percent or abs_tol (in the same unit), whichever is larger.
bool within(double value, double reference, double pct, double abs_tol);

// Two figures of the same sign lie within a factor of each other (1.35 for energy, as signoff).
bool within_factor(double value, double reference, double factor);

}  // namespace uxtri
