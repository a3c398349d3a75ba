#include <cstdlib>
#include <filesystem>
#include <optional>
#include <string>

#include <fmt/format.h>
#include <sys/wait.h>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "paths/mapping.hpp"
#include "support.hpp"

using namespace uxtri;
using namespace uxtri::testing;
using Catch::Matchers::ContainsSubstring;

namespace fs = std::filesystem;

namespace {

const fs::path root = UXTRI_ROOT;
const fs::path sky130hd_lib = root / "liberty" / "sky130hd" / "sky130hd__tt_025C_1v80.lib";
const fs::path sg13g2_lib = root / "liberty" / "sg13g2" / "sg13g2__typ_1p20V_25C.lib";

const std::set<std::string>& sky130hd_cells() {
    static const auto names = liberty_cell_names(sky130hd_lib);
    return names;
}

CellTally tally_case(const std::string& name) { return tally_netlist(cases / name, "bus", sky130hd_cells()); }

class TempFolder {
public:
    TempFolder() {
        std::string pattern = (fs::temp_directory_path() / "uxtri_map_XXXXXX").string();
        REQUIRE(mkdtemp(pattern.data()) != nullptr);
        path = pattern;
    }
    ~TempFolder() {
        std::error_code ignored;
        fs::remove_all(path, ignored);
    }
    fs::path path;
};

int count_of(const std::string& text, const std::string& needle) {
    int count = 0;
    for (auto at = text.find(needle); at != std::string::npos; at = text.find(needle, at + 1)) ++count;
    return count;
}

// Every einvn written, four at the top and one in bus_driver, with TE_B tied as 1'b0
int tied_enables(const fs::path& netlist) {
    const std::string text = slurp(netlist);
    CHECK(text.find("'h") == std::string::npos);
    return count_of(text, ".TE_B(1'b0)");
}

// Runs mapping_equiv.ys in a run folder of uxtri map; true when Yosys proves the netlist equal to bus.v.
bool proves_equal(const fs::path& run, const std::string& kit) {
    fs::copy_file(cases / fmt::format("mapping_cells_{}.v", kit), run / "cells_model.v",
                  fs::copy_options::overwrite_existing);
    fs::copy_file(cases / "mapping_probe.v", run / "probe.v", fs::copy_options::overwrite_existing);
    const std::string command =
        fmt::format("cd '{}' && yosys -q -l equiv.log -s '{}' > equiv.out 2>&1", run.string(),
                    (cases / "mapping_equiv.ys").string());
    const int status = std::system(command.c_str());
    const bool clean = WIFEXITED(status) && WEXITSTATUS(status) == 0;
    const std::string log = slurp(run / "equiv.log");
    return clean && log.find("SUCCESS!") != std::string::npos;
}

MapOptions options_for(const std::string& kit, const std::string& corner, const fs::path& lib, const fs::path& run) {
    MapOptions options;
    options.root = root;
    options.kit = kit;
    options.corner = corner;
    options.lib = lib;
    options.run = run;
    return options;
}

}  // namespace

// Netlist reading
TEST_CASE("cells are counted through the design's own modules", "[mapping]") {
    const auto tally = tally_case("mapping_counted.v");
    CHECK(tally.foreign.empty());
    CHECK(tally.library.at("sky130_fd_sc_hd__ebufn_1") == 2);
    CHECK(tally.library.at("sky130_fd_sc_hd__ebufn_8") == 1);
    CHECK(tally.library.at("sky130_fd_sc_hd__einvn_4") == 4);
    CHECK(tally.library.size() == 3);
    CHECK(tally.cells() == 7);
    CHECK(tally_figures(tally) ==
          "foreign_cells = 0\ncells = 7\ncells_sky130_fd_sc_hd__ebufn_1 = 2\n"
          "cells_sky130_fd_sc_hd__ebufn_8 = 1\ncells_sky130_fd_sc_hd__einvn_4 = 4\n");
    CHECK_NOTHROW(require_library_cells(tally, "mapping_counted.v"));
}

