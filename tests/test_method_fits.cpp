#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "methods/switching_charge.hpp"
#include "study/method_fits.hpp"

using namespace uxtri;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double ps = 1e-12, ns = 1e-9, fF = 1e-15, fC = 1e-15, uA = 1e-6, mA = 1e-3;
constexpr double vdd = 1.8;

SweepCurve square_law(double vt0, double beta, double off_current) {
    SweepCurve curve;
    for (int k = 0; k <= 40; ++k) {
        const double v = vdd * k / 40;
        curve.gate.push_back(v);
        curve.current.push_back(v > vt0 ? 0.5 * beta * (v - vt0) * (v - vt0) : off_current);
    }
    return curve;
}

// Charges into the copy's terminals as simulated, from n-sense figures; a p stack's are negated.
StackCharges charges(bool pull_up, double gate_on, double drain_on, double gate_off, double drain_off,
                     double both_off) {
    const double sign = pull_up ? -1 : 1;
    return {1 * ns, sign * gate_on, sign * drain_on, sign * gate_off, sign * drain_off, sign * both_off};
}

// Line t = R (C_int + C_load) + s S_in with C_load = index - Z, on a 3 x 3 grid
constexpr double line_r = 10e3, line_c = 5 * fF, line_s = 0.2, z_cap = 2 * fF;
constexpr double slews[] = {0.01 * ns, 0.17 * ns, 1.5 * ns};
constexpr double loads[] = {3 * fF, 15 * fF, 80 * fF};

double line_delay(double load, double slew) { return line_r * (line_c + load - z_cap) + line_s * slew; }

// Four different stacks and charges, so a swapped edge or gate gives another figure
CellStudy made_up_cell() {
    CellStudy cell;
    cell.name = "made_up";
    cell.family = "ebufn";
    cell.z_capacitance = z_cap;
    StackSweeps down, up;
    down.side = "pull_down";
    down.data = square_law(0.50, 2.0 * mA, 3e-12);
    down.enable = square_law(0.55, 1.5 * mA, 4e-12);
    down.data_charges = {charges(false, 2.0 * fC, -0.3 * fC, -0.2 * fC, 1.0 * fC, 0.6 * fC)};
    down.enable_charges = {charges(false, 2.4 * fC, -0.5 * fC, -0.1 * fC, 1.2 * fC, 0.6 * fC)};
    up.side = "pull_up";
    up.data = square_law(0.60, 1.0 * mA, 5e-12);
    up.enable = square_law(0.65, 0.8 * mA, 6e-12);
    up.data_charges = {charges(true, 3.0 * fC, -0.4 * fC, -0.3 * fC, 1.5 * fC, 0.9 * fC)};
    up.enable_charges = {charges(true, 3.3 * fC, -0.7 * fC, -0.2 * fC, 1.6 * fC, 0.9 * fC)};
    cell.stacks = {down, up};

    for (const char* arc : {"data", "enable"})
        for (const bool rise : {true, false})
            for (int s = 0; s < 3; ++s)
                for (int l = 0; l < 3; ++l)
                    cell.grid.push_back({arc, rise, s, l, slews[s], loads[l], line_delay(loads[l], slews[s]),
                                         1.25 * closed_form_transition(fit_cell(cell, vdd), arc, rise, loads[l], vdd)});
    return cell;
}

}  // namespace

TEST_CASE("switching charge of each edge by hand, from the charge runs of both stacks", "[methods]") {
    const CellStudy cell = made_up_cell();

    // Data arc, falling output: the pull-down switches, equation (1) gives
    // 2.0 - (-0.2) + 1.0 - (-0.3) = 3.5 fC, and the pull-up's Z end goes from on at its own rail
    // to off at the far one, 1.5 - (-0.4) = 1.9 fC, so Q_sw = 5.4 fC.
    const SwitchingFigures fall = switching_figures(cell, "data", false);
    CHECK(fall.own_charge / fC == Approx(3.5));
    CHECK(fall.charge / fC == Approx(5.4));
    CHECK(fall.on_current / uA == Approx(0.5 * 2.0e3 * 1.3 * 1.3));
    CHECK(fall.off_current == 5e-12);

    // Data arc, rising output: 3.0 + 0.3 + 1.5 + 0.4 = 5.2 fC, plus 1.0 + 0.3 = 1.3 fC of the pull-down
    const SwitchingFigures rise = switching_figures(cell, "data", true);
    CHECK(rise.own_charge / fC == Approx(5.2));
    CHECK(rise.charge / fC == Approx(6.5));
    CHECK(rise.off_current == 3e-12);

    // Enable arc, falling output: 2.4 + 0.1 + 1.2 + 0.5 = 4.2 fC, and the pull-up is off at both
    // ends, so its Z end adds only the 0.9 fC of its run with both gates off
    const SwitchingFigures enable_fall = switching_figures(cell, "enable", false);
    CHECK(enable_fall.charge / fC == Approx(5.1));
    CHECK(enable_fall.on_current / uA == Approx(0.5 * 1.5e3 * 1.25 * 1.25));
    CHECK(enable_fall.off_current == 6e-12);
}

