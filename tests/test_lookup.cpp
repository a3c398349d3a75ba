#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "liberty/lookup.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double ps = 1e-12, fF = 1e-15;

// Uneven steps and a bend in both axes, so no two corners of a cell agree and a swapped
// axis or a wrong interval gives another answer.
Table made_up() {
    Table t;
    t.index_1 = {10 * ps, 30 * ps, 80 * ps, 170 * ps};
    t.index_2 = {2 * fF, 5 * fF, 11 * fF};
    t.values = {{30 * ps, 52 * ps, 95 * ps},
                {41 * ps, 66 * ps, 117 * ps},
                {70 * ps, 101 * ps, 168 * ps},
                {128 * ps, 170 * ps, 262 * ps}};
    return t;
}

double in_ps(double seconds) { return seconds / ps; }

}  // namespace

TEST_CASE("a point off the grid in both axes", "[lookup]") {
    // slew 50 ps in [30, 80]: dx = 20/50 = 0.4; load 3 fF in [2, 5]: dy = 1/3
    // 0.6*(2/3)*41 + 0.4*(2/3)*70 + 0.4*(1/3)*101 + 0.6*(1/3)*66 = 16.4 + 56/3 + 40.4/3 + 13.2
    const double expected = 16.4 + 56.0 / 3 + 40.4 / 3 + 13.2;
    CHECK(in_ps(lookup(made_up(), 50 * ps, 3 * fF)) == Catch::Approx(expected).epsilon(1e-12));
    CHECK(expected == Catch::Approx(61.7333333333));
}

TEST_CASE("a point in the last interval of each axis", "[lookup]") {
    // slew 120 ps in [80, 170]: dx = 40/90 = 4/9; load 8 fF in [5, 11]: dy = 1/2
    // (5/9)(1/2)*101 + (4/9)(1/2)*170 + (4/9)(1/2)*262 + (5/9)(1/2)*168 = 3073/18
    const double expected = 3073.0 / 18;
    CHECK(in_ps(lookup(made_up(), 120 * ps, 8 * fF)) == Catch::Approx(expected).epsilon(1e-12));
    CHECK(expected == Catch::Approx(170.7222222222));
}

TEST_CASE("a grid node gives its own value exactly", "[lookup]") {
    const Table t = made_up();
    CHECK(lookup(t, 80 * ps, 5 * fF) == t.values[2][1]);
    CHECK(lookup(t, 10 * ps, 2 * fF) == t.values[0][0]);
    CHECK(lookup(t, 170 * ps, 11 * fF) == t.values[3][2]);
    CHECK(lookup(t, 30 * ps, 11 * fF) == t.values[1][2]);
}

TEST_CASE("the load extrapolates up to the allowance past the last index", "[lookup]") {
    const Table t = made_up();
    const double allowance = 3 * fF;

    // slew 30 ps is a node, so only the load moves: 66 + (13.9 - 5)/6 * (117 - 66) = 66 + 75.65
    CHECK(in_ps(lookup(t, 30 * ps, 13.9 * fF, allowance)) == Catch::Approx(141.65).epsilon(1e-12));
    // right at the limit, slew 170 ps: dy = 9/6, (1 - 1.5)*170 + 1.5*262 = 308
    CHECK(in_ps(lookup(t, 170 * ps, 14 * fF, allowance)) == Catch::Approx(308).epsilon(1e-12));
    // off the grid in slew as well: slew 50 ps, dx = 0.4, load 14 fF, dy = 1.5
    // 0.6*(-0.5)*66 + 0.4*(-0.5)*101 + 0.4*1.5*168 + 0.6*1.5*117 = -19.8 - 20.2 + 100.8 + 105.3
    CHECK(in_ps(lookup(t, 50 * ps, 14 * fF, allowance)) == Catch::Approx(166.1).epsilon(1e-12));

    CHECK_THROWS_WITH(lookup(t, 30 * ps, 14.01 * fF, allowance),
                      ContainsSubstring("14.01 fF") && ContainsSubstring("past 14 fF"));
    CHECK_THROWS_AS(lookup(t, 30 * ps, 14 * fF * (1 + 1e-7), allowance), Error);
    CHECK_THROWS_AS(lookup(t, 30 * ps, 11.01 * fF), Error);
}

TEST_CASE("a load below the first index throws", "[lookup]") {
    CHECK_THROWS_WITH(lookup(made_up(), 30 * ps, 1.99 * fF, 3 * fF),
                      ContainsSubstring("1.99 fF") && ContainsSubstring("below"));
    CHECK(lookup(made_up(), 30 * ps, 2 * fF * (1 - 1e-10)) == Catch::Approx(41 * ps));
}

