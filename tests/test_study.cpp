#include <cmath>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "study/study.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double ps = 1e-12, fF = 1e-15, mA = 1e-3;
constexpr double vdd = 1.8;

SweepCurve square_law(double vt0, double beta) {
    SweepCurve curve;
    for (int k = 0; k <= 40; ++k) {
        const double v = vdd * k / 40;
        curve.gate.push_back(v);
        curve.current.push_back(v > vt0 ? 0.5 * beta * (v - vt0) * (v - vt0) : 0.0);
    }
    return curve;
}

// Four different stacks, so a swapped edge or swept gate gives another figure
CellStudy made_up_cell() {
    CellStudy cell;
    cell.name = "made_up";
    cell.family = "ebufn";
    cell.z_capacitance = 6 * fF;
    StackSweeps down, up;
    down.side = "pull_down";
    down.data = square_law(0.50, 2.0 * mA);
    down.enable = square_law(0.55, 1.5 * mA);
    up.side = "pull_up";
    up.data = square_law(0.60, 1.0 * mA);
    up.enable = square_law(0.65, 0.8 * mA);
    cell.stacks = {down, up};
    return cell;
}

StudyMeasure point(const std::string& arc, bool rise, double load) {
    StudyMeasure p;
    p.arc = arc;
    p.rise = rise;
    p.slew = 100 * ps;
    p.load = load;
    p.delay = 50 * ps;
    p.table_slew = 20 * ps;
    p.transition = 30 * ps;
    return p;
}

}  // namespace

TEST_CASE("the closed form by hand, from an index that is mostly Z capacitance", "[study]") {
    const CellStudy cell = made_up_cell();
    const CellFits fits = fit_cell(cell, vdd);
    CHECK(fits.at({"pull_down", "enable"}).vt0 == Catch::Approx(0.55).epsilon(1e-6));
    CHECK(fits.at({"pull_up", "data"}).beta == Catch::Approx(1.0 * mA).epsilon(1e-6));

    // Enable arc, falling output, index 10 fF of which 6 fF is Z, so C_L = 10 fF:
    // 2 C_L / (beta (VDD - Vt)) = 20 fF / (1.5 mA/V^2 x 1.25 V) = 10.6667 ps
    // (0.55 - 0.18) / 1.25 = 0.2960; ln((3.42 - 1.10) / 0.18) / 2 = ln(12.8889) / 2 = 1.2782
    // t_f = 10.6667 x 1.5742 = 16.791 ps (index less Z would give 6.72 ps, index plus Z 26.87 ps)
    const double fall = closed_form_transition(fits, point("enable", false, 10 * fF), vdd);
    CHECK(fall / ps == Catch::Approx(16.791).epsilon(2e-4));

    // Data arc, rising output: 20 fF / (1 mA/V^2 x 1.2 V) = 16.6667 ps
    // (0.6 - 0.18) / 1.2 = 0.3500; ln((3.42 - 1.2) / 0.18) / 2 = ln(12.3333) / 2 = 1.2562
    // t_r = 16.6667 x 1.6062 = 26.769 ps
    const double rise = closed_form_transition(fits, point("data", true, 10 * fF), vdd);
    CHECK(rise / ps == Catch::Approx(26.769).epsilon(2e-4));
}

TEST_CASE("a cell with a stack missing or a sweep that cannot be fitted fails", "[study]") {
    CellStudy cell = made_up_cell();
    cell.stacks.pop_back();
    CHECK_THROWS_WITH(fit_cell(cell, vdd), ContainsSubstring("no pull_up stack"));

    cell = made_up_cell();
    cell.stacks[0].enable.current.assign(cell.stacks[0].enable.current.size(), 0.0);
    CHECK_THROWS_WITH(fit_cell(cell, vdd), ContainsSubstring("pull_down stack, enable gate swept"));
}

TEST_CASE("the study fails for a refused cell or one the library lacks", "[study]") {
    StudyData data;
    data.kit = "sky130hd";
    data.corner = "tt_025C_1v80";
    data.vdd = vdd;
    CellStudy cell = made_up_cell();
    cell.points = {point("data", true, 10 * fF)};
    data.cells = {cell};
    data.refused = {"other_cell: its baseline missed"};
    Library empty;
    empty.name = "sky130hd__tt_025C_1v80";
    const StudyResult result = run_study(data, empty);
    REQUIRE(result.failures.size() == 2);
    CHECK_THAT(result.failures[0], ContainsSubstring("other_cell"));
    CHECK_THAT(result.failures[1], ContainsSubstring("made_up: not in the written library"));
    const std::string report = study_report(result, "uxtri study --kit sky130hd", "abc1234");
    CHECK_THAT(report, ContainsSubstring("Verdict: **FAIL**"));
    CHECK_THAT(report, ContainsSubstring("at commit abc1234"));
}
