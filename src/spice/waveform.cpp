#include "spice/waveform.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

namespace {

std::vector<std::string_view> words(std::string_view line) {
    std::vector<std::string_view> out;
    std::size_t pos = 0;
    while (pos < line.size()) {
        while (pos < line.size() && std::isspace(static_cast<unsigned char>(line[pos]))) ++pos;
        const auto start = pos;
        while (pos < line.size() && !std::isspace(static_cast<unsigned char>(line[pos]))) ++pos;
        if (pos > start) out.push_back(line.substr(start, pos - start));
    }
    return out;
}

bool parse_number(std::string_view text, double& value) {
    if (!text.empty() && text.front() == '+') text.remove_prefix(1);
    const auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    return error == std::errc() && end == text.data() + text.size() && std::isfinite(value);
}

double at_time(const std::vector<double>& time, const std::vector<double>& values, std::size_t k, double t) {
    const double span = time[k + 1] - time[k];
    const double share = span > 0 ? (t - time[k]) / span : 0;
    return values[k] + share * (values[k + 1] - values[k]);
}

// the sample interval that holds t
std::size_t interval_of(const std::vector<double>& time, double t) {
    std::size_t k = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    k = k == 0 ? 0 : k - 1;
    return std::min(k, time.size() - 2);
}

}  // namespace

const std::vector<double>& Waveforms::at(const std::string& name) const {
    const auto found = columns.find(name);
    if (found == columns.end()) throw Error(fmt::format("{}: no column {}", source, name));
    return found->second;
}

Waveforms parse_waveforms(std::string_view text, const std::string& source) {
    Waveforms out;
    out.source = source;
    std::vector<std::string> names;
    std::vector<std::vector<double>*> targets;
    int line_number = 0;
    while (!text.empty()) {
        const auto end = text.find('\n');
        const std::string_view line = text.substr(0, end);
        text.remove_prefix(end == std::string_view::npos ? text.size() : end + 1);
        ++line_number;
        const auto fields = words(line);
        if (fields.empty()) continue;
        if (names.empty()) {
            for (const auto field : fields) {
                std::string name(field);
                if (out.columns.count(name))
                    throw Error(fmt::format("{}:{}: column {} appears twice", source, line_number, name));
                names.push_back(name);
                out.columns[name];
            }
            if (names.front() != "time")
                throw Error(fmt::format("{}:{}: the first column is {}, not time", source, line_number,
                                        names.front()));
            for (const auto& name : names) targets.push_back(&out.columns[name]);
            continue;
        }
        if (fields.size() != names.size())
            throw Error(fmt::format("{}:{}: {} values where the header names {}", source, line_number,
                                    fields.size(), names.size()));
        for (std::size_t k = 0; k < fields.size(); ++k) {
            double value = 0;
            if (!parse_number(fields[k], value))
                throw Error(fmt::format("{}:{}: '{}' is not a number", source, line_number, fields[k]));
            targets[k]->push_back(value);
        }
        const auto& time = *targets.front();
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            throw Error(fmt::format("{}:{}: time goes back", source, line_number));
    }
    if (names.empty() || out.columns.at("time").empty())
        throw Error(fmt::format("{}: no waveform rows", source));
    return out;
}

Waveforms read_waveforms(const std::filesystem::path& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw Error(fmt::format("cannot open {}", path.string()));
    std::ostringstream text;
    text << file.rdbuf();
    return parse_waveforms(text.str(), path.string());
}

double charge_to_threshold(const std::vector<double>& time, const std::vector<double>& voltage,
                           const std::vector<double>& current, const ChargeWindow& window, double vdd,
                           const std::string& what) {
    if (voltage.size() != time.size())
        throw Error(fmt::format("{}: the voltage column is not as long as the time", what));
    if (time.size() < 2 || window.from < time.front() || window.to > time.back() || !(window.to > window.from))
        throw Error(fmt::format("{}: the window {:.4g} to {:.4g} ns lies outside the samples", what,
                                window.from * 1e9, window.to * 1e9));
    const bool rising = window.threshold > window.start_level;

    std::size_t k = interval_of(time, window.from);
    const double v_from = at_time(time, voltage, k, window.from);
    if (std::abs(v_from - window.start_level) > charge_start_pct / 100 * vdd)
        throw Error(fmt::format("{}: the pin is at {:.4f} V when its ramp starts, not at {:.4f} V", what, v_from,
                                window.start_level));

    // first crossing after from, then the charge up to it
    for (; k + 1 < time.size() && time[k] < window.to; ++k) {
        const double v0 = voltage[k], v1 = voltage[k + 1];
        const bool crosses = rising ? (v0 < window.threshold && v1 >= window.threshold)
                                    : (v0 > window.threshold && v1 <= window.threshold);
        if (!crosses) continue;
        const double t_cross = time[k] + (window.threshold - v0) / (v1 - v0) * (time[k + 1] - time[k]);
        if (t_cross > window.to) break;
        if (t_cross <= window.from) continue;
        // a rising pin draws current out of the source's plus node
        const double charge = charge_over(time, current, window.from, t_cross, what);
        return rising ? -charge : charge;
    }
    throw Error(fmt::format("{}: the pin does not reach {:.4f} V between {:.4g} and {:.4g} ns", what,
                            window.threshold, window.from * 1e9, window.to * 1e9));
}

double charge_over(const std::vector<double>& time, const std::vector<double>& current, double from, double to,
                   const std::string& what) {
    if (current.size() != time.size())
        throw Error(fmt::format("{}: the current column is not as long as the time", what));
    if (time.size() < 2 || from < time.front() || to > time.back() || !(to > from))
        throw Error(fmt::format("{}: the window {:.4g} to {:.4g} ns lies outside the samples", what, from * 1e9,
                                to * 1e9));
    double t = from;
    std::size_t k = interval_of(time, from);
    double i = at_time(time, current, k, t);
    double charge = 0;
    for (; k + 1 < time.size() && t < to; ++k) {
        if (time[k + 1] <= t) continue;
        const double t_next = std::min(time[k + 1], to);
        const double i_next = at_time(time, current, k, t_next);
        charge += 0.5 * (i + i_next) * (t_next - t);
        t = t_next;
        i = i_next;
    }
    return charge;
}

}  // namespace uxtri