TEST_CASE("the fits of one edge recover the line, the slew term and both constants", "[methods]") {
    const CellStudy cell = made_up_cell();
    const EdgeFits edge = fit_edge(cell, fit_cell(cell, vdd), "", "data", false, vdd);
    CHECK(edge.failures.empty());
    REQUIRE(edge.fit_set.size() == 3);
    CHECK(edge.fit_set[0].slew == slews[1]);
    REQUIRE(edge.slew_set.size() == 6);

    // At the fit slew the slew term is a constant, so the plain line holds it in C_int:
    // C_int = 5 fF + 0.2 x 0.17 ns / 10 kohm = 5 + 3.4 = 8.4 fF
    REQUIRE(edge.load_line);
    CHECK(edge.load_line->resistance == Approx(line_r));
    CHECK(edge.load_line->intrinsic / fF == Approx(8.4));
    REQUIRE(edge.load_slew_line);
    CHECK(edge.load_slew_line->resistance == Approx(line_r));
    CHECK(edge.load_slew_line->intrinsic / fF == Approx(5.0));
    CHECK(edge.load_slew_line->slew_coefficient == Approx(line_s));

    // the transitions are 1.25 times the closed form's
    REQUIRE(edge.closed_form_scale);
    CHECK(*edge.closed_form_scale == Approx(1.25));

    // k = sum(p d) / sum(p^2) over the fit set
    REQUIRE(edge.switching_scale);
    double pd = 0, pp = 0;
    for (const double load : loads) {
        const double p = switching_delay(vdd, effective_load(5.4 * fC, vdd, load - z_cap), edge.switching->on_current,
                                         edge.switching->off_current);
        pd += p * line_delay(load, slews[1]);
        pp += p * p;
    }
    CHECK(*edge.switching_scale == Approx(pd / pp));
}

TEST_CASE("a prediction takes the index less Z as C_load, and the closed form the index itself", "[methods]") {
    const CellStudy cell = made_up_cell();
    const EdgeFits edge = fit_edge(cell, fit_cell(cell, vdd), "", "data", false, vdd);
    // 10 kohm x (8.4 fF + 20 fF - 2 fF) = 264 ps; the index itself as C_load would give 284 ps
    CHECK(*predict(edge, Method::load_line, cell, 20 * fF, 0.4 * ns, vdd) / ps == Approx(264));
    // 10 kohm x (5 + 18) fF + 0.2 x 400 ps = 310 ps
    CHECK(*predict(edge, Method::load_slew_line, cell, 20 * fF, 0.4 * ns, vdd) / ps == Approx(310));
    // C_L = 5.4 fC / 1.8 V + 18 fF = 21 fF, t_d = 1.8 V x 21 fF / (1.69 mA - 5 pA) = 22.367 ps
    CHECK(*predict(edge, Method::switching_charge, cell, 20 * fF, 0.4 * ns, vdd) / ps == Approx(22.367).epsilon(1e-4));
    CHECK(*predict(edge, Method::switching_scaled, cell, 20 * fF, 0.4 * ns, vdd) ==
          Approx(*edge.switching_scale * *predict(edge, Method::switching_charge, cell, 20 * fF, 0.4 * ns, vdd)));
    CHECK(*predict(edge, Method::closed_form_scaled, cell, 20 * fF, 0.4 * ns, vdd) ==
          Approx(1.25 * closed_form_transition(fit_cell(cell, vdd), "data", false, 20 * fF, vdd)));
}

