#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <unistd.h>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/assembly.hpp"
#include "characterise/characterise.hpp"
#include "error.hpp"
#include "kit/kit_config.hpp"
#include "kit/kit_range.hpp"
#include "support.hpp"

using namespace uxtri;
using namespace uxtri::testing;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;

namespace {

const std::filesystem::path root = UXTRI_ROOT;
constexpr double fF = 1e-15, ns = 1e-9;

SessionPlan corner_plan(const KitConfig& config, const std::string& corner) {
    SessionRun run = prepare_session(config, corner, config.cells_at(corner), ArcSet::data, true, false);
    run.setup.waveforms = testing::straight_waveforms();
    return build_session(root, run.setup);
}

std::string corner_deck(const KitConfig& config, const std::string& corner) { return corner_plan(config, corner).deck; }

// A data arc whose delays rise by the given slopes (s/F) over the top two loads
TimingArc sloped_arc(const CellSpec& spec, double rise_slope, double fall_slope) {
    TimingArc arc;
    for (Table* table : {&arc.cell_rise, &arc.cell_fall}) {
        table->index_1 = spec.slews;
        table->index_2 = spec.loads;
        table->values.assign(spec.slews.size(), std::vector<double>(spec.loads.size(), 50e-12));
    }
    const std::size_t top = spec.loads.size() - 1;
    const double step = spec.loads[top] - spec.loads[top - 1];
    arc.cell_rise.values[0][top] += rise_slope * step;
    arc.cell_fall.values[0][top] += fall_slope * step;
    return arc;
}

}  // namespace

TEST_CASE("each kit's slow and fast session loads that corner's models, voltage and temperature", "[corners]") {
    REQUIRE(std::getenv("PDK_ROOT"));
    const KitConfig sky130 = load_kit_config(root, "sky130hd");
    const KitConfig ihp = load_kit_config(root, "sg13g2");

    const std::string ss = corner_deck(sky130, "ss_100C_1v60");
    CHECK_THAT(ss, ContainsSubstring("sky130.lib.spice\" ss\n"));
    CHECK_THAT(ss, ContainsSubstring("\n.temp 100\n"));
    CHECK_THAT(ss, ContainsSubstring("\n.param vdd=1.6\n"));

    const std::string ff = corner_deck(sky130, "ff_n40C_1v95");
    CHECK_THAT(ff, ContainsSubstring("sky130.lib.spice\" ff\n"));
    CHECK_THAT(ff, ContainsSubstring("\n.temp -40\n"));
    CHECK_THAT(ff, ContainsSubstring("\n.param vdd=1.95\n"));

    const std::string slow = corner_deck(ihp, "slow_1p08V_125C");
    CHECK_THAT(slow, ContainsSubstring("cornerMOSlv.lib\" mos_ss\n"));
    CHECK_THAT(slow, ContainsSubstring("cornerDIO.lib\" dio_ss\n"));
    CHECK_THAT(slow, ContainsSubstring("\n.temp 125\n"));
    CHECK_THAT(slow, ContainsSubstring("\n.param vdd=1.08\n"));

    const std::string fast = corner_deck(ihp, "fast_1p32V_m40C");
    CHECK_THAT(fast, ContainsSubstring("cornerMOSlv.lib\" mos_ff\n"));
    CHECK_THAT(fast, ContainsSubstring("\n.temp -40\n"));
    CHECK_THAT(fast, ContainsSubstring("\n.param vdd=1.32\n"));

    // the slow grid's last slew and load, not the typical ones: the loads that figures.sp holds
    const std::string ss_figures = corner_plan(sky130, "ss_100C_1v60").files.at("figures.sp");
    CHECK_THAT(ss_figures, ContainsSubstring(" 'max(1.594e-13-c0_zc, 1e-18)'"));
    CHECK(ss_figures.find("'max(7.82e-14-c0_zc") == std::string::npos);
}

