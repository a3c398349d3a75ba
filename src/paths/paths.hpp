#pragma once

#include <filesystem>
#include <string>

#include "liberty/model.hpp"

namespace uxtri {

struct PathsOptions {
    std::filesystem::path root = ".";
    std::string kit;
    std::string corner;              // default $SIGNOFF_CORNER
    std::filesystem::path lib;       // default liberty/KIT/KIT__CORNER.lib
    std::filesystem::path header;    // default $SIGNOFF_HEADER
    std::filesystem::path netlist;   // default $SIGNOFF_NETLIST
    std::filesystem::path run;       // default $SIGNOFF_DIR, else build/paths/KIT/CORNER
    std::filesystem::path report;    // default RUN/paths_KIT_CORNER.md
    bool kit_models = false;         // models and netlist from cells/KIT.toml, as the sessions load them
};

// Times every path of paths/KIT.v in OpenSTA and in ngspice and prints the figures of
// signoff's paths bench. Returns 0 when every run ended cleanly.
int paths(const PathsOptions& options);

// The same bench on a library already read from its file, which OpenSTA reads again
int paths(const PathsOptions& options, const Library& library);

}  // namespace uxtri
