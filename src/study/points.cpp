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
