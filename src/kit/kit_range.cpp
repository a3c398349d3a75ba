#include "kit/kit_range.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <optional>
#include <string_view>
#include <vector>

#include <fmt/format.h>

#include "error.hpp"
#include "liberty/lexer.hpp"

namespace uxtri {

namespace {

using liberty::Lexer;
using liberty::Token;
using liberty::TokenKind;

// Statements
struct Attribute {
    std::string_view name;
    std::vector<std::string_view> values;
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string_view name;
    std::vector<std::string_view> args;
    int line = 0;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
};

// What the parser keeps of a group. Every group is parsed in full, but only the library's own
// attributes, its templates and the one cell asked for are stored.
enum class Keep { nothing, file, library, everything };

class Parser {
public:
    Parser(Lexer& lexer, const std::string& cell) : lexer_(lexer), cell_(cell) {}

    Group file() {
        Group top;
        top.line = 1;
        body(top, Keep::file, false);
        return top;
    }

private:
    Lexer& lexer_;
    const std::string& cell_;

    Keep child_keep(Keep keep, std::string_view name, const std::vector<std::string_view>& args) const {
        if (keep == Keep::file) return name == "library" ? Keep::library : Keep::nothing;
        if (keep != Keep::library) return keep;
        if (name == "lu_table_template") return Keep::everything;
        if (name == "cell" && args.size() == 1 && args.front() == cell_) return Keep::everything;
        return Keep::nothing;
    }

    // Statements up to the group's closing brace, or to the end of the file at the top.
    void body(Group& group, Keep keep, bool nested) {
        while (true) {
            const Token& token = lexer_.peek();
            if (token.kind == TokenKind::end) break;
            if (token.is('}')) {
                if (!nested) lexer_.fail(token.line, "'}' closes no group");
                lexer_.next();
                return;
            }
            if (token.is(';')) {
                lexer_.next();
                continue;
            }
            statement(group, keep);
        }
        if (nested)
            lexer_.fail(lexer_.line(),
                        fmt::format("group {} opened at line {} is not closed", group.name, group.line));
    }

    Token next_inside(std::string_view name, int line) {
        Token token = lexer_.next();
        if (token.kind == TokenKind::end) lexer_.fail(line, fmt::format("the file ends inside {}", name));
        return token;
    }

    void statement(Group& group, Keep keep) {
        const Token name = lexer_.next();
        if (name.kind != TokenKind::word) lexer_.fail(name.line, fmt::format("unexpected '{}'", name.text));
        const bool store = keep != Keep::nothing;
        const Token after = next_inside(name.text, name.line);

        // simple attribute, whose semicolon may be left off at the end of a line
        if (after.is(':')) {
            std::string value;
            std::string_view first;
            int words = 0;
            while (true) {
                const Token& item = lexer_.peek();
                if (item.kind == TokenKind::end || item.is(';') || item.is('}') || (words > 0 && item.starts_line))
                    break;
                if (item.is('{')) lexer_.fail(item.line, fmt::format("unexpected '{{' in the value of {}", name.text));
                if (store) {
                    if (words == 0) first = item.text;
                    value += fmt::format("{}{}", words > 0 ? " " : "", item.text);
                }
                ++words;
                lexer_.next();
            }
            if (words == 0) lexer_.fail(name.line, fmt::format("{} has no value", name.text));
            if (store)
                group.attributes.push_back(
                    {name.text, {words == 1 ? first : lexer_.keep(std::move(value))}, false, name.line});
            if (lexer_.peek().is(';')) lexer_.next();
            return;
        }

        if (!after.is('('))
            lexer_.fail(after.line, fmt::format("expected ':' or '(' after {}, found '{}'", name.text, after.text));
        std::vector<std::string_view> args;
        bool want_value = true;
        while (true) {
            const Token item = next_inside(name.text, name.line);
            if (item.is(')')) break;
            if (item.is(',') && !want_value) {
                want_value = true;
                continue;
            }
            if ((item.kind != TokenKind::word && item.kind != TokenKind::string) || !want_value)
                lexer_.fail(item.line, fmt::format("unexpected '{}' in {} (...)", item.text, name.text));
            args.push_back(item.text);
            want_value = false;
        }

        if (lexer_.peek().is('{')) {
            lexer_.next();
            const Keep inner = child_keep(keep, name.text, args);
            Group child;
            child.name = name.text;
            child.line = name.line;
            if (inner != Keep::nothing) child.args = std::move(args);
            body(child, inner, true);
            if (inner != Keep::nothing) group.groups.push_back(std::move(child));
            return;
        }
        if (store) group.attributes.push_back({name.text, std::move(args), true, name.line});
        if (lexer_.peek().is(';')) lexer_.next();
    }
};

// Values
const Attribute* attribute_of(const Group& group, std::string_view name) {
    for (const auto& attribute : group.attributes)
        if (attribute.name == name) return &attribute;
    return nullptr;
}

std::string_view text_of(const Group& group, std::string_view name) {
    const Attribute* found = attribute_of(group, name);
    return found && !found->complex && !found->values.empty() ? found->values.front() : std::string_view();
}

std::optional<double> number(std::string_view text) {
    while (!text.empty() && std::isspace(static_cast<unsigned char>(text.front()))) text.remove_prefix(1);
    while (!text.empty() && std::isspace(static_cast<unsigned char>(text.back()))) text.remove_suffix(1);
    if (!text.empty() && text.front() == '+') text.remove_prefix(1);
    double out = 0;
    const auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), out);
    if (text.empty() || error != std::errc() || end != text.data() + text.size() || !std::isfinite(out))
        return std::nullopt;
    return out;
}

