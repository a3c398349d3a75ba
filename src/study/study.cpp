#include "study/study.hpp"
#include "study/plots.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <limits>

#include <fmt/format.h>

#include "error.hpp"
#include "kit/inputs.hpp"
#include "kit/kit_config.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "util/digest.hpp"
#include "util/text.hpp"
#include "spice/checks.hpp"

namespace uxtri {

std::vector<PointError> MethodErrors::errors() const {
    std::vector<PointError> out;
    for (const auto& e : entries) out.push_back(e.error);
    return out;
}

std::vector<SlewPoint> MethodErrors::slew_points() const {
    std::vector<SlewPoint> out;
    for (const auto& e : entries) out.push_back({e.slew, e.error});
    return out;
}

namespace {

const char* const roles[] = {"data", "enable"};

// Input slew bands of the breakdown, s
constexpr double slew_bands[] = {0, 0.1e-9, 0.3e-9, 1e-9, 1e-6};

std::string percent(double share) { return fmt::format("{:.1f}%", 100 * share); }

std::string run_command(const std::string& command) {
    std::string out;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw Error(fmt::format("cannot run '{}'", command));
    char buffer[256];
    while (fgets(buffer, sizeof buffer, pipe)) out += buffer;
    const int status = pclose(pipe);
    if (status != 0) throw Error(fmt::format("'{}' failed with status {}", command, status));
    return out;
}

// Each method's figures over all points, then by cell, arc and edge
std::string method_tables(const MethodErrors& method) {
    const auto all = method.errors();
    std::string text = fmt::format("### {}\n\nPredicted less direct, against the direct {}.\n\n", method.method,
                                   method.compared_with);
    text += render_summary(summarize(all));

    text += "\n| Cell | Arc | Edge | Points | Apart | Median abs. | Worst | Within 20% |\n"
            "|---|---|---|---:|---:|---:|---:|---:|\n";
    std::vector<std::tuple<std::string, std::string, std::string>> groups;
    for (const auto& e : method.entries)
        if (std::find(groups.begin(), groups.end(), std::tuple{e.cell, e.arc, e.edge}) == groups.end())
            groups.emplace_back(e.cell, e.arc, e.edge);
    for (const auto& [cell, arc, edge] : groups) {
        std::vector<PointError> errors;
        for (const auto& e : method.entries)
            if (e.cell == cell && e.arc == arc && e.edge == edge) errors.push_back(e.error);
        const ErrorSummary s = summarize(errors);
        text += fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} |\n", cell, arc, edge, s.count, s.count_apart,
                            s.median_abs_relative ? percent(*s.median_abs_relative) : "none",
                            s.worst_relative ? fmt::format("{:+.1f}%", 100 * *s.worst_relative) : "none",
                            s.share_within_20_percent ? percent(*s.share_within_20_percent) : "none");
    }

    // The closed form assumes a step input, so its error is also given against the input slew.
    text += "\n| Input slew | Points | Apart | Median abs. | Worst | Within 20% |\n|---|---:|---:|---:|---:|---:|\n";
    for (std::size_t band = 0; band + 1 < std::size(slew_bands); ++band) {
        std::vector<PointError> errors;
        for (const auto& e : method.entries)
            if (e.slew >= slew_bands[band] && e.slew < slew_bands[band + 1]) errors.push_back(e.error);
        if (errors.empty()) continue;
        const ErrorSummary s = summarize(errors);
        const bool last = band + 2 == std::size(slew_bands);
        text += fmt::format("| {} | {} | {} | {} | {} | {} |\n",
                            last ? fmt::format("{:g} ns and over", slew_bands[band] * 1e9)
                                 : fmt::format("{:g} to {:g} ns", slew_bands[band] * 1e9, slew_bands[band + 1] * 1e9),
                            s.count, s.count_apart,
                            s.median_abs_relative ? percent(*s.median_abs_relative) : "none",
                            s.worst_relative ? fmt::format("{:+.1f}%", 100 * *s.worst_relative) : "none",
                            s.share_within_20_percent ? percent(*s.share_within_20_percent) : "none");
    }
    return text;
}

