#include <algorithm>
#include <string>
#include <vector>

#include <cmath>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/assemble.hpp"
#include "characterise/pin_charge.hpp"
#include "deck/session.hpp"
#include "error.hpp"
#include "kit/netlist.hpp"
#include "kit/output_stack.hpp"
#include "liberty/lookup.hpp"
#include "spice/results.hpp"

#include "session_bench.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

using namespace uxtri::testing::session_bench;

// The study's points, two an edge, and the stacks of a buffer in the kit's style
SessionSetup study_setup() {
    SessionSetup setup = ebufn_setup();
    setup.cells[0].spec.slews = {0.08 * ns, 0.3 * ns, 1.2 * ns};
    setup.cells[0].spec.loads = {loads[0], loads[1], loads[2]};
    setup.cells[0].subckt = read_subckt(std::string(UXTRI_ROOT) + "/tests/cases/stack_cells.spice", "stack_ebufn");
    setup.cells[0].stacks = find_output_stacks(setup.cells[0].subckt, setup.cells[0].family, setup.pins);
    setup.study_steps = draw_study_steps({setup.cells[0].spec}, 5, 2);
    return setup;
}

const Pin& pin_named(const Cell& cell, const std::string& name) {
    const auto pin = std::find_if(cell.pins.begin(), cell.pins.end(), [&](const Pin& p) { return p.name == name; });
    REQUIRE(pin != cell.pins.end());
    return *pin;
}

const TimingArc& arc_of(const Pin& pin, const std::string& type) {
    const auto arc = std::find_if(pin.timing.begin(), pin.timing.end(),
                                  [&](const TimingArc& a) { return a.timing_type == type; });
    REQUIRE(arc != pin.timing.end());
    return *arc;
}

const CheckFigure* check_named(const CellOutcome& outcome, const std::string& what) {
    for (const auto& check : outcome.checks)
        if (check.what == what) return &check;
    return nullptr;
}

}  // namespace

TEST_CASE("plausible measurements give a cell", "[assemble]") {
    const Bench bench;
    const CellOutcome outcome = bench.run();
    CHECK(outcome.errors.empty());
    CHECK(outcome.cell);
}

// Z capacitance
TEST_CASE("written Z capacitance is the figure the session used", "[assemble]") {
    Bench bench;
    // 1.6 fF is the larger mean; 1.6001 fF lies inside the 0.01% agreement
    bench.set("zcap", "used", "cap", 0, 0, 1.6001 * fF);
    const CellOutcome outcome = bench.run();
    REQUIRE(outcome.cell);
    CHECK(pin_named(*outcome.cell, "Z").capacitance == 1.6001 * fF);
}

TEST_CASE("Z capacitance used from the smaller side state is an error", "[assemble]") {
    Bench bench;
    bench.set("zcap", "used", "cap", 0, 0, 1.5 * fF);
    CHECK_THROWS_AS(bench.run(), Error);
}

// input capacitance
TEST_CASE("input capacitance is the larger full-swing edge of the larger side state, state 0 larger", "[assemble]") {
    Bench bench;
    bench.set("cap", "a0", "qfirst", 0, 0, 1.7 * fF * vdd);
    bench.set("cap", "a0", "qsecond", 0, 0, -1.9 * fF * vdd);
    bench.set("cap", "a1", "qfirst", 0, 0, 1.5 * fF * vdd);
    bench.set("cap", "a1", "qsecond", 0, 0, 1.6 * fF * vdd);
    const CellOutcome outcome = bench.run();
    REQUIRE(outcome.cell);
    CHECK_THAT(pin_named(*outcome.cell, "A").capacitance, WithinRel(1.9 * fF, 1e-12));
}

TEST_CASE("input capacitance is the larger full-swing edge of the larger side state, state 1 larger", "[assemble]") {
    Bench bench;
    bench.set("cap", "a0", "qfirst", 0, 0, 1.5 * fF * vdd);
    bench.set("cap", "a0", "qsecond", 0, 0, 1.6 * fF * vdd);
    bench.set("cap", "a1", "qfirst", 0, 0, 2.1 * fF * vdd);
    bench.set("cap", "a1", "qsecond", 0, 0, 1.9 * fF * vdd);
    const CellOutcome outcome = bench.run();
    REQUIRE(outcome.cell);
    CHECK_THAT(pin_named(*outcome.cell, "A").capacitance, WithinRel(2.1 * fF, 1e-12));
}