struct Template {
    std::string_view variable_1, variable_2;
    bool has_variable_3 = false;
    const Attribute* index_1 = nullptr;
    const Attribute* index_2 = nullptr;
};

class Reader {
public:
    Reader(const std::string& source, const std::string& cell, const std::string& pin)
        : source_(source), cell_(cell), pin_(pin) {}

    TableRange range(const Group& file);

private:
    const std::string& source_;
    const std::string& cell_;
    const std::string& pin_;
    double time_scale_ = 0, load_scale_ = 0;
    std::map<std::string_view, Template> templates_;

    [[noreturn]] void fail(int line, const std::string& what) const {
        throw InputError(fmt::format("{}:{}: cell {}: {}", source_, line, cell_, what));
    }

    double time_unit(const Group& library) const;
    double load_unit(const Group& library) const;
    std::vector<double> index(const Attribute& attribute, double scale, std::string_view table) const;
};

// "1ns", "10ps": a count, an SI prefix and s
double Reader::time_unit(const Group& library) const {
    const Attribute* found = attribute_of(library, "time_unit");
    if (!found || found->complex || found->values.size() != 1) fail(library.line, "the library has no time_unit");
    const std::string_view text = found->values.front();
    std::size_t digits = 0;
    while (digits < text.size() && (std::isdigit(static_cast<unsigned char>(text[digits])) || text[digits] == '.'))
        ++digits;
    std::string prefix(text.substr(digits));
    for (char& c : prefix) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    static const std::map<std::string, double> prefixes = {
        {"s", 1}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
    const auto count = number(text.substr(0, digits));
    const auto unit = prefixes.find(prefix);
    if (!count || *count <= 0 || unit == prefixes.end())
        fail(found->line, fmt::format("time_unit is '{}', which is not a unit", text));
    return *count * unit->second;
}

// capacitive_load_unit (1, pf)
double Reader::load_unit(const Group& library) const {
    const Attribute* found = attribute_of(library, "capacitive_load_unit");
    if (!found) fail(library.line, "the library has no capacitive_load_unit");
    if (!found->complex || found->values.size() != 2)
        fail(found->line, "capacitive_load_unit needs a count and ff or pf");
    std::string name(found->values[1]);
    for (char& c : name) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    const auto count = number(found->values[0]);
    if (!count || *count <= 0 || (name != "ff" && name != "pf"))
        fail(found->line, fmt::format("capacitive_load_unit ({}, {}) is not a unit", found->values[0],
                                      found->values[1]));
    return *count * (name == "ff" ? 1e-15 : 1e-12);
}

// Every quoted list of the attribute in turn, scaled to SI; it must rise.
std::vector<double> Reader::index(const Attribute& attribute, double scale, std::string_view table) const {
    std::vector<double> out;
    for (std::string_view list : attribute.values) {
        while (true) {
            const std::size_t comma = list.find(',');
            const std::string_view item = list.substr(0, comma);
            const auto value = number(item);
            if (!value)
                fail(attribute.line,
                     fmt::format("{} of {} has '{}', which is not a number", attribute.name, table, item));
            out.push_back(*value * scale);
            if (comma == std::string_view::npos) break;
            list.remove_prefix(comma + 1);
        }
    }
    if (out.empty()) fail(attribute.line, fmt::format("{} of {} is empty", attribute.name, table));
    for (std::size_t at = 1; at < out.size(); ++at)
        if (!(out[at] > out[at - 1]))
            fail(attribute.line, fmt::format("{} of {} does not increase", attribute.name, table));
    return out;
}

TableRange Reader::range(const Group& file) {
    const Group* library = nullptr;
    for (const auto& group : file.groups)
        if (group.name == "library") {
            if (library) fail(group.line, "a second library group");
            library = &group;
        }
    if (!library) fail(1, "no library group");
    time_scale_ = time_unit(*library);
    load_scale_ = load_unit(*library);

    const Group* cell = nullptr;
    for (const auto& group : library->groups) {
        if (group.name == "lu_table_template") {
            if (group.args.size() != 1) fail(group.line, "lu_table_template needs exactly one name");
            Template shape;
            shape.variable_1 = text_of(group, "variable_1");
            shape.variable_2 = text_of(group, "variable_2");
            shape.has_variable_3 = attribute_of(group, "variable_3") != nullptr;
            shape.index_1 = attribute_of(group, "index_1");
            shape.index_2 = attribute_of(group, "index_2");
            templates_[group.args.front()] = shape;
        } else if (group.name == "cell") {
            if (cell) fail(group.line, fmt::format("the cell is given a second time (first at line {})", cell->line));
            cell = &group;
        }
    }
    if (!cell) throw InputError(fmt::format("{}: cell {} is not in the library", source_, cell_));

    const auto is_transition = [](std::string_view variable) {
        return variable == "input_net_transition" || variable == "input_transition_time";
    };
    const auto is_load = [](std::string_view variable) { return variable == "total_output_net_capacitance"; };

    constexpr double unbounded = std::numeric_limits<double>::infinity();
    TableRange out{-unbounded, unbounded, -unbounded, unbounded};
    bool has_pin = false;
    int tables = 0;
    for (const auto& pin : cell->groups) {
        if (pin.name != "pin" || std::find(pin.args.begin(), pin.args.end(), pin_) == pin.args.end()) continue;
        has_pin = true;

        for (const auto& timing : pin.groups) {
            if (timing.name != "timing") continue;
            const bool disable = text_of(timing, "timing_type") == "three_state_disable";

            for (const auto& table : timing.groups) {
                if (table.name != "cell_rise" && table.name != "cell_fall" && table.name != "rise_transition" &&
                    table.name != "fall_transition")
                    continue;
                if (table.args.size() != 1) fail(table.line, fmt::format("{} needs exactly one template", table.name));
                if (table.args.front() == "scalar") continue;
                const auto shape = templates_.find(table.args.front());
                if (shape == templates_.end())
                    fail(table.line,
                         fmt::format("{} uses template {}, which is not defined", table.name, table.args.front()));
                const Template& t = shape->second;

                // The input transition and the load may stand on either axis.
                int slew_axis = 0, load_axis = 0;
                if (!t.has_variable_3 && is_transition(t.variable_1) && is_load(t.variable_2)) {
                    slew_axis = 1;
                    load_axis = 2;
                } else if (!t.has_variable_3 && is_load(t.variable_1) && is_transition(t.variable_2)) {
                    slew_axis = 2;
                    load_axis = 1;
                }
                if (slew_axis == 0) {
                    if (disable) continue;
                    fail(table.line, fmt::format("{} uses template {}, which is not indexed by input transition and "
                                                 "total_output_net_capacitance",
                                                 table.name, table.args.front()));
                }

                const auto axis = [&](int number) {
                    const char* name = number == 1 ? "index_1" : "index_2";
                    const Attribute* own = attribute_of(table, name);
                    const Attribute* found = own ? own : number == 1 ? t.index_1 : t.index_2;
                    if (!found)
                        fail(table.line, fmt::format("{} has no {}, nor has its template {}", table.name, name,
                                                     table.args.front()));
                    return index(*found, number == slew_axis ? time_scale_ : load_scale_, table.name);
                };
                const std::vector<double> slews = axis(slew_axis);
                const std::vector<double> loads = axis(load_axis);

                out.slew_first = std::max(out.slew_first, slews.front());
                out.slew_last = std::min(out.slew_last, slews.back());
                out.load_first = std::max(out.load_first, loads.front());
                out.load_last = std::min(out.load_last, loads.back());
                ++tables;
            }
        }
    }
    if (!has_pin) throw InputError(fmt::format("{}: cell {} has no pin {}", source_, cell_, pin_));
    if (tables == 0)
        throw InputError(fmt::format("{}: pin {} of cell {} has no delay or transition table indexed by input "
                                     "transition and total_output_net_capacitance",
                                     source_, pin_, cell_));
    if (out.slew_first > out.slew_last || out.load_first > out.load_last)
        throw InputError(fmt::format("{}: the tables of pin {} of cell {} share no range", source_, pin_, cell_));
    return out;
}

std::string read_file(const std::filesystem::path& path, const std::string& cell) {
    std::error_code error;
    if (!std::filesystem::is_regular_file(path, error))
        throw InputError(fmt::format("{}: the kit Liberty for cell {} is missing", path.string(), cell));
    std::ifstream in(path, std::ios::binary);
    std::string text(std::filesystem::file_size(path, error), '\0');
    if (error || !in.read(text.data(), static_cast<std::streamsize>(text.size())))
        throw InputError(fmt::format("{}: the kit Liberty for cell {} can't be read", path.string(), cell));
    return text;
}

}  // namespace

