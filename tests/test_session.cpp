#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <fmt/format.h>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "deck/session.hpp"
#include "deck/steps.hpp"
#include "kit/netlist.hpp"
#include "kit/output_stack.hpp"
#include "spice/results.hpp"
#include "spice/run.hpp"
#include "error.hpp"
#include "support.hpp"

using namespace uxtri;
using namespace uxtri::testing;
using Catch::Matchers::ContainsSubstring;
using Catch::Approx;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

const std::filesystem::path root = UXTRI_ROOT;

SessionCell ebufn_cell() {
    SessionCell cell;
    cell.spec = {"sky130_fd_sc_hd__ebufn_1", "ebufn", {0.08 * ns, 0.17 * ns}, {2.8 * fF, 8.5 * fF}, 20e3};
    cell.family = family_named("ebufn");
    cell.subckt.name = cell.spec.name;
    cell.subckt.ports = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"};
    return cell;
}

SessionCell einvp_cell() {
    SessionCell cell;
    cell.spec = {"sky130_fd_sc_hd__einvp_2", "einvp", {0.08 * ns, 0.17 * ns}, {3.7 * fF, 6.8 * fF}, 10e3};
    cell.family = family_named("einvp");
    cell.subckt.name = cell.spec.name;
    cell.subckt.ports = {"A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"};
    return cell;
}

SessionSetup two_cell_setup(double derate = 1) {
    SessionSetup setup;
    setup.kit = "sky130hd";
    setup.corner = {"tt_025C_1v80", "tt", 1.8, 25};
    setup.header = plain_header(derate);
    setup.models = {{"/pdk/sky130A/libs.tech/combined/sky130.lib.spice", "{process}"}};
    setup.pins = {"VPWR", "VGND", "VPB", "VNB"};
    setup.buffer = {"sky130_fd_sc_hd__buf_1", "A", "X"};
    setup.waveforms = testing::straight_waveforms();
    setup.buffer_subckt.name = setup.buffer.cell;
    setup.buffer_subckt.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "X"};
    setup.netlist = "/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    setup.cells = {ebufn_cell(), einvp_cell()};
    return setup;
}

bool has(const std::vector<std::string>& keys, const std::string& key) {
    for (const auto& k : keys)
        if (k == key) return true;
    return false;
}

// The lines of the step whose title line is given
std::string step_text(const std::string& deck, const std::string& title) {
    const auto start = deck.find("\n* " + title + "\n");
    REQUIRE(start != std::string::npos);
    const auto end = deck.find("destroy all", start);
    return deck.substr(start, end - start);
}

// What follows the first line of a step that starts with prefix, to the line's end
std::string step_line(const std::string& deck, const std::string& title, const std::string& prefix) {
    const std::string step = step_text(deck, title);
    const auto at = step.find("\n" + prefix);
    REQUIRE(at != std::string::npos);
    const auto from = at + 1 + prefix.size();
    return step.substr(from, step.find('\n', from) - from);
}

// Value of an alterparam line within the step, for the circuits of their own
double step_param(const std::string& deck, const std::string& title, const std::string& name) {
    return std::stod(step_line(deck, title, "alterparam " + name + " = "));
}

std::vector<double> numbers(const std::string& text) {
    std::vector<double> values;
    std::istringstream in(text);
    for (std::string word; in >> word;)
        if (word != "[" && word != "]") values.push_back(std::stod(word));
    return values;
}

// A buffer-like rise and fall group of one row, slow in its last part, so that a level read
// between its stored shares shows a wrong share or a swapped edge
DriverWaveforms shaped_waveforms() {
    DriverWaveform rise{"kit_buffer_rise", {1 * ns}, {0, 0.1, 0.5, 0.9, 1}, {{0, 30 * ps, 60 * ps, 80 * ps, 140 * ps}}};
    DriverWaveform fall{"kit_buffer_fall", {1 * ns}, {0, 0.1, 0.5, 0.9, 1}, {{0, 10 * ps, 50 * ps, 100 * ps, 120 * ps}}};
    return {rise, fall};
}

// Time at which an edge has made share of its swing
double time_at_share(const EdgeShape& edge, double share) {
    for (std::size_t k = 1; k < edge.shares.size(); ++k)
        if (edge.shares[k] >= share)
            return edge.times[k - 1] + (share - edge.shares[k - 1]) / (edge.shares[k] - edge.shares[k - 1]) *
                                           (edge.times[k] - edge.times[k - 1]);
    return edge.times.back();
}

// A source's PWL vector as a step alters it
std::vector<double> step_pwl(const std::string& deck, const std::string& title, const std::string& source) {
    return numbers(step_line(deck, title, "alter @" + source + "[pwl] = "));
}

// An enable source's PWL vector as a step composes it: times, and the enable activity as levels
std::vector<double> step_activity(const std::string& deck, const std::string& title, int cell) {
    const auto values = numbers(step_line(deck, title, fmt::format("compose c{}_epwl values ", cell)));
    REQUIRE(values.size() == 18);
    return values;
}

// Ramp k of such a vector
double ramp(const std::vector<double>& pwl, int k) { return pwl.at(4 * k + 4) - pwl.at(4 * k + 2); }

// The index a step loads a cell with, before the written Z capacitance comes off it in the
// cell's loads of figures.sp
double step_load(const SessionPlan& plan, const std::string& title, int cell) {
    const std::string held = step_line(plan.deck, title, fmt::format("alter cc{0}l = c{0}_loads[", cell));
    const int place = std::stoi(held);
    REQUIRE(place % 2 == 1);
    REQUIRE(plan.files.count("figures.sp") == 1);
    const std::string& figures = plan.files.at("figures.sp");
    const auto holder = figures.find(fmt::format("vc{0}loads uxtri_loads 0 pwl(", cell));
    REQUIRE(holder != std::string::npos);
    const auto at = figures.find(fmt::format(" {} 'max(", (place - 1) / 2), holder);
    REQUIRE(at < figures.find('\n', holder));
    return std::stod(figures.substr(figures.find("max(", at) + 4));
}

}  // namespace

// render_template
TEST_CASE("template placeholders are all replaced", "[session]") {
    const auto text = render_template("v{tag}p {tag}_vp 0 '{level}'\n", {{"tag", "c3"}, {"level", "vdd"}}, "t.sp");
    CHECK(text == "vc3p c3_vp 0 'vdd'\n");
}

TEST_CASE("template with a placeholder that has no value", "[session]") {
    CHECK_THROWS_AS(render_template("{tag} {load}", {{"tag", "c0"}}, "t.sp"), Error);
    CHECK_THROWS_WITH(render_template("{tag} {load}", {{"tag", "c0"}}, "t.sp"),
                      ContainsSubstring("{load}") && ContainsSubstring("t.sp"));
}

TEST_CASE("template value that no placeholder uses", "[session]") {
    CHECK_THROWS_WITH(render_template("{tag}", {{"tag", "c0"}, {"spare", "1"}}, "t.sp"),
                      ContainsSubstring("{spare}"));
}

// build_session with the real decks
TEST_CASE("session deck holds the models, both fixtures and no placeholder", "[session]") {
    const SessionPlan plan = build_session(root, two_cell_setup());

    CHECK_THAT(plan.deck, ContainsSubstring(".lib \"/pdk/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"));
    CHECK_THAT(plan.deck, ContainsSubstring("xc0 c0_a c0_en c0_vg c0_vg c0_vp c0_vp c0_z sky130_fd_sc_hd__ebufn_1\n"));
    CHECK_THAT(plan.deck, ContainsSubstring("xc1 c1_a c1_en c1_vg c1_vg c1_vp c1_vp c1_z sky130_fd_sc_hd__einvp_2\n"));
    CHECK(plan.deck.find('{') == std::string::npos);
    CHECK(plan.required.size() == 2);
}