TEST_CASE("a corner the kit does not ship fails before any simulation", "[corners]") {
    REQUIRE(std::getenv("PDK_ROOT"));
    const KitConfig config = load_kit_config(root, "sky130hd");
    CHECK_THROWS_AS(prepare_session(config, "nocorner", config.cells_at("tt_025C_1v80"), ArcSet::data), InputError);

    std::string pattern = (std::filesystem::temp_directory_path() / "uxtri_corner_XXXXXX").string();
    REQUIRE(mkdtemp(pattern.data()) != nullptr);
    const std::filesystem::path build = pattern;
    CharacteriseOptions options;
    options.root = root;
    options.build = build;
    options.kit = "sky130hd";
    options.corners = {"nocorner"};
    try {
        characterise(options);
        FAIL("characterise ran a corner that the kit does not ship");
    } catch (const InputError& error) {
        CHECK(error.code == 2);
        CHECK_THAT(error.what(), ContainsSubstring("nocorner"));
    }
    CHECK_FALSE(std::filesystem::exists(build / "runs"));
    std::filesystem::remove_all(build);
}

TEST_CASE("every committed grid lies inside its corner's kit tables", "[corners]") {
    REQUIRE(std::getenv("PDK_ROOT"));
    for (const std::string kit : {"sky130hd", "sg13g2"}) {
        const KitConfig config = load_kit_config(root, kit);
        for (const Corner& corner : config.corners)
            for (const CellSpec& spec : config.cells_at(corner.name)) {
                INFO(kit << " " << corner.name << " " << spec.name);
                const TableRange range = kit_table_range(config.liberty_for(corner.name), spec.name, "Z");
                CHECK_NOTHROW(check_grid_inside(spec, range, corner.name));
            }
    }

    // the slow corner's tables end at 5 ns, so a grid a little past them fails
    const KitConfig sky130 = load_kit_config(root, "sky130hd");
    CellSpec spec = sky130.cell("sky130_fd_sc_hd__ebufn_1", "ss_100C_1v60");
    const TableRange range = kit_table_range(sky130.liberty_for("ss_100C_1v60"), spec.name, "Z");
    CHECK_THAT(spec.slews.back(), WithinRel(5 * ns, 1e-12));
    spec.slews.back() = 5.01 * ns;
    CHECK_THROWS_WITH(check_grid_inside(spec, range, "ss_100C_1v60"), ContainsSubstring("ss_100C_1v60"));

    // and the typical grid's first load of sg13g2_ebufn_2 lies below the fast corner's first index
    const KitConfig ihp = load_kit_config(root, "sg13g2");
    CellSpec moved = ihp.cell("sg13g2_ebufn_2", "fast_1p32V_m40C");
    moved.loads.front() = ihp.cell("sg13g2_ebufn_2", "typ_1p20V_25C").loads.front();
    CHECK_THROWS_AS(check_grid_inside(moved, kit_table_range(ihp.liberty_for("fast_1p32V_m40C"), moved.name, "Z"),
                                      "fast_1p32V_m40C"),
                    InputError);
}

TEST_CASE("the drive check takes the slower edge's slope over ln 2 and holds drive_kohm to 10%", "[corners]") {
    CellSpec spec{"cell", "ebufn", {0.01 * ns, 1 * ns}, {2 * fF, 10 * fF, 50 * fF}, 20e3};
    const double slope = 20e3 * std::log(2.0);    // 20 kohm

    // the rise edge slower, then the fall edge slower
    for (const bool rise_slower : {true, false}) {
        const TimingArc arc = rise_slower ? sloped_arc(spec, slope, slope / 3) : sloped_arc(spec, slope / 3, slope);
        const CheckFigure check = drive_check(spec, arc);
        CHECK_THAT(check.value, WithinRel(20.0, 1e-9));
        CHECK_THAT(check.reference, WithinRel(20.0, 1e-9));
        CHECK(check.unit == "kohm");
        CHECK(check.passed);
        CHECK(check.gates);
    }

    // just inside and just past 10%, above and below
    const TimingArc arc = sloped_arc(spec, slope, slope / 2);
    for (const double factor : {1.099, 0.901}) {
        spec.drive_resistance = 20e3 * factor;
        CHECK(drive_check(spec, arc).passed);
    }
    for (const double factor : {1.101, 0.899}) {
        spec.drive_resistance = 20e3 * factor;
        CHECK_FALSE(drive_check(spec, arc).passed);
    }
}
