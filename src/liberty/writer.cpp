#include "liberty/writer.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <utility>

#include <unistd.h>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

namespace {

using Shape = std::pair<std::size_t, std::size_t>;

bool is_empty(const Table& table) {
    return !table.scalar && table.index_1.empty() && table.index_2.empty() && table.values.empty();
}

bool is_one_axis(const Table& table) { return !table.scalar && table.index_2.empty(); }

bool has_shape(const Table& table) {
    if (table.scalar) return table.values.size() == 1 && table.values[0].size() == 1;
    if (is_one_axis(table))
        return !table.index_1.empty() && table.values.size() == 1 && table.values[0].size() == table.index_1.size();
    if (table.index_1.empty()) return false;
    if (table.values.size() != table.index_1.size()) return false;
    for (const auto& row : table.values)
        if (row.size() != table.index_2.size()) return false;
    return true;
}

Shape shape_of(const Table& table) { return {table.index_1.size(), table.index_2.size()}; }

std::string template_name(std::string_view kind, Shape shape) {
    if (shape.second == 0) return fmt::format("{}_{}", kind, shape.first);
    return fmt::format("{}_{}x{}", kind, shape.first, shape.second);
}

std::string in_quotes(std::string_view text) { return fmt::format("\"{}\"", text); }

class LibertyText {
public:
    explicit LibertyText(const LibertyHeader& header) : header_(header) {}

    std::string write(const Library& library);

private:
    const LibertyHeader& header_;
    std::string text_;
    int depth_ = 0;
    std::string cell_, pin_;   // where we are, for error messages

    void line(std::string_view content) {
        text_.append(static_cast<std::size_t>(depth_) * 2, ' ');
        text_.append(content);
        text_.push_back('\n');
    }
    void open(std::string_view head) {
        line(fmt::format("{} {{", head));
        ++depth_;
    }
    void close() {
        --depth_;
        line("}");
    }

    [[noreturn]] void fail(std::string_view what) const {
        std::string where;
        if (!cell_.empty()) where += fmt::format("cell {}", cell_);
        if (!pin_.empty()) where += fmt::format(", pin {}", pin_);
        throw Error(fmt::format("cannot write Liberty{}{}: {}", where.empty() ? "" : " for ",
                                where, what));
    }

    std::string number(double value, std::string_view what) const {
        if (!std::isfinite(value)) fail(fmt::format("{} is {}", what, value));
        auto text = fmt::format("{:.10f}", value);
        if (text.find_first_not_of("-0.") == std::string::npos) text = "0.0000000000";
        return text;
    }

    void attribute(std::string_view name, double value) {
        line(fmt::format("{} : {};", name, number(value, name)));
    }
    void attribute(std::string_view name, std::string_view value) {
        line(fmt::format("{} : {};", name, value));
    }

    std::string list(const std::vector<double>& values, double scale, std::string_view what) const {
        std::string out;
        for (std::size_t i = 0; i < values.size(); ++i) {
            if (i != 0) out += ", ";
            out += number(values[i] / scale, what);
        }
        return out;
    }

    // Fixed notation with 12 significant digits, and no fewer than the 10 decimals of a table.
    // The first times of a driver waveform in ns lie far below those 10 decimals.
    std::string precise(double value, std::string_view what) const {
        if (!std::isfinite(value)) fail(fmt::format("{} is {}", what, value));
        if (value == 0) return "0.0000000000";
        const int magnitude = static_cast<int>(std::floor(std::log10(std::abs(value))));
        const int decimals = std::max(10, 11 - magnitude);
        auto text = fmt::format("{:.{}f}", value, decimals);
        const auto point = text.find('.');
        while (text.size() > point + 11 && text.back() == '0') text.pop_back();
        return text;
    }

    std::string precise_list(const std::vector<double>& values, double scale, std::string_view what) const {
        std::string out;
        for (std::size_t i = 0; i < values.size(); ++i) {
            if (i != 0) out += ", ";
            out += precise(values[i] / scale, what);
        }
        return out;
    }