// The far slew threshold lies 80% of the swing from the start rail and the input threshold 50%.
TEST_CASE("rise and fall capacitance are each edge's charge to the far slew threshold, larger side state",
          "[assemble]") {
    for (const bool state1_larger : {false, true}) {
        CAPTURE(state1_larger);
        Bench bench;
        const double big = 2.0 * fF, small = 1.8 * fF;
        bench.set("tcap", "a0", "farrise", 0, 0, (state1_larger ? small : big) * 0.8 * vdd);
        bench.set("tcap", "a1", "farrise", 0, 0, (state1_larger ? big : small) * 0.8 * vdd);
        bench.set("tcap", "a0", "farfall", 0, 0, (state1_larger ? big : small) * 0.8 * vdd);
        bench.set("tcap", "a1", "farfall", 0, 0, (state1_larger ? small : big) * 0.8 * vdd);
        bench.set("tcap", state1_larger ? "a1" : "a0", "midrise", 0, 0, 1.2 * fF * 0.5 * vdd);
        const CellOutcome outcome = bench.run();
        REQUIRE(outcome.cell);
        const Pin& a = pin_named(*outcome.cell, "A");
        CHECK_THAT(a.rise_capacitance, WithinRel(big, 1e-12));
        CHECK_THAT(a.fall_capacitance, WithinRel(big, 1e-12));

        REQUIRE(outcome.pin_timing.size() == 4);
        const PinTiming& rise = outcome.pin_timing[0];
        CHECK(rise.name == "A");
        CHECK(rise.rising);
        CHECK(rise.state == (state1_larger ? 1 : 0));
        CHECK_THAT(rise.mid, WithinRel(1.2 * fF, 1e-12));
        CHECK(outcome.pin_timing[1].state == (state1_larger ? 0 : 1));
    }
}

TEST_CASE("the enable pin's rise and fall capacitance come from its own charges", "[assemble]") {
    Bench bench;
    bench.set("tcap", "e0", "farrise", 0, 0, 2.2 * fF * 0.8 * vdd);
    bench.set("tcap", "e1", "farfall", 0, 0, 2.4 * fF * 0.8 * vdd);
    const CellOutcome outcome = bench.run();
    REQUIRE(outcome.cell);
    const Pin& te = pin_named(*outcome.cell, "TE_B");
    CHECK_THAT(te.rise_capacitance, WithinRel(2.2 * fF, 1e-12));
    CHECK_THAT(te.fall_capacitance, WithinRel(2.4 * fF, 1e-12));
    CHECK_THAT(pin_named(*outcome.cell, "A").rise_capacitance, WithinRel(1.6 * fF / 0.8, 1e-12));
}

TEST_CASE("a missing pin charge refuses the cell by its key", "[assemble]") {
    Bench bench;
    bench.results.values.erase(charge_key(0, 'e', 1, "far", false, 0));
    CHECK_THROWS_WITH(bench.run(), ContainsSubstring("c0_tcap_e1_farfall_s0_l0"));
}

// data energy
TEST_CASE("data rise energy less the half CV^2 of the load", "[assemble]") {
    // 1.8 V x 30 fC - 0.5 x 10 fF x 1.8 V^2 = 54 fJ - 16.2 fJ = 37.8 fJ
    Bench bench;
    bench.set("data", "rise", "energy", 1, 0, -30 * fF);
    const CellOutcome outcome = bench.run();
    REQUIRE(outcome.cell);
    const Pin& z = pin_named(*outcome.cell, "Z");
    const EnergyArc* data = nullptr;
    for (const auto& energy : z.internal_power)
        if (energy.related_pin == "A") data = &energy;
    REQUIRE(data);
    CHECK_THAT(data->rise_power.values[1][0], WithinAbs(37.8e-15, 1e-18));
}

// enable start state
TEST_CASE("enable rise that starts just past 10% of VDD is refused", "[assemble]") {
    Bench bench;
    bench.set("enable", "rise", "zstart", 1, 0, 0.19);
    const CellOutcome outcome = bench.run();
    CHECK_FALSE(outcome.cell);
    REQUIRE(outcome.errors.size() == 1);
    CHECK_THAT(outcome.errors.front(), ContainsSubstring("enable start state not reached"));
}

