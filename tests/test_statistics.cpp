#include <algorithm>
#include <limits>
#include <optional>
#include <vector>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "study/statistics.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double ps = 1e-12;

// A point that is not apart, with its error given as a fraction of a 100 ps figure.
PointError relative(double error_rel) { return {error_rel * 100 * ps, error_rel, false}; }

PointError apart(double error_s) { return {error_s, error_s / (2 * ps), true}; }

std::vector<PointError> relatives(const std::vector<double>& values) {
    std::vector<PointError> out;
    for (double value : values) out.push_back(relative(value));
    return out;
}

}  // namespace

TEST_CASE("statistics of a point against a 100 ps direct figure", "[statistics]") {
    const PointError point = point_error(112 * ps, 100 * ps, 100 * ps, 50 * ps);
    CHECK(point.error_s == Catch::Approx(12 * ps).epsilon(1e-12));
    CHECK(point.error_rel == Catch::Approx(0.12).epsilon(1e-12));
    CHECK_FALSE(point.apart);

    // a transition compared, so direct differs from the direct delay
    const PointError slew = point_error(30 * ps, 40 * ps, 25 * ps, 100 * ps);
    CHECK(slew.error_rel == Catch::Approx(-0.25).epsilon(1e-12));
    CHECK_FALSE(slew.apart);
}

TEST_CASE("statistics take the relative error against 2 ps below 2 ps", "[statistics]") {
    // (1.5 - 0.5) / max(0.5, 2) = 0.5
    CHECK(point_error(1.5 * ps, 0.5 * ps, 50 * ps, 100 * ps).error_rel == Catch::Approx(0.5).epsilon(1e-12));
    // (-1.5 + 0.5) / max(0.5, 2) = -0.5
    CHECK(point_error(-1.5 * ps, -0.5 * ps, 50 * ps, 100 * ps).error_rel == Catch::Approx(-0.5).epsilon(1e-12));
    // (5 - 4) / max(4, 2) = 0.25
    CHECK(point_error(5 * ps, 4 * ps, 50 * ps, 100 * ps).error_rel == Catch::Approx(0.25).epsilon(1e-12));
}

TEST_CASE("statistics set a point apart just under a tenth of the input slew", "[statistics]") {
    const double slew = 100 * ps;
    CHECK(point_error(10 * ps, 10 * ps, 0.1 * slew * (1 - 1e-6), slew).apart);
    CHECK_FALSE(point_error(10 * ps, 10 * ps, 0.1 * slew * (1 + 1e-6), slew).apart);

    // a negative delay at a slow slew, as einvp_2 gives on its enable
    CHECK(point_error(-150 * ps, -196 * ps, -196 * ps, 1500 * ps).apart);
    CHECK_FALSE(point_error(10 * ps, 10 * ps, 0, 0).apart);
}

TEST_CASE("statistics refuse a garbled point", "[statistics]") {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    CHECK_THROWS_AS(point_error(nan, 100 * ps, 100 * ps, 50 * ps), Error);
    CHECK_THROWS_AS(point_error(100 * ps, nan, 100 * ps, 50 * ps), Error);
    CHECK_THROWS_AS(point_error(100 * ps, 100 * ps, nan, 50 * ps), Error);
    CHECK_THROWS_AS(point_error(100 * ps, 100 * ps, 100 * ps, inf), Error);
    CHECK_THROWS_WITH(point_error(100 * ps, 100 * ps, 100 * ps, -1 * ps), ContainsSubstring("negative"));

    CHECK_THROWS_AS(summarize({relative(0.1), relative(nan)}), Error);
    CHECK_THROWS_AS(summarize({apart(nan)}), Error);
}

TEST_CASE("statistics keep the sign of the worst error in either order", "[statistics]") {
    CHECK(*summarize(relatives({0.12, -0.30})).worst_relative == Catch::Approx(-0.30));
    CHECK(*summarize(relatives({-0.30, 0.12})).worst_relative == Catch::Approx(-0.30));
    CHECK(*summarize(relatives({0.30, -0.12})).worst_relative == Catch::Approx(0.30));

    // equal magnitudes keep the first
    CHECK(*summarize(relatives({0.25, -0.25})).worst_relative == 0.25);
    CHECK(*summarize(relatives({-0.25, 0.25})).worst_relative == -0.25);

    CHECK(*summarize({apart(3 * ps), apart(-7 * ps)}).worst_apart == Catch::Approx(-7 * ps));
    CHECK(*summarize({apart(-7 * ps), apart(3 * ps)}).worst_apart == Catch::Approx(-7 * ps));
}

TEST_CASE("statistics leave an error just past 20% outside the share", "[statistics]") {
    CHECK(*summarize(relatives({0.1999})).share_within_20_percent == 1);
    CHECK(*summarize(relatives({-0.1999})).share_within_20_percent == 1);
    CHECK(*summarize(relatives({0.2001})).share_within_20_percent == 0);
    CHECK(*summarize(relatives({-0.2001})).share_within_20_percent == 0);
    CHECK(*summarize(relatives({0.2001, 0.1999, -0.05, 0.2001})).share_within_20_percent == 0.5);
}