TEST_CASE("escaped instance names and the instance lines are read", "[mapping]") {
    const auto modules = parse_netlist(slurp(cases / "mapping_counted.v"), "mapping_counted.v");
    REQUIRE(modules.size() == 2);
    CHECK(modules[0].name == "bus");
    REQUIRE(modules[0].instances.size() == 5);
    CHECK(modules[0].instances[1].name == "read.back");
    CHECK(modules[0].instances[1].line == 24);
    CHECK(modules[0].expressions == 0);
    CHECK(modules[1].name == "bus_driver");
}

TEST_CASE("one $_TBUF_ left by Yosys fails", "[mapping]") {
    const auto tally = tally_case("mapping_tbuf_left.v");
    CHECK(tally.foreign_cells() == 1);
    CHECK(tally.foreign.at("$_TBUF_") == 1);
    CHECK(tally.cells() == 6);
    CHECK_THAT(tally_figures(tally), ContainsSubstring("foreign_cells = 1\n"));
    CHECK_THROWS_WITH(require_library_cells(tally, "mapping_tbuf_left.v"),
                      ContainsSubstring("mapping_tbuf_left.v") && ContainsSubstring("$_TBUF_ x1"));
}

TEST_CASE("a cell the library does not hold fails", "[mapping]") {
    const auto tally = tally_case("mapping_foreign_cell.v");
    CHECK(tally.foreign.at("sky130_fd_sc_hd__inv_1") == 1);
    CHECK_THROWS_WITH(require_library_cells(tally, "mapping_foreign_cell.v"),
                      ContainsSubstring("sky130_fd_sc_hd__inv_1"));
}

TEST_CASE("an assign with an operator is logic outside the library", "[mapping]") {
    const auto tally = tally_case("mapping_expression.v");
    CHECK(tally.foreign.at("assign") == 1);
    CHECK_THROWS_AS(require_library_cells(tally, "mapping_expression.v"), Error);
}

TEST_CASE("a netlist with no instance fails", "[mapping]") {
    CHECK_THROWS_WITH(tally_case("mapping_empty.v"), ContainsSubstring("holds no instance"));
}

TEST_CASE("a netlist with one instance passes", "[mapping]") {
    const auto tally = tally_case("mapping_single.v");
    CHECK(tally.cells() == 1);
    CHECK(tally.foreign_cells() == 0);
}

TEST_CASE("a garbled instance line fails with its line", "[mapping]") {
    CHECK_THROWS_AS(tally_case("mapping_garbled.v"), InputError);
    CHECK_THROWS_WITH(tally_case("mapping_garbled.v"),
                      ContainsSubstring("mapping_garbled.v:22:") && ContainsSubstring("expected ','"));
}

TEST_CASE("a missing netlist fails", "[mapping]") {
    CHECK_THROWS_WITH(tally_case("mapping_absent.v"), ContainsSubstring("mapping_absent.v is missing"));
}

TEST_CASE("a netlist without the top module fails", "[mapping]") {
    CHECK_THROWS_WITH(tally_netlist(cases / "mapping_counted.v", "top", sky130hd_cells()),
                      ContainsSubstring("holds no module top"));
}

TEST_CASE("an unfinished module fails", "[mapping]") {
    CHECK_THROWS_WITH(parse_netlist("module bus(a);\n  input a;\n", "cut.v"),
                      ContainsSubstring("cut.v:3:") && ContainsSubstring("no endmodule"));
}

TEST_CASE("the library's cells come from the Liberty file", "[mapping]") {
    CHECK(liberty_cell_names(sg13g2_lib) == std::set<std::string>{"sg13g2_ebufn_2", "sg13g2_einvn_4"});
    CHECK(sky130hd_cells() == std::set<std::string>{"sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__ebufn_8",
                                                    "sky130_fd_sc_hd__einvp_2", "sky130_fd_sc_hd__einvn_4"});
}