std::string slew_answer_text(const std::optional<double>& answer, const std::vector<PointError>& errors) {
    if (errors.empty()) return "none";
    return answer ? fmt::format("{:.1f} ps", *answer * 1e12) : "none";
}

std::string kohm(double ohm) { return fmt::format("{:.3f}", ohm * 1e-3); }

// Fitted constants and the fit set of every cell, arc and edge
std::string fit_tables(const StudyResult& result) {
    std::string text =
        "## Fits\n\nEvery method is fitted per cell, arc and output edge on grid points that the session "
        "simulated: the slew nearest the geometric mean of the first and last slew at the lowest, middle and highest "
        "load (the fit set), and for the line with a slew term the first and last slew at the same loads. The loads "
        "are indexes, and the line and the switching charge take C_load as the index less the written Z "
        "capacitance. No study point lies within 2% of a grid point on both axes, so none is a fit point.\n\n"
        "| Cell | Arc | Edge | Fit slew (ps) | Fit loads (fF) |\n|---|---|---|---:|---|\n";
    for (const auto& edge : result.edges) {
        if (edge.fit_set.empty()) continue;
        std::string loads;
        for (const auto& g : edge.fit_set) loads += fmt::format("{}{:.3f}", loads.empty() ? "" : ", ", g.load * 1e15);
        text += fmt::format("| {} | {} | {} | {:.1f} | {} |\n", edge.cell, edge.arc, edge_name(edge.rise),
                            edge.fit_set.front().slew * 1e12, loads);
    }

    text += "\nThe closed form's constant k multiplies its transition and the switching charge's its delay. R and "
            "C_int are the line's, and s the slew term's coefficient. Q_sw is equation (1) for the stack that turns "
            "on plus the Z-end charge of the opposite stack, I_on the switching stack's current and I_off the "
            "opposite stack's with its switching gate off, both with VDD across.\n\n"
            "| Cell | Arc | Edge | k closed form | R (kohm) | C_int (fF) | R, slew line (kohm) | C_int, slew line (fF) "
            "| s | Q_sw (fC) | Q_sw / VDD (fF) | I_on (uA) | I_off (nA) | k switching |\n"
            "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|\n";
    const auto figure = [](const auto& value, auto&& format) -> std::string {
        return value ? format(*value) : "failed";
    };
    for (const auto& edge : result.edges) {
        text += fmt::format(
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", edge.cell, edge.arc,
            edge_name(edge.rise), figure(edge.closed_form_scale, [](double k) { return fmt::format("{:.3f}", k); }),
            figure(edge.load_line, [](const LoadLine& l) { return kohm(l.resistance); }),
            figure(edge.load_line, [](const LoadLine& l) { return fmt::format("{:.3f}", l.intrinsic * 1e15); }),
            figure(edge.load_slew_line, [](const LoadLine& l) { return kohm(l.resistance); }),
            figure(edge.load_slew_line, [](const LoadLine& l) { return fmt::format("{:.3f}", l.intrinsic * 1e15); }),
            figure(edge.load_slew_line, [](const LoadLine& l) { return fmt::format("{:.4f}", l.slew_coefficient); }),
            figure(edge.switching, [](const SwitchingFigures& q) { return fmt::format("{:.3f}", q.charge * 1e15); }),
            figure(edge.switching,
                   [&](const SwitchingFigures& q) { return fmt::format("{:.3f}", q.charge / result.data.vdd * 1e15); }),
            figure(edge.switching, [](const SwitchingFigures& q) { return fmt::format("{:.1f}", q.on_current * 1e6); }),
            figure(edge.switching, [](const SwitchingFigures& q) { return fmt::format("{:.4f}", q.off_current * 1e9); }),
            figure(edge.switching_scale, [](double k) { return fmt::format("{:.3f}", k); }));
    }
    return text + "\n";
}

// The device runs against second simulations
std::string check_tables(const StudyResult& result) {
    std::string text = fmt::format(
        "## Checks of the device runs\n\nThe Z-end charges of the charge runs must lie within {:g}% of the Z "
        "capacitance that the session measured by charge with the driver off in the same side state, and the "
        "switching charge of ramps twice as long within {:g}% of the charge used.\n\n"
        "| Cell | Check | Value | Reference | Verdict |\n|---|---|---:|---:|---|\n",
        charge_zcap_bound_pct, charge_ramp_bound_pct);
    for (const auto& check : result.checks)
        text += fmt::format("| {} | {} | {:.4f} {} | {:.4f} {} | {} |\n", check.cell, check.what, check.value,
                            check.unit, check.reference, check.unit, check.passed ? "pass" : "FAIL");
    return text + "\n";
}

