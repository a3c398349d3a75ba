#include "characterise/assemble.hpp"

#include <fmt/format.h>

#include "characterise/assembly.hpp"

namespace uxtri {

CellOutcome assemble_cell(const SessionSetup& setup, int c, const Results& r, double area) {
    Assembly assembly{setup, c, r, {}, {}, {}, {}};
    const auto& spec = setup.cells[c].spec;
    const auto& fam = setup.cells[c].family;

    Cell& cell = assembly.cell;
    cell.name = spec.name;
    cell.area = area;
    const PowerPins& pg = setup.pins;
    cell.pg_pins = {{pg.ground, "primary_ground", pg.ground}};
    if (!pg.nwell.empty()) {
        cell.pg_pins.push_back({pg.pwell, "pwell", pg.pwell});
        cell.pg_pins.push_back({pg.nwell, "nwell", pg.nwell});
    }
    cell.pg_pins.push_back({pg.supply, "primary_power", pg.supply});

    Pin& z = assembly.z;
    z.name = fam.output_pin;
    z.direction = "output";
    // the tables end here, so OpenSTA flags a larger net instead of extrapolating
    z.max_capacitance = spec.loads.back();
    z.function = fam.function;
    z.three_state = fam.three_state;

    assemble_capacitance(assembly);
    assemble_data_arc(assembly);
    assemble_enable_arc(assembly);
    assemble_disable_arc(assembly);
    assemble_energy(assembly);
    // Z goes into the cell as a copy, so every kind that adds to it must come before this line.
    cell.pins.push_back(z);
    assemble_leakage(assembly);
    assemble_study_point(assembly);
    assemble_device_sweep(assembly);

    CellOutcome& out = assembly.out;
    for (const auto& check : out.checks)
        if (setup.gate_checks && check.gates && !check.passed)
            out.errors.push_back(fmt::format("{}: {} is {:.3f} {}, against {:.3f} {}",
                                             check.cell, check.what, check.value, check.unit,
                                             check.reference, check.unit));
    if (out.errors.empty()) out.cell = cell;
    return out;
}

}  // namespace uxtri
