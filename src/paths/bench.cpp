#include "paths/bench.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <set>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "deck/session.hpp"
#include "deck/steps.hpp"
#include "error.hpp"
#include "liberty/lookup.hpp"

namespace uxtri {

PathsConfig parse_paths_config(const std::string& text, const std::string& source) {
    toml::table table;
    try {
        table = toml::parse(text, source);
    } catch (const toml::parse_error& error) {
        throw InputError(fmt::format("{}:{}: {}", source, error.source().begin.line, error.description()));
    }
    const std::set<std::string> known{"netlist", "top", "wire_ff_per_net", "wire_ff_per_sink", "input_slews_ns"};
    for (const auto& [key, value] : table)
        if (!known.count(std::string(key.str()))) throw InputError(fmt::format("{}: unknown key {}", source, key.str()));

    const auto text_of = [&](const char* key) {
        const auto value = table[key].value_exact<std::string>();
        if (!value || value->empty()) throw InputError(fmt::format("{}: {} is missing", source, key));
        return *value;
    };
    const auto number_of = [&](const char* key) {
        const auto value = table[key].value<double>();
        if (!value) throw InputError(fmt::format("{}: {} is missing or not a number", source, key));
        if (*value < 0) throw InputError(fmt::format("{}: {} is below zero", source, key));
        return *value;
    };

    PathsConfig config;
    config.netlist = text_of("netlist");
    config.top = text_of("top");
    config.wires.per_net = number_of("wire_ff_per_net") * 1e-15;
    config.wires.per_sink = number_of("wire_ff_per_sink") * 1e-15;
    const toml::array* slews = table["input_slews_ns"].as_array();
    if (!slews || slews->empty()) throw InputError(fmt::format("{}: input_slews_ns is missing or empty", source));
    for (const auto& item : *slews) {
        const auto value = item.value<double>();
        if (!value || *value <= 0) throw InputError(fmt::format("{}: input_slews_ns holds a value that is not above zero", source));
        config.slews.push_back(*value * 1e-9);
    }
    return config;
}

double path_error_pct(const EdgeTiming& timing) {
    const double sta = timing.sta.back() - timing.sta.front();
    const double spice = timing.spice.back() - timing.spice.front();
    if (!(spice > 0)) throw Error(fmt::format("path {} {}: ngspice gives a path delay of {} s", timing.path,
                                              timing.input_edge, spice));
    return (sta - spice) / spice * 100;
}

StageError worst_stage(const EdgeTiming& timing) {
    StageError worst;
    for (std::size_t k = 1; k < timing.sta.size(); ++k) {
        StageError stage{static_cast<int>(k) - 1, timing.sta[k] - timing.sta[k - 1], timing.spice[k] - timing.spice[k - 1]};
        if (worst.stage < 0 || std::abs(stage.error()) > std::abs(worst.error())) worst = stage;
    }
    return worst;
}

double worst_path_error_pct(const std::vector<EdgeTiming>& timings) {
    if (timings.empty()) throw Error("no path was timed");
    double worst = 0;
    for (const auto& timing : timings) worst = std::max(worst, std::abs(path_error_pct(timing)));
    return worst;
}

const Table& stage_table(const Library& library, const Stage& stage, const std::string& quantity,
                         const std::string& out_edge) {
    for (const auto& cell : library.cells) {
        if (cell.name != stage.cell) continue;
        const Pin& pin = output_pin(cell);
        for (const auto& arc : pin.timing) {
            if (arc.related_pin != stage.from_pin) continue;
            if (stage.through_enable ? arc.timing_type != "three_state_enable"
                                     : arc.timing_type != "combinational" && !arc.timing_type.empty())
                continue;
            return timing_table(arc, quantity, out_edge);
        }
        throw Error(fmt::format("{} has no {} arc from {}", stage.cell, stage.through_enable ? "enable" : "data",
                                stage.from_pin));
    }
    throw Error(fmt::format("the library has no cell {}", stage.cell));
}

void check_stage_range(const Library& library, const Stage& stage, const std::string& out_edge,
                       const StaPoint& input_pin, const StaPoint& output_pin) {
    for (const char* quantity : {"delay", "slew"}) {
        const Table& table = stage_table(library, stage, quantity, out_edge);
        if (table.index_1.empty() || table.index_2.empty())
            throw Error(fmt::format("{} {}: the {} table has no index", stage.instance, stage.cell, quantity));
        const double slew = input_pin.slew, load = output_pin.capacitance;
        // OpenSTA prints four digits
        const double slack = 5e-4;
        if (slew < table.index_1.front() * (1 - slack) || slew > table.index_1.back() * (1 + slack))
            throw Error(fmt::format("{} ({}): input slew {:.4g} ns lies outside the table's {:.4g} to {:.4g} ns",
                                    stage.instance, stage.cell, slew * 1e9, table.index_1.front() * 1e9,
                                    table.index_1.back() * 1e9));
        if (load < table.index_2.front() * (1 - slack) || load > table.index_2.back() * (1 + slack))
            throw Error(fmt::format("{} ({}): load {:.4g} fF lies outside the table's {:.4g} to {:.4g} fF",
                                    stage.instance, stage.cell, load * 1e15, table.index_2.front() * 1e15,
                                    table.index_2.back() * 1e15));
    }
}

DriverWaveforms input_waveforms(const Library& library, const std::string& source) {
    try {
        return library_waveforms(library);
    } catch (const Error& e) {
        throw InputError(fmt::format("{}: {}. The paths bench drives every input with the library's driver "
                                     "waveform, so a library written without one must be characterised again",
                                     source, e.what()));
    }
}

double longest_edge(const DriverWaveforms& waveforms, const LibertyHeader& header, double slew) {
    return std::max(shaped_edge(waveforms.rise, header, slew, true).span(),
                    shaped_edge(waveforms.fall, header, slew, false).span());
}

EdgeTimes edge_times(double longest_arrival, double longest_edge) {
    EdgeTimes times;
    times.release = 0.1e-9;
    times.first = 0.3e-9;
    const double settle = longest_edge + 4 * longest_arrival + 0.5e-9;
    times.second = times.first + settle;
    times.stop = times.second + settle;
    times.step = 2.5e-12;
    return times;
}

std::string measure_name(int path, int edge, int node) { return fmt::format("p{}_e{}_n{}", path, edge, node); }

namespace {

// PWL corners of one edge from its start, each level written for its share of the swing
std::string edge_points(const EdgeShape& edge, double start, const std::function<std::string(double)>& level) {
    std::string points;
    for (std::size_t k = 0; k < edge.times.size(); ++k)
        points += fmt::format(" {} {}", deck::number(start + edge.times[k]), level(edge.shares[k]));
    return points;
}

// A data input's level at a fraction of VDD
std::string supply_level(double fraction) {
    if (fraction <= 0) return "0";
    if (fraction >= 1) return "'vdd'";
    return fmt::format("'vdd*{}'", deck::number(fraction));
}

}  // namespace

std::string paths_deck(const std::string& deck_template, const PathNetlist& netlist, const LibertyHeader& header,
                       const DriverWaveforms& waveforms, double vdd, double slew, const EdgeTimes& times,
                       const std::string& instances, const std::map<std::string, std::string>& labels) {
    using deck::number;
    const deck::Levels levels = deck::levels_of(header, vdd);
    if (levels.in_rise != levels.out_rise || levels.in_fall != levels.out_fall)
        throw InputError("the paths deck measures each net once, so the library's input and output thresholds must agree");
    const EdgeShape rise = shaped_edge(waveforms.rise, header, slew, true);
    const EdgeShape fall = shaped_edge(waveforms.fall, header, slew, false);
    if (times.first + std::max(rise.span(), fall.span()) >= times.second)
        throw Error(fmt::format("an input edge of {:.4g} ns runs into the second edge, {:.4g} ns after the first",
                                std::max(rise.span(), fall.span()) * 1e9, (times.second - times.first) * 1e9));

    // input ports
    std::string sources;
    for (const auto& port : netlist.module.inputs) {
        const TimedPath* path = nullptr;
        for (const auto& candidate : netlist.paths)
            if (candidate.input == port) path = &candidate;
        if (!path) throw InputError(fmt::format("input port {} starts no path", port));
        const std::string node = spice_node(port);
        if (!path->enable) {
            sources += fmt::format("vin_{} {} 0 pwl(0 0{}{})\n", port, node,
                                   edge_points(rise, times.first, supply_level),
                                   edge_points(fall, times.second, [](double share) { return supply_level(1 - share); }));
            continue;
        }

        // Enable levels are written as the deck's .params, so the planted enable-level fault
        // still acts on every point of the edge.
        const Family& family = netlist.families.at(path->stages.front().cell);
        const std::string on = family.enable_active_high ? "en_high_on" : "en_low_on";
        const std::string off = family.enable_active_high ? "en_high_off" : "en_low_off";
        const auto enable_level = [&](double share) {
            if (share <= 0) return fmt::format("'{}'", off);
            if (share >= 1) return fmt::format("'{}'", on);
            return fmt::format("'{}+({}-{})*{}'", off, on, off, number(share));
        };
        sources += fmt::format("vin_{} {} 0 pwl(0 '{}'{})\n", port, node, off,
                               edge_points(family.enable_active_high ? rise : fall, times.first, enable_level));
    }

    // ties and measurements
    std::string holds, measures;
    std::set<std::string> held;
    for (std::size_t p = 0; p < netlist.paths.size(); ++p) {
        const TimedPath& path = netlist.paths[p];
        std::vector<std::string> nodes{path.input};
        for (const auto& stage : path.stages) nodes.push_back(stage.to_net);
        for (std::size_t e = 0; e < path.input_edges.size(); ++e) {
            const auto edges = path_edges(path, path.input_edges[e], netlist.families, netlist.module);
            const double start = e == 0 ? times.first : times.second;
            for (std::size_t j = 0; j < nodes.size(); ++j) {
                const double level = edges[j] == "rise" ? levels.out_rise : levels.out_fall;
                const std::string name = measure_name(static_cast<int>(p), static_cast<int>(e), static_cast<int>(j));
                measures += fmt::format("meas tran {} when v({})={} {}=1 td={}\nprint {} >> results.txt\n", name,
                                        spice_node(nodes[j]), number(level), edges[j], number(start), name);
            }
            if (path.enable) {
                const std::string& net = path.stages.front().to_net;
                const std::string name = fmt::format("p{}_hold", p);
                measures += fmt::format("meas tran {} find v({}) at={}\nprint {} >> results.txt\n", name,
                                        spice_node(net), number(start), name);
                if (held.insert(net).second)
                    holds += fmt::format("bhold_{} {} 0 i='(v({})-{})*v(hold)*0.1'\n", net, spice_node(net),
                                         spice_node(net), edges[1] == "rise" ? "0" : "vdd");
            }
        }
    }

    auto values = labels;
    values["sources"] = sources;
    values["instances"] = instances;
    values["capacitors"] = spice_wire_caps(netlist);
    values["holds"] = holds;
    values["release_start"] = number(times.release);
    values["release_end"] = number(times.release + 5e-12);
    values["step"] = number(times.step);
    values["stop"] = number(times.stop);
    values["measures"] = measures;
    return render_template(deck_template, values, "decks/paths.sp");
}

std::string paths_report(const PathNetlist& netlist, const PathsConfig& config, const std::vector<EdgeTiming>& timings,
                         const std::string& command, const std::string& commit, const std::string& inputs_digest) {
    std::string text = fmt::format("Generated by `{}` at commit {}.\n", command, commit);
    text += fmt::format("Inputs digest: `{}`.\n\n", inputs_digest);
    std::string slews;
    for (double slew : config.slews) slews += fmt::format("{}{:g} ns", slews.empty() ? "" : " and ", slew * 1e9);
    text += fmt::format("Paths of `{}`, with {:g} fF of wire on each net and {:g} fF more for each sink, driven by "
                        "the library's driver waveform at input slews of {}. The worst path error is {:.2f}% over {} "
                        "timed edges.\n\n",
                        config.netlist.string(), config.wires.per_net * 1e15, config.wires.per_sink * 1e15, slews,
                        worst_path_error_pct(timings), timings.size());
    text += "| path | input edge | input slew (ns) | OpenSTA (ps) | ngspice (ps) | error | worst stage | stage OpenSTA (ps) | stage ngspice (ps) | stage error (ps) | stage error |\n";
    text += "|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& timing : timings) {
        const TimedPath& path = netlist.paths[timing.path];
        const StageError stage = worst_stage(timing);
        const Stage& worst = path.stages[stage.stage];
        text += fmt::format("| {} | {} | {:.3f} | {:.1f} | {:.1f} | {:+.2f}% | {} ({} {} to {}) | {:.1f} | {:.1f} | {:+.1f} | {:+.1f}% |\n",
                            path.name, timing.input_edge, timing.slew * 1e9,
                            (timing.sta.back() - timing.sta.front()) * 1e12,
                            (timing.spice.back() - timing.spice.front()) * 1e12, path_error_pct(timing),
                            worst.instance, worst.cell, worst.from_pin, worst.to_pin, stage.sta * 1e12,
                            stage.spice * 1e12, stage.error() * 1e12, stage.error() / stage.spice * 100);
    }
    return text;
}

}  // namespace uxtri

