#pragma once

#include <optional>
#include <string>
#include <vector>

#include "deck/session.hpp"
#include "liberty/model.hpp"
#include "spice/results.hpp"
#include "study/study_data.hpp"

namespace uxtri {

// One cross-check figure and its bound, for the run's report.
struct CheckFigure {
    std::string cell;
    std::string what;        // "disable 0 to Z", "Z capacitance"
    double value = 0;        // second method
    double reference = 0;    // the written figure
    std::string unit;        // ps, fF
    bool passed = false;
    bool gates = true;       // false: reported for comparison only
};

// The side state and charges behind one written rise or fall capacitance
struct PinTiming {
    char pin = 'a';              // a (data) or e (enable)
    std::string name;            // A, TE_B
    bool rising = true;
    int state = 0;
    double written = 0;          // F, charge to the far slew threshold over that part of the swing
    double mid = 0;              // F, the same to the input threshold
    double full_swing = 0;       // F, the pin's capacitance
};

struct CellOutcome {
    std::optional<Cell> cell;              // empty when the cell is refused
    std::vector<std::string> errors;       // why it is refused
    std::vector<CheckFigure> checks;
    std::vector<PinTiming> pin_timing;     // when the session ran the pin charges
    std::optional<CellStudy> study;        // when the session ran the study
};

// Turns one cell's measurements into its Liberty cell. area in um^2.
CellOutcome assemble_cell(const SessionSetup& setup, int index, const Results& results, double area);

// The enable start and end states of every enable point that was measured. A cell whose
// measurements failed is refused for those, but a wrong state is the likelier cause.
std::vector<std::string> enable_state_refusals(const SessionSetup& setup, int index, const Results& results);

// Enable and data pins of the four leakage states, as Liberty's when.
std::string leakage_when(const Family& family, int data, int enable_pin);

}  // namespace uxtri
