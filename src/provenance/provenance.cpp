#include "provenance/provenance.hpp"

#include <algorithm>
#include <iostream>
#include <sstream>

#include <fmt/format.h>

#include "error.hpp"
#include "kit/inputs.hpp"
#include "kit/kit_config.hpp"
#include "study/study.hpp"
#include "util/digest.hpp"
#include "util/text.hpp"

namespace uxtri {

namespace fs = std::filesystem;

ReportVerdicts report_verdicts(std::string_view text, const std::string& source) {
    std::vector<std::string> lines;
    std::istringstream in{std::string(text)};
    for (std::string line; std::getline(in, line);) lines.push_back(line);

    const auto verdict_below = [&](const std::string& heading) {
        const auto at = std::find(lines.begin(), lines.end(), heading);
        if (at == lines.end()) throw Error(fmt::format("{}: no section '{}'", source, heading));
        for (auto line = at + 1; line != lines.end() && line->rfind("## ", 0) != 0; ++line) {
            if (line->rfind("Verdict:", 0) != 0) continue;
            const std::string prefix = "Verdict: **", suffix = "**";
            if (line->rfind(prefix, 0) != 0 || line->size() <= prefix.size() + suffix.size() ||
                line->compare(line->size() - suffix.size(), suffix.size(), suffix) != 0)
                throw Error(fmt::format("{}: garbled verdict line under '{}': {}", source, heading, *line));
            return line->substr(prefix.size(), line->size() - prefix.size() - suffix.size());
        }
        throw Error(fmt::format("{}: no verdict under '{}'", source, heading));
    };
    return {verdict_below(baseline_heading), verdict_below(between_heading)};
}

std::vector<std::string> configured_kits(const fs::path& root) {
    std::vector<std::string> kits;
    if (!fs::is_directory(root / "cells")) throw Error(fmt::format("{} is missing", (root / "cells").string()));
    for (const auto& entry : fs::directory_iterator(root / "cells"))
        if (entry.is_regular_file() && entry.path().extension() == ".toml") kits.push_back(entry.path().stem().string());
    std::sort(kits.begin(), kits.end());
    if (kits.empty()) throw Error(fmt::format("no kit in {}", (root / "cells").string()));
    return kits;
}

namespace {

// A generated file against the digest, and a study report's gate verdicts too
ProvenanceItem judge_file(const fs::path& root, const fs::path& file, const std::string& digest, bool study) {
    ProvenanceItem item{file.generic_string(), false, ""};
    try {
        const std::string text = read_text(root / file);
        const std::string named = named_digest(text, item.file);
        if (named != digest) {
            item.message = fmt::format("{}: names inputs digest {}, and today's inputs give {}", item.file, named, digest);
            return item;
        }
        if (study) {
            const ReportVerdicts verdicts = report_verdicts(text, item.file);
            if (verdicts.baseline != "pass" || verdicts.between != "pass") {
                item.message = fmt::format("{}: records the baseline gate as {} and the between gate as {}", item.file,
                                           verdicts.baseline, verdicts.between);
                return item;
            }
        }
    } catch (const Error& e) {
        item.message = e.what();
        return item;
    }
    item.passed = true;
    item.message = fmt::format("{}: names {}{}", item.file, digest, study ? ", both gates pass" : "");
    return item;
}

}  // namespace

std::vector<ProvenanceItem> check_provenance(const fs::path& root, const std::vector<std::string>& kits,
                                             const std::vector<PendingRow>& pending) {
    std::vector<ProvenanceItem> items;
    for (const auto& kit : kits) {
        const KitConfig config = load_kit_config(root, kit);
        for (const auto& corner : config.corners) {
            const std::string digest = inputs_digest(root, config, corner.name);
            const std::string present = fmt::format("{}:liberty:{}/present", kit, corner.name);
            const auto listed = std::find_if(pending.begin(), pending.end(),
                                             [&](const PendingRow& row) { return key_matches(row.key, present); });
            const fs::path study = fs::path("reports") / fmt::format("study_{}_{}.md", kit, corner.name);
            const fs::path files[] = {fs::path("liberty") / kit / fmt::format("{}__{}.lib", kit, corner.name), study,
                                      fs::path("reports") / fmt::format("paths_{}_{}.md", kit, corner.name)};
            for (const auto& file : files) {
                if (fs::exists(root / file))
                    items.push_back(judge_file(root, file, digest, file == study));
                else if (listed != pending.end())
                    items.push_back({file.generic_string(), true,
                                     fmt::format("{}: absent, the corner is left out under {}", file.generic_string(),
                                                 listed->key)});
                else
                    items.push_back({file.generic_string(), false, fmt::format("{} is missing", file.generic_string())});
            }
        }
    }
    return items;
}

int provenance(const ProvenanceOptions& options) {
    const std::vector<std::string> kits = options.kits.empty() ? configured_kits(options.root) : options.kits;

    if (options.list) {
        const std::string ngspice = ngspice_version();
        for (const auto& kit : kits) {
            const KitConfig config = load_kit_config(options.root, kit);
            for (const auto& corner : config.corners) {
                const auto files = session_inputs(options.root, config, corner.name);
                std::cout << fmt::format("{} {}: {} files and {}, digest {}\n", kit, corner.name, files.size(), ngspice,
                                         inputs_digest(files, ngspice));
                for (const auto& file : files) std::cout << fmt::format("  {}  {}\n", file_sha256(file.path), file.name);
            }
        }
        return 0;
    }

    if (!fs::exists(options.root / options.pending))
        throw Error(fmt::format("{} is missing, so no left-out corner can be told from a missing one",
                                (options.root / options.pending).string()));
    const auto pending = parse_pending(read_text(options.root / options.pending), options.pending.string());
    const auto items = check_provenance(options.root, kits, pending);
    std::size_t failed = 0;
    for (const auto& item : items) {
        std::cout << fmt::format("{:<4}  {}\n", item.passed ? "ok" : "FAIL", item.message);
        failed += !item.passed;
    }
    if (items.empty()) throw Error("no configured corner, so there is nothing to hold to its inputs");
    if (failed > 0) {
        std::cout << fmt::format("provenance: {} of {} committed files are stale or missing; run make libraries, "
                                 "then make install-libraries, and commit the libraries and reports\n",
                                 failed, items.size());
        return 1;
    }
    std::cout << fmt::format("provenance: all {} committed libraries, study reports and path reports name today's "
                             "inputs\n",
                             items.size());
    return 0;
}

}  // namespace uxtri
