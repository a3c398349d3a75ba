#include "recheck/recheck.hpp"

#include <algorithm>
#include <atomic>
#include <charconv>
#include <cmath>
#include <functional>
#include <iostream>
#include <map>
#include <mutex>
#include <regex>
#include <sstream>
#include <thread>

#include <fmt/format.h>

#include "error.hpp"
#include "kit/kit_config.hpp"
#include "liberty/lookup.hpp"
#include "liberty/reader.hpp"
#include "characterise/characterise.hpp"
#include "characterise/pin_charge.hpp"
#include "recheck/held_start.hpp"
#include "spice/checks.hpp"
#include "util/text.hpp"

namespace uxtri {

namespace {

constexpr double arc_pct = 5;
constexpr double arc_s = 2e-12;
constexpr double energy_factor = 1.35;

std::vector<std::string> split(const std::string& text, char by) {
    std::vector<std::string> parts;
    std::stringstream in(text);
    for (std::string part; std::getline(in, part, by);) parts.push_back(part);
    return parts;
}

double number(const std::string& text, const std::string& what, const std::string& item) {
    double value = 0;
    const char* first = text.data();
    const char* last = first + text.size();
    const auto [end, error] = std::from_chars(first, last, value);
    if (text.empty() || error != std::errc() || end != last || !std::isfinite(value))
        throw Error(fmt::format("arcs item {}: {} '{}' is not a number", item, what, text));
    return value;
}

std::string text_field(const nlohmann::json& item, const char* key) {
    if (!item.is_object() || !item.contains(key) || !item.at(key).is_string())
        throw Error(fmt::format("an arcs item without a {}", key));
    return item.at(key).get<std::string>();
}

// The slowest side state, so the largest entry.
double slowest(const nlohmann::json& figures, const std::string& name) {
    if (figures.is_number()) return figures.get<double>();
    if (!figures.is_array() || figures.empty())
        throw Error(fmt::format("arcs item {}: ngspice_ps is not a list of figures", name));
    double worst = 0;
    for (std::size_t i = 0; i < figures.size(); ++i) {
        if (!figures[i].is_number() || !std::isfinite(figures[i].get<double>()))
            throw Error(fmt::format("arcs item {}: ngspice_ps entry {} is not a number", name, i));
        worst = i == 0 ? figures[i].get<double>() : std::max(worst, figures[i].get<double>());
    }
    return worst;
}

const TimingArc& timing_arc(const Pin& z, const RecheckItem& item) {
    const std::string type = item.arc == "data" ? "combinational" : "three_state_enable";
    for (const auto& arc : z.timing)
        if (arc.timing_type == type && arc.related_pin == item.from_pin) return arc;
    throw Error(fmt::format("{}: no {} arc from {} to {}", item.cell, type, item.from_pin, z.name));
}

// The data pin's energy, written without a when.
const EnergyArc& energy_arc(const Pin& z, const RecheckItem& item) {
    const EnergyArc* found = nullptr;
    for (const auto& arc : z.internal_power)
        if (arc.related_pin == item.from_pin && arc.when.empty()) {
            if (found) throw Error(fmt::format("{}: two internal_power groups from {} without a when", item.cell,
                                               item.from_pin));
            found = &arc;
        }
    if (!found) throw Error(fmt::format("{}: no internal_power from {} without a when", item.cell, item.from_pin));
    return *found;
}

const Cell& cell_named(const Library& library, const std::string& name) {
    for (const auto& cell : library.cells)
        if (cell.name == name) return cell;
    throw Error(fmt::format("{} is not in library {}", name, library.name));
}

}  // namespace

RecheckItem parse_recheck_item(const nlohmann::json& item) {
    RecheckItem r;
    r.name = text_field(item, "name");
    const std::string text = text_field(item, "text");
    const auto parts = split(r.name, '/');
    if (parts.size() < 4) throw Error(fmt::format("arcs item {}: name not understood", r.name));
    r.cell = parts[0];
    r.corner = parts[1];
    r.kind = parts[2];

    if (r.kind == "capacitance") {
        static const std::regex written(R"(^(capacitance|rise_capacitance|fall_capacitance) is ([0-9.eE+-]+) fF)");
        static const std::regex charge(R"(charge over swing in ngspice is ([0-9.eE+-]+) to ([0-9.eE+-]+) fF)");
        std::smatch m;
        r.from_pin = parts[3];
        r.arc = "pin";
        r.edge = "both";
        if (!std::regex_search(text, m, written))
            throw Error(fmt::format("arcs item {}: written capacitance not found in '{}'", r.name, text));
        r.table = number(m[2], "written capacitance", r.name) * 1e-15;
        if (!std::regex_search(text, m, charge))
            throw Error(fmt::format("arcs item {}: charge over swing not found in '{}'", r.name, text));
        r.ngspice = number(m[2], "charge over swing", r.name) * 1e-15;
        return r;
    }

    static const std::regex point(
        R"(at slew ([0-9.eE+-]+) ps(?: \((a straight ramp|the library's driver waveform)\))?, load ([0-9.eE+-]+) fF)");
    std::smatch m;
    if (!std::regex_search(text, m, point))
        throw Error(fmt::format("arcs item {}: no slew and load in '{}'", r.name, text));
    r.slew = number(m[1], "slew", r.name) * 1e-12;
    r.stimulus = m[2];
    r.load = number(m[3], "load", r.name) * 1e-15;

    if (r.kind == "energy") {
        static const std::regex sum(R"(rise_power plus fall_power from ([A-Za-z_0-9]+), when [01], is ([0-9.eE+-]+) fJ)");
        static const std::regex supplies(R"(the supplies give ([0-9.eE+-]+) fJ beyond leakage and the load's CV2)");
        if (!std::regex_search(text, m, sum))
            throw Error(fmt::format("arcs item {}: energy sum not found in '{}'", r.name, text));
        r.arc = "data";
        r.edge = "both";
        r.from_pin = m[1];
        r.table = number(m[2], "energy sum", r.name) * 1e-15;
        if (!std::regex_search(text, m, supplies))
            throw Error(fmt::format("arcs item {}: supply energy not found in '{}'", r.name, text));
        r.ngspice = number(m[1], "supply energy", r.name) * 1e-15;
        return r;
    }
    if (r.kind != "delay" && r.kind != "slew")
        throw Error(fmt::format("arcs item {}: kind {} is not rechecked", r.name, r.kind));
    if (parts.size() < 5) throw Error(fmt::format("arcs item {}: name not understood", r.name));

    const std::string& arc = parts[3];
    const auto dash = arc.find('-');
    if (dash == std::string::npos || dash == 0)
        throw Error(fmt::format("arcs item {}: arc {} names no pin", r.name, arc));
    r.from_pin = arc.substr(0, dash);
    r.arc = arc.find('~') == std::string::npos ? "data" : "enable";
    r.edge = parts[4];
    if (r.edge != "rise" && r.edge != "fall") throw Error(fmt::format("arcs item {}: edge {} unknown", r.name, r.edge));

    if (!item.contains("ngspice_ps")) throw Error(fmt::format("arcs item {}: no ngspice_ps", r.name));
    r.ngspice = slowest(item.at("ngspice_ps"), r.name) * 1e-12;
    if (item.contains("table_ps")) {
        if (!item.at("table_ps").is_number()) throw Error(fmt::format("arcs item {}: table_ps is not a number", r.name));
        r.table = item.at("table_ps").get<double>() * 1e-12;
    }
    return r;
}

std::vector<RecheckItem> select_recheck_items(const nlohmann::json& report, const std::vector<PendingRow>& rows,
                                              const std::string& kit) {
    if (!report.contains("checks") || !report.at("checks").contains("arcs") ||
        !report.at("checks").at("arcs").contains("items") || !report.at("checks").at("arcs").at("items").is_array())
        throw Error("signoff's report has no arcs check");
    const std::string prefix = kit + ":arcs:";
    std::vector<const PendingRow*> tool_rows;
    for (const auto& row : rows)
        if (row.is_tool() && row.key.rfind(prefix, 0) == 0) tool_rows.push_back(&row);

    std::vector<RecheckItem> picked;
    std::vector<bool> row_used(tool_rows.size(), false);
    for (const auto& item : report.at("checks").at("arcs").at("items")) {
        if (!item.is_object() || !item.contains("name") || !item.at("name").is_string()) continue;
        const std::string name = item.at("name").get<std::string>();
        std::vector<const PendingRow*> holding;
        for (std::size_t r = 0; r < tool_rows.size(); ++r)
            if (key_matches(tool_rows[r]->key, prefix + name)) {
                row_used[r] = true;
                holding.push_back(tool_rows[r]);
            }
        if (holding.empty()) continue;
        try {
            RecheckItem picked_item = parse_recheck_item(item);
            const PendingRow* held_row = nullptr;
            const PendingRow* plain_row = nullptr;
            for (const PendingRow* row : holding) {
                if (row->reason.rfind(held_start_reason, 0) == 0)
                    held_row = row;
                else
                    plain_row = row;
            }
            if (held_row && plain_row)
                throw Error(fmt::format("arcs item {}: pending line {} asks for a held start and line {} does not",
                                        name, held_row->line, plain_row->line));
            if (held_row && (picked_item.kind == "energy" || picked_item.kind == "capacitance" ||
                             picked_item.arc != "enable"))
                throw Error(fmt::format("arcs item {}: pending line {} asks for a held start, which only an enable "
                                        "arc has", name, held_row->line));
            picked_item.held_start = held_row != nullptr;
            picked.push_back(picked_item);
        } catch (const Error& e) {
            RecheckItem failed;
            failed.name = name;
            failed.problem = e.what();
            picked.push_back(failed);
        }
    }

    // A row that no item answers leaves its check unrun.
    for (std::size_t r = 0; r < tool_rows.size(); ++r)
        if (!row_used[r]) {
            RecheckItem failed;
            failed.name = tool_rows[r]->key;
            failed.problem = fmt::format("pending line {} names no arcs item of signoff's report", tool_rows[r]->line);
            picked.push_back(failed);
        }
    return picked;
}

// A table taken with the driver waveform is judged only on signoff's figure of the same edge.
// signoff's energy items name no edge, though its rig builds theirs as it builds the others.
void check_stimulus(const RecheckItem& item, const Library& library) {
    if (item.kind == "energy") return;
    if (!library.driver_waveforms.empty() && item.stimulus != "the library's driver waveform")
        throw Error(fmt::format("arcs item {}: signoff drove it with {}, not the library's driver waveform", item.name,
                                item.stimulus.empty() ? "an edge it does not name" : item.stimulus));
}

RecheckJudgement judge_recheck_item(const RecheckItem& item, const Library& library) {
    if (!item.problem.empty()) throw Error(item.problem);
    if (item.kind != "capacitance") check_stimulus(item, library);
    const Cell& cell = cell_named(library, item.cell);
    const Pin& z = output_pin(cell);
    if (!(z.capacitance > 0)) throw Error(fmt::format("{}: pin {} has no capacitance", cell.name, z.name));

    RecheckJudgement out;
    out.lookup_load = item.load + z.capacitance;
    if (item.kind == "energy") {
        const double vdd = library.nom_voltage;
        if (!(vdd > 0)) throw Error(fmt::format("library {} has no nom_voltage", library.name));
        const EnergyArc& arc = energy_arc(z, item);
        // signoff took load x VDD^2 off; OpenSTA books the switching of load plus Z.
        out.figure = item.ngspice - z.capacitance * vdd * vdd;
        out.table = lookup(arc.rise_power, item.slew, out.lookup_load, z.capacitance) +
                    lookup(arc.fall_power, item.slew, out.lookup_load, z.capacitance);
        out.pass = within_factor(out.table, out.figure, energy_factor);
    } else if (item.kind == "delay" || item.kind == "slew") {
        const Table& table = timing_table(timing_arc(z, item), item.kind, item.edge);
        out.figure = item.ngspice;
        out.table = lookup(table, item.slew, out.lookup_load, z.capacitance);
        out.pass = within(out.table, out.figure, arc_pct, arc_s);
    } else {
        throw Error(fmt::format("arcs item {}: kind {} is not rechecked", item.name, item.kind));
    }
    out.error_pct = 100 * (out.table - out.figure) / std::abs(out.figure);
    return out;
}

RecheckJudgement judge_held_start(const RecheckItem& item, double figure, const Library& library) {
    if (!item.problem.empty()) throw Error(item.problem);
    if (item.arc != "enable" || (item.kind != "delay" && item.kind != "slew"))
        throw Error(fmt::format("arcs item {}: a held start is only simulated for enable delay and slew", item.name));
    if (!std::isfinite(figure)) throw Error(fmt::format("arcs item {}: the held-start figure is not a number", item.name));
    RecheckItem ours = item;
    ours.ngspice = figure;
    return judge_recheck_item(ours, library);
}

const CheckFigure& slower_side(const CheckFigure& state0, const CheckFigure& state1) {
    return state1.reference > state0.reference ? state1 : state0;
}

namespace {

// The buffer check of one pin with its written rise and fall capacitance, both edges in both
// side states. Returns a line for the report and whether both edges hold.
std::pair<std::string, bool> check_capacitance_item(const RecheckOptions& options, const KitConfig& config,
                                                    const RecheckItem& item, const Library& library,
                                                    const std::filesystem::path& folder) {
    const Cell& cell = cell_named(library, item.cell);
    const CellSpec spec = config.cell(item.cell, item.corner);
    const Family& family = family_named(spec.family);
    const char which = item.from_pin == family.data_pin ? 'a' : item.from_pin == family.enable_pin ? 'e' : '?';
    if (which == '?') throw Error(fmt::format("{}: {} is neither its data nor its enable pin", item.cell, item.from_pin));
    const auto pin_of = [&](const std::string& name) -> const Pin& {
        for (const auto& pin : cell.pins)
            if (pin.name == name) return pin;
        throw Error(fmt::format("{}: no pin {} in library {}", item.cell, name, library.name));
    };
    const Pin& pin = pin_of(item.from_pin);
    const double fanout = pin_of(family.data_pin).capacitance;

    const SessionRun prepared = prepare_session(config, item.corner, {spec}, ArcSet::all);
    std::vector<PinCheckCase> cases;
    for (const bool rising : {true, false})
        for (const int state : {0, 1})
            cases.push_back({0, fanout, which, rising, state,
                             {{rising ? "rise_capacitance" : "fall_capacitance",
                               rising ? pin.rise_capacitance : pin.fall_capacitance, true}}});
    const auto figures = run_pin_check(options.root, folder, prepared.setup, config.spiceinit, cases);

    // two figures a case, the far slew threshold first
    std::string line;
    bool holds = true;
    for (const int edge : {0, 1}) {
        const CheckFigure& judged = slower_side(figures.at(4 * edge), figures.at(4 * edge + 2));
        holds = holds && judged.passed;
        line += fmt::format("{}{} {:.3f} fF: {:.2f} ps against the pin's {:.2f} ps ({:+.2f}%)", edge ? "; " : "",
                            edge ? "fall" : "rise", (edge ? pin.fall_capacitance : pin.rise_capacitance) * 1e15,
                            judged.value, judged.reference, 100 * (judged.value / judged.reference - 1));
    }
    return {line, holds};
}

}  // namespace

int recheck(const RecheckOptions& options) {
    const KitConfig config = load_kit_config(options.root, options.kit);
    const auto report_path = options.report.empty()
                                 ? options.build / "signoff" / options.kit / "report.json"
                                 : options.report;
    const auto rows = parse_pending(read_text(options.pending), options.pending.string());
    nlohmann::json report;
    try {
        report = nlohmann::json::parse(read_text(report_path));
    } catch (const nlohmann::json::exception& e) {
        throw Error(fmt::format("{}: {}", report_path.string(), e.what()));
    }
    const auto items = select_recheck_items(report, rows, options.kit);
    if (items.empty()) {
        std::cout << "recheck: no arcs item of " << options.kit << " stands under a 'tool:' row\n";
        return 0;
    }

    // written libraries, one per corner
    const auto lib_dir = options.lib_dir.empty() ? options.root / "liberty" / options.kit : options.lib_dir;
    std::map<std::string, std::optional<Library>> libraries;
    std::map<std::string, std::string> library_errors;
    for (const auto& item : items) {
        if (!item.problem.empty() || libraries.count(item.corner)) continue;
        const auto path = lib_dir / fmt::format("{}__{}.lib", options.kit, item.corner);
        try {
            libraries[item.corner] = read_liberty(path);
        } catch (const Error& e) {
            libraries[item.corner] = std::nullopt;
            library_errors[item.corner] = e.what();
        }
    }

    std::vector<std::function<void()>> jobs;
    std::mutex lock;

    // held-start edges, numbered per cell and corner
    std::map<std::size_t, HeldStartFigures> held;
    std::map<std::size_t, std::string> held_errors;
    std::map<std::pair<std::string, std::string>, int> held_count;
    for (std::size_t i = 0; i < items.size(); ++i) {
        const RecheckItem& item = items[i];
        if (!item.problem.empty() || !item.held_start) continue;
        const int n = held_count[{item.corner, item.cell}]++;
        const auto folder =
            options.build / "recheck" / config.kit / item.corner / item.cell / fmt::format("held_start_{}", n);
        jobs.push_back([&, i, folder] {
            const RecheckItem& job = items[i];
            try {
                const auto& library = libraries.at(job.corner);
                if (!library) throw Error(library_errors.at(job.corner));
                const HeldStartFigures figures = run_held_start(options.root, folder, config, job.corner, job.cell,
                                                                {job.slew, job.load, job.edge == "rise"},
                                                                library_waveforms(*library));
                std::lock_guard<std::mutex> guard(lock);
                held[i] = figures;
            } catch (const std::exception& e) {
                std::lock_guard<std::mutex> guard(lock);
                held_errors[i] = e.what();
            }
        });
    }

    // capacitance items, each pin's own buffer check
    std::map<std::size_t, std::pair<std::string, bool>> capacitance;
    std::map<std::size_t, std::string> capacitance_errors;
    for (std::size_t i = 0; i < items.size(); ++i) {
        const RecheckItem& item = items[i];
        if (!item.problem.empty() || item.kind != "capacitance" || !libraries.at(item.corner)) continue;
        const auto folder = options.build / "recheck" / config.kit / item.corner / item.cell /
                            fmt::format("capacitance_{}", item.from_pin);
        jobs.push_back([&, i, folder] {
            const RecheckItem& job = items[i];
            try {
                auto judged = check_capacitance_item(options, config, job, *libraries.at(job.corner), folder);
                std::lock_guard<std::mutex> guard(lock);
                capacitance[i] = judged;
            } catch (const std::exception& e) {
                std::lock_guard<std::mutex> guard(lock);
                capacitance_errors[i] = e.what();
            }
        });
    }

    std::atomic<std::size_t> next{0};
    auto worker = [&] {
        for (std::size_t i; (i = next++) < jobs.size();) jobs[i]();
    };
    std::vector<std::thread> pool;
    for (int j = 0; j < std::max(1, std::min<int>(options.jobs, jobs.size())); ++j) pool.emplace_back(worker);
    for (auto& t : pool) t.join();

    // one line per item
    std::size_t failed = 0;
    std::cout << fmt::format("{:<68} {:>12} {:>12} {:>9} {:>8}  {}\n", "item", "signoff", "table", "at load",
                             "error", "verdict");
    for (std::size_t i = 0; i < items.size(); ++i) {
        const RecheckItem& item = items[i];
        const bool energy = item.kind == "energy";
        const double scale = energy ? 1e15 : 1e12;
        const char* unit = energy ? "fJ" : "ps";

        RecheckJudgement judged;
        std::string problem = item.problem;
        if (problem.empty() && !libraries.at(item.corner)) problem = library_errors.at(item.corner);

        // The buffer check stands in, and signoff's charge over swing is only shown.
        if (problem.empty() && item.kind == "capacitance") {
            if (!capacitance.count(i)) {
                std::cout << fmt::format("{:<68} FAIL: buffer check: {}\n", item.name, capacitance_errors[i]);
                ++failed;
                continue;
            }
            const auto& [line, holds] = capacitance.at(i);
            std::cout << fmt::format("{:<68} {:<7} kit buffer to the far slew threshold, {}; signoff's charge over "
                                     "swing {:.3f} fF (reported only)\n",
                                     item.name, holds ? "pass" : "FAIL", line, item.ngspice * 1e15);
            if (!holds) ++failed;
            continue;
        }
        if (problem.empty() && item.held_start && !held.count(i)) problem = "held start: " + held_errors[i];
        if (problem.empty()) {
            try {
                if (item.held_start) {
                    const HeldStartFigures& figures = held.at(i);
                    judged = judge_held_start(item, item.kind == "delay" ? figures.delay : figures.slew,
                                              *libraries.at(item.corner));
                } else {
                    judged = judge_recheck_item(item, *libraries.at(item.corner));
                }
            } catch (const std::exception& e) {
                problem = e.what();
            }
        }
        if (!problem.empty()) {
            std::cout << fmt::format("{:<68} FAIL: {}\n", item.name, problem);
            ++failed;
            continue;
        }

        // The held start's own figure is judged, and signoff's figure is only shown.
        if (item.held_start) {
            std::cout << fmt::format("{:<68} {:>12} {:>9.2f} {} {:>6.2f} fF {:>+7.2f}%  {:<7} {:.2f} {} from the "
                                     "held start; signoff {:.2f} {} (reported only)\n",
                                     item.name, "held start", judged.table * scale, unit, judged.lookup_load * 1e15,
                                     judged.error_pct, judged.pass ? "pass" : "FAIL", judged.figure * scale, unit,
                                     item.ngspice * scale, unit);
            if (!judged.pass) ++failed;
            continue;
        }

        std::cout << fmt::format("{:<68} {:>9.2f} {} {:>9.2f} {} {:>6.2f} fF {:>+7.2f}%  {}\n", item.name,
                                 judged.figure * scale, unit, judged.table * scale, unit, judged.lookup_load * 1e15,
                                 judged.error_pct, judged.pass ? "pass" : "FAIL");
        if (!judged.pass) ++failed;
    }
    std::cout << fmt::format("recheck: {} of {} items within bounds\n", items.size() - failed, items.size());
    return failed == 0 ? 0 : 1;
}

}  // namespace uxtri
