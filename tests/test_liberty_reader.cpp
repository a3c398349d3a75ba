#include <algorithm>
#include <cmath>
#include <string>

#include <fmt/format.h>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "liberty/lookup.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "support.hpp"

using namespace uxtri;
using namespace uxtri::testing;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double ns = 1e-9, ps = 1e-12, fF = 1e-15;

std::string small_text() { return slurp(cases / "writer_small.lib"); }

int line_of(const std::string& text, const std::string& needle) {
    const auto at = text.find(needle);
    REQUIRE(at != std::string::npos);
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(at), '\n'));
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

// Distinct values everywhere, so a transposed or shifted table cannot pass unnoticed.
struct Counter {
    double next = 1;
    double operator()(double unit) { return (next++) * 0.37 * unit + 0.01 * unit; }
};

Table filled(Counter& count, const std::vector<double>& slews, const std::vector<double>& loads, double unit) {
    Table t;
    t.index_1 = slews;
    t.index_2 = loads;
    for (std::size_t i = 0; i < slews.size(); ++i) {
        t.values.emplace_back();
        for (std::size_t j = 0; j < loads.size(); ++j) t.values.back().push_back(count(unit));
    }
    return t;
}

Library round_trip_library() {
    Counter count;
    const std::vector<double> slews = {10 * ps, 80 * ps, 300 * ps, 1500 * ps};
    const std::vector<double> loads = {2.8 * fF, 8.5 * fF, 44.9 * fF};

    Library library;
    library.name = "nokit__tt_025C_1v80";
    library.generator = "uxtri characterise --kit nokit --corner tt_025C_1v80";
    library.corner = "tt_025C_1v80";
    library.nom_voltage = 1.8;
    library.nom_temperature = 25;
    library.nom_process = 1;
    library.voltage_map = {{"VPWR", 1.8}, {"VGND", 0}};

    for (const std::string name : {"first_cell", "second_cell"}) {
        Cell cell;
        cell.name = name;
        cell.area = count(1);
        cell.pg_pins = {{"VGND", "primary_ground", "VGND"}, {"VPWR", "primary_power", "VPWR"}};
        cell.leakage = {{"A&!TE_B", count(1e-12)}, {"!A&TE_B", count(1e-12)}};
        cell.cell_leakage_power = count(1e-12);

        Pin a{"A", "input", count(fF), count(fF), count(fF), 1.5 * ns, 0, "", "", {}, {}};
        EnergyArc own;
        own.rise_power.index_1 = slews;
        own.rise_power.values = {{count(fF), count(fF), count(fF), count(fF)}};
        own.fall_power.scalar = true;
        own.fall_power.values = {{count(fF)}};
        a.internal_power.push_back(own);
        Pin z{"Z", "output", count(fF), 0, 0, 0, count(fF), "A", "TE_B", {}, {}};
        for (const std::string type : {"combinational", "three_state_enable"}) {
            TimingArc arc;
            arc.related_pin = type == "combinational" ? "A" : "TE_B";
            arc.timing_sense = "positive_unate";
            arc.timing_type = type;
            arc.cell_rise = filled(count, slews, loads, ps);
            arc.cell_fall = filled(count, slews, loads, ps);
            arc.rise_transition = filled(count, slews, loads, ps);
            arc.fall_transition = filled(count, slews, loads, ps);
            z.timing.push_back(arc);
        }
        TimingArc disable;
        disable.related_pin = "TE_B";
        disable.timing_type = "three_state_disable";
        disable.comment = "released output";
        disable.cell_rise = filled(count, slews, loads, ps);
        disable.cell_fall = filled(count, slews, loads, ps);
        disable.rise_transition.scalar = disable.fall_transition.scalar = true;
        disable.rise_transition.values = {{0.0}};
        disable.fall_transition.values = {{0.0}};
        z.timing.push_back(disable);
        EnergyArc energy;
        energy.related_pin = "A";
        energy.rise_power = filled(count, slews, loads, fF);
        energy.fall_power = filled(count, slews, loads, fF);
        z.internal_power.push_back(energy);
        EnergyArc enable = energy;
        enable.related_pin = "TE_B";
        enable.when = "A";
        enable.rise_power = filled(count, slews, loads, -fF);
        enable.fall_power = filled(count, slews, loads, fF);
        z.internal_power.push_back(enable);

        cell.pins = {a, z};
        library.cells.push_back(cell);
    }
    return library;
}

