#include "error.hpp"
#include "kit/kit_range.hpp"
#include "support.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

using namespace uxtri;
using namespace uxtri::testing;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;

namespace {

const std::filesystem::path small_kit = cases / "kit_range.lib";

void check_range(const TableRange& range, double slew_first_ns, double slew_last_ns, double load_first_pf,
                 double load_last_pf) {
    CHECK_THAT(range.slew_first, WithinRel(slew_first_ns * 1e-9, 1e-12));
    CHECK_THAT(range.slew_last, WithinRel(slew_last_ns * 1e-9, 1e-12));
    CHECK_THAT(range.load_first, WithinRel(load_first_pf * 1e-12, 1e-12));
    CHECK_THAT(range.load_last, WithinRel(load_last_pf * 1e-12, 1e-12));
}

// Grid values as the kit config turns ns and pF into SI
CellSpec grid(std::vector<double> slews_ns, std::vector<double> loads_pf) {
    CellSpec spec;
    spec.name = "rise_later";
    spec.family = "ebufn";
    for (double slew : slews_ns) spec.slews.push_back(slew * 1e-9);
    for (double load : loads_pf) spec.loads.push_back(load * 1e-12);
    return spec;
}

std::filesystem::path pdk_file(const std::string& relative) {
    const char* root = std::getenv("PDK_ROOT");
    REQUIRE(root);
    return std::filesystem::path(root) / relative;
}

}  // namespace

TEST_CASE("Kit range takes the later first index and the earlier last index of rise and fall", "[kit_range]") {
    // rise starts and ends later than fall
    check_range(kit_table_range(small_kit, "rise_later", "Z"), 0.02, 2.0, 0.003, 0.2);

    // fall starts and ends later than rise
    check_range(kit_table_range(small_kit, "fall_later", "Z"), 0.02, 2.0, 0.003, 0.2);
}

TEST_CASE("Kit range leaves out power tables and scalar tables", "[kit_range]") {
    // rise_later has a narrower internal_power table and a scalar disable arc
    const TableRange range = kit_table_range(small_kit, "rise_later", "Z");
    CHECK_THAT(range.slew_last, WithinRel(2.0e-9, 1e-12));
    CHECK_THAT(range.load_last, WithinRel(0.2e-12, 1e-12));
}

TEST_CASE("Kit range counts a disable arc only where its tables are indexed by slew and load", "[kit_range]") {
    // the disable cell_rise ends at 1 ns, its slew-only rise_transition starts at 0.05 ns
    check_range(kit_table_range(small_kit, "disable_tabled", "Z"), 0.01, 1.0, 0.001, 0.2);
}

TEST_CASE("Kit range takes a missing table index from the template", "[kit_range]") {
    // cell_rise has no index of its own, cell_fall brings index_1 (over a continued line) but no index_2
    check_range(kit_table_range(small_kit, "template_index", "Z"), 0.015, 1.6, 0.0015, 0.25);
}

TEST_CASE("Kit range reads a template whose variable_1 is the load", "[kit_range]") {
    // cell_rise takes loads 0.002 to 0.1 and slews 0.02 to 3 from the template
    check_range(kit_table_range(small_kit, "swapped_axes", "Z"), 0.05, 2.5, 0.004, 0.08);
}

TEST_CASE("Kit range reads ps and fF as it reads ns and pF", "[kit_range]") {
    const TableRange ns_pf = kit_table_range(small_kit, "rise_later", "Z");
    const TableRange ps_ff = kit_table_range(cases / "kit_range_ps_ff.lib", "rise_later", "Z");
    CHECK_THAT(ps_ff.slew_first, WithinRel(ns_pf.slew_first, 1e-12));
    CHECK_THAT(ps_ff.slew_last, WithinRel(ns_pf.slew_last, 1e-12));
    CHECK_THAT(ps_ff.load_first, WithinRel(ns_pf.load_first, 1e-12));
    CHECK_THAT(ps_ff.load_last, WithinRel(ns_pf.load_last, 1e-12));
}

TEST_CASE("A grid exactly on the edges of the kit range passes", "[kit_range]") {
    // The ps and fF file scales differently from the ns and pF grid, so the edges may differ in the last bit.
    for (const auto* file : {"kit_range.lib", "kit_range_ps_ff.lib"}) {
        const TableRange range = kit_table_range(cases / file, "rise_later", "Z");
        CHECK_NOTHROW(check_grid_inside(grid({0.02, 0.5, 2.0}, {0.003, 0.05, 0.2}), range, "tt_025C_1v80"));
    }
}