TableRange kit_table_range(const std::filesystem::path& liberty, const std::string& cell,
                           const std::string& output_pin) {
    const std::string source = liberty.string();
    const std::string text = read_file(liberty, cell);
    Lexer lexer(text, source, liberty::Comments::skip);
    const Group file = [&] {
        try {
            return Parser(lexer, cell).file();
        } catch (const InputError& error) {
            throw InputError(fmt::format("{} (reading cell {})", error.what(), cell));
        }
    }();
    return Reader(source, cell, output_pin).range(file);
}

void check_grid_inside(const CellSpec& spec, const TableRange& range, const std::string& corner) {
    // Grids come from ns and pF decimals, so an edge value can differ from the kit's in the last bit.
    constexpr double tolerance = 1e-9;

    const auto check = [&](const std::vector<double>& grid, const char* axis, double first, double last,
                           double unit, const char* unit_name) {
        if (grid.empty())
            throw InputError(fmt::format("cell {} at {} has no {}, so its grid can't be checked against the kit",
                                         spec.name, corner, axis));
        if (grid.front() < first - tolerance * std::abs(first))
            throw InputError(fmt::format("cell {} at {}: {} start at {:.9g} {}, below the kit tables' first index "
                                         "{:.9g} {}",
                                         spec.name, corner, axis, grid.front() / unit, unit_name, first / unit,
                                         unit_name));
        if (grid.back() > last + tolerance * std::abs(last))
            throw InputError(fmt::format("cell {} at {}: {} end at {:.9g} {}, above the kit tables' last index "
                                         "{:.9g} {}",
                                         spec.name, corner, axis, grid.back() / unit, unit_name, last / unit,
                                         unit_name));
    };
    check(spec.slews, "slews", range.slew_first, range.slew_last, 1e-9, "ns");
    check(spec.loads, "loads", range.load_first, range.load_last, 1e-12, "pF");
}

}  // namespace uxtri