TEST_CASE("session of a kit without well pins takes its supply names from the kit", "[session]") {
    SessionSetup setup = two_cell_setup();
    setup.kit = "sg13g2";
    setup.corner = {"typ_1p20V_25C", "tt", 1.2, 25};
    setup.models = {{"/pdk/ihp-sg13g2/models/cornerMOSlv.lib", "mos_{process}"},
                    {"/pdk/ihp-sg13g2/models/cornerRES.lib", "res_typ"}};
    setup.model_includes = {"/pdk/ihp-sg13g2/models/sg13g2_bondpad.lib"};
    setup.pins = {"VDD", "VSS", "", ""};
    for (auto& cell : setup.cells) cell.subckt.ports = {"Z", "A", cell.family.enable_pin, "VDD", "VSS"};
    setup.buffer_subckt.ports = {"X", "A", "VDD", "VSS"};

    const SessionPlan plan = build_session(root, setup);
    CHECK_THAT(plan.deck, ContainsSubstring(".lib \"/pdk/ihp-sg13g2/models/cornerMOSlv.lib\" mos_tt\n"
                                            ".lib \"/pdk/ihp-sg13g2/models/cornerRES.lib\" res_typ\n"
                                            ".include \"/pdk/ihp-sg13g2/models/sg13g2_bondpad.lib\"\n"));
    CHECK_THAT(plan.deck, ContainsSubstring("xc0 c0_z c0_a c0_en c0_vp c0_vg sky130_fd_sc_hd__ebufn_1\n"));

    // a cell with well ports in a kit that names none, and one without the kit's supply
    SessionSetup wells = setup;
    wells.cells[0].subckt.ports = {"Z", "A", "TE_B", "VDD", "VSS", "VNB"};
    CHECK_THROWS_WITH(build_session(root, wells), ContainsSubstring("VNB") && ContainsSubstring("no place"));
    SessionSetup bare = setup;
    bare.cells[1].subckt.ports = {"Z", "A", "TE", "VSS"};
    CHECK_THROWS_WITH(build_session(root, bare), ContainsSubstring("no port VDD"));
}

TEST_CASE("einvp data rise delay runs from A falling to Z rising", "[session]") {
    const SessionPlan plan = build_session(root, two_cell_setup());
    for (int s = 0; s < 2; ++s)
        for (int l = 0; l < 2; ++l) {
            const std::string line = "meas tran " + table_key(1, "data", "rise", "delay", s, l) +
                                     " trig v(c1_a) val=0.9 fall=1 targ v(c1_z) val=0.9 rise=1\n";
            CHECK_THAT(plan.deck, ContainsSubstring(line));
        }
}

TEST_CASE("session requires every grid point of the data, enable and disable arcs", "[session]") {
    const SessionPlan plan = build_session(root, two_cell_setup());
    for (int c = 0; c < 2; ++c) {
        const auto& keys = plan.required[c];
        for (int s = 0; s < 2; ++s) {
            for (const char* edge : {"rise", "fall"}) {
                for (int l = 0; l < 2; ++l) {
                    for (const char* q : {"delay", "slew", "energy"})
                        CHECK(has(keys, table_key(c, "data", edge, q, s, l)));
                    for (const char* q : {"zstart", "zend", "delay", "slew", "energy"})
                        CHECK(has(keys, table_key(c, "enable", edge, q, s, l)));
                }
                CHECK(has(keys, table_key(c, "disable", edge, "delay", s, 0)));
                CHECK(has(keys, table_key(c, "disable", edge, "start", s, 0)));
            }
        }
    }
}

TEST_CASE("data ramp of a derated slew", "[session]") {
    // 0.75 x 0.08 ns between 20% and 80% is 60 ps, so the full ramp is 60 ps / 0.6 = 100 ps.
    // The second slew gives 0.75 x 0.17 ns / 0.6 = 212.5 ps.
    const SessionPlan plan = build_session(root, two_cell_setup(0.75));
    CHECK_THAT(ramp(step_pwl(plan.deck, "data arcs, slew 0 load 0", "vc0a"), 0), WithinRel(100 * ps, 1e-9));
    CHECK_THAT(ramp(step_pwl(plan.deck, "data arcs, slew 1 load 1", "vc1a"), 0), WithinRel(212.5 * ps, 1e-9));
}

TEST_CASE("a data pin takes the driver waveform's rise and fall rows, each scaled to the slew", "[session]") {
    SessionSetup setup = two_cell_setup();
    setup.waveforms = shaped_waveforms();
    const SessionPlan plan = build_session(root, setup);
    const auto pwl = step_pwl(plan.deck, "data arcs, slew 0 load 0", "vc0a");
    // the start, five points for each of the two edges, and the two idle edges' straight ramps
    REQUIRE(pwl.size() == 2 * (1 + 5 + 5 + 2 + 2));
    const double t0 = pwl[2];
    CHECK_THAT(t0, WithinRel(0.1 * ns, 1e-9));

    // rise: 20% and 80% fall between the stored shares; 0.08 ns between them scales the row
    // of 50 ps from 20% (37.5 ps) to 80% (75 ps) by 80 / 37.5
    const double scale = 0.08 * ns / (75 * ps - 37.5 * ps);
    for (int j = 0; j < 5; ++j) {
        CAPTURE(j);
        CHECK_THAT(pwl[2 + 2 * j] - t0, WithinAbs(setup.waveforms.rise.times[0][j] * scale, 1e-17));
        CHECK_THAT(pwl[3 + 2 * j], WithinAbs(1.8 * setup.waveforms.rise.shares[j], 1e-12));
    }

    // fall: 80% to 20% of VDD, shares 0.2 and 0.8 at 20 ps and 87.5 ps
    const double fall_scale = 0.08 * ns / (87.5 * ps - 20 * ps);
    const double t1 = pwl[12];
    CHECK(pwl[13] == Approx(1.8));
    CHECK_THAT(pwl[14] - t1, WithinAbs(10 * ps * fall_scale, 1e-17));
    CHECK_THAT(pwl[15], WithinAbs(1.8 * 0.9, 1e-12));
    CHECK_THAT(pwl[20] - t1, WithinAbs(120 * ps * fall_scale, 1e-17));
    CHECK(pwl[21] == 0);

    // the fall starts once the rise's window is over: its span and the settling after it
    CHECK(t1 - t0 > 140 * ps * scale);
}

TEST_CASE("session refuses cells with different slew grids", "[session]") {
    SessionSetup setup = two_cell_setup();
    setup.cells[1].spec.slews = {0.08 * ns, 0.3 * ns};
    CHECK_THROWS_AS(build_session(root, setup), InputError);
    CHECK_THROWS_WITH(build_session(root, setup), ContainsSubstring("sky130_fd_sc_hd__einvp_2"));
}

// edge_window
TEST_CASE("edge window step follows the ramp between its limits", "[session]") {
    const Window middle = edge_window(100 * ps, 300 * ps, 100 * ps);
    CHECK_THAT(middle.stop, WithinRel(400 * ps, 1e-12));
    CHECK_THAT(middle.max_step, WithinRel(2 * ps, 1e-12));

    CHECK_THAT(edge_window(5 * ps, 0, 5 * ps).max_step, WithinRel(0.1 * ps, 1e-12));
    CHECK_THAT(edge_window(4.9 * ps, 0, 4.9 * ps).max_step, WithinRel(0.1 * ps, 1e-12));

    CHECK_THAT(edge_window(250 * ps, 0, 250 * ps).max_step, WithinRel(5 * ps, 1e-12));
    CHECK_THAT(edge_window(260 * ps, 0, 260 * ps).max_step, WithinRel(5 * ps, 1e-12));
}

