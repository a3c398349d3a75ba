#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "characterise/assemble.hpp"
#include "deck/session.hpp"
#include "spice/results.hpp"

namespace uxtri {

// Name of an integrated pin charge in the results; kind is far, mid or full.
std::string charge_key(int cell, char pin, int state, const std::string& kind, bool rising, int pass);

// Integrates the session's pin charge waveforms into results (coulombs, positive). Returns the
// first error of each cell whose waveform is missing, garbled or never reaches its threshold.
std::map<int, std::string> integrate_charges(const std::filesystem::path& folder,
                                             const std::vector<ChargeEdge>& edges, double vdd,
                                             const std::vector<std::string>& names, Results& results);

// The side state whose value is the larger; state 0 on a tie.
struct SideValue {
    int state = 0;
    double value = 0;
};
SideValue larger_side(double state0, double state1);

// The kit buffer, from a ramp at the first grid slew, drives the real pin (other pin at its
// side level, Z driving the data pin of a second copy of the cell) and, beside it, linear
// capacitors. The written value's time from the buffer's input threshold to the far slew
// threshold must match the pin's within 5% or 2 ps; the other capacitors and the 50% delays are
// reported.
constexpr double pin_check_pct = 5;
constexpr double pin_check_s = 2e-12;

struct PinCheckLoad {
    std::string label;       // "rise_capacitance"
    double capacitance = 0;  // F
    bool gates = false;
};

struct PinCheckCase {
    int cell = 0;
    double fanout = 0;       // F on the second copy's Z
    char pin = 'a';
    bool rising = true;
    int state = 0;
    std::vector<PinCheckLoad> loads;
};

// One deck for the cases of every cell.
std::string pin_check_deck(const std::filesystem::path& root, const SessionSetup& setup,
                           const std::vector<PinCheckCase>& cases);

// Runs the check in folder and returns its figures, each capacitor against the pin, in the
// order of the cases.
std::vector<CheckFigure> run_pin_check(const std::filesystem::path& root, const std::filesystem::path& folder,
                                       const SessionSetup& setup, const std::vector<std::string>& spiceinit,
                                       const std::vector<PinCheckCase>& cases);

// The figures of a finished check from its results.
std::vector<CheckFigure> pin_check_figures(const SessionSetup& setup, const std::vector<PinCheckCase>& cases,
                                           const Results& results);

// The cases of one assembled cell: every input pin and edge in the side state of its written
// value, with the written value gating and the full-swing and input-threshold values reported.
// The second copy's Z carries the data pin's capacitance.
std::vector<PinCheckCase> pin_check_cases(int cell, const CellOutcome& outcome);

}  // namespace uxtri
