#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "error.hpp"
#include "liberty/lookup.hpp"
#include "liberty/reader.hpp"
#include "liberty/driver_waveform.hpp"
#include "recheck/recheck.hpp"
#include "spice/checks.hpp"
#include "support.hpp"

using namespace uxtri;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using nlohmann::json;

namespace {

constexpr double ps = 1e-12, fF = 1e-15;

const std::filesystem::path fixtures = std::filesystem::path(UXTRI_ROOT) / "tests" / "fixtures";

json delay_item() {
    return json{{"name", "sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/delay/A-Z/rise"},
                {"status", "fail"},
                {"text", "the table gives 132.2 ps at slew 800 ps (a straight ramp), load 2.8 fF; ngspice 156.9 ps "
                         "(-15.7%, allowed 7.84 ps) from A=0 TE_B=0"},
                {"table_ps", 132.1552},
                {"ngspice_ps", json::array({156.85033086361724, 156.87377228549852})}};
}

json energy_item() {
    return json{{"name", "sky130_fd_sc_hd__einvp_2/tt_025C_1v80/energy/Z"},
                {"status", "fail"},
                {"text", "rise_power plus fall_power from A, when 1, is -3.703 fJ at slew 10 ps, load 3.7 fF; in "
                         "ngspice the supplies give 7.966 fJ beyond leakage and the load's CV2"}};
}

// A made-up cell with Z at 1 fF, so an item at load L is looked up at L + 1 fF.
Table grid(std::vector<std::vector<double>> values) {
    Table t;
    t.index_1 = {10 * ps, 30 * ps, 80 * ps};
    t.index_2 = {2 * fF, 5 * fF, 11 * fF};
    t.values = std::move(values);
    return t;
}

Table scaled(double unit, std::vector<std::vector<double>> values) {
    for (auto& row : values)
        for (auto& value : row) value *= unit;
    return grid(values);
}

Library made_up_library() {
    TimingArc data;
    data.related_pin = "A";
    data.timing_type = "combinational";
    data.cell_rise = scaled(ps, {{15, 40, 90}, {20, 100, 120}, {35, 130, 170}});
    data.cell_fall = scaled(ps, {{14, 41, 91}, {21, 77, 121}, {36, 131, 171}});
    data.rise_transition = scaled(ps, {{16, 42, 92}, {22, 55, 122}, {37, 132, 172}});
    data.fall_transition = scaled(ps, {{17, 43, 93}, {23, 66, 123}, {38, 133, 173}});

    TimingArc enable = data;
    enable.related_pin = "TE_B";
    enable.timing_type = "three_state_enable";
    enable.cell_rise = scaled(ps, {{18, 44, 94}, {24, 200, 124}, {39, 134, 174}});

    TimingArc disable = data;
    disable.related_pin = "TE_B";
    disable.timing_type = "three_state_disable";
    disable.cell_rise = scaled(ps, {{1, 1, 1}, {1, 1, 1}, {1, 1, 1}});

    EnergyArc energy;
    energy.related_pin = "A";
    energy.rise_power = scaled(fF, {{3, 10, 20}, {4, 11, 21}, {5, 12, 22}});
    energy.fall_power = scaled(fF, {{-1, 2, 5}, {-2, 3, 6}, {-3, 4, 7}});
    EnergyArc enable_energy = energy;
    enable_energy.related_pin = "TE_B";
    enable_energy.when = "A";
    enable_energy.rise_power = scaled(fF, {{50, 50, 50}, {50, 50, 50}, {50, 50, 50}});

    Pin a{"A", "input", 1.5 * fF, 1.5 * fF, 1.5 * fF, 0, 0, "", "", {}, {}};
    Pin te_b{"TE_B", "input", 2 * fF, 2 * fF, 2 * fF, 0, 0, "", "", {}, {}};
    Pin z{"Z", "output", 1 * fF, 0, 0, 0, 11 * fF, "A", "TE_B", {disable, data, enable}, {enable_energy, energy}};

    Cell cell;
    cell.name = "made_up_ebufn";
    cell.pins = {a, te_b, z};
    Library library;
    library.name = "made_up__tt";
    library.nom_voltage = 1.8;
    library.cells = {cell};
    return library;
}

json item(const std::string& arc, const std::string& kind, const std::string& edge, double slew_ps, double load_fF,
          json ngspice) {
    return json{{"name", fmt::format("made_up_ebufn/tt/{}/{}/{}", kind, arc, edge)},
                {"text", fmt::format("the table gives 1 ps at slew {} ps (a straight ramp), load {} fF; ngspice 1 ps",
                                     slew_ps, load_fF)},
                {"ngspice_ps", std::move(ngspice)}};
}

RecheckJudgement judge(const json& entry) { return judge_recheck_item(parse_recheck_item(entry), made_up_library()); }

json energy_at(double supplies_fJ, double load_fF = 4) {
    return json{{"name", "made_up_ebufn/tt/energy/Z"},
                {"text", fmt::format("rise_power plus fall_power from A, when 1, is 1 fJ at slew 10 ps, load {} fF; in "
                                     "ngspice the supplies give {} fJ beyond leakage and the load's CV2",
                                     load_fF, supplies_fJ)}};
}

}  // namespace

