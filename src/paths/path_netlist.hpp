#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/kit_config.hpp"
#include "kit/netlist.hpp"
#include "liberty/model.hpp"
#include "paths/verilog.hpp"

namespace uxtri {

// One cell on a path, from the pin the path enters by to the net it drives
struct Stage {
    std::string instance;
    std::string cell;
    std::string from_pin, to_pin;
    std::string from_net, to_net;
    bool through_enable = false;
};

struct TimedPath {
    std::string name;                // buf_in to buf_out
    std::string input, output;       // ports
    std::vector<Stage> stages;
    bool enable = false;             // enters its first stage by the enable pin
    std::vector<std::string> input_edges;   // rise, fall; an enable path has only its enabling edge
};

// The edge of each net along the path, from the input's edge: the path's nets in order.
std::vector<std::string> path_edges(const TimedPath& path, const std::string& input_edge,
                                    const std::map<std::string, Family>& families, const Module& module);

// A lumped wire: one capacitor at the driver and one at each sink, all on one node
struct WireCap {
    std::string node;                // inst:pin or a port, as SPEF names it
    double farads = 0;
};

struct Net {
    std::string name;
    std::string driver;              // inst:pin
    std::vector<std::string> sinks;  // inst:pin, or an output port
    std::vector<WireCap> caps;
    double total() const;
};

struct WireModel {
    double per_net = 0;              // F
    double per_sink = 0;
};

struct PathNetlist {
    Module module;
    std::map<std::string, Family> families;   // by cell
    std::vector<TimedPath> paths;
    std::vector<Net> nets;                    // every net a cell drives
};

// Traces every path from an input port to an output port. Each cell must be a cell of the
// library and of the kit, each net must have one driver, an enable pin may only be tied or
// driven by an input port whose other loads are enable pins too, and every library cell
// must lie on some path. Throws InputError naming the instance or net otherwise.
PathNetlist build_path_netlist(const Module& module, const KitConfig& kit, const Library& library,
                               const WireModel& wires);

// SPEF of the wire capacitors, in fF, with a 1 mOhm resistor from the driver to each sink
// so that OpenSTA takes every node as part of one net.
std::string write_spef(const PathNetlist& netlist);

// The deck's instance lines and wire capacitors, node names n_NET, supply vdd and ground 0.
std::string spice_instances(const PathNetlist& netlist, const std::map<std::string, Subckt>& subckts,
                            const PowerPins& pins);
std::string spice_wire_caps(const PathNetlist& netlist);
std::string spice_node(const std::string& net);

}  // namespace uxtri
