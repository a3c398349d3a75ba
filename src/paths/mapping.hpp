#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <string_view>
#include <vector>

namespace uxtri {

struct MapOptions {
    std::filesystem::path root = ".";
    std::string kit;
    std::string corner;              // default $SIGNOFF_CORNER
    std::filesystem::path lib;       // default liberty/KIT/KIT__CORNER.lib
    std::filesystem::path run;       // default $SIGNOFF_DIR, else build/map/KIT/CORNER
    bool every_corner = false;       // every corner of the limits, each library in RUN/CORNER
};

// Maps synth/bus.v onto one written library, or onto the library of every corner, with Yosys
// (synth/map.ys) and reads the result back in OpenSTA. Prints the figures for signoff's
// mapping bench and returns 0 only when Yosys's check is clean, every cell left is a library
// cell and OpenSTA reads the netlist with no error or warning.
int map_design(const MapOptions& options);

// One module of a netlist as Yosys's write_verilog -noattr lays it out
struct NetlistInstance {
    std::string type;                // without the escape, so a leftover gate reads $_TBUF_
    std::string name;
    int line = 0;
};

struct NetlistModule {
    std::string name;
    std::vector<NetlistInstance> instances;
    int expressions = 0;             // assign statements holding an operator
};

// Throws InputError naming the source and line on anything it cannot read.
std::vector<NetlistModule> parse_netlist(std::string_view text, const std::string& source);

struct CellTally {
    std::map<std::string, int> library;   // instances of each library cell used
    std::map<std::string, int> foreign;   // every other leaf type, "assign" for expressions
    int cells() const;
    int foreign_cells() const;
};

// Leaf instances below top, each design module expanded as often as it is instantiated.
CellTally tally_cells(const std::vector<NetlistModule>& modules, const std::string& top,
                      const std::set<std::string>& library_cells, const std::string& source);

// Reads the netlist and tallies it. Throws when the file is missing or garbled, when top
// is absent or when no instance is left.
CellTally tally_netlist(const std::filesystem::path& netlist, const std::string& top,
                        const std::set<std::string>& library_cells);

// Throws Error naming the source and every foreign type.
void require_library_cells(const CellTally& tally, const std::string& source);

// The signoff lines: foreign_cells, cells and cells_TYPE for every library cell used.
std::string tally_figures(const CellTally& tally);

// The cell names of a Liberty file as our writer lays it out.
std::set<std::string> liberty_cell_names(const std::filesystem::path& path);

}  // namespace uxtri
