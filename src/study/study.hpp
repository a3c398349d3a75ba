#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <optional>

#include "liberty/model.hpp"
#include "util/pending.hpp"
#include "study/baseline.hpp"
#include "study/between_verdict.hpp"
#include "study/method_fits.hpp"
#include "study/playback.hpp"
#include "study/statistics.hpp"
#include "study/study_data.hpp"

namespace uxtri {

// One method's errors at every point of a kit and corner
struct MethodErrors {
    std::string method;           // "Liberty table, delay"
    std::string compared_with;    // "50% delay"
    std::string slug;             // file name of its plot, empty for the baseline's rows
    struct Entry {
        std::string cell, arc, edge;
        double slew = 0;          // s, input
        PointError error;
    };
    std::vector<Entry> entries;

    std::vector<PointError> errors() const;
    std::vector<SlewPoint> slew_points() const;
};

// A second simulation of a device-run figure and its bound
struct DeviceCheck {
    std::string cell, what;
    double value = 0, reference = 0;
    std::string unit;
    bool passed = false;
    std::string key;       // a miss with a key may stand in signoff/pending under it
};

// The device runs' Z-end charges against the written Z capacitance of the same side state, and
// the switching charge against that of ramps twice as long
constexpr double charge_zcap_bound_pct = 5;
constexpr double charge_ramp_bound_pct = 1;

// The Z-end charges of the charge runs against the Z capacitance of the same side state, a stack
// with its enable gate off and its data gate on beside the opposite stack with both off, and
// the switching charge of every edge against that of ramps twice as long.
std::vector<DeviceCheck> charge_checks(const CellStudy& cell, double vdd, const std::string& kit,
                                       const std::string& corner);

struct StudyResult {
    StudyData data;
    std::vector<MethodErrors> methods;     // the baseline's two rows, then every method and variant
    std::vector<BaselineRow> baseline;
    std::vector<std::string> failures;     // why a gate, a fit, a check or the study itself failed
    std::map<std::string, CellFits> fits;
    std::vector<EdgeFits> edges;
    std::vector<DeviceCheck> checks;
    std::vector<PlaybackItem> playback;    // filled by play_back
    std::vector<std::string> listed;       // misses that stand in signoff/pending, which fail nothing
    std::string inputs_digest;             // of the session's library
    std::optional<BetweenVerdict> between;  // of the same library; none fails the report's gate

    bool passed() const { return failures.empty() && between && between->pass(); }
};

// Section headings of the two gates in the report, each followed by a "Verdict: **pass**" line
constexpr const char* baseline_heading = "## Baseline: the written tables at the study points";
constexpr const char* between_heading = "## Between grid points";

// The baseline rows against the written library, each method's fits and errors, the checks of
// the device runs and the playback items. Cells the session refused, or that the library lacks,
// are failures, and so is a method whose fit fails for a cell.
StudyResult run_study(const StudyData& data, const Library& written);

// Plays every item back in ngspice in folder, adds each miss to the failures, and checks the
// level-1 device of every closed-form edge against the swept stack's own current.
void play_back(StudyResult& result, const std::filesystem::path& root, const std::filesystem::path& folder,
               double temperature);

// Sorts the failed checks into failures and, where a row of the pending list names their key,
// listed misses. A project row of the kind that names no miss of this kit and corner is a failure.
void judge_checks(StudyResult& result, const std::vector<PendingRow>& pending);

// Keys of the checks whose miss may be listed, uxtri:CHECK:KIT/CORNER/CELL/ITEM
constexpr const char* check_kinds[] = {"level1-current", "charge-zcap", "charge-ramp"};
std::string check_key(const std::string& check, const std::string& kit, const std::string& corner,
                      const std::string& cell, const std::string& item);
std::string level1_key(const std::string& kit, const std::string& corner, const std::string& cell,
                       const std::string& arc, bool rise);

// The Markdown report; command and commit name what made it.
std::string study_report(const StudyResult& result, const std::string& command, const std::string& commit);

struct StudyOptions {
    std::filesystem::path root = ".";
    std::filesystem::path build = "build";
    std::string kit;
    std::vector<std::string> corners;      // empty: every corner with a study.json
    std::filesystem::path lib_dir;         // default BUILD/liberty/KIT
    std::filesystem::path out = "reports";
    std::filesystem::path pending = "signoff/pending";
};

// Prints each method's summary and the baseline verdict and writes OUT/study_KIT_CORNER.md with
// the between run's verdict (BUILD/between/KIT/CORNER/verdict.txt). Throws Error when the
// library names other inputs than today's, or when the verdict is missing or belongs to another
// library. Returns 0 when every study point of every corner lies within the baseline bound and
// every between run passed.
int study(const StudyOptions& options);

// The commit of the tree under root, with " plus uncommitted changes" when it is not clean.
// The reports folder is left out, because each kit's report would otherwise stamp the next one.
// Throws Error when git cannot tell.
std::string describe_commit(const std::filesystem::path& root);

}  // namespace uxtri
