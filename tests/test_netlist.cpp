#include "error.hpp"
#include "kit/netlist.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;

namespace {

const std::filesystem::path cases = std::filesystem::path(UXTRI_ROOT) / "tests" / "cases";

using Names = std::vector<std::string>;

}  // namespace

TEST_CASE("Subckt with continuation lines", "[netlist]") {
    auto cell = read_subckt(cases / "kit_cell.spice", "sky130_fd_sc_hd__ebufn_1");

    CHECK(cell.name == "sky130_fd_sc_hd__ebufn_1");
    CHECK(cell.ports == Names{"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"});
    REQUIRE(cell.devices.size() == 4);

    const Device& first = cell.devices[0];
    CHECK(first.name == "X0");
    CHECK(first.drain == "VGND");
    CHECK(first.gate == "TE_B");
    CHECK(first.source == "a_193_369#");
    CHECK(first.bulk == "VNB");
    CHECK(first.model == "sky130_fd_pr__nfet_01v8");
    CHECK(first.params.at("w") == "420000u");

    const Device& continued = cell.devices[1];
    CHECK(continued.name == "X1");
    CHECK(continued.model == "sky130_fd_pr__nfet_01v8");
    CHECK(continued.params.at("w") == "650000u");
    CHECK(continued.params.at("l") == "150000u");

    CHECK(cell.devices[3].name == "X5");
}

TEST_CASE("Subckt of the IHP kind, with an inner net named like a pin", "[netlist]") {
    auto cell = read_subckt(cases / "kit_cell_ihp.spice", "sg13g2_einvn_2");

    CHECK(cell.ports == Names{"Z", "A", "TE_B", "VDD", "VSS"});
    REQUIRE(cell.devices.size() == 6);
    const Device& enable = cell.devices[0];
    CHECK(enable.name == "XN2");
    CHECK(enable.gate == "TE");
    CHECK(enable.model == "sg13_lv_nmos");
    CHECK(enable.params.at("ng") == "2");
    CHECK(enable.params.at("w") == "1.48u");
    CHECK(cell.devices[5].drain == "Z");
    CHECK(cell.devices[5].bulk == "VDD");
}

TEST_CASE("Subckt that is not in the netlist", "[netlist]") {
    auto path = cases / "kit_cell.spice";
    CHECK_THROWS_AS(read_subckt(path, "sky130_fd_sc_hd__ebufn_4"), InputError);
    CHECK_THROWS_WITH(read_subckt(path, "sky130_fd_sc_hd__ebufn_4"),
                      ContainsSubstring("sky130_fd_sc_hd__ebufn_4") && ContainsSubstring("kit_cell.spice"));
    CHECK_THROWS_WITH(read_subckt(path, "sky130_fd_sc_hd__ebufn"), ContainsSubstring("not found"));
}

TEST_CASE("Subckt netlist that cannot be opened", "[netlist]") {
    CHECK_THROWS_WITH(read_subckt(cases / "kit_missing.spice", "sky130_fd_sc_hd__ebufn_1"),
                      ContainsSubstring("kit_missing.spice"));
}

TEST_CASE("Subckt in CDL form", "[netlist]") {
    auto cell = read_subckt(cases / "kit_cell_cdl.spice", "sky130_fd_sc_hd__einvp_1");

    CHECK(cell.ports == Names{"A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"});
    REQUIRE(cell.devices.size() == 3);

    const Device& pull_down = cell.devices[0];
    CHECK(pull_down.name == "MMN0");
    CHECK(pull_down.drain == "Z");
    CHECK(pull_down.gate == "A");
    CHECK(pull_down.source == "sndA");
    CHECK(pull_down.bulk == "VNB");
    CHECK(pull_down.model == "nfet_01v8");
    CHECK(pull_down.params.at("w") == "0.42");
    CHECK(pull_down.params.at("sb") == "0.265");

    CHECK(cell.devices[2].model == "pfet_01v8_hvt");
    CHECK(cell.devices[2].params.at("w") == "0.64");
}

TEST_CASE("Subckt without .ends", "[netlist]") {
    std::string text = ".subckt cut A Z VGND VNB\nM1 Z A VGND VNB nfet w=1 l=0.15\n";
    CHECK_THROWS_WITH(parse_subckt(text, "cut", "cut.spice"), ContainsSubstring(".ends"));
}

TEST_CASE("Subckt device with the wrong node count", "[netlist]") {
    std::string text = ".subckt odd A Z\nX1 A Z inner\n.ends\n";
    CHECK_THROWS_WITH(parse_subckt(text, "odd", "odd.spice"), ContainsSubstring("X1"));
}

TEST_CASE("LEF area from the macro size", "[netlist]") {
    CHECK_THAT(read_lef_area(cases / "kit_cells.lef", "sky130_fd_sc_hd__ebufn_1"), WithinAbs(10.0096, 1e-9));
    CHECK_THAT(read_lef_area(cases / "kit_cells.lef", "sky130_fd_sc_hd__ebufn_1_tap"), WithinAbs(2.72, 1e-9));
}

TEST_CASE("LEF without the macro or its size", "[netlist]") {
    auto path = cases / "kit_cells.lef";
    CHECK_THROWS_AS(read_lef_area(path, "sky130_fd_sc_hd__ebufn_8"), InputError);
    CHECK_THROWS_WITH(read_lef_area(path, "sky130_fd_sc_hd__ebufn_8"),
                      ContainsSubstring("sky130_fd_sc_hd__ebufn_8") && ContainsSubstring("kit_cells.lef"));
    CHECK_THROWS_WITH(read_lef_area(path, "sky130_fd_sc_hd__einvp_1"),
                      ContainsSubstring("SIZE") && ContainsSubstring("sky130_fd_sc_hd__einvp_1"));
}

TEST_CASE("Plain identifiers", "[netlist]") {
    CHECK(is_plain_identifier("sky130_fd_sc_hd__ebufn_1"));
    CHECK(is_plain_identifier("_tap"));
    CHECK_FALSE(is_plain_identifier("ebufn_1; rm -rf"));
    CHECK_FALSE(is_plain_identifier("a b"));
    CHECK_FALSE(is_plain_identifier("1abc"));
    CHECK_FALSE(is_plain_identifier(""));
    CHECK_FALSE(is_plain_identifier("../ebufn_1"));
}

TEST_CASE("Subckt and area of sky130_fd_sc_hd__ebufn_1 from the kit", "[netlist][pdk]") {
    const char* pdk_root = std::getenv("PDK_ROOT");
    REQUIRE(pdk_root != nullptr);
    auto kit = std::filesystem::path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd";
    auto netlist = kit / "spice/sky130_fd_sc_hd.spice";
    auto lef = kit / "lef/sky130_fd_sc_hd.lef";
    REQUIRE(std::filesystem::is_regular_file(netlist));
    REQUIRE(std::filesystem::is_regular_file(lef));

    auto cell = read_subckt(netlist, "sky130_fd_sc_hd__ebufn_1");
    CHECK(cell.ports == Names{"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"});
    CHECK(cell.devices.size() == 8);
    for (const Device& device : cell.devices)
        CHECK(device.model.starts_with("sky130_fd_pr__"));

    CHECK_THAT(read_lef_area(lef, "sky130_fd_sc_hd__ebufn_1"), WithinAbs(10.0096, 1e-9));
}
