#pragma once

#include <filesystem>
#include <string>

#include "kit/kit_config.hpp"
#include "kit/liberty_header.hpp"
#include "liberty/driver_waveform.hpp"
#include "kit/netlist.hpp"
#include "spice/results.hpp"

namespace uxtri {

// One enable edge of a cell that has been disabled for long with Z at its start rail.
struct HeldStartEdge {
    double slew = 0;       // table slew of the enable ramp, s
    double load = 0;       // external capacitor on Z, F (the cell's own Z capacitance is in the netlist)
    bool z_rises = true;
};

// Z ties to its start rail through this resistor until just before the ramp.
constexpr double held_start_resistance = 1e3;

// Z must start and end within this share of VDD of its rails.
constexpr double held_start_rail_pct = 2;

struct HeldStartFigures {
    double delay = 0;      // s, enable threshold to the output threshold of the edge
    double slew = 0;       // s, as the table's transition
    double z_start = 0;    // V, at the start of the ramp
    double z_end = 0;      // V, at the end of the window
};

// Renders decks/held_start.sp under root. Throws InputError when a port of the subcircuit has
// no place in the deck or a pin of the family or kit is not a port.
std::string held_start_deck(const std::filesystem::path& root, const KitConfig& config, const Corner& corner,
                            const LibertyHeader& header, const CellSpec& spec, const Subckt& subckt,
                            const HeldStartEdge& edge, const DriverWaveforms& waveforms);

// The figures of one run. Throws Error for a missing measurement, or when Z does not start or
// end within held_start_rail_pct of VDD of its rails.
HeldStartFigures read_held_start(const Results& results, const LibertyHeader& header, double vdd, bool z_rises,
                                 const std::string& what);

// Renders, runs ngspice in folder and reads the figures. Throws Error on any ngspice error.
HeldStartFigures run_held_start(const std::filesystem::path& root, const std::filesystem::path& folder,
                                const KitConfig& config, const std::string& corner, const std::string& cell,
                                const HeldStartEdge& edge, const DriverWaveforms& waveforms);

}  // namespace uxtri
