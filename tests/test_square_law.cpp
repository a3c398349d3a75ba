#include <cmath>
#include <limits>
#include <vector>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "methods/square_law.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double vdd = 1.8, vt0 = 0.45, beta = 1.2e-3;

double law(double gate, double threshold = vt0) {
    const double overdrive = std::max(gate - threshold, 0.0);
    return beta / 2 * overdrive * overdrive;
}

std::vector<double> currents(const std::vector<double>& gates, double threshold = vt0) {
    std::vector<double> out;
    for (double gate : gates) out.push_back(law(gate, threshold));
    return out;
}

// 0 to 1.8 V in 45 mV steps, 21 of them from 0.9 V up
std::vector<double> full_sweep() {
    std::vector<double> gates;
    for (int i = 0; i <= 40; ++i) gates.push_back(i * vdd / 40);
    return gates;
}

}  // namespace

TEST_CASE("a square-law sweep gives back its Vt0 and beta", "[square]") {
    const auto gates = full_sweep();
    const SquareLawFit fit = fit_square_law(gates, currents(gates), vdd);
    CHECK(fit.points == 21);
    CHECK(fit.vt0 == Catch::Approx(vt0).epsilon(1e-9));
    CHECK(fit.beta == Catch::Approx(beta).epsilon(1e-9));
}

TEST_CASE("points below VDD/2 off the square law leave the fit alone", "[square]") {
    const auto gates = full_sweep();
    const SquareLawFit clean = fit_square_law(gates, currents(gates), vdd);

    // a subthreshold tail and a bump below 0.9 V
    auto bent = currents(gates);
    for (std::size_t i = 0; i < gates.size(); ++i)
        if (gates[i] < 0.85) bent[i] = 1e-9 * std::exp(gates[i] / 0.04);
    bent[5] = 1e-3;

    const SquareLawFit fit = fit_square_law(gates, bent, vdd);
    CHECK(fit.points == clean.points);
    CHECK(fit.vt0 == clean.vt0);
    CHECK(fit.beta == clean.beta);
}

TEST_CASE("the square-law window takes a point 0.5 nV past either end and not one 2 nV past", "[square]") {
    for (double shift : {-0.5e-9, -2e-9}) {
        const std::vector<double> gates = {0.3, 0.6, 0.9 + shift, 1.0, 1.2, 1.4, 1.6, 1.8};
        CHECK(fit_square_law(gates, currents(gates), vdd).points == (shift > -1e-9 ? 6 : 5));
    }
    for (double shift : {0.5e-9, 2e-9}) {
        const std::vector<double> gates = {0.3, 0.9, 1.0, 1.2, 1.4, 1.6, 1.7, 1.8 + shift};
        CHECK(fit_square_law(gates, currents(gates), vdd).points == (shift < 1e-9 ? 7 : 6));
    }
}

TEST_CASE("four points in the square-law window are too short and five are enough", "[square]") {
    std::vector<double> gates = {0.2, 0.5, 1.0, 1.2, 1.4, 1.6};
    CHECK_THROWS_WITH(fit_square_law(gates, currents(gates), vdd),
                      ContainsSubstring("only 4 points") && ContainsSubstring("too short"));

    gates.push_back(1.8);
    const SquareLawFit fit = fit_square_law(gates, currents(gates), vdd);
    CHECK(fit.points == 5);
    CHECK(fit.vt0 == Catch::Approx(vt0).epsilon(1e-9));
    CHECK(fit.beta == Catch::Approx(beta).epsilon(1e-9));
}

TEST_CASE("a garbled square-law sweep throws", "[square]") {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    const auto gates = full_sweep();
    const auto good = currents(gates);

    auto with_nan = good;
    with_nan[30] = nan;
    CHECK_THROWS_AS(fit_square_law(gates, with_nan, vdd), Error);
    auto gates_with_inf = gates;
    gates_with_inf[40] = inf;
    CHECK_THROWS_AS(fit_square_law(gates_with_inf, good, vdd), Error);

    auto negative = good;
    negative[25] = -1e-6;
    CHECK_THROWS_WITH(fit_square_law(gates, negative, vdd), ContainsSubstring("negative current"));

    auto falling = gates;
    std::swap(falling[24], falling[25]);
    CHECK_THROWS_WITH(fit_square_law(falling, good, vdd), ContainsSubstring("does not increase at point 25"));
    auto repeated = gates;
    repeated[25] = repeated[24];
    CHECK_THROWS_AS(fit_square_law(repeated, good, vdd), Error);

    auto short_current = good;
    short_current.pop_back();
    CHECK_THROWS_WITH(fit_square_law(gates, short_current, vdd), ContainsSubstring("41 gate voltages against 40"));
    CHECK_THROWS_WITH(fit_square_law({}, {}, vdd), ContainsSubstring("empty"));

    CHECK_THROWS_AS(fit_square_law(gates, good, 0), Error);
    CHECK_THROWS_AS(fit_square_law(gates, good, -1.8), Error);
    CHECK_THROWS_AS(fit_square_law(gates, good, nan), Error);
}

TEST_CASE("a square-law sweep with no current above threshold throws", "[square]") {
    const auto gates = full_sweep();
    CHECK_THROWS_WITH(fit_square_law(gates, std::vector<double>(gates.size(), 0.0), vdd),
                      ContainsSubstring("no point above Vt"));
    CHECK_THROWS_WITH(fit_square_law(gates, currents(gates, 2.0), vdd), ContainsSubstring("no point above Vt"));

    // falling current gives a negative slope
    std::vector<double> falling = currents(gates);
    for (std::size_t i = 0; i < gates.size(); ++i) falling[i] = law(vdd - gates[i] + 0.9);
    CHECK_THROWS_WITH(fit_square_law(gates, falling, vdd), ContainsSubstring("no point above Vt"));
}