// reading items
TEST_CASE("a delay item gives its cell, arc, edge, point and figures", "[recheck]") {
    const RecheckItem item = parse_recheck_item(delay_item());
    CHECK(item.cell == "sky130_fd_sc_hd__ebufn_1");
    CHECK(item.corner == "tt_025C_1v80");
    CHECK(item.kind == "delay");
    CHECK(item.arc == "data");
    CHECK(item.from_pin == "A");
    CHECK(item.edge == "rise");
    CHECK(item.slew == Approx(800e-12));
    CHECK(item.load == Approx(2.8e-15));
    CHECK(item.ngspice == Approx(156.87377228549852e-12));
    REQUIRE(item.table);
    CHECK(*item.table == Approx(132.1552e-12));
}

TEST_CASE("an enable item is read as the enable arc", "[recheck]") {
    json entry = delay_item();
    entry["name"] = "sky130_fd_sc_hd__einvp_2/tt_025C_1v80/slew/TE-Z~pos/fall";
    const RecheckItem r = parse_recheck_item(entry);
    CHECK(r.arc == "enable");
    CHECK(r.from_pin == "TE");
    CHECK(r.kind == "slew");
    CHECK(r.edge == "fall");
}

TEST_CASE("an energy item gives the table's sum and the supplies' figure, negative values too", "[recheck]") {
    const RecheckItem r = parse_recheck_item(energy_item());
    CHECK(r.kind == "energy");
    CHECK(r.from_pin == "A");
    REQUIRE(r.table);
    CHECK(*r.table == Approx(-3.703e-15));
    CHECK(r.ngspice == Approx(7.966e-15));
    CHECK(r.slew == Approx(10e-12));
    CHECK(r.load == Approx(3.7e-15));
}

TEST_CASE("the slowest side state is taken, in either order", "[recheck]") {
    CHECK(parse_recheck_item(item("A-Z", "delay", "rise", 30, 4, {95.3, 90})).ngspice == Approx(95.3 * ps));
    CHECK(parse_recheck_item(item("A-Z", "delay", "rise", 30, 4, {90, 95.3})).ngspice == Approx(95.3 * ps));

    // the table gives 100 ps: 95.3 passes, 90 would not; 105.3 fails, 100 would pass
    CHECK(judge(item("A-Z", "delay", "rise", 30, 4, {95.3, 90})).pass);
    CHECK(judge(item("A-Z", "delay", "rise", 30, 4, {90, 95.3})).pass);
    CHECK_FALSE(judge(item("A-Z", "delay", "rise", 30, 4, {100, 105.3})).pass);
    CHECK_FALSE(judge(item("A-Z", "delay", "rise", 30, 4, {105.3, 100})).pass);
}

