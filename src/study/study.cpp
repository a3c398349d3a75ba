#include "study/study.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>

#include <fmt/format.h>

#include "error.hpp"
#include "kit/kit_config.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "methods/closed_form.hpp"

namespace uxtri {

namespace {

const char* const sides[] = {"pull_down", "pull_up"};
const char* const roles[] = {"data", "enable"};

// Input slew bands of the breakdown, s
constexpr double slew_bands[] = {0, 0.1e-9, 0.3e-9, 1e-9, 1e-6};

std::string edge_name(bool rise) { return rise ? "rise" : "fall"; }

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
    std::vector<PointError> all;
    for (const auto& e : method.entries) all.push_back(e.error);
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

}  // namespace

CellFits fit_cell(const CellStudy& cell, double vdd) {
    CellFits fits;
    for (const char* side : sides) {
        const auto found = std::find_if(cell.stacks.begin(), cell.stacks.end(),
                                        [&](const StackSweeps& s) { return s.side == side; });
        if (found == cell.stacks.end()) throw Error(fmt::format("{}: no {} stack was swept", cell.name, side));
        for (const char* role : roles) {
            const SweepCurve& curve = std::string(role) == "data" ? found->data : found->enable;
            try {
                fits[{side, role}] = fit_square_law(curve.gate, curve.current, vdd);
            } catch (const Error& e) {
                throw Error(fmt::format("{}: {} stack, {} gate swept: {}", cell.name, side, role, e.what()));
            }
        }
    }
    return fits;
}

double closed_form_transition(const CellFits& fits, const StudyMeasure& point, double vdd) {
    const auto found = fits.find({point.rise ? "pull_up" : "pull_down", point.arc});
    if (found == fits.end())
        throw Error(fmt::format("no fit for the {} arc's {} edge", point.arc, edge_name(point.rise)));
    const SquareLawFit& fit = found->second;
    return point.rise ? rise_time(point.load, fit.beta, -fit.vt0, vdd) : fall_time(point.load, fit.beta, fit.vt0, vdd);
}

StudyResult run_study(const StudyData& data, const Library& written) {
    StudyResult result;
    result.data = data;
    for (const auto& refused : data.refused) result.failures.push_back("refused by the session: " + refused);

    MethodErrors table_delay{"Liberty table, delay", "50% delay", {}};
    MethodErrors table_slew{"Liberty table, slew", "slew at the library's thresholds", {}};
    MethodErrors closed_form{"Closed form", "10 to 90% transition", {}};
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

        // closed form
        const CellFits fits = fit_cell(cell, data.vdd);
        result.fits[cell.name] = fits;
        for (const auto& point : cell.points)
            closed_form.entries.push_back({cell.name, point.arc, edge_name(point.rise), point.slew,
                                           point_error(closed_form_transition(fits, point, data.vdd), point.transition,
                                                       point.delay, point.slew)});
    }
    result.methods = {table_delay, table_slew, closed_form};
    return result;
}

std::string study_report(const StudyResult& result, const std::string& command, const std::string& commit) {
    const StudyData& data = result.data;
    std::string text = fmt::format("Generated by `{}` at commit {}, from the session of `{}`.\n\n", command, commit,
                                   data.session);
    text += fmt::format("# Study of {} at {}\n\n", data.kit, data.corner);
    // one transient per point of each arc and output edge
    text += fmt::format("The session drew {} points per cell, arc and output edge with seed {} and simulated them in "
                        "{} transients.\n\n",
                        data.study_transients / 4, data.seed, data.study_transients);

    // baseline
    text += "## Baseline: the written tables at the study points\n\n";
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

    // methods
    text += "## Methods\n\nA point whose direct delay is under a tenth of its input slew is counted apart and given "
            "in ps only. Relative errors are taken against the larger of the direct figure and 2 ps.\n\n";
    for (const auto& method : result.methods) text += method_tables(method) + "\n";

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
    return text;
}

std::string describe_commit(const std::filesystem::path& root) {
    const std::string quoted = "'" + root.string() + "'";
    std::string hash = run_command(fmt::format("git -C {} rev-parse --short=7 HEAD 2>/dev/null", quoted));
    while (!hash.empty() && std::isspace(static_cast<unsigned char>(hash.back()))) hash.pop_back();
    if (hash.empty()) throw Error(fmt::format("git gives no commit for {}", root.string()));
    const std::string changes =
        run_command(fmt::format("git -C {} status --porcelain --untracked-files=no 2>/dev/null", quoted));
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

    bool passed = true;
    for (const auto& corner : corners) {
        config.corner(corner);
        const StudyData data = read_study_data(data_of(corner));
        if (data.kit != config.kit || data.corner != corner)
            throw Error(fmt::format("{} holds {} at {}", data_of(corner).string(), data.kit, data.corner));
        const Library written = read_liberty(lib_dir / fmt::format("{}__{}.lib", config.kit, corner));
        const StudyResult result = run_study(data, written);

        const std::string command = fmt::format("uxtri study --kit {} --corner {}", config.kit, corner);
        const std::string report = study_report(result, command, commit);
        const auto path = options.out / fmt::format("study_{}_{}.md", config.kit, corner);
        write_file_atomic(path, report);

        std::cout << fmt::format("{} {}: study of {} cells\n", config.kit, corner, data.cells.size());
        for (const auto& method : result.methods) {
            std::vector<PointError> all;
            for (const auto& e : method.entries) all.push_back(e.error);
            std::cout << fmt::format("\n{} against the direct {}\n\n{}", method.method, method.compared_with,
                                     render_summary(summarize(all)));
        }
        for (const auto& failure : result.failures) std::cout << "FAIL: " << failure << "\n";
        std::cout << fmt::format("\n{} {}: baseline {}, report {}\n", config.kit, corner,
                                 result.failures.empty() ? "pass" : "FAIL", path.string());
        if (!result.failures.empty()) passed = false;
    }
    return passed ? 0 : 1;
}

}  // namespace uxtri