TEST_CASE("a slew just outside either end throws", "[lookup]") {
    const Table t = made_up();
    CHECK_THROWS_WITH(lookup(t, 9.99 * ps, 3 * fF), ContainsSubstring("9.99 ps") && ContainsSubstring("outside"));
    CHECK_THROWS_WITH(lookup(t, 170.01 * ps, 3 * fF, 3 * fF), ContainsSubstring("170 ps"));
    CHECK(lookup(t, 170 * ps * (1 + 1e-10), 2 * fF) == Catch::Approx(128 * ps));
}

TEST_CASE("a scalar table gives its value anywhere", "[lookup]") {
    Table t;
    t.scalar = true;
    t.values = {{7 * ps}};
    CHECK(lookup(t, 1e-9, 1e-12) == 7 * ps);
}

TEST_CASE("a table with index_1 only is looked up in slew", "[lookup]") {
    Table t;
    t.index_1 = {10 * ps, 30 * ps, 80 * ps};
    t.values = {{5 * fF, 9 * fF, 20 * fF}};
    // slew 50 ps in [30, 80]: 9 + 0.4 * 11
    CHECK(lookup(t, 50 * ps, 123 * fF) / fF == Catch::Approx(13.4).epsilon(1e-12));
    CHECK(lookup(t, 30 * ps, 0) == t.values[0][1]);
    CHECK_THROWS_AS(lookup(t, 81 * ps, 0), Error);

    Table one_per_row = t;
    one_per_row.values = {{5 * fF}, {9 * fF}, {20 * fF}};
    CHECK_THROWS_AS(lookup(one_per_row, 50 * ps, 0), Error);
}

TEST_CASE("an empty or misshapen table throws", "[lookup]") {
    CHECK_THROWS_WITH(lookup(Table{}, 30 * ps, 3 * fF), ContainsSubstring("empty"));

    Table short_row = made_up();
    short_row.values[2].pop_back();
    CHECK_THROWS_WITH(lookup(short_row, 30 * ps, 3 * fF), ContainsSubstring("row of 2 values"));

    Table missing_row = made_up();
    missing_row.values.pop_back();
    CHECK_THROWS_WITH(lookup(missing_row, 30 * ps, 3 * fF), ContainsSubstring("3 rows for 4 expected"));

    Table backwards = made_up();
    std::swap(backwards.index_2[0], backwards.index_2[1]);
    CHECK_THROWS_WITH(lookup(backwards, 30 * ps, 3 * fF), ContainsSubstring("index_2 is not strictly increasing"));

    Table no_index = made_up();
    no_index.index_1.clear();
    CHECK_THROWS_AS(lookup(no_index, 30 * ps, 3 * fF), Error);

    Table two_scalars;
    two_scalars.scalar = true;
    two_scalars.values = {{1 * ps, 2 * ps}};
    CHECK_THROWS_AS(lookup(two_scalars, 30 * ps, 3 * fF), Error);

    CHECK_THROWS_AS(lookup(made_up(), 30 * ps, 3 * fF, -1 * fF), Error);
}

TEST_CASE("a cell's output pin, arc and table are found by name", "[lookup]") {
    Cell cell;
    cell.name = "made_up_cell";
    Pin a;
    a.name = "A";
    a.direction = "input";
    Pin z;
    z.name = "Z";
    z.direction = "output";
    TimingArc arc;
    arc.timing_type = "three_state_enable";
    arc.cell_rise.values = {{1}};
    arc.cell_fall.values = {{2}};
    arc.rise_transition.values = {{3}};
    arc.fall_transition.values = {{4}};
    z.timing = {arc};

    CHECK_THROWS_AS(output_pin(cell), Error);
    cell.pins = {a, z};
    CHECK(output_pin(cell).name == "Z");
    cell.pins.push_back(z);
    CHECK_THROWS_WITH(output_pin(cell), ContainsSubstring("more than one output pin"));

    CHECK_THROWS_AS(arc_of_type(z, "combinational", cell.name), Error);
    const TimingArc& found = arc_of_type(z, "three_state_enable", cell.name);
    CHECK(timing_table(found, "delay", "rise").values[0][0] == 1);
    CHECK(timing_table(found, "delay", "fall").values[0][0] == 2);
    CHECK(timing_table(found, "slew", "rise").values[0][0] == 3);
    CHECK(timing_table(found, "slew", "fall").values[0][0] == 4);
}