TEST_CASE("a missing figure or unreadable text fails the item", "[recheck]") {
    json no_figure = delay_item();
    no_figure.erase("ngspice_ps");
    CHECK_THROWS_WITH(parse_recheck_item(no_figure), ContainsSubstring("no ngspice_ps"));

    json empty_figure = delay_item();
    empty_figure["ngspice_ps"] = json::array();
    CHECK_THROWS_AS(parse_recheck_item(empty_figure), Error);

    json text_figure = delay_item();
    text_figure["ngspice_ps"] = json::array({156.9, "slow"});
    CHECK_THROWS_AS(parse_recheck_item(text_figure), Error);

    json no_point = delay_item();
    no_point["text"] = "the table gives 132.2 ps somewhere";
    CHECK_THROWS_AS(parse_recheck_item(no_point), Error);

    json odd_number = delay_item();
    odd_number["text"] = "the table gives 132.2 ps at slew 8.0.0 ps (a straight ramp), load 2.8 fF";
    CHECK_THROWS_AS(parse_recheck_item(odd_number), Error);

    json no_supplies = energy_item();
    no_supplies["text"] = "rise_power plus fall_power from A, when 1, is -3.703 fJ at slew 10 ps, load 3.7 fF";
    CHECK_THROWS_WITH(parse_recheck_item(no_supplies), ContainsSubstring("supply energy"));

    json odd_edge = delay_item();
    odd_edge["name"] = "sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/delay/A-Z/sideways";
    CHECK_THROWS_AS(parse_recheck_item(odd_edge), Error);

    json odd_kind = delay_item();
    odd_kind["name"] = "sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/setup/A-Z/rise";
    CHECK_THROWS_AS(parse_recheck_item(odd_kind), Error);

    CHECK_THROWS_AS(parse_recheck_item(json{{"status", "fail"}}), Error);

    // selected under a tool row, such an item comes back failing, never skipped
    const json report = {{"checks", {{"arcs", {{"items", json::array({no_figure})}}}}}};
    const auto rows = parse_pending("sky130hd:arcs:sky130_fd_sc_hd__ebufn_1/*   tool: x\n", "rows");
    const auto picked = select_recheck_items(report, rows, "sky130hd");
    REQUIRE(picked.size() == 1);
    CHECK_THAT(picked[0].problem, ContainsSubstring("no ngspice_ps"));
    CHECK_THROWS_WITH(judge_recheck_item(picked[0], made_up_library()), ContainsSubstring("no ngspice_ps"));
}

// selection
TEST_CASE("only items under a tool row of the kit are picked", "[recheck]") {
    json report = {{"checks", {{"arcs", {{"items", json::array({delay_item(), energy_item()})}}}}}};
    const auto rows = parse_pending(
        "sky130hd:arcs:sky130_fd_sc_hd__ebufn_1/*   tool: the whole index on Z\n"
        "sky130hd:arcs:sky130_fd_sc_hd__einvp_2/*   not a tool row\n",
        "rows");
    const auto picked = select_recheck_items(report, rows, "sky130hd");
    REQUIRE(picked.size() == 1);
    CHECK(picked.front().cell == "sky130_fd_sc_hd__ebufn_1");
    CHECK(picked.front().problem.empty());

    CHECK(select_recheck_items(report, rows, "nokit").empty());
}

TEST_CASE("a tool row that names no item of the report fails", "[recheck]") {
    json report = {{"checks", {{"arcs", {{"items", json::array({delay_item()})}}}}}};
    const auto rows = parse_pending("sky130hd:arcs:sky130_fd_sc_hd__einvp_2/*   tool: x\n", "rows");
    const auto picked = select_recheck_items(report, rows, "sky130hd");
    REQUIRE(picked.size() == 1);
    CHECK_THAT(picked[0].problem, ContainsSubstring("pending line 1 names no arcs item"));
}