TEST_CASE("a fit that fails fails that method of the edge by name and the others go on", "[methods]") {
    // delays that fall with the load give R < 0
    CellStudy cell = made_up_cell();
    for (auto& g : cell.grid) g.delay = 500 * ps - 2e3 * g.load;
    EdgeFits edge = fit_edge(cell, fit_cell(cell, vdd), "", "enable", true, vdd);
    REQUIRE(edge.failures.count(Method::load_line));
    CHECK_THAT(edge.failures.at(Method::load_line), ContainsSubstring("made_up: enable arc, rise edge"));
    CHECK(edge.failures.count(Method::load_slew_line));
    CHECK_FALSE(predict(edge, Method::load_line, cell, 20 * fF, 0.4 * ns, vdd));
    CHECK(edge.switching);
    CHECK(edge.closed_form_scale);

    // a stack without its charge runs fails the switching charge alone
    cell = made_up_cell();
    cell.stacks[1].enable_charges.clear();
    edge = fit_edge(cell, fit_cell(cell, vdd), "", "enable", true, vdd);
    CHECK_THAT(edge.failures.at(Method::switching_charge), ContainsSubstring("no charge run"));
    CHECK(edge.failures.count(Method::switching_scaled));
    CHECK(edge.load_line);

    // a square-law fit that failed carries its reason to both closed-form rows
    edge = fit_edge(made_up_cell(), std::nullopt, "made_up: pull_up stack, data gate swept: garbled", "data", true,
                    vdd);
    CHECK_THAT(edge.failures.at(Method::closed_form_scaled), ContainsSubstring("garbled"));
    CHECK(edge.failures.count(Method::closed_form));
    CHECK(edge.switching_scale);
}

TEST_CASE("an edge with too few grid slews or none fails every method", "[methods]") {
    CellStudy cell = made_up_cell();
    std::erase_if(cell.grid, [](const GridMeasure& g) { return g.slew == slews[2]; });
    const EdgeFits edge = fit_edge(cell, fit_cell(cell, vdd), "", "data", true, vdd);
    CHECK(edge.failures.size() == std::size(all_methods));
    CHECK_THAT(edge.failures.at(Method::load_line), ContainsSubstring("three slews"));

    cell.grid.clear();
    CHECK(fit_edge(cell, fit_cell(cell, vdd), "", "data", true, vdd).failures.size() == std::size(all_methods));
}

TEST_CASE("a switching charge that is not positive fails", "[methods]") {
    CellStudy cell = made_up_cell();
    cell.stacks[0].data_charges = {charges(false, -2.0 * fC, 0.3 * fC, 0.2 * fC, -1.0 * fC, 0)};
    CHECK_THROWS_AS(switching_figures(cell, "data", false), Error);
}

TEST_CASE("a fitted threshold outside the closed form's range fails both closed-form rows by name", "[methods]") {
    CellStudy cell = made_up_cell();
    cell.stacks[0].data = square_law(-0.05, 2.0 * mA, 3e-12);
    const EdgeFits edge = fit_edge(cell, fit_cell(cell, vdd), "", "data", false, vdd);
    CHECK_THAT(edge.failures.at(Method::closed_form), ContainsSubstring("made_up: data arc, fall edge") &&
                                                          ContainsSubstring("not positive"));
    CHECK(edge.failures.count(Method::closed_form_scaled));
    CHECK_FALSE(predict(edge, Method::closed_form, cell, 20 * fF, 0.4 * ns, vdd));
    CHECK(edge.load_line);
    CHECK(edge.switching_scale);
}

TEST_CASE("a fitted threshold below 0.1 VDD takes the closed form's linear branch", "[methods]") {
    CellStudy cell = made_up_cell();
    cell.stacks[0].data = square_law(0.05, 2.0 * mA, 3e-12);
    const EdgeFits edge = fit_edge(cell, fit_cell(cell, vdd), "", "data", false, vdd);
    CHECK_FALSE(edge.failures.count(Method::closed_form));
    CHECK_FALSE(edge.failures.count(Method::closed_form_scaled));
    const auto predicted = predict(edge, Method::closed_form, cell, 20 * fF, 0.4 * ns, vdd);
    REQUIRE(predicted);
    CHECK(*predicted > 0);
}

TEST_CASE("an off current at or above the on current fails both switching-charge rows by name", "[methods]") {
    CellStudy cell = made_up_cell();
    // data fall: I_on is the pull-down's 1.69 mA, I_off the pull-up's first sweep point
    cell.stacks[1].data.current.front() = 1.70 * mA;
    const EdgeFits edge = fit_edge(cell, fit_cell(cell, vdd), "", "data", false, vdd);
    CHECK_THAT(edge.failures.at(Method::switching_charge), ContainsSubstring("not above I_off"));
    CHECK(edge.failures.count(Method::switching_scaled));
    CHECK_FALSE(predict(edge, Method::switching_charge, cell, 20 * fF, 0.4 * ns, vdd));

    cell.stacks[1].data.current.front() = 1.68 * mA;
    CHECK(fit_edge(cell, fit_cell(cell, vdd), "", "data", false, vdd).switching_scale);
}
