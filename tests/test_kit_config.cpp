#include "error.hpp"
#include "kit/kit_config.hpp"
#include "support.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <sstream>
#include <string>
#include <unistd.h>

using namespace uxtri;
using namespace uxtri::testing;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;

namespace {

const std::string& cells_text() {
    static const std::string text = slurp(cases / "kit_cells.toml");
    return text;
}

const std::string& limits_text() {
    static const std::string text = slurp(cases / "kit_limits.toml");
    return text;
}

std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
    std::size_t at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.substr(0, at) + to + text.substr(at + from.size());
}

// A fresh project root under the temporary folder, removed at the end.
class TempRoot {
public:
    TempRoot() {
        std::string pattern = (std::filesystem::temp_directory_path() / "uxtri_kit_XXXXXX").string();
        REQUIRE(mkdtemp(pattern.data()) != nullptr);
        path = pattern;
    }
    ~TempRoot() {
        std::error_code ignored;
        std::filesystem::remove_all(path, ignored);
    }

    void write(const std::filesystem::path& relative, const std::string& text) const {
        std::filesystem::create_directories((path / relative).parent_path());
        std::ofstream file(path / relative);
        file << text;
    }

    std::filesystem::path path;
};

KitConfig parse_cases(const std::string& cells, const std::string& limits = limits_text()) {
    return parse_kit_config(cells, limits, "kit_cells.toml");
}

}  // namespace

