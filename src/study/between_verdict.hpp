#pragma once

#include <cstddef>
#include <filesystem>
#include <string>
#include <string_view>

namespace uxtri {

// What `uxtri between` found at one corner, kept in its run folder for the study report.
struct BetweenVerdict {
    std::string library;            // the file it compared against
    std::string library_sha256;     // none when the run failed before reading it
    std::size_t points = 0;         // delays and slews the run should have judged
    std::size_t passed = 0;
    double worst_share = 0;         // of the bound
    std::string worst;              // the worst row in words
    std::size_t refusals = 0;       // cells refused or sessions failed
    std::string error;              // the corner's run failed whole

    bool pass() const { return error.empty() && points > 0 && passed == points && refusals == 0; }
};

std::filesystem::path between_verdict_path(const std::filesystem::path& build, const std::string& kit,
                                           const std::string& corner);

std::string write_between_verdict(const BetweenVerdict& verdict);

// Throws Error naming source for a missing key, an unknown key or a value that does not parse,
// and for a verdict line that disagrees with the figures.
BetweenVerdict parse_between_verdict(std::string_view text, const std::string& source);

}  // namespace uxtri
