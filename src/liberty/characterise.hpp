#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "deck/session.hpp"

namespace uxtri {

struct CharacteriseOptions {
    std::filesystem::path root = ".";
    std::filesystem::path build = "build";
    std::string kit;
    std::vector<std::string> corners;    // empty: every corner of the kit
    std::vector<std::string> cells;      // empty: every cell of the kit
    ArcSet arcs = ArcSet::all;
    int jobs = 1;
};

// Runs one ngspice session per corner and writes build/liberty/KIT/KIT__CORNER.lib for each
// corner when every arc was asked for. Returns 0 when every cell of every corner passed.
int characterise(const CharacteriseOptions& options);

ArcSet parse_arc_set(const std::string& name);

}  // namespace uxtri
