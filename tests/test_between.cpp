#include <algorithm>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "recheck/between.hpp"

using namespace uxtri;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double ps = 1e-12, fF = 1e-15;

CellSpec made_up_grid() {
    CellSpec spec;
    spec.name = "made_up_ebufn";
    spec.family = "ebufn";
    spec.slews = {10 * ps, 40 * ps, 150 * ps, 420 * ps, 700 * ps, 1300 * ps};
    spec.loads = {3 * fF, 4.4 * fF, 9 * fF, 20 * fF, 61 * fF};
    return spec;
}

}  // namespace

TEST_CASE("the between run takes the three slowest slew intervals and the two lowest load intervals",
          "[between]") {
    const BetweenPoints points = between_points(made_up_grid());
    // (150 + 420) / 2, 420, (420 + 700) / 2, 700, (700 + 1300) / 2, 1300
    REQUIRE(points.slews.size() == 6);
    CHECK(points.slews[0] / ps == Approx(285));
    CHECK(points.slews[1] == 420 * ps);
    CHECK(points.slews[2] / ps == Approx(560));
    CHECK(points.slews[3] == 700 * ps);
    CHECK(points.slews[4] / ps == Approx(1000));
    CHECK(points.slews[5] == 1300 * ps);
    CHECK(std::is_sorted(points.slews.begin(), points.slews.end()));
    // (3 + 4.4) / 2 and (4.4 + 9) / 2
    REQUIRE(points.loads.size() == 2);
    CHECK(points.loads[0] / fF == Approx(3.7));
    CHECK(points.loads[1] / fF == Approx(6.7));
}

TEST_CASE("the shortest grid that gives the between points", "[between]") {
    CellSpec spec = made_up_grid();
    spec.slews = {10 * ps, 40 * ps, 150 * ps, 420 * ps};
    spec.loads = {3 * fF, 4.4 * fF, 9 * fF};
    const BetweenPoints points = between_points(spec);
    // 25, 40, 95, 150, 285, 420
    REQUIRE(points.slews.size() == 6);
    CHECK(points.slews[0] / ps == Approx(25));
    CHECK(points.slews[1] == 40 * ps);
    CHECK(points.slews[2] / ps == Approx(95));
    CHECK(points.slews[3] == 150 * ps);
    CHECK(points.slews[4] / ps == Approx(285));
    CHECK(points.slews[5] == 420 * ps);
    CHECK(points.loads[1] / fF == Approx(6.7));
}

TEST_CASE("a grid too short for the between points fails", "[between]") {
    CellSpec few_slews = made_up_grid();
    few_slews.slews = {10 * ps, 700 * ps, 1300 * ps};
    CHECK_THROWS_WITH(between_points(few_slews), ContainsSubstring("made_up_ebufn") && ContainsSubstring("3 slews") &&
                                                     ContainsSubstring("needs four"));
    few_slews.slews.insert(few_slews.slews.begin() + 1, 420 * ps);
    CHECK_NOTHROW(between_points(few_slews));

    CellSpec few_loads = made_up_grid();
    few_loads.loads = {3 * fF, 61 * fF};
    CHECK_THROWS_WITH(between_points(few_loads), ContainsSubstring("2 loads"));

    CellSpec no_grid = made_up_grid();
    no_grid.slews.clear();
    CHECK_THROWS_AS(between_points(no_grid), Error);

    CellSpec unsorted = made_up_grid();
    std::swap(unsorted.loads[0], unsorted.loads[1]);
    CHECK_THROWS_WITH(between_points(unsorted), ContainsSubstring("do not increase"));

    CellSpec repeated = made_up_grid();
    repeated.slews[4] = repeated.slews[3];
    CHECK_THROWS_WITH(between_points(repeated), ContainsSubstring("slews of the grid do not increase"));
}

TEST_CASE("the between run of an unknown kit fails", "[between]") {
    BetweenOptions options;
    options.root = UXTRI_ROOT;
    options.kit = "nokit";
    CHECK_THROWS_AS(between(options), Error);
}
