#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <string>

#include <unistd.h>

#include <fmt/format.h>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "liberty/driver_waveform.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "support.hpp"

using namespace uxtri;
using namespace uxtri::testing;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

constexpr double ns = 1e-9, ps = 1e-12;

// Rising edge on the stored shares, S-shaped, three rows at odd slews
DriverWaveform buffer_rise() {
    DriverWaveform w;
    w.name = "sky130hd_buffer_rise";
    w.slews = {12.3456789 * ps, 187.654321 * ps, 1432.1 * ps};
    w.shares = stored_shares();
    for (const double slew : w.slews) {
        w.times.emplace_back();
        for (const double share : w.shares)
            w.times.back().push_back(slew / 0.6 * (0.7 * share + 0.3 * share * share * (3 - 2 * share)) * 1.0000123);
    }
    return w;
}

// Falling edge on five shares with a long tail, two rows
DriverWaveform buffer_fall() {
    DriverWaveform w;
    w.name = "sky130hd_buffer_fall";
    w.slews = {9.87654 * ps, 654.321 * ps};
    w.shares = {0, 0.2, 0.5, 0.8, 1};
    w.times = {{0, 1.234567 * ps, 4.4444444 * ps, 9.0123456 * ps, 31.7 * ps},
               {0, 98.7654321 * ps, 301.2345678 * ps, 612.3456789 * ps, 2345.6789 * ps}};
    return w;
}

// The writer's small library with both groups, named by its two inputs
Library waveform_library() {
    Library library = read_liberty(cases / "writer_small.lib");
    library.driver_waveforms = {buffer_rise(), buffer_fall()};
    for (auto& pin : library.cells.at(0).pins) {
        if (pin.direction != "input") continue;
        pin.driver_waveform_rise = "sky130hd_buffer_rise";
        pin.driver_waveform_fall = "sky130hd_buffer_fall";
    }
    return library;
}

LibertyHeader picosecond_header() {
    LibertyHeader h = plain_header();
    h.time_unit = "1ps";
    h.time_scale = 1e-12;
    return h;
}

std::string golden_text() { return slurp(cases / "driver_waveform_small.lib"); }

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

int line_of(const std::string& text, const std::string& needle) {
    const auto at = text.find(needle);
    REQUIRE(at != std::string::npos);
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(at), '\n'));
}

void same_waveform(const DriverWaveform& read, const DriverWaveform& written) {
    CHECK(read.name == written.name);
    REQUIRE(read.slews.size() == written.slews.size());
    REQUIRE(read.shares.size() == written.shares.size());
    REQUIRE(read.times.size() == written.times.size());
    for (std::size_t i = 0; i < read.slews.size(); ++i)
        CHECK(read.slews[i] == Approx(written.slews[i]).epsilon(1e-9));
    for (std::size_t k = 0; k < read.shares.size(); ++k)
        CHECK(read.shares[k] == Approx(written.shares[k]).epsilon(1e-9));
    for (std::size_t i = 0; i < read.times.size(); ++i) {
        REQUIRE(read.times[i].size() == written.times[i].size());
        for (std::size_t k = 0; k < read.times[i].size(); ++k)
            CHECK(read.times[i][k] == Approx(written.times[i][k]).epsilon(1e-9));
    }
}


}  // namespace