namespace uxtri {

std::string expand_enable_iopaths(std::string_view sdf, const PathNetlist& netlist, const std::string& source) {
    std::string text(sdf);
    for (const auto& instance : netlist.module.instances) {
        const Family& family = netlist.families.at(instance.cell);
        const std::string marker = "(INSTANCE " + instance.name + ")";
        const auto cell = text.find(marker);
        if (cell == std::string::npos) throw Error(fmt::format("{}: no instance {}", source, instance.name));
        const auto next_cell = text.find("(CELL", cell);
        const std::string head = fmt::format("(IOPATH {} {} ", family.enable_pin, family.output_pin);
        const auto at = text.find(head, cell);
        if (at == std::string::npos || (next_cell != std::string::npos && at > next_cell))
            throw Error(fmt::format("{}: {} has no IOPATH {} {}", source, instance.name, family.enable_pin,
                                    family.output_pin));

        std::vector<std::string> groups;
        auto position = at + head.size();
        while (true) {
            while (position < text.size() && text[position] == ' ') ++position;
            if (position >= text.size() || text[position] != '(') break;
            const auto end = text.find(')', position);
            groups.push_back(text.substr(position, end - position + 1));
            position = end + 1;
        }
        // a tied enable pin comes with one value, which OpenSTA applies to every edge
        if (groups.size() == 1 || groups.size() == 6) continue;
        if (groups.size() != 2)
            throw Error(fmt::format("{}: IOPATH {} {} of {} holds {} values", source, family.enable_pin,
                                    family.output_pin, instance.name, groups.size()));
        const std::string& rise = groups[0];
        const std::string& fall = groups[1];
        const std::string six = fmt::format("{} {} {} {} {} {}", rise, fall, rise, rise, fall, fall);
        text.replace(at + head.size(), position - at - head.size(), six);
    }
    return text;
}

}  // namespace uxtri