LibertyHeader other_units() {
    LibertyHeader h = plain_header();
    h.time_unit = "1ps";
    h.time_scale = 1e-12;
    h.voltage_unit = "1mV";
    h.voltage_scale = 1e-3;
    h.leakage_power_unit = "1pW";
    h.leakage_power_scale = 1e-12;
    h.capacitive_load_name = "ff";
    h.capacitance_scale = 1e-15;
    return h;
}

void same_table(const Table& read, const Table& written) {
    REQUIRE(read.scalar == written.scalar);
    REQUIRE(read.index_1.size() == written.index_1.size());
    REQUIRE(read.index_2.size() == written.index_2.size());
    REQUIRE(read.values.size() == written.values.size());
    for (std::size_t i = 0; i < read.index_1.size(); ++i) CHECK(read.index_1[i] == Approx(written.index_1[i]));
    for (std::size_t j = 0; j < read.index_2.size(); ++j) CHECK(read.index_2[j] == Approx(written.index_2[j]));
    for (std::size_t i = 0; i < read.values.size(); ++i) {
        REQUIRE(read.values[i].size() == written.values[i].size());
        for (std::size_t j = 0; j < read.values[i].size(); ++j)
            CHECK(read.values[i][j] == Approx(written.values[i][j]).epsilon(1e-9));
    }
}

void same_library(const Library& read, const Library& written) {
    CHECK(read.name == written.name);
    CHECK(read.generator == written.generator);
    CHECK(read.corner == written.corner);
    CHECK(read.nom_voltage == Approx(written.nom_voltage));
    CHECK(read.nom_temperature == Approx(written.nom_temperature));
    CHECK(read.voltage_map.size() == written.voltage_map.size());
    REQUIRE(read.cells.size() == written.cells.size());
    for (std::size_t c = 0; c < read.cells.size(); ++c) {
        const Cell& r = read.cells[c];
        const Cell& w = written.cells[c];
        CHECK(r.name == w.name);
        CHECK(r.area == Approx(w.area));
        CHECK(r.cell_leakage_power == Approx(w.cell_leakage_power));
        REQUIRE(r.leakage.size() == w.leakage.size());
        for (std::size_t k = 0; k < r.leakage.size(); ++k) {
            CHECK(r.leakage[k].when == w.leakage[k].when);
            CHECK(r.leakage[k].value == Approx(w.leakage[k].value));
        }
        CHECK(r.pg_pins.size() == w.pg_pins.size());
        REQUIRE(r.pins.size() == w.pins.size());
        for (std::size_t p = 0; p < r.pins.size(); ++p) {
            const Pin& rp = r.pins[p];
            const Pin& wp = w.pins[p];
            CHECK(rp.name == wp.name);
            CHECK(rp.direction == wp.direction);
            CHECK(rp.capacitance == Approx(wp.capacitance));
            CHECK(rp.rise_capacitance == Approx(wp.rise_capacitance));
            CHECK(rp.fall_capacitance == Approx(wp.fall_capacitance));
            CHECK(rp.max_transition == Approx(wp.max_transition));
            CHECK(rp.max_capacitance == Approx(wp.max_capacitance));
            CHECK(rp.function == wp.function);
            CHECK(rp.three_state == wp.three_state);
            REQUIRE(rp.timing.size() == wp.timing.size());
            for (std::size_t t = 0; t < rp.timing.size(); ++t) {
                CHECK(rp.timing[t].related_pin == wp.timing[t].related_pin);
                CHECK(rp.timing[t].timing_sense == wp.timing[t].timing_sense);
                CHECK(rp.timing[t].timing_type == wp.timing[t].timing_type);
                CHECK(rp.timing[t].comment == wp.timing[t].comment);
                same_table(rp.timing[t].cell_rise, wp.timing[t].cell_rise);
                same_table(rp.timing[t].cell_fall, wp.timing[t].cell_fall);
                same_table(rp.timing[t].rise_transition, wp.timing[t].rise_transition);
                same_table(rp.timing[t].fall_transition, wp.timing[t].fall_transition);
            }
            REQUIRE(rp.internal_power.size() == wp.internal_power.size());
            for (std::size_t e = 0; e < rp.internal_power.size(); ++e) {
                CHECK(rp.internal_power[e].related_pin == wp.internal_power[e].related_pin);
                CHECK(rp.internal_power[e].when == wp.internal_power[e].when);
                same_table(rp.internal_power[e].rise_power, wp.internal_power[e].rise_power);
                same_table(rp.internal_power[e].fall_power, wp.internal_power[e].fall_power);
            }
        }
    }
}

}  // namespace

