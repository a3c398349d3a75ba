#include "liberty/driver_waveform.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

const std::vector<double>& stored_shares() {
    static const std::vector<double> shares = {0,   0.01, 0.05, 0.1, 0.2,  0.3,  0.4, 0.5,
                                               0.6, 0.7,  0.8,  0.9, 0.95, 0.99, 1};
    return shares;
}

std::size_t nearest_row(const std::vector<double>& slews, double slew) {
    if (slews.empty()) throw Error("a driver waveform with no rows");
    std::size_t best = 0;
    for (std::size_t k = 1; k < slews.size(); ++k)
        if (std::abs(slews[k] - slew) < std::abs(slews[best] - slew)) best = k;
    return best;
}

namespace {

void check_group(const DriverWaveform& w) {
    if (w.slews.empty() || w.times.size() != w.slews.size())
        throw Error(fmt::format("driver waveform {}: {} rows for {} slews", w.name, w.times.size(), w.slews.size()));
    if (w.shares.size() < 2 || w.shares.front() != 0 || w.shares.back() != 1)
        throw Error(fmt::format("driver waveform {}: its shares must run from 0 to 1", w.name));
    for (std::size_t k = 1; k < w.shares.size(); ++k)
        if (!(w.shares[k] > w.shares[k - 1]))
            throw Error(fmt::format("driver waveform {}: its shares must rise", w.name));
    for (std::size_t r = 0; r < w.times.size(); ++r) {
        const auto& row = w.times[r];
        if (row.size() != w.shares.size())
            throw Error(fmt::format("driver waveform {}: row {} holds {} times for {} shares", w.name, r, row.size(),
                                    w.shares.size()));
        for (std::size_t k = 1; k < row.size(); ++k)
            if (!(row[k] > row[k - 1]))
                throw Error(fmt::format("driver waveform {}: the times of row {} do not rise", w.name, r));
    }
}

// Time at which a shape has made the given share, by linear interpolation
double time_at(const std::vector<double>& times, const std::vector<double>& shares, double share) {
    const auto above = std::upper_bound(shares.begin(), shares.end(), share);
    if (above == shares.begin()) return times.front();
    if (above == shares.end()) return times.back();
    const std::size_t k = above - shares.begin();
    const double f = (share - shares[k - 1]) / (shares[k] - shares[k - 1]);
    return times[k - 1] + f * (times[k] - times[k - 1]);
}

// Shares of the swing at the lower and upper slew thresholds of an edge. A falling edge
// passes its upper threshold voltage first.
std::pair<double, double> slew_shares(const LibertyHeader& h, bool rising) {
    if (rising) return {h.slew_lower_threshold_pct_rise / 100, h.slew_upper_threshold_pct_rise / 100};
    return {1 - h.slew_upper_threshold_pct_fall / 100, 1 - h.slew_lower_threshold_pct_fall / 100};
}

}  // namespace

EdgeShape shaped_edge(const DriverWaveform& waveform, const LibertyHeader& header, double slew, bool rising) {
    check_group(waveform);
    const auto& row = waveform.times[nearest_row(waveform.slews, slew)];
    const auto [first, second] = slew_shares(header, rising);
    const double between = time_at(row, waveform.shares, second) - time_at(row, waveform.shares, first);
    if (!(between > 0)) throw Error(fmt::format("driver waveform {}: no time between the slew thresholds", waveform.name));
    const double scale = slew * header.slew_derate_from_library / between;
    EdgeShape edge;
    edge.shares = waveform.shares;
    for (const double t : row) edge.times.push_back((t - row.front()) * scale);
    return edge;
}

double threshold_time(const EdgeShape& edge, const LibertyHeader& header, bool rising) {
    const double share = rising ? header.input_threshold_pct_rise / 100 : 1 - header.input_threshold_pct_fall / 100;
    return time_at(edge.times, edge.shares, share);
}

DriverWaveform straight_ramp(const std::string& name) { return {name, {1e-9}, {0, 1}, {{0, 1e-9}}}; }

DriverWaveforms library_waveforms(const Library& library) {
    std::string rise, fall;
    for (const auto& cell : library.cells)
        for (const auto& pin : cell.pins) {
            if (pin.direction != "input") continue;
            if (pin.driver_waveform_rise.empty() || pin.driver_waveform_fall.empty())
                throw Error(fmt::format("{}: input pin {} of {} names no driver waveform", library.name, pin.name,
                                        cell.name));
            if (rise.empty()) rise = pin.driver_waveform_rise, fall = pin.driver_waveform_fall;
            if (pin.driver_waveform_rise != rise || pin.driver_waveform_fall != fall)
                throw Error(fmt::format("{}: input pin {} of {} names other driver waveforms than the first pin",
                                        library.name, pin.name, cell.name));
        }
    if (rise.empty()) throw Error(fmt::format("{}: no input pin names a driver waveform", library.name));
    auto named = [&](const std::string& name) {
        for (const auto& w : library.driver_waveforms)
            if (w.name == name) return w;
        throw Error(fmt::format("{}: driver waveform {} is named but not defined", library.name, name));
    };
    return {named(rise), named(fall)};
}

}  // namespace uxtri
