#pragma once

#include <cstdint>
#include <filesystem>
#include <string>
#include <vector>

namespace uxtri {

// Drain current against |Vgs| of one stack with one of its gates swept
struct SweepCurve {
    std::vector<double> gate;       // V, magnitude
    std::vector<double> current;    // A, magnitude
};

// Charges into a stack copy's terminals from the charge runs, C, as simulated (a p stack's are
// negative): the switching gate turned on with Z at the stack's own rail (run 3a of Table I), Z
// moved to the far rail with that gate off (run 3b), and Z moved with both gates off.
struct StackCharges {
    double ramp = 0;                // s
    double gate_on = 0, drain_on = 0;
    double gate_off = 0, drain_off = 0;
    double drain_both_off = 0;
};

// One output stack of a cell, its two sweeps and its charge runs
struct StackSweeps {
    std::string side;               // pull_down, pull_up
    std::string rail;
    std::string data_gate, enable_gate;
    std::string data_devices, enable_devices;   // "2 x sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    SweepCurve data, enable;        // data gate swept, enable gate swept
    std::vector<StackCharges> data_charges, enable_charges;    // data or enable gate switching, one per ramp
};

// A grid point of the session that the methods are fitted on
struct GridMeasure {
    std::string arc;                // data, enable
    bool rise = false;              // output edge
    int slew_index = 0, load_index = 0;
    double slew = 0;                // s
    double load = 0;                // F, total_output_net_capacitance
    double delay = 0;               // s, 50% to 50%
    double transition = 0;          // s, 10% to 90% of VDD
};

inline std::string edge_name(bool rise) { return rise ? "rise" : "fall"; }

// The direct run of one study point
struct StudyMeasure {
    std::string arc;                // data, enable
    bool rise = false;              // output edge
    int index = 0;
    double slew = 0;                // s, input, as the table's index_1
    double load = 0;                // F, total_output_net_capacitance
    double delay = 0;               // s, 50% to 50%
    double table_slew = 0;          // s, as the table's rise_transition and fall_transition
    double transition = 0;          // s, 10% to 90% of VDD
};

struct CellStudy {
    std::string name;
    std::string family;
    double z_capacitance = 0;       // F, as written
    std::vector<double> z_capacitance_states;   // F, charge over swing with the driver off, A low and A high
    std::vector<StackSweeps> stacks;
    std::vector<GridMeasure> grid;
    std::vector<StudyMeasure> points;
};

// What a characterise session leaves for uxtri study, in the run folder as study.json
struct StudyData {
    std::string kit, corner;
    std::string session;            // the command that ran the session
    double vdd = 0;
    std::uint64_t seed = 0;
    int study_transients = 0;
    std::vector<CellStudy> cells;
    std::vector<std::string> refused;   // cells left out, with the reason
    std::string driver_waveform;        // the waveform run's rows as a Markdown table
};

std::string study_data_json(const StudyData& data);
void write_study_data(const std::filesystem::path& path, const StudyData& data);

// Throws Error naming the source for a missing file, bad JSON, a missing field or a field of the
// wrong kind.
StudyData parse_study_data(const std::string& text, const std::string& source);
StudyData read_study_data(const std::filesystem::path& path);

}  // namespace uxtri