TEST_CASE("a report without an arcs check fails", "[recheck]") {
    const auto rows = parse_pending("sky130hd:arcs:*   tool: x\n", "rows");
    CHECK_THROWS_AS(select_recheck_items(json{{"checks", json::object()}}, rows, "sky130hd"), Error);
}

// held start
namespace {

const std::string held_row_reason = std::string(held_start_reason) + " lets Z float before the ramp";

json report_of(const std::vector<json>& entries) {
    return json{{"checks", {{"arcs", {{"items", entries}}}}}};
}

RecheckItem held_enable_item(double signoff_ps = 141.58) {
    RecheckItem r = parse_recheck_item(item("TE_B-Z~neg", "delay", "rise", 30, 4, {signoff_ps}));
    r.held_start = true;
    return r;
}

}  // namespace

TEST_CASE("a held-start row flags its enable item and leaves other rows' items alone", "[recheck]") {
    const json report = report_of({item("TE_B-Z~neg", "delay", "rise", 30, 4, {141.58}),
                                   item("TE_B-Z~neg", "slew", "rise", 30, 4, {60}),
                                   item("A-Z", "delay", "rise", 30, 4, {100})});
    const auto rows = parse_pending("sky130hd:arcs:made_up_ebufn/tt/delay/TE_B-Z~neg/rise   " + held_row_reason +
                                        "\nsky130hd:arcs:made_up_ebufn/tt/*/A-Z/*   tool: the whole index on Z\n"
                                        "sky130hd:arcs:made_up_ebufn/tt/slew/*   tool: the whole index on Z\n",
                                    "rows");
    const auto picked = select_recheck_items(report, rows, "sky130hd");
    REQUIRE(picked.size() == 3);
    CHECK(picked[0].problem.empty());
    CHECK(picked[0].held_start);
    CHECK(picked[1].problem.empty());
    CHECK_FALSE(picked[1].held_start);
    CHECK(picked[2].problem.empty());
    CHECK_FALSE(picked[2].held_start);

    // the phrase must open the reason
    const auto later = parse_pending("sky130hd:arcs:made_up_ebufn/tt/delay/*   tool: see " + held_row_reason + "\n",
                                     "rows");
    CHECK_FALSE(select_recheck_items(report, later, "sky130hd").at(0).held_start);
}

TEST_CASE("a held-start row on a data arc or an energy item fails that item", "[recheck]") {
    const json report = report_of({item("A-Z", "delay", "rise", 30, 4, {100}), energy_at(12.2),
                                   item("TE_B-Z~neg", "delay", "rise", 30, 4, {141.58})});
    const auto rows = parse_pending("sky130hd:arcs:made_up_ebufn/tt/delay/A-Z/rise   " + held_row_reason +
                                        "\nsky130hd:arcs:made_up_ebufn/tt/energy/Z   " + held_row_reason +
                                        "\nsky130hd:arcs:made_up_ebufn/tt/delay/TE_B-Z~neg/*   " + held_row_reason +
                                        "\n",
                                    "rows");
    const auto picked = select_recheck_items(report, rows, "sky130hd");
    REQUIRE(picked.size() == 3);
    CHECK_THAT(picked[0].problem, ContainsSubstring("pending line 1") && ContainsSubstring("only an enable arc"));
    CHECK_THAT(picked[1].problem, ContainsSubstring("pending line 2") && ContainsSubstring("only an enable arc"));
    CHECK(picked[2].problem.empty());
    CHECK_THROWS_AS(judge_recheck_item(picked[0], made_up_library()), Error);
    CHECK_THROWS_AS(judge_held_start(picked[1], 12 * fF, made_up_library()), Error);
}

