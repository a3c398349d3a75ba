#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/assemble.hpp"
#include "characterise/characterise.hpp"
#include "characterise/pin_charge.hpp"
#include "error.hpp"
#include "kit/kit_config.hpp"
#include "liberty/reader.hpp"
#include "support.hpp"

using namespace uxtri;
using namespace uxtri::testing;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;
constexpr double fF = 1e-15;
constexpr double fC = 1e-15;

const fs::path root = UXTRI_ROOT;

struct TempFolder {
    fs::path path;
    TempFolder() {
        std::string pattern = (fs::temp_directory_path() / "uxtri_pin_charge_XXXXXX").string();
        REQUIRE(mkdtemp(pattern.data()) != nullptr);
        path = pattern;
    }
    ~TempFolder() { fs::remove_all(path); }
};

void write(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
}

// Two cells on one 4 ns ramp each, rising, 1 uA more a nanosecond
const std::string two_cells = "time v(c0_qa) i(vc0qa) v(c1_qa) i(vc1qa)\n"
                              "0 0 -1e-6 0 -1e-6\n"
                              "1e-9 0.45 -2e-6 0.45 -2e-6\n"
                              "2e-9 0.9 -3e-6 0.9 -3e-6\n"
                              "3e-9 1.35 -4e-6 1.2 -4e-6\n"
                              "4e-9 1.8 -5e-6 1.3 -5e-6\n";

ChargeEdge rising_edge(int cell, const std::string& file) {
    ChargeEdge edge;
    edge.cell = cell;
    edge.pin = 'a';
    edge.state = 1;
    edge.pass = 0;
    edge.rising = true;
    edge.file = file;
    edge.voltage = fmt::format("v(c{}_qa)", cell);
    edge.current = fmt::format("i(vc{}qa)", cell);
    edge.from = 0;
    edge.to = 4 * ns;
    edge.start_level = 0;
    edge.far = 1.44;
    edge.mid = 0.9;
    return edge;
}

SessionSetup check_setup() {
    SessionSetup setup;
    setup.kit = "sky130hd";
    setup.corner = {"tt_025C_1v80", "tt", 1.8, 25};
    setup.header = plain_header();
    setup.models = {{"/pdk/sky130.lib.spice", "{process}"}};
    setup.pins = {"VPWR", "VGND", "VPB", "VNB"};
    setup.netlist = "/pdk/sky130_fd_sc_hd.spice";
    setup.buffer = {"sky130_fd_sc_hd__buf_1", "A", "X"};
    setup.buffer_subckt.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "X"};
    SessionCell cell;
    cell.spec = {"sky130_fd_sc_hd__einvp_2", "einvp", {0.01 * ns, 1.5 * ns}, {3.7 * fF, 60 * fF}, 10e3};
    cell.family = family_named("einvp");
    cell.subckt.ports = {"A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"};
    SessionCell other;
    other.spec = {"sky130_fd_sc_hd__ebufn_1", "ebufn", {0.01 * ns, 1.5 * ns}, {2.8 * fF, 60 * fF}, 20e3};
    other.family = family_named("ebufn");
    other.subckt.ports = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"};
    setup.cells = {cell, other};
    return setup;
}

PinCheckCase a_rise() {
    return {0, 4.1 * fF, 'a', true, 1,
            {{"rise_capacitance", 3.9 * fF, true}, {"capacitance (full swing)", 4.1 * fF, false}}};
}

Results check_results(double pin, double written, double full) {
    Results r;
    r.values = {{"pc_k0_n0_far", pin}, {"pc_k0_n0_half", 50 * ps}, {"pc_k0_n1_far", written},
                {"pc_k0_n1_half", 51 * ps}, {"pc_k0_n2_far", full}, {"pc_k0_n2_half", 53 * ps}};
    return r;
}

}  // namespace

TEST_CASE("the larger side state is picked in both orders", "[pin_charge]") {
    CHECK(larger_side(1 * fF, 2 * fF).state == 1);
    CHECK(larger_side(1 * fF, 2 * fF).value == 2 * fF);
    CHECK(larger_side(2 * fF, 1 * fF).state == 0);
    CHECK(larger_side(2 * fF, 1 * fF).value == 2 * fF);
    CHECK(larger_side(2 * fF, 2 * fF).state == 0);
}

