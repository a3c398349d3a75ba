#include "kit/netlist.hpp"

#include "error.hpp"

#include <fmt/format.h>

#include <charconv>
#include <cmath>
#include <fstream>
#include <optional>
#include <sstream>

namespace uxtri {

namespace {

std::string lower(std::string_view text) {
    std::string result(text);
    for (char& c : result)
        if (c >= 'A' && c <= 'Z')
            c = static_cast<char>(c - 'A' + 'a');
    return result;
}

bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }

std::vector<std::string> split_words(std::string_view text) {
    std::vector<std::string> words;
    std::size_t at = 0;
    while (at < text.size()) {
        while (at < text.size() && is_blank(text[at]))
            ++at;
        std::size_t start = at;
        while (at < text.size() && !is_blank(text[at]))
            ++at;
        if (at > start)
            words.emplace_back(text.substr(start, at - start));
    }
    return words;
}

std::string read_file(const std::filesystem::path& path, const char* what) {
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw InputError(fmt::format("cannot open {} {}", what, path.string()));
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad())
        throw InputError(fmt::format("cannot read {} {}", what, path.string()));
    return text.str();
}

// SPICE and CDL lines
class LogicalLines {
public:
    explicit LogicalLines(std::string_view text) : text_(text) {}

    // Next statement with its continuation lines joined and comments dropped
    std::optional<std::string> next() {
        std::optional<std::string> statement;
        while (at_ < text_.size()) {
            std::size_t end = text_.find('\n', at_);
            if (end == std::string_view::npos)
                end = text_.size();
            std::string_view line = text_.substr(at_, end - at_);

            std::string cleaned = strip_comment(line);
            std::size_t first = cleaned.find_first_not_of(" \t\r\f\v");
            if (first == std::string::npos || cleaned[first] == '*') {
                at_ = end + 1;
                continue;
            }

            if (cleaned[first] == '+') {
                at_ = end + 1;
                if (statement)
                    *statement += " " + cleaned.substr(first + 1);
                continue;
            }

            if (statement)
                return statement;
            statement = cleaned.substr(first);
            at_ = end + 1;
        }
        return statement;
    }

private:
    // A dollar sign starts a comment in CDL and ngspice when it opens the line or
    // follows a blank; elsewhere it can be part of a node name.
    static std::string strip_comment(std::string_view line) {
        for (std::size_t at = 0; at < line.size(); ++at)
            if (line[at] == '$' && (at == 0 || is_blank(line[at - 1])))
                return std::string(line.substr(0, at));
        return std::string(line);
    }

    std::string_view text_;
    std::size_t at_ = 0;
};

bool starts_with_keyword(const std::vector<std::string>& words, std::string_view keyword) {
    return !words.empty() && lower(words.front()) == keyword;
}

Device parse_device(const std::vector<std::string>& words, const std::string& cell, const std::string& source) {
    Device device;
    device.name = words.front();

    std::vector<std::string> positional;
    for (std::size_t index = 1; index < words.size(); ++index) {
        const std::string& word = words[index];
        std::size_t equals = word.find('=');
        if (equals != std::string::npos) {
            device.params[lower(word.substr(0, equals))] = word.substr(equals + 1);
        } else if (word != "/") {
            if (!device.params.empty())
                throw InputError(fmt::format("{}: device {} of cell {} has '{}' after its parameters", source,
                                             device.name, cell, word));
            positional.push_back(word);
        }
    }

    if (positional.size() != 5)
        throw InputError(fmt::format("{}: device {} of cell {} has {} nodes, a transistor has four (d g s b)",
                                     source, device.name, cell, positional.empty() ? 0 : positional.size() - 1));

    device.drain = positional[0];
    device.gate = positional[1];
    device.source = positional[2];
    device.bulk = positional[3];
    device.model = positional[4];
    return device;
}

}  // namespace

