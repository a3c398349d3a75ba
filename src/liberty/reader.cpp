#include "liberty/reader.hpp"

#include <cctype>
#include <charconv>
#include <cmath>
#include <map>
#include <optional>
#include <set>
#include <utility>
#include <vector>

#include <fmt/format.h>

#include "error.hpp"
#include "liberty/lexer.hpp"
#include "util/text.hpp"

namespace uxtri {

namespace {

using liberty::Token;
using liberty::TokenKind;

// Statements
struct Value {
    std::string text;
    int line = 0;
};

struct Attribute {
    std::string name;
    std::vector<Value> values;
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string name;
    std::vector<Value> args;
    int line = 0;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    std::vector<Value> comments;
};

class Parser {
public:
    Parser(std::vector<Token> tokens, const std::string& source) : tokens_(std::move(tokens)), source_(source) {}

    // The file's own library group, and the comments ahead of it.
    Group top() {
        Group file;
        file.line = 1;
        body(file, nullptr);
        return file;
    }

private:
    std::vector<Token> tokens_;
    const std::string& source_;
    std::size_t at_ = 0;

    [[noreturn]] void fail(int line, const std::string& what) const {
        throw InputError(fmt::format("{}:{}: {}", source_, line, what));
    }

    int last_line() const { return tokens_.empty() ? 1 : tokens_.back().line; }

    const Token* peek() const { return at_ < tokens_.size() ? &tokens_[at_] : nullptr; }

    const Token& next(std::string_view inside, int line) {
        if (at_ >= tokens_.size()) fail(line, fmt::format("the file ends inside {}", inside));
        return tokens_[at_++];
    }

    // Statements up to the closing brace of open, or to the end of the file at the top.
    void body(Group& group, const Group* open) {
        while (const Token* token = peek()) {
            if (token->kind == TokenKind::comment) {
                group.comments.push_back({std::string(token->text), token->line});
                ++at_;
                continue;
            }
            if (token->is('}')) {
                if (!open) fail(token->line, "'}' closes no group");
                ++at_;
                return;
            }
            if (token->is(';')) {
                ++at_;
                continue;
            }
            statement(group);
        }
        if (open)
            fail(last_line(), fmt::format("group {} opened at line {} is not closed", open->name, open->line));
    }

    void statement(Group& group) {
        const Token& name = tokens_[at_++];
        if (name.kind != TokenKind::word) fail(name.line, fmt::format("unexpected '{}'", name.text));
        const Token& after = next(name.text, name.line);

        if (after.is(':')) {
            const Token& value = next(name.text, name.line);
            if (value.kind != TokenKind::word && value.kind != TokenKind::string)
                fail(value.line, fmt::format("{} has no value", name.text));
            group.attributes.push_back(
                {std::string(name.text), {{std::string(value.text), value.line}}, false, name.line});
            const Token* end = peek();
            if (end && end->is(';'))
                ++at_;
            else if (end && !end->is('}') && end->line == value.line)
                fail(end->line, fmt::format("'{}' follows the value of {}", end->text, name.text));
            return;
        }

        if (!after.is('(')) fail(after.line, fmt::format("expected ':' or '(' after {}, found '{}'", name.text, after.text));
        std::vector<Value> args;
        bool want_value = true;
        while (true) {
            const Token& item = next(name.text, name.line);
            if (item.is(')')) break;
            if (item.is(',') && !want_value) {
                want_value = true;
                continue;
            }
            if ((item.kind != TokenKind::word && item.kind != TokenKind::string) || !want_value)
                fail(item.line, fmt::format("unexpected '{}' in {} (...)", item.text, name.text));
            args.push_back({std::string(item.text), item.line});
            want_value = false;
        }

        const Token* end = peek();
        if (end && end->is('{')) {
            ++at_;
            Group child;
            child.name = std::string(name.text);
            child.args = std::move(args);
            child.line = name.line;
            body(child, &child);
            group.groups.push_back(std::move(child));
            return;
        }
        group.attributes.push_back({std::string(name.text), std::move(args), true, name.line});
        if (end && end->is(';')) ++at_;
    }
};

// Values
struct Units {
    double time = 0, capacitance = 0, voltage = 0, leakage = 0;
    double energy() const { return capacitance * voltage * voltage; }
};

struct Template {
    std::string variable_1, variable_2;
    bool has_variable_3 = false;
};

class Interpreter {
public:
    explicit Interpreter(const std::string& source) : source_(source) {}

