#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "recheck/pending.hpp"

namespace uxtri {

// A failed arcs item of signoff's report that a 'tool:' row holds open.
struct RecheckItem {
    std::string name;          // CELL/CORNER/KIND/ARC/EDGE[/between]
    std::string cell, corner;
    std::string kind;          // delay, slew, energy
    std::string arc;           // data, enable
    std::string edge;          // rise, fall (energy: both)
    std::string related_pin;   // energy items only
    double slew = 0;           // s
    double load = 0;           // F
    double table = 0;          // s, or J for energy
};

// Reads one item of the arcs check. Throws Error for an item it cannot read.
RecheckItem parse_recheck_item(const nlohmann::json& item);

// The arcs items of report that a 'tool:' row of kit names.
std::vector<RecheckItem> select_recheck_items(const nlohmann::json& report, const std::vector<PendingRow>& rows,
                                              const std::string& kit);

struct RecheckOptions {
    std::filesystem::path root = ".";
    std::filesystem::path build = "build";
    std::string kit;
    std::filesystem::path report;     // default build/signoff/KIT/report.json
    std::filesystem::path pending = "signoff/pending";
    int jobs = 1;
};

// Simulates the items again with the external capacitor of this design and holds each to
// 5% or 2 ps (energy: a factor of 1.35, as signoff). Returns 0 when every item passes.
int recheck(const RecheckOptions& options);

}  // namespace uxtri
