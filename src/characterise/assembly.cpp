#include "characterise/assembly.hpp"

#include <algorithm>
#include <cmath>

#include "spice/checks.hpp"

namespace uxtri {

Table empty_table(const CellSpec& spec) {
    Table t;
    t.index_1 = spec.slews;
    t.index_2 = spec.loads;
    t.values.assign(spec.slews.size(), std::vector<double>(spec.loads.size(), 0.0));
    return t;
}

// Hand calculation at the fastest slew: from the lightest to the heaviest load, the rising
// edge's energy less the falling edge's grows by the added net capacitance times VDD^2, because
// only the rising output draws the net's charge from the supply. Taking the difference between
// loads removes the inner stages' own energy, which does not depend on the load.
CheckFigure load_energy_check(const CellSpec& spec, const std::string& arc, const Table& rise, const Table& fall,
                              double vdd) {
    const std::size_t heavy = spec.loads.size() - 1;
    const double difference =
        (rise.values[0][heavy] - fall.values[0][heavy]) - (rise.values[0][0] - fall.values[0][0]);
    const double cv2 = (spec.loads[heavy] - spec.loads[0]) * vdd * vdd;
    return {spec.name,
            arc + " energy, rise less fall, heaviest less lightest load, against the index difference x VDD^2",
            difference * 1e15, cv2 * 1e15, "fJ", within(difference, cv2, energy_check_pct, 0)};
}

CheckFigure drive_check(const CellSpec& spec, const TimingArc& arc) {
    const std::size_t top = spec.loads.size() - 1;
    const double step = spec.loads[top] - spec.loads[top - 1];
    const auto slope = [&](const Table& delay) { return (delay.values[0][top] - delay.values[0][top - 1]) / step; };
    const double measured = std::max(slope(arc.cell_rise), slope(arc.cell_fall)) / std::log(2.0);
    const bool passed = std::abs(spec.drive_resistance - measured) <= drive_check_pct / 100 * measured;
    return {spec.name,
            "drive resistance, the slower data edge's delay against load at the first slew and the top loads over "
            "ln 2, against drive_kohm",
            measured * 1e-3, spec.drive_resistance * 1e-3, "kohm", passed};
}

}  // namespace uxtri
