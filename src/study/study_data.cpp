#include "study/study_data.hpp"

#include <fstream>
#include <tuple>
#include <utility>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "error.hpp"
#include "liberty/writer.hpp"
#include "util/text.hpp"

namespace uxtri {

namespace {

using nlohmann::json;

json curve_json(const SweepCurve& curve) { return {{"gate", curve.gate}, {"current", curve.current}}; }

json charges_json(const std::vector<StackCharges>& runs) {
    json out = json::array();
    for (const auto& q : runs)
        out.push_back({{"ramp", q.ramp}, {"gate_on", q.gate_on}, {"drain_on", q.drain_on}, {"gate_off", q.gate_off},
                       {"drain_off", q.drain_off}, {"drain_both_off", q.drain_both_off}});
    return out;
}

// Field access that names the file and the field on any fault
class Reader {
public:
    explicit Reader(std::string source) : source_(std::move(source)) {}

    const json& field(const json& object, const char* name, const std::string& where) const {
        if (!object.is_object() || !object.contains(name))
            throw Error(fmt::format("{}: {} has no field '{}'", source_, where, name));
        return object.at(name);
    }

    std::string text(const json& object, const char* name, const std::string& where) const {
        const json& value = field(object, name, where);
        if (!value.is_string()) throw Error(fmt::format("{}: {}.{} is not text", source_, where, name));
        return value.get<std::string>();
    }

    double number(const json& object, const char* name, const std::string& where) const {
        const json& value = field(object, name, where);
        if (!value.is_number()) throw Error(fmt::format("{}: {}.{} is not a number", source_, where, name));
        return value.get<double>();
    }

    std::vector<double> numbers(const json& object, const char* name, const std::string& where) const {
        const json& value = field(object, name, where);
        if (!value.is_array()) throw Error(fmt::format("{}: {}.{} is not a list", source_, where, name));
        std::vector<double> out;
        for (const auto& item : value) {
            if (!item.is_number()) throw Error(fmt::format("{}: {}.{} holds a value that is not a number", source_,
                                                           where, name));
            out.push_back(item.get<double>());
        }
        return out;
    }

    const json& list(const json& object, const char* name, const std::string& where) const {
        const json& value = field(object, name, where);
        if (!value.is_array()) throw Error(fmt::format("{}: {}.{} is not a list", source_, where, name));
        return value;
    }

    SweepCurve curve(const json& object, const char* name, const std::string& where) const {
        const std::string inner = where + "." + name;
        const json& value = field(object, name, where);
        SweepCurve out{numbers(value, "gate", inner), numbers(value, "current", inner)};
        if (out.gate.size() != out.current.size())
            throw Error(fmt::format("{}: {} has {} gate voltages and {} currents", source_, inner, out.gate.size(),
                                    out.current.size()));
        return out;
    }

    // arc and output edge of a grid or study point, which must be data or enable and rise or fall
    std::pair<std::string, bool> arc_edge(const json& object, const std::string& where, const std::string& what) const {
        const std::string arc = text(object, "arc", where + " " + what);
        const std::string edge = text(object, "edge", where + " " + what);
        if (edge != "rise" && edge != "fall")
            throw Error(fmt::format("{}: {} has a {} of edge '{}'", source_, where, what, edge));
        if (arc != "data" && arc != "enable")
            throw Error(fmt::format("{}: {} has a {} of arc '{}'", source_, where, what, arc));
        return {arc, edge == "rise"};
    }

