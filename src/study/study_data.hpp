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

// One output stack of a cell and its two sweeps
struct StackSweeps {
    std::string side;               // pull_down, pull_up
    std::string rail;
    std::string data_gate, enable_gate;
    std::string data_devices, enable_devices;   // "2 x sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    SweepCurve data, enable;        // data gate swept, enable gate swept
};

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
    std::vector<StackSweeps> stacks;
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
};

std::string study_data_json(const StudyData& data);
void write_study_data(const std::filesystem::path& path, const StudyData& data);

// Throws Error naming the source for a missing file, bad JSON, a missing field or a field of the
// wrong kind.
StudyData parse_study_data(const std::string& text, const std::string& source);
StudyData read_study_data(const std::filesystem::path& path);

}  // namespace uxtri
