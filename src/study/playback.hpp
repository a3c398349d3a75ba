#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "study/method_fits.hpp"

namespace uxtri {

// The playback must equal the formula within this, and the level-1 device's current at
// |Vgs| = |Vds| = VDD must lie this close to the swept stack's own.
constexpr double playback_bound_pct = 1;
constexpr double playback_current_bound_pct = 20;

// One method at one study point, as a circuit
struct PlaybackItem {
    std::string cell, arc;
    bool rise = false;
    int index = 0;                   // study point
    Method method = Method::closed_form;
    double slew = 0, load = 0;       // s, F (index)
    double direct = 0;               // s, the transistor run's figure the method predicts
    double formula = 0;              // s

    // circuit values: level-1 device and capacitor, or R / ln 2 and capacitor, or current and capacitor
    double vt0 = 0, beta = 0;        // V (magnitude), A/V^2
    double stack_current = 0;        // A, the swept stack's own at |Vgs| = |Vds| = VDD
    double resistance = 0;           // ohm, R of the line
    double capacitance = 0;          // F
    double current = 0;              // A
    double step_delay = 0;           // s, R C_int + s S_in of the line with a slew term

    std::optional<double> played;            // s
    std::optional<double> device_current;    // A, closed form only
    std::string problem;                     // why it could not be played back
};

// The items of every method at every study point that has a prediction.
std::vector<PlaybackItem> playback_items(const std::vector<EdgeFits>& edges, const std::vector<CellStudy>& cells,
                                         double vdd);

// decks/playback.sp under root with one transient per study point and cell. keys[i] names the
// measurement of items[i] (and "<key>_i" its device current).
struct PlaybackDeck {
    std::string deck;
    std::vector<std::string> keys;
};
PlaybackDeck playback_deck(const std::filesystem::path& root, const std::vector<PlaybackItem>& items,
                           const std::string& kit, const std::string& corner, double vdd, double temperature);

// Runs the deck in folder and fills played and device_current, or problem. Throws Error when
// ngspice fails as a whole.
void run_playback(const std::filesystem::path& root, const std::filesystem::path& folder,
                  std::vector<PlaybackItem>& items, const std::string& kit, const std::string& corner, double vdd,
                  double temperature);

// Why an item misses its bounds, or nothing when it holds them.
std::optional<std::string> playback_miss(const PlaybackItem& item);

}  // namespace uxtri
