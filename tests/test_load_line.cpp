#include <limits>
#include <vector>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "methods/load_line.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double ps = 1e-12, fF = 1e-15, kohm = 1e3;

// 1, 2 and 4 fF against 10, 14 and 20 ps, off a straight line
const std::vector<FitPoint> three = {{1 * fF, 20 * ps, 10 * ps}, {2 * fF, 20 * ps, 14 * ps}, {4 * fF, 20 * ps, 20 * ps}};

// the three loads at 20 and 60 ps, with a load slope that changes with the slew
const std::vector<FitPoint> six = {{1 * fF, 20 * ps, 10 * ps}, {2 * fF, 20 * ps, 14 * ps}, {4 * fF, 20 * ps, 20 * ps},
                                   {1 * fF, 60 * ps, 14 * ps}, {2 * fF, 60 * ps, 19 * ps}, {4 * fF, 60 * ps, 23 * ps}};

std::vector<FitPoint> reversed(std::vector<FitPoint> points) { return {points.rbegin(), points.rend()}; }

}  // namespace

TEST_CASE("load line from three points worked out below", "[methods]") {
    // mean load 7/3 fF, mean time 44/3 ps
    // Sxx = (16 + 1 + 25) / 9 = 14/3 fF^2
    // Sxy = (-4/3)(10) + (-1/3)(14) + (5/3)(20) = 46/3 fF ps
    // R = 46/14 = 3.2857 kohm, R C_int = 44/3 - (23/7)(7/3) = 7 ps, C_int = 7 / 3.2857 = 2.1304 fF
    for (const auto& points : {three, reversed(three)}) {
        const LoadLine line = fit_load_line(points);
        CHECK(line.resistance / kohm == Catch::Approx(3.2857).epsilon(1e-4));
        CHECK(line.intrinsic / fF == Catch::Approx(2.1304).epsilon(1e-4));
        CHECK(line.slew_coefficient == 0);
        CHECK(line.points == 3);
        CHECK(predict(line, 3 * fF, 100 * ps) / ps == Catch::Approx(7 + 3.2857 * 3).epsilon(1e-4));
    }
}

TEST_CASE("load line is a least-squares fit, not one through the ends", "[methods]") {
    const LoadLine line = fit_load_line(three);
    // through the ends R = 10 ps / 3 fF = 3.3333 kohm, C_int = 10 ps / R - 1 fF = 2 fF
    CHECK(line.resistance / kohm != Catch::Approx(3.3333).epsilon(1e-3));
    CHECK(line.intrinsic / fF != Catch::Approx(2.0).epsilon(1e-3));
    // load fitted against time, R = Syy / Sxy = (152/3) / (46/3) = 3.3043 kohm
    CHECK(line.resistance / kohm != Catch::Approx(3.3043).epsilon(1e-3));
}

TEST_CASE("load-slew line from six points worked out below", "[methods]") {
    // Every load appears at both slews, so the centred load and slew columns are orthogonal.
    // Sxx = 2 (14/3) = 28/3 fF^2, Sxy = 46/3 + ((-4/3)14 + (-1/3)19 + (5/3)23) = 46/3 + 40/3 = 86/3
    // R = 86/28 = 3.0714 kohm
    // Sss = 6 (20 ps)^2 = 2400 ps^2, Sst = 20 ((14 + 19 + 23) - (10 + 14 + 20)) = 240, s = 0.1
    // R C_int = 100/6 - (86/28)(7/3) - 0.1 (40) = 16.667 - 7.1667 - 4 = 5.5 ps, C_int = 1.7907 fF
    for (const auto& points : {six, reversed(six)}) {
        const LoadLine line = fit_load_slew_line(points);
        CHECK(line.resistance / kohm == Catch::Approx(3.0714).epsilon(1e-4));
        CHECK(line.intrinsic / fF == Catch::Approx(1.7907).epsilon(1e-4));
        CHECK(line.slew_coefficient == Catch::Approx(0.1).epsilon(1e-9));
        CHECK(line.points == 6);
        // 5.5 + 3.0714 (3) + 0.1 (40) = 18.714 ps
        CHECK(predict(line, 3 * fF, 40 * ps) / ps == Catch::Approx(18.714).epsilon(1e-4));
    }

    // Without the slew term the same points give R C_int = 9.5 ps and C_int = 3.0930 fF.
    const LoadLine plain = fit_load_line(six);
    CHECK(plain.resistance / kohm == Catch::Approx(3.0714).epsilon(1e-4));
    CHECK(plain.intrinsic / fF == Catch::Approx(3.0930).epsilon(1e-4));
    CHECK(fit_load_slew_line(six).intrinsic / fF != Catch::Approx(3.0930).epsilon(1e-3));
}

TEST_CASE("load line fits need 3 and 4 points", "[methods]") {
    CHECK_THROWS_WITH(fit_load_line({three[0], three[1]}), ContainsSubstring("2 points are too few"));
    CHECK(fit_load_line(three).points == 3);

    CHECK_THROWS_WITH(fit_load_slew_line({six[0], six[1], six[3]}), ContainsSubstring("3 points are too few"));
    const LoadLine four = fit_load_slew_line({six[0], six[1], six[3], six[5]});
    CHECK(four.points == 4);
    CHECK(four.resistance > 0);
}

