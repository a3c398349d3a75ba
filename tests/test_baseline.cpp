#include <cmath>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "study/baseline.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double ps = 1e-12, fF = 1e-15;

// Uneven steps and a bend in both axes, so no two corners of a cell agree.
Table made_up(double scale, double offset) {
    Table t;
    t.index_1 = {10 * ps, 30 * ps, 80 * ps, 170 * ps};
    t.index_2 = {2 * fF, 5 * fF, 11 * fF};
    t.values = {{30 * ps, 52 * ps, 95 * ps},
                {41 * ps, 66 * ps, 117 * ps},
                {70 * ps, 101 * ps, 168 * ps},
                {128 * ps, 170 * ps, 262 * ps}};
    for (auto& row : t.values)
        for (auto& v : row) v = scale * v + offset;
    return t;
}

// Each table of each arc differs from the others, so a swapped edge, quantity or arc shows.
Cell made_up_cell() {
    TimingArc data;
    data.related_pin = "A";
    data.timing_type = "combinational";
    data.cell_rise = made_up(1, 0);
    data.cell_fall = made_up(1, 7 * ps);
    data.rise_transition = made_up(0.5, 0);
    data.fall_transition = made_up(0.5, 3 * ps);
    TimingArc enable = data;
    enable.related_pin = "TE_B";
    enable.timing_type = "three_state_enable";
    enable.cell_rise = made_up(3, 0);
    enable.cell_fall = made_up(3, 11 * ps);
    Pin z;
    z.name = "Z";
    z.direction = "output";
    z.timing = {data, enable};
    Cell cell;
    cell.name = "made_up";
    cell.pins = {z};
    return cell;
}

StudyMeasure point(const std::string& arc, bool rise, double slew, double load, double delay, double table_slew) {
    StudyMeasure p;
    p.arc = arc;
    p.rise = rise;
    p.slew = slew;
    p.load = load;
    p.delay = delay;
    p.table_slew = table_slew;
    p.transition = table_slew / 0.6;
    return p;
}

double in_ps(double seconds) { return seconds / ps; }

// slew 50 ps in [30, 80], load 3 fF in [2, 5]: dx = 0.4, dy = 1/3
// 0.6*(2/3)*41 + 0.4*(2/3)*70 + 0.4*(1/3)*101 + 0.6*(1/3)*66 = 61.7333 ps
constexpr double off_grid = 16.4 + 56.0 / 3 + 40.4 / 3 + 13.2;

// slew 120 ps in the last interval [80, 170], load 8 fF in the last interval [5, 11]: dx = 4/9, dy = 1/2
// (5/9)(1/2)101 + (5/9)(1/2)168 + (4/9)(1/2)170 + (4/9)(1/2)262 = 170.7222 ps
constexpr double last_interval = (5.0 / 18) * (101 + 168) + (4.0 / 18) * (170 + 262);

}  // namespace

TEST_CASE("the baseline looks the table up off the grid in both axes and in the last interval", "[baseline]") {
    CHECK(off_grid == Catch::Approx(61.7333).epsilon(1e-5));
    CHECK(last_interval == Catch::Approx(170.7222).epsilon(1e-5));
    const Cell cell = made_up_cell();
    const auto rows = baseline_rows(cell, {point("data", true, 50 * ps, 3 * fF, 62 * ps, 31 * ps),
                                           point("data", false, 120 * ps, 8 * fF, 178 * ps, 88 * ps),
                                           point("enable", true, 120 * ps, 8 * fF, 500 * ps, 85 * ps),
                                           point("enable", false, 50 * ps, 3 * fF, 196 * ps, 33 * ps)});
    REQUIRE(rows.size() == 8);

    CHECK(rows[0].quantity == "delay");
    CHECK(in_ps(rows[0].table) == Catch::Approx(off_grid).epsilon(1e-9));
    CHECK(rows[1].quantity == "slew");
    CHECK(in_ps(rows[1].table) == Catch::Approx(0.5 * off_grid).epsilon(1e-9));
    CHECK(in_ps(rows[2].table) == Catch::Approx(last_interval + 7).epsilon(1e-9));
    CHECK(in_ps(rows[3].table) == Catch::Approx(0.5 * last_interval + 3).epsilon(1e-9));
    CHECK(in_ps(rows[4].table) == Catch::Approx(3 * last_interval).epsilon(1e-9));
    CHECK(in_ps(rows[6].table) == Catch::Approx(3 * off_grid + 11).epsilon(1e-9));
    for (const auto& row : rows) CHECK(row.problem.empty());

    // 62 against 61.73 passes; 178 against 177.72 passes; 500 against 512.17 is 2.4%, passes
    CHECK(rows[0].pass);
    CHECK(rows[2].pass);
    CHECK(rows[4].pass);
}

