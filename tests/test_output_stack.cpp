#include <cstdlib>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "kit/output_stack.hpp"
#include "support.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;

namespace {

const PowerPins sky130_pins{"VPWR", "VGND", "VPB", "VNB"};
const PowerPins ihp_pins{"VDD", "VSS", "", ""};

Subckt case_cell(const std::string& name) { return read_subckt(testing::cases / "stack_cells.spice", name); }

std::vector<std::string> names(const StackLevel& level) {
    std::vector<std::string> out;
    for (const auto& device : level.devices) out.push_back(device.name);
    return out;
}

}  // namespace

TEST_CASE("a buffer's stacks with an inner data gate and parallel devices", "[stack]") {
    const auto stacks = find_output_stacks(case_cell("stack_ebufn"), family_named("ebufn"), sky130_pins);

    const auto& down = stacks.pull_down;
    CHECK_FALSE(down.pull_up);
    CHECK(down.rail == "VGND");
    REQUIRE(down.levels.size() == 2);
    CHECK(down.levels[0].upper == "Z");
    CHECK(down.levels[0].lower == "mn");
    CHECK(down.data_level().gate == "an");
    CHECK(names(down.data_level()) == std::vector<std::string>{"X4", "X5"});
    CHECK(down.enable_level().gate == "te");
    CHECK(names(down.enable_level()) == std::vector<std::string>{"X6", "X7"});
    CHECK(down.enable_level().lower == "VGND");

    const auto& up = stacks.pull_up;
    CHECK(up.pull_up);
    CHECK(up.rail == "VPWR");
    CHECK(names(up.data_level()) == std::vector<std::string>{"X8"});
    CHECK(names(up.enable_level()) == std::vector<std::string>{"X9"});
    CHECK(up.enable_level().gate == "TE_B");
    CHECK(up.data_level().devices.front().params.at("w") == "1e+06u");
}

TEST_CASE("an inverter whose enable device sits next to the output, without well pins", "[stack]") {
    const auto stacks = find_output_stacks(case_cell("stack_einvn"), family_named("einvn"), ihp_pins);
    CHECK(stacks.pull_down.levels[0].gate == "TE");
    CHECK_FALSE(stacks.pull_down.levels[0].data);
    CHECK(stacks.pull_down.levels[1].data);
    CHECK(stacks.pull_down.data_level().gate == "A");
    CHECK(names(stacks.pull_down.enable_level()) == std::vector<std::string>{"XN1"});
    CHECK(stacks.pull_up.enable_level().gate == "TE_B");
    CHECK(stacks.pull_up.data_level().devices.front().params.at("m") == "2");
    CHECK(stacks.pull_up.rail == "VDD");
}

TEST_CASE("stacks that are not one data and one enable position are refused", "[stack]") {
    const Family& ebufn = family_named("ebufn");
    CHECK_THROWS_WITH(find_output_stacks(case_cell("stack_three"), ebufn, sky130_pins),
                      ContainsSubstring("3 device positions"));
    CHECK_THROWS_WITH(find_output_stacks(case_cell("stack_mixed"), ebufn, sky130_pins),
                      ContainsSubstring("not one position of a series stack"));
    CHECK_THROWS_WITH(find_output_stacks(case_cell("stack_loose"), ebufn, sky130_pins),
                      ContainsSubstring("neither the data nor the enable pin"));
    CHECK_THROWS_WITH(find_output_stacks(case_cell("stack_twice"), ebufn, sky130_pins),
                      ContainsSubstring("both pull-down devices are data devices"));
    CHECK_THROWS_WITH(find_output_stacks(case_cell("stack_bulk"), ebufn, sky130_pins),
                      ContainsSubstring("neither rail nor well"));
    CHECK_THROWS_AS(find_output_stacks(case_cell("stack_ebufn"), ebufn, ihp_pins), InputError);
}

TEST_CASE("the output stacks of every characterised kit cell", "[stack][pdk]") {
    const char* pdk = std::getenv("PDK_ROOT");
    REQUIRE(pdk != nullptr);
    const std::filesystem::path root = pdk;
    const auto sky130 = root / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    const auto ihp = root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";

    struct Expected {
        std::filesystem::path netlist;
        std::string cell, family;
        std::size_t down_data, down_enable, up_data, up_enable;
    };
    const Expected cells[] = {
        {sky130, "sky130_fd_sc_hd__ebufn_1", "ebufn", 1, 1, 1, 1},
        {sky130, "sky130_fd_sc_hd__ebufn_8", "ebufn", 8, 8, 8, 8},
        {sky130, "sky130_fd_sc_hd__einvp_2", "einvp", 2, 2, 2, 2},
        {sky130, "sky130_fd_sc_hd__einvn_4", "einvn", 4, 4, 4, 4},
        {ihp, "sg13g2_ebufn_2", "ebufn", 1, 1, 1, 1},
        {ihp, "sg13g2_einvn_4", "einvn", 1, 1, 1, 1},
    };
    for (const auto& expected : cells) {
        INFO(expected.cell);
        const PowerPins& pins = expected.netlist == sky130 ? sky130_pins : ihp_pins;
        const auto stacks = find_output_stacks(read_subckt(expected.netlist, expected.cell),
                                               family_named(expected.family), pins);
        CHECK(stacks.pull_down.data_level().devices.size() == expected.down_data);
        CHECK(stacks.pull_down.enable_level().devices.size() == expected.down_enable);
        CHECK(stacks.pull_up.data_level().devices.size() == expected.up_data);
        CHECK(stacks.pull_up.enable_level().devices.size() == expected.up_enable);
        CHECK(stacks.pull_down.levels[0].data);
        CHECK(stacks.pull_up.levels[0].data);
    }
}
