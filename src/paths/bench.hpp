#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <string_view>
#include <vector>

#include "kit/liberty_header.hpp"
#include "liberty/driver_waveform.hpp"
#include "paths/path_netlist.hpp"
#include "paths/sta.hpp"

namespace uxtri {

struct PathsConfig {
    std::filesystem::path netlist;
    std::string top;
    WireModel wires;
    std::vector<double> slews;       // s
};

// paths/KIT.toml. A missing or unknown key, a wire below zero or no slew throws InputError.
PathsConfig parse_paths_config(const std::string& text, const std::string& source);

// OpenSTA's figures of one path and edge
struct StaPath {
    std::vector<StaPoint> points;
    std::vector<double> arrivals;    // s, the input, then each stage's output
};

// OpenSTA's timing of every path and edge at each input slew, keyed p<path>_<edge>
struct StaTiming {
    std::vector<std::map<std::string, StaPath>> by_slew;
    double longest = 0;              // s, the longest path delay
};

// Writes the SPEF and the netlist into run, times every path in OpenSTA (sta/paths.tcl),
// checks each stage against its table's range, writes the SDF of each slew with the enable
// IOPATHs in six-value form, and reads it back in a second OpenSTA run (sta/sdf.tcl), whose
// path delays must equal the first run's within 0.1% or 0.1 ps. Any error or warning of
// OpenSTA throws Error.
StaTiming time_in_sta(const std::filesystem::path& root, const std::filesystem::path& run,
                      const std::filesystem::path& lib, const Library& library, const LibertyHeader& header,
                      const PathNetlist& netlist, const PathsConfig& config);

// One timed edge of one path at one input slew: OpenSTA's arrivals against ngspice's 50%
// crossings, from the input (index 0) to each stage's output.
struct EdgeTiming {
    int path = 0;
    std::string input_edge;
    double slew = 0;
    std::vector<double> sta;         // s, arrivals
    std::vector<double> spice;       // s, crossings less the input's
};

double path_error_pct(const EdgeTiming& timing);

struct StageError {
    int stage = -1;                  // into the path's stages
    double sta = 0, spice = 0;       // s, the stage's own delay
    double error() const { return sta - spice; }
};

// The stage whose delay misses by the most time
StageError worst_stage(const EdgeTiming& timing);

// The largest magnitude of the path errors; throws Error for none.
double worst_path_error_pct(const std::vector<EdgeTiming>& timings);

// The stage's input slew and load must lie inside its table, which OpenSTA would otherwise
// extrapolate. Throws Error naming the stage.
void check_stage_range(const Library& library, const Stage& stage, const std::string& out_edge,
                       const StaPoint& input_pin, const StaPoint& output_pin);

// The timing table of a stage's arc for its output edge
const Table& stage_table(const Library& library, const Stage& stage, const std::string& quantity,
                         const std::string& out_edge);

// The driver waveforms of the library under test, which every primary input takes. A library
// without them throws InputError naming the library and its file.
DriverWaveforms input_waveforms(const Library& library, const std::string& source);

// The longer of the rising and the falling input edge at a slew
double longest_edge(const DriverWaveforms& waveforms, const LibertyHeader& header, double slew);

// Time at which each of the deck's edges starts, and the end of the run
struct EdgeTimes {
    double release = 0;              // the enable paths' ties start to fade
    double first = 0, second = 0, stop = 0, step = 0;
};
EdgeTimes edge_times(double longest_arrival, double longest_edge);

// The deck of one input slew, from decks/paths.sp. Every input edge takes the shape of the
// library's driver waveform at that slew. Measurement p<path>_e<edge>_n<node> is the time of
// the node's 50% crossing after its edge starts, p<path>_hold the three-state net of an enable
// path at that start.
std::string paths_deck(const std::string& deck_template, const PathNetlist& netlist, const LibertyHeader& header,
                       const DriverWaveforms& waveforms, double vdd, double slew, const EdgeTimes& times,
                       const std::string& instances, const std::map<std::string, std::string>& labels);

std::string measure_name(int path, int edge, int node);

// OpenSTA writes a three-state cell's enable IOPATH with two values and, reading it back,
// annotates only the Z1 and Z0 entries of six, so the enable arcs would keep the library's
// delays without a warning. This writes each such IOPATH in the six-value form that the two
// values stand for (01 10 0Z Z1 1Z Z0 as rise fall rise rise fall fall). Throws Error when an
// enable IOPATH of the netlist is missing or holds neither one, two nor six values.
std::string expand_enable_iopaths(std::string_view sdf, const PathNetlist& netlist, const std::string& source);

// The report of one kit and corner, naming the corner's inputs digest on its second line as
// the study report does
std::string paths_report(const PathNetlist& netlist, const PathsConfig& config, const std::vector<EdgeTiming>& timings,
                         const std::string& command, const std::string& commit, const std::string& inputs_digest);

}  // namespace uxtri
