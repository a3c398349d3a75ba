#include "kit/liberty_header.hpp"

#include "error.hpp"

#include <fmt/format.h>

#include <charconv>
#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <utility>
#include <vector>

namespace uxtri {

namespace {

enum class TokenKind { word, string, punct };

struct Token {
    TokenKind kind;
    std::string text;
    bool starts_line = false;

    bool is(std::string_view punct) const { return kind == TokenKind::punct && text == punct; }
};

// Liberty lexer
class Lexer {
public:
    Lexer(std::string_view text, const std::string& source) : text_(text), source_(source) {}

    std::optional<Token> next() {
        if (pending_) {
            auto token = std::move(pending_);
            pending_.reset();
            return token;
        }
        return scan();
    }

    const std::optional<Token>& peek() {
        if (!pending_)
            pending_ = scan();
        return pending_;
    }

private:
    std::optional<Token> scan() {
        bool starts_line = skip_blank();
        if (at_ >= text_.size())
            return std::nullopt;

        char c = text_[at_];
        if (c == '"') {
            ++at_;
            std::string value;
            while (at_ < text_.size() && text_[at_] != '"') {
                if (text_[at_] == '\\' && at_ + 1 < text_.size()) {
                    // A backslash before a line break only continues the string.
                    char after = text_[at_ + 1];
                    if (after == '\n' || after == '\r') {
                        at_ += 2;
                        if (after == '\r' && at_ < text_.size() && text_[at_] == '\n')
                            ++at_;
                        continue;
                    }
                    value += after;
                    at_ += 2;
                    continue;
                }
                value += text_[at_++];
            }
            if (at_ >= text_.size())
                throw InputError(fmt::format("{}: unterminated string in the Liberty header", source_));
            ++at_;
            return Token{TokenKind::string, std::move(value), starts_line};
        }

        if (is_punct(c)) {
            ++at_;
            return Token{TokenKind::punct, std::string(1, c), starts_line};
        }

        std::size_t start = at_;
        while (at_ < text_.size() && !is_space(text_[at_]) && !is_punct(text_[at_]) &&
               text_[at_] != '"' && !starts_comment(at_) && !is_continuation(at_))
            ++at_;
        return Token{TokenKind::word, std::string(text_.substr(start, at_ - start)), starts_line};
    }

    static bool is_space(char c) { return c == ' ' || c == '\t' || c == '\n' || c == '\r' || c == '\f'; }
    static bool is_punct(char c) {
        return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
    }

    bool starts_comment(std::size_t at) const {
        return at + 1 < text_.size() && text_[at] == '/' && text_[at + 1] == '*';
    }

    bool is_continuation(std::size_t at) const {
        if (text_[at] != '\\')
            return false;
        std::size_t after = at + 1;
        while (after < text_.size() && (text_[after] == ' ' || text_[after] == '\t'))
            ++after;
        return after >= text_.size() || text_[after] == '\n' || text_[after] == '\r';
    }

    // Skips blanks, comments and continued line ends, and tells whether a real
    // line end was passed.
    bool skip_blank() {
        bool line_end = false;
        while (at_ < text_.size()) {
            if (is_continuation(at_)) {
                at_ = text_.find('\n', at_);
                at_ = at_ == std::string_view::npos ? text_.size() : at_ + 1;
            } else if (is_space(text_[at_])) {
                line_end = line_end || text_[at_] == '\n';
                ++at_;
            } else if (starts_comment(at_)) {
                std::size_t end = text_.find("*/", at_ + 2);
                if (end == std::string_view::npos)
                    throw InputError(fmt::format("{}: unterminated comment in the Liberty header", source_));
                at_ = end + 2;
            } else {
                break;
            }
        }
        return line_end;
    }