    Library library(const Group& file);

private:
    const std::string& source_;
    Units units_;
    std::map<std::string, Template> templates_;
    std::set<std::string> waveform_names_;

    [[noreturn]] void fail(int line, const std::string& what) const {
        throw InputError(fmt::format("{}:{}: {}", source_, line, what));
    }

    double number(const Value& value, const std::string& what) const {
        std::string_view text = value.text;
        while (!text.empty() && (text.front() == ' ' || text.front() == '\t')) text.remove_prefix(1);
        while (!text.empty() && (text.back() == ' ' || text.back() == '\t')) text.remove_suffix(1);
        if (!text.empty() && text.front() == '+') text.remove_prefix(1);
        double out = 0;
        const auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), out);
        if (text.empty() || error != std::errc() || end != text.data() + text.size() || !std::isfinite(out))
            fail(value.line, fmt::format("{} has '{}', which is not a number", what, value.text));
        return out;
    }

    std::vector<double> numbers(const Value& value, double scale, const std::string& what) const {
        std::vector<double> out;
        std::size_t start = 0;
        while (true) {
            const std::size_t comma = value.text.find(',', start);
            const std::string item = value.text.substr(start, comma == std::string::npos ? std::string::npos
                                                                                         : comma - start);
            out.push_back(number({item, value.line}, what) * scale);
            if (comma == std::string::npos) return out;
            start = comma + 1;
        }
    }

    // The one attribute of that name in group, or nothing.
    const Attribute* find(const Group& group, const std::string& name, bool complex) const {
        const Attribute* found = nullptr;
        for (const auto& attribute : group.attributes) {
            if (attribute.name != name) continue;
            if (found)
                fail(attribute.line, fmt::format("{} is given a second time in {} (first at line {})", name,
                                                 group.name, found->line));
            if (attribute.complex != complex)
                fail(attribute.line, complex ? fmt::format("{} must be written as {} (...);", name, name)
                                             : fmt::format("{} must be written as {} : value;", name, name));
            found = &attribute;
        }
        return found;
    }

    const Attribute& required(const Group& group, const std::string& name, bool complex) const {
        const Attribute* found = find(group, name, complex);
        if (!found) fail(group.line, fmt::format("{} {} has no {}", group.name, group_name(group), name));
        return *found;
    }

    static std::string group_name(const Group& group) {
        return group.args.empty() ? "()" : group.args.front().text;
    }

    std::string text_of(const Group& group, const std::string& name) const {
        const Attribute* found = find(group, name, false);
        return found ? found->values.front().text : "";
    }

    std::optional<double> number_of(const Group& group, const std::string& name, double scale) const {
        const Attribute* found = find(group, name, false);
        if (!found) return std::nullopt;
        return number(found->values.front(), name) * scale;
    }

    std::string only_name(const Group& group) const {
        if (group.args.size() != 1) fail(group.line, fmt::format("{} needs exactly one name", group.name));
        return group.args.front().text;
    }

    double unit(const Group& library, const std::string& name, char base) const;
    void read_units(const Group& library);
    void read_template(const Group& group);
    DriverWaveform driver_waveform(const Group& group) const;
    Cell cell(const Group& group) const;
    Pin pin(const Group& group) const;
    TimingArc timing(const Group& group) const;
    EnergyArc power(const Group& group) const;
    Table table(const Group& group, double scale) const;
};

// "1ns", "10ps", "1mV", "1nW": a count, an SI prefix and the base unit
double Interpreter::unit(const Group& library, const std::string& name, char base) const {
    const Attribute& attribute = required(library, name, false);
    const Value& value = attribute.values.front();
    const std::string& text = value.text;
    std::size_t digits = 0;
    while (digits < text.size() && (std::isdigit(static_cast<unsigned char>(text[digits])) || text[digits] == '.'))
        ++digits;
    const std::string rest = text.substr(digits);
    const auto bad = [&] { fail(value.line, fmt::format("{} is '{}', which is not a unit", name, text)); };
    if (digits == 0 || rest.empty() || std::tolower(static_cast<unsigned char>(rest.back())) != base) bad();
    const double count = number({text.substr(0, digits), value.line}, name);
    const std::string prefix = rest.substr(0, rest.size() - 1);
    static const std::map<std::string, double> prefixes = {
        {"", 1}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}, {"k", 1e3}};
    const auto found = prefixes.find(prefix);
    if (found == prefixes.end() || count <= 0) bad();
    return count * found->second;
}