// Playback, formula and transistor run of the point furthest from its formula, per method
std::string playback_table(const StudyResult& result) {
    std::string text = fmt::format(
        "## Playback in ngspice\n\nEvery method is played back at every study point in a circuit of its own "
        "(`decks/playback.sp`): the closed form as a level-1 device with the fitted Vt0 and beta discharging or "
        "charging C_L from a step, the load line as a step through R / ln 2 into C_int + C_load (the slew line's "
        "step comes R C_int + s S_in late and charges C_load alone), and the switching charge as I_on - I_off "
        "moving C_L across the swing. The playback must equal the formula within {:g}% (the slew line's within that "
        "share of the longer of its sum and R C_load, because its early step can leave a small difference of two "
        "long times), and the level-1 device's current at Vgs = Vds = VDD must lie within {:g}% of the swept stack's own. Each "
        "row below is the point of that method furthest from its formula.\n\n"
        "| Method | Played | Passed | Cell | Arc | Edge | Slew (ps) | Load (fF) | Formula (ps) | Playback (ps) | "
        "Transistors (ps) | Level-1 current / stack current |\n"
        "|---|---:|---:|---|---|---|---:|---:|---:|---:|---:|---:|\n",
        playback_bound_pct, playback_current_bound_pct);
    for (const Method method : all_methods) {
        const PlaybackItem* worst = nullptr;
        double worst_gap = -1;
        int played = 0, passed = 0;
        for (const auto& item : result.playback) {
            if (item.method != method) continue;
            ++played;
            if (!playback_miss(item)) ++passed;
            const double gap = item.played ? std::abs(*item.played - item.formula) / std::abs(item.formula)
                                           : std::numeric_limits<double>::infinity();
            if (gap > worst_gap) {
                worst_gap = gap;
                worst = &item;
            }
        }
        if (!worst) {
            text += fmt::format("| {} | 0 | 0 | | | | | | | | | |\n", method_name(method));
            continue;
        }
        text += fmt::format("| {} | {} | {} | {} | {} | {} | {:.1f} | {:.3f} | {:.3f} | {} | {:.3f} | {} |\n",
                            method_name(method), played, passed, worst->cell, worst->arc, edge_name(worst->rise),
                            worst->slew * 1e12, worst->load * 1e15, worst->formula * 1e12,
                            worst->played ? fmt::format("{:.3f}", *worst->played * 1e12) : "none",
                            worst->direct * 1e12,
                            worst->device_current ? fmt::format("{:.3f}", *worst->device_current / worst->stack_current)
                                                  : "");
    }
    return text + "\n";
}

}  // namespace

namespace {

const StackSweeps* find_stack(const CellStudy& cell, const std::string& side) {
    for (const auto& stack : cell.stacks)
        if (stack.side == side) return &stack;
    return nullptr;
}

// The Z-end charges of the charge runs against the Z capacitance written for the same devices:
// a stack with its enable gate off and its data gate on, and the opposite stack with both off,
// is exactly the driver turned off with A at the level that turns that data device on.
}  // namespace