TEST_CASE("statistics median of an odd and an even set", "[statistics]") {
    // |0.01|, |-0.05|, |0.03| sorted: 0.01, 0.03, 0.05
    CHECK(*summarize(relatives({0.01, -0.05, 0.03})).median_abs_relative == Catch::Approx(0.03));
    // 0.01, 0.03, 0.05, 0.07: (0.03 + 0.05) / 2
    CHECK(*summarize(relatives({0.07, 0.01, -0.05, 0.03})).median_abs_relative == Catch::Approx(0.04));

    // apart: 2, 4, 9 ps and 2, 4, 6, 9 ps
    CHECK(*summarize({apart(-4 * ps), apart(9 * ps), apart(2 * ps)}).median_abs_apart == Catch::Approx(4 * ps));
    CHECK(*summarize({apart(-4 * ps), apart(9 * ps), apart(2 * ps), apart(-6 * ps)}).median_abs_apart ==
          Catch::Approx(5 * ps));
}

TEST_CASE("statistics 90th percentile by nearest rank", "[statistics]") {
    // 10 values: ceil(0.9 * 10) = 9th smallest of |e| = 0.09
    const std::vector<double> ten = {0.04, -0.10, 0.01, 0.07, -0.02, 0.09, 0.03, -0.08, 0.06, 0.05};
    CHECK(*summarize(relatives(ten)).percentile_90_abs_relative == Catch::Approx(0.09));

    // 11 values: ceil(9.9) = 10th smallest = 0.10
    auto eleven = ten;
    eleven.push_back(-0.11);
    CHECK(*summarize(relatives(eleven)).percentile_90_abs_relative == Catch::Approx(0.10));

    // a single value is its own percentile
    CHECK(*summarize(relatives({-0.3})).percentile_90_abs_relative == Catch::Approx(0.3));
}

TEST_CASE("statistics histogram bins at their edges", "[statistics]") {
    CHECK(histogram_bin(-0.001) == -1);
    CHECK(histogram_bin(0) == 0);
    CHECK(histogram_bin(0.0499) == 0);
    CHECK(histogram_bin(0.05) == 1);
    CHECK(histogram_bin(-0.05) == -1);
    CHECK(histogram_bin(-0.0501) == -2);
    CHECK(histogram_bin(0.15) == 3);
    CHECK(histogram_bin(0.35) == 7);

    const ErrorSummary summary = summarize(relatives({-0.001, 0, 0.0499, 0.05}));
    CHECK(summary.histogram == std::map<int, int>{{-1, 1}, {0, 2}, {1, 1}});
}

TEST_CASE("statistics keep apart points out of the relative figures", "[statistics]") {
    const ErrorSummary summary = summarize({relative(0.04), apart(-30 * ps), relative(-0.02)});
    CHECK(summary.count == 2);
    CHECK(summary.count_apart == 1);
    CHECK(*summary.worst_relative == Catch::Approx(0.04));
    CHECK(*summary.median_abs_relative == Catch::Approx(0.03));
    CHECK(*summary.share_within_20_percent == 1);
    CHECK(summary.histogram == std::map<int, int>{{-1, 1}, {0, 1}});
    CHECK(*summary.worst_apart == Catch::Approx(-30 * ps));
}

TEST_CASE("statistics of an empty set have no relative figures", "[statistics]") {
    const ErrorSummary none = summarize({});
    CHECK(none.count == 0);
    CHECK(none.count_apart == 0);
    CHECK_FALSE(none.median_abs_relative);
    CHECK_FALSE(none.percentile_90_abs_relative);
    CHECK_FALSE(none.worst_relative);
    CHECK_FALSE(none.share_within_20_percent);
    CHECK(none.histogram.empty());
    CHECK_FALSE(none.median_abs_apart);
    CHECK_FALSE(none.worst_apart);

    const ErrorSummary only_apart = summarize({apart(5 * ps)});
    CHECK(only_apart.count == 0);
    CHECK(only_apart.count_apart == 1);
    CHECK_FALSE(only_apart.median_abs_relative);
    CHECK_FALSE(only_apart.worst_relative);
    CHECK(*only_apart.median_abs_apart == Catch::Approx(5 * ps));

    CHECK_THAT(render_summary(none), ContainsSubstring("| Median abs. relative error | none |") &&
                                         !ContainsSubstring("Relative error |"));
}

TEST_CASE("statistics render as a table and a histogram", "[statistics]") {
    const std::string text =
        render_summary(summarize({relative(-0.03), relative(0.01), relative(0.02), relative(0.12), apart(-4 * ps)}));
    CHECK_THAT(text, ContainsSubstring("| Points | 4 |") && ContainsSubstring("| Points apart | 1 |") &&
                         ContainsSubstring("| Worst relative error | +12.0% |") &&
                         ContainsSubstring("| Within 20% | 100.0% |") &&
                         ContainsSubstring("| Apart, worst error | -4.00 ps |"));
    CHECK_THAT(text, ContainsSubstring("| -5% to 0% | 1 | # |\n| 0% to 5% | 2 | ## |\n| 5% to 10% | 0 |  |\n"
                                       "| 10% to 15% | 1 | # |\n"));
}