    std::vector<StackCharges> charges(const json& object, const char* name, const std::string& where) const {
        const std::string inner = where + "." + name;
        std::vector<StackCharges> out;
        for (const auto& run : list(object, name, where))
            out.push_back({number(run, "ramp", inner), number(run, "gate_on", inner), number(run, "drain_on", inner),
                           number(run, "gate_off", inner), number(run, "drain_off", inner),
                           number(run, "drain_both_off", inner)});
        return out;
    }

private:
    std::string source_;
};

}  // namespace

std::string study_data_json(const StudyData& data) {
    json cells = json::array();
    for (const auto& cell : data.cells) {
        json stacks = json::array();
        for (const auto& s : cell.stacks)
            stacks.push_back({{"side", s.side}, {"rail", s.rail}, {"data_gate", s.data_gate},
                              {"enable_gate", s.enable_gate}, {"data_devices", s.data_devices},
                              {"enable_devices", s.enable_devices}, {"data", curve_json(s.data)},
                              {"enable", curve_json(s.enable)}, {"data_charges", charges_json(s.data_charges)},
                              {"enable_charges", charges_json(s.enable_charges)}});
        json grid = json::array();
        for (const auto& g : cell.grid)
            grid.push_back({{"arc", g.arc}, {"edge", g.rise ? "rise" : "fall"}, {"slew_index", g.slew_index},
                            {"load_index", g.load_index}, {"slew", g.slew}, {"load", g.load}, {"delay", g.delay},
                            {"transition", g.transition}});
        json points = json::array();
        for (const auto& p : cell.points)
            points.push_back({{"arc", p.arc}, {"edge", p.rise ? "rise" : "fall"}, {"index", p.index},
                              {"slew", p.slew}, {"load", p.load}, {"delay", p.delay},
                              {"table_slew", p.table_slew}, {"transition", p.transition}});
        cells.push_back({{"name", cell.name}, {"family", cell.family}, {"z_capacitance", cell.z_capacitance},
                         {"z_capacitance_states", cell.z_capacitance_states}, {"stacks", stacks}, {"grid", grid},
                         {"points", points}});
    }
    const json root = {{"kit", data.kit},       {"corner", data.corner},
                       {"session", data.session}, {"vdd", data.vdd},
                       {"seed", data.seed},     {"study_transients", data.study_transients},
                       {"cells", cells},        {"refused", data.refused},
                       {"driver_waveform", data.driver_waveform}};
    return root.dump(1) + "\n";
}

void write_study_data(const std::filesystem::path& path, const StudyData& data) {
    write_file_atomic(path, study_data_json(data));
}

StudyData parse_study_data(const std::string& text, const std::string& source) {
    json root;
    try {
        root = json::parse(text);
    } catch (const json::exception& e) {
        throw Error(fmt::format("{}: not JSON ({})", source, e.what()));
    }
    const Reader r(source);
    StudyData data;
    data.kit = r.text(root, "kit", "study");
    data.corner = r.text(root, "corner", "study");
    data.session = r.text(root, "session", "study");
    data.vdd = r.number(root, "vdd", "study");
    const json& seed = r.field(root, "seed", "study");
    if (!seed.is_number_unsigned()) throw Error(fmt::format("{}: study.seed is not a count", source));
    data.seed = seed.get<std::uint64_t>();
    data.study_transients = static_cast<int>(r.number(root, "study_transients", "study"));
    data.driver_waveform = r.text(root, "driver_waveform", "study");
    for (const auto& refused : r.list(root, "refused", "study")) {
        if (!refused.is_string()) throw Error(fmt::format("{}: study.refused holds a value that is not text", source));
        data.refused.push_back(refused.get<std::string>());
    }
    for (const auto& c : r.list(root, "cells", "study")) {
        CellStudy cell;
        cell.name = r.text(c, "name", "cell");
        const std::string where = "cell " + cell.name;
        cell.family = r.text(c, "family", where);
        cell.z_capacitance = r.number(c, "z_capacitance", where);
        for (const auto& s : r.list(c, "stacks", where)) {
            StackSweeps stack;
            stack.side = r.text(s, "side", where + " stack");
            const std::string at = where + " " + stack.side;
            stack.rail = r.text(s, "rail", at);
            stack.data_gate = r.text(s, "data_gate", at);
            stack.enable_gate = r.text(s, "enable_gate", at);
            stack.data_devices = r.text(s, "data_devices", at);
            stack.enable_devices = r.text(s, "enable_devices", at);
            stack.data = r.curve(s, "data", at);
            stack.enable = r.curve(s, "enable", at);
            stack.data_charges = r.charges(s, "data_charges", at);
            stack.enable_charges = r.charges(s, "enable_charges", at);
            cell.stacks.push_back(std::move(stack));
        }
        cell.z_capacitance_states = r.numbers(c, "z_capacitance_states", where);
        for (const auto& g : r.list(c, "grid", where)) {
            GridMeasure point;
            std::tie(point.arc, point.rise) = r.arc_edge(g, where, "grid point");
            point.slew_index = static_cast<int>(r.number(g, "slew_index", where));
            point.load_index = static_cast<int>(r.number(g, "load_index", where));
            point.slew = r.number(g, "slew", where);
            point.load = r.number(g, "load", where);
            point.delay = r.number(g, "delay", where);
            point.transition = r.number(g, "transition", where);
            cell.grid.push_back(point);
        }
        for (const auto& p : r.list(c, "points", where)) {
            StudyMeasure point;
            std::tie(point.arc, point.rise) = r.arc_edge(p, where, "point");
            point.index = static_cast<int>(r.number(p, "index", where));
            point.slew = r.number(p, "slew", where);
            point.load = r.number(p, "load", where);
            point.delay = r.number(p, "delay", where);
            point.table_slew = r.number(p, "table_slew", where);
            point.transition = r.number(p, "transition", where);
            cell.points.push_back(point);
        }
        data.cells.push_back(std::move(cell));
    }
    return data;
}

StudyData read_study_data(const std::filesystem::path& path) {
    if (!std::filesystem::exists(path))
        throw Error(fmt::format("{} is missing; uxtri characterise writes it", path.string()));
    return parse_study_data(read_text(path), path.string());
}

}  // namespace uxtri
