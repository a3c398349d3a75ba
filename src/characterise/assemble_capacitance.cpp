#include <cmath>

#include <fmt/format.h>

#include "characterise/assembly.hpp"
#include "characterise/pin_charge.hpp"
#include "deck/steps.hpp"
#include "error.hpp"
#include "spice/checks.hpp"

namespace uxtri {

namespace {

// input capacitance: the full swing at a slow ramp, the larger edge in the larger side state,
// and for timing each edge's charge to the far slew threshold in its larger side state
Pin input_pin(Assembly& assembly, const std::string& name, char which) {
    const SessionSetup& setup = assembly.setup;
    const auto& spec = setup.cells[assembly.c].spec;
    const double vdd = setup.corner.vdd;
    const Results& r = assembly.r;
    Pin pin;
    pin.name = name;
    pin.direction = "input";
    for (int s = 0; s < 2; ++s) {
        const std::string edge = fmt::format("{}{}", which, s);
        const double first = std::abs(r.at(assembly.key("cap", edge, "qfirst", 0, 0))) / vdd;
        const double second = std::abs(r.at(assembly.key("cap", edge, "qsecond", 0, 0))) / vdd;
        pin.capacitance = std::max({pin.capacitance, first, second});
    }
    pin.max_transition = spec.slews.back();
    if (!setup.pin_charge) return pin;

    const deck::Levels lv = deck::levels_of(setup.header, vdd);
    for (const bool rising : {true, false}) {
        const double far_swing = rising ? lv.high_rise : vdd - lv.low_fall;
        const double mid_swing = rising ? lv.in_rise : vdd - lv.in_fall;
        const auto value = [&](int state, const std::string& kind, int pass) {
            return r.at(charge_key(assembly.c, which, state, kind, rising, pass)) /
                   (kind == "far" ? far_swing : mid_swing);
        };
        const SideValue side = larger_side(value(0, "far", 0), value(1, "far", 0));
        (rising ? pin.rise_capacitance : pin.fall_capacitance) = side.value;
        assembly.out.pin_timing.push_back(
            {which, name, rising, side.state, side.value, value(side.state, "mid", 0), pin.capacitance});

        // beside it: the charge to the input threshold, ideal ramps at the buffer's slew and
        // at the grid's first and last slew
        const char* edge = rising ? "rise" : "fall";
        const std::string state = fmt::format("{}{}", which, side.state);
        const double buffer_slew =
            table_transition(setup.header, r.at(assembly.key("buf", state, fmt::format("slew{}", edge), 0, 0)));
        const auto report = [&](const std::string& what, double figure) {
            assembly.out.checks.push_back({spec.name, fmt::format("{} {}_capacitance, {}", name, edge, what),
                                           figure * 1e15, side.value * 1e15, "fF", true, false});
        };
        report(fmt::format("kit buffer at a slew of {:.1f} ps, side state {}, to the input threshold", buffer_slew * 1e12,
                           side.state),
               value(side.state, "mid", 0));
        report("ideal ramp at the buffer's slew", larger_side(value(0, "far", 3), value(1, "far", 3)).value);
        for (const int pass : {1, 2})
            report(fmt::format("ideal ramp at the {} grid slew of {:.4g} ns", pass == 1 ? "first" : "last",
                               (pass == 1 ? spec.slews.front() : spec.slews.back()) * 1e9),
                   larger_side(value(0, "far", pass), value(1, "far", pass)).value);
    }
    return pin;
}

}  // namespace

void assemble_capacitance(Assembly& assembly) {
    const SessionSetup& setup = assembly.setup;
    const auto& spec = setup.cells[assembly.c].spec;
    const auto& fam = setup.cells[assembly.c].family;
    const double vdd = setup.corner.vdd;
    const Results& r = assembly.r;
    CellOutcome& out = assembly.out;

    // Z capacitance, charge over swing
    double zmean[2];
    for (int s = 0; s < 2; ++s) {
        const std::string edge = fmt::format("a{}", s);
        const double rise = -r.at(assembly.key("zcap", edge, "qrise", 0, 0)) / vdd;
        const double fall = r.at(assembly.key("zcap", edge, "qfall", 0, 0)) / vdd;
        zmean[s] = 0.5 * (rise + fall);
        assembly.z_capacitance_states.push_back(zmean[s]);
    }
    const int zstate = zmean[1] > zmean[0] ? 1 : 0;
    const double zcap = r.at(assembly.key("zcap", "used", "cap", 0, 0));
    if (!within(zcap, zmean[zstate], 0.01, 1e-21))
        throw Error(fmt::format("{}: Z capacitance used in the session ({:.4f} fF) is not the larger "
                                "side state's ({:.4f} fF)", spec.name, zcap * 1e15, zmean[zstate] * 1e15));

    // Z capacitance, AC over the swing in the same side state
    double ac_sum = 0;
    for (int k = 0; k < setup.ac_points; ++k)
        ac_sum += r.at(assembly.key("zac", fmt::format("a{}", zstate), "cap", k, 0));
    const double ac_mean = ac_sum / setup.ac_points;
    out.checks.push_back({spec.name, "Z capacitance, AC mean against charge over swing", ac_mean * 1e15,
                          zcap * 1e15, "fF", within(ac_mean, zcap, zcap_check_pct, 0)});

    // loads must clear the Z capacitance
    for (double load : spec.loads) {
        try {
            external_load(load, zcap);
        } catch (const Error& e) {
            out.errors.push_back(fmt::format("{}: {}", spec.name, e.what()));
        }
    }

    assembly.z.capacitance = zcap;
    assembly.cell.pins.push_back(input_pin(assembly, fam.data_pin, 'a'));
    assembly.cell.pins.push_back(input_pin(assembly, fam.enable_pin, 'e'));
}

}  // namespace uxtri
