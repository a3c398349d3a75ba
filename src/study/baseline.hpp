#pragma once

#include <string>
#include <vector>

#include "liberty/model.hpp"
#include "study/study_data.hpp"

namespace uxtri {

// The written tables at the study points must lie within this of the direct run.
constexpr double baseline_bound_pct = 5;
constexpr double baseline_bound_s = 2e-12;

struct BaselineRow {
    std::string cell;
    StudyMeasure point;
    std::string quantity;           // delay, slew
    double table = 0;               // s, looked up as OpenSTA does
    double direct = 0;              // s
    bool pass = false;
    std::string problem;            // why the table could not be read there
};

// Every study point's delay and slew, looked up in the cell's written data or enable arc.
// A point that cannot be looked up comes back failed with its problem set.
std::vector<BaselineRow> baseline_rows(const Cell& written, const std::vector<StudyMeasure>& points);

// The row furthest past the bound: the largest error as a share of what the bound allows there.
// Throws Error for an empty list.
const BaselineRow& worst_baseline_row(const std::vector<BaselineRow>& rows);

// "CELL: enable arc, rise delay at 836.0 ps and 4.519 fF: 12.59 ps in the table against 14.00 ps
// direct (-1.41 ps, -10.07%)", or the cell and the row's problem
std::string describe_row(const BaselineRow& row);

// How far a row lies past its bound, 1 at the bound itself; a row with a problem is infinitely far.
double baseline_excess(const BaselineRow& row);

}  // namespace uxtri