TEST_CASE("statistics scale a crowded bin's bar to 50 characters", "[statistics]") {
    std::vector<double> values(200, 0.01);
    values.insert(values.end(), 20, 0.06);
    const std::string text = render_summary(summarize(relatives(values)));
    CHECK_THAT(text, ContainsSubstring("| 0% to 5% | 200 | " + std::string(50, '#') + " |") &&
                         ContainsSubstring("| 5% to 10% | 20 | " + std::string(5, '#') + " |"));
}

namespace {

SlewPoint at(double slew_ps, double error_rel, bool is_apart = false) {
    return {slew_ps * ps, {error_rel * 100 * ps, error_rel, is_apart}};
}

// ten points at 10 to 100 ps, within 20% but for the slews given
std::vector<SlewPoint> ten_slews(const std::vector<int>& outside) {
    std::vector<SlewPoint> points;
    for (int slew = 10; slew <= 100; slew += 10)
        points.push_back(at(slew, std::find(outside.begin(), outside.end(), slew) != outside.end() ? -0.5 : 0.1));
    return points;
}

std::optional<double> answer_ps(std::vector<SlewPoint> points, bool descending = false) {
    if (descending) std::reverse(points.begin(), points.end());
    const auto answer = slew_answer(points);
    return answer ? std::optional<double>(*answer / ps) : std::nullopt;
}

}  // namespace

TEST_CASE("slew answer passes 9 of 10 within 20% and not 8 of 9", "[statistics]") {
    for (bool descending : {false, true}) {
        // 0 of 1 at 10 ps, 8 of 9 at 90 ps, 9 of 10 at 100 ps
        CHECK(answer_ps(ten_slews({10}), descending) == Catch::Approx(100));
        // 8 of 8 at 80 ps, 8 of 9 at 90 ps, 8 of 10 at 100 ps
        CHECK(answer_ps(ten_slews({90, 100}), descending) == Catch::Approx(80));
        // never above 8 of 10
        CHECK_FALSE(answer_ps(ten_slews({10, 20}), descending));
        CHECK(answer_ps(ten_slews({}), descending) == Catch::Approx(100));
    }
}

TEST_CASE("slew answer counts points on one slew together in either order", "[statistics]") {
    CHECK_FALSE(slew_answer({at(10, 0.1), at(10, 0.5)}));
    CHECK_FALSE(slew_answer({at(10, 0.5), at(10, 0.1)}));

    // 1 of 1 at 5 ps, then 1 of 3 at 10 ps
    CHECK(answer_ps({at(5, 0.0), at(10, 0.1), at(10, 0.5)}) == Catch::Approx(5));
    CHECK(answer_ps({at(10, 0.5), at(5, 0.0), at(10, 0.1)}) == Catch::Approx(5));
}

TEST_CASE("slew answer leaves an error just past 20% outside", "[statistics]") {
    CHECK(answer_ps({at(10, 0.1999)}) == Catch::Approx(10));
    CHECK(answer_ps({at(10, -0.1999)}) == Catch::Approx(10));
    CHECK_FALSE(slew_answer({at(10, 0.2001)}));
    CHECK_FALSE(slew_answer({at(10, -0.2001)}));

    auto points = ten_slews({});
    points[8] = at(90, 0.2001);
    points[9] = at(100, -0.2001);
    CHECK(answer_ps(points) == Catch::Approx(80));
    CHECK(answer_ps(points, true) == Catch::Approx(80));
}

TEST_CASE("slew answer leaves apart points out", "[statistics]") {
    auto points = ten_slews({90, 100});
    points.push_back(at(15, 3.0, true));
    points.push_back(at(50, -2.0, true));
    points.push_back(at(500, 0.0, true));
    CHECK(answer_ps(points) == Catch::Approx(80));
    CHECK(answer_ps(points, true) == Catch::Approx(80));

    CHECK_FALSE(slew_answer({at(10, 0.0, true)}));
    CHECK_FALSE(slew_answer({}));
}

TEST_CASE("slew answer is none when every point lies outside 20%", "[statistics]") {
    CHECK_FALSE(slew_answer({at(10, 0.3), at(20, -0.25), at(30, 0.9)}));
    CHECK_FALSE(slew_answer({at(30, 0.9), at(20, -0.25), at(10, 0.3)}));
}

TEST_CASE("slew answer refuses a garbled point", "[statistics]") {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS_WITH(slew_answer({at(10, 0.1), {nan, relative(0.1)}}), ContainsSubstring("point 1"));
    CHECK_THROWS_AS(slew_answer({at(10, nan)}), Error);
    CHECK_THROWS_AS(slew_answer({{10 * ps, {nan, 0.1, false}}}), Error);
    CHECK_THROWS_AS(slew_answer({at(10, nan, true)}), Error);
    CHECK_THROWS_AS(slew_answer({{std::numeric_limits<double>::infinity(), relative(0.1)}}), Error);
}