TEST_CASE("edge window lasts the edge's span and steps at its ramp", "[session]") {
    // a buffer edge of 3.6 slews, against the ramp's 1.67
    const Window shaped = edge_window(360 * ps, 300 * ps, 167 * ps);
    CHECK_THAT(shaped.stop, WithinRel(660 * ps, 1e-12));
    CHECK_THAT(shaped.max_step, WithinRel(3.34 * ps, 1e-12));
}

// time step of the data and enable steps
TEST_CASE("an edge step's time step follows the fastest fixture's R C", "[session]") {
    SessionSetup setup = two_cell_setup();
    setup.cells[0].spec.drive_resistance = 20e3;
    setup.cells[1].spec.drive_resistance = 10e3;
    const deck::Session session(setup);

    // 10 kohm x 6 fF / 3 + 10 ps = 30 ps over ten steps, the second fixture faster
    CHECK_THAT(session.step_for({6 * fF, 6 * fF}), WithinRel(3 * ps, 1e-9));
    // and the first faster: 20 kohm x 1.5 fF / 3 + 10 ps = 20 ps
    CHECK_THAT(session.step_for({1.5 * fF, 6 * fF}), WithinRel(2 * ps, 1e-9));

    // the cells' own stages at no load, and the 25 ps limit just inside and just past
    CHECK_THAT(session.step_for({0, 0}), WithinRel(1 * ps, 1e-9));
    CHECK_THAT(session.step_for({35.9 * fF, 71.8 * fF}), WithinRel(24.93 * ps, 1e-3));
    CHECK_THAT(session.step_for({36.1 * fF, 72.2 * fF}), WithinRel(25 * ps, 1e-12));
    CHECK_THROWS(session.step_for({6 * fF}));

    // the pin energy runs: the ramp over 50 or the lightest grid loads' step (3.7 fF on 10 kohm:
    // 10 kohm x 3.7 fF / 3 + 10 ps over ten is 2.233 ps), whichever is larger, up to 25 ps
    CHECK_THAT(session.pin_step(100 * ps), WithinRel(2.2333 * ps, 1e-4));
    CHECK_THAT(session.pin_step(200 * ps), WithinRel(4 * ps, 1e-9));
    CHECK_THAT(session.pin_step(1249 * ps), WithinRel(24.98 * ps, 1e-9));
    CHECK_THAT(session.pin_step(1251 * ps), WithinRel(25 * ps, 1e-12));

    // the data step's transient runs at it
    const SessionPlan plan = build_session(root, setup);
    const double step = session.step_for({2.8 * fF, 3.7 * fF});
    CHECK_THAT(plan.deck, ContainsSubstring(fmt::format("0 {}\n", deck::number(step))));
}

// enable ramps by the thresholds of each pin's own edge
TEST_CASE("a falling TE_B is ramped with the fall thresholds and a rising TE with the rise ones", "[session]") {
    // 0.08 ns between 20% and 80% on a rise is 133.3 ps rail to rail; between 30% and 70%
    // on a fall it is 200 ps.
    SessionSetup setup = two_cell_setup();
    setup.header.slew_lower_threshold_pct_fall = 30;
    setup.header.slew_upper_threshold_pct_fall = 70;
    const SessionPlan plan = build_session(root, setup);

    // turning on: TE_B falls (cell 0), TE rises (cell 1)
    const std::string on = "enable arcs, output rise, slew 0 load 0";
    CHECK_THAT(ramp(step_activity(plan.deck, on, 0), 0), WithinRel(200 * ps, 1e-9));
    CHECK_THAT(ramp(step_activity(plan.deck, on, 1), 0), WithinRel(133.333333 * ps, 1e-6));

    // turning off: TE_B rises, TE falls
    const std::string off = "disable arcs, 0 to Z, slew 0";
    CHECK_THAT(ramp(step_activity(plan.deck, off, 0), 0), WithinRel(133.333333 * ps, 1e-6));
    CHECK_THAT(ramp(step_activity(plan.deck, off, 1), 0), WithinRel(200 * ps, 1e-9));

    // the enable pin's own energy runs a full cycle, turning on first
    const std::string cycle = "enable pin energy, data pin at 0, slew 0";
    CHECK_THAT(ramp(step_activity(plan.deck, cycle, 0), 0), WithinRel(200 * ps, 1e-9));
    CHECK_THAT(ramp(step_activity(plan.deck, cycle, 0), 1), WithinRel(133.333333 * ps, 1e-6));
    CHECK_THAT(ramp(step_activity(plan.deck, cycle, 1), 2), WithinRel(133.333333 * ps, 1e-6));
    CHECK_THAT(ramp(step_activity(plan.deck, cycle, 1), 3), WithinRel(200 * ps, 1e-9));
}

TEST_CASE("leakage operating points run at gmin 1e-16 and again at 1e-17", "[session]") {
    const SessionPlan plan = build_session(root, two_cell_setup());
    auto step_text = [&](const std::string& title) {
        const auto start = plan.deck.find("\n* " + title + "\n");
        REQUIRE(start != std::string::npos);
        return plan.deck.substr(start, plan.deck.find("destroy all", start) - start);
    };
    CHECK_THAT(step_text("leakage (power), data pin 1, enable pin 0"), ContainsSubstring("option gmin=1e-16\n"));
    CHECK_THAT(step_text("leakage (check), data pin 1, enable pin 0"), ContainsSubstring("option gmin=1e-17\n"));
    CHECK(has(plan.required[1], table_key(1, "leak", "a1e0", "check", 0, 0)));
    // the transients keep ngspice's default
    CHECK(plan.deck.find("gmin") == plan.deck.find("option gmin=1e-16") + 7);
}

TEST_CASE("the disable check holds Z through 3% of the resistance the ideal source saw", "[session]") {
    const SessionPlan plan = build_session(root, two_cell_setup());
    CHECK_THAT(plan.deck, ContainsSubstring("set c0ihrise = $&" + table_key(0, "disable", "rise", "start", 0, 0)));
    CHECK_THAT(plan.deck, ContainsSubstring("let c0rhv = 0.03*0.9/abs($c0ihrise)\nset c0rh = $&c0rhv\n"));
    for (const char* edge : {"0 to Z", "1 to Z"}) {
        const std::string title = fmt::format("dcheck arcs, {}, slew 0", edge);
        CHECK(step_line(plan.deck, title, "alter rc0h = ") == "c0_rh");
        CHECK(step_line(plan.deck, title, "alter rc1h = ") == "c1_rh");
        // read as the netlist reads the .param of figures.sp, before the step runs
        const std::string step = step_text(plan.deck, title);
        CHECK_THAT(step, ContainsSubstring("set c1rh = $&c1rhv\nsetcirc 1\nalterparam c0_rh = $c0rh\n"
                                           "alterparam c1_rh = $c1rh\nreset\nlet c0_rh = @rc0hold[resistance]\n"
                                           "let c1_rh = @rc1hold[resistance]\nsetcirc 2\n"));
        CHECK(step.find("setcirc 2") < step.find("alter rc1h = c1_rh"));
    }
    CHECK(std::stod(step_line(plan.deck, "disable arcs, 0 to Z, slew 0", "alter rc0h = ")) == Approx(0.01));
    CHECK(has(plan.required[0], table_key(0, "dcheck", "fall", "rhold", 0, 0)));
}

