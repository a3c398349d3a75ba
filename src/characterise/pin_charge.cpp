#include "characterise/pin_charge.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "deck/steps.hpp"
#include "error.hpp"
#include "spice/checks.hpp"
#include "spice/run.hpp"
#include "spice/waveform.hpp"
#include "study/study_data.hpp"
#include "util/text.hpp"

namespace uxtri {

namespace {

// check timing
constexpr double check_start = 0.1e-9;
constexpr double check_window = 1.5e-9;
constexpr double check_step = 1e-12;

std::string pin_name(const Family& family, char pin) { return pin == 'a' ? family.data_pin : family.enable_pin; }

std::string measure_name(int k, std::size_t load, const char* what) { return fmt::format("pc_k{}_n{}_{}", k, load, what); }

}  // namespace

std::string charge_key(int cell, char pin, int state, const std::string& kind, bool rising, int pass) {
    return table_key(cell, "tcap", fmt::format("{}{}", pin, state), kind + edge_name(rising), pass, 0);
}

std::map<int, std::string> integrate_charges(const std::filesystem::path& folder,
                                             const std::vector<ChargeEdge>& edges, double vdd,
                                             const std::vector<std::string>& names, Results& results) {
    std::map<int, std::string> failed;
    std::map<std::string, Waveforms> files;
    for (const ChargeEdge& edge : edges) {
        if (failed.count(edge.cell)) continue;
        const std::string what = fmt::format("{}: pin {} {} in side state {}, pass {} ({})", names.at(edge.cell),
                                             edge.pin == 'a' ? "data" : "enable", edge_name(edge.rising), edge.state,
                                             edge.pass, edge.file);
        try {
            auto found = files.find(edge.file);
            if (found == files.end()) found = files.emplace(edge.file, read_waveforms(folder / edge.file)).first;
            const Waveforms& waves = found->second;
            const auto& time = waves.at("time");
            const auto& voltage = waves.at(edge.voltage);
            const auto& current = waves.at(edge.current);
            const double far = charge_to_threshold(time, voltage, current, {edge.from, edge.to, edge.start_level, edge.far},
                                                   vdd, what);
            const double mid = charge_to_threshold(time, voltage, current, {edge.from, edge.to, edge.start_level, edge.mid},
                                                   vdd, what);
            // signed as charge_to_threshold signs it: a rising pin draws current out of the source
            const double full = (edge.rising ? -1 : 1) * charge_over(time, current, edge.from, edge.to, what);
            for (const auto& [kind, charge] : {std::pair{"far", far}, std::pair{"mid", mid}, std::pair{"full", full}}) {
                if (!(charge > 0))
                    throw Error(fmt::format("{}: the {} charge is {:.4g} fC, not positive", what, kind, charge * 1e15));
                results.values[charge_key(edge.cell, edge.pin, edge.state, kind, edge.rising, edge.pass)] = charge;
            }
        } catch (const Error& e) {
            const std::string message = e.what();
            failed[edge.cell] = message.find(what) == std::string::npos ? what + ": " + message : message;
        }
    }
    return failed;
}

SideValue larger_side(double state0, double state1) {
    return state1 > state0 ? SideValue{1, state1} : SideValue{0, state0};
}

std::vector<PinCheckCase> pin_check_cases(int cell, const CellOutcome& outcome) {
    std::vector<PinCheckCase> cases;
    if (outcome.pin_timing.empty()) return cases;
    const PinTiming& data = outcome.pin_timing.front();
    for (const PinTiming& timing : outcome.pin_timing) {
        const std::string edge = edge_name(timing.rising);
        cases.push_back({cell, data.full_swing, timing.pin, timing.rising, timing.state,
                         {{edge + "_capacitance", timing.written, true},
                          {"capacitance (full swing)", timing.full_swing, false},
                          {"charge to the input threshold", timing.mid, false}}});
    }
    return cases;
}

std::string pin_check_deck(const std::filesystem::path& root, const SessionSetup& setup,
                           const std::vector<PinCheckCase>& cases) {
    if (cases.empty()) throw Error("a timing capacitance check without cases");
    const double vdd = setup.corner.vdd;
    const deck::Levels lv = deck::levels_of(setup.header, vdd);
    const double first_slew = setup.cells.front().spec.slews.front();
    const auto number = [](double value) { return deck::number(value); };
    const auto buffer = [&](const std::string& input, const std::string& output) {
        return buffer_ports(setup.buffer_subckt.ports, setup.buffer, setup.pins, input, output, "vp", "vg");
    };

    std::string text, measures;
    for (std::size_t k = 0; k < cases.size(); ++k) {
        const PinCheckCase& pc = cases[k];
        const SessionCell& sc = setup.cells.at(pc.cell);
        const Family& family = sc.family;
        if (pc.loads.empty()) throw Error(fmt::format("{}: a check case without capacitors", sc.spec.name));
        if (!(pc.fanout > 0) || !std::isfinite(pc.fanout))
            throw Error(fmt::format("{}: the fanout on Z is {} F", sc.spec.name, pc.fanout));
        const std::string p = fmt::format("k{}", k);
        const double ramp = ramp_full_time(setup.header, first_slew, pc.rising);
        const double from = pc.rising ? 0 : vdd, to = pc.rising ? vdd : 0;

        // the other pin at its side level
        double side = 0;
        if (pc.pin == 'a')
            side = (family.enable_active_high ? pc.state : 1 - pc.state) * vdd;
        else
            side = pc.state * vdd;

        text += fmt::format("* {} {} {}, side state {}\n", sc.spec.name, pin_name(family, pc.pin), edge_name(pc.rising),
                            pc.state);
        text += fmt::format("v{0}in {0}_in 0 pwl(0 {1} {2} {1} {3} {4})\n", p, number(from), number(check_start),
                            number(check_start + ramp), number(to));
        text += fmt::format("v{0}side {0}_side 0 {1}\n", p, number(side));
        text += fmt::format("x{0}b0 {1} {2}\n", p, buffer(p + "_in", p + "_n0"), setup.buffer.cell);
        const std::string data = pc.pin == 'a' ? p + "_n0" : p + "_side";
        const std::string enable = pc.pin == 'a' ? p + "_side" : p + "_n0";
        const auto ports = [&](const std::string& data_node, const std::string& enable_node, const std::string& z) {
            return instance_ports(sc.subckt.ports, sc.spec.name, family, setup.pins,
                                  {data_node, enable_node, z, "vp", "vg"});
        };
        const std::string enabled = family.enable_active_high ? "vp" : "vg";
        text += fmt::format("x{}cell {} {}\n", p, ports(data, enable, p + "_z"), sc.spec.name);
        text += fmt::format("x{}receiver {} {}\n", p, ports(p + "_z", enabled, p + "_rz"), sc.spec.name);
        text += fmt::format("c{0}rz {0}_rz 0 {1}\n", p, number(pc.fanout));
        for (std::size_t j = 0; j < pc.loads.size(); ++j) {
            const std::string node = fmt::format("{}_n{}", p, j + 1);
            if (!(pc.loads[j].capacitance > 0) || !std::isfinite(pc.loads[j].capacitance))
                throw Error(fmt::format("{}: check capacitor {} is {}", sc.spec.name, pc.loads[j].label,
                                        pc.loads[j].capacitance));
            text += fmt::format("x{}b{} {} {}\n", p, j + 1, buffer(p + "_in", node), setup.buffer.cell);
            text += fmt::format("c{}n{} {} 0 {}\n", p, j + 1, node, number(pc.loads[j].capacitance));
        }
        text += "\n";

        const double in_threshold = pc.rising ? lv.in_rise : lv.in_fall;
        const double far = pc.rising ? lv.high_rise : lv.low_fall;
        const double half = pc.rising ? lv.out_rise : lv.out_fall;
        for (std::size_t j = 0; j <= pc.loads.size(); ++j)
            for (const auto& [what, level] : {std::pair{"far", far}, std::pair{"half", half}}) {
                const std::string name = measure_name(static_cast<int>(k), j, what);
                measures += fmt::format("meas tran {0} trig v({1}_in) val={2} {3}=1 targ v({1}_n{4}) val={5} {3}=1\n",
                                        name, p, number(in_threshold), edge_name(pc.rising), j, number(level));
                measures += fmt::format("print {} >> results.txt\n", name);
            }
    }

    double longest = 0;
    for (const auto& pc : cases) longest = std::max(longest, ramp_full_time(setup.header, first_slew, pc.rising));
    const std::string source = "decks/pin_check.sp";
    return render_template(
        read_text(root / source),
        {{"kit", setup.kit}, {"corner", setup.corner.name},
         {"models", join_lines(model_lines(setup.models, setup.model_includes, setup.corner.process))},
         {"netlist", setup.netlist.string()}, {"temp", number(setup.corner.temp)}, {"vdd", number(vdd)},
         {"cases", text}, {"step", number(check_step)},
         {"stop", number(check_start + longest + check_window)}, {"measures", measures}},
        source);
}

std::vector<CheckFigure> pin_check_figures(const SessionSetup& setup, const std::vector<PinCheckCase>& cases,
                                           const Results& results) {
    std::vector<CheckFigure> figures;
    for (std::size_t k = 0; k < cases.size(); ++k) {
        const PinCheckCase& pc = cases[k];
        const SessionCell& sc = setup.cells.at(pc.cell);
        const std::string pin = pin_name(sc.family, pc.pin);
        const auto time = [&](std::size_t j, const char* what) {
            const std::string name = measure_name(static_cast<int>(k), j, what);
            if (!results.has(name))
                throw Error(fmt::format("{}: the timing capacitance check of pin {} {} has no {}", sc.spec.name, pin,
                                        edge_name(pc.rising), name));
            return results.at(name);
        };
        const double pin_far = time(0, "far"), pin_half = time(0, "half");
        for (std::size_t j = 0; j < pc.loads.size(); ++j) {
            const PinCheckLoad& load = pc.loads[j];
            const double far = time(j + 1, "far"), half = time(j + 1, "half");
            figures.push_back({sc.spec.name,
                               fmt::format("{} {}, kit buffer to the far slew threshold, {} of {:.3f} fF against "
                                           "the pin (side state {})",
                                           pin, edge_name(pc.rising), load.label, load.capacitance * 1e15, pc.state),
                               far * 1e12, pin_far * 1e12, "ps", within(far, pin_far, pin_check_pct, pin_check_s),
                               load.gates});
            figures.push_back({sc.spec.name,
                               fmt::format("{} {}, kit buffer to its 50% point, {} of {:.3f} fF against the pin", pin,
                                           edge_name(pc.rising), load.label, load.capacitance * 1e15),
                               half * 1e12, pin_half * 1e12, "ps", within(half, pin_half, pin_check_pct, pin_check_s),
                               false});
        }
    }
    return figures;
}

std::vector<CheckFigure> run_pin_check(const std::filesystem::path& root, const std::filesystem::path& folder,
                                       const SessionSetup& setup, const std::vector<std::string>& spiceinit,
                                       const std::vector<PinCheckCase>& cases) {
    const std::string deck = pin_check_deck(root, setup, cases);
    const std::string what =
        fmt::format("{} {} timing capacitance check (run folder {})", setup.kit, setup.corner.name, folder.string());
    const RunOutcome outcome = run_ngspice(folder, deck, spiceinit);
    const LogReport log = scan_log(outcome.log);
    if (outcome.exit_code != 0)
        throw Error(fmt::format("{}: ngspice exited with {}\n{}", what, outcome.exit_code,
                                log_excerpt(outcome.log, "rror")));
    if (!log.other_errors.empty() || !log.failed_measures.empty())
        throw Error(fmt::format("{}: ngspice reported an error\n{}", what,
                                log_excerpt(outcome.log, log.other_errors.empty() ? *log.failed_measures.begin()
                                                                                  : log.other_errors.front())));
    if (!std::filesystem::exists(folder / "results.txt")) throw Error(fmt::format("{}: ngspice wrote no results", what));
    return pin_check_figures(setup, cases,
                             parse_results(read_text(folder / "results.txt"), (folder / "results.txt").string()));
}

}  // namespace uxtri
