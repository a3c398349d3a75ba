#include "study/baseline.hpp"

#include <cmath>
#include <limits>

#include <fmt/format.h>

#include "error.hpp"
#include "liberty/lookup.hpp"
#include "spice/checks.hpp"

namespace uxtri {

std::vector<BaselineRow> baseline_rows(const Cell& written, const std::vector<StudyMeasure>& points) {
    std::vector<BaselineRow> rows;
    for (const auto& point : points)
        for (const std::string quantity : {"delay", "slew"}) {
            BaselineRow row;
            row.cell = written.name;
            row.point = point;
            row.quantity = quantity;
            row.direct = quantity == "delay" ? point.delay : point.table_slew;
            try {
                const std::string type = point.arc == "data" ? "combinational" : "three_state_enable";
                const TimingArc& arc = arc_of_type(output_pin(written), type, written.name);
                row.table = lookup(timing_table(arc, quantity, point.rise ? "rise" : "fall"), point.slew, point.load);
                row.pass = within(row.table, row.direct, baseline_bound_pct, baseline_bound_s);
            } catch (const std::exception& e) {
                row.problem = e.what();
            }
            rows.push_back(row);
        }
    return rows;
}

std::string describe_row(const BaselineRow& row) {
    if (!row.problem.empty()) return fmt::format("{}: {}", row.cell, row.problem);
    const double error = row.table - row.direct;
    return fmt::format("{}: {} arc, {} {} at {:.1f} ps and {:.3f} fF: {:.2f} ps in the table against {:.2f} ps direct "
                       "({:+.2f} ps, {:+.2f}%)",
                       row.cell, row.point.arc, row.point.rise ? "rise" : "fall", row.quantity, row.point.slew * 1e12,
                       row.point.load * 1e15, row.table * 1e12, row.direct * 1e12, error * 1e12,
                       100 * error / std::abs(row.direct));
}

double baseline_excess(const BaselineRow& row) {
    if (!row.problem.empty()) return std::numeric_limits<double>::infinity();
    const double allowed = std::max(baseline_bound_pct / 100 * std::abs(row.direct), baseline_bound_s);
    return std::abs(row.table - row.direct) / allowed;
}

const BaselineRow& worst_baseline_row(const std::vector<BaselineRow>& rows) {
    if (rows.empty()) throw Error("no baseline rows to pick the worst of");
    const BaselineRow* worst = &rows.front();
    for (const auto& row : rows)
        if (baseline_excess(row) > baseline_excess(*worst)) worst = &row;
    return *worst;
}

}  // namespace uxtri
