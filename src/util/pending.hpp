#pragma once

#include <string>
#include <string_view>
#include <vector>

namespace uxtri {

// One row of signoff/pending: a key (NAME:CHECK or NAME:CHECK:ITEM, * allowed) and its reason.
struct PendingRow {
    int line = 0;
    std::string key;
    std::string reason;

    bool is_tool() const { return reason.rfind("tool:", 0) == 0; }
};

// Throws Error naming the line for a row without a key or without a reason.
std::vector<PendingRow> parse_pending(std::string_view text, const std::string& source);

// Rows that hold back an accuracy gate (the reference median, a delay or slew table against
// ngspice, a bounded figure), other than the 'tool:' rows that record a fault of signoff.
std::vector<PendingRow> accuracy_rows(const std::vector<PendingRow>& rows);

// Glob match of a pending key against a report item's key; * matches any run of characters.
bool key_matches(std::string_view pattern, std::string_view key);

}  // namespace uxtri