TEST_CASE("driver waveforms are written in the kit's own form", "[writer][waveform]") {
    const std::string text = write_liberty(waveform_library(), plain_header());
    CHECK(text == golden_text());

    CHECK_THAT(text, ContainsSubstring("lu_table_template (\"driver_waveform_template\") {\n"
                                       "    variable_1 : \"input_net_transition\";\n"
                                       "    variable_2 : \"normalized_voltage\";\n"));
    CHECK_FALSE(std::regex_search(text, std::regex(R"((^|\n)\s*driver_waveform_template\s*\()")));

    // the template and its two groups ahead of the first cell, the names on A and TE_B only
    const auto first_cell = text.find("cell (");
    CHECK(text.find("lu_table_template (\"driver_waveform_template\")") < first_cell);
    CHECK(text.rfind("normalized_driver_waveform (\"driver_waveform_template\")") < first_cell);
    CHECK_THAT(text, ContainsSubstring("driver_waveform_name : \"sky130hd_buffer_fall\";"));
    const std::regex named(R"(driver_waveform_rise : "sky130hd_buffer_rise";)");
    CHECK(std::distance(std::sregex_iterator(text.begin(), text.end(), named), std::sregex_iterator()) == 2);
    CHECK(text.find("driver_waveform_rise", text.find("pin (\"Z\")")) == std::string::npos);

    // slews in ns, and times of the fastest row with 12 digits where 10 decimals would keep 6
    CHECK_THAT(text, ContainsSubstring("index_1 (\"0.0123456789, 0.1876543210, 1.4321000000\");"));
    CHECK_THAT(text, ContainsSubstring("values (\"0.0000000000, 0.000145874220887, 0.000764927097, "));
    CHECK_FALSE(std::regex_search(text, std::regex(R"(\d[eE][-+]?\d)")));
}

TEST_CASE("driver waveforms read back as written, in ns and in ps", "[reader][waveform]") {
    const Library written = waveform_library();
    for (const auto& header : {plain_header(), picosecond_header()}) {
        CAPTURE(header.time_unit);
        const std::string text = write_liberty(written, header);
        const Library read = parse_liberty(text, "waveforms.lib");
        REQUIRE(read.driver_waveforms.size() == 2);
        same_waveform(read.driver_waveforms[0], written.driver_waveforms[0]);
        same_waveform(read.driver_waveforms[1], written.driver_waveforms[1]);

        const auto& pins = read.cells.at(0).pins;
        REQUIRE(pins.size() == 3);
        for (const auto& pin : {pins[0], pins[1]}) {
            CHECK(pin.driver_waveform_rise == "sky130hd_buffer_rise");
            CHECK(pin.driver_waveform_fall == "sky130hd_buffer_fall");
        }
        CHECK(pins[2].driver_waveform_rise.empty());
        CHECK(library_waveforms(read).of(false).name == "sky130hd_buffer_fall");
        CHECK(write_liberty(read, header) == text);
    }

    // 1432.1 ps is written as such under a 1ps header
    const std::string text = write_liberty(written, picosecond_header());
    CHECK_THAT(text, ContainsSubstring("index_1 (\"12.3456789000, 187.6543210000, 1432.1000000000\");"));
}

TEST_CASE("a library without driver waveforms reads and writes as before", "[reader][writer][waveform]") {
    const Library library = read_liberty(cases / "writer_small.lib");
    CHECK(library.driver_waveforms.empty());
    for (const auto& pin : library.cells.at(0).pins) {
        CHECK(pin.driver_waveform_rise.empty());
        CHECK(pin.driver_waveform_fall.empty());
    }
    const std::string text = write_liberty(library, plain_header());
    CHECK(text.find("driver_waveform") == std::string::npos);
    CHECK(text == slurp(cases / "writer_small.lib"));
}

TEST_CASE("OpenSTA and Yosys read driver waveforms without complaint", "[writer][waveform][sta][yosys]") {
    REQUIRE(std::system("command -v sta > /dev/null 2>&1") == 0);
    REQUIRE(std::system("command -v yosys > /dev/null 2>&1") == 0);

    testing::ScratchDir scratch("waveform_tools");
    const auto library = scratch.path / "waveforms.lib";
    write_file_atomic(library, write_liberty(waveform_library(), plain_header()));

    SECTION("OpenSTA") {
        const auto script = scratch.path / "read.tcl";
        write_file_atomic(script, "read_liberty " + library.string() + "\n" +
                                      "puts \"cells [llength [get_lib_cells */*]]\"\n");
        int status = 0;
        const std::string output = command_output("sta -no_init -no_splash -exit " + script.string(), status);
        INFO(output);
        CHECK(status == 0);
        CHECK(output.find("Warning") == std::string::npos);
        CHECK(output.find("Error") == std::string::npos);
        CHECK_THAT(output, ContainsSubstring("cells 1"));
    }
    SECTION("Yosys") {
        int status = 0;
        const std::string output =
            command_output(fmt::format("yosys -p 'read_liberty -lib {}'", library.string()), status);
        INFO(output);
        CHECK(status == 0);
        CHECK(output.find("Warning") == std::string::npos);
        CHECK(output.find("ERROR") == std::string::npos);
        CHECK_THAT(output, ContainsSubstring("Imported 1 cell types from liberty file."));
    }
}

