#include "spice/results.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

namespace {

std::string_view trim(std::string_view text) {
    const auto is_space = [](char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; };
    while (!text.empty() && is_space(text.front())) text.remove_prefix(1);
    while (!text.empty() && is_space(text.back())) text.remove_suffix(1);
    return text;
}

std::vector<std::string_view> split_lines(std::string_view text) {
    std::vector<std::string_view> lines;
    while (!text.empty()) {
        const auto end = text.find('\n');
        auto line = text.substr(0, end);
        if (!line.empty() && line.back() == '\r') line.remove_suffix(1);
        lines.push_back(line);
        if (end == std::string_view::npos) break;
        text.remove_prefix(end + 1);
    }
    return lines;
}

std::optional<int> parse_index(std::string_view text) {
    if (text.empty() || !std::all_of(text.begin(), text.end(),
                                     [](char c) { return c >= '0' && c <= '9'; }))
        return std::nullopt;
    int value = 0;
    const auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    if (error != std::errc() || end != text.data() + text.size()) return std::nullopt;
    return value;
}

bool is_word(std::string_view text) {
    return !text.empty() && std::all_of(text.begin(), text.end(), [](char c) {
        return (c >= 'a' && c <= 'z') || (c >= '0' && c <= '9');
    });
}

std::optional<double> parse_finite(std::string_view text) {
    if (!text.empty() && text.front() == '+') text.remove_prefix(1);
    if (text.empty()) return std::nullopt;
    double value = 0;
    const auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    if (error != std::errc() || end != text.data() + text.size() || !std::isfinite(value))
        return std::nullopt;
    return value;
}

bool is_name_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) != 0 || c == '_' || c == '.' || c == '#';
}

std::string lower(std::string_view text) {
    std::string out(text);
    for (auto& c : out) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return out;
}

// Splits a log line into name-like tokens, so that a failed measure c0_..._l5 does not
// also explain a line about c0_..._l50.
std::vector<std::string_view> name_tokens(std::string_view line) {
    std::vector<std::string_view> tokens;
    std::size_t pos = 0;
    while (pos < line.size()) {
        while (pos < line.size() && !is_name_char(line[pos])) ++pos;
        const auto start = pos;
        while (pos < line.size() && is_name_char(line[pos])) ++pos;
        if (pos > start) tokens.push_back(line.substr(start, pos - start));
    }
    return tokens;
}

std::string describe(const std::string& key) {
    const auto parsed = parse_measure_key(key);
    if (!parsed) return key;
    return fmt::format("{} {} {} at slew {}, load {}", parsed->arc, parsed->edge,
                       parsed->quantity, parsed->slew, parsed->load);
}

}  // namespace

std::string MeasureKey::str() const {
    return fmt::format("c{}_{}_{}_{}_s{}_l{}", cell, arc, edge, quantity, slew, load);
}

std::optional<MeasureKey> parse_measure_key(std::string_view name) {
    std::vector<std::string_view> parts;
    while (true) {
        const auto end = name.find('_');
        parts.push_back(name.substr(0, end));
        if (end == std::string_view::npos) break;
        name.remove_prefix(end + 1);
    }
    if (parts.size() != 6) return std::nullopt;

    const auto prefixed = [](std::string_view part, char prefix) -> std::optional<int> {
        if (part.empty() || part.front() != prefix) return std::nullopt;
        return parse_index(part.substr(1));
    };
    const auto cell = prefixed(parts[0], 'c');
    const auto slew = prefixed(parts[4], 's');
    const auto load = prefixed(parts[5], 'l');
    if (!cell || !slew || !load) return std::nullopt;
    if (!is_word(parts[1]) || !is_word(parts[2]) || !is_word(parts[3])) return std::nullopt;

    MeasureKey key;
    key.cell = *cell;
    key.arc = parts[1];
    key.edge = parts[2];
    key.quantity = parts[3];
    key.slew = *slew;
    key.load = *load;
    return key;
}

double Results::at(const std::string& key) const {
    const auto found = values.find(key);
    if (found == values.end()) throw Error(fmt::format("measurement {} is not in the results", key));
    return found->second;
}

Results parse_results(std::string_view text, const std::string& source) {
    Results results;
    int number = 0;
    for (const auto raw : split_lines(text)) {
        ++number;
        const auto line = trim(raw);
        if (line.empty()) continue;

        const auto fail = [&](std::string_view why) {
            throw Error(fmt::format("{}:{}: {}: '{}'", source, number, why, line));
        };

        const auto equals = line.find('=');
        if (equals == std::string_view::npos) fail("expected 'name = value'");
        const auto name = trim(line.substr(0, equals));
        if (name.empty() || !std::all_of(name.begin(), name.end(), is_name_char))
            fail("bad measurement name");
        const auto value = parse_finite(trim(line.substr(equals + 1)));
        if (!value) fail("value is not a finite number");

        const auto [slot, inserted] = results.values.emplace(std::string(name), *value);
        if (!inserted && slot->second != *value)
            fail(fmt::format("{} given twice with different values", name));
    }
    return results;
}

LogReport scan_log(std::string_view log) {
    LogReport report;
    const auto lines = split_lines(log);

    // failed measures first, as their follow-up errors may come earlier in the log
    constexpr std::string_view measure_tag = "error: measure";
    for (const auto line : lines) {
        const auto at = lower(line).find(measure_tag);
        if (at == std::string::npos) continue;
        const auto tokens = name_tokens(line.substr(at + measure_tag.size()));
        if (!tokens.empty()) report.failed_measures.emplace(tokens.front());
    }

    for (const auto line : lines) {
        const auto folded = lower(line);
        if (folded.find("error:") == std::string::npos) continue;
        if (folded.find(measure_tag) != std::string::npos) continue;
        const auto tokens = name_tokens(line);
        const bool explained = std::any_of(tokens.begin(), tokens.end(), [&](auto token) {
            return report.failed_measures.count(std::string(token)) != 0;
        });
        if (!explained) report.other_errors.emplace_back(trim(line));
    }
    return report;
}

std::map<int, std::string> failed_cells(const Results& results, const LogReport& log,
                                        const std::vector<std::vector<std::string>>& required,
                                        const std::vector<std::string>& names) {
    std::map<int, std::string> failed;
    for (std::size_t cell = 0; cell < required.size(); ++cell) {
        const auto& keys = required[cell];
        const auto missing = std::find_if(keys.begin(), keys.end(),
                                          [&](const auto& key) { return !results.has(key); });
        if (missing == keys.end()) continue;

        const auto name = cell < names.size() ? names[cell] : fmt::format("cell {}", cell);
        const auto reason = log.failed_measures.count(*missing) != 0
                                ? "ngspice could not measure it (measure failed)"
                                : "missing from results.txt";
        failed[static_cast<int>(cell)] = fmt::format("{}: {}: {}", name, describe(*missing), reason);
    }
    return failed;
}

}  // namespace uxtri
