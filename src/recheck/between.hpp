#pragma once

#include <cstddef>
#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "characterise/characterise.hpp"
#include "kit/kit_config.hpp"
#include "liberty/model.hpp"

namespace uxtri {

// Points of a between run, simulated as the grid of a session of their own (increasing).
struct BetweenPoints {
    std::vector<double> slews;   // s
    std::vector<double> loads;   // F
};

// The fixed points of the CI run: the upper ends and the midpoints of the grid's three slowest
// slew intervals, at the midpoints of its two lowest load intervals. Throws Error for a grid too
// short to give them.
BetweenPoints between_points(const CellSpec& spec);

// The centre of every grid cell: the geometric mean of neighbouring slews and of neighbouring
// loads. Throws Error for an axis of fewer than two points or one that does not increase.
BetweenPoints grid_centres(const CellSpec& spec);

constexpr double between_bound_pct = 5;
constexpr double between_bound_s = 2e-12;

// A grid cell whose centre lies past this share of the bound is split.
constexpr double centre_mark = 0.8;

// How far a table value lies from the direct run, as a share of the larger of 5% of the direct
// run and 2 ps. A share above 1 misses the bound.
double bound_share(double table, double direct);

// The interpolation error (table less direct) that the curvature along each axis gives at a point
// inside grid cell (i, j), from second divided differences of the grid values around it, because
// OpenSTA interpolates linearly in each index. NaN for an axis of two points.
struct AxisErrors {
    double slew = 0, load = 0;   // s
};
AxisErrors axis_errors(const Table& table, std::size_t i, std::size_t j, double slew, double load);

// Whether the load axis gives the larger part, so that a load splits the grid cell first
bool load_splits_first(const AxisErrors& parts);

struct BetweenRow {
    std::string cell, arc, quantity, edge;
    std::string timing_type;
    std::size_t slew_index = 0, load_index = 0;   // place in the points' grid
    double slew = 0, load = 0;
    double table = 0, direct = 0;
    double share = 0;
    bool fixed_case = false;
    std::string problem;
    std::optional<AxisErrors> axes;               // centres past the mark only

    bool pass() const { return problem.empty() && share <= 1; }
};

// Every delay and slew of the data and enable arcs of the direct cell, simulated at the points,
// against the written cell's tables looked up there. A missing written arc or table, or a point
// the lookup refuses, gives a row with its problem.
std::vector<BetweenRow> compare_tables(const Cell& direct, const Cell& written, const BetweenPoints& points);

// The rows past the mark, worst first. A row with a problem counts as the worst, and equal shares
// keep the order of cell, arc, quantity, edge, slew and load.
std::vector<BetweenRow> rows_past(const std::vector<BetweenRow>& rows, double mark);

// One row in words, for the study report
std::string describe_between_row(const BetweenRow& row);

struct BetweenResult {
    std::vector<BetweenRow> rows;
    std::vector<std::string> refusals;
    std::vector<std::string> notes;
    std::size_t points = 0;   // all the rows the run should have judged

    std::size_t passed() const;
};

// The cells of a finished session against the written cells (in the same order) at the
// session's own grid. A cell the session failed or the assembly refuses is refused by name, with
// all its rows counted as unjudged.
void judge_session(const SessionRun& run, const std::vector<const Cell*>& written, BetweenResult& out,
                   bool fixed_case = false);

struct BetweenOptions {
    std::filesystem::path root = ".";
    std::filesystem::path build = "build";
    std::string kit;
    std::vector<std::string> corners;   // empty: every corner with a library in lib_dir
    std::filesystem::path lib_dir;      // default BUILD/liberty/KIT
    bool every_cell = false;            // the centre of every grid cell instead of the fixed points
    int jobs = 1;
    ProgressMode progress = ProgressMode::none;
};

// Simulates every cell of the written library at its between points, and the kit's fixed cases,
// and holds every delay and slew of the data and enable arcs to the table looked up there, within
// 5% or 2 ps. With every_cell it simulates the centre of every grid cell instead and prints each
// centre past 0.8 of the bound with the slew and load that split its grid cell. Returns 0 when
// every point holds.
int between(const BetweenOptions& options);

}  // namespace uxtri