TEST_CASE("enable rise that starts inside 10% of VDD is kept", "[assemble]") {
    Bench bench;
    bench.set("enable", "rise", "zstart", 1, 0, 0.17);
    const CellOutcome outcome = bench.run();
    CHECK(outcome.errors.empty());
    CHECK(outcome.cell);
}

// disable arc
TEST_CASE("disable table repeats the simulated delay over the loads", "[assemble]") {
    Bench bench;
    bench.set("disable", "rise", "delay", 0, 0, 31 * ps);
    bench.set("disable", "rise", "delay", 1, 0, 42 * ps);
    bench.set("disable", "fall", "delay", 0, 0, 25 * ps);
    bench.set("disable", "fall", "delay", 1, 0, 36 * ps);
    bench.set("dcheck", "rise", "vrdelay", 0, 0, 31 * ps);
    bench.set("dcheck", "fall", "vrdelay", 0, 0, 25 * ps);
    const CellOutcome outcome = bench.run();
    REQUIRE(outcome.cell);

    const TimingArc& arc = arc_of(pin_named(*outcome.cell, "Z"), "three_state_disable");
    const double rise[2] = {31 * ps, 42 * ps};
    const double fall[2] = {25 * ps, 36 * ps};
    for (int i = 0; i < 2; ++i)
        for (int j = 0; j < 2; ++j) {
            CHECK(arc.cell_rise.values[i][j] == rise[i]);
            CHECK(arc.cell_fall.values[i][j] == fall[i]);
        }
    for (const Table* t : {&arc.rise_transition, &arc.fall_transition}) {
        CHECK(t->scalar);
        CHECK(t->values == std::vector<std::vector<double>>{{0.0}});
    }
}

TEST_CASE("resistor-held disable delay against the direct one", "[assemble]") {
    const std::string what = "disable 0 to Z, held through a resistor";
    auto outcome_for = [&](double direct, double resistor) {
        Bench bench;
        bench.set("disable", "rise", "delay", 0, 0, direct);
        bench.set("dcheck", "rise", "vrdelay", 0, 0, resistor);
        return bench.run();
    };
    auto passes = [&](double direct, double resistor) {
        const CellOutcome outcome = outcome_for(direct, resistor);
        const CheckFigure* check = check_named(outcome, what);
        REQUIRE(check);
        CHECK(check->passed == static_cast<bool>(outcome.cell));
        return check->passed;
    };

    // 5% of 100 ps is the wider bound
    CHECK(passes(100 * ps, 104.9 * ps));
    CHECK_FALSE(passes(100 * ps, 105.1 * ps));
    CHECK(passes(100 * ps, 95.1 * ps));
    CHECK_FALSE(passes(100 * ps, 94.9 * ps));

    // 2 ps is the wider bound at 20 ps
    CHECK(passes(20 * ps, 21.9 * ps));
    CHECK_FALSE(passes(20 * ps, 22.1 * ps));
    CHECK(passes(20 * ps, 18.1 * ps));
    CHECK_FALSE(passes(20 * ps, 17.9 * ps));
}

TEST_CASE("steady disable current from the wrong rail is refused", "[assemble]") {
    Bench bench;
    bench.set("dcheck", "rise", "ig", 0, 0, 1e-9);
    bench.set("dcheck", "rise", "ip", 0, 0, 100 * uA);
    const CellOutcome outcome = bench.run();
    const CheckFigure* check = check_named(outcome, "disable 0 to Z, steady current from VGND");
    REQUIRE(check);
    CHECK_FALSE(check->passed);
    CHECK_FALSE(outcome.cell);
}

// leakage
TEST_CASE("leakage states are named by the data and enable pins", "[assemble]") {
    CHECK(leakage_when(family_named("ebufn"), 0, 1) == "!A&TE_B");
    CHECK(leakage_when(family_named("einvp"), 1, 0) == "A&!TE");
}