TEST_CASE("the small library reads back in SI", "[reader]") {
    const Library library = read_liberty(cases / "writer_small.lib");
    CHECK(library.name == "sky130hd__tt_025C_1v80");
    CHECK(library.generator == "uxtri characterise --kit sky130hd --corner tt_025C_1v80");
    CHECK(library.corner == "tt_025C_1v80");
    CHECK(library.nom_voltage == Approx(1.8));
    CHECK(library.nom_temperature == Approx(25));
    REQUIRE(library.voltage_map.size() == 4);
    CHECK(library.voltage_map[2].first == "VPB");
    CHECK(library.voltage_map[2].second == Approx(1.8));

    REQUIRE(library.cells.size() == 1);
    const Cell& cell = library.cells[0];
    CHECK(cell.name == "sky130_fd_sc_hd__ebufn_1");
    CHECK(cell.area == Approx(10.0096));
    CHECK(cell.cell_leakage_power == Approx(1.5e-12));
    REQUIRE(cell.leakage.size() == 1);
    CHECK(cell.leakage[0].when == "A&!TE_B");
    REQUIRE(cell.pg_pins.size() == 4);
    CHECK(cell.pg_pins[3].name == "VPWR");
    CHECK(cell.pg_pins[3].pg_type == "primary_power");

    REQUIRE(cell.pins.size() == 3);
    CHECK(cell.pins[0].rise_capacitance == Approx(1.55 * fF));

    // pin A's own energy, along the slew only
    REQUIRE(cell.pins[0].internal_power.size() == 1);
    const EnergyArc& own = cell.pins[0].internal_power[0];
    CHECK(own.related_pin.empty());
    CHECK(own.when == "TE_B");
    CHECK(own.rise_power.index_1 == std::vector<double>{0.01 * ns, 1.5 * ns});
    CHECK(own.rise_power.index_2.empty());
    REQUIRE(own.rise_power.values.size() == 1);
    REQUIRE(own.rise_power.values[0].size() == 2);
    CHECK(own.rise_power.values[0][1] == Approx(0.62 * fF));
    CHECK(own.fall_power.values[0][0] == Approx(6.1 * fF));

    CHECK(cell.pins[1].max_transition == Approx(1.5 * ns));
    const Pin& z = cell.pins[2];
    CHECK(z.direction == "output");
    CHECK(z.capacitance == Approx(2.1 * fF));
    CHECK(z.max_capacitance == Approx(78.2 * fF));
    CHECK(z.function == "A");
    CHECK(z.three_state == "TE_B");

    REQUIRE(z.timing.size() == 2);
    const TimingArc& data = z.timing[0];
    CHECK(data.timing_type == "combinational");
    CHECK(data.timing_sense == "positive_unate");
    CHECK(data.related_pin == "A");
    CHECK(data.cell_rise.index_1[1] == Approx(1.5 * ns));
    CHECK(data.cell_rise.index_2[0] == Approx(2.6 * fF));
    CHECK(data.cell_rise.values[0][0] == Approx(92.9883 * ps));
    CHECK(data.cell_rise.values[1][1] == Approx(402.75 * ps));
    CHECK(data.cell_fall.values[1][0] == Approx(-1.5 * ps));
    CHECK(data.fall_transition.values[0][1] == Approx(260.8 * ps));

    const TimingArc& disable = z.timing[1];
    CHECK(disable.comment == "Z floats after the disable, so both transitions are zero");
    CHECK(disable.cell_rise.index_2.size() == 1);
    CHECK(disable.cell_fall.values[1][0] == Approx(88.4 * ps));
    CHECK(disable.rise_transition.scalar);
    CHECK(disable.rise_transition.values == std::vector<std::vector<double>>{{0.0}});

    REQUIRE(z.internal_power.size() == 1);
    CHECK(z.internal_power[0].when == "!TE_B");
    // 0.00616 pF V^2
    CHECK(z.internal_power[0].rise_power.values[0][0] == Approx(6.16 * fF));
    CHECK(z.internal_power[0].fall_power.values[1][1] == Approx(6.3 * fF));
}

