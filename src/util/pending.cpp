#include "util/pending.hpp"

#include <sstream>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

std::vector<PendingRow> parse_pending(std::string_view text, const std::string& source) {
    std::vector<PendingRow> rows;
    std::istringstream in{std::string(text)};
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        const auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '#') continue;
        const auto gap = line.find_first_of(" \t", first);
        PendingRow row;
        row.line = number;
        row.key = line.substr(first, gap == std::string::npos ? std::string::npos : gap - first);
        if (gap != std::string::npos) {
            const auto start = line.find_first_not_of(" \t", gap);
            if (start != std::string::npos) row.reason = line.substr(start);
        }
        if (row.key.find(':') == std::string::npos || row.key.front() == ':' || row.key.back() == ':')
            throw Error(fmt::format("{}:{}: '{}' is not a NAME:CHECK key", source, number, row.key));
        if (row.reason.empty())
            throw Error(fmt::format("{}:{}: row {} gives no reason", source, number, row.key));
        rows.push_back(row);
    }
    return rows;
}

std::vector<PendingRow> accuracy_rows(const std::vector<PendingRow>& rows) {
    std::vector<PendingRow> held;
    for (const auto& row : rows) {
        if (row.is_tool()) continue;
        const auto first = row.key.find(':');
        const auto second = row.key.find(':', first + 1);
        const std::string check = row.key.substr(first + 1, second == std::string::npos ? std::string::npos
                                                                                         : second - first - 1);
        if (check == "reference" || check == "arcs" || check == "goals" || check == "spec" || check == "*")
            held.push_back(row);
    }
    return held;
}

bool key_matches(std::string_view pattern, std::string_view key) {
    std::size_t p = 0, k = 0, star = std::string_view::npos, mark = 0;
    while (k < key.size()) {
        if (p < pattern.size() && pattern[p] == '*') {
            star = p++;
            mark = k;
        } else if (p < pattern.size() && pattern[p] == key[k]) {
            ++p;
            ++k;
        } else if (star != std::string_view::npos) {
            p = star + 1;
            k = ++mark;
        } else {
            return false;
        }
    }
    while (p < pattern.size() && pattern[p] == '*') ++p;
    return p == pattern.size();
}

}  // namespace uxtri
