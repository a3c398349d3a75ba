#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

#include <unistd.h>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "liberty/writer.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

constexpr double ns = 1e-9, ps = 1e-12, fF = 1e-15;

LibertyHeader small_header() {
    LibertyHeader header;
    header.source = "test header";
    header.time_unit = "1ns";
    header.voltage_unit = "1V";
    header.current_unit = "1mA";
    header.leakage_power_unit = "1nW";
    header.pulling_resistance_unit = "1kohm";
    header.capacitive_load_value = 1;
    header.capacitive_load_name = "pf";
    header.time_scale = 1e-9;
    header.voltage_scale = 1;
    header.current_scale = 1e-3;
    header.leakage_power_scale = 1e-9;
    header.resistance_scale = 1e3;
    header.capacitance_scale = 1e-12;
    header.input_threshold_pct_rise = 50;
    header.input_threshold_pct_fall = 50;
    header.output_threshold_pct_rise = 50;
    header.output_threshold_pct_fall = 50;
    header.slew_lower_threshold_pct_rise = 20;
    header.slew_lower_threshold_pct_fall = 20;
    header.slew_upper_threshold_pct_rise = 80;
    header.slew_upper_threshold_pct_fall = 80;
    header.slew_derate_from_library = 1;
    return header;
}

Table grid(std::vector<std::vector<double>> values, std::vector<double> loads) {
    Table table;
    table.index_1 = {0.01 * ns, 1.5 * ns};
    table.index_2 = std::move(loads);
    table.values = std::move(values);
    return table;
}

Table zero() {
    Table table;
    table.scalar = true;
    table.values = {{0.0}};
    return table;
}

Library small_library() {
    const std::vector<double> loads = {2.6 * fF, 50 * fF};

    TimingArc data;
    data.related_pin = "A";
    data.timing_sense = "positive_unate";
    data.timing_type = "combinational";
    data.cell_rise = grid({{92.9883 * ps, 310.2 * ps}, {150.4 * ps, 402.75 * ps}}, loads);
    data.cell_fall = grid({{80.1 * ps, 250.3 * ps}, {-1.5 * ps, 201.9 * ps}}, loads);
    data.rise_transition = grid({{20.5 * ps, 390.1 * ps}, {45.2 * ps, 401.6 * ps}}, loads);
    data.fall_transition = grid({{15.3 * ps, 260.8 * ps}, {38.7 * ps, 270.4 * ps}}, loads);

    TimingArc disable;
    disable.related_pin = "TE_B";
    disable.timing_sense = "positive_unate";
    disable.timing_type = "three_state_disable";
    disable.cell_rise = grid({{60.2 * ps}, {95.7 * ps}}, {2.6 * fF});
    disable.cell_fall = grid({{55.1 * ps}, {88.4 * ps}}, {2.6 * fF});
    disable.rise_transition = zero();
    disable.fall_transition = zero();
    disable.comment = "Z floats after the disable, so both transitions are zero";

    EnergyArc energy;
    energy.related_pin = "A";
    energy.when = "!TE_B";
    energy.rise_power = grid({{6.16 * fF, 6.9 * fF}, {7.4 * fF, 8.05 * fF}}, loads);
    energy.fall_power = grid({{4.2 * fF, 5.1 * fF}, {5.6 * fF, 6.3 * fF}}, loads);

    Pin a{"A", "input", 1.6 * fF, 1.55 * fF, 1.65 * fF, 1.5e-9, 0, "", "", {}, {}};
    Pin te_b{"TE_B", "input", 2.4 * fF, 2.3 * fF, 2.5 * fF, 1.5e-9, 0, "", "", {}, {}};
    Pin z{"Z", "output", 2.1 * fF, 2.1 * fF, 2.1 * fF, 0, 78.2 * fF, "A", "TE_B", {data, disable}, {energy}};

    Cell cell;
    cell.name = "sky130_fd_sc_hd__ebufn_1";
    cell.area = 10.0096;
    cell.pg_pins = {{"VGND", "primary_ground", "VGND"},
                    {"VNB", "pwell", "VNB"},
                    {"VPB", "nwell", "VPB"},
                    {"VPWR", "primary_power", "VPWR"}};
    cell.pins = {a, te_b, z};
    cell.leakage = {{"A&!TE_B", 1.5e-12}};
    cell.cell_leakage_power = 1.5e-12;

    Library library;
    library.name = "sky130hd__tt_025C_1v80";
    library.generator = "uxtri characterise --kit sky130hd --corner tt_025C_1v80";
    library.corner = "tt_025C_1v80";
    library.nom_voltage = 1.8;
    library.nom_temperature = 25;
    library.nom_process = 1;
    library.voltage_map = {{"VPWR", 1.8}, {"VGND", 0}, {"VPB", 1.8}, {"VNB", 0}};
    library.cells = {cell};
    return library;
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// A fresh folder per test case, removed on the way out.
struct ScratchDir {
    fs::path path;
    explicit ScratchDir(const std::string& name)
        : path(fs::temp_directory_path() /
               ("uxtri_" + name + "_" + std::to_string(::getpid()))) {
        fs::remove_all(path);
        fs::create_directories(path);
    }
    ~ScratchDir() {
        std::error_code ignored;
        fs::remove_all(path, ignored);
    }
};

}  // namespace

