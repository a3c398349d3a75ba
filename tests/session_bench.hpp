#pragma once

#include <cmath>
#include <string>

#include <catch2/catch_test_macros.hpp>

#include "characterise/assemble.hpp"
#include "characterise/pin_charge.hpp"
#include "deck/session.hpp"
#include "spice/results.hpp"
#include "support.hpp"

// A session of one sky130 buffer on a 2 x 2 grid whose every measurement has a believable figure,
// for tests of what is built from a session's results.
namespace uxtri::testing::session_bench {

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;
constexpr double fF = 1e-15;
constexpr double uA = 1e-6;
constexpr double vdd = 1.8;
constexpr double drive = 20e3;
constexpr double loads[3] = {10 * fF, 20 * fF, 40 * fF};

inline SessionSetup ebufn_setup() {
    SessionSetup setup;
    setup.kit = "sky130hd";
    setup.corner = {"tt_025C_1v80", "tt", vdd, 25};
    auto& h = setup.header;
    h.input_threshold_pct_rise = h.input_threshold_pct_fall = 50;
    h.output_threshold_pct_rise = h.output_threshold_pct_fall = 50;
    h.slew_lower_threshold_pct_rise = h.slew_lower_threshold_pct_fall = 20;
    h.slew_upper_threshold_pct_rise = h.slew_upper_threshold_pct_fall = 80;
    h.slew_derate_from_library = 1;
    setup.models = {{"/pdk/sky130.lib.spice", "{process}"}};
    setup.pins = {"VPWR", "VGND", "VPB", "VNB"};
    setup.buffer = {"sky130_fd_sc_hd__buf_1", "A", "X"};
    setup.waveforms = testing::straight_waveforms();
    setup.buffer_subckt.name = setup.buffer.cell;
    setup.buffer_subckt.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "X"};
    setup.netlist = "/pdk/sky130_fd_sc_hd.spice";

    SessionCell cell;
    cell.spec = {"sky130_fd_sc_hd__ebufn_1", "ebufn", {0.08 * ns, 0.3 * ns}, {loads[0], loads[1]}, drive};
    cell.family = family_named("ebufn");
    cell.subckt.name = cell.spec.name;
    cell.subckt.ports = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"};
    setup.cells = {cell};
    return setup;
}

// A believable figure for one measurement, by its arc and quantity.
inline double plausible(const MeasureKey& k) {
    const bool rise = k.edge == "rise";
    if (k.arc == "zcap") {
        const double cap = k.edge == "a1" ? 1.6 * fF : 1.5 * fF;
        if (k.quantity == "qrise") return -cap * vdd;
        if (k.quantity == "qfall") return cap * vdd;
        return 1.6 * fF;
    }
    if (k.arc == "zac") return 1.6 * fF;
    if (k.arc == "cap") return (k.quantity == "qfirst" ? 1.7 : 1.8) * fF * vdd;
    if (k.arc == "data" || k.arc == "enable") {
        // the delay grows with the load as drive x ln 2, so the drive check holds
        if (k.quantity == "delay") return (100 + 10 * k.slew) * ps + std::log(2.0) * drive * loads[k.load];
        if (k.quantity == "slew") return (60 + 30 * k.load) * ps;
        if (k.quantity == "trans") return (90 + 45 * k.load) * ps;
        // the rising edge also draws the load's charge from VPWR
        if (k.quantity == "energy") return -20 * fF - (rise ? loads[k.load] * vdd : 0.0);
        if (k.quantity == "zstart") return rise ? 0.0 : vdd;
        if (k.quantity == "zend") return rise ? vdd : 0.0;
    }
    if (k.arc == "sdata" || k.arc == "senable") {
        if (k.quantity == "delay") return 90 * ps;
        if (k.quantity == "slew") return 50 * ps;
        if (k.quantity == "trans") return 80 * ps;
        if (k.quantity == "zstart") return rise ? 0.0 : vdd;
        if (k.quantity == "zend") return rise ? vdd : 0.0;
    }
    if (k.arc == "sweep") {
        // the square law from Vt0 = 0.5 V, beta = 1 mA/V^2
        const double gate = vdd * k.slew / (sweep_points - 1);
        if (k.edge == "gate") return gate;
        if (k.edge.starts_with("cell")) return 0.5e-3 * 1.3 * 1.3;
        return gate > 0.5 ? 0.5e-3 * (gate - 0.5) * (gate - 0.5) : 0.0;
    }
    if (k.arc == "charge") {
        // integrals of the holding sources' currents, which are the charges into the copy negated;
        // a p stack's mirror an n stack's
        const double sign = k.edge.starts_with("pu") ? -1 : 1;
        if (k.quantity == "qgon") return -sign * 2.0 * fF * vdd;
        if (k.quantity == "qdon") return sign * 0.3 * fF * vdd;
        if (k.quantity == "qgoff") return sign * 0.2 * fF * vdd;
        if (k.quantity == "qdoff") return -sign * 1.0 * fF * vdd;
        if (k.quantity == "qdboth") return -sign * 0.6 * fF * vdd;
    }
    if (k.arc == "dsheet") return 45 * ps;
    if (k.arc == "disable") return k.quantity == "delay" ? (30 + 10 * k.slew) * ps : 100 * uA;
    if (k.arc == "dcheck") {
        // Z held at 0.9 V through 600 ohm draws 100 uA from the rail that drove it
        if (k.quantity == "vrdelay" || k.quantity == "raildelay") return 30 * ps;
        if (k.quantity == "vrstart") return rise ? -0.06 : 0.06;
        if (k.quantity == "rhold") return 600;
        if (k.quantity == "ig") return rise ? 100 * uA : 1e-9;
        if (k.quantity == "ip") return rise ? 1e-9 : 100 * uA;
        return 100 * uA;
    }
    if (k.arc == "leak") return 1e-12;
    if (k.arc == "buf") return 50 * ps;
    // a charge of 1.5 fF a volt, more in side state 1
    if (k.arc == "tcap") return (k.edge.back() == '1' ? 1.6 : 1.5) * fF * vdd;
    // the input pins' own energy: the falling edge charges an inner node from VPWR
    if (k.arc.starts_with("pin")) {
        if (k.quantity == "qp") return rise ? -0.5 * fF : -3 * fF;
        if (k.quantity == "qg") return rise ? 3 * fF : 0.5 * fF;
    }
    FAIL("no plausible figure for " << k.str());
    return 0;
}

struct Bench {
    SessionSetup setup;
    Results results;

    explicit Bench(SessionSetup chosen = ebufn_setup()) : setup(std::move(chosen)) {
        const SessionPlan plan = build_session(UXTRI_ROOT, setup);
        for (const auto& key : plan.required[0]) {
            const auto parsed = parse_measure_key(key);
            REQUIRE(parsed);
            results.values[key] = plausible(*parsed);
        }
        // the pin charges come from the waveforms, not the measurements
        for (const auto& edge : plan.charges)
            for (const char* kind : {"far", "mid", "full"}) {
                const std::string key = charge_key(edge.cell, edge.pin, edge.state, kind, edge.rising, edge.pass);
                const auto parsed = parse_measure_key(key);
                REQUIRE(parsed);
                results.values[key] = plausible(*parsed);
            }
    }

    void set(const std::string& arc, const std::string& edge, const std::string& quantity, int slew, int load,
             double value) {
        const std::string key = table_key(0, arc, edge, quantity, slew, load);
        REQUIRE(results.has(key));
        results.values[key] = value;
    }

    CellOutcome run() const { return assemble_cell(setup, 0, results, 11.26); }
};


}  // namespace uxtri::testing::session_bench
