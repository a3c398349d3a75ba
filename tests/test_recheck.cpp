#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>

#include <nlohmann/json.hpp>

#include "error.hpp"
#include "recheck/recheck.hpp"
#include "spice/checks.hpp"

using namespace uxtri;
using nlohmann::json;

namespace {

json delay_item() {
    return json{{"name", "sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/delay/A-Z/rise"},
                {"status", "fail"},
                {"text", "the table gives 132.2 ps at slew 800 ps (a straight ramp), load 2.8 fF; ngspice 156.9 ps "
                         "(-15.7%, allowed 7.84 ps) from A=0 TE_B=0"},
                {"table_ps", 132.1552}};
}

json energy_item() {
    return json{{"name", "sky130_fd_sc_hd__einvp_2/tt_025C_1v80/energy/Z"},
                {"status", "fail"},
                {"text", "rise_power plus fall_power from A, when 1, is -3.703 fJ at slew 10 ps, load 3.7 fF; in "
                         "ngspice the supplies give 7.966 fJ beyond leakage and the load's CV2"}};
}

}  // namespace

TEST_CASE("a delay item gives its cell, arc, edge, point and table value") {
    const RecheckItem item = parse_recheck_item(delay_item());
    CHECK(item.cell == "sky130_fd_sc_hd__ebufn_1");
    CHECK(item.corner == "tt_025C_1v80");
    CHECK(item.kind == "delay");
    CHECK(item.arc == "data");
    CHECK(item.edge == "rise");
    CHECK(item.slew == Catch::Approx(800e-12));
    CHECK(item.load == Catch::Approx(2.8e-15));
    CHECK(item.table == Catch::Approx(132.1552e-12));
}

TEST_CASE("an enable item is read as the enable arc") {
    json item = delay_item();
    item["name"] = "sky130_fd_sc_hd__einvp_2/tt_025C_1v80/slew/TE-Z~pos/fall";
    const RecheckItem r = parse_recheck_item(item);
    CHECK(r.arc == "enable");
    CHECK(r.kind == "slew");
    CHECK(r.edge == "fall");
}

TEST_CASE("an energy item gives the rise plus fall sum, negative values too") {
    const RecheckItem item = parse_recheck_item(energy_item());
    CHECK(item.kind == "energy");
    CHECK(item.related_pin == "A");
    CHECK(item.table == Catch::Approx(-3.703e-15));
    CHECK(item.slew == Catch::Approx(10e-12));
    CHECK(item.load == Catch::Approx(3.7e-15));
}

TEST_CASE("a garbled or incomplete item fails") {
    json no_point = delay_item();
    no_point["text"] = "the table gives 132.2 ps somewhere";
    CHECK_THROWS_AS(parse_recheck_item(no_point), Error);

    json no_table = delay_item();
    no_table.erase("table_ps");
    CHECK_THROWS_AS(parse_recheck_item(no_table), Error);

    json odd_edge = delay_item();
    odd_edge["name"] = "sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/delay/A-Z/sideways";
    CHECK_THROWS_AS(parse_recheck_item(odd_edge), Error);

    json odd_kind = delay_item();
    odd_kind["name"] = "sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/setup/A-Z/rise";
    CHECK_THROWS_AS(parse_recheck_item(odd_kind), Error);

    CHECK_THROWS_AS(parse_recheck_item(json{{"status", "fail"}}), Error);
}

TEST_CASE("only items under a tool row of the kit are picked") {
    json report = {{"checks", {{"arcs", {{"items", json::array({delay_item(), energy_item()})}}}}}};
    const auto rows = parse_pending(
        "sky130hd:arcs:sky130_fd_sc_hd__ebufn_1/*   tool: the whole index on Z\n"
        "sky130hd:arcs:sky130_fd_sc_hd__einvp_2/*   not a tool row\n",
        "rows");
    const auto picked = select_recheck_items(report, rows, "sky130hd");
    REQUIRE(picked.size() == 1);
    CHECK(picked.front().cell == "sky130_fd_sc_hd__ebufn_1");

    CHECK(select_recheck_items(report, rows, "nokit").empty());
}

TEST_CASE("a report without an arcs check fails") {
    const auto rows = parse_pending("sky130hd:arcs:*   tool: x\n", "rows");
    CHECK_THROWS_AS(select_recheck_items(json{{"checks", json::object()}}, rows, "sky130hd"), Error);
}

TEST_CASE("energy agrees within a factor of 1.35, in both orders and for negative sums") {
    CHECK(within_factor(13.5, 10.0, 1.35));
    CHECK(within_factor(10.0, 13.5, 1.35));
    CHECK_FALSE(within_factor(13.51, 10.0, 1.35));
    CHECK_FALSE(within_factor(10.0, 13.51, 1.35));
    CHECK(within_factor(-3.7, -3.0, 1.35));
    CHECK_FALSE(within_factor(-3.7, 3.7, 1.35));
    CHECK_FALSE(within_factor(0.0, 1e-18, 1.35));
    CHECK_FALSE(within_factor(std::nan(""), 1.0, 1.35));
}
