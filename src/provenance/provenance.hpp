#pragma once

#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

#include "util/pending.hpp"

namespace uxtri {

// One committed file against today's inputs
struct ProvenanceItem {
    std::string file;            // under the project root
    bool passed = false;
    std::string message;         // the file, and why it fails or what it names
};

// The gate verdicts a study report records under its baseline and between headings, each the
// first "Verdict: **...**" line below its heading. Throws Error naming source for a missing
// heading or verdict line.
struct ReportVerdicts {
    std::string baseline, between;     // "pass" or what the report says instead
};
ReportVerdicts report_verdicts(std::string_view text, const std::string& source);

// Every configured corner of each kit: the committed library liberty/KIT/KIT__CORNER.lib, the
// study report reports/study_KIT_CORNER.md and the path report reports/paths_KIT_CORNER.md name
// today's inputs digest, and the study report records a pass of both gates. A corner that the
// pending list leaves out (KIT:liberty:CORNER/present) may lack all three files.
std::vector<ProvenanceItem> check_provenance(const std::filesystem::path& root, const std::vector<std::string>& kits,
                                             const std::vector<PendingRow>& pending);

// The kits of cells/*.toml under root, sorted
std::vector<std::string> configured_kits(const std::filesystem::path& root);

struct ProvenanceOptions {
    std::filesystem::path root = ".";
    std::vector<std::string> kits;               // empty: every cells/KIT.toml
    std::filesystem::path pending = "signoff/pending";
    bool list = false;                           // print the files of each digest instead
};

// Prints one line per committed file and fails naming each stale or missing one.
int provenance(const ProvenanceOptions& options);

}  // namespace uxtri
