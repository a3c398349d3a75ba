#include "study/between_verdict.hpp"

#include <algorithm>
#include <charconv>
#include <map>
#include <vector>
#include <sstream>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

std::filesystem::path between_verdict_path(const std::filesystem::path& build, const std::string& kit,
                                           const std::string& corner) {
    return build / "between" / kit / corner / "verdict.txt";
}

std::string write_between_verdict(const BetweenVerdict& verdict) {
    std::string text = "# uxtri between, one corner\n";
    text += fmt::format("library = {}\n", verdict.library);
    text += fmt::format("library_sha256 = {}\n", verdict.library_sha256);
    text += fmt::format("points = {}\n", verdict.points);
    text += fmt::format("passed = {}\n", verdict.passed);
    text += fmt::format("refusals = {}\n", verdict.refusals);
    text += fmt::format("worst_share = {:.6f}\n", verdict.worst_share);
    text += fmt::format("worst = {}\n", verdict.worst);
    text += fmt::format("error = {}\n", verdict.error);
    text += fmt::format("verdict = {}\n", verdict.pass() ? "pass" : "fail");
    return text;
}

namespace {

std::size_t count_of(const std::string& value, const std::string& key, const std::string& where) {
    std::size_t out = 0;
    const auto [end, status] = std::from_chars(value.data(), value.data() + value.size(), out);
    if (status != std::errc() || end != value.data() + value.size())
        throw Error(fmt::format("{}: {} = '{}' is not a count", where, key, value));
    return out;
}

}  // namespace

BetweenVerdict parse_between_verdict(std::string_view text, const std::string& source) {
    static const std::vector<std::string> keys = {"library", "library_sha256", "points", "passed", "refusals",
                                                  "worst_share", "worst", "error", "verdict"};
    std::map<std::string, std::string> values;
    std::istringstream in{std::string(text)};
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        if (line.empty() || line[0] == '#') continue;
        const auto equals = line.find(" = ");
        const std::string where = fmt::format("{}:{}", source, number);
        if (equals == std::string::npos) throw Error(fmt::format("{}: not a 'key = value' line: {}", where, line));
        const std::string key = line.substr(0, equals);
        if (std::find(keys.begin(), keys.end(), key) == keys.end()) throw Error(fmt::format("{}: unknown key '{}'", where, key));
        if (!values.emplace(key, line.substr(equals + 3)).second)
            throw Error(fmt::format("{}: '{}' given twice", where, key));
    }
    for (const auto& key : keys)
        if (!values.count(key)) throw Error(fmt::format("{}: no '{}' line", source, key));

    BetweenVerdict verdict;
    verdict.library = values["library"];
    verdict.library_sha256 = values["library_sha256"];
    verdict.points = count_of(values["points"], "points", source);
    verdict.passed = count_of(values["passed"], "passed", source);
    verdict.refusals = count_of(values["refusals"], "refusals", source);
    const std::string& share = values["worst_share"];
    const auto [end, status] = std::from_chars(share.data(), share.data() + share.size(), verdict.worst_share);
    if (status != std::errc() || end != share.data() + share.size())
        throw Error(fmt::format("{}: worst_share = '{}' is not a number", source, share));
    verdict.worst = values["worst"];
    verdict.error = values["error"];
    const bool unread = verdict.library_sha256 == "none" && !verdict.error.empty();
    if (!unread && (verdict.library_sha256.size() != 64 ||
                    verdict.library_sha256.find_first_not_of("0123456789abcdef") != std::string::npos))
        throw Error(fmt::format("{}: library_sha256 = '{}' is not a SHA-256", source, verdict.library_sha256));
    if (verdict.passed > verdict.points)
        throw Error(fmt::format("{}: {} passed of {} points", source, verdict.passed, verdict.points));
    const std::string& said = values["verdict"];
    if (said != "pass" && said != "fail") throw Error(fmt::format("{}: verdict = '{}'", source, said));
    if ((said == "pass") != verdict.pass())
        throw Error(fmt::format("{}: verdict = {} disagrees with its figures", source, said));
    return verdict;
}

}  // namespace uxtri