TEST_CASE("cell leakage is the mean of the four states", "[assemble]") {
    Bench bench;
    const double states[4] = {1e-12, 2e-12, 4e-12, 9e-12};
    const char* names[4] = {"a0e0", "a0e1", "a1e0", "a1e1"};
    for (int k = 0; k < 4; ++k)
        for (const char* quantity : {"power", "check"}) bench.set("leak", names[k], quantity, 0, 0, states[k]);
    const CellOutcome outcome = bench.run();
    REQUIRE(outcome.cell);
    CHECK_THAT(outcome.cell->cell_leakage_power, WithinRel(4e-12, 1e-12));
    REQUIRE(outcome.cell->leakage.size() == 4);
    CHECK(outcome.cell->leakage[1].when == "!A&TE_B");
    CHECK(outcome.cell->leakage[1].value == 2e-12);
}

TEST_CASE("the tables' last slew and load are the pins' limits", "[assemble]") {
    const Bench bench;
    const CellOutcome outcome = bench.run();
    REQUIRE(outcome.cell);
    CHECK(pin_named(*outcome.cell, "A").max_transition == 0.3 * ns);
    CHECK(pin_named(*outcome.cell, "TE_B").max_transition == 0.3 * ns);
    CHECK(pin_named(*outcome.cell, "Z").max_capacitance == loads[1]);
}

TEST_CASE("data energy that misses the load's C V^2 by a factor of 2 is refused", "[assemble]") {
    Bench bench;
    // the rising edge draws only half the heaviest load's charge
    bench.set("data", "rise", "energy", 0, 1, -20 * fF - 0.5 * loads[1] * vdd);
    const CellOutcome outcome = bench.run();
    CHECK_FALSE(outcome.cell);
}

TEST_CASE("a session on chosen points reports a failed cross-check without refusing the cell", "[assemble]") {
    Bench bench;
    bench.set("data", "rise", "energy", 0, 1, -20 * fF - 0.5 * loads[1] * vdd);
    bench.setup.gate_checks = false;
    const CellOutcome outcome = bench.run();
    CHECK(outcome.cell);
    const auto* energy = check_named(outcome, "data energy, rise less fall, heaviest less lightest load, against the index difference x VDD^2");
    REQUIRE(energy);
    CHECK_FALSE(energy->passed);
}

// settled windows
TEST_CASE("a data window that ends just past 2% of VDD from the rail is refused", "[assemble]") {
    Bench bench;
    bench.set("data", "rise", "zend", 1, 1, vdd - 0.037);
    const CellOutcome outcome = bench.run();
    CHECK_FALSE(outcome.cell);
    REQUIRE(outcome.errors.size() == 1);
    CHECK_THAT(outcome.errors.front(), ContainsSubstring("window ends before Z settles"));
    CHECK_THAT(outcome.errors.front(), ContainsSubstring("output rise, slew 1, load 1"));
}

TEST_CASE("a data window that ends just inside 2% of VDD is kept", "[assemble]") {
    Bench bench;
    bench.set("data", "fall", "zend", 1, 1, 0.035);
    const CellOutcome outcome = bench.run();
    CHECK(outcome.errors.empty());
}

TEST_CASE("an enable window that ends between 2% and 10% of VDD is refused as unsettled", "[assemble]") {
    Bench bench;
    bench.set("enable", "fall", "zend", 1, 0, 0.05);
    const CellOutcome outcome = bench.run();
    CHECK_FALSE(outcome.cell);
    REQUIRE(outcome.errors.size() == 1);
    CHECK_THAT(outcome.errors.front(), ContainsSubstring("window ends before Z settles"));
}

// enable energy
namespace {

const std::string enable_energy_check =
    "enable energy, rise less fall, heaviest less lightest load, against the index difference x VDD^2";

}  // namespace

TEST_CASE("enable energy that misses the load's C V^2 by a factor of 2 is refused", "[assemble]") {
    Bench bench;
    bench.set("enable", "rise", "energy", 0, 1, -20 * fF - 2 * loads[1] * vdd);
    const CellOutcome outcome = bench.run();
    const CheckFigure* check = check_named(outcome, enable_energy_check);
    REQUIRE(check);
    CHECK_FALSE(check->passed);
    CHECK_FALSE(outcome.cell);
}