std::vector<DeviceCheck> charge_checks(const CellStudy& cell, double vdd, const std::string& kit,
                                       const std::string& corner) {
    std::vector<DeviceCheck> checks;
    const bool inverting = family_named(cell.family).inverting;
    for (const bool pull_up : {false, true}) {
        const std::string what = fmt::format(
            "Z-end charge over VDD of the {} with its enable gate off and the {} with both off, against the Z "
            "capacitance with A {}",
            pull_up ? "pull-up" : "pull-down", pull_up ? "pull-down" : "pull-up",
            pull_up != inverting ? "high" : "low");
        const std::string key = check_key("charge-zcap", kit, corner, cell.name, pull_up ? "pull_up" : "pull_down");
        try {
            const StackSweeps* own = find_stack(cell, pull_up ? "pull_up" : "pull_down");
            const StackSweeps* other = find_stack(cell, pull_up ? "pull_down" : "pull_up");
            if (!own || !other || own->enable_charges.empty() || other->data_charges.empty())
                throw Error("the charge runs are missing");
            if (cell.z_capacitance_states.size() != 2) throw Error("the Z capacitance of each side state is missing");
            const double sign = pull_up ? -1 : 1;
            const double value =
                (sign * own->enable_charges[0].drain_off - sign * other->data_charges[0].drain_both_off) / vdd;
            const double reference = cell.z_capacitance_states[pull_up != inverting ? 1 : 0];
            checks.push_back({cell.name, what, value * 1e15, reference * 1e15, "fF",
                              within(value, reference, charge_zcap_bound_pct, 0), key});
        } catch (const Error& e) {
            checks.push_back({cell.name, what + ": " + e.what(), 0, 0, "fF", false, ""});
        }
    }

    // ramps twice as long
    for (const char* arc : {"data", "enable"})
        for (const bool rise : {true, false}) {
            const std::string what =
                fmt::format("switching charge of the {} arc's {} edge, ramps of 2 ns against 1 ns", arc, edge_name(rise));
            try {
                const double slow = switching_figures(cell, arc, rise, 1).charge;
                const double fast = switching_figures(cell, arc, rise, 0).charge;
                checks.push_back({cell.name, what, slow * 1e15, fast * 1e15, "fC",
                                  within(slow, fast, charge_ramp_bound_pct, 0),
                                  check_key("charge-ramp", kit, corner, cell.name,
                                            fmt::format("{}/{}", arc, edge_name(rise)))});
            } catch (const Error& e) {
                checks.push_back({cell.name, what + ": " + e.what(), 0, 0, "fC", false, ""});
            }
        }
    return checks;
}

StudyResult run_study(const StudyData& data, const Library& written) {
    StudyResult result;
    result.data = data;
    for (const auto& refused : data.refused) result.failures.push_back("refused by the session: " + refused);

    MethodErrors table_delay{"Liberty table, delay", "50% delay", "", {}};
    MethodErrors table_slew{"Liberty table, slew", "slew at the library's thresholds", "", {}};
    std::map<Method, MethodErrors> methods;
    for (const Method method : all_methods)
        methods[method] = {method_name(method), predicts_transition(method) ? "10 to 90% transition" : "50% delay",
                           method_slug(method), {}};

    for (const auto& cell : data.cells) {
        if (cell.points.empty()) result.failures.push_back(fmt::format("{}: the session gave no study points", cell.name));
        const auto library_cell = std::find_if(written.cells.begin(), written.cells.end(),
                                               [&](const Cell& c) { return c.name == cell.name; });
        if (library_cell == written.cells.end()) {
            result.failures.push_back(fmt::format("{}: not in the written library {}", cell.name, written.name));
            continue;
        }

        // baseline
        for (const auto& row : baseline_rows(*library_cell, cell.points)) {
            result.baseline.push_back(row);
            if (!row.pass) result.failures.push_back(describe_row(row));
            auto& method = row.quantity == "delay" ? table_delay : table_slew;
            if (row.problem.empty())
                method.entries.push_back({cell.name, row.point.arc, edge_name(row.point.rise), row.point.slew,
                                          point_error(row.table, row.direct, row.point.delay, row.point.slew)});
        }

        // fits of every method, each edge on its own
        std::optional<CellFits> fits;
        std::string fit_failure;
        try {
            fits = fit_cell(cell, data.vdd);
            result.fits[cell.name] = *fits;
        } catch (const Error& e) {
            fit_failure = e.what();
        }
        for (const char* arc : {"data", "enable"})
            for (const bool rise : {true, false}) {
                EdgeFits edge = fit_edge(cell, fits, fit_failure, arc, rise, data.vdd);
                for (const auto& [method, why] : edge.failures)
                    result.failures.push_back(fmt::format("{}: {}", method_name(method), why));
                for (const auto& point : cell.points) {
                    if (point.arc != arc || point.rise != rise) continue;
                    for (const Method method : all_methods) {
                        const auto predicted = predict(edge, method, cell, point.load, point.slew, data.vdd);
                        if (!predicted) continue;
                        const double direct = predicts_transition(method) ? point.transition : point.delay;
                        methods[method].entries.push_back(
                            {cell.name, arc, edge_name(rise), point.slew,
                             point_error(*predicted, direct, point.delay, point.slew)});
                    }
                }
                result.edges.push_back(std::move(edge));
            }

        for (auto& check : charge_checks(cell, data.vdd, data.kit, data.corner))
            result.checks.push_back(std::move(check));
    }
    result.methods = {table_delay, table_slew};
    for (const Method method : all_methods) result.methods.push_back(methods[method]);
    result.playback = playback_items(result.edges, data.cells, data.vdd);
    return result;
}