// By hand as in the waveform tests: 8.32 fC to 1.44 V, 4 fC to 0.9 V and 12 fC over the window.
TEST_CASE("pin charges are integrated into the results by key", "[pin_charge]") {
    TempFolder temp;
    write(temp.path / "w.txt", two_cells);
    Results results;
    const auto failed = integrate_charges(temp.path, {rising_edge(0, "w.txt")}, 1.8, {"cell0"}, results);
    CHECK(failed.empty());
    CHECK(results.at(charge_key(0, 'a', 1, "far", true, 0)) == Approx(8.32 * fC).epsilon(1e-9));
    CHECK(results.at(charge_key(0, 'a', 1, "mid", true, 0)) == Approx(4 * fC).epsilon(1e-9));
    CHECK(results.at(charge_key(0, 'a', 1, "full", true, 0)) == Approx(12 * fC).epsilon(1e-9));
    CHECK(charge_key(0, 'a', 1, "far", true, 0) == "c0_tcap_a1_farrise_s0_l0");
}

TEST_CASE("a pin that misses its threshold fails its own cell by name", "[pin_charge]") {
    TempFolder temp;
    write(temp.path / "w.txt", two_cells);
    Results results;
    const auto failed = integrate_charges(temp.path, {rising_edge(0, "w.txt"), rising_edge(1, "w.txt")}, 1.8,
                                          {"cell0", "cell1"}, results);
    REQUIRE(failed.size() == 1);
    CHECK_THAT(failed.at(1), ContainsSubstring("cell1") && ContainsSubstring("does not reach 1.4400 V"));
    CHECK(results.has(charge_key(0, 'a', 1, "far", true, 0)));
}

TEST_CASE("a missing, garbled or short waveform file fails by name", "[pin_charge]") {
    TempFolder temp;
    Results results;
    auto failed = integrate_charges(temp.path, {rising_edge(0, "absent.txt")}, 1.8, {"cell0"}, results);
    CHECK_THAT(failed.at(0), ContainsSubstring("cell0") && ContainsSubstring("absent.txt"));

    write(temp.path / "garbled.txt", "time v(c0_qa) i(vc0qa)\n0 0 0\n1e-9 nan? 0\n");
    failed = integrate_charges(temp.path, {rising_edge(0, "garbled.txt")}, 1.8, {"cell0"}, results);
    CHECK_THAT(failed.at(0), ContainsSubstring("garbled.txt:3"));

    write(temp.path / "short.txt", "time v(c0_qa)\n0 0\n4e-9 1.8\n");
    failed = integrate_charges(temp.path, {rising_edge(0, "short.txt")}, 1.8, {"cell0"}, results);
    CHECK_THAT(failed.at(0), ContainsSubstring("no column i(vc0qa)"));
}

TEST_CASE("the check passes a capacitor within 5% of the pin's time and fails one just past", "[pin_charge]") {
    const SessionSetup setup = check_setup();
    auto figures = pin_check_figures(setup, {a_rise()}, check_results(100 * ps, 104.9 * ps, 112 * ps));
    REQUIRE(figures.size() == 4);
    CHECK(figures[0].gates);
    CHECK(figures[0].passed);
    CHECK(figures[0].value == Approx(104.9));
    CHECK(figures[0].reference == Approx(100));
    CHECK_THAT(figures[0].what, ContainsSubstring("A rise") && ContainsSubstring("rise_capacitance of 3.900 fF"));
    // the 50% delay and the full-swing capacitor are reported, the latter missing
    CHECK_FALSE(figures[1].gates);
    CHECK_FALSE(figures[2].gates);
    CHECK_FALSE(figures[2].passed);

    figures = pin_check_figures(setup, {a_rise()}, check_results(100 * ps, 105.1 * ps, 112 * ps));
    CHECK_FALSE(figures[0].passed);
    figures = pin_check_figures(setup, {a_rise()}, check_results(100 * ps, 94.9 * ps, 112 * ps));
    CHECK_FALSE(figures[0].passed);
}

TEST_CASE("below 40 ps the check allows 2 ps", "[pin_charge]") {
    const SessionSetup setup = check_setup();
    CHECK(pin_check_figures(setup, {a_rise()}, check_results(30 * ps, 31.9 * ps, 40 * ps))[0].passed);
    CHECK_FALSE(pin_check_figures(setup, {a_rise()}, check_results(30 * ps, 32.1 * ps, 40 * ps))[0].passed);
}

