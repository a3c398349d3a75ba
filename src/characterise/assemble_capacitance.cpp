#include <cmath>

#include <fmt/format.h>

#include "characterise/assembly.hpp"
#include "error.hpp"
#include "spice/checks.hpp"

namespace uxtri {

namespace {

// input capacitance, larger side state
Pin input_pin(const Assembly& assembly, const std::string& name, char which, bool pin_rises_first) {
    const auto& spec = assembly.setup.cells[assembly.c].spec;
    const double vdd = assembly.setup.corner.vdd;
    const Results& r = assembly.r;
    Pin pin;
    pin.name = name;
    pin.direction = "input";
    double best_mean = -1;
    for (int s = 0; s < 2; ++s) {
        const std::string edge = fmt::format("{}{}", which, s);
        const double first = std::abs(r.at(assembly.key("cap", edge, "qfirst", 0, 0))) / vdd;
        const double second = std::abs(r.at(assembly.key("cap", edge, "qsecond", 0, 0))) / vdd;
        // state 1 starts from the other level, so its first ramp is the other edge
        const bool rises_first = (s == 0) == pin_rises_first;
        const double rise = rises_first ? first : second;
        const double fall = rises_first ? second : first;
        if (0.5 * (rise + fall) > best_mean) {
            best_mean = 0.5 * (rise + fall);
            pin.rise_capacitance = rise;
            pin.fall_capacitance = fall;
        }
    }
    pin.capacitance = best_mean;
    pin.max_transition = spec.slews.back();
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
    assembly.cell.pins.push_back(input_pin(assembly, fam.data_pin, 'a', true));
    assembly.cell.pins.push_back(input_pin(assembly, fam.enable_pin, 'e', fam.enable_active_high));
}

}  // namespace uxtri