TEST_CASE("a pin that names an undefined driver waveform is refused", "[reader][writer][waveform]") {
    const std::string text = golden_text();
    const std::string fall = "driver_waveform_fall : \"sky130hd_buffer_fall\";";
    const std::string bad = replaced(text, fall, "driver_waveform_fall : \"sky130hd_buffer_down\";");
    CHECK_THROWS_AS(parse_liberty(bad, "undefined.lib"), InputError);
    CHECK_THROWS_WITH(parse_liberty(bad, "undefined.lib"),
                      ContainsSubstring(fmt::format("undefined.lib:{}:", line_of(text, fall))) &&
                          ContainsSubstring("pin A names driver waveform sky130hd_buffer_down, which is not "
                                            "defined"));

    // the names alone, with the groups left out
    Library library = waveform_library();
    library.driver_waveforms.clear();
    CHECK_THROWS_WITH(write_liberty(library, plain_header()),
                      ContainsSubstring("driver waveform sky130hd_buffer_rise, which is not defined"));
    const std::string no_groups = write_liberty(read_liberty(cases / "writer_small.lib"), plain_header());
    const std::string named = replaced(no_groups, "direction : input;",
                                       "direction : input;\n    driver_waveform_rise : \"sky130hd_buffer_rise\";");
    CHECK_THROWS_WITH(parse_liberty(named, "names_only.lib"),
                      ContainsSubstring("names_only.lib:") && ContainsSubstring("sky130hd_buffer_rise"));
}

TEST_CASE("a garbled driver waveform table is refused", "[reader][writer][waveform]") {
    const std::string text = golden_text();
    const std::string short_row = "\"0.0000000000, 0.0987654321, 0.3012345678, 0.6123456789";
    const std::string last_row = short_row + ", 2.3456789000\");";
    REQUIRE(text.find(last_row) != std::string::npos);

    SECTION("a row short") {
        const std::string bad = replaced(text, last_row, short_row + "\");");
        CHECK_THROWS_AS(parse_liberty(bad, "short.lib"), InputError);
        CHECK_THROWS_WITH(parse_liberty(bad, "short.lib"),
                          ContainsSubstring(fmt::format("short.lib:{}:", line_of(text, last_row))) &&
                              ContainsSubstring("driver waveform sky130hd_buffer_fall has a row of 4 values for 5 "
                                                "index_2 entries"));
    }
    SECTION("a row missing") {
        const std::string bad = replaced(text, ", \\\n      " + last_row, ");");
        CHECK_THROWS_WITH(parse_liberty(bad, "rows.lib"),
                          ContainsSubstring("rows.lib:") &&
                              ContainsSubstring("sky130hd_buffer_fall has 1 rows for 2 index_1 entries"));
    }
    SECTION("a group defined twice") {
        const auto start = text.find("  normalized_driver_waveform");
        const auto end = text.find("  }\n", start) + 4;
        const std::string twice = text.substr(0, end) + text.substr(start, end - start) + text.substr(end);
        CHECK_THROWS_WITH(parse_liberty(twice, "twice.lib"),
                          ContainsSubstring("sky130hd_buffer_rise is defined a second time"));
    }
    SECTION("the writer refuses a short row") {
        Library library = waveform_library();
        library.driver_waveforms[1].times[1].pop_back();
        CHECK_THROWS_WITH(write_liberty(library, plain_header()),
                          ContainsSubstring("sky130hd_buffer_fall has 4 times in row 1 for 5 shares"));
    }
}