TEST_CASE("session requires the window ends and the input pins' own energy", "[session]") {
    const SessionPlan plan = build_session(root, two_cell_setup());
    for (int c = 0; c < 2; ++c) {
        const auto& keys = plan.required[c];
        for (const char* edge : {"rise", "fall"}) {
            CHECK(has(keys, table_key(c, "data", edge, "zend", 1, 1)));
            for (int s = 0; s < 2; ++s)
                for (const char* arc : {"pina", "pine0", "pine1"})
                    for (const char* q : {"qp", "qg"}) CHECK(has(keys, table_key(c, arc, edge, q, s, 0)));
            for (const char* arc : {"pinb", "pinf0", "pinf1"}) {
                CHECK(has(keys, table_key(c, arc, edge, "qp", 0, 0)));
                CHECK_FALSE(has(keys, table_key(c, arc, edge, "qp", 1, 0)));
            }
        }
    }
}

namespace {

// Two buffers with the stacks of the kit's style, and one study step an arc and edge
SessionSetup study_setup() {
    SessionSetup setup = two_cell_setup();
    setup.cells[1].family = family_named("ebufn");
    for (auto& cell : setup.cells) {
        cell.subckt = read_subckt(cases / "stack_cells.spice", "stack_ebufn");
        cell.stacks = find_output_stacks(cell.subckt, cell.family, setup.pins);
    }
    setup.study_steps = {{"data", true, 0, 0.12 * ns, {3.1 * fF, 5.3 * fF}},
                         {"data", false, 0, 0.09 * ns, {3.2 * fF, 5.4 * fF}},
                         {"enable", true, 0, 0.15 * ns, {7.1 * fF, 4.4 * fF}},
                         {"enable", false, 0, 0.1 * ns, {7.2 * fF, 4.5 * fF}}};
    return setup;
}

}  // namespace

TEST_CASE("a study step measures its own edge at the drawn slew and each cell's own load", "[session][study]") {
    const SessionPlan plan = build_session(root, study_setup());
    const std::string title = "study point 0 of the data arcs, output rise";
    CHECK_THAT(step_load(plan, title, 0), WithinRel(3.1 * fF, 1e-9));
    CHECK_THAT(step_load(plan, title, 1), WithinRel(5.3 * fF, 1e-9));
    // 0.12 ns between 20% and 80% is a full ramp of 0.2 ns
    CHECK_THAT(ramp(step_pwl(plan.deck, title, "vc0a"), 0), WithinRel(0.2 * ns, 1e-9));
    CHECK(std::stod(step_line(plan.deck, "study point 0 of the enable arcs, output fall", "alter @vc0r[dc] = ")) ==
          Approx(1.8));

    // the 10 to 90% transition of VDD, on the edge of the point only
    CHECK_THAT(plan.deck, ContainsSubstring("meas tran " + table_key(1, "sdata", "rise", "trans", 0, 0) +
                                            " trig v(c1_z) val=0.18 rise=1 targ v(c1_z) val=1.62 rise=1\n"));
    CHECK_THAT(plan.deck, ContainsSubstring("meas tran " + table_key(0, "senable", "fall", "trans", 0, 0) +
                                            " trig v(c0_z) val=1.62 fall=1 targ v(c0_z) val=0.18 fall=1\n"));
    for (int c = 0; c < 2; ++c) {
        const auto& keys = plan.required[c];
        for (const char* q : {"delay", "slew", "trans", "zend"}) {
            CHECK(has(keys, table_key(c, "sdata", "rise", q, 0, 0)));
            CHECK(has(keys, table_key(c, "senable", "fall", q, 0, 0)));
        }
        CHECK(has(keys, table_key(c, "senable", "rise", "zstart", 0, 0)));
        CHECK_FALSE(has(keys, table_key(c, "sdata", "rise", "zstart", 0, 0)));
        CHECK(plan.deck.find(table_key(c, "sdata", "rise", "energy", 0, 0)) == std::string::npos);
    }
}

TEST_CASE("the device sweeps copy each stack with one gate swept and the other held on", "[session][study]") {
    const SessionPlan plan = build_session(root, study_setup());
    REQUIRE(plan.files.count("device_sweep.sp") == 1);
    const std::string& sweep = plan.files.at("device_sweep.sp");
    CHECK(sweep.find('{') == std::string::npos);
    CHECK_THAT(sweep, ContainsSubstring(".lib \"/pdk/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"));

    // pull-down, data gate swept: Z held at VDD, the enable devices on
    CHECK_THAT(sweep, ContainsSubstring("vc0pdd c0pdd_z 0 'vdd'\n"));
    CHECK_THAT(sweep, ContainsSubstring("X4_c0pdd c0pdd_z uxtri_sw c0pdd_m 0 nfet l=150000u w=650000u\n"));
    CHECK_THAT(sweep, ContainsSubstring("X5_c0pdd c0pdd_m uxtri_sw c0pdd_z 0 nfet l=150000u w=650000u\n"));
    CHECK_THAT(sweep, ContainsSubstring("X6_c0pdd 0 uxtri_vp c0pdd_m 0 nfet l=150000u w=650000u\n"));
    // pull-up, enable gate swept: Z held at 0, the data device on
    CHECK_THAT(sweep, ContainsSubstring("vc1pue c1pue_z 0 0\n"));
    CHECK_THAT(sweep, ContainsSubstring("X8_c1pue c1pue_z 0 c1pue_m uxtri_vp pfet l=150000u w=1e+06u\n"));
    CHECK_THAT(sweep, ContainsSubstring("X9_c1pue c1pue_m uxtri_gp uxtri_vp uxtri_vp pfet l=150000u w=1e+06u\n"));

    CHECK_THAT(plan.deck, ContainsSubstring("source device_sweep.sp\necho uxtri step "));
    CHECK_THAT(plan.deck, ContainsSubstring("\ndc vsw 0 1.8 0.045\n"));
    CHECK_THAT(plan.deck, ContainsSubstring("let c1_sweep_puenable_i_s40_l0 = abs(i(vc1pue)[40])\n"));
    CHECK(has(plan.required[0], table_key(0, "sweep", "gate", "v", sweep_points - 1, 0)));
    CHECK(has(plan.required[1], table_key(1, "sweep", "pddata", "i", 0, 0)));
    // the sweeps and charge runs come last, because sourcing them changes the circuit
    CHECK(plan.deck.find("source device_sweep.sp") > plan.deck.rfind("study point"));
    CHECK(plan.deck.find("source device_sweep.sp") < plan.deck.find("charge runs of the output stacks"));
}

TEST_CASE("every analysis of a session follows a step marker of its own, numbered in order", "[session][study]") {
    const SessionPlan plan = build_session(root, study_setup());
    std::istringstream deck(plan.deck);
    int analyses = 0, marker = 0, markers = 0;
    for (std::string line; std::getline(deck, line);) {
        if (const auto ordinal = parse_step_marker(line.substr(line.find(' ') + 1))) {
            marker = *ordinal;
            ++markers;
        }
        const std::string word = line.substr(0, line.find(' '));
        if (word == "tran" || word == "ac" || word == "op" || word == "dc") CHECK(marker == ++analyses);
    }
    CHECK(analyses > 50);
    CHECK(plan.steps == analyses);
    CHECK(markers == analyses);
}

