#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit_config.hpp"

namespace uxtri {

// Points of the between-grid run. The slews are the upper ends and the midpoints of the
// grid's three slowest slew intervals (six, increasing), and the loads are the midpoints of
// its two lowest load intervals. Throws Error for a grid too short to give them.
struct BetweenPoints {
    std::vector<double> slews;   // s
    std::vector<double> loads;   // F
};

BetweenPoints between_points(const CellSpec& spec);

struct BetweenOptions {
    std::filesystem::path root = ".";
    std::filesystem::path build = "build";
    std::string kit;
    std::vector<std::string> corners;   // empty: every corner with a library in lib_dir
    std::filesystem::path lib_dir;      // default BUILD/liberty/KIT
    int jobs = 1;
};

// Simulates every cell of the written library at its between points and holds every delay and
// slew of the data and enable arcs to the table looked up there, within 5% or 2 ps. Returns 0
// when every point passes.
int between(const BetweenOptions& options);

}  // namespace uxtri