    // one quoted row per index_1 entry, continued with a backslash
    void values(const std::vector<std::string>& rows) {
        for (std::size_t row = 0; row < rows.size(); ++row) {
            const auto quoted = in_quotes(rows[row]);
            const auto end = row + 1 == rows.size() ? ");" : ", \\";
            if (row == 0) {
                line(fmt::format("values ({}{}", quoted, end));
            } else {
                ++depth_;
                line(fmt::format("{}{}", quoted, end));
                --depth_;
            }
        }
    }

    void header_group(const Library& library);
    void templates(const Library& library);
    void driver_waveforms(const Library& library);
    void driver_waveform(const DriverWaveform& waveform);
    void cell(const Cell& cell);
    void pin(const Pin& pin, const Cell& cell);
    void timing(const TimingArc& arc);
    void power(const EnergyArc& arc);
    void table(std::string_view group, std::string_view kind, const Table& table, double scale,
               std::string_view related_pin);
};

std::string LibertyText::write(const Library& library) {
    line(fmt::format("/* Generated by uxtri: {} */", library.generator));
    if (!library.inputs_digest.empty()) line(fmt::format("/* Inputs digest: {} */", library.inputs_digest));
    open(fmt::format("library ({})", in_quotes(library.name)));
    header_group(library);
    templates(library);
    driver_waveforms(library);
    for (const auto& each : library.cells) cell(each);
    close();
    return std::move(text_);
}

void LibertyText::header_group(const Library& library) {
    const auto& h = header_;
    line("technology (cmos);");
    attribute("delay_model", in_quotes("table_lookup"));

    // units
    attribute("time_unit", in_quotes(h.time_unit));
    attribute("voltage_unit", in_quotes(h.voltage_unit));
    attribute("current_unit", in_quotes(h.current_unit));
    attribute("leakage_power_unit", in_quotes(h.leakage_power_unit));
    attribute("pulling_resistance_unit", in_quotes(h.pulling_resistance_unit));
    if (!std::isfinite(h.capacitive_load_value)) fail("capacitive_load_unit is not a number");
    line(fmt::format("capacitive_load_unit ({}, {});", h.capacitive_load_value,
                     h.capacitive_load_name));

    // thresholds
    attribute("input_threshold_pct_rise", h.input_threshold_pct_rise);
    attribute("input_threshold_pct_fall", h.input_threshold_pct_fall);
    attribute("output_threshold_pct_rise", h.output_threshold_pct_rise);
    attribute("output_threshold_pct_fall", h.output_threshold_pct_fall);
    attribute("slew_lower_threshold_pct_rise", h.slew_lower_threshold_pct_rise);
    attribute("slew_lower_threshold_pct_fall", h.slew_lower_threshold_pct_fall);
    attribute("slew_upper_threshold_pct_rise", h.slew_upper_threshold_pct_rise);
    attribute("slew_upper_threshold_pct_fall", h.slew_upper_threshold_pct_fall);
    attribute("slew_derate_from_library", h.slew_derate_from_library);

    // operating point
    const double voltage = library.nom_voltage / h.voltage_scale;
    attribute("nom_process", library.nom_process);
    attribute("nom_temperature", library.nom_temperature);
    attribute("nom_voltage", voltage);
    open(fmt::format("operating_conditions ({})", in_quotes(library.corner)));
    attribute("process", library.nom_process);
    attribute("temperature", library.nom_temperature);
    attribute("voltage", voltage);
    close();
    attribute("default_operating_conditions", in_quotes(library.corner));
    for (const auto& [name, value] : library.voltage_map)
        line(fmt::format("voltage_map ({}, {});", in_quotes(name),
                         number(value / h.voltage_scale, "voltage_map " + name)));
}

void LibertyText::templates(const Library& library) {
    std::set<Shape> delay, energy;
    const auto note = [](std::set<Shape>& shapes, const Table& table) {
        if (!table.scalar && !is_empty(table)) shapes.insert(shape_of(table));
    };
    for (const auto& each_cell : library.cells)
        for (const auto& each_pin : each_cell.pins) {
            for (const auto& arc : each_pin.timing)
                for (const auto* t : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition,
                                      &arc.fall_transition})
                    note(delay, *t);
            for (const auto& arc : each_pin.internal_power)
                for (const auto* t : {&arc.rise_power, &arc.fall_power}) note(energy, *t);
        }