TEST_CASE("load line fits on a single load or slew are singular", "[methods]") {
    const std::vector<FitPoint> one_load = {{2 * fF, 20 * ps, 10 * ps}, {2 * fF, 40 * ps, 12 * ps},
                                            {2 * fF, 60 * ps, 15 * ps}, {2 * fF, 80 * ps, 16 * ps}};
    CHECK_THROWS_WITH(fit_load_line(one_load), ContainsSubstring("share a load") && ContainsSubstring("singular"));
    CHECK_THROWS_WITH(fit_load_slew_line(one_load), ContainsSubstring("share a load"));

    // loads a part in 1e12 apart are as good as one
    auto close = one_load;
    close[3].load *= 1 + 1e-12;
    CHECK_THROWS_WITH(fit_load_line(close), ContainsSubstring("singular"));

    const std::vector<FitPoint> one_slew = {three[0], three[1], three[2], {3 * fF, 20 * ps, 17 * ps}};
    CHECK_THROWS_WITH(fit_load_slew_line(one_slew), ContainsSubstring("share a slew"));
    CHECK(fit_load_line(one_slew).points == 4);

    // slew rising in step with load
    const std::vector<FitPoint> together = {{1 * fF, 10 * ps, 10 * ps}, {2 * fF, 20 * ps, 14 * ps},
                                            {3 * fF, 30 * ps, 17 * ps}, {4 * fF, 40 * ps, 20 * ps}};
    CHECK_THROWS_WITH(fit_load_slew_line(together), ContainsSubstring("move together"));
}

TEST_CASE("load line fits refuse a garbled point", "[methods]") {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    auto garbled = six;
    garbled[2].time = nan;
    CHECK_THROWS_WITH(fit_load_line(garbled), ContainsSubstring("point 2"));
    CHECK_THROWS_AS(fit_load_slew_line(garbled), Error);
    garbled = six;
    garbled[4].slew = std::numeric_limits<double>::infinity();
    CHECK_THROWS_AS(fit_load_slew_line(garbled), Error);
}

TEST_CASE("load line fits refuse a time that falls with load", "[methods]") {
    const std::vector<FitPoint> falling = {{1 * fF, 20 * ps, 20 * ps}, {2 * fF, 20 * ps, 14 * ps},
                                           {4 * fF, 20 * ps, 10 * ps}};
    CHECK_THROWS_WITH(fit_load_line(falling), ContainsSubstring("R of") && ContainsSubstring("not positive"));

    std::vector<FitPoint> falling_with_slew = six;
    for (auto& point : falling_with_slew) point.time = 30 * ps - 2 * kohm * point.load + point.slew / 2;
    CHECK_THROWS_WITH(fit_load_slew_line(falling_with_slew), ContainsSubstring("-2 kohm is not positive"));
}

TEST_CASE("scale constant worked out below", "[methods]") {
    // sum(p d) = 10 (12) + 20 (25) + 40 (46) = 2460 ps^2, sum(p^2) = 100 + 400 + 1600 = 2100 ps^2
    // k = 2460 / 2100 = 1.17143
    const std::vector<double> predicted = {10 * ps, 20 * ps, 40 * ps}, direct = {12 * ps, 25 * ps, 46 * ps};
    CHECK(fit_scale(predicted, direct) == Catch::Approx(1.17143).epsilon(1e-5));
    CHECK(fit_scale({40 * ps, 20 * ps, 10 * ps}, {46 * ps, 25 * ps, 12 * ps}) == Catch::Approx(1.17143).epsilon(1e-5));

    // swapped, sum(p d) / sum(d^2) = 2460 / 2885 = 0.85269, and a ratio of sums, 83 / 70 = 1.18571
    CHECK(fit_scale(direct, predicted) == Catch::Approx(0.85269).epsilon(1e-5));
    CHECK(fit_scale(predicted, direct) != Catch::Approx(1 / 0.85269).epsilon(1e-3));
    CHECK(fit_scale(predicted, direct) != Catch::Approx(1.18571).epsilon(1e-3));
}

TEST_CASE("scale constant refuses too few, zero or garbled figures", "[methods]") {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS_WITH(fit_scale({10 * ps}, {12 * ps}), ContainsSubstring("too few"));
    CHECK(fit_scale({10 * ps, 20 * ps}, {12 * ps, 24 * ps}) == Catch::Approx(1.2).epsilon(1e-12));
    CHECK_THROWS_WITH(fit_scale({0, 0}, {12 * ps, 24 * ps}), ContainsSubstring("sum(p^2) is 0"));
    CHECK_THROWS_AS(fit_scale({10 * ps, nan}, {12 * ps, 24 * ps}), Error);
    CHECK_THROWS_AS(fit_scale({10 * ps, 20 * ps}, {nan, 24 * ps}), Error);
    CHECK_THROWS_WITH(fit_scale({10 * ps, 20 * ps}, {-12 * ps, -24 * ps}), ContainsSubstring("not positive"));
    CHECK_THROWS_WITH(fit_scale({10 * ps, 20 * ps}, {12 * ps}), ContainsSubstring("2 predicted figures against 1"));
}