// A pin charge run weighs 5 and one more for every 200 time points at its largest step, every
// other step 1.
TEST_CASE("each pin charge run weighs by its time points and every other step weighs 1", "[session][pin_charge]") {
    const SessionPlan plan = build_session(root, two_cell_setup());
    REQUIRE(plan.weights.size() == static_cast<std::size_t>(plan.steps));
    const auto source = plan.deck.find("source pin_charge.sp");
    REQUIRE(source != std::string::npos);

    std::istringstream deck(plan.deck);
    int ordinal = 0, heavy = 0;
    std::size_t at = 0;
    for (std::string line; std::getline(deck, line); at += line.size() + 1) {
        if (const auto marker = parse_step_marker(line.substr(line.find(' ') + 1))) ordinal = *marker;
        const std::string word = line.substr(0, line.find(' '));
        if (word != "tran" && word != "ac" && word != "op" && word != "dc") continue;
        CAPTURE(ordinal, line);
        const double weight = plan.weights.at(ordinal - 1);
        if (at < source) {
            CHECK(weight == 1);
            continue;
        }
        // tran step stop 0 step
        std::istringstream analysis(line);
        std::string tran;
        double step = 0, stop = 0;
        analysis >> tran >> step >> stop;
        CHECK_THAT(weight, WithinRel(5 + stop / step / 200, 1e-8));
        ++heavy;
    }
    CHECK(heavy == 8);

    // the buffer's run in side state 0, by hand: it stops 0.1 ns after four windows that start at
    // 0.2 ns, each the buffer's longest ramp, 2 ns and the settling at 30 fF, and is walked at its
    // ramp over 50, no finer than a tenth of einvp_2's edge at its lightest load
    const std::string kit_run = step_line(plan.deck, "kit buffer into the input pins, side state 0", "tran ");
    CAPTURE(kit_run);
    std::istringstream fields(kit_run);
    double step = 0, stop = 0;
    fields >> step >> stop;
    const double ramp = 0.08 * ns / 0.6;
    const double settle = 3 * 20e3 * 30 * fF + 0.3 * ns;
    CHECK_THAT(stop, WithinRel(0.2 * ns + 4 * (ramp + 2 * ns + settle) + 0.1 * ns, 1e-8));
    CHECK_THAT(step, WithinRel(std::max(ramp / 50, (10e3 * 3.7 * fF / 3 + 10e-12) / 10), 1e-8));
    // 17.233 ns at 2.667 ps is 6462.5 points
    const int kit_ordinal = std::stoi(step_line(plan.deck, "kit buffer into the input pins, side state 0",
                                                "echo uxtri step "));
    CHECK_THAT(plan.weights.at(kit_ordinal - 1), WithinRel(5 + 6462.5 / 200, 1e-8));
}

TEST_CASE("the charge runs give each stack copy its own gate and Z-end sources", "[session][study]") {
    const SessionPlan plan = build_session(root, study_setup());
    const std::string& sweep = plan.files.at("device_sweep.sp");

    // pull-down, data gate switching: the gate turns on from 1 to 2 tq, Z moves 0 to VDD from 5 to
    // 6 tq and again from 11 to 12 tq, after the enable gate turns off from 9 to 10 tq
    CHECK_THAT(sweep, ContainsSubstring("vc0qpddz c0qpdd_z 0 pwl(0 0 '5*tq' 0 '6*tq' 'vdd' '7*tq' 'vdd' '8*tq' 0 "
                                        "'11*tq' 0 '12*tq' 'vdd')\n"));
    CHECK_THAT(sweep, ContainsSubstring("vc0qpddg c0qpdd_g 0 pwl(0 0 '1*tq' 0 '2*tq' 'vdd' '3*tq' 'vdd' '4*tq' 0)\n"));
    CHECK_THAT(sweep, ContainsSubstring("vc0qpddh c0qpdd_h 0 pwl(0 'vdd' '9*tq' 'vdd' '10*tq' 0)\n"));
    CHECK_THAT(sweep, ContainsSubstring("X4_c0qpdd c0qpdd_z c0qpdd_g c0qpdd_m 0 nfet l=150000u w=650000u\n"));
    CHECK_THAT(sweep, ContainsSubstring("X6_c0qpdd 0 c0qpdd_h c0qpdd_m 0 nfet l=150000u w=650000u\n"));
    // pull-up, enable gate switching: every level mirrored, the data device on h
    CHECK_THAT(sweep, ContainsSubstring("vc1qpueg c1qpue_g 0 pwl(0 'vdd' '1*tq' 'vdd' '2*tq' 0 '3*tq' 0 '4*tq' 'vdd')\n"));
    CHECK_THAT(sweep, ContainsSubstring("vc1qpuez c1qpue_z 0 pwl(0 'vdd' '5*tq' 'vdd' '6*tq' 0"));
    CHECK_THAT(sweep, ContainsSubstring("X8_c1qpue c1qpue_z c1qpue_h c1qpue_m uxtri_vp pfet l=150000u w=1e+06u\n"));
    CHECK_THAT(sweep, ContainsSubstring("X9_c1qpue c1qpue_m c1qpue_g uxtri_vp uxtri_vp pfet l=150000u w=1e+06u\n"));

    // two runs, the second with ramps twice as long, each charge integrated over its own window
    CHECK_THAT(plan.deck, ContainsSubstring("alterparam tq = 1e-09\n"));
    CHECK_THAT(plan.deck, ContainsSubstring("alterparam tq = 2e-09\n"));
    CHECK_THAT(plan.deck, ContainsSubstring("meas tran c0_charge_pdd_qgon_s0_l0 integ i(vc0qpddg) from=5e-10 to=2.5e-09\n"));
    CHECK_THAT(plan.deck, ContainsSubstring("meas tran c1_charge_pue_qdoff_s1_l0 integ i(vc1qpuez) from=9e-09 to=1.3e-08\n"));
    CHECK_THAT(plan.deck,
               ContainsSubstring("meas tran c0_charge_pud_qdboth_s0_l0 integ i(vc0qpudz) from=1.05e-08 to=1.25e-08\n"));
    for (const char* copy : {"pdd", "pde", "pud", "pue"})
        for (const char* q : {"qgon", "qdon", "qgoff", "qdoff", "qdboth"})
            for (int run = 0; run < charge_runs; ++run) CHECK(has(plan.required[1], table_key(1, "charge", copy, q, run, 0)));
}

TEST_CASE("every grid step measures the 10 to 90% transition beside the delay", "[session]") {
    const SessionPlan plan = build_session(root, study_setup());
    for (const char* arc : {"data", "enable"})
        for (const char* edge : {"rise", "fall"}) CHECK(has(plan.required[0], table_key(0, arc, edge, "trans", 1, 1)));
    // 10% and 90% of 1.8 V
    CHECK_THAT(plan.deck, ContainsSubstring("meas tran c0_data_fall_trans_s0_l0 trig v(c0_z) val=1.62 fall=1 targ "
                                            "v(c0_z) val=0.18 fall=1\n"));
}

TEST_CASE("a session without study steps sources no sweep circuit", "[session][study]") {
    const SessionPlan plan = build_session(root, two_cell_setup());
    CHECK(plan.files.size() == 2);
    CHECK(plan.files.count("pin_charge.sp") == 1);
    CHECK(plan.files.count("figures.sp") == 1);
    CHECK(plan.deck.find("source device_sweep.sp") == std::string::npos);
    CHECK(plan.deck.find("study point") == std::string::npos);
}

