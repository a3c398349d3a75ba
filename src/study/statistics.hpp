#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace uxtri {

// Relative errors are taken against max(|direct|, this floor).
constexpr double relative_error_floor = 2e-12;

struct PointError {
    double error_s;    // predicted - direct
    double error_rel;  // (predicted - direct) / max(|direct|, 2 ps)
    bool apart;        // direct delay under a tenth of the input slew
};

// One study point. direct is the simulated figure the method is compared with (a delay or a
// transition time), while the apart rule always uses the simulated 50% delay. Throws Error for
// a non-finite input or a negative input slew.
PointError point_error(double predicted, double direct, double direct_delay, double input_slew);

// Relative figures cover only the points that are not apart, and are absent when there are
// none. Apart points are summarised in seconds.
struct ErrorSummary {
    int count = 0;
    int count_apart = 0;

    std::optional<double> median_abs_relative;
    std::optional<double> percentile_90_abs_relative;  // nearest rank, ceil(0.9 n)-th smallest
    std::optional<double> worst_relative;              // largest magnitude, signed, first on a tie
    std::optional<double> share_within_20_percent;     // |error_rel| <= 0.20, as a fraction

    // Bin k holds relative errors in [5k%, 5(k+1)%). Empty bins are left out.
    std::map<int, int> histogram;

    std::optional<double> median_abs_apart;  // s
    std::optional<double> worst_apart;       // s, signed
};

// Throws Error when a point holds a non-finite error.
ErrorSummary summarize(const std::vector<PointError>& errors);

// Histogram bin of a relative error.
int histogram_bin(double error_rel);

// A Markdown table of the figures, then the histogram as rows of bin range, count and a bar of
// # (one per point, scaled down to 50 characters for the fullest bin when it holds more).
std::string render_summary(const ErrorSummary& summary);

// One point of a method for the slew answer
struct SlewPoint {
    double slew = 0;  // s, input
    PointError error;
};

// The input slew below which at least 90% of the method's points lie within 20%. This is the
// largest point slew S such that, of the points that are not apart and have a slew of at most S,
// at least 90% have |error_rel| <= 0.20. Empty when no such S exists. Apart points are left out
// and the order of the input does not matter. Throws Error for a non-finite slew or error.
std::optional<double> slew_answer(const std::vector<SlewPoint>& points);

}  // namespace uxtri