void Interpreter::read_units(const Group& library) {
    units_.time = unit(library, "time_unit", 's');
    units_.voltage = unit(library, "voltage_unit", 'v');
    units_.leakage = unit(library, "leakage_power_unit", 'w');

    const Attribute& load = required(library, "capacitive_load_unit", true);
    if (load.values.size() != 2) fail(load.line, "capacitive_load_unit needs a count and ff or pf");
    const double count = number(load.values[0], "capacitive_load_unit");
    std::string name = load.values[1].text;
    for (char& c : name) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (count <= 0 || (name != "ff" && name != "pf"))
        fail(load.line, fmt::format("capacitive_load_unit ({}, {}) is not a unit", load.values[0].text,
                                    load.values[1].text));
    units_.capacitance = count * (name == "ff" ? 1e-15 : 1e-12);
}

void Interpreter::read_template(const Group& group) {
    Template shape;
    shape.variable_1 = text_of(group, "variable_1");
    shape.variable_2 = text_of(group, "variable_2");
    shape.has_variable_3 = find(group, "variable_3", false) != nullptr;
    templates_[only_name(group)] = shape;
}

Library Interpreter::library(const Group& file) {
    const Group* top = nullptr;
    for (const auto& group : file.groups) {
        if (group.name != "library") fail(group.line, fmt::format("{} stands outside the library group", group.name));
        if (top) fail(group.line, "a second library group");
        top = &group;
    }
    for (const auto& attribute : file.attributes)
        fail(attribute.line, fmt::format("{} stands outside the library group", attribute.name));
    if (!top) fail(1, "no library group");

    Library out;
    out.name = only_name(*top);
    for (const auto& comment : file.comments) {
        const std::string mark = "Generated by uxtri: ";
        const std::string digest = "Inputs digest: ";
        if (comment.text.rfind(mark, 0) == 0) out.generator = comment.text.substr(mark.size());
        if (comment.text.rfind(digest, 0) == 0) out.inputs_digest = comment.text.substr(digest.size());
    }
    read_units(*top);

    // operating point
    out.nom_voltage = number_of(*top, "nom_voltage", units_.voltage).value_or(0);
    out.nom_temperature = number_of(*top, "nom_temperature", 1).value_or(0);
    out.nom_process = number_of(*top, "nom_process", 1).value_or(1);
    out.corner = text_of(*top, "default_operating_conditions");
    for (const auto& group : top->groups)
        if (group.name == "operating_conditions" && out.corner.empty()) out.corner = only_name(group);
    for (const auto& attribute : top->attributes) {
        if (attribute.name != "voltage_map") continue;
        if (!attribute.complex || attribute.values.size() != 2)
            fail(attribute.line, "voltage_map needs a name and a voltage");
        out.voltage_map.emplace_back(attribute.values[0].text,
                                     number(attribute.values[1], "voltage_map") * units_.voltage);
    }

    // templates ahead of the cells that use them
    for (const auto& group : top->groups)
        if (group.name == "lu_table_template" || group.name == "power_lut_template") read_template(group);

    // driver waveforms ahead of the pins that name them
    for (const auto& group : top->groups) {
        if (group.name != "normalized_driver_waveform") continue;
        DriverWaveform waveform = driver_waveform(group);
        if (!waveform_names_.insert(waveform.name).second)
            fail(group.line, fmt::format("driver waveform {} is defined a second time", waveform.name));
        out.driver_waveforms.push_back(std::move(waveform));
    }

    for (const auto& group : top->groups)
        if (group.name == "cell") out.cells.push_back(cell(group));
    return out;
}

