#pragma once

#include <string>
#include <vector>

#include "characterise/assemble.hpp"

namespace uxtri {

constexpr double disable_check_pct = 5;
constexpr double disable_check_s = 2e-12;
constexpr double zcap_check_pct = 5;
constexpr double energy_check_pct = 5;
constexpr double leakage_check_pct = 5;
constexpr double settled_pct = 2;
constexpr double pin_energy_floor = 0.2e-15;
constexpr double stack_current_check_pct = 1;
// drive_kohm of the cells file against the session's own figure; it sizes every window
constexpr double drive_check_pct = 10;

// One cell on its way from the session's results to its Liberty cell
struct Assembly {
    const SessionSetup& setup;
    const int c;
    const Results& r;
    CellOutcome out;
    Cell cell;
    Pin z;
    std::vector<double> z_capacitance_states;    // F, driver off, A low and A high

    std::string key(const std::string& arc, const std::string& edge, const std::string& q, int s, int l) const {
        return table_key(c, arc, edge, q, s, l);
    }
};

Table empty_table(const CellSpec& spec);

CheckFigure load_energy_check(const CellSpec& spec, const std::string& arc, const Table& rise, const Table& fall,
                              double vdd);

// The slower data edge's delay slope over ln 2, at the first slew and the top two loads
CheckFigure drive_check(const CellSpec& spec, const TimingArc& arc);

// result kinds, in the order they are assembled
void assemble_capacitance(Assembly& assembly);
void assemble_data_arc(Assembly& assembly);
void assemble_enable_arc(Assembly& assembly);
void assemble_disable_arc(Assembly& assembly);
void assemble_energy(Assembly& assembly);
void assemble_leakage(Assembly& assembly);
void assemble_study_point(Assembly& assembly);
void assemble_device_sweep(Assembly& assembly);

}  // namespace uxtri
