#include "recheck/between.hpp"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <iostream>
#include <mutex>
#include <optional>
#include <thread>

#include <fmt/format.h>

#include "characterise/assemble.hpp"
#include "characterise/characterise.hpp"
#include "error.hpp"
#include "liberty/lookup.hpp"
#include "liberty/reader.hpp"
#include "spice/checks.hpp"

namespace uxtri {

namespace {

constexpr double bound_pct = 5;
constexpr double bound_s = 2e-12;

// between points per cell
constexpr std::size_t slew_intervals = 3;   // slowest, each at its midpoint and upper end
constexpr std::size_t load_intervals = 2;   // lowest, each at its midpoint
constexpr std::size_t points_per_table = 2 * slew_intervals * load_intervals;

// two arcs, delay and slew, both edges
constexpr std::size_t tables_per_cell = 8;

struct PointRow {
    std::string cell, arc, quantity, edge;
    double slew = 0, load = 0;
    double table = 0, direct = 0;
    bool pass = false;
    std::string problem;
};

struct CornerResult {
    std::vector<PointRow> rows;
    std::vector<std::string> refusals;
    std::vector<std::string> notes;
    std::size_t points = 0;   // all the points the corner should have judged
    std::size_t passed = 0;
};

bool same_grid(const std::vector<double>& written, const std::vector<double>& grid) {
    if (written.size() != grid.size()) return false;
    for (std::size_t i = 0; i < grid.size(); ++i)
        if (std::abs(written[i] - grid[i]) > 1e-9 * std::abs(grid[i])) return false;
    return true;
}

// Every delay and slew of the data and enable arcs at the session's points.
void compare_cell(const Cell& direct, const Cell& written, const CellSpec& points, CornerResult& out) {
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
                        PointRow row;
                        row.cell = direct.name;
                        row.arc = label;
                        row.quantity = quantity;
                        row.edge = edge;
                        row.slew = points.slews[i];
                        row.load = points.loads[j];
                        ++out.points;
                        try {
                            if (missing) throw Error(*missing);
                            row.direct = timing_table(direct_arc, quantity, edge).values.at(i).at(j);
                            row.table = lookup(timing_table(*written_arc, quantity, edge), row.slew, row.load);
                            row.pass = within(row.table, row.direct, bound_pct, bound_s);
                        } catch (const std::exception& e) {
                            row.problem = e.what();
                        }
                        if (row.pass) ++out.passed;
                        out.rows.push_back(row);
                    }
    }
}

CornerResult run_corner(const BetweenOptions& options, const KitConfig& config, const std::filesystem::path& lib_dir,
                        const std::string& corner) {
    CornerResult out;
    const Library library = read_liberty(lib_dir / fmt::format("{}__{}.lib", config.kit, corner));
    if (library.cells.empty()) throw Error(fmt::format("library {} holds no cell", library.name));

    // Every cell of the library at its own between points, in one session.
    std::vector<CellSpec> specs;
    std::vector<const Cell*> written;
    for (const auto& cell : library.cells) {
        try {
            CellSpec spec = config.cell(cell.name, corner);
            const BetweenPoints points = between_points(spec);
            const Table& written_table = arc_of_type(output_pin(cell), "combinational", cell.name).cell_rise;
            if (!same_grid(written_table.index_1, spec.slews) || !same_grid(written_table.index_2, spec.loads))
                out.notes.push_back(fmt::format("{}: the written indexes are not the grid of {}, so the points "
                                                "need not lie halfway between its loads",
                                                cell.name, config.kit));
            spec.slews = points.slews;
            spec.loads = points.loads;
            specs.push_back(spec);
            written.push_back(&cell);
        } catch (const Error& e) {
            out.refusals.push_back(fmt::format("{}: {}", cell.name, e.what()));
            out.points += tables_per_cell * points_per_table;
        }
    }
    if (specs.empty()) return out;

    std::optional<SessionRun> run;
    try {
        run = run_session(options.root, options.build / "between" / config.kit / corner, config, corner, specs,
                          ArcSet::all, false);
    } catch (const Error& e) {
        for (const auto& spec : specs) {
            out.refusals.push_back(fmt::format("{}: the session failed: {}", spec.name, e.what()));
            out.points += tables_per_cell * spec.slews.size() * spec.loads.size();
        }
        return out;
    }

    for (std::size_t c = 0; c < specs.size(); ++c) {
        const std::size_t cell_points = tables_per_cell * specs[c].slews.size() * specs[c].loads.size();
        if (auto found = run->failed.find(static_cast<int>(c)); found != run->failed.end()) {
            out.refusals.push_back(found->second);
            out.points += cell_points;
            continue;
        }
        CellOutcome outcome;
        try {
            outcome = assemble_cell(run->setup, static_cast<int>(c), run->results, run->areas[c]);
        } catch (const Error& e) {
            outcome.errors.push_back(fmt::format("{}: {}", specs[c].name, e.what()));
        }
        if (!outcome.cell) {
            out.refusals.push_back(outcome.errors.empty() ? specs[c].name + ": refused" : outcome.errors.front());
            out.points += cell_points;
            continue;
        }
        compare_cell(*outcome.cell, *written[c], specs[c], out);
    }
    return out;
}

}  // namespace