TEST_CASE("a written library reads back as it was, in two sets of units", "[reader]") {
    const Library written = round_trip_library();
    for (const auto& header : {plain_header(), other_units()}) {
        const std::string text = write_liberty(written, header);
        const Library read = parse_liberty(text, "round trip");
        same_library(read, written);
        CHECK(write_liberty(read, header) == text);
    }
}

TEST_CASE("power tables of one, two or no indexes, in any pin", "[reader]") {
    const Library library = read_liberty(cases / "reader_power.lib");
    CHECK(library.corner == "typical");
    CHECK(library.nom_voltage == Approx(1.8));
    REQUIRE(library.cells.size() == 1);
    const Cell& cell = library.cells[0];
    REQUIRE(cell.pins.size() == 2);

    // 1 fF x 1 mV^2 is 1e-21 J
    const Pin& a = cell.pins[0];
    CHECK(a.capacitance == Approx(1.25 * fF));
    REQUIRE(a.internal_power.size() == 1);
    const EnergyArc& input = a.internal_power[0];
    CHECK(input.related_pin.empty());
    CHECK(input.when.empty());
    CHECK(input.rise_power.index_1 == std::vector<double>{10 * ps, 100 * ps, 1000 * ps});
    CHECK(input.rise_power.index_2.empty());
    REQUIRE(input.rise_power.values.size() == 1);
    REQUIRE(input.rise_power.values[0].size() == 3);
    CHECK(input.rise_power.values[0][0] == Approx(2000e-21));
    CHECK(input.rise_power.values[0][2] == Approx(4000e-21));
    CHECK(lookup(input.rise_power, 550 * ps, 0) / 1e-21 == Approx(3250));
    CHECK(input.fall_power.scalar);
    CHECK(input.fall_power.values[0][0] == Approx(1.5e-18));

    const Pin& z = cell.pins[1];
    CHECK(z.capacitance == Approx(2.5 * fF));
    REQUIRE(z.timing.size() == 1);
    CHECK(z.timing[0].cell_rise.index_2[2] == Approx(40 * fF));
    CHECK(z.timing[0].cell_rise.values[1][0] == Approx(140 * ps));
    CHECK(z.timing[0].cell_fall.values.empty());
    REQUIRE(z.internal_power.size() == 1);
    CHECK(z.internal_power[0].when == "A");
    CHECK(z.internal_power[0].rise_power.values[1][0] == Approx(3.2e-18));
    CHECK(z.internal_power[0].fall_power.values.empty());
}

