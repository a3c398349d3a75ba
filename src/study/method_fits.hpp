#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "methods/load_line.hpp"
#include "methods/square_law.hpp"
#include "study/study_data.hpp"

namespace uxtri {

// Square-law fits of a cell's stacks, keyed by side (pull_down, pull_up) and swept gate (data, enable)
using CellFits = std::map<std::pair<std::string, std::string>, SquareLawFit>;

// Throws Error naming the cell, stack and sweep when a fit fails or a stack is missing.
CellFits fit_cell(const CellStudy& cell, double vdd);

// The closed form's 10 to 90% transition at a load index: the output's rising edge from the
// pull-up stack, the falling edge from the pull-down, with the fits of the arc's own swept gate,
// and C_L equal to the load index, which already holds the Z capacitance.
double closed_form_transition(const CellFits& fits, const std::string& arc, bool rise, double load, double vdd);

inline double closed_form_transition(const CellFits& fits, const StudyMeasure& point, double vdd) {
    return closed_form_transition(fits, point.arc, point.rise, point.load, vdd);
}

// The study's methods and variants, in report order
enum class Method { closed_form, closed_form_scaled, load_line, load_slew_line, switching_charge, switching_scaled };

constexpr Method all_methods[] = {Method::closed_form,      Method::closed_form_scaled, Method::load_line,
                                  Method::load_slew_line,   Method::switching_charge,   Method::switching_scaled};

std::string method_name(Method method);      // "Switching charge, back-fitted"
std::string method_slug(Method method);      // switching_scaled, for file names
bool predicts_transition(Method method);     // 10 to 90% transition, else 50% delay

// Switching charge of one output edge, from the device runs of its two stacks
struct SwitchingFigures {
    double charge = 0;          // C, Q_sw of the switching stack plus the opposite stack's Z-end charge
    double own_charge = 0;      // C, equation (1) alone
    double on_current = 0;      // A, switching stack, both gates on, VDD across
    double off_current = 0;     // A, opposite stack, its switching gate off, VDD across
};

// Q_sw of the output edge of an arc from the charge runs of ramp number run.
SwitchingFigures switching_figures(const CellStudy& cell, const std::string& arc, bool rise, int run = 0);

// Everything fitted for one cell, arc and output edge. A method whose fit failed is empty and
// has its reason in failures.
struct EdgeFits {
    std::string cell, arc;
    bool rise = false;
    std::vector<GridMeasure> fit_set;         // fit slew, three loads
    std::vector<GridMeasure> slew_set;        // first and last slew, three loads
    std::optional<SquareLawFit> square_law;
    std::optional<double> closed_form_scale;
    std::optional<LoadLine> load_line, load_slew_line;
    std::optional<SwitchingFigures> switching;
    std::optional<double> switching_scale;
    std::map<Method, std::string> failures;
};

// Fits every method of one edge. fits may be empty when the square-law fits failed, with that
// reason in square_law_failure.
EdgeFits fit_edge(const CellStudy& cell, const std::optional<CellFits>& fits, const std::string& square_law_failure,
                  const std::string& arc, bool rise, double vdd);

// A method's prediction at a load index and input slew. Empty when the method's fit failed.
std::optional<double> predict(const EdgeFits& edge, Method method, const CellStudy& cell, double load, double slew,
                              double vdd);

}  // namespace uxtri
