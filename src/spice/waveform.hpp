#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <string_view>
#include <vector>

namespace uxtri {

// Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name
// as ngspice writes it (lower case, "time" first).
struct Waveforms {
    std::string source;
    std::map<std::string, std::vector<double>> columns;

    const std::vector<double>& at(const std::string& name) const;   // throws Error naming the column
};

// A header line of names, then rows of as many numbers. Throws Error naming the source and
// line for a garbled row, and for a file with no rows or times that go back.
Waveforms parse_waveforms(std::string_view text, const std::string& source);
Waveforms read_waveforms(const std::filesystem::path& path);

// One input edge of a pin driven by an ideal source.
struct ChargeWindow {
    double from = 0, to = 0;     // s; the ramp starts at from, the next edge at to
    double start_level = 0;      // V, the rail the pin starts from
    double threshold = 0;        // V, where the charge ends
};

// Charge delivered by the source between from and the first crossing of threshold, trapezoidal
// over the samples and cut at the crossing by linear interpolation. current is the source's
// branch current as ngspice writes it (positive into its plus node), so a rising pin draws
// negative current and a falling one positive, and both give a positive charge. Throws Error
// with what in the message when the pin is not at start_level at from, never crosses the
// threshold before to, or the window lies outside the samples.
double charge_to_threshold(const std::vector<double>& time, const std::vector<double>& voltage,
                           const std::vector<double>& current, const ChargeWindow& window, double vdd,
                           const std::string& what);

// The source's branch current integrated from from to to, trapezoidal, as ngspice signs it.
double charge_over(const std::vector<double>& time, const std::vector<double>& current, double from, double to,
                   const std::string& what);

// The pin must start within this share of VDD of its rail.
constexpr double charge_start_pct = 1;

}  // namespace uxtri