    std::string_view text_;
    const std::string& source_;
    std::size_t at_ = 0;
    std::optional<Token> pending_;
};

// Statements of the header
struct Attribute {
    std::vector<std::string> values;
    bool complex = false;
};

std::map<std::string, Attribute> library_attributes(std::string_view text, const std::string& source) {
    Lexer lexer(text, source);
    std::map<std::string, Attribute> attributes;
    std::vector<std::string> groups;

    auto expect_more = [&]() {
        auto token = lexer.next();
        if (!token)
            throw InputError(fmt::format("{}: the Liberty header ends in the middle of a statement", source));
        return *token;
    };

    // Attributes count when they sit directly in the library group, or at the top
    // of a fragment that has no library group around it.
    auto at_library_level = [&]() {
        return groups.empty() || (groups.size() == 1 && groups.front() == "library");
    };

    while (auto token = lexer.next()) {
        if (token->is("}")) {
            if (!groups.empty())
                groups.pop_back();
            continue;
        }
        if (token->is(";"))
            continue;
        if (token->kind != TokenKind::word)
            throw InputError(fmt::format("{}: unexpected '{}' in the Liberty header", source, token->text));

        std::string name = token->text;
        Token after = expect_more();

        // Simple attribute. The value runs to the semicolon, or to the end of the
        // line because Liberty lets the semicolon go.
        if (after.is(":")) {
            std::string value;
            int words = 0;
            while (true) {
                const auto& next = lexer.peek();
                if (!next || next->is(";") || next->is("}") || (words > 0 && next->starts_line))
                    break;
                value += (words++ > 0 ? " " : "") + lexer.next()->text;
            }
            if (words == 0)
                throw InputError(fmt::format("{}: {} has no value", source, name));
            if (at_library_level())
                attributes[name] = Attribute{{value}, false};
            continue;
        }

        // Complex attribute or group
        if (after.is("(")) {
            std::vector<std::string> values;
            for (Token item = expect_more(); !item.is(")"); item = expect_more()) {
                if (item.is(","))
                    continue;
                if (item.kind == TokenKind::punct)
                    throw InputError(fmt::format("{}: unexpected '{}' in {}(...)", source, item.text, name));
                values.push_back(item.text);
            }

            const auto& next = lexer.peek();
            if (next && next->is("{")) {
                if (name == "cell")
                    break;
                lexer.next();
                groups.push_back(name);
                continue;
            }
            if (at_library_level())
                attributes[name] = Attribute{std::move(values), true};
            continue;
        }

        throw InputError(fmt::format("{}: expected ':' or '(' after {}, found '{}'", source, name, after.text));
    }

    return attributes;
}

// Values
double parse_number(const std::string& text, const std::string& attribute, const std::string& source) {
    double value = 0;
    const char* first = text.data();
    const char* last = first + text.size();
    if (!text.empty() && *first == '+')
        ++first;
    auto [end, error] = std::from_chars(first, last, value);
    if (error != std::errc() || end != last || !std::isfinite(value))
        throw InputError(fmt::format("{}: {} has value '{}', which is not a number", source, attribute, text));
    return value;
}

const Attribute& required(const std::map<std::string, Attribute>& attributes, const std::string& name,
                          const std::string& source) {
    auto found = attributes.find(name);
    if (found == attributes.end())
        throw InputError(fmt::format("{}: the Liberty header has no {}", source, name));
    return found->second;
}

std::string simple_value(const std::map<std::string, Attribute>& attributes, const std::string& name,
                         const std::string& source) {
    const Attribute& attribute = required(attributes, name, source);
    if (attribute.complex || attribute.values.size() != 1)
        throw InputError(fmt::format("{}: {} must be written as '{} : value;'", source, name, name));
    return attribute.values.front();
}

double percent(const std::map<std::string, Attribute>& attributes, const std::string& name,
               const std::string& source) {
    double value = parse_number(simple_value(attributes, name, source), name, source);
    if (value < 0 || value > 100)
        throw InputError(fmt::format("{}: {} is {}, outside 0 to 100", source, name, value));
    return value;
}

using UnitTable = std::vector<std::pair<std::string_view, double>>;

double unit_scale(const std::string& written, const UnitTable& table, const std::string& attribute,
                  const std::string& source) {
    for (const auto& [name, scale] : table)
        if (written == name)
            return scale;

    std::string known;
    for (const auto& [name, scale] : table)
        known += (known.empty() ? "" : ", ") + std::string(name);
    throw InputError(fmt::format("{}: {} is '{}', expected one of {}", source, attribute, written, known));
}

const UnitTable time_units = {{"1ps", 1e-12}, {"10ps", 1e-11}, {"100ps", 1e-10}, {"1ns", 1e-9}, {"1us", 1e-6}};
const UnitTable voltage_units = {{"1V", 1.0}, {"1mV", 1e-3}};
const UnitTable current_units = {{"1nA", 1e-9}, {"1uA", 1e-6}, {"1mA", 1e-3}, {"1A", 1.0}};
const UnitTable power_units = {{"1pW", 1e-12}, {"1nW", 1e-9}, {"1uW", 1e-6}, {"1mW", 1e-3}, {"1W", 1.0}};
const UnitTable resistance_units = {
    {"1ohm", 1.0}, {"10ohm", 10.0}, {"100ohm", 100.0}, {"1kohm", 1e3}, {"1Mohm", 1e6}};

std::string lower(std::string text) {
    for (char& c : text)
        if (c >= 'A' && c <= 'Z')
            c = static_cast<char>(c - 'A' + 'a');
    return text;
}

void check_band(double lower_pct, double upper_pct, const std::string& edge, const std::string& source) {
    if (lower_pct >= upper_pct)
        throw InputError(fmt::format("{}: slew_lower_threshold_pct_{} ({}) must be below "
                                     "slew_upper_threshold_pct_{} ({})",
                                     source, edge, lower_pct, edge, upper_pct));
}

}  // namespace

LibertyHeader parse_liberty_header(std::string_view text, const std::string& source) {
    auto attributes = library_attributes(text, source);
    LibertyHeader header;
    header.source = source;

    // Thresholds
    header.input_threshold_pct_rise = percent(attributes, "input_threshold_pct_rise", source);
    header.input_threshold_pct_fall = percent(attributes, "input_threshold_pct_fall", source);
    header.output_threshold_pct_rise = percent(attributes, "output_threshold_pct_rise", source);
    header.output_threshold_pct_fall = percent(attributes, "output_threshold_pct_fall", source);
    header.slew_lower_threshold_pct_rise = percent(attributes, "slew_lower_threshold_pct_rise", source);
    header.slew_lower_threshold_pct_fall = percent(attributes, "slew_lower_threshold_pct_fall", source);
    header.slew_upper_threshold_pct_rise = percent(attributes, "slew_upper_threshold_pct_rise", source);
    header.slew_upper_threshold_pct_fall = percent(attributes, "slew_upper_threshold_pct_fall", source);
    check_band(header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise, "rise", source);
    check_band(header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall, "fall", source);

    header.slew_derate_from_library =
        parse_number(simple_value(attributes, "slew_derate_from_library", source), "slew_derate_from_library", source);
    if (header.slew_derate_from_library <= 0)
        throw InputError(fmt::format("{}: slew_derate_from_library is {}, it must be positive", source,
                                     header.slew_derate_from_library));

    // Units
    header.time_unit = simple_value(attributes, "time_unit", source);
    header.time_scale = unit_scale(header.time_unit, time_units, "time_unit", source);
    header.voltage_unit = simple_value(attributes, "voltage_unit", source);
    header.voltage_scale = unit_scale(header.voltage_unit, voltage_units, "voltage_unit", source);
    header.current_unit = simple_value(attributes, "current_unit", source);
    header.current_scale = unit_scale(header.current_unit, current_units, "current_unit", source);
    header.leakage_power_unit = simple_value(attributes, "leakage_power_unit", source);
    header.leakage_power_scale =
        unit_scale(header.leakage_power_unit, power_units, "leakage_power_unit", source);
    header.pulling_resistance_unit = simple_value(attributes, "pulling_resistance_unit", source);
    header.resistance_scale =
        unit_scale(header.pulling_resistance_unit, resistance_units, "pulling_resistance_unit", source);

    // Capacitance
    const Attribute& load = required(attributes, "capacitive_load_unit", source);
    if (!load.complex || load.values.size() != 2)
        throw InputError(fmt::format("{}: capacitive_load_unit must be written as capacitive_load_unit(1, pf)",
                                     source));
    header.capacitive_load_value = parse_number(load.values[0], "capacitive_load_unit", source);
    if (header.capacitive_load_value <= 0)
        throw InputError(fmt::format("{}: capacitive_load_unit has a value of {}, it must be positive", source,
                                     header.capacitive_load_value));
    header.capacitive_load_name = lower(load.values[1]);
    if (header.capacitive_load_name == "ff")
        header.capacitance_scale = header.capacitive_load_value * 1e-15;
    else if (header.capacitive_load_name == "pf")
        header.capacitance_scale = header.capacitive_load_value * 1e-12;
    else
        throw InputError(fmt::format("{}: capacitive_load_unit is in '{}', expected ff or pf", source,
                                     load.values[1]));

    return header;
}

LibertyHeader read_liberty_header(const std::filesystem::path& path) {
    if (path.extension() == ".gz")
        throw InputError(fmt::format("{}: compressed Liberty is not read yet, unpack it first", path.string()));

    std::ifstream file(path);
    if (!file)
        throw InputError(fmt::format("cannot open Liberty file {}", path.string()));

    // Stop at the first cell group, because the kit files run to tens of MB and the
    // header is only the first few hundred lines.
    std::string text;
    std::string line;
    while (std::getline(file, line)) {
        std::size_t first = line.find_first_not_of(" \t");
        if (first != std::string::npos && line.compare(first, 4, "cell") == 0) {
            std::size_t after = line.find_first_not_of(" \t", first + 4);
            if (after != std::string::npos && line[after] == '(') {
                text += line;
                text += '\n';
                break;
            }
        }
        text += line;
        text += '\n';
    }
    if (file.bad())
        throw InputError(fmt::format("cannot read Liberty file {}", path.string()));

    return parse_liberty_header(text, path.string());
}

double ramp_threshold_time(const LibertyHeader& header, double table_slew) {
    return table_slew * header.slew_derate_from_library;
}

double ramp_full_time(const LibertyHeader& header, double table_slew, bool rising) {
    double lower_pct = rising ? header.slew_lower_threshold_pct_rise : header.slew_lower_threshold_pct_fall;
    double upper_pct = rising ? header.slew_upper_threshold_pct_rise : header.slew_upper_threshold_pct_fall;
    return ramp_threshold_time(header, table_slew) / ((upper_pct - lower_pct) / 100.0);
}

double table_transition(const LibertyHeader& header, double measured) {
    return measured / header.slew_derate_from_library;
}

}  // namespace uxtri