TEST_CASE("an item under both a held-start row and a plain tool row fails", "[recheck]") {
    const json report = report_of({item("TE_B-Z~neg", "delay", "rise", 30, 4, {141.58})});
    const auto rows = parse_pending("sky130hd:arcs:made_up_ebufn/*   tool: the whole index on Z\n"
                                    "sky130hd:arcs:made_up_ebufn/tt/delay/TE_B-Z~neg/rise   " + held_row_reason + "\n",
                                    "rows");
    const auto picked = select_recheck_items(report, rows, "sky130hd");
    REQUIRE(picked.size() == 1);
    CHECK_THAT(picked[0].problem, ContainsSubstring("pending line 2 asks for a held start and line 1 does not"));
}

TEST_CASE("the held-start figure is held to 5% of the table at signoff's load plus Z", "[recheck]") {
    // enable cell_rise at 30 ps and 4 + 1 fF is 200 ps; signoff's 141.58 ps plays no part
    const Library library = made_up_library();
    const auto below_inside = judge_held_start(held_enable_item(), 190.5 * ps, library);
    CHECK(below_inside.figure == Approx(190.5 * ps));
    CHECK(below_inside.table == Approx(200 * ps));
    CHECK(below_inside.lookup_load == Approx(5 * fF));
    CHECK(below_inside.error_pct == Approx(100 * (200 - 190.5) / 190.5));
    CHECK(below_inside.pass);
    CHECK_FALSE(judge_held_start(held_enable_item(), 190.4 * ps, library).pass);

    CHECK(judge_held_start(held_enable_item(), 210.5 * ps, library).pass);
    const auto above_past = judge_held_start(held_enable_item(), 210.6 * ps, library);
    CHECK(above_past.error_pct == Approx(100 * (200 - 210.6) / 210.6));
    CHECK_FALSE(above_past.pass);

    // signoff's own figure would pass where ours does not, and the reverse
    CHECK_FALSE(judge_held_start(held_enable_item(200), 190.4 * ps, library).pass);
    CHECK(judge_held_start(held_enable_item(141.58), 200 * ps, library).pass);
}

TEST_CASE("a held-start figure of a data arc, an energy item or no number fails", "[recheck]") {
    const Library library = made_up_library();
    RecheckItem data = parse_recheck_item(item("A-Z", "delay", "rise", 30, 4, {100}));
    CHECK_THROWS_WITH(judge_held_start(data, 100 * ps, library), ContainsSubstring("only simulated for enable"));
    CHECK_THROWS_AS(judge_held_start(parse_recheck_item(energy_at(12.2)), 12 * fF, library), Error);
    CHECK_THROWS_WITH(judge_held_start(held_enable_item(), std::nan(""), library), ContainsSubstring("not a number"));

    RecheckItem failed = held_enable_item();
    failed.problem = "pending line 3 names no arcs item";
    CHECK_THROWS_WITH(judge_held_start(failed, 200 * ps, library), ContainsSubstring("pending line 3"));
}

// judging against the written table
TEST_CASE("signoff's figure against the table at its load plus Z, within 5%", "[recheck]") {
    // load 4 fF plus Z 1 fF is the node at 5 fF, where cell_rise is 100 ps
    const auto table_above_inside = judge(item("A-Z", "delay", "rise", 30, 4, {95.3}));
    CHECK(table_above_inside.table == Approx(100 * ps));
    CHECK(table_above_inside.lookup_load == Approx(5 * fF));
    CHECK(table_above_inside.error_pct == Approx(100 * (100 - 95.3) / 95.3));
    CHECK(table_above_inside.pass);
    CHECK_FALSE(judge(item("A-Z", "delay", "rise", 30, 4, {95.2})).pass);

    CHECK(judge(item("A-Z", "delay", "rise", 30, 4, {105.2})).pass);
    const auto table_below_past = judge(item("A-Z", "delay", "rise", 30, 4, {105.3}));
    CHECK(table_below_past.error_pct == Approx(100 * (100 - 105.3) / 105.3));
    CHECK_FALSE(table_below_past.pass);
}