void play_back(StudyResult& result, const std::filesystem::path& root, const std::filesystem::path& folder,
               double temperature) {
    run_playback(root, folder, result.playback, result.data.kit, result.data.corner, result.data.vdd, temperature);
    for (const auto& item : result.playback)
        if (const auto miss = playback_miss(item)) result.failures.push_back("playback: " + *miss);

    // Every point of an edge plays the same device back, so the first one stands for the edge.
    for (const auto& edge : result.edges) {
        const auto item = std::find_if(result.playback.begin(), result.playback.end(), [&](const PlaybackItem& i) {
            return i.method == Method::closed_form && i.cell == edge.cell && i.arc == edge.arc && i.rise == edge.rise &&
                   i.device_current;
        });
        if (item == result.playback.end()) continue;
        result.checks.push_back(
            {edge.cell,
             fmt::format("level-1 device of the {} arc's {} edge at Vgs = Vds = VDD, against the swept {} stack",
                         edge.arc, edge_name(edge.rise), edge.rise ? "pull-up" : "pull-down"),
             *item->device_current * 1e6, item->stack_current * 1e6, "uA",
             within(*item->device_current, item->stack_current, playback_current_bound_pct, 0),
             level1_key(result.data.kit, result.data.corner, edge.cell, edge.arc, edge.rise)});
    }
}

std::string check_key(const std::string& check, const std::string& kit, const std::string& corner,
                      const std::string& cell, const std::string& item) {
    return fmt::format("uxtri:{}:{}/{}/{}/{}", check, kit, corner, cell, item);
}

std::string level1_key(const std::string& kit, const std::string& corner, const std::string& cell,
                       const std::string& arc, bool rise) {
    return check_key("level1-current", kit, corner, cell, fmt::format("{}/{}", arc, edge_name(rise)));
}

void judge_checks(StudyResult& result, const std::vector<PendingRow>& pending) {
    std::vector<bool> used(pending.size(), false);
    for (const auto& check : result.checks) {
        if (check.passed) continue;
        const std::string text = fmt::format("{}: {} is {:.4g} {} against {:.4g} {} ({:+.1f}%)", check.cell,
                                             check.what, check.value, check.unit, check.reference, check.unit,
                                             100 * (check.value - check.reference) / check.reference);
        bool listed = false;
        for (std::size_t k = 0; k < pending.size(); ++k)
            if (!check.key.empty() && key_matches(pending[k].key, check.key)) {
                used[k] = true;
                listed = true;
            }
        (listed ? result.listed : result.failures).push_back(listed ? text + ", listed in signoff/pending" : text);
    }

    // A row of these kinds that names nothing that fails here must go.
    for (std::size_t k = 0; k < pending.size(); ++k)
        if (!used[k] && std::any_of(std::begin(check_kinds), std::end(check_kinds), [&](const char* kind) {
                return pending[k].key.starts_with(
                    fmt::format("uxtri:{}:{}/{}/", kind, result.data.kit, result.data.corner));
            }))
            result.failures.push_back(fmt::format("signoff/pending:{}: {} names no miss of this study, so the row "
                                                  "must be removed",
                                                  pending[k].line, pending[k].key));
}

namespace {

std::string study_stem(const std::string& kit, const std::string& corner) {
    return fmt::format("study_{}_{}", kit, corner);
}

}  // namespace

