#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "deck/session.hpp"
#include "liberty/driver_waveform.hpp"
#include "spice/results.hpp"
#include "spice/run.hpp"

namespace uxtri {

// Share 0 and share 1 lie where the edge leaves and enters a band of this share of the swing
// around its rails.
constexpr double waveform_band = 0.001;

// A buffer edge is taken at the row's slew once its time between the slew thresholds lies this
// close, and each pass moves the capacitor by the secant of the last two.
constexpr double waveform_slew_tolerance = 0.002;
constexpr int waveform_passes = 3;

// The replay of every written row must cross each stored share within this share of the
// buffer's own slew.
constexpr double waveform_replay_share = 0.01;

// Capacitors of the first pass: none, then from 0.5 fF up by a ratio of 1.4 to past 4 pF
std::vector<double> waveform_sweep();

// Absolute times at which a sampled edge makes each share of its swing, from its start rail
// (0 rising, vdd falling): share 0 is the last exit from the band around the start rail before
// the edge's 50% point, share 1 the first entry into the band around the end rail after it,
// and every other share its first crossing after share 0. A replayed row, whose corners lie on
// the rails, takes a band of 0. Throws Error naming what for an edge that does not make its
// whole swing between from and to, or that turns back by more than waveform_band on its way.
std::vector<double> edge_crossings(const std::vector<double>& time, const std::vector<double>& volts, double vdd,
                                   bool rising, double from, double to, const std::vector<double>& shares,
                                   const std::string& what, double band = waveform_band);

// The capacitor at which a sweep's times between the slew thresholds reach target, linear
// between the two capacitors around it; none when the lightest load is already slower. The
// capacitors must rise and the times with them. Throws Error when target lies past the last.
std::optional<double> capacitor_for(const std::vector<double>& capacitors, const std::vector<double>& times,
                                    double target, const std::string& what);

// The next capacitor of a row from its last two (capacitor, time) pairs, by their secant, or
// from one pair and the sweep's local slope
double next_capacitor(double capacitor, double time, double earlier_capacitor, double earlier_time, double target);

// The row written for an edge: crossings from share 0, scaled so that its time between the
// slew thresholds is target
std::vector<double> scaled_row(const std::vector<double>& crossings, const std::vector<double>& shares,
                               const LibertyHeader& header, bool rising, double target);

// Largest distance between the crossings of a buffer and of its replay, as a share of slew.
// Throws Error naming what and the share when it lies past waveform_replay_share.
double replay_miss(const std::vector<double>& buffer, const std::vector<double>& replay, double slew,
                   const std::string& what);

// The results of one waveform run. Throws Error naming what, the run folder and the
// measurement for a run that failed, a measurement that failed or any other error ngspice gave.
Results pass_results(const RunOutcome& outcome, const std::filesystem::path& folder, const std::string& what);

// edge_crossings of one column of a wrdata file, at the stored shares. A missing or garbled file
// throws Error naming it.
std::vector<double> file_crossings(const std::filesystem::path& file, const std::string& column, double vdd,
                                   bool rising, double from, double to, const std::string& what,
                                   double band = waveform_band);

// One row and edge of the measured waveform, for the run's report
struct WaveformRow {
    double slew = 0;             // index, s
    bool rising = true;
    double capacitor = 0;        // F, 0 where the lightest load stood in
    double buffer_slew = 0;      // s, the buffer's own time between the slew thresholds
    double span = 0;             // s, share 0 to share 1 at the index slew
    double replay = 0;           // replay_miss
    int passes = 0;
};

struct MeasuredWaveforms {
    DriverWaveforms waveforms;
    std::vector<WaveformRow> rows;
};

// Transients of the runs when the rows take one pass, for the progress line
inline int waveform_transients(std::size_t slews) { return static_cast<int>(waveform_sweep().size() + 2 * slews); }

// The kit buffer's edges at every slew of slews, in three ngspice runs under folder: the
// capacitor sweep, the rows (up to waveform_passes) and the replay. on_step is called with the
// ordinal of each transient as it starts, counted over every run. Throws Error naming the
// corner, row and edge for a failed run or measurement, a row that does not settle at its slew,
// an edge that is not monotonic or a replay that misses.
MeasuredWaveforms measure_driver_waveforms(const std::filesystem::path& root, const std::filesystem::path& folder,
                                           const SessionSetup& setup, const std::vector<std::string>& spiceinit,
                                           const std::vector<double>& slews, const StepCallback& on_step = {});

// The rows as lines of text, for checks.txt, and as a Markdown table, for the study report
std::string describe_waveform_rows(const std::vector<WaveformRow>& rows);
std::string waveform_table(const std::vector<WaveformRow>& rows);

// Union of the grid slews of the session's cells, rising
std::vector<double> waveform_slews(const std::vector<SessionCell>& cells);

}  // namespace uxtri
