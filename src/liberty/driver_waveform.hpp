#pragma once

#include <string>
#include <vector>

#include "kit/liberty_header.hpp"
#include "liberty/model.hpp"

namespace uxtri {

// Shares of the swing that a stored edge keeps: 0, 1%, 5%, every 10% from 10% to 90%, 95%,
// 99% and 1
const std::vector<double>& stored_shares();

// One input edge: the times from share 0 at which it has made each share of its swing
struct EdgeShape {
    std::vector<double> times;     // s, from 0, rising
    std::vector<double> shares;    // 0 to 1, rising

    double span() const { return times.back(); }
};

// The rise and fall groups that every input pin of a library names
struct DriverWaveforms {
    DriverWaveform rise, fall;

    const DriverWaveform& of(bool rising) const { return rising ? rise : fall; }
};

// The row whose slew lies nearest, the lower of two equally near, as signoff picks it
std::size_t nearest_row(const std::vector<double>& slews, double slew);

// The row nearest slew, its times scaled so that the edge takes slew times
// slew_derate_from_library between the header's lower and upper slew thresholds of that edge.
// Throws Error for a group with no rows, rows of another length than the shares, shares that
// do not run from 0 to 1, or times that do not rise.
EdgeShape shaped_edge(const DriverWaveform& waveform, const LibertyHeader& header, double slew, bool rising);

// Time from share 0 to the input threshold of that edge
double threshold_time(const EdgeShape& edge, const LibertyHeader& header, bool rising);

// A straight ramp as a group of one row, shares 0 and 1, which shaped_edge scales to today's ramp
DriverWaveform straight_ramp(const std::string& name);

// The groups of a library that its input pins name. Throws Error when the pins name groups
// that are not defined, or name no group, or name unlike groups.
DriverWaveforms library_waveforms(const Library& library);

}  // namespace uxtri
