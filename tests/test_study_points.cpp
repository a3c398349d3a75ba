#include <algorithm>
#include <array>
#include <cmath>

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

TEST_CASE("the fit takes the grid slew and middle load nearest the geometric mean of the ends", "[study_points]") {
    // geometric mean of 0.01 and 1.5 ns is 0.1225 ns: 0.17 / 0.1225 = 1.39 is nearer than 0.1225 / 0.08 = 1.53
    CHECK(fit_slew_index({0.01 * ns, 0.03 * ns, 0.08 * ns, 0.17 * ns, 0.3 * ns, 1.5 * ns}) == 3);
    // 2.8 and 78.2 fF give 14.80 fF, which is a grid load
    const auto loads = fit_load_indexes({2.8 * fF, 5.45 * fF, 10.6 * fF, 14.8 * fF, 32.2 * fF, 78.2 * fF});
    CHECK(loads == std::array<std::size_t, 3>{0, 3, 5});

    // unequal distances in both orders, and a tie going to the lower value (mean of 1 and 16 is 4)
    CHECK(fit_slew_index({1 * ns, 3.9 * ns, 4.2 * ns, 16 * ns}) == 1);
    CHECK(fit_slew_index({1 * ns, 3.8 * ns, 4.1 * ns, 16 * ns}) == 2);
    CHECK(fit_slew_index({1 * ns, 2 * ns, 8 * ns, 16 * ns}) == 1);
}

TEST_CASE("a grid too short or not increasing for the fit fails", "[study_points]") {
    CHECK_THROWS_WITH(fit_slew_index({0.01 * ns, 1.5 * ns}), ContainsSubstring("three slews"));
    CHECK_NOTHROW(fit_slew_index({0.01 * ns, 0.1 * ns, 1.5 * ns}));
    CHECK_THROWS_WITH(fit_load_indexes({3 * fF, 2 * fF, 9 * fF}), ContainsSubstring("increasing"));
    CHECK_THROWS_WITH(fit_load_indexes({3 * fF, 0 * fF, 9 * fF}), ContainsSubstring("increasing"));
    CHECK_THROWS_WITH(fit_load_indexes({1 * fF, 100 * fF}), ContainsSubstring("three loads"));
    CHECK(fit_load_indexes({1 * fF, 100 * fF, 101 * fF}) == std::array<std::size_t, 3>{0, 1, 2});
}

TEST_CASE("no study point is a fit point", "[study_points]") {
    const std::vector<CellSpec> cells = {
        cell("made_up_a", {2.8 * fF, 3.3 * fF, 3.9 * fF, 4.6 * fF, 5.45 * fF, 14.8 * fF, 78.2 * fF}),
        cell("made_up_b", {12.9 * fF, 15.2 * fF, 18 * fF, 26.4 * fF, 83.8 * fF, 390.6 * fF})};
    const auto steps = draw_study_steps(cells, 20261220);
    for (const auto& spec : cells) {
        const std::size_t fit_slew = fit_slew_index(spec.slews);
        for (const auto& step : steps)
            for (std::size_t c = 0; c < cells.size(); ++c) {
                if (cells[c].name != spec.name) continue;
                for (const std::size_t s : {std::size_t{0}, fit_slew, spec.slews.size() - 1})
                    for (const std::size_t l : fit_load_indexes(spec.loads)) {
                        const bool same_slew = std::abs(step.slew - spec.slews[s]) <= study_exclusion * spec.slews[s];
                        const bool same_load =
                            std::abs(step.loads[c] - spec.loads[l]) <= study_exclusion * spec.loads[l];
                        CHECK_FALSE((same_slew && same_load));
                    }
            }
    }
}