TEST_CASE("swapped enable rise and fall energy is refused", "[assemble]") {
    Bench bench;
    bench.set("enable", "rise", "energy", 0, 1, -20 * fF);
    bench.set("enable", "fall", "energy", 0, 1, -20 * fF - loads[1] * vdd);
    const CellOutcome outcome = bench.run();
    const CheckFigure* check = check_named(outcome, enable_energy_check);
    REQUIRE(check);
    CHECK(check->value < 0);
    CHECK_FALSE(check->passed);
}

TEST_CASE("enable energy check by hand between the lightest and heaviest load", "[assemble]") {
    // Each edge draws 20 fC for the inner stages and the rising one the net's charge too, less
    // half the net's C V^2 each. Rise less fall is then C x 1.8 V^2 at each load: 32.4 fJ at
    // 10 fF and 64.8 fJ at 20 fF, so the difference is 10 fF x 3.24 V^2 = 32.4 fJ.
    const Bench bench;
    const CellOutcome outcome = bench.run();
    const CheckFigure* check = check_named(outcome, enable_energy_check);
    REQUIRE(check);
    CHECK_THAT(check->value, WithinAbs(32.4, 1e-9));
    CHECK_THAT(check->reference, WithinAbs(32.4, 1e-9));
    CHECK(check->passed);
}

TEST_CASE("inner stage energy that does not move with the load leaves the energy checks alone", "[assemble]") {
    // 7 fC more on every rising edge of both arcs at both loads
    Bench bench;
    for (const char* arc : {"data", "enable"})
        for (int load = 0; load < 2; ++load)
            bench.set(arc, "rise", "energy", 0, load, -27 * fF - loads[load] * vdd);
    const CellOutcome outcome = bench.run();
    CHECK(outcome.cell);
}

// input pins' own energy
namespace {

const EnergyArc& own_energy(const Pin& pin, const std::string& when) {
    const auto found = std::find_if(pin.internal_power.begin(), pin.internal_power.end(),
                                    [&](const EnergyArc& e) { return e.when == when; });
    REQUIRE(found != pin.internal_power.end());
    return *found;
}

std::string pin_check(const std::string& label, bool rise) {
    return label + (rise ? ", rising edge" : ", falling edge") + ", against the edges in the other order";
}

}  // namespace

TEST_CASE("input pins carry their own energy by slew, by hand at one point", "[assemble]") {
    // 3 fC from VPWR at 1.8 V is 5.4 fJ, 0.5 fC is 0.9 fJ
    Bench bench;
    bench.set("pina", "fall", "qp", 1, 0, -3 * fF);
    bench.set("pine1", "rise", "qp", 1, 0, -1 * fF);
    const CellOutcome outcome = bench.run();
    REQUIRE(outcome.cell);

    const EnergyArc& data = own_energy(pin_named(*outcome.cell, "A"), "TE_B");
    CHECK(data.related_pin.empty());
    CHECK(data.rise_power.index_2.empty());
    CHECK(data.rise_power.index_1 == bench.setup.cells[0].spec.slews);
    CHECK_THAT(data.fall_power.values[0][1], WithinAbs(5.4e-15, 1e-21));
    CHECK_THAT(data.rise_power.values[0][1], WithinAbs(0.9e-15, 1e-21));

    const Pin& enable = pin_named(*outcome.cell, "TE_B");
    CHECK_THAT(own_energy(enable, "A").rise_power.values[0][1], WithinAbs(1.8e-15, 1e-21));
    CHECK_THAT(own_energy(enable, "!A").rise_power.values[0][1], WithinAbs(0.9e-15, 1e-21));
}

TEST_CASE("an einvp data pin's own energy is kept while TE is low", "[assemble]") {
    CHECK(family_named("einvp").enable_active_high);
    SessionSetup setup = ebufn_setup();
    setup.cells[0].family = family_named("einvp");
    setup.cells[0].spec.family = "einvp";
    setup.cells[0].subckt.ports = {"A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"};
    Results results;
    const SessionPlan plan = build_session(UXTRI_ROOT, setup);
    for (const auto& key : plan.required[0]) results.values[key] = plausible(*parse_measure_key(key));
    for (const auto& edge : plan.charges)
        for (const char* kind : {"far", "mid", "full"}) {
            const std::string key = charge_key(edge.cell, edge.pin, edge.state, kind, edge.rising, edge.pass);
            results.values[key] = plausible(*parse_measure_key(key));
        }
    const CellOutcome outcome = assemble_cell(setup, 0, results, 11.26);
    REQUIRE(outcome.cell);
    own_energy(pin_named(*outcome.cell, "A"), "!TE");
    own_energy(pin_named(*outcome.cell, "TE"), "A");
}