TEST_CASE("A grid just past any edge of the kit range fails", "[kit_range]") {
    const TableRange range = kit_table_range(small_kit, "rise_later", "Z");
    const std::string corner = "ss_100C_1v60";
    const double below = 1 - 1e-6, above = 1 + 1e-6;

    CHECK_THROWS_AS(check_grid_inside(grid({0.02 * below, 0.5, 2.0}, {0.003, 0.05, 0.2}), range, corner), InputError);
    CHECK_THROWS_WITH(check_grid_inside(grid({0.02 * below, 0.5, 2.0}, {0.003, 0.05, 0.2}), range, corner),
                      ContainsSubstring("rise_later") && ContainsSubstring(corner) && ContainsSubstring("slews") &&
                          ContainsSubstring("0.01999998") && ContainsSubstring("0.02 ns"));
    CHECK_THROWS_WITH(check_grid_inside(grid({0.02, 0.5, 2.0 * above}, {0.003, 0.05, 0.2}), range, corner),
                      ContainsSubstring(corner) && ContainsSubstring("slews") && ContainsSubstring("2.000002") &&
                          ContainsSubstring("2 ns"));
    CHECK_THROWS_WITH(check_grid_inside(grid({0.02, 0.5, 2.0}, {0.003 * below, 0.05, 0.2}), range, corner),
                      ContainsSubstring(corner) && ContainsSubstring("loads") && ContainsSubstring("0.002999997") &&
                          ContainsSubstring("0.003 pF"));
    CHECK_THROWS_WITH(check_grid_inside(grid({0.02, 0.5, 2.0}, {0.003, 0.05, 0.2 * above}), range, corner),
                      ContainsSubstring(corner) && ContainsSubstring("loads") && ContainsSubstring("0.2000002") &&
                          ContainsSubstring("0.2 pF"));

    // an empty grid can't be checked
    CHECK_THROWS_AS(check_grid_inside(grid({}, {0.003, 0.2}), range, corner), InputError);
}

TEST_CASE("Kit range of a missing file, cell or pin fails", "[kit_range]") {
    CHECK_THROWS_AS(kit_table_range(cases / "nokit.lib", "rise_later", "Z"), InputError);
    CHECK_THROWS_WITH(kit_table_range(cases / "nokit.lib", "rise_later", "Z"),
                      ContainsSubstring("nokit.lib") && ContainsSubstring("rise_later"));

    CHECK_THROWS_AS(kit_table_range(small_kit, "no_such_cell", "Z"), InputError);
    CHECK_THROWS_WITH(kit_table_range(small_kit, "no_such_cell", "Z"),
                      ContainsSubstring("kit_range.lib") && ContainsSubstring("no_such_cell"));

    CHECK_THROWS_AS(kit_table_range(small_kit, "rise_later", "Y"), InputError);
    CHECK_THROWS_WITH(kit_table_range(small_kit, "rise_later", "Y"),
                      ContainsSubstring("kit_range.lib") && ContainsSubstring("rise_later") &&
                          ContainsSubstring("pin Y"));
}

TEST_CASE("Kit range of a pin without a slew and load table fails", "[kit_range]") {
    // only scalar tables
    CHECK_THROWS_AS(kit_table_range(small_kit, "scalar_only", "Z"), InputError);
    CHECK_THROWS_WITH(kit_table_range(small_kit, "scalar_only", "Z"),
                      ContainsSubstring("kit_range.lib") && ContainsSubstring("scalar_only"));

    // an input pin has no timing tables
    CHECK_THROWS_AS(kit_table_range(small_kit, "rise_later", "A"), InputError);

    // a data arc indexed by slew alone
    CHECK_THROWS_WITH(kit_table_range(small_kit, "data_slew_only", "Z"),
                      ContainsSubstring("data_slew_only") && ContainsSubstring("slew_only"));
}

TEST_CASE("Kit range of a garbled file fails", "[kit_range]") {
    const auto garbled = cases / "kit_range_garbled.lib";
    CHECK_THROWS_AS(kit_table_range(garbled, "rise_later", "Z"), InputError);
    CHECK_THROWS_WITH(kit_table_range(garbled, "rise_later", "Z"),
                      ContainsSubstring("kit_range_garbled.lib") && ContainsSubstring("not closed"));
}

TEST_CASE("Kit range of sky130_fd_sc_hd__ebufn_1 at ss_100C_1v60", "[kit_range]") {
    const auto liberty = pdk_file("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib");
    check_range(kit_table_range(liberty, "sky130_fd_sc_hd__ebufn_1", "Z"), 0.01, 5.0, 0.0027703, 0.159446);
}

TEST_CASE("Kit range of sg13g2_ebufn_2 at fast_1p32V_m40C", "[kit_range]") {
    // The fall tables start at 0.00845587 pF (cell_fall of the A to Z combinational arc), the rise tables
    // at 0.00594229 pF. The rise tables end first, at 0.604942 pF.
    const auto liberty = pdk_file("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib");
    check_range(kit_table_range(liberty, "sg13g2_ebufn_2", "Z"), 0.0186, 2.5074, 0.00845587, 0.604942);
}