DriverWaveform Interpreter::driver_waveform(const Group& group) const {
    DriverWaveform out;
    const std::string template_name = only_name(group);
    out.name = text_of(group, "driver_waveform_name");
    if (out.name.empty()) fail(group.line, "normalized_driver_waveform has no driver_waveform_name");
    const std::string what = fmt::format("driver waveform {}", out.name);

    const auto shape = templates_.find(template_name);
    if (shape == templates_.end())
        fail(group.line, fmt::format("{} uses template {}, which is not defined", what, template_name));
    if (shape->second.variable_1 != "input_net_transition" || shape->second.variable_2 != "normalized_voltage")
        fail(group.line, fmt::format("template {} of {} is not over input_net_transition and normalized_voltage",
                                     template_name, what));

    const auto list = [&](const std::string& name) -> const Attribute& {
        const Attribute* found = find(group, name, true);
        if (!found) fail(group.line, fmt::format("{} has no {}", what, name));
        if (name != "values" && found->values.size() != 1)
            fail(found->line, fmt::format("{} of {} must be one quoted list", name, what));
        if (found->values.empty()) fail(found->line, fmt::format("{} has no values", what));
        return *found;
    };
    out.slews = numbers(list("index_1").values.front(), units_.time, what + " index_1");
    out.shares = numbers(list("index_2").values.front(), 1, what + " index_2");

    // one row of times per slew, one time per share
    const Attribute& values = list("values");
    if (values.values.size() != out.slews.size())
        fail(values.line, fmt::format("{} has {} rows for {} index_1 entries", what, values.values.size(),
                                      out.slews.size()));
    for (const auto& row_text : values.values) {
        auto row = numbers(row_text, units_.time, what);
        if (row.size() != out.shares.size())
            fail(row_text.line, fmt::format("{} has a row of {} values for {} index_2 entries", what, row.size(),
                                            out.shares.size()));
        out.times.push_back(std::move(row));
    }
    return out;
}

Cell Interpreter::cell(const Group& group) const {
    Cell out;
    out.name = only_name(group);
    out.area = number_of(group, "area", 1).value_or(0);
    out.cell_leakage_power = number_of(group, "cell_leakage_power", units_.leakage).value_or(0);
    for (const auto& child : group.groups) {
        if (child.name == "leakage_power") {
            LeakageState state;
            state.when = text_of(child, "when");
            state.value = number(required(child, "value", false).values.front(), "leakage_power value") *
                          units_.leakage;
            out.leakage.push_back(state);
        } else if (child.name == "pg_pin") {
            out.pg_pins.push_back({only_name(child), text_of(child, "pg_type"), text_of(child, "voltage_name")});
        } else if (child.name == "pin") {
            out.pins.push_back(pin(child));
        }
    }
    return out;
}

Pin Interpreter::pin(const Group& group) const {
    Pin out;
    out.name = only_name(group);
    out.direction = text_of(group, "direction");
    const double farad = units_.capacitance;
    out.capacitance = number_of(group, "capacitance", farad).value_or(0);
    out.rise_capacitance = number_of(group, "rise_capacitance", farad).value_or(0);
    out.fall_capacitance = number_of(group, "fall_capacitance", farad).value_or(0);
    out.max_transition = number_of(group, "max_transition", units_.time).value_or(0);
    out.max_capacitance = number_of(group, "max_capacitance", farad).value_or(0);
    out.function = text_of(group, "function");
    out.three_state = text_of(group, "three_state");
    for (auto [name, field] : {std::pair{"driver_waveform_rise", &out.driver_waveform_rise},
                               std::pair{"driver_waveform_fall", &out.driver_waveform_fall}}) {
        const Attribute* found = find(group, name, false);
        if (!found) continue;
        *field = found->values.front().text;
        if (!waveform_names_.contains(*field))
            fail(found->line,
                 fmt::format("pin {} names driver waveform {}, which is not defined", out.name, *field));
    }
    for (const auto& child : group.groups) {
        if (child.name == "timing") out.timing.push_back(timing(child));
        if (child.name == "internal_power") out.internal_power.push_back(power(child));
    }
    return out;
}

TimingArc Interpreter::timing(const Group& group) const {
    TimingArc out;
    out.related_pin = text_of(group, "related_pin");
    out.timing_sense = text_of(group, "timing_sense");
    out.timing_type = text_of(group, "timing_type");
    if (!group.comments.empty()) out.comment = group.comments.front().text;
    for (const auto& child : group.groups) {
        if (child.name == "cell_rise") out.cell_rise = table(child, units_.time);
        if (child.name == "cell_fall") out.cell_fall = table(child, units_.time);
        if (child.name == "rise_transition") out.rise_transition = table(child, units_.time);
        if (child.name == "fall_transition") out.fall_transition = table(child, units_.time);
    }
    return out;
}

