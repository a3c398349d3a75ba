#include "study/statistics.hpp"

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <utility>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

namespace {

constexpr double apart_fraction = 0.1;
constexpr double within_limit = 0.20;
constexpr int longest_bar = 50;
constexpr int max_rows = 40;

double median(std::vector<double> values) {
    std::sort(values.begin(), values.end());
    const std::size_t n = values.size();
    return n % 2 ? values[n / 2] : (values[n / 2 - 1] + values[n / 2]) / 2;
}

// Nearest rank, in integers to avoid 0.9 * n landing a hair above a whole number.
double percentile_90(std::vector<double> values) {
    std::sort(values.begin(), values.end());
    const std::size_t rank = (9 * values.size() + 9) / 10;
    return values[rank - 1];
}

double worst(const std::vector<double>& values) {
    double found = values.front();
    for (double value : values)
        if (std::abs(value) > std::abs(found)) found = value;
    return found;
}

std::vector<double> magnitudes(std::vector<double> values) {
    for (double& value : values) value = std::abs(value);
    return values;
}

std::string percent(const std::optional<double>& fraction) {
    return fraction ? fmt::format("{:.1f}%", *fraction * 100) : "none";
}

std::string picoseconds(const std::optional<double>& seconds) {
    return seconds ? fmt::format("{:.2f} ps", *seconds * 1e12) : "none";
}

}  // namespace

PointError point_error(double predicted, double direct, double direct_delay, double input_slew) {
    if (!std::isfinite(predicted) || !std::isfinite(direct) || !std::isfinite(direct_delay) ||
        !std::isfinite(input_slew))
        throw Error(fmt::format("study point: predicted {} s, direct {} s, direct delay {} s, input slew {} s is not "
                                "a point",
                                predicted, direct, direct_delay, input_slew));
    if (input_slew < 0)
        throw Error(fmt::format("study point: input slew of {:.4g} ps is negative", input_slew * 1e12));

    const double error = predicted - direct;
    return {error, error / std::max(std::abs(direct), relative_error_floor),
            direct_delay < apart_fraction * input_slew};
}

int histogram_bin(double error_rel) {
    // Multiplying keeps decimal edges such as 0.05 and 0.15 in their own bin, where dividing
    // by 0.05 can land a hair below the whole number.
    return static_cast<int>(std::clamp(std::floor(error_rel * 20), -1e6, 1e6));
}

ErrorSummary summarize(const std::vector<PointError>& errors) {
    ErrorSummary summary;
    std::vector<double> relative, apart;
    for (std::size_t i = 0; i < errors.size(); ++i) {
        const PointError& point = errors[i];
        if (!std::isfinite(point.error_s) || !std::isfinite(point.error_rel))
            throw Error(fmt::format("study summary: point {} holds an error of {} s, {} relative", i, point.error_s,
                                    point.error_rel));
        if (point.apart)
            apart.push_back(point.error_s);
        else
            relative.push_back(point.error_rel);
    }
    summary.count = static_cast<int>(relative.size());
    summary.count_apart = static_cast<int>(apart.size());

    // relative figures
    if (!relative.empty()) {
        summary.median_abs_relative = median(magnitudes(relative));
        summary.percentile_90_abs_relative = percentile_90(magnitudes(relative));
        summary.worst_relative = worst(relative);
        const auto within = std::count_if(relative.begin(), relative.end(),
                                          [](double e) { return std::abs(e) <= within_limit; });
        summary.share_within_20_percent = static_cast<double>(within) / relative.size();
        for (double e : relative) ++summary.histogram[histogram_bin(e)];
    }

    // apart points
    if (!apart.empty()) {
        summary.median_abs_apart = median(magnitudes(apart));
        summary.worst_apart = worst(apart);
    }
    return summary;
}

std::string render_summary(const ErrorSummary& summary) {
    std::string text = "| Figure | Value |\n|---|---:|\n";
    text += fmt::format("| Points | {} |\n", summary.count);
    text += fmt::format("| Median abs. relative error | {} |\n", percent(summary.median_abs_relative));
    text += fmt::format("| 90th percentile abs. relative error | {} |\n", percent(summary.percentile_90_abs_relative));
    text += fmt::format("| Worst relative error | {} |\n",
                        summary.worst_relative ? fmt::format("{:+.1f}%", *summary.worst_relative * 100) : "none");
    text += fmt::format("| Within 20% | {} |\n", percent(summary.share_within_20_percent));
    text += fmt::format("| Points apart | {} |\n", summary.count_apart);
    text += fmt::format("| Apart, median abs. error | {} |\n", picoseconds(summary.median_abs_apart));
    text += fmt::format("| Apart, worst error | {} |\n",
                        summary.worst_apart ? fmt::format("{:+.2f} ps", *summary.worst_apart * 1e12) : "none");

    // histogram
    if (summary.histogram.empty()) return text;
    text += "\n| Relative error | Points | |\n|---|---:|---|\n";
    int most = 0;
    for (const auto& [bin, count] : summary.histogram) most = std::max(most, count);
    const auto bar = [most](int count) {
        const int length = most <= longest_bar ? count : (count * longest_bar + most / 2) / most;
        return std::string(std::max(length, count > 0 ? 1 : 0), '#');
    };
    const auto row = [&](int bin, int count) {
        text += fmt::format("| {}% to {}% | {} | {} |\n", 5 * bin, 5 * (bin + 1), count, bar(count));
    };

    // Empty bins between filled ones are shown, unless a stray error far out would make the
    // table run to hundreds of rows.
    const int first = summary.histogram.begin()->first, last = summary.histogram.rbegin()->first;
    if (last - first < max_rows) {
        for (int bin = first; bin <= last; ++bin) {
            const auto found = summary.histogram.find(bin);
            row(bin, found == summary.histogram.end() ? 0 : found->second);
        }
    } else {
        for (const auto& [bin, count] : summary.histogram) row(bin, count);
    }
    return text;
}

std::optional<double> slew_answer(const std::vector<SlewPoint>& points) {
    std::vector<std::pair<double, bool>> counted;  // slew, within 20%
    for (std::size_t i = 0; i < points.size(); ++i) {
        const SlewPoint& point = points[i];
        if (!std::isfinite(point.slew) || !std::isfinite(point.error.error_s) || !std::isfinite(point.error.error_rel))
            throw Error(fmt::format("slew answer: point {} holds a slew of {} s and an error of {} s, {} relative", i,
                                    point.slew, point.error.error_s, point.error.error_rel));
        if (!point.error.apart) counted.emplace_back(point.slew, std::abs(point.error.error_rel) <= within_limit);
    }
    std::sort(counted.begin(), counted.end());

    // The share is checked only after the last point at each slew, so points tied on slew all
    // count together whatever their input order.
    std::optional<double> answer;
    int count = 0, within = 0;
    for (std::size_t i = 0; i < counted.size(); ++i) {
        ++count;
        if (counted[i].second) ++within;
        const bool last_at_slew = i + 1 == counted.size() || counted[i + 1].first != counted[i].first;
        if (last_at_slew && 10 * within >= 9 * count) answer = counted[i].first;
    }
    return answer;
}

}  // namespace uxtri
