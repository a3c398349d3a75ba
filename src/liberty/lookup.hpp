#pragma once

#include <string>

#include "liberty/model.hpp"

namespace uxtri {

// Bilinear lookup of a table at (slew, load) as OpenSTA does it, extrapolating linearly from
// the end interval. The slew must lie inside index_1. The load must not lie below index_2,
// and may lie past its last entry by at most load_allowance (the written Z capacitance, since
// OpenSTA adds it to the net before the lookup). A scalar table gives its value and a 1-D
// table is looked up in slew only. Throws Error for a point past these limits and for an
// empty or misshapen table.
double lookup(const Table& table, double slew, double load, double load_allowance = 0);

// The cell's one output pin. Throws Error when it has none or more than one.
const Pin& output_pin(const Cell& cell);

// The pin's timing arc of a type (combinational, three_state_enable). Throws Error when missing.
const TimingArc& arc_of_type(const Pin& pin, const std::string& type, const std::string& cell);

// cell_rise, cell_fall, rise_transition or fall_transition, by quantity (delay, slew) and edge.
const Table& timing_table(const TimingArc& arc, const std::string& quantity, const std::string& edge);

}  // namespace uxtri
