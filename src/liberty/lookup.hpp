#pragma once

#include "liberty/model.hpp"

namespace uxtri {

// Bilinear lookup of a table at (slew, load) as OpenSTA does it, extrapolating linearly from
// the end interval. The slew must lie inside index_1. The load must not lie below index_2,
// and may lie past its last entry by at most load_allowance (the written Z capacitance, since
// OpenSTA adds it to the net before the lookup). A scalar table gives its value and a 1-D
// table is looked up in slew only. Throws Error for a point past these limits and for an
// empty or misshapen table.
double lookup(const Table& table, double slew, double load, double load_allowance = 0);

}  // namespace uxtri