    // The tables carry their own indexes, so the template indexes are only placeholders.
    const auto counting = [](std::size_t count) {
        std::string out;
        for (std::size_t i = 1; i <= count; ++i) out += fmt::format("{}{}", i == 1 ? "" : ", ", i);
        return out;
    };
    const auto write_template = [&](std::string_view group, std::string_view kind,
                                    std::string_view variable_1, Shape shape) {
        open(fmt::format("{} ({})", group, in_quotes(template_name(kind, shape))));
        attribute("variable_1", variable_1);
        if (shape.second > 0) attribute("variable_2", "total_output_net_capacitance");
        line(fmt::format("index_1 (\"{}\");", counting(shape.first)));
        if (shape.second > 0) line(fmt::format("index_2 (\"{}\");", counting(shape.second)));
        close();
    };
    for (const auto& shape : delay)
        write_template("lu_table_template", "delay", "input_net_transition", shape);
    for (const auto& shape : energy)
        write_template("power_lut_template", "energy", "input_transition_time", shape);
}

void LibertyText::driver_waveforms(const Library& library) {
    std::set<std::string> names;
    for (const auto& waveform : library.driver_waveforms)
        if (!names.insert(waveform.name).second)
            fail(fmt::format("driver waveform {} is defined twice", waveform.name));
    for (const auto& each_cell : library.cells)
        for (const auto& each_pin : each_cell.pins)
            for (const auto* name : {&each_pin.driver_waveform_rise, &each_pin.driver_waveform_fall})
                if (!name->empty() && !names.contains(*name))
                    fail(fmt::format("pin {} of cell {} names driver waveform {}, which is not defined",
                                     each_pin.name, each_cell.name, *name));
    if (library.driver_waveforms.empty()) return;

    // OpenSTA finds this template only as an lu_table_template, as the kit's own library has it
    open(fmt::format("lu_table_template ({})", in_quotes("driver_waveform_template")));
    attribute("variable_1", in_quotes("input_net_transition"));
    attribute("variable_2", in_quotes("normalized_voltage"));
    line("index_1 (\"1, 2\");");
    line("index_2 (\"1, 2\");");
    close();

    for (const auto& waveform : library.driver_waveforms) driver_waveform(waveform);
}

void LibertyText::driver_waveform(const DriverWaveform& waveform) {
    const auto what = fmt::format("driver waveform {}", waveform.name);
    if (waveform.name.empty()) fail("a driver waveform has no name");
    if (waveform.slews.empty() || waveform.shares.empty())
        fail(fmt::format("{} has {} slews and {} shares", what, waveform.slews.size(), waveform.shares.size()));
    if (waveform.times.size() != waveform.slews.size())
        fail(fmt::format("{} has {} rows for {} slews", what, waveform.times.size(), waveform.slews.size()));
    for (std::size_t row = 0; row < waveform.times.size(); ++row)
        if (waveform.times[row].size() != waveform.shares.size())
            fail(fmt::format("{} has {} times in row {} for {} shares", what, waveform.times[row].size(), row,
                             waveform.shares.size()));

    const double scale = header_.time_scale;
    open(fmt::format("normalized_driver_waveform ({})", in_quotes("driver_waveform_template")));
    attribute("driver_waveform_name", in_quotes(waveform.name));
    line(fmt::format("index_1 (\"{}\");", precise_list(waveform.slews, scale, what + " index_1")));
    line(fmt::format("index_2 (\"{}\");", precise_list(waveform.shares, 1, what + " index_2")));

    std::vector<std::string> rows;
    for (std::size_t row = 0; row < waveform.times.size(); ++row)
        rows.push_back(precise_list(waveform.times[row], scale, fmt::format("{} row {}", what, row)));
    values(rows);
    close();
}

