#include "recheck/between.hpp"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <iostream>
#include <limits>
#include <map>
#include <optional>
#include <thread>
#include <tuple>

#include <fmt/format.h>

#include "characterise/assemble.hpp"
#include "characterise/characterise.hpp"
#include "error.hpp"
#include "liberty/lookup.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "study/between_verdict.hpp"
#include "util/digest.hpp"

namespace uxtri {

namespace {

// between points per cell
constexpr std::size_t slew_intervals = 3;   // slowest, each at its midpoint and upper end
constexpr std::size_t load_intervals = 2;   // lowest, each at its midpoint

// two arcs, delay and slew, both edges
constexpr std::size_t tables_per_cell = 8;

std::size_t rows_of(const CellSpec& spec) { return tables_per_cell * spec.slews.size() * spec.loads.size(); }

bool same_grid(const std::vector<double>& written, const std::vector<double>& grid) {
    if (written.size() != grid.size()) return false;
    for (std::size_t i = 0; i < grid.size(); ++i)
        if (std::abs(written[i] - grid[i]) > 1e-9 * std::abs(grid[i])) return false;
    return true;
}

void check_axis(const CellSpec& spec, const std::vector<double>& grid, const char* what, std::size_t least,
                const char* needed) {
    if (grid.size() < least)
        throw Error(fmt::format("{}: the grid has {} {}, and the between run needs {}", spec.name, grid.size(), what,
                                needed));
    for (std::size_t i = 1; i < grid.size(); ++i)
        if (!(grid[i] > grid[i - 1])) throw Error(fmt::format("{}: the {} of the grid do not increase", spec.name, what));
}

bool before(const BetweenRow& a, const BetweenRow& b) {
    const double share_a = a.problem.empty() ? a.share : std::numeric_limits<double>::infinity();
    const double share_b = b.problem.empty() ? b.share : std::numeric_limits<double>::infinity();
    if (share_a != share_b) return share_a > share_b;
    return std::tie(a.cell, a.arc, a.quantity, a.edge, a.slew_index, a.load_index) <
           std::tie(b.cell, b.arc, b.quantity, b.edge, b.slew_index, b.load_index);
}

}  // namespace

BetweenPoints between_points(const CellSpec& spec) {
    check_axis(spec, spec.slews, "slews", slew_intervals + 1, "four");
    check_axis(spec, spec.loads, "loads", load_intervals + 1, "three");

    BetweenPoints points;
    for (std::size_t i = spec.slews.size() - slew_intervals; i < spec.slews.size(); ++i) {
        points.slews.push_back(0.5 * (spec.slews[i - 1] + spec.slews[i]));
        points.slews.push_back(spec.slews[i]);
    }
    for (std::size_t i = 1; i <= load_intervals; ++i) points.loads.push_back(0.5 * (spec.loads[i - 1] + spec.loads[i]));
    return points;
}

BetweenPoints grid_centres(const CellSpec& spec) {
    check_axis(spec, spec.slews, "slews", 2, "two");
    check_axis(spec, spec.loads, "loads", 2, "two");

    BetweenPoints centres;
    for (std::size_t i = 1; i < spec.slews.size(); ++i) centres.slews.push_back(std::sqrt(spec.slews[i - 1] * spec.slews[i]));
    for (std::size_t j = 1; j < spec.loads.size(); ++j) centres.loads.push_back(std::sqrt(spec.loads[j - 1] * spec.loads[j]));
    return centres;
}

AxisErrors axis_errors(const Table& table, std::size_t i, std::size_t j, double slew, double load) {
    const auto& slews = table.index_1;
    const auto& loads = table.index_2;
    if (i + 1 >= slews.size() || j + 1 >= loads.size() || table.values.size() != slews.size())
        throw Error(fmt::format("grid cell ({}, {}) is not inside a table of {} by {}", i, j, slews.size(),
                                loads.size()));

    // the second derivative over interval k, the mean of the triples that hold it
    const auto second = [](const std::vector<double>& x, const auto& y, std::size_t k) {
        double sum = 0;
        int count = 0;
        for (std::size_t a = k == 0 ? 0 : k - 1; a <= k && a + 2 < x.size(); ++a) {
            const double left = (y(a + 1) - y(a)) / (x[a + 1] - x[a]);
            const double right = (y(a + 2) - y(a + 1)) / (x[a + 2] - x[a + 1]);
            sum += 2 * (right - left) / (x[a + 2] - x[a]);
            ++count;
        }
        return count ? sum / count : std::numeric_limits<double>::quiet_NaN();
    };

    double along_slew = 0, along_load = 0;
    for (std::size_t c : {j, j + 1}) along_slew += second(slews, [&](std::size_t a) { return table.values[a].at(c); }, i) / 2;
    for (std::size_t r : {i, i + 1})
        along_load += second(loads, [&](std::size_t b) { return table.values[r].at(b); }, j) / 2;

    // a chord less a curve with second derivative f'' is f'' (x - a) (b - x) / 2
    AxisErrors errors;
    errors.slew = along_slew * (slew - slews[i]) * (slews[i + 1] - slew) / 2;
    errors.load = along_load * (load - loads[j]) * (loads[j + 1] - load) / 2;
    return errors;
}

bool load_splits_first(const AxisErrors& parts) {
    if (std::isnan(parts.slew)) return true;
    return !std::isnan(parts.load) && std::abs(parts.load) > std::abs(parts.slew);
}

double bound_share(double table, double direct) {
    const double allowed = std::max(between_bound_pct / 100 * std::abs(direct), between_bound_s);
    return std::abs(table - direct) / allowed;
}

std::vector<BetweenRow> compare_tables(const Cell& direct, const Cell& written, const BetweenPoints& points) {
    std::vector<BetweenRow> rows;
    const Pin& direct_z = output_pin(direct);
    const Pin& written_z = output_pin(written);
    for (const std::string type : {"combinational", "three_state_enable"}) {
        const TimingArc& direct_arc = arc_of_type(direct_z, type, direct.name);
        const std::string label = fmt::format("{}-{} {}", direct_arc.related_pin, direct_z.name, type);
        std::optional<std::string> missing;
        const TimingArc* written_arc = nullptr;
        try {
            written_arc = &arc_of_type(written_z, type, written.name);
            if (written_arc->related_pin != direct_arc.related_pin)
                throw Error(fmt::format("{}: the written {} arc starts at {}, not {}", written.name, type,
                                        written_arc->related_pin, direct_arc.related_pin));
        } catch (const Error& e) {
            missing = e.what();
        }
        for (const std::string quantity : {"delay", "slew"})
            for (const std::string edge : {"rise", "fall"})
                for (std::size_t i = 0; i < points.slews.size(); ++i)
                    for (std::size_t j = 0; j < points.loads.size(); ++j) {
                        BetweenRow row;
                        row.cell = direct.name;
                        row.arc = label;
                        row.quantity = quantity;
                        row.edge = edge;
                        row.timing_type = type;
                        row.slew_index = i;
                        row.load_index = j;
                        row.slew = points.slews[i];
                        row.load = points.loads[j];
                        try {
                            if (missing) throw Error(*missing);
                            row.direct = timing_table(direct_arc, quantity, edge).values.at(i).at(j);
                            row.table = lookup(timing_table(*written_arc, quantity, edge), row.slew, row.load);
                            row.share = bound_share(row.table, row.direct);
                        } catch (const std::exception& e) {
                            row.problem = e.what();
                        }
                        rows.push_back(row);
                    }
    }
    return rows;
}

std::vector<BetweenRow> rows_past(const std::vector<BetweenRow>& rows, double mark) {
    std::vector<BetweenRow> past;
    for (const auto& row : rows)
        if (!row.problem.empty() || row.share > mark) past.push_back(row);
    std::sort(past.begin(), past.end(), before);
    return past;
}

std::size_t BetweenResult::passed() const {
    return static_cast<std::size_t>(std::count_if(rows.begin(), rows.end(), [](const BetweenRow& row) { return row.pass(); }));
}

void judge_session(const SessionRun& run, const std::vector<const Cell*>& written, BetweenResult& out,
                   bool fixed_case) {
    const auto& cells = run.setup.cells;
    if (written.size() != cells.size())
        throw Error(fmt::format("{} written cells for a session of {}", written.size(), cells.size()));
    for (std::size_t c = 0; c < cells.size(); ++c) {
        const CellSpec& spec = cells[c].spec;
        out.points += rows_of(spec);
        if (auto found = run.failed.find(static_cast<int>(c)); found != run.failed.end()) {
            out.refusals.push_back(found->second);
            continue;
        }
        CellOutcome outcome;
        try {
            outcome = assemble_cell(run.setup, static_cast<int>(c), run.results, run.areas.at(c));
        } catch (const Error& e) {
            outcome.errors.push_back(fmt::format("{}: {}", spec.name, e.what()));
        }
        if (!outcome.cell) {
            out.refusals.push_back(outcome.errors.empty() ? spec.name + ": refused" : outcome.errors.front());
            continue;
        }
        for (BetweenRow& row : compare_tables(*outcome.cell, *written[c], {spec.slews, spec.loads})) {
            row.fixed_case = fixed_case;
            out.rows.push_back(std::move(row));
        }
    }
}

namespace {

// Runs one session of the specs and judges it; a session that fails refuses all its cells.
void run_and_judge(const BetweenOptions& options, const KitConfig& config, const std::string& corner,
                   const std::filesystem::path& folder, const std::vector<CellSpec>& specs,
                   const std::vector<const Cell*>& written, const DriverWaveforms& waveforms, BetweenResult& out,
                   bool fixed_case, const std::string& label) {
    if (specs.empty()) return;
    try {
        const SessionRun run = run_session(options.root, folder, config, corner, specs, waveforms, ArcSet::all, false,
                                           false, fmt::format("{} {} {}", config.kit, corner, label));
        judge_session(run, written, out, fixed_case);
    } catch (const Error& e) {
        for (const auto& spec : specs) {
            out.refusals.push_back(fmt::format("{}: the session failed: {}", spec.name, e.what()));
            out.points += rows_of(spec);
        }
    }
}

BetweenResult run_corner(const BetweenOptions& options, const KitConfig& config, const std::filesystem::path& lib_dir,
                         const std::string& corner) {
    BetweenResult out;
    const Library library = read_liberty(lib_dir / fmt::format("{}__{}.lib", config.kit, corner));
    if (library.cells.empty()) throw Error(fmt::format("library {} holds no cell", library.name));
    const DriverWaveforms waveforms = library_waveforms(library);

    // Every cell of the library at its own points, in one session
    std::vector<CellSpec> specs;
    std::vector<const Cell*> written;
    for (const auto& cell : library.cells) {
        try {
            CellSpec spec = config.cell(cell.name, corner);
            const BetweenPoints points = options.every_cell ? grid_centres(spec) : between_points(spec);
            const Table& written_table = arc_of_type(output_pin(cell), "combinational", cell.name).cell_rise;
            if (!same_grid(written_table.index_1, spec.slews) || !same_grid(written_table.index_2, spec.loads))
                out.notes.push_back(fmt::format("{}: the written indexes are not the grid of {}, so the points "
                                                "need not lie between its grid points as planned",
                                                cell.name, config.kit));
            spec.slews = points.slews;
            spec.loads = points.loads;
            specs.push_back(spec);
            written.push_back(&cell);
        } catch (const Error& e) {
            out.refusals.push_back(fmt::format("{}: {}", cell.name, e.what()));
            out.points += tables_per_cell;
        }
    }
    const std::string folder = options.every_cell ? "centres" : "between";
    run_and_judge(options, config, corner, options.build / folder / config.kit / corner, specs, written, waveforms, out,
                  false, folder);

    // what each axis's curvature gives at the centres past the mark
    if (options.every_cell) {
        for (BetweenRow& row : out.rows) {
            if (!row.problem.empty() || row.share <= centre_mark) continue;
            const auto cell = std::find_if(library.cells.begin(), library.cells.end(),
                                           [&](const Cell& item) { return item.name == row.cell; });
            const Table& table = timing_table(arc_of_type(output_pin(*cell), row.timing_type, cell->name),
                                              row.quantity, row.edge);
            const CellSpec spec = config.cell(row.cell, corner);
            if (same_grid(table.index_1, spec.slews) && same_grid(table.index_2, spec.loads))
                row.axes = axis_errors(table, row.slew_index, row.load_index, row.slew, row.load);
        }
        return out;
    }

    // Fixed cases, each alone in a session of its one point
    int number = 0;
    for (const BetweenCase& point : config.between_cases) {
        if (point.corner != corner) continue;
        ++number;
        const auto cell = std::find_if(library.cells.begin(), library.cells.end(),
                                       [&](const Cell& item) { return item.name == point.cell; });
        if (cell == library.cells.end()) {
            out.notes.push_back(fmt::format("{}: not in the library, so its fixed case at {:.1f} ps and {:.3f} fF "
                                            "was not run",
                                            point.cell, point.slew * 1e12, point.load * 1e15));
            continue;
        }
        CellSpec spec = config.cell(point.cell, corner);
        spec.slews = {point.slew};
        spec.loads = {point.load};
        run_and_judge(options, config, corner,
                      options.build / folder / config.kit / corner / fmt::format("case_{}", number), {spec},
                      {&*cell}, waveforms, out, true, fmt::format("{} case {}", folder, number));
    }
    return out;
}

std::string row_head(const BetweenRow& row) {
    return fmt::format("{:<26} {:<28} {:<5} {:<4} {:>8.1f} {:>7.3f}", row.cell, row.arc, row.quantity, row.edge,
                       row.slew * 1e12, row.load * 1e15);
}

std::string row_figures(const BetweenRow& row) {
    if (!row.problem.empty()) return fmt::format("FAIL: {}", row.problem);
    const double error = row.table - row.direct;
    return fmt::format("{:>9.2f} {:>9.2f} {:>+8.2f} {:>+8.2f} {:>6.3f}  {}", row.table * 1e12, row.direct * 1e12,
                       error * 1e12, 100 * error / std::abs(row.direct), row.share, row.pass() ? "pass" : "FAIL");
}

constexpr const char* row_title = "{:<26} {:<28} {:<5} {:<4} {:>8} {:>7} {:>9} {:>9} {:>8} {:>8} {:>6}  {}\n";

void print_points(const BetweenResult& result) {
    std::cout << fmt::format(row_title, "cell", "arc", "kind", "edge", "slew ps", "load fF", "table ps", "direct ps",
                             "error ps", "error %", "share", "verdict");
    for (const auto& row : result.rows)
        std::cout << fmt::format("{} {}{}\n", row_head(row), row_figures(row), row.fixed_case ? "  (fixed case)" : "");
}

// The grid cells whose centres lie past the mark, with the slew and the load that split them
void print_centres(const BetweenResult& result, const KitConfig& config, const std::string& corner,
                   const std::filesystem::path& folder) {
    std::string every = fmt::format(row_title, "cell", "arc", "kind", "edge", "slew ps", "load fF", "table ps",
                                    "direct ps", "error ps", "error %", "share", "verdict");
    for (const auto& row : result.rows) every += fmt::format("{} {}\n", row_head(row), row_figures(row));
    std::filesystem::create_directories(folder);
    write_file_atomic(folder / "centres.txt", every);

    std::map<std::string, const BetweenRow*> worst;
    std::map<std::string, std::size_t> judged;
    for (const auto& row : result.rows) {
        ++judged[row.cell];
        const BetweenRow*& held = worst[row.cell];
        if (!held || before(row, *held)) held = &row;
    }
    std::cout << fmt::format("{:<26} {:>11} {:>8}  {}\n", "cell", "grid cells", "centres", "worst centre (share of the bound)");
    for (const auto& [cell, row] : worst) {
        const CellSpec spec = config.cell(cell, corner);
        const std::string share = row->problem.empty() ? fmt::format("{:.3f}", row->share) : "FAIL";
        std::cout << fmt::format("{:<26} {:>11} {:>8}  {}, {} {} {} at {:.1f} ps and {:.3f} fF\n", cell,
                                 (spec.slews.size() - 1) * (spec.loads.size() - 1), judged[cell], share, row->arc,
                                 row->quantity, row->edge, row->slew * 1e12, row->load * 1e15);
    }

    const auto past = rows_past(result.rows, centre_mark);
    std::cout << fmt::format("{} centres past {:g} of the bound, worst first (all of them in {})\n", past.size(),
                             centre_mark, (folder / "centres.txt").string());
    for (const auto& row : past) {
        std::cout << fmt::format("{} {}\n", row_head(row), row_figures(row));
        const CellSpec spec = config.cell(row.cell, corner);
        const std::size_t i = row.slew_index, j = row.load_index;
        const std::string slews = fmt::format("slews {:.1f}..{:.1f} ps at {:.1f} ps", spec.slews[i] * 1e12,
                                              spec.slews[i + 1] * 1e12, row.slew * 1e12);
        const std::string loads = fmt::format("loads {:.3f}..{:.3f} fF at {:.3f} fF", spec.loads[j] * 1e15,
                                              spec.loads[j + 1] * 1e15, row.load * 1e15);
        if (!row.axes) {
            std::cout << fmt::format("    split {}, or {}\n", slews, loads);
            continue;
        }
        const bool by_load = load_splits_first(*row.axes);
        std::cout << fmt::format("    split {}, or {} (curvature along the slews {:+.2f} ps, along the loads "
                                 "{:+.2f} ps)\n",
                                 by_load ? loads : slews, by_load ? slews : loads, row.axes->slew * 1e12,
                                 row.axes->load * 1e12);
    }
}

BetweenVerdict verdict_of(const std::optional<BetweenResult>& result, const std::string& error,
                          const std::filesystem::path& library) {
    BetweenVerdict verdict;
    verdict.library = library.string();
    verdict.library_sha256 = std::filesystem::exists(library) ? file_sha256(library) : "none";
    if (!result) {
        verdict.error = error.empty() ? "the run gave no result" : error;
        for (char& c : verdict.error)
            if (c == '\n') c = ' ';
        if (verdict.library_sha256 == "none") verdict.error += " (library unread)";
        return verdict;
    }
    verdict.points = result->points;
    verdict.passed = result->passed();
    verdict.refusals = result->refusals.size();
    const auto ranked = rows_past(result->rows, -std::numeric_limits<double>::infinity());
    if (!ranked.empty()) {
        const BetweenRow& row = ranked.front();
        verdict.worst_share = row.problem.empty() ? row.share : std::numeric_limits<double>::infinity();
        verdict.worst = describe_between_row(row);
    }
    return verdict;
}

void write_verdict(const BetweenVerdict& verdict, const std::filesystem::path& path) {
    std::filesystem::create_directories(path.parent_path());
    write_file_atomic(path, write_between_verdict(verdict));
}

}  // namespace

std::string describe_between_row(const BetweenRow& row) {
    if (!row.problem.empty()) return fmt::format("{}: {}", row.cell, row.problem);
    const double error = row.table - row.direct;
    return fmt::format("{}'s {}, {} {} at {:.1f} ps and {:.3f} fF{}: {:.2f} ps in the table against {:.2f} ps direct "
                       "({:+.2f} ps, {:+.2f}%, {:.3f} of the bound)",
                       row.cell, row.arc, row.edge, row.quantity, row.slew * 1e12, row.load * 1e15,
                       row.fixed_case ? " (fixed case)" : "", row.table * 1e12, row.direct * 1e12, error * 1e12,
                       100 * error / std::abs(row.direct), row.share);
}

int between(const BetweenOptions& options) {
    console().set_mode(options.progress, terminal_width());
    const KitConfig config = load_kit_config(options.root, options.kit);
    const auto lib_dir = options.lib_dir.empty() ? options.build / "liberty" / config.kit : options.lib_dir;
    const auto library_of = [&](const std::string& corner) {
        return lib_dir / fmt::format("{}__{}.lib", config.kit, corner);
    };

    std::vector<std::string> corners = options.corners;
    if (corners.empty()) {
        for (const auto& corner : config.corners)
            if (std::filesystem::exists(library_of(corner.name))) corners.push_back(corner.name);
        if (corners.empty())
            throw Error(fmt::format("no library of {} in {}, so there is nothing to compare", config.kit,
                                    lib_dir.string()));
    }
    for (const auto& corner : corners) config.corner(corner);

    // a verdict left from an earlier run must not stand for this one
    if (!options.every_cell)
        for (const auto& corner : corners) std::filesystem::remove(between_verdict_path(options.build, config.kit, corner));

    std::vector<std::optional<BetweenResult>> results(corners.size());
    std::vector<std::string> errors(corners.size());
    std::atomic<std::size_t> next{0};
    auto worker = [&] {
        for (std::size_t i; (i = next++) < corners.size();) {
            try {
                results[i] = run_corner(options, config, lib_dir, corners[i]);
            } catch (const std::exception& e) {
                errors[i] = e.what();
            }
        }
    };
    std::vector<std::thread> pool;
    for (int j = 0; j < std::max(1, std::min<int>(options.jobs, corners.size())); ++j) pool.emplace_back(worker);
    for (auto& t : pool) t.join();

    std::size_t points = 0, passed = 0;
    double worst = 0;
    bool whole = true;
    for (std::size_t k = 0; k < corners.size(); ++k) {
        std::cout << fmt::format("{} {}, library {}{}\n", config.kit, corners[k], library_of(corners[k]).string(),
                                 options.every_cell ? ", the centre of every grid cell" : "");
        if (!options.every_cell)
            write_verdict(verdict_of(results[k], errors[k], library_of(corners[k])),
                          between_verdict_path(options.build, config.kit, corners[k]));
        if (!results[k]) {
            std::cout << fmt::format("FAIL: {}\n", errors[k]);
            whole = false;
            continue;
        }
        const BetweenResult& result = *results[k];
        if (options.every_cell)
            print_centres(result, config, corners[k], options.build / "centres" / config.kit / corners[k]);
        else
            print_points(result);
        for (const auto& note : result.notes) std::cout << fmt::format("note: {}\n", note);
        for (const auto& refusal : result.refusals) std::cout << fmt::format("refused: {}\n", refusal);
        points += result.points;
        passed += result.passed();
        for (const auto& row : result.rows) worst = std::max(worst, row.problem.empty() ? row.share : std::numeric_limits<double>::infinity());
    }
    std::cout << fmt::format("{}: {} of {} {} within 5% or 2 ps, worst {:.3f} of the bound\n",
                             options.every_cell ? "every-cell" : "between", passed, points,
                             options.every_cell ? "centres" : "points", worst);
    return whole && points > 0 && passed == points ? 0 : 1;
}

}  // namespace uxtri