TEST_CASE("a small figure is held to 2 ps instead", "[recheck]") {
    // load 1 fF plus Z is the first node, 15 ps, where 5% would be under 1 ps
    CHECK(judge(item("A-Z", "delay", "rise", 10, 1, {16.9})).pass);
    CHECK_FALSE(judge(item("A-Z", "delay", "rise", 10, 1, {17.1})).pass);
    CHECK(judge(item("A-Z", "delay", "rise", 10, 1, {13.1})).pass);
    CHECK_FALSE(judge(item("A-Z", "delay", "rise", 10, 1, {12.9})).pass);
}

TEST_CASE("each kind and edge is looked up in its own table and arc", "[recheck]") {
    CHECK(judge(item("A-Z", "delay", "fall", 30, 4, {77})).table == Approx(77 * ps));
    CHECK(judge(item("A-Z", "slew", "rise", 30, 4, {55})).table == Approx(55 * ps));
    CHECK(judge(item("A-Z", "slew", "fall", 30, 4, {66})).table == Approx(66 * ps));
    CHECK(judge(item("TE_B-Z~neg", "delay", "rise", 30, 4, {200})).table == Approx(200 * ps));
    CHECK_THROWS_WITH(judge(item("TE-Z~pos", "delay", "rise", 30, 4, {200})),
                      ContainsSubstring("no three_state_enable arc from TE"));
}

TEST_CASE("a point past the lookup limit fails", "[recheck]") {
    // the last index is 11 fF, so an item at 11 fF is looked up at 12 fF, just inside
    CHECK(judge(item("A-Z", "delay", "rise", 30, 11, {140})).lookup_load == Approx(12 * fF));
    CHECK_THROWS_WITH(judge(item("A-Z", "delay", "rise", 30, 11.01, {140})), ContainsSubstring("past"));
    CHECK_THROWS_WITH(judge(item("A-Z", "delay", "rise", 90, 4, {140})), ContainsSubstring("slew"));

    json other_cell = item("A-Z", "delay", "rise", 30, 4, {100});
    other_cell["name"] = "nocell/tt/delay/A-Z/rise";
    CHECK_THROWS_WITH(judge(other_cell), ContainsSubstring("nocell is not in library"));
}

TEST_CASE("energy is the supplies' figure less Z's C VDD^2, within a factor of 1.35", "[recheck]") {
    // at 10 ps and 4 + 1 fF the data pin's rise and fall give 10 + 2 = 12 fJ; Z takes 1 fF x 1.8^2 = 3.24 fJ
    const auto inside = judge(energy_at(12.2));
    CHECK(inside.figure == Approx(8.96 * fF));
    CHECK(inside.table == Approx(12 * fF));
    CHECK(inside.pass);
    CHECK_FALSE(judge(energy_at(12.0)).pass);
    CHECK(judge(energy_at(19.4)).pass);
    CHECK_FALSE(judge(energy_at(19.5)).pass);
    CHECK_THROWS_AS(judge(energy_at(12.2, 11.5)), Error);
}

// real items
namespace {

RecheckItem real_item(const std::string& name) {
    const json report = json::parse(read_text(fixtures / "signoff_einvp_2_items.json"));
    const auto rows = parse_pending("sky130hd:arcs:sky130_fd_sc_hd__einvp_2/*   tool: x\n", "rows");
    for (const auto& picked : select_recheck_items(report, rows, "sky130hd"))
        if (picked.name == name) {
            REQUIRE(picked.problem.empty());
            return picked;
        }
    FAIL("no item " << name);
    return {};
}

}  // namespace