// pin charge runs
TEST_CASE("the pin charge circuit drives each pin through the kit buffer and by ideal ramps", "[session][pin_charge]") {
    const SessionPlan plan = build_session(root, two_cell_setup());
    REQUIRE(plan.files.count("pin_charge.sp"));
    const std::string& circuit = plan.files.at("pin_charge.sp");
    CHECK_THAT(circuit, ContainsSubstring("xc0ba c0_ba c0_vg c0_vg c0_vp c0_vp c0_oa sky130_fd_sc_hd__buf_1\n"));
    CHECK_THAT(circuit, ContainsSubstring("vc0sa c0_pa c0_oa 0\n"));
    CHECK_THAT(circuit, ContainsSubstring("xc1b c1_pa c1_pe c1_vg c1_vg c1_vp c1_vp c1_bz sky130_fd_sc_hd__einvp_2\n"));
    CHECK_THAT(circuit, ContainsSubstring("xc1q c1_qa c1_qe c1_vg c1_vg c1_vp c1_vp c1_qz sky130_fd_sc_hd__einvp_2\n"));

    // Z of each copy drives A of a receiving copy, enabled (TE_B low, TE high), and only the
    // receiver's own Z carries a capacitor
    CHECK_THAT(circuit, ContainsSubstring("xc0br c0_bz c0_vg c0_vg c0_vg c0_vp c0_vp c0_brz sky130_fd_sc_hd__ebufn_1\n"));
    CHECK_THAT(circuit, ContainsSubstring("xc0qr c0_qz c0_vg c0_vg c0_vg c0_vp c0_vp c0_qrz sky130_fd_sc_hd__ebufn_1\n"));
    CHECK_THAT(circuit, ContainsSubstring("xc1br c1_bz c1_vp c1_vg c1_vg c1_vp c1_vp c1_brz sky130_fd_sc_hd__einvp_2\n"));
    CHECK_THAT(circuit, ContainsSubstring("xc1qr c1_qz c1_vp c1_vg c1_vg c1_vp c1_vp c1_qrz sky130_fd_sc_hd__einvp_2\n"));
    CHECK_THAT(circuit, ContainsSubstring("cc0bl c0_brz 0 'c0_cl'\n"));
    CHECK_THAT(circuit, ContainsSubstring("cc1ql c1_qrz 0 'c1_cl'\n"));
    std::istringstream lines(circuit);
    for (std::string line; std::getline(lines, line);) {
        if (line.empty() || line[0] != 'c') continue;
        std::istringstream element(line);
        std::string name, plus, minus;
        element >> name >> plus >> minus;
        CAPTURE(line);
        for (const std::string& node : {plus, minus}) CHECK_FALSE((node.ends_with("_bz") || node.ends_with("_qz")));
    }

    // sourced after the main circuit's steps, with Z loaded by the data pin's charge over swing
    const auto source = plan.deck.find("source pin_charge.sp");
    REQUIRE(source != std::string::npos);
    CHECK(plan.deck.find("tran", source) != std::string::npos);
    CHECK(plan.deck.find("set c0fo = $&c0_cap_fanout_cap_s0_l0") < source);
    CHECK_THAT(plan.deck.substr(source), ContainsSubstring("alterparam c0_cl = $c0fo\n"));
}

TEST_CASE("the buffer's ramp is the first grid slew and the ideal ramp follows the buffer's slew", "[session][pin_charge]") {
    for (const double derate : {1.0, 0.75}) {
        CAPTURE(derate);
        const SessionPlan plan = build_session(root, two_cell_setup(derate));
        // 0.08 ns times the derate between 20% and 80%
        CHECK_THAT(step_param(plan.deck, "kit buffer into the input pins, side state 0", "c0_ba1"),
                   WithinRel(0.08 * ns * derate / 0.6, 1e-8));
        CHECK_THAT(plan.deck, ContainsSubstring("meas tran c0_buf_a0_slewrise_s0_l0 trig v(c0_pa) val=0.36 rise=1 "
                                                "targ v(c0_pa) val=1.44 rise=1\n"));
        CHECK_THAT(plan.deck, ContainsSubstring("meas tran c1_buf_e1_slewfall_s0_l0 trig v(c1_pe) val=1.44 fall=1 "
                                                "targ v(c1_pe) val=0.36 fall=1\n"));
        CHECK_THAT(plan.deck, ContainsSubstring("let c0_buf_a0_ramprise_s0_l0 = c0_buf_a0_slewrise_s0_l0/0.6\n"));
        CHECK_THAT(plan.deck, ContainsSubstring("alterparam c0_ra1 = $c0ra0rise\n"));
        CHECK(step_param(plan.deck, "ideal ramps at 0.08 ns, side state 1", "c1_ra2") ==
              Approx(0.08 * ns * derate / 0.6));
    }
}

TEST_CASE("pin charges end at each edge's own far slew threshold", "[session][pin_charge]") {
    SessionSetup setup = two_cell_setup();
    setup.header.slew_lower_threshold_pct_rise = 10;
    setup.header.slew_upper_threshold_pct_rise = 90;
    setup.header.slew_lower_threshold_pct_fall = 30;
    setup.header.slew_upper_threshold_pct_fall = 70;
    setup.header.input_threshold_pct_fall = 40;
    const SessionPlan plan = build_session(root, setup);
    // two side states, four passes, two cells, two pins, two edges
    REQUIRE(plan.charges.size() == 64);
    for (const ChargeEdge& edge : plan.charges) {
        CAPTURE(edge.cell, edge.pin, edge.state, edge.pass, edge.rising);
        CHECK(edge.far == Approx(edge.rising ? 0.9 * 1.8 : 0.3 * 1.8));
        CHECK(edge.mid == Approx(edge.rising ? 0.9 : 0.4 * 1.8));
        CHECK(edge.start_level == (edge.rising ? 0 : 1.8));
        CHECK(edge.to > edge.from);
        CHECK(edge.voltage == fmt::format("v(c{}_{}{})", edge.cell, edge.pass == 0 ? "p" : "q", edge.pin));
        CHECK(edge.current == fmt::format("i(vc{}{}{})", edge.cell, edge.pass == 0 ? "s" : "q", edge.pin));
    }
    // state 0: A rises first; einvp's TE is active high, so it rises first too
    const ChargeEdge& first = plan.charges.front();
    CHECK((first.cell == 0 && first.pin == 'a' && first.state == 0 && first.pass == 0 && first.rising));
    CHECK(first.file == "pin_charge_s0_p0.txt");
    CHECK(first.from == Approx(step_param(plan.deck, "kit buffer into the input pins, side state 0", "tp1")));
    CHECK(first.to == Approx(step_param(plan.deck, "kit buffer into the input pins, side state 0", "tp2")));
}

TEST_CASE("a session on chosen points leaves the pin charges out", "[session][pin_charge]") {
    SessionSetup setup = two_cell_setup();
    setup.pin_charge = false;
    const SessionPlan plan = build_session(root, setup);
    CHECK(plan.charges.empty());
    CHECK(plan.files.count("pin_charge.sp") == 0);
    CHECK(plan.deck.find("source pin_charge.sp") == std::string::npos);
}

