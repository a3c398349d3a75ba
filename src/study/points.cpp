#include "study/points.hpp"

#include <cmath>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

double SeededDraw::uniform() { return static_cast<double>(engine_() >> 11) * 0x1.0p-53; }

double SeededDraw::log_uniform(double low, double high) {
    return std::exp(std::log(low) + uniform() * (std::log(high) - std::log(low)));
}

bool near_grid(double value, const std::vector<double>& grid, double share) {
    for (double g : grid)
        if (std::abs(value - g) <= share * std::abs(g)) return true;
    return false;
}

namespace {

std::size_t nearest_geometric_mean(const std::vector<double>& axis, const char* what) {
    if (axis.size() < 3) throw Error(fmt::format("a fit needs three {}, the grid has {}", what, axis.size()));
    for (std::size_t i = 0; i < axis.size(); ++i)
        if (!(axis[i] > 0) || (i > 0 && !(axis[i] > axis[i - 1])))
            throw Error(fmt::format("the {} of the grid are not positive and increasing at {}", what, i));
    const double middle = 0.5 * (std::log(axis.front()) + std::log(axis.back()));
    // A value must be nearer by more than rounding to take the place of a lower one.
    std::size_t best = 0;
    for (std::size_t i = 1; i < axis.size(); ++i)
        if (std::abs(std::log(axis[i]) - middle) < std::abs(std::log(axis[best]) - middle) - 1e-12) best = i;
    return best;
}

}  // namespace

std::size_t fit_slew_index(const std::vector<double>& slews) { return nearest_geometric_mean(slews, "slews"); }

// An end of an increasing grid lies half its span from the geometric mean and every inner value
// nearer, so the middle load is never an end.
std::array<std::size_t, 3> fit_load_indexes(const std::vector<double>& loads) {
    return {0, nearest_geometric_mean(loads, "loads"), loads.size() - 1};
}

std::vector<StudyStep> draw_study_steps(const std::vector<CellSpec>& cells, std::uint64_t seed,
                                        int points_per_edge) {
    if (cells.empty()) throw Error("no cells to draw study points for");
    if (points_per_edge < 1) throw Error(fmt::format("{} study points per edge asked for", points_per_edge));
    const auto& slews = cells.front().slews;
    for (const auto& cell : cells) {
        if (cell.slews != slews)
            throw Error(fmt::format("{}: the cells of one study must share the slew grid", cell.name));
        for (const auto* axis : {&cell.slews, &cell.loads})
            if (axis->size() < 2 || !(axis->back() > axis->front()) || !(axis->front() > 0))
                throw Error(fmt::format("{}: a grid axis from {:g} to {:g} spans no range to draw from", cell.name,
                                        axis->front(), axis->back()));
    }

    SeededDraw draw(seed);
    std::vector<StudyStep> steps;
    for (const char* arc : {"data", "enable"})
        for (const bool rise : {true, false})
            for (int k = 0; k < points_per_edge; ++k) {
                StudyStep step;
                step.arc = arc;
                step.rise = rise;
                step.index = k;
                step.slew = draw.log_uniform(slews.front(), slews.back());
                const bool slew_on_grid = near_grid(step.slew, slews);
                for (const auto& cell : cells) {
                    // The slew is shared by the whole step, so only the load is drawn again.
                    int tries = 0;
                    double load;
                    do {
                        if (++tries > study_draw_limit)
                            throw Error(fmt::format("{}: {} draws at slew {:.4g} ns all fell within {:g}% of the "
                                                    "grid, which is too narrow to draw from",
                                                    cell.name, study_draw_limit, step.slew * 1e9,
                                                    100 * study_exclusion));
                        load = draw.log_uniform(cell.loads.front(), cell.loads.back());
                    } while (slew_on_grid && near_grid(load, cell.loads));
                    step.loads.push_back(load);
                }
                steps.push_back(std::move(step));
            }
    return steps;
}

}  // namespace uxtri