TEST_CASE("a signoff item against the written table, by hand", "[recheck]") {
    const Library library = read_liberty(fixtures / "einvp_2_tt_025C_1v80.lib");
    const RecheckItem item = real_item("sky130_fd_sc_hd__einvp_2/tt_025C_1v80/delay/A-Z/rise/between");
    const RecheckJudgement judged = judge_recheck_item(item, library);

    // slew 55 ps between 30 and 80 ps: dx = 0.5
    // load 5.25 fF plus Z 3.0809944 fF = 8.3309944 fF between 6.8 and 12.5 fF: dy = 1.5309944 / 5.7
    // cell_rise there: 60.76492 and 108.4914 ps at 30 ps, 80.03298 and 126.5334 ps at 80 ps
    const double dy = 1.5309944 / 5.7;
    const double by_hand = 0.5 * (1 - dy) * (60.76492 + 80.03298) + 0.5 * dy * (108.4914 + 126.5334);
    CHECK(by_hand == Approx(83.0534).margin(1e-4));
    CHECK(judged.lookup_load == Approx(8.3309944 * fF));
    CHECK(judged.table / ps == Approx(by_hand).epsilon(1e-9));
    CHECK(judged.figure / ps == Approx(82.69597747501201));
    CHECK(judged.error_pct == Approx(100 * (by_hand - 82.69597747501201) / 82.69597747501201).epsilon(1e-6));
    CHECK(judged.pass);

    // At signoff's own load, our lookup gives what signoff read from the same table.
    const Table& cell_rise = library.cells[0].pins[2].timing[0].cell_rise;
    REQUIRE(item.table);
    CHECK(lookup(cell_rise, 55 * ps, 5.25 * fF) / ps == Approx(*item.table / ps).epsilon(1e-7));
}

TEST_CASE("signoff's heaviest point is looked up Z past the last index", "[recheck]") {
    const Library library = read_liberty(fixtures / "einvp_2_tt_025C_1v80.lib");
    const RecheckItem item = real_item("sky130_fd_sc_hd__einvp_2/tt_025C_1v80/delay/TE-Z~pos/rise");
    const RecheckJudgement judged = judge_recheck_item(item, library);

    // slew 80 ps is a node; 137.9 + 3.0809944 fF extrapolates the last interval, 660.1840 ps at 78.0 fF
    // and 1129.1610 ps at 137.9 fF: 1129.1610 + 3.0809944 / 59.9 * 468.977
    const double by_hand = 1129.1610 + 3.0809944 / 59.9 * (1129.1610 - 660.1840);
    CHECK(judged.lookup_load == Approx(140.9809944 * fF));
    CHECK(judged.table / ps == Approx(by_hand).epsilon(1e-9));
    CHECK(judged.pass);

    RecheckItem heavier = item;
    heavier.load *= 1.001;
    CHECK_THROWS_WITH(judge_recheck_item(heavier, library), ContainsSubstring("past"));
}

TEST_CASE("energy agrees within a factor of 1.35, in both orders and for negative sums", "[recheck]") {
    CHECK(within_factor(13.5, 10.0, 1.35));
    CHECK(within_factor(10.0, 13.5, 1.35));
    CHECK_FALSE(within_factor(13.51, 10.0, 1.35));
    CHECK_FALSE(within_factor(10.0, 13.51, 1.35));
    CHECK(within_factor(-3.7, -3.0, 1.35));
    CHECK_FALSE(within_factor(-3.7, 3.7, 1.35));
    CHECK_FALSE(within_factor(0.0, 1e-18, 1.35));
    CHECK_FALSE(within_factor(std::nan(""), 1.0, 1.35));
}