TEST_CASE("the small library is written as expected", "[writer]") {
    const auto text = write_liberty(small_library(), small_header());
    CHECK(text == read_text(fs::path(UXTRI_ROOT) / "tests/cases/writer_small.lib"));
}

TEST_CASE("SI values are written in the header's units", "[writer]") {
    const auto text = write_liberty(small_library(), small_header());
    CHECK(text.rfind("/* Generated by uxtri: uxtri characterise --kit sky130hd", 0) == 0);
    // 92.9883 ps in ns, 1.6 fF in pF, 6.16 fJ in pF*V^2, 1.5 pW in nW
    CHECK_THAT(text, ContainsSubstring("values (\"0.0929883000, 0.3102000000\""));
    CHECK_THAT(text, ContainsSubstring("capacitance : 0.0016000000;"));
    CHECK_THAT(text, ContainsSubstring("values (\"0.0061600000, 0.0069000000\""));
    CHECK_THAT(text, ContainsSubstring("value : 0.0015000000;"));
    // 78.2 fF in pF, 1.5 ns in ns
    CHECK_THAT(text, ContainsSubstring("max_capacitance : 0.0782000000;"));
    CHECK_THAT(text, ContainsSubstring("max_transition : 1.5000000000;"));
    CHECK_THAT(text, ContainsSubstring("\"-0.0015000000, 0.2019000000\""));
    CHECK_FALSE(std::regex_search(text, std::regex(R"(\d[eE][-+]?\d)")));
    CHECK(text.back() == '\n');
}

TEST_CASE("negative zero is written as zero", "[writer]") {
    auto library = small_library();
    library.cells[0].pins[2].timing[1].rise_transition.values = {{-0.0}};
    const auto text = write_liberty(library, small_header());
    CHECK(text.find("-0.0000000000") == std::string::npos);
}

TEST_CASE("a NaN in a table stops the write", "[writer]") {
    auto library = small_library();
    library.cells[0].pins[2].timing[0].cell_fall.values[1][0] = std::nan("");
    CHECK_THROWS_WITH(write_liberty(library, small_header()),
                      ContainsSubstring("sky130_fd_sc_hd__ebufn_1") && ContainsSubstring("pin Z") &&
                          ContainsSubstring("cell_fall"));

    ScratchDir scratch("writer_nan");
    const auto path = scratch.path / "out.lib";
    CHECK_THROWS_AS(write_file_atomic(path, [&](std::ostream& out) {
                        out << write_liberty(library, small_header());
                    }),
                    Error);
    CHECK(fs::is_empty(scratch.path));
}

TEST_CASE("a table whose values do not fit its indexes stops the write", "[writer]") {
    auto library = small_library();
    library.cells[0].pins[2].internal_power[0].fall_power.values.pop_back();
    CHECK_THROWS_WITH(write_liberty(library, small_header()),
                      ContainsSubstring("sky130_fd_sc_hd__ebufn_1") &&
                          ContainsSubstring("fall_power"));
}

TEST_CASE("an interrupted write leaves the old file alone", "[writer]") {
    ScratchDir scratch("writer_atomic");
    const auto path = scratch.path / "lib" / "out.lib";
    const auto interrupted = [](std::ostream& out) {
        out << "library (\"half\") {\n";
        throw std::runtime_error("interrupted");
    };

    CHECK_THROWS_AS(write_file_atomic(path, interrupted), std::runtime_error);
    CHECK(fs::is_empty(path.parent_path()));

    write_file_atomic(path, std::string("old\n"));
    CHECK_THROWS_AS(write_file_atomic(path, interrupted), std::runtime_error);
    CHECK(read_text(path) == "old\n");
    CHECK(std::distance(fs::directory_iterator(path.parent_path()), fs::directory_iterator()) == 1);
}

TEST_CASE("OpenSTA reads the small library without complaint", "[writer][sta]") {
    REQUIRE(std::system("command -v sta > /dev/null 2>&1") == 0);

    ScratchDir scratch("writer_sta");
    const auto library = scratch.path / "small.lib";
    const auto script = scratch.path / "read.tcl";
    write_file_atomic(library, write_liberty(small_library(), small_header()));
    write_file_atomic(script, "read_liberty " + library.string() + "\n" +
                                  "puts \"cells [llength [get_lib_cells */*]]\"\n");

    const auto command = "sta -no_init -exit " + script.string() + " 2>&1";
    FILE* pipe = ::popen(command.c_str(), "r");
    REQUIRE(pipe != nullptr);
    std::string output;
    char buffer[4096];
    while (const auto count = std::fread(buffer, 1, sizeof buffer, pipe)) output.append(buffer, count);
    CHECK(::pclose(pipe) == 0);

    INFO(output);
    CHECK(output.find("Warning") == std::string::npos);
    CHECK(output.find("Error") == std::string::npos);
    CHECK_THAT(output, ContainsSubstring("cells 1"));
}
