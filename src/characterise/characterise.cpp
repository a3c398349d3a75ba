#include "characterise/characterise.hpp"

#include <algorithm>
#include <atomic>
#include <fstream>
#include <iostream>
#include <optional>
#include <set>
#include <sstream>
#include <thread>

#include <fmt/format.h>

#include "error.hpp"
#include "util/text.hpp"
#include "kit/inputs.hpp"
#include "kit/kit_config.hpp"
#include "kit/kit_range.hpp"
#include "characterise/assemble.hpp"
#include "characterise/driver_waveform_run.hpp"
#include "characterise/pin_charge.hpp"
#include "liberty/writer.hpp"
#include "spice/results.hpp"
#include "spice/run.hpp"
#include "study/baseline.hpp"
#include "study/study_data.hpp"

namespace uxtri {

namespace {

void say(const std::string& text) { console().say(text); }

}  // namespace

ProgressBoard& console() {
    static ProgressBoard board(std::cout, ProgressMode::none);
    return board;
}

SessionRun prepare_session(const KitConfig& config, const std::string& corner_name, const std::vector<CellSpec>& cells,
                           ArcSet arcs, bool gate_checks, bool study) {
    SessionRun run;
    SessionSetup& setup = run.setup;
    setup.kit = config.kit;
    setup.corner = config.corner(corner_name);
    setup.header = read_liberty_header(config.liberty_for(corner_name));
    setup.models = config.models;
    setup.model_includes = config.model_includes;
    setup.netlist = config.netlist;
    setup.pins = config.pins;
    setup.buffer = config.buffer;
    setup.buffer_subckt = read_subckt(config.netlist, config.buffer.cell);
    setup.arcs = arcs;
    setup.gate_checks = gate_checks;
    setup.pin_charge = gate_checks;

    for (const auto& spec : cells) {
        SessionCell cell{spec, family_named(spec.family), read_subckt(config.netlist, spec.name), {}};
        if (study) cell.stacks = find_output_stacks(cell.subckt, cell.family, config.pins);
        setup.cells.push_back(std::move(cell));
        run.areas.push_back(read_lef_area(config.lef, spec.name));
    }
    if (study) setup.study_steps = draw_study_steps(cells, config.seed);
    return run;
}

SessionRun run_session(const std::filesystem::path& root, const std::filesystem::path& folder,
                       const KitConfig& config, const std::string& corner_name, const std::vector<CellSpec>& cells,
                       const DriverWaveforms& waveforms, ArcSet arcs, bool gate_checks, bool study,
                       const std::string& label) {
    SessionRun run = prepare_session(config, corner_name, cells, arcs, gate_checks, study);
    run.setup.waveforms = waveforms;
    const SessionSetup& setup = run.setup;
    const SessionPlan plan = build_session(root, setup);
    // an earlier session's waveforms must not stand in for a missing one
    for (const auto& edge : plan.charges) std::filesystem::remove(folder / edge.file);
    const std::string name = label.empty() ? fmt::format("{} {}", config.kit, corner_name) : label;
    say(fmt::format("{}: ngspice session of {} steps in {}\n", name, plan.steps, folder.string()));

    using Clock = ProgressBoard::Clock;
    const int handle = console().open(name, plan.weights, Clock::now());
    RunOutcome outcome;
    try {
        outcome = run_ngspice(folder, plan.deck, config.spiceinit, plan.files,
                              [&](int ordinal) { console().step(handle, ordinal, Clock::now()); });
    } catch (...) {
        console().close(handle, false, Clock::now());
        throw;
    }
    console().close(handle, outcome.exit_code == 0, Clock::now());

    const LogReport log = scan_log(outcome.log);
    if (outcome.exit_code != 0) {
        std::string stopped;
        if (outcome.last_step == 0)
            stopped = fmt::format(" before the first of {} steps", plan.steps);
        else if (outcome.last_step < plan.steps)
            stopped = fmt::format(" at step {} of {}", outcome.last_step, plan.steps);
        throw Error(fmt::format("{} {}: ngspice exited with {}{} (run folder {})\n{}", config.kit, corner_name,
                                outcome.exit_code, stopped, folder.string(), log_excerpt(outcome.log, "rror")));
    }
    if (!log.other_errors.empty())
        throw Error(fmt::format("{} {}: ngspice reported an error no measurement explains (run folder {})\n{}",
                                config.kit, corner_name, folder.string(),
                                log_excerpt(outcome.log, log.other_errors.front())));

    read_session(folder, plan, log, run);
    return run;
}

void read_session(const std::filesystem::path& folder, const SessionPlan& plan, const LogReport& log, SessionRun& run) {
    std::vector<std::string> names;
    for (const auto& cell : run.setup.cells) names.push_back(cell.spec.name);
    run.results = parse_results(read_text(folder / "results.txt"), (folder / "results.txt").string());
    run.failed = failed_cells(run.results, log, plan.required, names);
    for (const auto& [c, message] : integrate_charges(folder, plan.charges, run.setup.corner.vdd, names, run.results))
        run.failed.emplace(c, message);
}

namespace {

// The written rise and fall capacitance of every input pin against the kit buffer driving the
// real pin, every cell in one run; a miss refuses the cell.
void check_pin_capacitance(const CharacteriseOptions& options, const KitConfig& config, const SessionRun& run,
                           std::vector<std::optional<CellOutcome>>& outcomes) {
    const SessionSetup& setup = run.setup;
    std::vector<PinCheckCase> cases;
    for (std::size_t c = 0; c < outcomes.size(); ++c)
        if (outcomes[c] && outcomes[c]->cell) {
            const auto more = pin_check_cases(static_cast<int>(c), *outcomes[c]);
            cases.insert(cases.end(), more.begin(), more.end());
        }
    if (cases.empty()) return;

    const auto folder = options.build / "runs" / config.kit / setup.corner.name / "pin_check";
    try {
        const auto figures = run_pin_check(options.root, folder, setup, config.spiceinit, cases);
        for (auto& outcome : outcomes) {
            if (!outcome || !outcome->cell) continue;
            for (const auto& figure : figures) {
                if (figure.cell != outcome->cell->name) continue;
                outcome->checks.push_back(figure);
                if (figure.gates && !figure.passed)
                    outcome->errors.push_back(fmt::format("{}: {} is {:.3f} {}, against {:.3f} {}", figure.cell,
                                                          figure.what, figure.value, figure.unit, figure.reference,
                                                          figure.unit));
            }
        }
    } catch (const Error& e) {
        for (auto& outcome : outcomes)
            if (outcome && outcome->cell)
                outcome->errors.push_back(fmt::format("{}: timing capacitance check: {}", outcome->cell->name, e.what()));
    }
    for (auto& outcome : outcomes)
        if (outcome && !outcome->errors.empty()) outcome->cell.reset();
}

// One corner: session, results, tables, file. Returns true when every cell passed.
bool run_corner(const CharacteriseOptions& options, const KitConfig& config, const std::string& corner_name) {
    std::vector<CellSpec> specs;
    if (options.cells.empty())
        specs = config.cells_at(corner_name);
    else
        for (const auto& name : options.cells) specs.push_back(config.cell(name, corner_name));
    std::vector<std::string> names;
    for (const auto& spec : specs) names.push_back(spec.name);

    // A grid past the kit's own tables would leave the reference check extrapolating them.
    for (const auto& spec : specs)
        check_grid_inside(spec,
                          kit_table_range(config.liberty_for(corner_name), spec.name,
                                          family_named(spec.family).output_pin),
                          corner_name);

    // taken before the session, so a file changed while it runs cannot pass for what made it
    const std::string digest = inputs_digest(options.root, config, corner_name);

    const auto folder = options.build / "runs" / config.kit / corner_name;
    const bool study = options.arcs == ArcSet::all;

    // the kit buffer's edges first, which every input edge of the session takes
    const SessionRun prepared = prepare_session(config, corner_name, specs, options.arcs, true, false);
    const std::vector<double> slews = waveform_slews(prepared.setup.cells);
    using Clock = ProgressBoard::Clock;
    const int handle = console().open(fmt::format("{} {} driver waveform", config.kit, corner_name),
                                      waveform_transients(slews.size()), Clock::now());
    MeasuredWaveforms measured;
    try {
        measured = measure_driver_waveforms(options.root, folder / "waveform", prepared.setup, config.spiceinit, slews,
                                            [&](int ordinal) { console().step(handle, ordinal, Clock::now()); });
    } catch (...) {
        console().close(handle, false, Clock::now());
        throw;
    }
    console().close(handle, true, Clock::now());
    say(fmt::format("{} {}: driver waveform of {} at {} slews\n{}", config.kit, corner_name, config.buffer.cell,
                    measured.waveforms.rise.slews.size(), describe_waveform_rows(measured.rows)));

    const SessionRun run =
        run_session(options.root, folder, config, corner_name, specs, measured.waveforms, options.arcs, true, study);
    const SessionSetup& setup = run.setup;
    const Results& results = run.results;
    const auto& failed = run.failed;
    const auto& areas = run.areas;

    bool all_passed = true;
    Library library;
    library.name = fmt::format("{}__{}", config.kit, corner_name);
    library.generator = fmt::format("uxtri characterise --kit {} --corner {}", config.kit, corner_name);
    library.inputs_digest = digest;
    library.corner = corner_name;
    library.nom_voltage = setup.corner.vdd;
    library.nom_temperature = setup.corner.temp;
    library.nom_process = 1;
    library.voltage_map = {{config.pins.supply, setup.corner.vdd}, {config.pins.ground, 0}};
    if (!config.pins.nwell.empty()) {
        library.voltage_map.push_back({config.pins.nwell, setup.corner.vdd});
        library.voltage_map.push_back({config.pins.pwell, 0});
    }

    StudyData study_data;
    study_data.kit = config.kit;
    study_data.corner = corner_name;
    study_data.session = library.generator;
    study_data.vdd = setup.corner.vdd;
    study_data.seed = config.seed;
    study_data.study_transients = static_cast<int>(setup.study_steps.size());
    study_data.driver_waveform = waveform_table(measured.rows);

    std::ostringstream report;
    report << fmt::format("# cross-checks, {} {}\n", config.kit, corner_name);
    report << describe_waveform_rows(measured.rows);
    std::vector<std::optional<CellOutcome>> outcomes(names.size());
    for (int c = 0; c < static_cast<int>(names.size()); ++c)
        if (!failed.count(c)) outcomes[c] = assemble_cell(setup, c, results, areas[c]);
    check_pin_capacitance(options, config, run, outcomes);

    for (int c = 0; c < static_cast<int>(names.size()); ++c) {
        if (auto found = failed.find(c); found != failed.end()) {
            const auto states = enable_state_refusals(setup, c, results);
            if (!states.empty())
                say(fmt::format("refused: {}\nrefused: {}: enable state missed at {} points\n", states.front(), names[c],
                                states.size()));
            say(fmt::format("refused: {}\n", found->second));
            study_data.refused.push_back(found->second);
            all_passed = false;
            continue;
        }
        const CellOutcome& outcome = *outcomes[c];
        for (const auto& check : outcome.checks)
            report << fmt::format("{} | {} | {:.3f} {} | against {:.3f} {} | {}\n", check.cell, check.what,
                                  check.value, check.unit, check.reference, check.unit,
                                  !check.gates ? "reported" : check.passed ? "pass" : "FAIL");
        // A wrong fixture refuses every point alike, so we print the first reason of each kind
        // (the text before its first figure) and count the rest.
        std::set<std::string> kinds;
        std::size_t hidden = 0;
        for (const auto& error : outcome.errors) {
            if (kinds.insert(error.substr(0, error.find_first_of("0123456789", names[c].size()))).second)
                say(fmt::format("refused: {}\n", error));
            else
                ++hidden;
        }
        if (hidden > 0) say(fmt::format("refused: {}: {} more reasons of the same kinds\n", names[c], hidden));
        if (!outcome.cell) {
            study_data.refused.push_back(outcome.errors.empty() ? names[c] + ": refused" : outcome.errors.front());
            all_passed = false;
            continue;
        }

        // The written tables must hold at the study points, or the cell is left out.
        if (outcome.study) {
            study_data.cells.push_back(*outcome.study);
            const auto rows = baseline_rows(*outcome.cell, outcome.study->points);
            const auto misses = std::count_if(rows.begin(), rows.end(), [](const BaselineRow& row) { return !row.pass; });
            if (misses > 0) {
                const std::string refusal =
                    fmt::format("{}: the tables miss {} of {} study figures by more than {:g}% or {:g} ps, worst {}",
                                names[c], misses, rows.size(), baseline_bound_pct, baseline_bound_s * 1e12,
                                describe_row(worst_baseline_row(rows)));
                say(fmt::format("refused: {}\n", refusal));
                study_data.refused.push_back(refusal);
                all_passed = false;
                continue;
            }
        }
        library.cells.push_back(*outcome.cell);
    }
    say(report.str());
    {
        std::ofstream out(folder / "checks.txt");
        out << report.str();
    }

    if (study) {
        write_study_data(folder / "study.json", study_data);
        say(fmt::format("{} {}: {} study transients, points and device sweeps in {}\n", config.kit, corner_name,
                        setup.study_steps.size(), (folder / "study.json").string()));
    }

    if (options.arcs != ArcSet::all) {
        say(fmt::format("{} {}: only some arcs were run, so no Liberty file is written\n", config.kit, corner_name));
        return all_passed;
    }
    if (library.cells.empty()) {
        say(fmt::format("{} {}: no cell passed, nothing written\n", config.kit, corner_name));
        return false;
    }
    library.driver_waveforms = {measured.waveforms.rise, measured.waveforms.fall};
    for (auto& cell : library.cells)
        for (auto& pin : cell.pins)
            if (pin.direction == "input") {
                pin.driver_waveform_rise = measured.waveforms.rise.name;
                pin.driver_waveform_fall = measured.waveforms.fall.name;
            }
    const auto path = options.build / "liberty" / config.kit / fmt::format("{}__{}.lib", config.kit, corner_name);
    write_file_atomic(path, write_liberty(library, setup.header));
    say(fmt::format("{} {}: wrote {} ({} cells)\n", config.kit, corner_name, path.string(), library.cells.size()));
    return all_passed;
}

}  // namespace

ArcSet parse_arc_set(const std::string& name) {
    if (name == "all") return ArcSet::all;
    if (name == "data") return ArcSet::data;
    if (name == "enable") return ArcSet::enable;
    if (name == "disable") return ArcSet::disable;
    throw InputError(fmt::format("unknown arc set '{}' (all, data, enable, disable)", name));
}

int characterise(const CharacteriseOptions& options) {
    console().set_mode(options.progress, terminal_width());
    const KitConfig config = load_kit_config(options.root, options.kit);
    std::vector<std::string> corners = options.corners;
    if (corners.empty())
        for (const auto& c : config.corners) corners.push_back(c.name);
    for (const auto& c : corners) config.corner(c);
    for (const auto& c : options.cells) config.cell(c);

    std::atomic<std::size_t> next{0};
    std::atomic<bool> ok{true};
    std::atomic<int> worst_code{0};
    auto worker = [&] {
        for (std::size_t i; (i = next++) < corners.size();) {
            try {
                if (!run_corner(options, config, corners[i])) ok = false;
            } catch (const Error& e) {
                say(fmt::format("error: {}\n", e.what()));
                ok = false;
                worst_code = std::max(worst_code.load(), e.code);
            } catch (const std::exception& e) {
                say(fmt::format("error: {}: {}\n", corners[i], e.what()));
                ok = false;
                worst_code = std::max(worst_code.load(), 1);
            }
        }
    };
    std::vector<std::thread> pool;
    const int jobs = std::max(1, std::min<int>(options.jobs, corners.size()));
    for (int j = 0; j < jobs; ++j) pool.emplace_back(worker);
    for (auto& t : pool) t.join();
    if (worst_code > 0) return worst_code;
    return ok ? 0 : 1;
}

}  // namespace uxtri