EnergyArc Interpreter::power(const Group& group) const {
    EnergyArc out;
    out.related_pin = text_of(group, "related_pin");
    out.when = text_of(group, "when");
    for (const auto& child : group.groups) {
        if (child.name == "rise_power") out.rise_power = table(child, units_.energy());
        if (child.name == "fall_power") out.fall_power = table(child, units_.energy());
    }
    return out;
}

Table Interpreter::table(const Group& group, double scale) const {
    const std::string name = only_name(group);
    const Attribute* index_1 = find(group, "index_1", true);
    const Attribute* index_2 = find(group, "index_2", true);
    const Attribute& values = required(group, "values", true);
    if (values.values.empty()) fail(values.line, fmt::format("{} has no values", group.name));
    for (const auto* index : {index_1, index_2})
        if (index && index->values.size() != 1)
            fail(index->line, fmt::format("{} of {} must be one quoted list", index->name, group.name));

    Table out;
    if (name == "scalar") {
        if (index_1 || index_2) fail(group.line, fmt::format("scalar {} has an index", group.name));
        if (values.values.size() != 1) fail(values.line, fmt::format("scalar {} has more than one row", group.name));
        const auto value = numbers(values.values.front(), scale, group.name);
        if (value.size() != 1) fail(values.line, fmt::format("scalar {} has {} values", group.name, value.size()));
        out.scalar = true;
        out.values = {value};
        return out;
    }

    // Our templates carry placeholder indexes, so every table must bring its own.
    const auto shape = templates_.find(name);
    if (shape == templates_.end()) fail(group.line, fmt::format("{} uses template {}, which is not defined", group.name, name));
    const Template& t = shape->second;
    if (t.variable_1 != "input_net_transition" && t.variable_1 != "input_transition_time")
        fail(group.line, fmt::format("template {} has variable_1 '{}', not the input transition", name, t.variable_1));
    if (t.has_variable_3) fail(group.line, fmt::format("template {} has three variables", name));
    if (!index_1) fail(group.line, fmt::format("{} has no index_1 of its own", group.name));
    if (index_2 && t.variable_2 != "total_output_net_capacitance")
        fail(group.line, fmt::format("template {} has variable_2 '{}', not total_output_net_capacitance", name,
                                     t.variable_2));
    if (!index_2 && !t.variable_2.empty())
        fail(group.line, fmt::format("{} has no index_2 of its own", group.name));

    out.index_1 = numbers(index_1->values.front(), units_.time, "index_1");
    if (!index_2) {
        if (values.values.size() != 1)
            fail(values.values[1].line, fmt::format("{} has index_1 only, so its values are one row", group.name));
        auto row = numbers(values.values.front(), scale, group.name);
        if (row.size() != out.index_1.size())
            fail(values.values.front().line, fmt::format("{} has {} values for {} index_1 entries", group.name,
                                                         row.size(), out.index_1.size()));
        out.values = {std::move(row)};
        return out;
    }

    out.index_2 = numbers(index_2->values.front(), units_.capacitance, "index_2");
    if (values.values.size() != out.index_1.size())
        fail(values.line, fmt::format("{} has {} rows for {} index_1 entries", group.name, values.values.size(),
                                      out.index_1.size()));
    for (const auto& row_text : values.values) {
        auto row = numbers(row_text, scale, group.name);
        if (row.size() != out.index_2.size())
            fail(row_text.line, fmt::format("{} has a row of {} values for {} index_2 entries", group.name,
                                            row.size(), out.index_2.size()));
        out.values.push_back(std::move(row));
    }
    return out;
}

}  // namespace

Library parse_liberty(std::string_view text, const std::string& source) {
    liberty::Lexer lexer(text, source, liberty::Comments::keep);
    Parser parser(lexer.tokens(), source);
    return Interpreter(source).library(parser.top());
}

Library read_liberty(const std::filesystem::path& path) {
    return parse_liberty(read_text(path), path.string());
}

}  // namespace uxtri