// The session circuit's steps set its values with alter and run without a reset
namespace {

// Where the device sweeps or the pin charge runs load their circuits
std::size_t own_circuits(const std::string& deck) {
    return std::min(deck.find("\nsource device_sweep.sp"), deck.find("\nsource pin_charge.sp"));
}

// The text less the visits to figures.sp
std::string without_figures(std::string text) {
    for (const char* visit : {"\nsource figures.sp\n", "\nsetcirc 1\n"})
        for (std::size_t at; (at = text.find(visit)) != std::string::npos;)
            text.erase(at, text.find("\nsetcirc 2\n", at) + 10 - at);
    return text;
}

// The session circuit's steps, title and text, up to the first circuit of its own
std::vector<std::pair<std::string, std::string>> session_steps(const std::string& deck) {
    std::vector<std::pair<std::string, std::string>> steps;
    const auto control = deck.find("\n.control\n");
    REQUIRE(control != std::string::npos);
    const auto end = std::min(own_circuits(deck), deck.find("\n.endc\n", control));
    for (auto at = deck.find("\n* ", control); at < end;) {
        const auto next = std::min(deck.find("\n* ", at + 1), end);
        const auto title_end = deck.find('\n', at + 1);
        steps.emplace_back(deck.substr(at + 3, title_end - at - 3), deck.substr(at, next - at));
        at = next;
    }
    return steps;
}

int count(const std::string& text, const std::string& what) {
    int n = 0;
    for (auto at = text.find(what); at != std::string::npos; at = text.find(what, at + 1)) ++n;
    return n;
}

}  // namespace

TEST_CASE("no transient of the session circuit resets it", "[session]") {
    const SessionPlan plan = build_session(root, study_setup());
    int transients = 0;
    for (const auto& [title, text] : session_steps(plan.deck)) {
        CAPTURE(title);
        if (text.find("\ntran ") == std::string::npos) continue;
        ++transients;
        CHECK(without_figures(text).find("\nreset\n") == std::string::npos);
        // every fixture's values, then the saves of this step alone
        CHECK(count(text, "\nalter @vc0a[pwl] = [") == 1);
        CHECK(count(text, "\nalter @vc1e[pwl] = ") == 1);
        CHECK(text.find("\nalter cc1l = ") < text.find("\ndelete all\nsave "));
    }
    // 2 x 2 grid: 4 data, 8 enable, 4 disable with their 4 checks, 9 pin energy, 4 study, 4 capacitance
    CHECK(transients == 37);
    // the one reset of the session circuit ends the leakage options; figures.sp is reset for the
    // Z capacitance and the two disable checks, and the circuits of their own before each run
    const std::string session = plan.deck.substr(0, own_circuits(plan.deck));
    CHECK(count(without_figures(session), "\nreset\n") == 1);
    CHECK(count(session, "\nreset\n") == 1 + 3);
    CHECK(count(plan.deck.substr(session.size()), "\nreset\n") == charge_runs + 2 * charge_passes);
}

TEST_CASE("a leakage step's gmin does not carry into the next step", "[session]") {
    deck::Steps steps(1, 1.8);
    steps.run({"i(vc0p)"}, "op", "gmin=1e-16");
    steps.run({"i(vc0p)"}, "op", "gmin=1e-17");
    steps.clear_options();
    steps.run({"i(vc0p)"}, "tran 1p 1n");
    // a step that leaves an option in force out clears it itself
    steps.run({"i(vc0p)"}, "op", "gmin=1e-16");
    steps.run({"i(vc0p)"}, "tran 1p 1n");
    steps.run({"i(vc0p)"}, "tran 1p 1n");
    const std::string text = steps.str();
    std::vector<std::string> runs;
    for (std::size_t at = text.find("alter @vpc"), next; at != std::string::npos; at = next) {
        next = text.find("alter @vpc", at + 1);
        runs.push_back(text.substr(at, next == std::string::npos ? std::string::npos : next - at));
    }
    REQUIRE(runs.size() == 6);
    CHECK(count(text.substr(0, text.find(runs[0])), "reset") == 0);
    CHECK_THAT(runs[0], ContainsSubstring("\noption gmin=1e-16\ndelete all\n"));
    // a new value of the same option needs no reset
    CHECK(runs[0].find("reset") == std::string::npos);
    CHECK_THAT(runs[1], ContainsSubstring("\noption gmin=1e-17\n"));
    // cleared after the last step that sets it, before the next step's values, which a reset
    // would clear too
    CHECK_THAT(runs[1], ContainsSubstring("\nop\nreset\n"));
    CHECK(runs[2].find("option") == std::string::npos);
    CHECK(runs[2].find("reset") == std::string::npos);
    CHECK_THAT(runs[3], ContainsSubstring("\nop\nreset\n"));
    CHECK(runs[4].find("option") == std::string::npos);
    CHECK(runs[4].find("reset") == std::string::npos);
    CHECK(runs[5].find("reset") == std::string::npos);

    // in a session, once after the leakage steps
    const std::string deck = build_session(root, study_setup()).deck;
    CHECK(count(without_figures(deck.substr(0, own_circuits(deck))), "\nreset\n") == 1);
    CHECK_THAT(deck, ContainsSubstring("\n* ngspice's own gmin again\nreset\n"));
    CHECK(deck.find("\n* ngspice's own gmin again\n") > deck.rfind("option gmin="));
    CHECK(deck.find("\n* ngspice's own gmin again\n") < deck.find("\n* study point 0"));
}

TEST_CASE("the session circuit's values are written as ngspice read numparam's figures", "[session]") {
    // the data source's first edge at 0.1 ns, to 1.8 V
    const std::string deck = build_session(root, two_cell_setup()).deck;
    const auto pwl = step_pwl(deck, "data arcs, slew 0 load 0", "vc0a");
    REQUIRE(pwl.size() == 18);
    CHECK(pwl[2] == Approx(0.1 * ns));
    CHECK(pwl[5] == Approx(1.8));
    // the loads less the written Z capacitance, from figures.sp
    CHECK_THAT(deck, ContainsSubstring("\n* loads from here on are the index less the written Z capacitance\n"
                                       "source figures.sp\nalterparam c0_zc = $c0zcu\nalterparam c1_zc = $c1zcu\n"
                                       "reset\nlet c0_loads = @vc0loads[pwl]\nlet c1_loads = @vc1loads[pwl]\n"
                                       "setcirc 2\n"));
    CHECK(deck.find("\nsource figures.sp\n") < deck.find("\n* input capacitance, side state 0\n"));
    CHECK(deck.find("\nsetcirc 1\n") > deck.find("\nsource figures.sp\n"));
    CHECK(deck.find("\nsetcirc 1\n") > deck.find("\n* dcheck arcs"));
    const std::string figures = build_session(root, two_cell_setup()).files.at("figures.sp");
    CHECK_THAT(figures, ContainsSubstring(".param c1_zc=0 c1_rh=1e15\nvc1loads uxtri_loads 0 pwl(0 'max(3.7e-15-c1_zc, "
                                          "1e-18)' 1 'max(6.8e-15-c1_zc, 1e-18)')\nrc1hold uxtri_hold 0 'c1_rh'\n"));
    CHECK(deck::netlist_number(3.2e-9) == "3200000000000000e-24");
    CHECK(deck::netlist_number(1.8) == "1800000000000000e-15");
    CHECK(deck::netlist_number(1e15) == "1000000000000000e0");
    CHECK(deck::netlist_number(0) == "0");
    CHECK(deck::param_value(1.0 / 3) == 0.333333333);
}

namespace {

// A session folder with stand-in cells: resistors from every pin to ground
class StandIn {
public:
    StandIn() {
        std::string pattern = (std::filesystem::temp_directory_path() / "uxtri_steps_XXXXXX").string();
        REQUIRE(mkdtemp(pattern.data()) != nullptr);
        path = pattern;
    }
    ~StandIn() {
        std::error_code ignored;
        std::filesystem::remove_all(path, ignored);
    }
    std::filesystem::path path;
};

std::string stand_in_cell(const SessionCell& cell) {
    std::string text = ".subckt " + cell.subckt.name;
    for (const auto& port : cell.subckt.ports) text += " " + port;
    text += "\n";
    for (const auto& port : cell.subckt.ports)
        if (port != "VGND") text += fmt::format("r{0} {0} VGND 1meg\n", port);
    return text + ".ends\n";
}

}  // namespace