TEST_CASE("input pin energy against the edges in the other order", "[assemble]") {
    const std::string label = "data pin energy, output disabled";
    auto check_for = [&](const std::string& edge, double charge) {
        Bench bench;
        bench.set("pinb", edge, "qp", 0, 0, charge);
        const CellOutcome outcome = bench.run();
        const CheckFigure* check = check_named(outcome, pin_check(label, edge == "rise"));
        REQUIRE(check);
        CHECK(check->passed == static_cast<bool>(outcome.cell));
        return check->passed;
    };
    // The bound is 5% of the other run's cycle, which moves with the edge, so the limits are
    // solved for. A rise of x fC against 0.9 fJ: 1.8 x - 0.9 <= 0.09 (x + 3), so x <= 0.6842.
    // A fall of y fC against 5.4 fJ: 1.8 y - 5.4 <= 0.09 (y + 0.5), so y <= 3.1842.
    CHECK(check_for("rise", -0.68 * fF));
    CHECK_FALSE(check_for("rise", -0.69 * fF));
    CHECK(check_for("fall", -3.18 * fF));
    CHECK_FALSE(check_for("fall", -3.19 * fF));
}

TEST_CASE("swapped input pin energy edges and a factor of 2 are refused", "[assemble]") {
    {
        Bench bench;
        bench.set("pinb", "rise", "qp", 0, 0, -3 * fF);
        bench.set("pinb", "fall", "qp", 0, 0, -0.5 * fF);
        CHECK_FALSE(bench.run().cell);
    }
    {
        Bench bench;
        bench.set("pine0", "fall", "qp", 0, 0, -6 * fF);
        CHECK_FALSE(bench.run().cell);
    }
}

// leakage gmin check
TEST_CASE("leakage that moves past 5% when gmin falls tenfold is refused", "[assemble]") {
    auto passes = [](double power, double check) {
        Bench bench;
        bench.set("leak", "a1e0", "power", 0, 0, power);
        bench.set("leak", "a1e0", "check", 0, 0, check);
        return static_cast<bool>(bench.run().cell);
    };
    CHECK(passes(1.049e-12, 1e-12));
    CHECK_FALSE(passes(1.051e-12, 1e-12));
    CHECK(passes(0.951e-12, 1e-12));
    CHECK_FALSE(passes(0.949e-12, 1e-12));
}

TEST_CASE("a cell with failed measurements is told its enable state misses first", "[assemble]") {
    Bench bench;
    CHECK(enable_state_refusals(bench.setup, 0, bench.results).empty());

    // Z starts at the driven rail at one point, and another point lost both its state figures
    bench.set("enable", "fall", "zstart", 1, 0, 0.05);
    bench.results.values.erase(table_key(0, "enable", "rise", "zstart", 0, 1));
    bench.results.values.erase(table_key(0, "enable", "rise", "zend", 0, 1));
    bench.results.values.erase(table_key(0, "enable", "rise", "delay", 0, 1));
    const auto refusals = enable_state_refusals(bench.setup, 0, bench.results);
    REQUIRE(refusals.size() == 1);
    CHECK_THAT(refusals[0], ContainsSubstring("enable start state not reached") &&
                                ContainsSubstring("output fall, slew 1, load 0"));

    // the end state is judged too, on the rising edge
    bench.set("enable", "rise", "zend", 1, 1, 0.6);
    CHECK(enable_state_refusals(bench.setup, 0, bench.results).size() == 2);
}

