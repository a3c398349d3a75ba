#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include <map>

#include "deck/session.hpp"
#include "kit/kit_config.hpp"
#include "spice/progress.hpp"
#include "spice/results.hpp"

namespace uxtri {

struct CharacteriseOptions {
    std::filesystem::path root = ".";
    std::filesystem::path build = "build";
    std::string kit;
    std::vector<std::string> corners;    // empty: every corner of the kit
    std::vector<std::string> cells;      // empty: every cell of the kit
    ArcSet arcs = ArcSet::all;
    int jobs = 1;
    ProgressMode progress = ProgressMode::none;
};

// One ngspice session and what it measured.
struct SessionRun {
    SessionSetup setup;
    Results results;
    std::map<int, std::string> failed;     // cells whose measurements are incomplete
    std::vector<double> areas;
};

// The session of the cells (with the grids given) at one corner, set up but not run: the
// corner's models, voltage, temperature and Liberty header, the subcircuits and the areas.
SessionRun prepare_session(const KitConfig& config, const std::string& corner, const std::vector<CellSpec>& cells,
                           ArcSet arcs, bool gate_checks = true, bool study = false);

// Runs the cells (with the grids given) at one corner in folder, every input edge in the shape of
// waveforms, with the study's points and device sweeps when study is set. Throws Error when the
// session itself fails. Its messages and progress are named by label, "KIT CORNER" when empty.
SessionRun run_session(const std::filesystem::path& root, const std::filesystem::path& folder,
                       const KitConfig& config, const std::string& corner, const std::vector<CellSpec>& cells,
                       const DriverWaveforms& waveforms, ArcSet arcs, bool gate_checks = true, bool study = false,
                       const std::string& label = "");

// Messages and session progress of characterise and between, on standard output. It prints no
// progress until its mode is set.
ProgressBoard& console();

// Reads the run folder of a finished session of run.setup: its results, the cells whose
// measurements are missing or failed in the log, and the pin charges. A results line that does
// not parse throws Error naming the file and line.
void read_session(const std::filesystem::path& folder, const SessionPlan& plan, const LogReport& log,
                  SessionRun& run);

// Runs one ngspice session per corner and writes build/liberty/KIT/KIT__CORNER.lib for each
// corner when every arc was asked for. Returns 0 when every cell of every corner passed.
int characterise(const CharacteriseOptions& options);

ArcSet parse_arc_set(const std::string& name);

}  // namespace uxtri