void LibertyText::cell(const Cell& cell) {
    cell_ = cell.name;
    pin_.clear();
    open(fmt::format("cell ({})", in_quotes(cell.name)));
    attribute("area", cell.area);

    // leakage
    const double leakage_scale = header_.leakage_power_scale;
    attribute("cell_leakage_power", number(cell.cell_leakage_power / leakage_scale,
                                           "cell_leakage_power"));
    for (const auto& state : cell.leakage) {
        open("leakage_power ()");
        if (!state.when.empty()) attribute("when", in_quotes(state.when));
        attribute("value", number(state.value / leakage_scale,
                                  fmt::format("leakage_power when {}", state.when)));
        close();
    }

    for (const auto& pg : cell.pg_pins) {
        open(fmt::format("pg_pin ({})", in_quotes(pg.name)));
        attribute("pg_type", pg.pg_type);
        attribute("voltage_name", in_quotes(pg.voltage_name));
        close();
    }

    for (const auto& each : cell.pins) pin(each, cell);
    close();
    cell_.clear();
    pin_.clear();
}

void LibertyText::pin(const Pin& pin, const Cell& cell) {
    pin_ = pin.name;
    open(fmt::format("pin ({})", in_quotes(pin.name)));
    attribute("direction", pin.direction);
    for (const auto& pg : cell.pg_pins) {
        if (pg.pg_type == "primary_power") attribute("related_power_pin", in_quotes(pg.name));
        if (pg.pg_type == "primary_ground") attribute("related_ground_pin", in_quotes(pg.name));
    }

    const double scale = header_.capacitance_scale;
    attribute("capacitance", number(pin.capacitance / scale, "capacitance"));
    // The Z capacitance is one figure, because the load index is taken net of it for both edges
    if (pin.direction == "input") {
        if (!(pin.rise_capacitance > 0) || !(pin.fall_capacitance > 0))
            throw Error(fmt::format("{}: pin {} has no rise and fall capacitance", cell.name, pin.name));
        attribute("rise_capacitance", number(pin.rise_capacitance / scale, "rise_capacitance"));
        attribute("fall_capacitance", number(pin.fall_capacitance / scale, "fall_capacitance"));
    }
    if (pin.max_transition > 0)
        attribute("max_transition", number(pin.max_transition / header_.time_scale, "max_transition"));
    if (pin.max_capacitance > 0)
        attribute("max_capacitance", number(pin.max_capacitance / scale, "max_capacitance"));
    if (!pin.driver_waveform_rise.empty()) attribute("driver_waveform_rise", in_quotes(pin.driver_waveform_rise));
    if (!pin.driver_waveform_fall.empty()) attribute("driver_waveform_fall", in_quotes(pin.driver_waveform_fall));
    if (!pin.function.empty()) attribute("function", in_quotes(pin.function));
    if (!pin.three_state.empty()) attribute("three_state", in_quotes(pin.three_state));

    for (const auto& arc : pin.timing) timing(arc);
    for (const auto& arc : pin.internal_power) power(arc);
    close();
    pin_.clear();
}