TEST_CASE("an enable source carries its own polarity's levels at both ends of each edge", "[session][ngspice]") {
    // TE_B of ebufn_1 (cell 0) falls to turn it on and rises to turn it off, with the fall and
    // the rise thresholds; TE of einvp_2 (cell 1) the other way round, so a swapped edge, shape
    // or level shows. Straight ramps and a shaped waveform alike.
  for (const bool shaped : {false, true}) {
    CAPTURE(shaped);
    const StandIn folder;
    SessionSetup setup = two_cell_setup();
    setup.header.slew_lower_threshold_pct_fall = 30;
    setup.header.slew_upper_threshold_pct_fall = 70;
    if (shaped) setup.waveforms = shaped_waveforms();
    setup.models = {};
    setup.netlist = folder.path / "cells.spice";
    setup.pin_charge = false;
    {
        std::ofstream out(setup.netlist);
        for (const auto& cell : setup.cells) out << stand_in_cell(cell);
    }
    const SessionPlan plan = build_session(root, setup);
    const std::string& deck = plan.deck;

    // the circuit, the control block's opening, the loads less a Z capacitance of 1 fF, and two
    // steps up to their transients, with the enable pins read at times along their edges
    const auto control = deck.find("\n.control\n");
    const auto first_step = deck.find("\n* Z capacitance", control);
    const auto loads = deck.find("\n* loads from here on", control);
    std::string text = deck.substr(0, first_step) + "\nset c0zcu = 1e-15\nset c1zcu = 1e-15\n" +
                       deck.substr(loads, deck.find("\n* input capacitance", loads) - loads);
    const double t0 = 0.1 * ns;
    struct Read {
        std::string step;
        double at[2];        // per cell
        double level[2];
    };
    // turning on, TE_B falls and TE rises; turning off the other way round
    const double slew = setup.cells[0].spec.slews[0];
    const EdgeShape on[2] = {shaped_edge(setup.waveforms.fall, setup.header, slew, false),
                             shaped_edge(setup.waveforms.rise, setup.header, slew, true)};
    const EdgeShape off[2] = {on[1], on[0]};
    if (!shaped) CHECK_THAT(on[0].span(), WithinRel(200 * ps, 1e-9));
    const std::vector<Read> reads = {
        {"enable arcs, output rise, slew 0 load 0", {0.5 * t0, 0.5 * t0}, {1.8, 0}},
        {"enable arcs, output rise, slew 0 load 0", {t0 + time_at_share(on[0], 0.75), t0 + time_at_share(on[1], 0.75)},
         {0.45, 1.35}},
        {"enable arcs, output rise, slew 0 load 0", {t0 + 1.01 * on[0].span(), t0 + 1.01 * on[1].span()}, {0, 1.8}},
        {"disable arcs, 0 to Z, slew 0", {0.5 * t0, 0.5 * t0}, {0, 1.8}},
        {"disable arcs, 0 to Z, slew 0", {t0 + time_at_share(off[0], 0.25), t0 + time_at_share(off[1], 0.25)},
         {0.45, 1.35}},
        {"disable arcs, 0 to Z, slew 0", {t0 + 1.01 * off[0].span(), t0 + 1.01 * off[1].span()}, {1.8, 0}},
    };
    for (const std::string step : {"enable arcs, output rise, slew 0 load 0", "disable arcs, 0 to Z, slew 0"}) {
        const std::string whole = step_text(deck, step);
        text += whole.substr(0, whole.find('\n', whole.find("\ntran ") + 1) + 1);
        for (std::size_t k = 0; k < reads.size(); ++k) {
            if (reads[k].step != step) continue;
            for (int c = 0; c < 2; ++c)
                text += fmt::format("meas tran en{}_{} find v(c{}_en) at={}\nprint en{}_{} >> levels.txt\n", k, c, c,
                                    deck::number(reads[k].at[c]), k, c);
        }
        text += "destroy all\n";
    }
    text += ".endc\n.end\n";

    for (const std::vector<std::string>& spiceinit : {std::vector<std::string>{}, {"set ngbehavior=hsa"}}) {
        CAPTURE(spiceinit);
        const RunOutcome outcome =
            run_ngspice(folder.path / "run", text, spiceinit, {{"figures.sp", plan.files.at("figures.sp")}});
        INFO(outcome.log);
        REQUIRE(outcome.exit_code == 0);
        CHECK(outcome.log.find("rror") == std::string::npos);
        const Results levels = parse_results(slurp(folder.path / "run/levels.txt"), "levels.txt");
        std::filesystem::remove(folder.path / "run/levels.txt");
        for (std::size_t k = 0; k < reads.size(); ++k)
            for (int c = 0; c < 2; ++c) {
                CAPTURE(reads[k].step, c, reads[k].at[c]);
                CHECK(levels.at(fmt::format("en{}_{}", k, c)) == Approx(reads[k].level[c]).margin(1e-6));
            }
    }
  }
}

TEST_CASE("the control block reads each figure as the netlist read it from its .param", "[session][ngspice]") {
    // numbers as the steps write them, some of which ngspice reads one ulp off, and sums
    const std::vector<std::pair<double, double>> figures = {
        {3.2e-9, 0},       {6.2e-9, 1e-9},   {2.2e-10, 0},      {1.2, 0},     {1.95, 0},
        {1.33333333e-10, 1.10293333e-9},     {0.9, 0},          {1e15, 0},    {7.82e-14, 0},
        {2.83333333e-11, 4.5e-9},            {0.01, 0},         {1.08, 0.18}, {5e-11, 5 * 1e-12}};
    std::string text = "* figures\n.param";
    for (std::size_t k = 0; k < figures.size(); ++k)
        text += fmt::format(" a{0}={1} b{0}={2}", k, deck::number(figures[k].first), deck::number(figures[k].second));
    text += "\nv1 n 0 1\n";
    for (std::size_t k = 0; k < figures.size(); ++k)
        text += fmt::format("cp{0} n 0 'a{0}+b{0}'\nca{0} n 0 1\n", k);
    text += ".control\nset numdgt=17\nop\n";
    for (std::size_t k = 0; k < figures.size(); ++k) {
        const double sum = deck::param_value(figures[k].first) + deck::param_value(figures[k].second);
        text += fmt::format("alter ca{0} = {1}\nlet param{0} = @cp{0}[capacitance]\nlet alter{0} = @ca{0}[capacitance]\n"
                            "print param{0} alter{0} >> figures.txt\n",
                            k, deck::netlist_number(sum));
    }
    text += ".endc\n.end\n";
    // as sg13g2 runs it, and in the HSPICE compatibility of sky130's .spiceinit
    for (const std::vector<std::string>& spiceinit : {std::vector<std::string>{}, {"set ngbehavior=hsa"}}) {
        CAPTURE(spiceinit);
        const StandIn folder;
        const RunOutcome outcome = run_ngspice(folder.path, text, spiceinit);
        INFO(outcome.log);
        REQUIRE(outcome.exit_code == 0);
        const std::string printed = slurp(folder.path / "figures.txt");
        for (std::size_t k = 0; k < figures.size(); ++k) {
            CAPTURE(figures[k].first, figures[k].second);
            const auto value = [&](const std::string& name) {
                const auto at = printed.find(name + " = ");
                REQUIRE(at != std::string::npos);
                return std::stod(printed.substr(at + name.size() + 3));
            };
            CHECK(value(fmt::format("alter{}", k)) == value(fmt::format("param{}", k)));
        }
    }
}
