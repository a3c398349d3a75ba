#pragma once

#include <filesystem>
#include <string>

#include "kit/kit_config.hpp"

namespace uxtri {

// Index span that every delay and transition table of one output pin covers, in s and F.
struct TableRange {
    double slew_first, slew_last, load_first, load_last;
};

// Intersects the index ranges of the cell_rise, cell_fall, rise_transition and fall_transition
// tables in every timing group of the pin. Scalar tables are skipped, and so are three_state_disable
// tables that are not indexed by input transition and load. Throws InputError naming the file and
// cell when the file, cell or pin is missing, the file does not parse, or no such table is found.
TableRange kit_table_range(const std::filesystem::path& liberty, const std::string& cell,
                           const std::string& output_pin);

// Throws InputError when the cell's grid at that corner reaches past the range at either end of
// either axis. A grid exactly on an edge passes.
void check_grid_inside(const CellSpec& spec, const TableRange& range, const std::string& corner);

}  // namespace uxtri
