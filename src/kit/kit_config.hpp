#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace uxtri {

struct Corner {
    std::string name;       // tt_025C_1v80
    std::string process;    // tt
    double vdd = 0;
    double temp = 0;
};

// One cell kind: which pins do what and how the arcs are sensed.
struct Family {
    std::string name;            // ebufn
    std::string data_pin;        // A
    std::string enable_pin;      // TE_B
    std::string output_pin;      // Z
    std::string function;        // "A" or "!A"
    std::string three_state;     // "TE_B" or "!TE"
    bool inverting = false;
    bool enable_active_high = false;
};

const Family& family_named(const std::string& name);   // throws InputError

// One cell at one corner, as a session simulates it
struct CellSpec {
    std::string name;                 // sky130_fd_sc_hd__ebufn_1
    std::string family;               // ebufn
    std::vector<double> slews;        // table index_1, seconds
    std::vector<double> loads;        // table index_2 (total_output_net_capacitance), farads
    double drive_resistance = 0;      // ohms, only sizes the transient windows
};

struct CellGrid {
    std::vector<double> slews, loads;
    double drive_resistance = 0;
};

// One cell of the kit with its grid at every corner of the limits
struct KitCell {
    std::string name;
    std::string family;
    std::map<std::string, CellGrid> grids;    // by corner name
};

// One section of a device model library; "{process}" in the section stands for the corner's process.
struct ModelLibrary {
    std::filesystem::path file;
    std::string section;                      // "{process}", "mos_{process}", "res_typ"
};

// Supply, ground and well ports of the kit's cells. A kit without well ports leaves them empty.
struct PowerPins {
    std::string supply, ground, nwell, pwell;
};

// The kit's smallest buffer, which drives each input pin for its timing capacitance
struct TimingBuffer {
    std::string cell;                         // sky130_fd_sc_hd__buf_1
    std::string input, output;                // A, X
};

// A fixed point of the between-points run, where a table once missed between grid points
struct BetweenCase {
    std::string cell;
    std::string corner;
    double slew = 0;                          // s
    double load = 0;                          // F, total_output_net_capacitance
};

struct KitConfig {
    std::string kit;                          // sky130hd
    std::filesystem::path cells_file;         // cells/sky130hd.toml, under the project root
    std::filesystem::path limits_file;        // signoff/sky130hd.limits.toml, under the project root
    std::filesystem::path liberty_pattern;    // "{corner}" stands for the corner name
    std::filesystem::path netlist;
    std::filesystem::path lef;
    std::vector<ModelLibrary> models;         // loaded in this order
    std::vector<std::filesystem::path> model_includes;
    std::vector<std::string> spiceinit;       // lines of the run folder's .spiceinit, $PDK_ROOT expanded
    PowerPins pins;
    TimingBuffer buffer;
    unsigned seed = 0;
    std::vector<Corner> corners;              // from the locked limits file
    std::vector<KitCell> cells;
    std::vector<BetweenCase> between_cases;

    const Corner& corner(const std::string& name) const;      // throws InputError
    const KitCell& cell(const std::string& name) const;       // throws InputError
    CellSpec cell(const std::string& name, const std::string& corner) const;
    std::vector<CellSpec> cells_at(const std::string& corner) const;
    std::filesystem::path liberty_for(const std::string& corner) const;
};

// Nodes a deck gives the cell's pins; the wells, where the kit has them, share the rails.
struct InstanceNodes {
    std::string data, enable, output, supply, ground;
};

// The instance's nodes in the subcircuit's port order. Throws InputError for a port with no
// node, or for a pin of the family or kit that the subcircuit lacks.
std::string instance_ports(const std::vector<std::string>& ports, const std::string& cell, const Family& family,
                           const PowerPins& pins, const InstanceNodes& nodes);

// The same for the timing buffer, its input and output on the given nodes
std::string buffer_ports(const std::vector<std::string>& ports, const TimingBuffer& buffer, const PowerPins& pins,
                         const std::string& input, const std::string& output, const std::string& supply,
                         const std::string& ground);

// The .lib and .include lines that load the models at a process.
std::vector<std::string> model_lines(const std::vector<ModelLibrary>& models,
                                     const std::vector<std::filesystem::path>& includes, const std::string& process);

// Reads cells/KIT.toml under root and the limits file it names; $PDK_ROOT is expanded.
// An unknown kit (say "nokit") throws InputError naming the missing file.
KitConfig load_kit_config(const std::filesystem::path& root, const std::string& kit);
KitConfig parse_kit_config(const std::string& cells_toml, const std::string& limits_toml,
                           const std::string& source);

}  // namespace uxtri