TEST_CASE("a check measurement that is missing fails by name", "[pin_charge]") {
    const SessionSetup setup = check_setup();
    Results results = check_results(100 * ps, 101 * ps, 112 * ps);
    results.values.erase("pc_k0_n1_far");
    CHECK_THROWS_WITH(pin_check_figures(setup, {a_rise()}, results),
                      ContainsSubstring("sky130_fd_sc_hd__einvp_2") && ContainsSubstring("pc_k0_n1_far"));
}

TEST_CASE("the check deck drives the pin and each capacitor from one buffered ramp", "[pin_charge]") {
    const SessionSetup setup = check_setup();
    const PinCheckCase te_fall{0, 4.1 * fF, 'e', false, 0, {{"fall_capacitance", 2.9 * fF, true}}};
    const PinCheckCase ebufn_a{1, 1.3 * fF, 'a', true, 1, {{"rise_capacitance", 1.2 * fF, true}}};
    const std::string deck = pin_check_deck(root, setup, {a_rise(), te_fall, ebufn_a});

    // A rises with TE high (state 1 of an active-high enable), TE falls with A low
    CHECK_THAT(deck, ContainsSubstring("vk0side k0_side 0 1.8\n"));
    CHECK_THAT(deck, ContainsSubstring("xk0b0 k0_in vg vg vp vp k0_n0 sky130_fd_sc_hd__buf_1\n"));
    CHECK_THAT(deck, ContainsSubstring("xk0cell k0_n0 k0_side vg vg vp vp k0_z sky130_fd_sc_hd__einvp_2\n"));
    // Z drives A of a second einvp_2, enabled, whose own Z carries the data pin's capacitance
    CHECK_THAT(deck, ContainsSubstring("xk0receiver k0_z vp vg vg vp vp k0_rz sky130_fd_sc_hd__einvp_2\n"));
    CHECK_THAT(deck, ContainsSubstring("ck0rz k0_rz 0 4.1e-15\n"));
    CHECK(deck.find(" k0_z 0 ") == std::string::npos);
    CHECK_THAT(deck, ContainsSubstring("ck0n1 k0_n1 0 3.9e-15\n"));
    CHECK_THAT(deck, ContainsSubstring("ck0n2 k0_n2 0 4.1e-15\n"));
    CHECK_THAT(deck, ContainsSubstring("vk1side k1_side 0 0\n"));
    CHECK_THAT(deck, ContainsSubstring("xk1cell k1_side k1_n0 vg vg vp vp k1_z sky130_fd_sc_hd__einvp_2\n"));
    // the other cell in the same deck; ebufn's TE_B is active low, so state 1 holds it at 0 V
    CHECK_THAT(deck, ContainsSubstring("vk2side k2_side 0 0\n"));
    CHECK_THAT(deck, ContainsSubstring("xk2cell k2_n0 k2_side vg vg vp vp k2_z sky130_fd_sc_hd__ebufn_1\n"));
    CHECK_THAT(deck, ContainsSubstring("xk2receiver k2_z vg vg vg vp vp k2_rz sky130_fd_sc_hd__ebufn_1\n"));
    CHECK_THAT(deck, ContainsSubstring("ck2rz k2_rz 0 1.3e-15\n"));
    // the first grid slew of 10 ps is a 16.7 ps ramp between the rails
    CHECK_THAT(deck, ContainsSubstring("vk1in k1_in 0 pwl(0 1.8 1e-10 1.8 1.16666667e-10 0)\n"));
    // from the buffer's input threshold to the far slew threshold of each edge
    CHECK_THAT(deck, ContainsSubstring("meas tran pc_k0_n1_far trig v(k0_in) val=0.9 rise=1 targ v(k0_n1) val=1.44 rise=1\n"));
    CHECK_THAT(deck, ContainsSubstring("meas tran pc_k1_n0_far trig v(k1_in) val=0.9 fall=1 targ v(k1_n0) val=0.36 fall=1\n"));
    CHECK_THAT(deck, ContainsSubstring("meas tran pc_k1_n1_half trig v(k1_in) val=0.9 fall=1 targ v(k1_n1) val=0.9 fall=1\n"));

    PinCheckCase no_fanout = a_rise();
    no_fanout.fanout = 0;
    CHECK_THROWS_WITH(pin_check_deck(root, setup, {no_fanout}), ContainsSubstring("fanout"));
    const PinCheckCase empty{0, 4 * fF, 'a', true, 1, {{"rise_capacitance", 0, true}}};
    CHECK_THROWS_WITH(pin_check_deck(root, setup, {empty}), ContainsSubstring("rise_capacitance"));
    CHECK_THROWS_AS(pin_check_deck(root, setup, {}), Error);
}