void LibertyText::timing(const TimingArc& arc) {
    open("timing ()");
    if (!arc.comment.empty()) {
        // keep the comment on one line and unable to end itself early
        std::string comment = arc.comment;
        for (auto& c : comment)
            if (c == '\n' || c == '\r') c = ' ';
        for (std::size_t at; (at = comment.find("*/")) != std::string::npos;) comment[at] = ' ';
        line(fmt::format("/* {} */", comment));
    }
    attribute("related_pin", in_quotes(arc.related_pin));
    if (!arc.timing_sense.empty()) attribute("timing_sense", arc.timing_sense);
    if (!arc.timing_type.empty()) attribute("timing_type", arc.timing_type);

    const double scale = header_.time_scale;
    table("cell_rise", "delay", arc.cell_rise, scale, arc.related_pin);
    table("cell_fall", "delay", arc.cell_fall, scale, arc.related_pin);
    table("rise_transition", "delay", arc.rise_transition, scale, arc.related_pin);
    table("fall_transition", "delay", arc.fall_transition, scale, arc.related_pin);
    close();
}

void LibertyText::power(const EnergyArc& arc) {
    open("internal_power ()");
    if (!arc.related_pin.empty()) attribute("related_pin", in_quotes(arc.related_pin));
    if (!arc.when.empty()) attribute("when", in_quotes(arc.when));

    // Liberty energy is the capacitive load unit times the voltage unit squared.
    const double scale =
        header_.capacitance_scale * header_.voltage_scale * header_.voltage_scale;
    table("rise_power", "energy", arc.rise_power, scale, arc.related_pin);
    table("fall_power", "energy", arc.fall_power, scale, arc.related_pin);
    close();
}

void LibertyText::table(std::string_view group, std::string_view kind, const Table& table,
                        double scale, std::string_view related_pin) {
    if (is_empty(table)) return;

    const auto what = related_pin.empty() ? std::string(group)
                                          : fmt::format("{} (related pin {})", group, related_pin);
    if (!has_shape(table))
        fail(fmt::format("{} has {} values for {} x {} indexes", what, table.values.size(),
                         table.index_1.size(), table.index_2.size()));

    if (table.scalar) {
        open(fmt::format("{} (\"scalar\")", group));
        line(fmt::format("values (\"{}\");", number(table.values[0][0] / scale, what)));
        close();
        return;
    }

    open(fmt::format("{} ({})", group, in_quotes(template_name(kind, shape_of(table)))));
    line(fmt::format("index_1 (\"{}\");", list(table.index_1, header_.time_scale,
                                              what + " index_1")));
    if (!is_one_axis(table))
        line(fmt::format("index_2 (\"{}\");", list(table.index_2, header_.capacitance_scale,
                                                  what + " index_2")));

    std::vector<std::string> rows;
    for (std::size_t row = 0; row < table.values.size(); ++row)
        rows.push_back(list(table.values[row], scale, fmt::format("{} row {}", what, row)));
    values(rows);
    close();
}

}  // namespace

std::string write_liberty(const Library& library, const LibertyHeader& header) {
    return LibertyText(header).write(library);
}

void write_file_atomic(const std::filesystem::path& path,
                       const std::function<void(std::ostream&)>& produce) {
    namespace fs = std::filesystem;
    if (path.has_parent_path()) fs::create_directories(path.parent_path());

    auto temporary = path;
    temporary += fmt::format(".tmp.{}", ::getpid());

    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    if (!out) throw Error(fmt::format("cannot open {} for writing", temporary.string()));

    try {
        produce(out);
        out.flush();
        if (!out) throw Error(fmt::format("writing {} failed", temporary.string()));
        out.close();
        if (out.fail()) throw Error(fmt::format("closing {} failed", temporary.string()));

        std::error_code error;
        fs::rename(temporary, path, error);
        if (error)
            throw Error(fmt::format("cannot move {} to {}: {}", temporary.string(), path.string(),
                                    error.message()));
    } catch (...) {
        if (out.is_open()) out.close();
        std::error_code ignored;
        fs::remove(temporary, ignored);
        throw;
    }
}

void write_file_atomic(const std::filesystem::path& path, const std::string& text) {
    write_file_atomic(path, [&](std::ostream& out) { out << text; });
}

}  // namespace uxtri
