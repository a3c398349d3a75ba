#include <algorithm>
#include <limits>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/characterise.hpp"
#include "error.hpp"
#include "liberty/lookup.hpp"
#include "liberty/writer.hpp"
#include "recheck/between.hpp"
#include "study/between_verdict.hpp"
#include "util/text.hpp"

#include "session_bench.hpp"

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

// A written cell of the made-up kind: only the delay and slew tables of both arcs, every corner of
// every table a different value
Cell written_cell(const std::string& name, const std::vector<double>& slews, const std::vector<double>& loads) {
    Cell cell;
    cell.name = name;
    Pin z;
    z.name = "Z";
    z.direction = "output";
    double value = 100 * ps;
    for (const std::string type : {"combinational", "three_state_enable"}) {
        TimingArc arc;
        arc.related_pin = type == "combinational" ? "A" : "TE_B";
        arc.timing_type = type;
        for (Table* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition}) {
            table->index_1 = slews;
            table->index_2 = loads;
            table->values.assign(slews.size(), std::vector<double>(loads.size()));
            for (auto& row : table->values)
                for (auto& entry : row) entry = (value += 7 * ps);
        }
        z.timing.push_back(arc);
    }
    cell.pins.push_back(z);
    return cell;
}

BetweenRow row_of(const std::string& cell, double share) {
    BetweenRow row;
    row.cell = cell;
    row.arc = "A-Z combinational";
    row.quantity = "delay";
    row.edge = "rise";
    row.share = share;
    return row;
}

