#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "characterise/assembly.hpp"

namespace uxtri {

namespace {

Table slew_table(const CellSpec& spec) {
    Table t;
    t.index_1 = spec.slews;
    t.values.assign(1, std::vector<double>(spec.slews.size(), 0.0));
    return t;
}

EnergyArc pin_energy(Assembly& assembly, const std::string& arc, const std::string& again, const std::string& when,
                     const std::string& label) {
    const auto& spec = assembly.setup.cells[assembly.c].spec;
    const double vdd = assembly.setup.corner.vdd;
    const Results& r = assembly.r;
    CellOutcome& out = assembly.out;
    const std::size_t ns = spec.slews.size();

    EnergyArc energy;
    energy.when = when;
    energy.rise_power = energy.fall_power = slew_table(spec);
    for (std::size_t i = 0; i < ns; ++i) {
        const int si = static_cast<int>(i);
        energy.rise_power.values[0][i] = -vdd * r.at(assembly.key(arc, "rise", "qp", si, 0));
        energy.fall_power.values[0][i] = -vdd * r.at(assembly.key(arc, "fall", "qp", si, 0));
    }

    // Second simulation, the edges in the other order. Floating inner nodes keep some
    // memory of how the run started (ebufn_8's rising edge by about 6%), and one edge can
    // be a small difference of opposite charges, so the bound is a share of the whole
    // cycle. That still catches swapped edges and a factor of 2.
    double other[2], cycle = 0;
    for (int rise = 0; rise < 2; ++rise) {
        other[rise] = -vdd * r.at(assembly.key(again, rise ? "rise" : "fall", "qp", 0, 0));
        cycle += std::abs(other[rise]);
    }
    for (int rise = 0; rise < 2; ++rise) {
        const double written = (rise ? energy.rise_power : energy.fall_power).values[0][0];
        const double allowed = std::max(energy_check_pct / 100 * cycle, pin_energy_floor);
        out.checks.push_back({spec.name, fmt::format("{}, {} edge, against the edges in the other order", label,
                                                     rise ? "rising" : "falling"),
                              written * 1e15, other[rise] * 1e15, "fJ",
                              std::abs(written - other[rise]) <= allowed});
    }
    return energy;
}

}  // namespace

// input pins' own energy, from steps in which Z does not move
void assemble_energy(Assembly& assembly) {
    const SessionSetup& setup = assembly.setup;
    if (setup.arcs != ArcSet::all) return;
    const auto& fam = setup.cells[assembly.c].family;
    Cell& cell = assembly.cell;

    const std::string disabled = fam.enable_active_high ? "!" + fam.enable_pin : fam.enable_pin;
    cell.pins[0].internal_power.push_back(
        pin_energy(assembly, "pina", "pinb", disabled, "data pin energy, output disabled"));
    for (int a = 0; a < 2; ++a)
        cell.pins[1].internal_power.push_back(pin_energy(assembly, fmt::format("pine{}", a), fmt::format("pinf{}", a),
                                                         a ? fam.data_pin : "!" + fam.data_pin,
                                                         fmt::format("enable pin energy, data pin at {}", a)));
}

}  // namespace uxtri