BetweenPoints between_points(const CellSpec& spec) {
    const auto check = [&](const std::vector<double>& grid, const char* what, std::size_t intervals,
                           const char* needed) {
        if (grid.size() < intervals + 1)
            throw Error(fmt::format("{}: the grid has {} {}, and the between run needs {}", spec.name, grid.size(),
                                    what, needed));
        for (std::size_t i = 1; i < grid.size(); ++i)
            if (!(grid[i] > grid[i - 1]))
                throw Error(fmt::format("{}: the {} of the grid do not increase", spec.name, what));
    };
    check(spec.slews, "slews", slew_intervals, "four");
    check(spec.loads, "loads", load_intervals, "three");

    BetweenPoints points;
    for (std::size_t i = spec.slews.size() - slew_intervals; i < spec.slews.size(); ++i) {
        points.slews.push_back(0.5 * (spec.slews[i - 1] + spec.slews[i]));
        points.slews.push_back(spec.slews[i]);
    }
    for (std::size_t i = 1; i <= load_intervals; ++i) points.loads.push_back(0.5 * (spec.loads[i - 1] + spec.loads[i]));
    return points;
}

int between(const BetweenOptions& options) {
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

    std::vector<std::optional<CornerResult>> results(corners.size());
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
    bool whole = true;
    for (std::size_t k = 0; k < corners.size(); ++k) {
        std::cout << fmt::format("{} {}, library {}\n", config.kit, corners[k], library_of(corners[k]).string());
        if (!results[k]) {
            std::cout << fmt::format("FAIL: {}\n", errors[k]);
            whole = false;
            continue;
        }
        const CornerResult& result = *results[k];
        std::cout << fmt::format("{:<26} {:<28} {:<5} {:<4} {:>8} {:>7} {:>9} {:>9} {:>8} {:>8}  {}\n", "cell", "arc",
                                 "kind", "edge", "slew ps", "load fF", "table ps", "direct ps", "error ps", "error %",
                                 "verdict");
        for (const auto& row : result.rows) {
            const std::string head = fmt::format("{:<26} {:<28} {:<5} {:<4} {:>8.1f} {:>7.3f}", row.cell, row.arc,
                                                 row.quantity, row.edge, row.slew * 1e12, row.load * 1e15);
            if (!row.problem.empty()) {
                std::cout << fmt::format("{} FAIL: {}\n", head, row.problem);
                continue;
            }
            const double error = row.table - row.direct;
            std::cout << fmt::format("{} {:>9.2f} {:>9.2f} {:>+8.2f} {:>+8.2f}  {}\n", head, row.table * 1e12,
                                     row.direct * 1e12, error * 1e12, 100 * error / std::abs(row.direct),
                                     row.pass ? "pass" : "FAIL");
        }
        for (const auto& note : result.notes) std::cout << fmt::format("note: {}\n", note);
        for (const auto& refusal : result.refusals) std::cout << fmt::format("refused: {}\n", refusal);
        points += result.points;
        passed += result.passed;
    }
    std::cout << fmt::format("between: {} of {} points within 5% or 2 ps\n", passed, points);
    return whole && points > 0 && passed == points ? 0 : 1;
}

}  // namespace uxtri