TEST_CASE("check figures name the cell of each case", "[pin_charge]") {
    const SessionSetup setup = check_setup();
    PinCheckCase ebufn_a = a_rise();
    ebufn_a.cell = 1;
    Results results = check_results(100 * ps, 101 * ps, 112 * ps);
    for (const char* key : {"pc_k1_n0_far", "pc_k1_n0_half", "pc_k1_n1_far", "pc_k1_n1_half", "pc_k1_n2_far",
                            "pc_k1_n2_half"})
        results.values[key] = 100 * ps;
    const auto figures = pin_check_figures(setup, {a_rise(), ebufn_a}, results);
    REQUIRE(figures.size() == 8);
    CHECK(figures[0].cell == "sky130_fd_sc_hd__einvp_2");
    CHECK(figures[4].cell == "sky130_fd_sc_hd__ebufn_1");
}

// A second simulation at sg13g2 typ_1p20V_25C: the kit buffer into sg13g2_einvn_4's pins against
// linear capacitors of the charge to the far slew threshold, the full swing and the input threshold.
TEST_CASE("on sg13g2_einvn_4 the far-threshold charge holds where the full swing and the input threshold miss",
          "[pin_charge][ngspice]") {
    const char* pdk = std::getenv("PDK_ROOT");
    REQUIRE(pdk != nullptr);
    const KitConfig config = load_kit_config(root, "sg13g2");
    const std::string corner = "typ_1p20V_25C";
    TempFolder temp;

    SessionRun run = run_session(root, temp.path / "session", config, corner, {config.cell("sg13g2_einvn_4", corner)},
                                 testing::straight_waveforms(), ArcSet::disable, true, false);
    REQUIRE(run.failed.empty());
    const CellOutcome outcome = assemble_cell(run.setup, 0, run.results, run.areas[0]);
    REQUIRE(outcome.cell);
    REQUIRE(outcome.pin_timing.size() == 4);
    const Pin& a = outcome.cell->pins.at(0);
    REQUIRE(a.name == "A");
    CHECK(a.rise_capacitance < a.capacitance);
    CHECK(a.fall_capacitance < a.capacitance);

    const auto cases = pin_check_cases(0, outcome);
    REQUIRE(cases.size() == 4);
    CHECK(cases.front().fanout == a.capacitance);
    const auto figures = run_pin_check(root, temp.path / "check", run.setup, config.spiceinit, cases);
    int full_misses = 0, mid_misses = 0;
    for (const auto& figure : figures) {
        CAPTURE(figure.what, figure.value, figure.reference);
        if (figure.gates) CHECK(figure.passed);
        const bool far = figure.what.find("far slew threshold") != std::string::npos;
        if (!far || figure.what.rfind("A ", 0) != 0) continue;
        if (figure.what.find("full swing") != std::string::npos && !figure.passed) ++full_misses;
        if (figure.what.find("input threshold") != std::string::npos && !figure.passed) ++mid_misses;
    }
    CHECK(full_misses >= 1);
    CHECK(mid_misses >= 1);
}

TEST_CASE("a charge of the wrong sign fails its cell", "[pin_charge]") {
    // the current of a falling pin on a rising ramp: every charge comes out negative
    TempFolder temp;
    write(temp.path / "w.txt", "time v(c0_qa) i(vc0qa)\n0 0 1e-6\n4e-9 1.8 1e-6\n");
    Results results;
    const auto failed = integrate_charges(temp.path, {rising_edge(0, "w.txt")}, 1.8, {"cell0"}, results);
    CHECK_THAT(failed.at(0), ContainsSubstring("cell0") && ContainsSubstring("not positive"));
}