std::string study_report(const StudyResult& result, const std::string& command, const std::string& commit) {
    const StudyData& data = result.data;
    std::string text = fmt::format("Generated by `{}` at commit {}, from the session of `{}`.\n", command, commit,
                                   data.session);
    text += fmt::format("Inputs digest: `{}`.\n\n", result.inputs_digest.empty() ? "none" : result.inputs_digest);
    text += fmt::format("# Study of {} at {}\n\n", data.kit, data.corner);
    // one transient per point of each arc and output edge
    text += fmt::format("The session drew {} points per cell, arc and output edge with seed {} and simulated them in "
                        "{} transients.\n\n",
                        data.study_transients / 4, data.seed, data.study_transients);

    // baseline
    text += fmt::format("{}\n\n", baseline_heading);
    if (!result.baseline.empty()) {
        const BaselineRow& worst = worst_baseline_row(result.baseline);
        std::size_t passed = 0;
        for (const auto& row : result.baseline) passed += row.pass;
        text += fmt::format("{} of {} delays and slews lie within {:g}% or {:g} ps of the direct run. ", passed,
                            result.baseline.size(), baseline_bound_pct, baseline_bound_s * 1e12);
        if (worst.problem.empty())
            text += fmt::format("The worst is {}'s {} arc, {} {} at {:.1f} ps and {:.3f} fF, {:.2f} ps in the table "
                                "against {:.2f} ps direct ({:+.3f} ps, {:.3f} of the bound).\n\n",
                                worst.cell, worst.point.arc, edge_name(worst.point.rise), worst.quantity, worst.point.slew * 1e12,
                                worst.point.load * 1e15, worst.table * 1e12, worst.direct * 1e12,
                                (worst.table - worst.direct) * 1e12, baseline_excess(worst));
        else
            text += fmt::format("The worst, on {}, could not be looked up: {}\n\n", worst.cell, worst.problem);
    }
    text += fmt::format("Verdict: **{}**\n\n", result.failures.empty() ? "pass" : "FAIL");
    for (const auto& failure : result.failures) text += fmt::format("- {}\n", failure);
    if (!result.failures.empty()) text += "\n";
    if (!result.listed.empty()) {
        text += "Misses that stand in `signoff/pending` with their reason, and fail nothing:\n\n";
        for (const auto& listed : result.listed) text += fmt::format("- {}\n", listed);
        text += "\n";
    }

    // between the grid points
    text += fmt::format("{}\n\n", between_heading);
    if (!result.between)
        text += "The between-points run gave no verdict.\n\n";
    else if (!result.between->error.empty())
        text += fmt::format("The between-points run failed: {}\n\n", result.between->error);
    else {
        const BetweenVerdict& between = *result.between;
        text += fmt::format("`uxtri between` simulated the written tables between their grid points (the three slowest "
                            "slews and the midpoints of the three slowest slew intervals, at the midpoints of the two "
                            "lowest load intervals) and at the fixed cases of the cells file. {} of {} delays and slews "
                            "lie within {:g}% or {:g} ps of the direct run.",
                            between.passed, between.points, baseline_bound_pct, baseline_bound_s * 1e12);
        if (!between.worst.empty()) text += fmt::format(" The worst is {}.", between.worst);
        if (between.refusals > 0) text += fmt::format(" {} cells or sessions were refused.", between.refusals);
        text += "\n\n";
    }
    text += fmt::format("Verdict: **{}**\n\n", result.between && result.between->pass() ? "pass" : "FAIL");

    // driver waveform
    text += fmt::format("## Driver waveform\n\nEvery input edge of the session takes the shape of the output of the "
                        "kit's timing buffer, "
                        "measured first at every grid slew into the capacitor that gives it that slew, and written as "
                        "the library's driver waveform. Where the buffer is slower than a slew even unloaded, its "
                        "unloaded edge is scaled to the slew (\"none, lightest load\"). The replay is the largest gap "
                        "between the buffer and a source that replays the written row, over the stored shares.\n\n{}\n",
                        result.data.driver_waveform);

    // summary
    text += "## Summary\n\nPredicted less direct, relative to the larger of the direct figure and 2 ps, over the points "
            "that are not apart. The answer is the input slew below which at least 90% of a row's points lie within "
            "20%.\n\n| Row | Against | Points | Apart | Median abs. | 90th pct. | Worst | Within 20% | Answer |\n"
            "|---|---|---:|---:|---:|---:|---:|---:|---|\n";
    for (const auto& method : result.methods) {
        const auto all = method.errors();
        const ErrorSummary s = summarize(all);
        text += fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", method.method, method.compared_with,
                            s.count, s.count_apart, s.median_abs_relative ? percent(*s.median_abs_relative) : "none",
                            s.percentile_90_abs_relative ? percent(*s.percentile_90_abs_relative) : "none",
                            s.worst_relative ? fmt::format("{:+.1f}%", 100 * *s.worst_relative) : "none",
                            s.share_within_20_percent ? percent(*s.share_within_20_percent) : "none",
                            slew_answer_text(slew_answer(method.slew_points()), all));
    }
    text += "\n";

    // methods
    text += "## Methods\n\nA point whose direct delay is under a tenth of its input slew is counted apart and given "
            "in ps only. Relative errors are taken against the larger of the direct figure and 2 ps. Each method's "
            "histogram is drawn below its tables, in 5% bins.\n\n";
    const std::string stem = study_stem(data.kit, data.corner);
    for (const auto& method : result.methods) {
        text += method_tables(method) + "\n";
        if (!method.slug.empty())
            text += fmt::format("![{} histogram, {} at {}](plots/{})\n\n", method.method, data.kit, data.corner,
                                plot_name(stem, method.slug));
    }

    text += fit_tables(result);
    text += check_tables(result);
    text += playback_table(result);

    // fits
    text += "## Device sweeps\n\nEach output stack is swept with the full supply across it, one gate from 0 to VDD "
            "and the other held on. Vt0 and beta come from the square law fitted over |Vgs| from VDD/2 to VDD.\n\n"
            "| Cell | Stack | Swept gate | Net | Devices | Vt0 (V) | beta (mA/V^2) | Window points |\n"
            "|---|---|---|---|---|---:|---:|---:|\n";
    for (const auto& cell : data.cells) {
        const auto fits = result.fits.find(cell.name);
        if (fits == result.fits.end()) continue;
        for (const auto& stack : cell.stacks)
            for (const char* role : roles) {
                const bool data_role = std::string(role) == "data";
                const SquareLawFit& fit = fits->second.at({stack.side, role});
                const double sign = stack.side == "pull_up" ? -1 : 1;
                text += fmt::format("| {} | {} | {} | {} | {} | {:+.4f} | {:.4f} | {} |\n", cell.name, stack.side,
                                    role, data_role ? stack.data_gate : stack.enable_gate,
                                    data_role ? stack.data_devices : stack.enable_devices, sign * fit.vt0,
                                    fit.beta * 1e3, fit.points);
            }
    }

    // answers
    text += "\n## Answer\n\n";
    for (const auto& method : result.methods) {
        if (method.slug.empty()) continue;
        const auto slews = method.slew_points();
        const auto answer = slew_answer(slews);
        const auto below = std::count_if(slews.begin(), slews.end(), [&](const SlewPoint& p) {
            return answer && !p.error.apart && p.slew <= *answer;
        });
        text += answer ? fmt::format("- {}: at least 90% of the {} points up to an input slew of {:.1f} ps lie within "
                                     "20%.\n",
                                     method.method, below, *answer * 1e12)
                       : fmt::format("- {}: none, no input slew has 90% of the points up to it within 20%.\n",
                                     method.method);
    }
    return text;
}