TEST_CASE("a garbled library names the file and line", "[reader]") {
    const std::string text = small_text();

    SECTION("a group left open") {
        const std::string cut = text.substr(0, text.rfind('}'));
        CHECK_THROWS_WITH(parse_liberty(cut, "cut.lib"),
                          ContainsSubstring("cut.lib:") && ContainsSubstring("group library opened at line 2"));
    }
    SECTION("a brace too many") {
        const std::string extra = replaced(text, "      timing () {", "      }\n      timing () {");
        CHECK_THROWS_AS(parse_liberty(extra, "extra.lib"), Error);
        CHECK_THROWS_WITH(parse_liberty(text + "}\n", "extra.lib"),
                          ContainsSubstring(fmt::format("extra.lib:{}: '}}' closes no group", line_of(text, "\n}\n") + 2)));
    }
    SECTION("a values row shorter than index_2") {
        const std::string row = "\"-0.0015000000, 0.2019000000\"";
        const std::string bad = replaced(text, row, "\"-0.0015000000\"");
        CHECK_THROWS_WITH(parse_liberty(bad, "row.lib"),
                          ContainsSubstring(fmt::format("row.lib:{}:", line_of(text, row))) &&
                              ContainsSubstring("row of 1 values for 2 index_2 entries"));
    }
    SECTION("fewer rows than index_1") {
        const std::string rows = "values (\"0.0205000000, 0.3901000000\", \\\n            \"0.0452000000, 0.4016000000\");";
        const std::string bad = replaced(text, rows, "values (\"0.0205000000, 0.3901000000\");");
        CHECK_THROWS_WITH(parse_liberty(bad, "rows.lib"), ContainsSubstring("1 rows for 2 index_1 entries"));
    }
    SECTION("a one-row 1-D table of the wrong length") {
        const std::string lib = slurp(cases / "reader_power.lib");
        const std::string bad = replaced(lib, "\"2000, 2500, 4000\"", "\"2000, 2500\"");
        CHECK_THROWS_WITH(parse_liberty(bad, "power.lib"),
                          ContainsSubstring(fmt::format("power.lib:{}:", line_of(lib, "\"2000, 2500, 4000\""))) &&
                              ContainsSubstring("2 values for 3 index_1 entries"));
    }
    SECTION("a number that does not parse") {
        const std::string bad = replaced(text, "0.0929883000", "0.09x9883000");
        CHECK_THROWS_WITH(parse_liberty(bad, "number.lib"),
                          ContainsSubstring(fmt::format("number.lib:{}:", line_of(text, "0.0929883000"))) &&
                              ContainsSubstring("'0.09x9883000'"));
        const std::string bad_area = replaced(text, "area : 10.0096000000;", "area : ten;");
        CHECK_THROWS_WITH(parse_liberty(bad_area, "area.lib"),
                          ContainsSubstring(fmt::format("area.lib:{}:", line_of(text, "area :"))));
        const std::string empty_entry = replaced(text, "index_2 (\"0.0026000000, 0.0500000000\");",
                                                 "index_2 (\"0.0026000000, , 0.0500000000\");");
        CHECK_THROWS_AS(parse_liberty(empty_entry, "entry.lib"), Error);
    }
    SECTION("a unit attribute missing") {
        for (const std::string unit :
             {"  time_unit : \"1ns\";\n", "  voltage_unit : \"1V\";\n", "  leakage_power_unit : \"1nW\";\n",
              "  capacitive_load_unit (1, pf);\n"}) {
            const std::string bad = replaced(text, unit, "");
            const std::string name = unit.substr(2, unit.find_first_of(" (", 2) - 2);
            CHECK_THROWS_WITH(parse_liberty(bad, "units.lib"),
                              ContainsSubstring("units.lib:2:") && ContainsSubstring("has no " + name));
        }
        CHECK_THROWS_WITH(parse_liberty(replaced(text, "\"1ns\"", "\"1 fortnight\""), "units.lib"),
                          ContainsSubstring(fmt::format("units.lib:{}:", line_of(text, "time_unit"))));
    }
    SECTION("a table without its own indexes or template") {
        const std::string no_template = replaced(text, "power_lut_template (\"energy_2x2\")", "power_lut_template (\"other\")");
        CHECK_THROWS_WITH(parse_liberty(no_template, "t.lib"), ContainsSubstring("not defined"));
        const std::string first_index = "          index_1 (\"0.0100000000, 1.5000000000\");\n";
        CHECK_THROWS_WITH(parse_liberty(replaced(text, first_index, ""), "t.lib"), ContainsSubstring("no index_1"));
    }
    SECTION("a string or comment left open, and stray words") {
        const int after_last = line_of(text, "\n}\n") + 2;
        CHECK_THROWS_WITH(parse_liberty(text + "\"dangling\n", "s.lib"),
                          ContainsSubstring(fmt::format("s.lib:{}: string is not closed", after_last)));
        CHECK_THROWS_AS(parse_liberty(replaced(text, "\"A&!TE_B\";", "\"A&!TE_B;"), "s.lib"), Error);
        CHECK_THROWS_WITH(parse_liberty(text + "/* dangling\n", "c.lib"),
                          ContainsSubstring(fmt::format("c.lib:{}: comment is not closed", after_last)));
        CHECK_THROWS_WITH(parse_liberty(replaced(text, "direction : input;", "direction : input output;"), "w.lib"),
                          ContainsSubstring(fmt::format("w.lib:{}:", line_of(text, "direction : input;"))));
        CHECK_THROWS_AS(parse_liberty("", "empty.lib"), Error);
    }
}

TEST_CASE("a missing library file fails", "[reader]") {
    CHECK_THROWS_AS(read_liberty(cases / "nokit__tt_025C_1v80.lib"), Error);
}
