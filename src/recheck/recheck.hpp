#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/assemble.hpp"
#include "liberty/model.hpp"
#include "util/pending.hpp"

namespace uxtri {

// A pending row whose reason starts with this has the item judged on our own simulation of the
// enable edge from a long-disabled start, since signoff's stimulus lets Z float before the ramp.
constexpr const char* held_start_reason = "tool: signoff's enable stimulus";

// A failed arcs item of signoff's report that a 'tool:' row holds open.
struct RecheckItem {
    std::string name;             // CELL/CORNER/KIND/ARC/EDGE[/between], or the row's key
    std::string cell, corner;
    std::string kind;             // delay, slew, energy, capacitance
    std::string arc;              // data, enable
    std::string from_pin;         // A, TE_B, TE (energy: the related pin; capacitance: the pin)
    std::string edge;             // rise, fall (energy: both)
    double slew = 0;              // s
    double load = 0;              // F, the capacitor signoff put on Z
    std::string stimulus;         // signoff's input edge: "a straight ramp" or "the library's driver waveform"
    double ngspice = 0;           // s, of the slowest side state; energy: J beyond leakage and load x VDD^2;
                                  // capacitance: F, the top of signoff's charge over swing
    std::optional<double> table;  // signoff's reading of the table at its own load, s or J; capacitance: F
    bool held_start = false;      // its row gives held_start_reason
    std::string problem;          // why the item cannot be judged; it then fails
};

// Reads one item of the arcs check. Throws Error for an item it cannot read.
RecheckItem parse_recheck_item(const nlohmann::json& item);

// The arcs items of report that a 'tool:' row of kit names. An item that does not parse, and
// a row that names no item, come back with their problem set, as does a held-start row on a data
// arc or an energy item.
std::vector<RecheckItem> select_recheck_items(const nlohmann::json& report, const std::vector<PendingRow>& rows,
                                              const std::string& kit);

// signoff's figure against the written table at signoff's slew and its load plus Z.
struct RecheckJudgement {
    double figure = 0;       // signoff's figure as compared (energy: less Z's C VDD^2)
    double table = 0;        // the written table looked up
    double lookup_load = 0;  // F
    double error_pct = 0;    // (table - figure) / |figure|
    bool pass = false;
};

// Throws Error when the cell, arc or table is missing, or the point lies past the lookup limits.
RecheckJudgement judge_recheck_item(const RecheckItem& item, const Library& library);

// Our held-start figure of an enable item (delay or slew, s) against the same table, load and
// bound. Throws Error as judge_recheck_item does, and for a data arc or an energy item.
RecheckJudgement judge_held_start(const RecheckItem& item, double figure, const Library& library);

// A capacitance item is judged by the kit buffer driving the real pin beside a linear capacitor of
// the written rise (fall) capacitance, in both side states. The written value stands for the side
// state whose pin is the slower to reach the far slew threshold, so that state's figure decides.
const CheckFigure& slower_side(const CheckFigure& state0, const CheckFigure& state1);

struct RecheckOptions {
    std::filesystem::path root = ".";
    std::filesystem::path build = "build";
    std::string kit;
    std::filesystem::path report;     // default build/signoff/KIT/report.json
    std::filesystem::path pending = "signoff/pending";
    std::filesystem::path lib_dir;    // default ROOT/liberty/KIT
    int jobs = 1;
};

// Judges every item against the written table (5% or 2 ps, energy a factor of 1.35). A
// held-start item is judged on our held-start simulation instead, with signoff's figure printed
// beside it. Returns 0 when every item passes.
int recheck(const RecheckOptions& options);

}  // namespace uxtri
