#pragma once

#include <array>
#include <cstddef>
#include <cstdint>
#include <random>
#include <string>
#include <vector>

#include "kit/kit_config.hpp"

namespace uxtri {

constexpr int study_points_per_edge = 20;

// A point this close to a grid value on both axes (as a share of the grid value) is drawn again
constexpr double study_exclusion = 0.02;

// Draws of one point before the grid counts as too narrow to draw from
constexpr int study_draw_limit = 100;

// One transient of the study: every cell sees the same input slew, each with its own load.
struct StudyStep {
    std::string arc;               // data, enable
    bool rise = false;             // output edge
    int index = 0;                 // point number within the arc and edge
    double slew = 0;               // s
    std::vector<double> loads;     // F, per cell of the session
};

// Uniform numbers from a fixed seed, the same on every machine, because std's distributions
// may differ between standard libraries.
class SeededDraw {
public:
    explicit SeededDraw(std::uint64_t seed) : engine_(seed) {}
    double uniform();                                   // [0, 1)
    double log_uniform(double low, double high);        // [low, high)

private:
    std::mt19937_64 engine_;
};

// Within share of some value of the grid.
bool near_grid(double value, const std::vector<double>& grid, double share = study_exclusion);

// Grid points the methods are fitted on: the slew nearest the geometric mean of the first and
// last slew, and the lowest, middle and highest load, the middle nearest the geometric mean of
// the ends. Nearest is by ratio, and a tie goes to the lower value. Throws Error for an axis
// that is too short or not increasing.
std::size_t fit_slew_index(const std::vector<double>& slews);
std::array<std::size_t, 3> fit_load_indexes(const std::vector<double>& loads);

// The study's points for the cells of one session: for the data and the enable arc, each
// output edge, points_per_edge steps. Slews and loads are log-uniform inside each cell's
// grid. Throws Error for cells that do not share one slew grid and for a grid too narrow to
// draw from.
std::vector<StudyStep> draw_study_steps(const std::vector<CellSpec>& cells, std::uint64_t seed,
                                        int points_per_edge = study_points_per_edge);

}  // namespace uxtri
