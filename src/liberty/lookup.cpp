#include "liberty/lookup.hpp"

#include <cmath>
#include <vector>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

namespace {

// Limits written as decimals land a few ulps either side of the SI indexes.
constexpr double relative_slack = 1e-9;

void check_axis(const std::vector<double>& axis, const char* name) {
    if (axis.empty()) throw Error(fmt::format("table lookup: {} is empty", name));
    for (std::size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i])) throw Error(fmt::format("table lookup: {} holds {}", name, axis[i]));
        if (i > 0 && !(axis[i] > axis[i - 1]))
            throw Error(fmt::format("table lookup: {} is not strictly increasing at entry {}", name, i));
    }
}

// Lower end of the interval a value falls in, the first or last one when it lies outside.
std::size_t interval(const std::vector<double>& axis, double value) {
    std::size_t i = 0;
    while (i + 2 < axis.size() && value >= axis[i + 1]) ++i;
    return i;
}

// Where value lies in the interval from lower, 0 at its start and 1 at its end.
double fraction(const std::vector<double>& axis, std::size_t lower, double value) {
    if (axis.size() < 2) return 0;
    return (value - axis[lower]) / (axis[lower + 1] - axis[lower]);
}

}  // namespace

double lookup(const Table& table, double slew, double load, double load_allowance) {
    if (table.values.empty()) throw Error("table lookup: the table is empty");
    if (table.scalar) {
        if (table.values.size() != 1 || table.values[0].size() != 1)
            throw Error("table lookup: a scalar table must hold exactly one value");
        return table.values[0][0];
    }

    // shape
    const bool one_axis = table.index_2.empty();
    check_axis(table.index_1, "index_1");
    if (!one_axis) check_axis(table.index_2, "index_2");
    const std::size_t rows = one_axis ? 1 : table.index_1.size();
    const std::size_t columns = one_axis ? table.index_1.size() : table.index_2.size();
    if (table.values.size() != rows)
        throw Error(fmt::format("table lookup: {} rows for {} expected", table.values.size(), rows));
    for (const auto& row : table.values) {
        if (row.size() != columns)
            throw Error(fmt::format("table lookup: a row of {} values for {} columns", row.size(), columns));
        for (double value : row)
            if (!std::isfinite(value)) throw Error(fmt::format("table lookup: the table holds {}", value));
    }
    if (!std::isfinite(slew) || !std::isfinite(load) || !std::isfinite(load_allowance) || load_allowance < 0)
        throw Error(fmt::format("table lookup: slew {} s, load {} F, allowance {} F is not a point", slew, load,
                                load_allowance));

    // limits
    const double first_slew = table.index_1.front(), last_slew = table.index_1.back();
    if (slew < first_slew - relative_slack * std::abs(first_slew) ||
        slew > last_slew + relative_slack * std::abs(last_slew))
        throw Error(fmt::format("table lookup: slew {:.4g} ps lies outside the index of {:.4g} to {:.4g} ps",
                                slew * 1e12, first_slew * 1e12, last_slew * 1e12));
    if (!one_axis) {
        const double first_load = table.index_2.front();
        const double limit = table.index_2.back() + load_allowance;
        if (load < first_load - relative_slack * std::abs(first_load))
            throw Error(fmt::format("table lookup: load {:.4g} fF lies below the first index of {:.4g} fF",
                                    load * 1e15, first_load * 1e15));
        if (load > limit + relative_slack * std::abs(limit))
            throw Error(fmt::format("table lookup: load {:.4g} fF lies past {:.4g} fF, the last index of {:.4g} fF "
                                    "plus {:.4g} fF",
                                    load * 1e15, limit * 1e15, table.index_2.back() * 1e15, load_allowance * 1e15));
    }

    // interpolation
    const std::size_t i = interval(table.index_1, slew);
    const std::size_t i_up = table.index_1.size() < 2 ? i : i + 1;
    const double dx = fraction(table.index_1, i, slew);
    if (one_axis) return (1 - dx) * table.values[0][i] + dx * table.values[0][i_up];

    const std::size_t j = interval(table.index_2, load);
    const std::size_t j_up = table.index_2.size() < 2 ? j : j + 1;
    const double dy = fraction(table.index_2, j, load);
    const auto& v = table.values;
    return (1 - dx) * (1 - dy) * v[i][j] + dx * (1 - dy) * v[i_up][j] + dx * dy * v[i_up][j_up] +
           (1 - dx) * dy * v[i][j_up];
}

const Pin& output_pin(const Cell& cell) {
    const Pin* found = nullptr;
    for (const auto& pin : cell.pins)
        if (pin.direction == "output") {
            if (found) throw Error(fmt::format("{} has more than one output pin", cell.name));
            found = &pin;
        }
    if (!found) throw Error(fmt::format("{} has no output pin", cell.name));
    return *found;
}

const TimingArc& arc_of_type(const Pin& pin, const std::string& type, const std::string& cell) {
    for (const auto& arc : pin.timing)
        if (arc.timing_type == type) return arc;
    throw Error(fmt::format("{}: no {} arc to {}", cell, type, pin.name));
}

const Table& timing_table(const TimingArc& arc, const std::string& quantity, const std::string& edge) {
    if (quantity == "delay") return edge == "rise" ? arc.cell_rise : arc.cell_fall;
    return edge == "rise" ? arc.rise_transition : arc.fall_transition;
}

}  // namespace uxtri