TEST_CASE("the baseline bound: 5% or 2 ps, just past each", "[baseline]") {
    const Cell cell = made_up_cell();
    // a delay of 512.17 ps: 5% is 25.6 ps
    const double table = 3 * last_interval * ps;
    auto judged = [&](double direct) {
        return baseline_rows(cell, {point("enable", true, 120 * ps, 8 * fF, direct, 85 * ps)}).front();
    };
    CHECK(judged(table / 1.0499).pass);
    CHECK_FALSE(judged(table / 1.0501).pass);
    CHECK(judged(table / 0.9501).pass);
    CHECK_FALSE(judged(table / 0.9499).pass);

    // near 30 ps the 2 ps floor is larger than 5%
    const double small = 30 * ps;
    auto near_corner = [&](double direct) {
        return baseline_rows(cell, {point("data", true, 10 * ps, 2 * fF, direct, 15 * ps)}).front();
    };
    CHECK(in_ps(near_corner(small).table) == Catch::Approx(30));
    CHECK(near_corner(small + 1.99 * ps).pass);
    CHECK_FALSE(near_corner(small + 2.01 * ps).pass);
    CHECK(near_corner(small - 1.99 * ps).pass);
    CHECK_FALSE(near_corner(small - 2.01 * ps).pass);
}

TEST_CASE("the worst baseline row is picked in either order", "[baseline]") {
    const Cell cell = made_up_cell();
    const auto small = point("data", true, 10 * ps, 2 * fF, 33 * ps, 15 * ps);      // 3 ps off, 1.5 of the bound
    const auto large = point("enable", true, 120 * ps, 8 * fF, 480 * ps, 85 * ps);  // 32.2 ps off, 1.34 of the bound
    for (const auto& order : {std::vector{small, large}, std::vector{large, small}}) {
        const auto rows = baseline_rows(cell, order);
        const auto& worst = worst_baseline_row(rows);
        CHECK(worst.cell == "made_up");
        CHECK(worst.point.arc == "data");
        CHECK(worst.quantity == "delay");
        CHECK(baseline_excess(worst) == Catch::Approx(1.5));
        // 30 ps in the table against 33 ps direct
        CHECK(describe_row(worst) ==
              "made_up: data arc, rise delay at 10.0 ps and 2.000 fF: 30.00 ps in the table against 33.00 ps direct "
              "(-3.00 ps, -9.09%)");
    }
    CHECK_THROWS_AS(worst_baseline_row({}), Error);
}

TEST_CASE("a point the table cannot give fails with its reason", "[baseline]") {
    Cell cell = made_up_cell();
    cell.pins[0].timing.pop_back();
    const auto rows = baseline_rows(cell, {point("enable", true, 50 * ps, 3 * fF, 150 * ps, 30 * ps),
                                           point("data", true, 200 * ps, 3 * fF, 150 * ps, 30 * ps)});
    REQUIRE(rows.size() == 4);
    CHECK_FALSE(rows[0].pass);
    CHECK_THAT(rows[0].problem, ContainsSubstring("three_state_enable"));
    CHECK_FALSE(rows[2].pass);
    CHECK_FALSE(rows[2].problem.empty());
    CHECK(worst_baseline_row(rows).problem == rows[0].problem);
    CHECK(describe_row(rows[0]) == "made_up: " + rows[0].problem);

    StudyMeasure garbled = point("data", true, 50 * ps, 3 * fF, std::nan(""), 30 * ps);
    CHECK_FALSE(baseline_rows(made_up_cell(), {garbled}).front().pass);
}