// capacitance items
TEST_CASE("a capacitance item gives the pin, the written value and signoff's charge", "[recheck]") {
    const json entry{{"name", "sg13g2_ebufn_2/typ_1p20V_25C/capacitance/A"},
                     {"text", "fall_capacitance is 2.327 fF; charge over swing in ngspice is 3.298 to 3.299 fF"}};
    const RecheckItem r = parse_recheck_item(entry);
    CHECK(r.kind == "capacitance");
    CHECK(r.cell == "sg13g2_ebufn_2");
    CHECK(r.corner == "typ_1p20V_25C");
    CHECK(r.from_pin == "A");
    REQUIRE(r.table);
    CHECK(*r.table == Approx(2.327 * fF));
    CHECK(r.ngspice == Approx(3.299 * fF));

    const json garbled{{"name", "sg13g2_ebufn_2/typ_1p20V_25C/capacitance/A"},
                       {"text", "fall_capacitance is 2.327 fF; charge over swing unknown"}};
    CHECK_THROWS_WITH(parse_recheck_item(garbled), ContainsSubstring("charge over swing not found"));
    const json no_value{{"name", "sg13g2_ebufn_2/typ_1p20V_25C/capacitance/A"},
                        {"text", "charge over swing in ngspice is 3.298 to 3.299 fF"}};
    CHECK_THROWS_WITH(parse_recheck_item(no_value), ContainsSubstring("written capacitance not found"));
}

TEST_CASE("a held-start row on a capacitance item fails that item", "[recheck]") {
    const json report = report_of({json{{"name", "made_up_ebufn/tt/capacitance/A"},
                                        {"text", "rise_capacitance is 1 fF; charge over swing in ngspice is 1.5 to 1.6 fF"}}});
    const auto rows = parse_pending("sky130hd:arcs:made_up_ebufn/tt/capacitance/A   " + held_row_reason + "\n", "rows");
    const auto picked = select_recheck_items(report, rows, "sky130hd");
    REQUIRE(picked.size() == 1);
    CHECK_THAT(picked[0].problem, ContainsSubstring("only an enable arc"));
}

TEST_CASE("the side state with the slower pin decides a capacitance check, in either order", "[recheck]") {
    const CheckFigure slow{"c", "state 1", 104, 100, "ps", true, true};
    const CheckFigure fast{"c", "state 0", 90, 80, "ps", false, true};
    CHECK(slower_side(fast, slow).what == "state 1");
    CHECK(slower_side(slow, fast).what == "state 1");
    CHECK(slower_side(slow, slow).what == "state 1");
}

TEST_CASE("a library with a driver waveform is judged only on signoff's figure of that edge", "[recheck]") {
    Library shaped = made_up_library();
    shaped.driver_waveforms = {straight_ramp("made_up_buffer_rise"), straight_ramp("made_up_buffer_fall")};
    json waveform = item("A-Z", "delay", "rise", 30, 4, {95.3});
    waveform["text"] = "the table gives 1 ps at slew 30 ps (the library's driver waveform), load 4 fF; ngspice 1 ps";
    const RecheckItem read = parse_recheck_item(waveform);
    CHECK(read.stimulus == "the library's driver waveform");
    CHECK(read.slew == Approx(30 * ps));
    CHECK(read.load == Approx(4 * fF));
    CHECK(judge_recheck_item(read, shaped).pass);

    // a straight ramp, or an edge that signoff does not name, against a shaped table
    const RecheckItem ramp = parse_recheck_item(item("A-Z", "delay", "rise", 30, 4, {95.3}));
    CHECK(ramp.stimulus == "a straight ramp");
    CHECK_THROWS_WITH(judge_recheck_item(ramp, shaped), ContainsSubstring("not the library's driver waveform"));
    json unnamed = waveform;
    unnamed["text"] = "the table gives 1 ps at slew 30 ps, load 4 fF; ngspice 1 ps";
    CHECK_THROWS_WITH(judge_recheck_item(parse_recheck_item(unnamed), shaped),
                      ContainsSubstring("an edge it does not name"));

    // a library of straight ramps takes either, and an energy item names no edge
    CHECK(judge_recheck_item(ramp, made_up_library()).pass);
    CHECK(parse_recheck_item(energy_at(10)).stimulus.empty());
    CHECK_NOTHROW(judge_recheck_item(parse_recheck_item(energy_at(10)), shaped));
}
