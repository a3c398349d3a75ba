#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "liberty/model.hpp"
#include "methods/square_law.hpp"
#include "study/baseline.hpp"
#include "study/statistics.hpp"
#include "study/study_data.hpp"

namespace uxtri {

// Square-law fits of a cell's stacks, keyed by side (pull_down, pull_up) and swept gate (data, enable)
using CellFits = std::map<std::pair<std::string, std::string>, SquareLawFit>;

// Throws Error naming the cell, stack and sweep when a fit fails or a stack is missing.
CellFits fit_cell(const CellStudy& cell, double vdd);

// The closed form's 10 to 90% transition at a point: the output's rising edge from the pull-up
// stack, the falling edge from the pull-down, with the fits of the arc's own swept gate, and C_L
// equal to the load index, which already holds the Z capacitance.
double closed_form_transition(const CellFits& fits, const StudyMeasure& point, double vdd);

// One method's errors at every point of a kit and corner
struct MethodErrors {
    std::string method;           // "Liberty table, delay"
    std::string compared_with;    // "50% delay"
    struct Entry {
        std::string cell, arc, edge;
        double slew = 0;          // s, input
        PointError error;
    };
    std::vector<Entry> entries;
};

struct StudyResult {
    StudyData data;
    std::vector<MethodErrors> methods;
    std::vector<BaselineRow> baseline;
    std::vector<std::string> failures;     // why the baseline gate or the study itself failed
    std::map<std::string, CellFits> fits;
};

// The baseline rows against the written library and each method's errors. Cells the session
// refused, or that the library lacks, are failures.
StudyResult run_study(const StudyData& data, const Library& written);

// The Markdown report; command and commit name what made it.
std::string study_report(const StudyResult& result, const std::string& command, const std::string& commit);

struct StudyOptions {
    std::filesystem::path root = ".";
    std::filesystem::path build = "build";
    std::string kit;
    std::vector<std::string> corners;      // empty: every corner with a study.json
    std::filesystem::path lib_dir;         // default BUILD/liberty/KIT
    std::filesystem::path out = "reports";
};

// Prints each method's summary and the baseline verdict and writes OUT/study_KIT_CORNER.md.
// Returns 0 when every study point of every corner lies within the baseline bound.
int study(const StudyOptions& options);

// The commit of the tree under root, with " plus uncommitted changes" when it is not clean.
// Throws Error when git cannot tell.
std::string describe_commit(const std::filesystem::path& root);

}  // namespace uxtri