std::string describe_commit(const std::filesystem::path& root) {
    const std::string quoted = "'" + root.string() + "'";
    std::string hash = run_command(fmt::format("git -C {} rev-parse --short=7 HEAD 2>/dev/null", quoted));
    while (!hash.empty() && std::isspace(static_cast<unsigned char>(hash.back()))) hash.pop_back();
    if (hash.empty()) throw Error(fmt::format("git gives no commit for {}", root.string()));
    const std::string changes =
        run_command(fmt::format("git -C {} status --porcelain --untracked-files=no -- . ':(exclude)reports' 2>/dev/null",
                                quoted));
    return changes.empty() ? hash : hash + " plus uncommitted changes";
}

int study(const StudyOptions& options) {
    const KitConfig config = load_kit_config(options.root, options.kit);
    const auto lib_dir = options.lib_dir.empty() ? options.build / "liberty" / config.kit : options.lib_dir;
    const auto data_of = [&](const std::string& corner) {
        return options.build / "runs" / config.kit / corner / "study.json";
    };
    std::vector<std::string> corners = options.corners;
    if (corners.empty()) {
        for (const auto& corner : config.corners)
            if (std::filesystem::exists(data_of(corner.name))) corners.push_back(corner.name);
        if (corners.empty())
            throw Error(fmt::format("no study.json of {} under {}; uxtri characterise writes it", config.kit,
                                    (options.build / "runs" / config.kit).string()));
    }
    const std::string commit = describe_commit(options.root);
    if (!std::filesystem::exists(options.pending))
        throw Error(fmt::format("{} is missing, so no miss can be told from a listed one", options.pending.string()));
    const auto pending = parse_pending(read_text(options.pending), options.pending.string());

    bool passed = true;
    for (const auto& corner : corners) {
        config.corner(corner);
        const StudyData data = read_study_data(data_of(corner));
        if (data.kit != config.kit || data.corner != corner)
            throw Error(fmt::format("{} holds {} at {}", data_of(corner).string(), data.kit, data.corner));
        const auto library_path = lib_dir / fmt::format("{}__{}.lib", config.kit, corner);
        const Library written = read_liberty(library_path);
        const std::string digest = inputs_digest(options.root, config, corner);
        if (written.inputs_digest != digest)
            throw Error(fmt::format("{} names inputs digest '{}', and today's inputs give {}; characterise {} again",
                                    library_path.string(), written.inputs_digest, digest, corner));
        const auto verdict_path = between_verdict_path(options.build, config.kit, corner);
        if (!std::filesystem::exists(verdict_path))
            throw Error(fmt::format("{} is missing: uxtri between runs before the study, which reports its verdict",
                                    verdict_path.string()));
        const BetweenVerdict between = parse_between_verdict(read_text(verdict_path), verdict_path.string());
        if (between.library_sha256 != file_sha256(library_path))
            throw Error(fmt::format("{} judged another library than {}; run uxtri between again",
                                    verdict_path.string(), library_path.string()));

        StudyResult result = run_study(data, written);
        result.inputs_digest = digest;
        result.between = between;
        play_back(result, options.root, options.build / "runs" / config.kit / corner / "playback",
                  config.corner(corner).temp);
        judge_checks(result, pending);

        const std::string command = fmt::format("uxtri study --kit {} --corner {}", config.kit, corner);
        const std::string report = study_report(result, command, commit);
        const std::string stem = study_stem(config.kit, corner);
        const auto path = options.out / (stem + ".md");
        write_file_atomic(path, report);
        // XML comments may not hold the options' double hyphens
        draw_histograms(result, options.out / "plots", stem, fmt::format("`{}` at commit {}", command, commit),
                        fmt::format("uxtri study of kit {} at corner {}, from {}.gp, at commit {}", config.kit, corner,
                                    stem, commit));

        std::cout << fmt::format("{} {}: study of {} cells\n", config.kit, corner, data.cells.size());
        for (const auto& method : result.methods) {
            const auto all = method.errors();
            std::cout << fmt::format("\n{} against the direct {}\n\n{}answer: {}\n", method.method,
                                     method.compared_with, render_summary(summarize(all)),
                                     slew_answer_text(slew_answer(method.slew_points()), all));
        }
        std::size_t played = 0;
        for (const auto& item : result.playback) played += !playback_miss(item);
        std::cout << fmt::format("\nplayback: {} of {} method figures equal their formula within {:g}%\n", played,
                                 result.playback.size(), playback_bound_pct);
        for (const auto& listed : result.listed) std::cout << "listed: " << listed << "\n";
        for (const auto& failure : result.failures) std::cout << "FAIL: " << failure << "\n";
        std::cout << fmt::format("between: {} of {} points within the bound{}\n", between.passed, between.points,
                                 between.pass() ? "" : fmt::format(", FAIL {}", between.error));
        std::cout << fmt::format("\n{} {}: study {}, report {}\n", config.kit, corner,
                                 result.passed() ? "pass" : "FAIL", path.string());
        if (!result.passed()) passed = false;
    }
    return passed ? 0 : 1;
}

}  // namespace uxtri
