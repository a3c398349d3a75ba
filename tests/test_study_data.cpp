#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "study/study_data.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;

namespace {

StudyData small_study() {
    StudyData data;
    data.kit = "sky130hd";
    data.corner = "tt_025C_1v80";
    data.session = "uxtri characterise --kit sky130hd --corner tt_025C_1v80";
    data.vdd = 1.8;
    data.seed = 20261220;
    data.study_transients = 80;
    CellStudy cell;
    cell.name = "sky130_fd_sc_hd__ebufn_1";
    cell.family = "ebufn";
    cell.z_capacitance = 1.55e-15;
    StackSweeps stack;
    stack.side = "pull_down";
    stack.rail = "VGND";
    stack.data_gate = "a_27_47#";
    stack.enable_gate = "a_193_369#";
    stack.data_devices = "1 x sky130_fd_pr__nfet_01v8 l=150000u w=650000u";
    stack.enable_devices = stack.data_devices;
    stack.data = {{0.9, 1.8}, {1e-5, 2e-4}};
    stack.enable = {{0.9, 1.8}, {2e-5, 3e-4}};
    stack.data_charges = {{1e-9, 2.1e-15, -0.3e-15, -0.2e-15, 1.1e-15, 0.7e-15},
                          {2e-9, 2.2e-15, -0.31e-15, -0.21e-15, 1.12e-15, 0.71e-15}};
    stack.enable_charges = {{1e-9, 1.9e-15, -0.4e-15, -0.1e-15, 1.3e-15, 0.7e-15}};
    cell.stacks.push_back(stack);
    cell.z_capacitance_states = {1.29e-15, 1.55e-15};
    cell.grid.push_back({"data", true, 3, 7, 0.17e-9, 14.8e-15, 95e-12, 140e-12});
    StudyMeasure point;
    point.arc = "enable";
    point.rise = false;
    point.index = 3;
    point.slew = 0.25e-9;
    point.load = 4.2e-15;
    point.delay = 80e-12;
    point.table_slew = 40e-12;
    point.transition = 60e-12;
    cell.points.push_back(point);
    data.cells.push_back(cell);
    data.refused.push_back("sky130_fd_sc_hd__einvp_2: refused for a reason");
    return data;
}

}  // namespace

TEST_CASE("study data survive a round trip through JSON", "[study_data]") {
    const StudyData data = small_study();
    const StudyData back = parse_study_data(study_data_json(data), "test");
    CHECK(back.kit == data.kit);
    CHECK(back.seed == data.seed);
    CHECK(back.study_transients == 80);
    REQUIRE(back.cells.size() == 1);
    const auto& cell = back.cells.front();
    CHECK(cell.z_capacitance == data.cells[0].z_capacitance);
    CHECK(cell.stacks.front().enable.current == std::vector<double>{2e-5, 3e-4});
    CHECK(cell.stacks.front().data_gate == "a_27_47#");
    CHECK(cell.points.front().arc == "enable");
    CHECK_FALSE(cell.points.front().rise);
    CHECK(cell.points.front().index == 3);
    CHECK(cell.points.front().transition == 60e-12);
    CHECK(back.refused == data.refused);

    const auto& stack = cell.stacks.front();
    REQUIRE(stack.data_charges.size() == 2);
    CHECK(stack.data_charges[1].ramp == 2e-9);
    CHECK(stack.data_charges[1].drain_on == -0.31e-15);
    CHECK(stack.data_charges[0].drain_both_off == 0.7e-15);
    REQUIRE(stack.enable_charges.size() == 1);
    CHECK(stack.enable_charges[0].gate_off == -0.1e-15);
    CHECK(cell.z_capacitance_states == std::vector<double>{1.29e-15, 1.55e-15});
    REQUIRE(cell.grid.size() == 1);
    CHECK(cell.grid[0].rise);
    CHECK(cell.grid[0].slew_index == 3);
    CHECK(cell.grid[0].load_index == 7);
    CHECK(cell.grid[0].transition == 140e-12);
}

TEST_CASE("missing or garbled study data fail", "[study_data]") {
    CHECK_THROWS_WITH(parse_study_data("{\"kit\": ", "study.json"), ContainsSubstring("not JSON"));
    CHECK_THROWS_WITH(read_study_data("/nonexistent/study.json"), ContainsSubstring("missing"));

    std::string text = study_data_json(small_study());
    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string copy = text;
        copy.replace(copy.find(from), from.size(), to);
        return copy;
    };
    CHECK_THROWS_WITH(parse_study_data(replaced("\"vdd\"", "\"vcc\""), "s"), ContainsSubstring("'vdd'"));
    CHECK_THROWS_WITH(parse_study_data(replaced("\"edge\": \"fall\"", "\"edge\": \"both\""), "s"),
                      ContainsSubstring("edge 'both'"));
    CHECK_THROWS_WITH(parse_study_data(replaced("\"delay\": 8", "\"delay\": \"8"), "s"), ContainsSubstring("not"));
    CHECK_THROWS_WITH(parse_study_data(replaced("0.0003", "0.0003, 0.0004"), "s"),
                      ContainsSubstring("2 gate voltages and 3 currents"));
    CHECK_THROWS_AS(parse_study_data(replaced("\"seed\": 20261220", "\"seed\": -1"), "s"), Error);
    CHECK_THROWS_WITH(parse_study_data(replaced("\"drain_both_off\"", "\"drain_off_both\""), "s"),
                      ContainsSubstring("'drain_both_off'"));
    CHECK_THROWS_WITH(parse_study_data(replaced("\"edge\": \"rise\"", "\"edge\": \"up\""), "s"),
                      ContainsSubstring("grid point of edge 'up'"));
    CHECK_THROWS_WITH(parse_study_data(replaced("\"z_capacitance_states\"", "\"z_states\""), "s"),
                      ContainsSubstring("'z_capacitance_states'"));
}