// Options
TEST_CASE("a run with no corner is refused", "[mapping]") {
    ScopedEnv corner("SIGNOFF_CORNER", nullptr);
    MapOptions options;
    options.root = root;
    options.kit = "sky130hd";
    CHECK_THROWS_AS(map_design(options), InputError);
}

TEST_CASE("a kit without a techmap file is refused", "[mapping]") {
    TempFolder run;
    auto options = options_for("nokit", "tt_025C_1v80", sky130hd_lib, run.path);
    CHECK_THROWS_AS(map_design(options), InputError);
    CHECK_THROWS_WITH(map_design(options), ContainsSubstring("cells_nokit.v"));
}

// Whole runs. Hand count of synth/bus.v: five bus_driver instances of one ebufn and its
// enable inverter each, and four inverters at the top (~b, ~en_c_n, ~line and ~s).
TEST_CASE("bus.v maps onto the sg13g2 library", "[mapping][yosys]") {
    TempFolder run;
    REQUIRE(map_design(options_for("sg13g2", "typ_1p20V_25C", sg13g2_lib, run.path)) == 0);

    const auto tally = tally_netlist(run.path / "mapped.v", "bus", liberty_cell_names(sg13g2_lib));
    CHECK(tally.foreign_cells() == 0);
    CHECK(tally.library == std::map<std::string, int>{{"sg13g2_ebufn_2", 5}, {"sg13g2_einvn_4", 9}});
    CHECK(tied_enables(run.path / "mapped.v") == 5);
    CHECK(proves_equal(run.path, "sg13g2"));
}

TEST_CASE("bus.v maps onto the sky130hd library", "[mapping][yosys]") {
    TempFolder run;
    REQUIRE(map_design(options_for("sky130hd", "tt_025C_1v80", sky130hd_lib, run.path)) == 0);

    const auto tally = tally_netlist(run.path / "mapped.v", "bus", sky130hd_cells());
    CHECK(tally.foreign_cells() == 0);
    CHECK(tally.library ==
          std::map<std::string, int>{{"sky130_fd_sc_hd__ebufn_1", 5}, {"sky130_fd_sc_hd__einvn_4", 9}});
    CHECK(tied_enables(run.path / "mapped.v") == 5);
    CHECK(proves_equal(run.path, "sky130hd"));
}

TEST_CASE("a techmap with the wrong enable sense misses the hand count and the proof", "[mapping][yosys]") {
    TempFolder project;
    fs::create_directories(project.path / "synth");
    fs::create_directories(project.path / "sta");
    fs::copy_file(root / "synth" / "bus.v", project.path / "synth" / "bus.v");
    fs::copy_file(root / "synth" / "map.ys", project.path / "synth" / "map.ys");
    fs::copy_file(root / "sta" / "read_mapped.tcl", project.path / "sta" / "read_mapped.tcl");
    fs::copy_file(cases / "mapping_wrong_sense_sky130hd.v", project.path / "synth" / "cells_sky130hd.v");
    auto options = options_for("sky130hd", "tt_025C_1v80", sky130hd_lib, project.path / "run");
    options.root = project.path;
    REQUIRE(map_design(options) == 0);

    const auto tally = tally_netlist(project.path / "run" / "mapped.v", "bus", sky130hd_cells());
    CHECK(tally.library.at("sky130_fd_sc_hd__einvn_4") == 4);
    CHECK_FALSE(proves_equal(project.path / "run", "sky130hd"));
}

TEST_CASE("the bus maps onto every corner's library in one run", "[mapping][yosys]") {
    const TempFolder run;
    MapOptions options;
    options.root = root;
    options.kit = "sg13g2";
    options.every_corner = true;
    options.run = run.path;
    REQUIRE(map_design(options) == 0);
    for (const char* corner : {"typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"}) {
        CHECK(fs::exists(run.path / corner / "mapped.v"));
        CHECK(tied_enables(run.path / corner / "mapped.v") > 0);
    }

    options.corner = "typ_1p20V_25C";
    CHECK_THROWS_WITH(map_design(options), ContainsSubstring("--every-corner takes the place of --corner"));
}