Subckt parse_subckt(std::string_view text, const std::string& cell, const std::string& source) {
    LogicalLines lines(text);

    // Header line
    std::optional<Subckt> subckt;
    while (auto line = lines.next()) {
        auto words = split_words(*line);
        if (words.size() >= 2 && starts_with_keyword(words, ".subckt") && words[1] == cell) {
            subckt.emplace();
            subckt->name = words[1];
            for (std::size_t index = 2; index < words.size(); ++index) {
                if (words[index].find('=') != std::string::npos || lower(words[index]) == "params:")
                    break;
                subckt->ports.push_back(words[index]);
            }
            break;
        }
    }
    if (!subckt)
        throw InputError(fmt::format("cell {} not found in {}", cell, source));

    // Body up to .ends
    while (auto line = lines.next()) {
        auto words = split_words(*line);
        if (starts_with_keyword(words, ".ends"))
            return *subckt;
        if (starts_with_keyword(words, ".subckt"))
            throw InputError(fmt::format("{}: cell {} has a nested .subckt {}, which is not read", source, cell,
                                         words.size() > 1 ? words[1] : ""));

        char kind = words.front().front();
        if (kind == 'X' || kind == 'x' || kind == 'M' || kind == 'm')
            subckt->devices.push_back(parse_device(words, cell, source));
    }
    throw InputError(fmt::format("{}: cell {} has no .ends", source, cell));
}

Subckt read_subckt(const std::filesystem::path& netlist, const std::string& cell) {
    return parse_subckt(read_file(netlist, "netlist"), cell, netlist.string());
}

double parse_lef_area(std::string_view text, const std::string& cell, const std::string& source) {
    // Words of the file, with # comments dropped
    std::vector<std::string> words;
    std::size_t at = 0;
    while (at < text.size()) {
        std::size_t end = text.find('\n', at);
        if (end == std::string_view::npos)
            end = text.size();
        std::string_view line = text.substr(at, end - at);
        std::size_t hash = line.find('#');
        if (hash != std::string_view::npos)
            line = line.substr(0, hash);
        for (auto& word : split_words(line))
            words.push_back(std::move(word));
        at = end + 1;
    }

    // The macro
    std::size_t index = 0;
    while (index + 1 < words.size() && !(words[index] == "MACRO" && words[index + 1] == cell))
        ++index;
    if (index + 1 >= words.size())
        throw InputError(fmt::format("cell {} not found in {}", cell, source));

    for (index += 2; index < words.size(); ++index) {
        if (words[index] == "END" && index + 1 < words.size() && words[index + 1] == cell)
            break;
        if (words[index] != "SIZE")
            continue;

        if (index + 3 >= words.size() || words[index + 2] != "BY")
            throw InputError(fmt::format("{}: MACRO {} has a SIZE that is not 'SIZE w BY h ;'", source, cell));
        double size[2] = {0, 0};
        for (int axis = 0; axis < 2; ++axis) {
            const std::string& word = words[index + 1 + 2 * axis];
            auto [end, error] = std::from_chars(word.data(), word.data() + word.size(), size[axis]);
            if (error != std::errc() || end != word.data() + word.size() || !std::isfinite(size[axis]) ||
                size[axis] <= 0)
                throw InputError(fmt::format("{}: MACRO {} has SIZE '{}', not a positive number", source, cell, word));
        }
        return size[0] * size[1];
    }
    throw InputError(fmt::format("{}: MACRO {} has no SIZE", source, cell));
}

double read_lef_area(const std::filesystem::path& lef, const std::string& cell) {
    return parse_lef_area(read_file(lef, "LEF file"), cell, lef.string());
}

bool is_plain_identifier(std::string_view name) {
    if (name.empty() || (name.front() >= '0' && name.front() <= '9'))
        return false;
    for (char c : name) {
        bool letter = (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z');
        bool digit = c >= '0' && c <= '9';
        if (!letter && !digit && c != '_')
            return false;
    }
    return true;
}

}  // namespace uxtri
