#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "kit/kit_config.hpp"
#include "kit/liberty_header.hpp"
#include "kit/netlist.hpp"
#include "kit/output_stack.hpp"
#include "liberty/driver_waveform.hpp"
#include "study/points.hpp"

namespace uxtri {

enum class ArcSet { all, data, enable, disable };

struct SessionCell {
    CellSpec spec;
    Family family;
    Subckt subckt;
    OutputStacks stacks;       // swept only when the session runs the study
};

// One input edge of the pin charge runs, integrated from the waveform file after the session.
// Its charges go into the results as c<cell>_tcap_<pin><state>_<kind><edge>_s<pass>_l0, kind far
// (to the far slew threshold), mid (to the input threshold) or full (the whole window).
struct ChargeEdge {
    int cell = 0;
    char pin = 'a';              // a (data) or e (enable)
    int state = 0;               // side state, as in the input capacitance steps
    int pass = 0;                // as charge_passes
    bool rising = true;
    std::string file;            // wrdata file in the run folder
    std::string voltage, current;    // its columns
    double from = 0, to = 0;     // s
    double start_level = 0, far = 0, mid = 0;    // V
};

// What one session measures, and the keys each cell's tables are read from.
struct SessionPlan {
    std::string deck;                                   // the whole session.sp
    std::vector<std::vector<std::string>> required;     // per cell
    std::map<std::string, std::string> files;           // more files for the run folder, by name
    std::vector<ChargeEdge> charges;
    int steps = 0;                                      // analyses, each echoing its step marker
    std::vector<double> weights;                        // per step, its cost against an ordinary one
};

// Everything a session needs to know about the corner.
struct SessionSetup {
    std::string kit;
    Corner corner;
    LibertyHeader header;
    std::vector<ModelLibrary> models;
    std::vector<std::filesystem::path> model_includes;
    std::filesystem::path netlist;
    PowerPins pins;
    TimingBuffer buffer;
    Subckt buffer_subckt;
    std::vector<SessionCell> cells;
    DriverWaveforms waveforms;    // the shape of every input edge, the kit buffer's
    ArcSet arcs = ArcSet::all;
    int ac_points = 11;
    // The cross-checks hold only on a cell's own grid (the energy one needs its heaviest
    // load), so a session on a few chosen points reports them without refusing the cell.
    bool gate_checks = true;
    // The pin charge runs of the input pins' rise and fall capacitance; sessions on chosen
    // points, which write no library, leave them out.
    bool pin_charge = true;
    // The study's points and the device sweeps of its closed form; none when empty.
    std::vector<StudyStep> study_steps;
};

// Points of the device sweeps, 0 to VDD in equal steps
constexpr int sweep_points = 41;

// Ramp of the first charge run; run k has ramps k + 1 times as long
constexpr double charge_ramp = 1e-9;
constexpr int charge_runs = 2;

// ngspice's default gmin of 1e-12 S carries most of a cell's leakage, so the leakage
// operating points run at this one, and again at a tenth of it as a check.
constexpr double leakage_gmin = 1e-16;

// Bias points of the AC cross-check of the Z capacitance.
std::vector<double> zcap_bias_points(double vdd, int count);

// Passes of the pin charge runs: the kit buffer's own waveform, ideal ramps at the first and
// the last grid slew, and an ideal ramp at the buffer's slew
constexpr int charge_passes = 4;

// Name of one measurement, c<cell>_<arc>_<edge>_<quantity>_s<slew>_l<load>
std::string table_key(int cell, const std::string& arc, const std::string& edge,
                      const std::string& quantity, int slew, int load);

// Renders decks/session.sp and decks/fixture.sp under root with the measurement steps.
SessionPlan build_session(const std::filesystem::path& root, const SessionSetup& setup);

// {name} placeholders; an unknown or unused name is an error.
std::string render_template(const std::string& text, const std::map<std::string, std::string>& values,
                            const std::string& source);

// Stop time and largest step of a transient that starts its edge at start.
struct Window {
    double stop = 0;
    double max_step = 0;
};

// The window lasts the edge's span and then settle; the step follows the straight ramp of the
// same slew, the edge's steep part.
Window edge_window(double span, double settle, double ramp);

}  // namespace uxtri
