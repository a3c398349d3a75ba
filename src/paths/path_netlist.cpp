#include "paths/path_netlist.hpp"

#include <functional>
#include <numeric>
#include <set>

#include <fmt/format.h>

#include "deck/steps.hpp"
#include "error.hpp"

namespace uxtri {

namespace {

std::string flip(const std::string& edge) { return edge == "rise" ? "fall" : "rise"; }

const Cell& library_cell(const Library& library, const std::string& name, const Instance& instance) {
    for (const auto& cell : library.cells)
        if (cell.name == name) return cell;
    throw InputError(fmt::format("instance {} is a {}, which the library {} does not hold", instance.name, name,
                                 library.name));
}

}  // namespace

double Net::total() const {
    return std::accumulate(caps.begin(), caps.end(), 0.0, [](double sum, const WireCap& cap) { return sum + cap.farads; });
}

std::vector<std::string> path_edges(const TimedPath& path, const std::string& input_edge,
                                    const std::map<std::string, Family>& families, const Module& module) {
    std::vector<std::string> edges{input_edge};
    for (const auto& stage : path.stages) {
        const Family& family = families.at(stage.cell);
        if (!stage.through_enable) {
            edges.push_back(family.inverting ? flip(edges.back()) : edges.back());
            continue;
        }
        const Instance* instance = nullptr;
        for (const auto& candidate : module.instances)
            if (candidate.name == stage.instance) instance = &candidate;
        const std::string& data = instance->pins.at(family.data_pin);
        const bool high = (data == "1'b1") != family.inverting;
        edges.push_back(high ? "rise" : "fall");
    }
    return edges;
}

PathNetlist build_path_netlist(const Module& module, const KitConfig& kit, const Library& library,
                               const WireModel& wires) {
    PathNetlist netlist;
    netlist.module = module;

    // pin roles of every instance
    std::map<std::string, std::string> driver_of;    // net to inst:pin or port
    std::map<std::string, std::vector<std::pair<const Instance*, std::string>>> loads_of;
    for (const auto& port : module.inputs) driver_of[port] = port;
    for (const auto& instance : module.instances) {
        library_cell(library, instance.cell, instance);
        const Family& family = family_named(kit.cell(instance.cell).family);
        netlist.families.emplace(instance.cell, family);
        for (const auto& pin : {family.data_pin, family.enable_pin, family.output_pin})
            if (!instance.pins.count(pin))
                throw InputError(fmt::format("instance {} leaves pin {} unconnected", instance.name, pin));
        if (instance.pins.size() != 3)
            throw InputError(fmt::format("instance {} connects a pin that {} does not have", instance.name,
                                         instance.cell));

        const std::string& out = instance.pins.at(family.output_pin);
        if (is_constant(out)) throw InputError(fmt::format("instance {} drives a constant", instance.name));
        if (std::find(module.inputs.begin(), module.inputs.end(), out) != module.inputs.end())
            throw InputError(fmt::format("instance {} drives input port {}", instance.name, out));
        const auto [slot, fresh] = driver_of.emplace(out, instance.name + ":" + family.output_pin);
        if (!fresh) throw InputError(fmt::format("net {} has two drivers, {} and {}", out, slot->second, instance.name));

        for (const auto& pin : {family.data_pin, family.enable_pin}) {
            const std::string& net = instance.pins.at(pin);
            if (!is_constant(net)) loads_of[net].push_back({&instance, pin});
        }
    }

    // enable pins are tied or driven by an input port of enable pins alone
    for (const auto& [net, loads] : loads_of) {
        if (!driver_of.count(net)) throw InputError(fmt::format("net {} has no driver", net));
        int enables = 0;
        for (const auto& [instance, pin] : loads) enables += pin == netlist.families.at(instance->cell).enable_pin;
        if (enables == 0) continue;
        if (std::find(module.inputs.begin(), module.inputs.end(), net) == module.inputs.end())
            throw InputError(fmt::format("net {} drives an enable pin but is not an input port", net));
        if (enables != static_cast<int>(loads.size()))
            throw InputError(fmt::format("input port {} drives both data and enable pins", net));
        for (const auto& [instance, pin] : loads) {
            const std::string& data = instance->pins.at(netlist.families.at(instance->cell).data_pin);
            if (!is_constant(data))
                throw InputError(fmt::format("instance {} on an enable path needs its data pin tied", instance->name));
        }
    }
    for (const auto& port : module.outputs)
        if (!driver_of.count(port) || driver_of.at(port) == port)
            throw InputError(fmt::format("output port {} is driven by no cell", port));

    // paths, depth first from every input
    const std::set<std::string> outputs(module.outputs.begin(), module.outputs.end());
    std::set<std::string> used_cells, used_instances;
    for (const auto& input : module.inputs) {
        std::vector<Stage> stages;
        std::set<std::string> visiting;
        int found = 0;
        std::function<void(const std::string&)> walk = [&](const std::string& net) {
            if (outputs.count(net)) {
                TimedPath path;
                path.name = input + " to " + net;
                path.input = input;
                path.output = net;
                path.stages = stages;
                path.enable = stages.front().through_enable;
                if (path.enable) {
                    const Family& family = netlist.families.at(stages.front().cell);
                    path.input_edges = {family.enable_active_high ? "rise" : "fall"};
                } else {
                    path.input_edges = {"rise", "fall"};
                }
                for (const auto& stage : stages) {
                    used_cells.insert(stage.cell);
                    used_instances.insert(stage.instance);
                }
                netlist.paths.push_back(std::move(path));
                ++found;
            }
            if (!loads_of.count(net)) return;
            if (!visiting.insert(net).second) throw InputError(fmt::format("net {} lies on a loop", net));
            for (const auto& [instance, pin] : loads_of.at(net)) {
                const Family& family = netlist.families.at(instance->cell);
                Stage stage{instance->name, instance->cell, pin, family.output_pin, net,
                            instance->pins.at(family.output_pin), pin == family.enable_pin};
                stages.push_back(stage);
                walk(stage.to_net);
                stages.pop_back();
            }
            visiting.erase(net);
        };
        walk(input);
        if (found == 0) throw InputError(fmt::format("input port {} reaches no output port", input));
    }
    for (const auto& instance : module.instances)
        if (!used_instances.count(instance.name))
            throw InputError(fmt::format("instance {} lies on no path from an input to an output", instance.name));
    for (const auto& cell : library.cells)
        if (!used_cells.count(cell.name))
            throw InputError(fmt::format("library cell {} lies on no path", cell.name));

    // lumped wires of every net a cell drives
    for (const auto& [name, driver] : driver_of) {
        if (driver == name) continue;
        Net net;
        net.name = name;
        net.driver = driver;
        net.caps.push_back({driver, wires.per_net});
        if (loads_of.count(name))
            for (const auto& [instance, pin] : loads_of.at(name)) net.sinks.push_back(instance->name + ":" + pin);
        if (outputs.count(name)) net.sinks.push_back(name);
        if (net.sinks.empty()) throw InputError(fmt::format("net {} has no load", name));
        for (const auto& sink : net.sinks) net.caps.push_back({sink, wires.per_sink});
        netlist.nets.push_back(std::move(net));
    }
    return netlist;
}

std::string write_spef(const PathNetlist& netlist) {
    const std::set<std::string> outputs(netlist.module.outputs.begin(), netlist.module.outputs.end());
    std::string text = fmt::format(
        "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"{}\"\n*DATE \"\"\n*VENDOR \"Uxtri\"\n*PROGRAM \"uxtri paths\"\n"
        "*VERSION \"1\"\n*DESIGN_FLOW \"PIN_CAP NONE\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
        "*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n*PORTS\n",
        netlist.module.name);
    for (const auto& port : netlist.module.inputs) text += port + " I\n";
    for (const auto& port : netlist.module.outputs) text += port + " O\n";

    for (const auto& net : netlist.nets) {
        text += fmt::format("\n*D_NET {} {}\n*CONN\n", net.name, deck::number(net.total() * 1e15));
        text += fmt::format("*I {} O\n", net.driver);
        for (const auto& sink : net.sinks)
            text += outputs.count(sink) ? fmt::format("*P {} O\n", sink) : fmt::format("*I {} I\n", sink);
        text += "*CAP\n";
        int index = 0;
        for (const auto& cap : net.caps) text += fmt::format("{} {} {}\n", ++index, cap.node, deck::number(cap.farads * 1e15));
        text += "*RES\n";
        index = 0;
        for (const auto& sink : net.sinks) text += fmt::format("{} {} {} 0.001\n", ++index, net.driver, sink);
        text += "*END\n";
    }
    return text;
}

std::string spice_node(const std::string& net) {
    if (net == "1'b0") return "0";
    if (net == "1'b1") return "vdd";
    return "n_" + net;
}

std::string spice_instances(const PathNetlist& netlist, const std::map<std::string, Subckt>& subckts,
                            const PowerPins& pins) {
    std::string text;
    for (const auto& instance : netlist.module.instances) {
        const Family& family = netlist.families.at(instance.cell);
        const auto subckt = subckts.find(instance.cell);
        if (subckt == subckts.end())
            throw InputError(fmt::format("the cell netlist has no subcircuit {} for instance {}", instance.cell,
                                         instance.name));
        const std::string ports = instance_ports(
            subckt->second.ports, instance.cell, family, pins,
            {spice_node(instance.pins.at(family.data_pin)), spice_node(instance.pins.at(family.enable_pin)),
             spice_node(instance.pins.at(family.output_pin)), "vdd", "0"});
        text += fmt::format("x{} {} {}\n", instance.name, ports, instance.cell);
    }
    return text;
}

std::string spice_wire_caps(const PathNetlist& netlist) {
    std::string text;
    for (const auto& net : netlist.nets) {
        int index = 0;
        for (const auto& cap : net.caps)
            text += fmt::format("cw_{}_{} {} 0 {}\n", net.name, ++index, spice_node(net.name), deck::number(cap.farads));
    }
    return text;
}

}  // namespace uxtri