TEST_CASE("Kit config from a valid cells and limits pair", "[kit_config]") {
    ScopedEnv pdk("PDK_ROOT", "/pdk");
    auto config = parse_cases(cells_text());

    CHECK(config.kit == "sky130hd");
    CHECK(config.seed == 20261220u);
    CHECK(config.netlist == "/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    CHECK(config.lef == "/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
    REQUIRE(config.models.size() == 1);
    CHECK(config.models[0].file == "/pdk/sky130A/libs.tech/combined/sky130.lib.spice");
    CHECK(config.models[0].section == "{process}");
    CHECK(config.model_includes.empty());
    CHECK(config.liberty_for("ss_100C_1v60") ==
          "/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib");
    CHECK(config.spiceinit == std::vector<std::string>{"set ngbehavior=hsa", "set num_threads=1"});
    CHECK(config.pins.supply == "VPWR");
    CHECK(config.pins.ground == "VGND");
    CHECK(config.pins.nwell == "VPB");
    CHECK(config.pins.pwell == "VNB");

    REQUIRE(config.corners.size() == 3);
    const Corner& cold = config.corner("ff_n40C_1v95");
    CHECK(cold.process == "ff");
    CHECK(cold.vdd == 1.95);
    CHECK(cold.temp == -40.0);

    REQUIRE(config.cells.size() == 2);
    CHECK(config.cell("sky130_fd_sc_hd__ebufn_1").grids.size() == 3);
    const CellSpec cell = config.cell("sky130_fd_sc_hd__ebufn_1", "tt_025C_1v80");
    CHECK(cell.name == "sky130_fd_sc_hd__ebufn_1");
    CHECK(cell.family == "ebufn");
    CHECK_THAT(cell.drive_resistance, WithinRel(8e3, 1e-12));
    REQUIRE(cell.slews.size() == 10);
    CHECK_THAT(cell.slews.front(), WithinRel(1e-11, 1e-12));
    CHECK_THAT(cell.slews.back(), WithinRel(1.5e-9, 1e-12));
    REQUIRE(cell.loads.size() == 7);
    CHECK_THAT(cell.loads.front(), WithinRel(2.7e-15, 1e-12));
    CHECK_THAT(cell.loads.back(), WithinRel(5.8e-14, 1e-12));

    // the slow corner's own grid and drive
    const CellSpec slow = config.cell("sky130_fd_sc_hd__ebufn_1", "ss_100C_1v60");
    CHECK_THAT(slow.drive_resistance, WithinRel(13e3, 1e-12));
    REQUIRE(slow.slews.size() == 4);
    CHECK_THAT(slow.slews.back(), WithinRel(5e-9, 1e-12));
    REQUIRE(slow.loads.size() == 3);
    CHECK_THAT(slow.loads.back(), WithinRel(1.59e-13, 1e-12));

    const auto fast = config.cells_at("ff_n40C_1v95");
    REQUIRE(fast.size() == 2);
    CHECK(fast[1].name == "sky130_fd_sc_hd__einvp_2");
    CHECK_THAT(fast[1].drive_resistance, WithinRel(3e3, 1e-12));
    CHECK_THAT(fast[1].loads.front(), WithinRel(3e-15, 1e-12));
}

TEST_CASE("Kit config needs a grid at every corner and at no other", "[kit_config]") {
    ScopedEnv pdk("PDK_ROOT", "/pdk");
    const std::string fast_grid = "[cell.corner.ff_n40C_1v95]\ndrive_kohm = 3.0";
    REQUIRE(cells_text().find("[cell.corner.ff_n40C_1v95]\ndrive_kohm = 3.0") != std::string::npos);

    // the fast grid of einvp_2 left out
    const std::string without = cells_text().substr(0, cells_text().rfind("[cell.corner.ff_n40C_1v95]"));
    CHECK_THROWS_WITH(parse_cases(without), ContainsSubstring("sky130_fd_sc_hd__einvp_2") &&
                                                ContainsSubstring("no grid for corner ff_n40C_1v95"));

    // a corner that the limits do not name
    CHECK_THROWS_WITH(parse_cases(replaced(cells_text(), "[cell.corner.ff_n40C_1v95]\ndrive_kohm = 3.0",
                                           "[cell.corner.nocorner]\ndrive_kohm = 3.0")),
                      ContainsSubstring("corner nocorner is not a corner"));

    // a grid looked up at a corner the kit does not ship
    const auto config = parse_cases(cells_text());
    CHECK_THROWS_WITH(config.cell("sky130_fd_sc_hd__einvp_2", "nocorner"), ContainsSubstring("nocorner"));
    CHECK_THROWS_AS(config.cells_at("nocorner"), InputError);

    // the old flat grid is an unknown key
    CHECK_THROWS_WITH(parse_cases(replaced(cells_text(), "family = \"einvp\"", "family = \"einvp\"\ndrive_kohm = 4.0")),
                      ContainsSubstring("'drive_kohm'"));
}

TEST_CASE("Kit config lookups name what exists", "[kit_config]") {
    ScopedEnv pdk("PDK_ROOT", "/pdk");
    auto config = parse_cases(cells_text());

    CHECK_THROWS_WITH(config.corner("tt_100C_1v80"),
                      ContainsSubstring("tt_100C_1v80") && ContainsSubstring("tt_025C_1v80"));
    CHECK_THROWS_WITH(config.cell("sky130_fd_sc_hd__einvn_4"),
                      ContainsSubstring("sky130_fd_sc_hd__einvn_4") && ContainsSubstring("sky130_fd_sc_hd__einvp_2"));
    CHECK_THROWS_AS(config.liberty_for("tt_100C_1v80"), InputError);
}

TEST_CASE("Kit config loaded from a project root", "[kit_config]") {
    ScopedEnv pdk("PDK_ROOT", "/pdk");
    TempRoot root;
    root.write("cells/sky130hd.toml", cells_text());
    root.write("signoff/kit_limits.toml", limits_text());

    auto config = load_kit_config(root.path, "sky130hd");
    CHECK(config.corners.size() == 3);
    CHECK(config.cells.size() == 2);
}

TEST_CASE("Kit config for a kit that does not exist", "[kit_config]") {
    TempRoot root;
    root.write("cells/sky130hd.toml", cells_text());

    CHECK_THROWS_AS(load_kit_config(root.path, "nokit"), InputError);
    CHECK_THROWS_WITH(load_kit_config(root.path, "nokit"),
                      ContainsSubstring("unknown kit 'nokit'") && ContainsSubstring("cells/nokit.toml"));
    CHECK_THROWS_WITH(load_kit_config(root.path, "../nokit"), ContainsSubstring("../nokit"));
}

TEST_CASE("Kit config whose kit differs from the limits", "[kit_config]") {
    ScopedEnv pdk("PDK_ROOT", "/pdk");
    auto cells = replaced(cells_text(), "kit = \"sky130hd\"", "kit = \"nokit\"");
    CHECK_THROWS_WITH(parse_cases(cells), ContainsSubstring("nokit") && ContainsSubstring("sky130hd"));

    // the limits may name the kit as signoff does
    auto named = replaced(cells, "kit = \"nokit\"", "kit = \"nokit\"\nlimits_kit = \"sky130hd\"");
    CHECK(parse_cases(named).kit == "nokit");
    CHECK_THROWS_WITH(parse_cases(replaced(named, "limits_kit = \"sky130hd\"", "limits_kit = \"sky130hdll\"")),
                      ContainsSubstring("sky130hdll"));
}

TEST_CASE("Kit config cell that is not in the limits", "[kit_config]") {
    ScopedEnv pdk("PDK_ROOT", "/pdk");
    auto cells = replaced(cells_text(), "sky130_fd_sc_hd__einvp_2", "sky130_fd_sc_hd__einvp_8");
    CHECK_THROWS_WITH(parse_cases(cells), ContainsSubstring("sky130_fd_sc_hd__einvp_8"));
}

TEST_CASE("Kit config slews and loads must increase", "[kit_config]") {
    ScopedEnv pdk("PDK_ROOT", "/pdk");
    CHECK_THROWS_WITH(parse_cases(replaced(cells_text(), "[0.01, 0.5, 1.5]", "[0.01, 0.5, 0.5]")),
                      ContainsSubstring("slews_ns") && ContainsSubstring("increasing"));
    CHECK_THROWS_WITH(parse_cases(replaced(cells_text(), "[0.01, 0.5, 1.5]", "[0.5]")),
                      ContainsSubstring("slews_ns"));
    CHECK_THROWS_WITH(parse_cases(replaced(cells_text(), "[0.0027, 0.01, 0.1]", "[0.0, 0.01, 0.1]")),
                      ContainsSubstring("loads_pf"));
}

TEST_CASE("Kit config refuses a cell name that is no plain identifier", "[kit_config]") {
    auto cells = replaced(cells_text(), "\"sky130_fd_sc_hd__einvp_2\"", "\"sky130_fd_sc_hd__einvp_2; rm -rf\"");

    // The name is refused before the broken limits text is looked at.
    CHECK_THROWS_WITH(parse_cases(cells, "[[[ not toml"), ContainsSubstring("sky130_fd_sc_hd__einvp_2; rm -rf"));
}

TEST_CASE("Kit config with a family that does not exist", "[kit_config]") {
    ScopedEnv pdk("PDK_ROOT", "/pdk");
    auto cells = replaced(cells_text(), "family = \"einvp\"", "family = \"ebufp\"");
    CHECK_THROWS_WITH(parse_cases(cells), ContainsSubstring("ebufp") && ContainsSubstring("sky130_fd_sc_hd__einvp_2"));
}

TEST_CASE("Kit config with an unknown key", "[kit_config]") {
    ScopedEnv pdk("PDK_ROOT", "/pdk");
    CHECK_THROWS_WITH(parse_cases(replaced(cells_text(), "seed =", "sead = 1\nseed =")), ContainsSubstring("sead"));
    CHECK_THROWS_WITH(parse_cases(replaced(cells_text(), "drive_kohm = 4.0", "drive_kohm = 4.0\nvt = \"hvt\"")),
                      ContainsSubstring("'vt'") && ContainsSubstring("sky130_fd_sc_hd__einvp_2") &&
                          ContainsSubstring("tt_025C_1v80"));
}

TEST_CASE("Kit config that is not valid TOML", "[kit_config]") {
    CHECK_THROWS_AS(parse_cases("kit = \n"), InputError);
    CHECK_THROWS_WITH(parse_cases("kit = \n"), ContainsSubstring("kit_cells.toml"));
}

TEST_CASE("Kit config needs PDK_ROOT only when a path uses it", "[kit_config]") {
    ScopedEnv pdk("PDK_ROOT", nullptr);
    CHECK_THROWS_WITH(parse_cases(cells_text()), ContainsSubstring("PDK_ROOT"));

    std::string cells = cells_text();
    for (std::size_t at; (at = cells.find("$PDK_ROOT")) != std::string::npos;)
        cells.replace(at, 9, "/opt/kits");
    auto config = parse_cases(cells);
    CHECK(config.liberty_for("tt_025C_1v80") ==
          "/opt/kits/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
}

TEST_CASE("Kit config loads each model section at the corner's process", "[kit_config]") {
    ScopedEnv pdk("PDK_ROOT", "/pdk");
    auto cells = replaced(cells_text(), "[[model]]",
                          "model_include = [\"$PDK_ROOT/pad.lib\"]\n\n"
                          "[[model]]\nlib = \"$PDK_ROOT/mos.lib\"\nsection = \"mos_{process}\"\n\n"
                          "[[model]]\nlib = \"$PDK_ROOT/res.lib\"\nsection = \"res_typ\"\n\n[[model]]");
    auto config = parse_cases(cells);
    REQUIRE(config.models.size() == 3);
    CHECK(model_lines(config.models, config.model_includes, "ss") ==
          std::vector<std::string>{".lib \"/pdk/mos.lib\" mos_ss", ".lib \"/pdk/res.lib\" res_typ",
                                   ".lib \"/pdk/sky130A/libs.tech/combined/sky130.lib.spice\" ss",
                                   ".include \"/pdk/pad.lib\""});

    CHECK_THROWS_WITH(parse_cases(replaced(cells_text(), "section = \"{process}\"", "section = \"tt ss\"")),
                      ContainsSubstring("tt ss"));
    CHECK_THROWS_WITH(parse_cases(replaced(cells_text(), "section = \"{process}\"", "section = \"{process}\"\nmodel = 1")),
                      ContainsSubstring("'model'"));
    auto bare = replaced(cells_text(), "[[model]]\nlib = \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\"\n"
                                       "section = \"{process}\"\n", "");
    CHECK_THROWS_WITH(parse_cases(bare), ContainsSubstring("[[model]]"));
}

TEST_CASE("Kit config spiceinit lines take PDK_ROOT", "[kit_config]") {
    ScopedEnv pdk("PDK_ROOT", "/pdk");
    auto config = parse_cases(replaced(cells_text(), "\"set num_threads=1\"", "\"osdi $PDK_ROOT/psp103.osdi\""));
    CHECK(config.spiceinit == std::vector<std::string>{"set ngbehavior=hsa", "osdi /pdk/psp103.osdi"});
}

TEST_CASE("Kit config without well pins", "[kit_config]") {
    ScopedEnv pdk("PDK_ROOT", "/pdk");
    auto config = parse_cases(replaced(cells_text(), "nwell = \"VPB\"\npwell = \"VNB\"\n", ""));
    CHECK(config.pins.supply == "VPWR");
    CHECK(config.pins.nwell.empty());
    CHECK(config.pins.pwell.empty());

    CHECK_THROWS_WITH(parse_cases(replaced(cells_text(), "nwell = \"VPB\"\n", "")),
                      ContainsSubstring("nwell") && ContainsSubstring("pwell"));
    CHECK_THROWS_WITH(parse_cases(replaced(cells_text(), "nwell = \"VPB\"", "nwell = \"VPWR\"")),
                      ContainsSubstring("VPWR") && ContainsSubstring("twice"));
}

TEST_CASE("The committed kit configurations load", "[kit_config]") {
    REQUIRE(std::getenv("PDK_ROOT"));
    const std::filesystem::path root = UXTRI_ROOT;

    auto sky130 = load_kit_config(root, "sky130hd");
    CHECK(sky130.pins.nwell == "VPB");
    CHECK(sky130.models.size() == 1);

    CHECK(sky130.buffer.cell == "sky130_fd_sc_hd__buf_1");

    auto ihp = load_kit_config(root, "sg13g2");
    CHECK(ihp.buffer.cell == "sg13g2_buf_1");
    CHECK(ihp.pins.supply == "VDD");
    CHECK(ihp.pins.ground == "VSS");
    CHECK(ihp.pins.nwell.empty());
    REQUIRE(ihp.cells.size() == 2);
    CHECK(ihp.corner("typ_1p20V_25C").vdd == 1.20);
    auto lines = model_lines(ihp.models, ihp.model_includes, "tt");
    REQUIRE(lines.size() == 7);
    CHECK_THAT(lines[0], ContainsSubstring("cornerMOSlv.lib\" mos_tt"));
    CHECK_THAT(lines[5], ContainsSubstring("cornerDIO.lib\" dio_tt"));
    CHECK_THAT(lines[6], ContainsSubstring(".include") && ContainsSubstring("sg13g2_bondpad.lib"));
    // one ramp and one load index serve every fixture of a session
    for (const auto* config : {&sky130, &ihp})
        for (const Corner& corner : config->corners) {
            const auto cells = config->cells_at(corner.name);
            for (const CellSpec& cell : cells) {
                CHECK(cell.slews == cells.front().slews);
                CHECK(cell.loads.size() == cells.front().loads.size());
            }
        }
}

TEST_CASE("Kit config names the timing buffer and its pins", "[kit_config]") {
    ScopedEnv pdk("PDK_ROOT", "/pdk");
    const auto config = parse_cases(cells_text());
    CHECK(config.buffer.cell == "sky130_fd_sc_hd__buf_1");
    CHECK(config.buffer.input == "A");
    CHECK(config.buffer.output == "X");

    CHECK_THROWS_WITH(parse_cases(replaced(cells_text(), "output = \"X\"", "output = \"X Y\"")),
                      ContainsSubstring("timing_buffer") && ContainsSubstring("not a plain identifier"));
    CHECK_THROWS_WITH(parse_cases(replaced(cells_text(), "output = \"X\"\n", "")),
                      ContainsSubstring("timing_buffer") && ContainsSubstring("missing key 'output'"));
    CHECK_THROWS_WITH(parse_cases(replaced(cells_text(), "output = \"X\"", "output = \"X\"\nslew = 1")),
                      ContainsSubstring("unknown key 'slew'"));
    CHECK_THROWS_WITH(parse_cases(replaced(cells_text(), "[timing_buffer]", "[other_buffer]")),
                      ContainsSubstring("unknown key 'other_buffer'"));
}

TEST_CASE("The timing buffer's ports take their nodes in the subcircuit's order", "[kit_config]") {
    const TimingBuffer buffer{"sg13g2_buf_1", "A", "X"};
    const PowerPins ihp{"VDD", "VSS", "", ""};
    CHECK(buffer_ports({"X", "A", "VDD", "VSS"}, buffer, ihp, "in", "out", "vp", "vg") == "out in vp vg");
    const PowerPins sky130{"VPWR", "VGND", "VPB", "VNB"};
    CHECK(buffer_ports({"A", "VGND", "VNB", "VPB", "VPWR", "X"}, {"sky130_fd_sc_hd__buf_1", "A", "X"}, sky130,
                       "in", "out", "vp", "vg") == "in vg vg vp vp out");
    CHECK_THROWS_WITH(buffer_ports({"X", "A", "VDD"}, buffer, ihp, "in", "out", "vp", "vg"),
                      ContainsSubstring("sg13g2_buf_1") && ContainsSubstring("no port VSS"));
}

TEST_CASE("Three-state families", "[kit_config]") {
    const Family& ebufn = family_named("ebufn");
    CHECK(ebufn.data_pin == "A");
    CHECK(ebufn.enable_pin == "TE_B");
    CHECK(ebufn.output_pin == "Z");
    CHECK(ebufn.function == "A");
    CHECK(ebufn.three_state == "TE_B");
    CHECK_FALSE(ebufn.inverting);
    CHECK_FALSE(ebufn.enable_active_high);

    const Family& einvn = family_named("einvn");
    CHECK(einvn.enable_pin == "TE_B");
    CHECK(einvn.function == "!A");
    CHECK(einvn.three_state == "TE_B");
    CHECK(einvn.inverting);
    CHECK_FALSE(einvn.enable_active_high);

    const Family& einvp = family_named("einvp");
    CHECK(einvp.enable_pin == "TE");
    CHECK(einvp.function == "!A");
    CHECK(einvp.three_state == "!TE");
    CHECK(einvp.inverting);
    CHECK(einvp.enable_active_high);

    CHECK_THROWS_AS(family_named("ebufp"), InputError);
}

TEST_CASE("Kit config between cases lie inside their cell's grid at their corner", "[kit_config][between]") {
    const std::string one = "\n[[between_case]]\ncell = \"sky130_fd_sc_hd__einvp_2\"\ncorner = \"tt_025C_1v80\"\n"
                            "slew_ns = 0.176\nload_pf = 0.018698\n";
    const KitConfig config = parse_cases(cells_text() + one);
    REQUIRE(config.between_cases.size() == 1);
    CHECK(config.between_cases[0].cell == "sky130_fd_sc_hd__einvp_2");
    CHECK(config.between_cases[0].corner == "tt_025C_1v80");
    CHECK_THAT(config.between_cases[0].slew, WithinRel(176e-12, 1e-12));
    CHECK_THAT(config.between_cases[0].load, WithinRel(18.698e-15, 1e-12));
    CHECK(parse_cases(cells_text()).between_cases.empty());

    // the grid runs from 0.01 to 1.5 ns and from 0.0027 to 0.1 pF
    CHECK_THROWS_WITH(parse_cases(cells_text() + replaced(one, "0.176", "1.5")),
                      ContainsSubstring("between_case 1") && ContainsSubstring("outside the grid"));
    CHECK_NOTHROW(parse_cases(cells_text() + replaced(one, "0.176", "1.49")));
    CHECK_THROWS_WITH(parse_cases(cells_text() + replaced(one, "0.018698", "0.0027")),
                      ContainsSubstring("outside the grid"));
    CHECK_THROWS_WITH(parse_cases(cells_text() + replaced(one, "0.018698", "0.1001")),
                      ContainsSubstring("outside the grid"));
    CHECK_THROWS_WITH(parse_cases(cells_text() + replaced(one, "einvp_2", "einvn_4")),
                      ContainsSubstring("between_case 1") && ContainsSubstring("no cell"));
    CHECK_THROWS_WITH(parse_cases(cells_text() + replaced(one, "tt_025C_1v80", "nokit_corner")),
                      ContainsSubstring("no grid at corner nokit_corner"));
    CHECK_THROWS_WITH(parse_cases(cells_text() + replaced(one, "0.176", "\"fast\"")),
                      ContainsSubstring("'slew_ns' must be a number"));
    CHECK_THROWS_WITH(parse_cases(cells_text() + replaced(one, "load_pf = 0.018698\n", "")),
                      ContainsSubstring("missing key 'load_pf'"));
    CHECK_THROWS_WITH(parse_cases(cells_text() + one + "edge = \"rise\"\n"), ContainsSubstring("unknown key 'edge'"));
}
