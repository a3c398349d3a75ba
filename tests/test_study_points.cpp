#include <algorithm>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "study/points.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double ns = 1e-9, fF = 1e-15;

CellSpec cell(const std::string& name, std::vector<double> loads) {
    CellSpec spec;
    spec.name = name;
    spec.family = "ebufn";
    spec.slews = {0.01 * ns, 0.1 * ns, 0.5 * ns, 1.5 * ns};
    spec.loads = std::move(loads);
    spec.drive_resistance = 10e3;
    return spec;
}

}  // namespace

TEST_CASE("a point just inside and just outside the exclusion", "[study_points]") {
    const std::vector<double> grid{1.0, 3.0};
    CHECK(near_grid(3.0 * 1.0199, grid));
    CHECK_FALSE(near_grid(3.0 * 1.0201, grid));
    CHECK(near_grid(3.0 * 0.9801, grid));
    CHECK_FALSE(near_grid(3.0 * 0.9799, grid));
    CHECK_FALSE(near_grid(2.0, grid));
}

TEST_CASE("the same seed draws the same points, another seed other points", "[study_points]") {
    const std::vector<CellSpec> cells{cell("one", {2 * fF, 5 * fF, 20 * fF}), cell("two", {10 * fF, 100 * fF})};
    const auto first = draw_study_steps(cells, 20261220);
    const auto again = draw_study_steps(cells, 20261220);
    const auto other = draw_study_steps(cells, 20261221);
    REQUIRE(first.size() == 2 * 2 * study_points_per_edge);
    for (std::size_t k = 0; k < first.size(); ++k) {
        CHECK(first[k].slew == again[k].slew);
        CHECK(first[k].loads == again[k].loads);
    }
    CHECK(first.front().slew != other.front().slew);

    // every point inside its own cell's grid and outside the exclusion
    for (const auto& step : first) {
        CHECK(step.slew >= 0.01 * ns);
        CHECK(step.slew < 1.5 * ns);
        for (std::size_t c = 0; c < cells.size(); ++c) {
            CHECK(step.loads[c] >= cells[c].loads.front());
            CHECK(step.loads[c] < cells[c].loads.back());
            CHECK_FALSE((near_grid(step.slew, cells[c].slews) && near_grid(step.loads[c], cells[c].loads)));
        }
    }
    CHECK(first[0].arc == "data");
    CHECK(first[0].rise);
    CHECK(first.back().arc == "enable");
    CHECK_FALSE(first.back().rise);
    CHECK(first.back().index == study_points_per_edge - 1);
}

TEST_CASE("the draws are log-uniform over the grid", "[study_points]") {
    SeededDraw draw(7);
    int low_decade = 0;
    const int count = 4000;
    for (int k = 0; k < count; ++k)
        if (draw.log_uniform(1.0, 100.0) < 10.0) ++low_decade;
    // half the draws fall in the lower of two decades; a linear draw would put 9% there
    CHECK(low_decade > 0.45 * count);
    CHECK(low_decade < 0.55 * count);
}

TEST_CASE("a grid too narrow to draw from fails", "[study_points]") {
    CellSpec narrow = cell("narrow", {5 * fF, 5.05 * fF});
    narrow.slews = {1.0 * ns, 1.01 * ns};
    CHECK_THROWS_WITH(draw_study_steps({narrow}, 1), ContainsSubstring("too narrow to draw from"));

    CellSpec flat = cell("flat", {5 * fF});
    CHECK_THROWS_WITH(draw_study_steps({flat}, 1), ContainsSubstring("spans no range"));

    CellSpec other = cell("other", {2 * fF, 9 * fF});
    other.slews = {0.02 * ns, 1.5 * ns};
    CHECK_THROWS_WITH(draw_study_steps({cell("one", {2 * fF, 9 * fF}), other}, 1),
                      ContainsSubstring("share the slew grid"));
    CHECK_THROWS_AS(draw_study_steps({}, 1), Error);
}