std::string results_text(const Results& results) {
    std::string text;
    for (const auto& [key, value] : results.values) text += fmt::format("{} = {:.10e}\n", key, value);
    return text;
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

TEST_CASE("the centre of a grid cell is the geometric mean on both axes", "[between][centres]") {
    const BetweenPoints centres = grid_centres(made_up_grid());
    // sqrt(10 x 40) = 20, sqrt(40 x 150) = 77.46, sqrt(150 x 420) = 251.0, sqrt(420 x 700) = 542.2,
    // sqrt(700 x 1300) = 953.9
    REQUIRE(centres.slews.size() == 5);
    CHECK(centres.slews[0] / ps == Approx(20));
    CHECK(centres.slews[1] / ps == Approx(77.4597));
    CHECK(centres.slews[4] / ps == Approx(953.939));
    // sqrt(3 x 4.4) = 3.633, sqrt(20 x 61) = 34.93
    REQUIRE(centres.loads.size() == 4);
    CHECK(centres.loads[0] / fF == Approx(3.63318));
    CHECK(centres.loads[3] / fF == Approx(34.9285));
    // the arithmetic midpoint of the last load interval would be 40.5 fF
    CHECK(centres.loads[3] / fF < 40);
}

TEST_CASE("a grid of one point on an axis has no grid cell", "[between][centres]") {
    CellSpec one_slew = made_up_grid();
    one_slew.slews = {150 * ps};
    CHECK_THROWS_WITH(grid_centres(one_slew), ContainsSubstring("made_up_ebufn") && ContainsSubstring("1 slews") &&
                                                  ContainsSubstring("needs two"));
    CellSpec one_load = made_up_grid();
    one_load.loads = {9 * fF};
    CHECK_THROWS_WITH(grid_centres(one_load), ContainsSubstring("1 loads"));

    CellSpec two = made_up_grid();
    two.slews = {10 * ps, 40 * ps};
    two.loads = {3 * fF, 4.4 * fF};
    const BetweenPoints centres = grid_centres(two);
    CHECK(centres.slews.size() == 1);
    CHECK(centres.loads.size() == 1);

    CellSpec unsorted = made_up_grid();
    std::swap(unsorted.slews[2], unsorted.slews[3]);
    CHECK_THROWS_WITH(grid_centres(unsorted), ContainsSubstring("do not increase"));
}

TEST_CASE("the share of the bound is 5% above 40 ps and 2 ps below", "[between][centres]") {
    // 100 ps allows 5 ps
    CHECK(bound_share(104 * ps, 100 * ps) == Approx(0.8));
    CHECK(bound_share(96 * ps, 100 * ps) == Approx(0.8));
    CHECK(bound_share(105 * ps, 100 * ps) == Approx(1.0));
    // 10 ps allows 2 ps
    CHECK(bound_share(11.6 * ps, 10 * ps) == Approx(0.8));
    CHECK(bound_share(8 * ps, 10 * ps) == Approx(1.0));
    // a negative delay allows 2 ps too
    CHECK(bound_share(-4 * ps, -5 * ps) == Approx(0.5));
}

TEST_CASE("the 0.8 mark and the bound, just inside and just past, in both directions", "[between][centres]") {
    for (const double sign : {1.0, -1.0}) {
        BetweenRow row;
        row.direct = 100 * ps;
        row.table = row.direct + sign * 3.99 * ps;
        row.share = bound_share(row.table, row.direct);
        CHECK(rows_past({row}, centre_mark).empty());
        row.table = row.direct + sign * 4.01 * ps;
        row.share = bound_share(row.table, row.direct);
        CHECK(rows_past({row}, centre_mark).size() == 1);
        CHECK(row.pass());

        row.table = row.direct + sign * 4.99 * ps;
        row.share = bound_share(row.table, row.direct);
        CHECK(row.pass());
        row.table = row.direct + sign * 5.01 * ps;
        row.share = bound_share(row.table, row.direct);
        CHECK_FALSE(row.pass());
    }
}

TEST_CASE("two cells with unequal misses are ranked the same in both orders", "[between][centres]") {
    const BetweenRow small = row_of("cell_b", 0.85), large = row_of("cell_a", 1.2);
    for (const auto& rows : {std::vector<BetweenRow>{small, large}, std::vector<BetweenRow>{large, small}}) {
        const auto past = rows_past(rows, centre_mark);
        REQUIRE(past.size() == 2);
        CHECK(past[0].cell == "cell_a");
        CHECK(past[1].cell == "cell_b");
    }
    // equal shares go by name, and a row with a problem ranks first
    BetweenRow broken = row_of("cell_z", 0);
    broken.problem = "no table";
    const BetweenRow twin = row_of("cell_c", 1.2);
    for (const auto& rows : {std::vector<BetweenRow>{twin, large, broken}, std::vector<BetweenRow>{broken, large, twin}}) {
        const auto past = rows_past(rows, centre_mark);
        REQUIRE(past.size() == 3);
        CHECK(past[0].cell == "cell_z");
        CHECK(past[1].cell == "cell_a");
        CHECK(past[2].cell == "cell_c");
    }
}

TEST_CASE("a centre is looked up off the grid in both axes, in the last interval too", "[between][centres]") {
    const std::vector<double> slews = {10 * ps, 40 * ps, 150 * ps}, loads = {3 * fF, 4.4 * fF, 9 * fF};
    const Cell written = written_cell("made_up_ebufn", slews, loads);
    CellSpec spec = made_up_grid();
    spec.slews = slews;
    spec.loads = loads;
    const BetweenPoints centres = grid_centres(spec);

    // the direct cell holds the written table's own bilinear value at the last interval's centre
    // in both axes, and 3 ps more than it elsewhere
    Cell direct = written_cell("made_up_ebufn", centres.slews, centres.loads);
    const Table& rise = written.pins[0].timing[0].cell_rise;
    const double s = centres.slews[1], l = centres.loads[1];
    const double u = (s - slews[1]) / (slews[2] - slews[1]), v = (l - loads[1]) / (loads[2] - loads[1]);
    const double by_hand = (1 - u) * (1 - v) * rise.values[1][1] + u * (1 - v) * rise.values[2][1] +
                           (1 - u) * v * rise.values[1][2] + u * v * rise.values[2][2];
    Table& direct_rise = direct.pins[0].timing[0].cell_rise;
    direct_rise.values = {{0, 0}, {0, by_hand}};
    direct_rise.values[0][0] = lookup(rise, centres.slews[0], centres.loads[0]) + 3 * ps;
    direct_rise.values[0][1] = lookup(rise, centres.slews[0], centres.loads[1]) + 3 * ps;
    direct_rise.values[1][0] = lookup(rise, centres.slews[1], centres.loads[0]) + 3 * ps;

    const auto rows = compare_tables(direct, written, centres);
    REQUIRE(rows.size() == 8 * 2 * 2);
    const BetweenRow& last = rows[3];
    CHECK(last.arc == "A-Z combinational");
    CHECK(last.quantity == "delay");
    CHECK(last.edge == "rise");
    CHECK(last.slew_index == 1);
    CHECK(last.load_index == 1);
    CHECK(last.table / ps == Approx(by_hand / ps).epsilon(1e-9));
    CHECK(last.share == Approx(0).margin(1e-6));
    // 3 ps against about 140 ps is 0.43 of the bound
    CHECK(rows[0].share == Approx(3 * ps / (0.05 * rows[0].direct)));
    CHECK(rows[0].share > 0.3);
}

TEST_CASE("a written cell without an arc fails its rows by name", "[between][centres]") {
    const std::vector<double> slews = {10 * ps, 40 * ps}, loads = {3 * fF, 4.4 * fF};
    Cell written = written_cell("made_up_ebufn", slews, loads);
    written.pins[0].timing.pop_back();
    CellSpec spec = made_up_grid();
    spec.slews = slews;
    spec.loads = loads;
    const BetweenPoints centres = grid_centres(spec);
    const auto rows = compare_tables(written_cell("made_up_ebufn", centres.slews, centres.loads), written, centres);
    REQUIRE(rows.size() == 8);
    CHECK(rows[0].pass() == (rows[0].share <= 1));
    for (std::size_t k = 4; k < 8; ++k) {
        CHECK_FALSE(rows[k].pass());
        CHECK_THAT(rows[k].problem, ContainsSubstring("three_state_enable"));
    }
}

TEST_CASE("a missing or garbled result line fails the sweep by name", "[between][centres]") {
    namespace bench = uxtri::testing::session_bench;
    const bench::Bench grid;
    const CellOutcome outcome = grid.run();
    REQUIRE(outcome.cell);
    const Cell written = *outcome.cell;

    // the session of the centres, from a results file in its run folder
    SessionSetup setup = bench::ebufn_setup();
    const BetweenPoints centres = grid_centres(setup.cells[0].spec);
    setup.cells[0].spec.slews = centres.slews;
    setup.cells[0].spec.loads = centres.loads;
    setup.gate_checks = setup.pin_charge = false;
    const bench::Bench session(setup);
    const SessionPlan plan = build_session(UXTRI_ROOT, setup);
    const auto folder = std::filesystem::temp_directory_path() / "uxtri_between_results";
    std::filesystem::create_directories(folder);
    SessionRun run;
    run.setup = setup;
    run.areas = {11.26};

    write_file_atomic(folder / "results.txt", results_text(session.results));
    read_session(folder, plan, {}, run);
    BetweenResult whole;
    judge_session(run, {&written}, whole);
    CHECK(whole.refusals.empty());
    CHECK(whole.rows.size() == 8);
    CHECK(whole.points == 8);

    Results short_of_one = session.results;
    const std::string dropped = table_key(0, "enable", "rise", "delay", 0, 0);
    REQUIRE(short_of_one.values.erase(dropped) == 1);
    write_file_atomic(folder / "results.txt", results_text(short_of_one));
    read_session(folder, plan, {}, run);
    BetweenResult missing;
    judge_session(run, {&written}, missing);
    REQUIRE(missing.refusals.size() == 1);
    CHECK_THAT(missing.refusals[0], ContainsSubstring("sky130_fd_sc_hd__ebufn_1"));
    CHECK(missing.rows.empty());
    CHECK(missing.points == 8);
    CHECK(missing.passed() == 0);

    std::string garbled = results_text(session.results);
    garbled.insert(garbled.find('\n') + 1, "c0_enable_rise_delay_s0_l0 = 1.2.3e-10\n");
    write_file_atomic(folder / "results.txt", garbled);
    CHECK_THROWS_WITH(read_session(folder, plan, {}, run), ContainsSubstring("results.txt") && ContainsSubstring("2"));
    std::filesystem::remove(folder / "results.txt");
    CHECK_THROWS_AS(read_session(folder, plan, {}, run), Error);
    std::filesystem::remove_all(folder);
}

TEST_CASE("the committed fixed cases lie inside their grids", "[between][kit_config]") {
    const KitConfig config = load_kit_config(UXTRI_ROOT, "sg13g2");
    REQUIRE_FALSE(config.between_cases.empty());
    for (const auto& point : config.between_cases) {
        const CellSpec spec = config.cell(point.cell, point.corner);
        CHECK(point.slew > spec.slews.front());
        CHECK(point.load < spec.loads.back());
    }
}

TEST_CASE("the curvature along each axis gives its part of the error at a centre", "[between][centres]") {
    // f = 3 + 2 s^2 + 5 l + 0.5 s l + 4 l^2 in ns and pF: the bilinear lookup less f is the sum of
    // the two axes' parts exactly, because the cross term interpolates without error
    const auto f = [](double s, double l) { return 3 + 2 * s * s + 5 * l + 0.5 * s * l + 4 * l * l; };
    Table table;
    table.index_1 = {0.1, 0.4, 1.0, 1.8};
    table.index_2 = {0.01, 0.05, 0.2};
    for (const double s : table.index_1) {
        table.values.emplace_back();
        for (const double l : table.index_2) table.values.back().push_back(f(s, l));
    }

    for (const auto& [i, j] : {std::pair<std::size_t, std::size_t>{0, 0}, {1, 1}, {2, 1}}) {
        const double s = std::sqrt(table.index_1[i] * table.index_1[i + 1]);
        const double l = std::sqrt(table.index_2[j] * table.index_2[j + 1]);
        const AxisErrors parts = axis_errors(table, i, j, s, l);
        INFO("grid cell " << i << ", " << j);
        // 2 s^2 gives a chord 2 (s - a) (b - s) above it, 4 l^2 one 4 (l - c) (d - l) above
        CHECK(parts.slew == Approx(2 * (s - table.index_1[i]) * (table.index_1[i + 1] - s)));
        CHECK(parts.load == Approx(4 * (l - table.index_2[j]) * (table.index_2[j + 1] - l)));
        CHECK(lookup(table, s, l) - f(s, l) == Approx(parts.slew + parts.load));
    }

    // the same curvature on the other axis swaps the parts
    Table swapped;
    swapped.index_1 = {0.1, 0.4, 1.0};
    swapped.index_2 = {0.1, 0.4, 1.0};
    for (const double s : swapped.index_1) {
        swapped.values.emplace_back();
        for (const double l : swapped.index_2) swapped.values.back().push_back(s * s + 3 * l);
    }
    const AxisErrors by_slew = axis_errors(swapped, 1, 1, 0.6, 0.6);
    CHECK(by_slew.slew == Approx(0.2 * 0.4));
    CHECK(by_slew.load == Approx(0).margin(1e-12));
    Table transposed = swapped;
    for (std::size_t a = 0; a < 3; ++a)
        for (std::size_t b = 0; b < 3; ++b) transposed.values[a][b] = swapped.values[b][a];
    const AxisErrors by_load = axis_errors(transposed, 1, 1, 0.6, 0.6);
    CHECK(by_load.load == Approx(0.2 * 0.4));
    CHECK(by_load.slew == Approx(0).margin(1e-12));

    // an axis of two points has no curvature to tell, and a grid cell off the table fails
    Table two = table;
    two.index_2 = {0.01, 0.05};
    for (auto& row : two.values) row.pop_back();
    CHECK(std::isnan(axis_errors(two, 0, 0, 0.2, 0.02).load));
    CHECK_FALSE(std::isnan(axis_errors(two, 0, 0, 0.2, 0.02).slew));
    CHECK_THROWS_WITH(axis_errors(table, 3, 0, 2.0, 0.02), ContainsSubstring("not inside"));
    CHECK_THROWS_AS(axis_errors(table, 0, 2, 0.2, 0.3), Error);
}

TEST_CASE("the axis with the larger part splits first, in either order and either sign", "[between][centres]") {
    constexpr double nan = std::numeric_limits<double>::quiet_NaN();
    CHECK(load_splits_first({-0.42 * ps, -5.54 * ps}));
    CHECK_FALSE(load_splits_first({-5.54 * ps, -0.42 * ps}));
    CHECK(load_splits_first({0.3 * ps, -0.9 * ps}));
    CHECK_FALSE(load_splits_first({-0.9 * ps, 0.3 * ps}));
    // equal parts keep the slew first, and an axis with no estimate gives way to the other
    CHECK_FALSE(load_splits_first({1 * ps, 1 * ps}));
    CHECK(load_splits_first({nan, 0.1 * ps}));
    CHECK_FALSE(load_splits_first({0.1 * ps, nan}));
}

TEST_CASE("a between verdict reads back, and a garbled or disagreeing one fails", "[between]") {
    BetweenVerdict verdict;
    verdict.library = "build/liberty/sky130hd/sky130hd__tt_025C_1v80.lib";
    verdict.library_sha256 = std::string(64, 'e');
    verdict.points = 136;
    verdict.passed = 136;
    verdict.worst_share = 0.612;
    verdict.worst = "sky130_fd_sc_hd__einvn_4's data arc, rise delay at 1310.3 ps and 7.633 fF";
    const std::string text = write_between_verdict(verdict);
    const BetweenVerdict back = parse_between_verdict(text, "verdict.txt");
    CHECK(back.pass());
    CHECK(back.points == 136);
    CHECK(back.worst_share == Approx(0.612));
    CHECK(back.worst == verdict.worst);
    CHECK_THAT(text, ContainsSubstring("verdict = pass\n"));

    // one point short, one refusal, a failed run
    BetweenVerdict short_one = verdict;
    short_one.passed = 135;
    CHECK_FALSE(parse_between_verdict(write_between_verdict(short_one), "v").pass());
    BetweenVerdict refused = verdict;
    refused.refusals = 1;
    CHECK_FALSE(refused.pass());
    BetweenVerdict failed;
    failed.library_sha256 = "none";
    failed.error = "library build/liberty/x.lib is missing";
    CHECK_FALSE(parse_between_verdict(write_between_verdict(failed), "v").pass());
    CHECK_FALSE(BetweenVerdict{}.pass());

    const auto edited = [&](const std::string& from, const std::string& to) {
        std::string copy = text;
        const auto at = copy.find(from);
        REQUIRE(at != std::string::npos);
        return copy.replace(at, from.size(), to);
    };
    CHECK_THROWS_WITH(parse_between_verdict(edited("verdict = pass", "verdict = fail"), "v.txt"),
                      ContainsSubstring("disagrees with its figures"));
    CHECK_THROWS_WITH(parse_between_verdict(edited("passed = 136", "passed = 13x"), "v.txt"),
                      ContainsSubstring("v.txt: passed = '13x' is not a count"));
    CHECK_THROWS_WITH(parse_between_verdict(edited("passed = 136", "passed = 137"), "v.txt"),
                      ContainsSubstring("137 passed of 136"));
    CHECK_THROWS_WITH(parse_between_verdict(edited("points = 136\n", ""), "v.txt"), ContainsSubstring("no 'points'"));
    CHECK_THROWS_WITH(parse_between_verdict(edited("points = 136", "points 136"), "v.txt"),
                      ContainsSubstring("not a 'key = value' line"));
    CHECK_THROWS_WITH(parse_between_verdict(text + "colour = red\n", "v.txt"), ContainsSubstring("unknown key 'colour'"));
    CHECK_THROWS_WITH(parse_between_verdict(edited(std::string(64, 'e'), "none"), "v.txt"),
                      ContainsSubstring("is not a SHA-256"));
    CHECK_THROWS_WITH(parse_between_verdict("", "v.txt"), ContainsSubstring("no 'library' line"));
}

TEST_CASE("a between row in words names its figures and its share", "[between]") {
    BetweenRow row;
    row.cell = "sg13g2_einvn_4";
    row.arc = "enable arc";
    row.quantity = "delay";
    row.edge = "rise";
    row.slew = 176.0e-12;
    row.load = 18.698e-15;
    row.table = 45.59e-12;
    row.direct = 45.93e-12;
    row.share = bound_share(row.table, row.direct);
    row.fixed_case = true;
    // 0.34 ps against 2.2965 ps (5% of 45.93 ps)
    CHECK(row.share == Approx(0.34 / 2.2965).epsilon(1e-3));
    CHECK(describe_between_row(row) ==
          "sg13g2_einvn_4's enable arc, rise delay at 176.0 ps and 18.698 fF (fixed case): 45.59 ps in the table "
          "against 45.93 ps direct (-0.34 ps, -0.74%, 0.148 of the bound)");
}