TEST_CASE("study points and device sweeps come back with the cell", "[assemble][study]") {
    const Bench bench(study_setup());
    const CellOutcome out = bench.run();
    REQUIRE(out.cell);
    REQUIRE(out.study);
    const CellStudy& study = *out.study;
    CHECK(study.z_capacitance == output_pin(*out.cell).capacitance);
    REQUIRE(study.points.size() == 8);
    const StudyStep& step = bench.setup.study_steps[5];
    CHECK(study.points[5].arc == "enable");
    CHECK(study.points[5].rise == step.rise);
    CHECK(study.points[5].slew == step.slew);
    CHECK(study.points[5].load == step.loads[0]);
    CHECK(study.points[5].delay == 90 * ps);
    CHECK(study.points[5].table_slew == 50 * ps);
    CHECK(study.points[5].transition == 80 * ps);

    REQUIRE(study.stacks.size() == 2);
    CHECK(study.stacks[0].side == "pull_down");
    CHECK(study.stacks[0].data_gate == "an");
    CHECK(study.stacks[0].enable_devices == "2 x nfet l=150000u w=650000u");
    CHECK(study.stacks[1].rail == "VPWR");
    REQUIRE(study.stacks[1].enable.gate.size() == sweep_points);
    CHECK_THAT(study.stacks[1].enable.gate.back(), WithinRel(vdd, 1e-12));
    CHECK_THAT(study.stacks[1].enable.current.back(), WithinRel(0.5e-3 * 1.3 * 1.3, 1e-12));
}

TEST_CASE("a study point whose enable start state or end level is wrong refuses the cell", "[assemble][study]") {
    Bench bench(study_setup());
    const StudyStep& enable_step = bench.setup.study_steps[4];
    const std::string edge = enable_step.rise ? "rise" : "fall";
    bench.set("senable", edge, "zstart", enable_step.index, 0, enable_step.rise ? vdd : 0.0);
    CellOutcome out = bench.run();
    CHECK_FALSE(out.cell);
    REQUIRE_FALSE(out.errors.empty());
    CHECK_THAT(out.errors.front(), ContainsSubstring("study point " + std::to_string(enable_step.index)));

    Bench data(study_setup());
    const StudyStep& data_step = data.setup.study_steps[0];
    data.set("sdata", data_step.rise ? "rise" : "fall", "zend", data_step.index, 0, 0.5 * vdd);
    out = data.run();
    CHECK_FALSE(out.cell);
    CHECK_THAT(out.errors.front(), ContainsSubstring("study point 0"));
}

TEST_CASE("sweep copies that draw twice the cell's own stack current refuse the cell", "[assemble][study]") {
    // the copies' last point is 0.5 mA/V^2 x 1.3^2 V^2 = 845 uA; the cell itself gives half, then 1% less
    for (const double share : {0.5, 0.989, 0.991}) {
        Bench bench(study_setup());
        bench.set("sweep", "cellpu", "i", 0, 0, share * 0.5e-3 * 1.3 * 1.3);
        const CellOutcome out = bench.run();
        const CheckFigure* check =
            check_named(out, "pull-up stack current at |Vgs| = VDD, enable gate swept on the copies, against the cell itself");
        REQUIRE(check);
        CHECK_THAT(check->value, WithinRel(845, 1e-9));
        CHECK(check->passed == (share > 0.99));
        CHECK(out.cell.has_value() == (share > 0.99));
    }
}

TEST_CASE("a 10 to 90% transition out of its hand bounds against the slew refuses the cell", "[assemble][study]") {
    // 20 to 80% thresholds: a linear edge gives 0.8 / 0.6 = 1.333 and an exponential
    // ln 9 / ln 4 = 1.585, so the bounds are 0.9 x 1.333 = 1.2 and 1.5 x 1.585 = 2.377 times the
    // 50 ps slew, 60 ps and 118.9 ps.
    for (const auto& [transition, passes] :
         {std::pair{80 * ps, true}, {59.9 * ps, false}, {60.1 * ps, true}, {118.8 * ps, true}, {119.0 * ps, false},
          {160 * ps, false}, {-80 * ps, false}}) {
        Bench bench(study_setup());
        const StudyStep& step = bench.setup.study_steps[2];
        bench.set("sdata", step.rise ? "rise" : "fall", "trans", step.index, 0, transition);
        const CellOutcome out = bench.run();
        INFO(transition / ps);
        CHECK(out.cell.has_value() == passes);
        if (!passes) CHECK_THAT(out.errors.front(), ContainsSubstring("10 to 90% transition"));
    }
}
