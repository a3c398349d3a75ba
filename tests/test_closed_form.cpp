#include <limits>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "methods/closed_form.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double ps = 1e-12, fF = 1e-15;
constexpr double vdd = 1.8;
constexpr double beta_n = 2e-3, vtn0 = 0.5;
constexpr double beta_p = 1e-3, vtp0 = -0.6;

}  // namespace

TEST_CASE("closed-form fall time by hand at one point", "[closed]") {
    // VDD - Vtn0 = 1.3 V, 2 C_L / (beta_n (VDD - Vtn0)) = 2e-14 / 2.6e-3 = 7.692 ps
    // (Vtn0 - 0.1 VDD) / (VDD - Vtn0) = 0.32 / 1.3 = 0.2462
    // 1/2 ln((1.9 VDD - 2 Vtn0) / (0.1 VDD)) = 1/2 ln(2.42 / 0.18) = 1/2 ln 13.44 = 1.2993
    // t_f = 7.692 * (0.2462 + 1.2993) = 7.692 * 1.5455 = 11.888 ps
    CHECK(fall_time(10 * fF, beta_n, vtn0, vdd) / ps == Catch::Approx(11.888).epsilon(1e-4));
}

TEST_CASE("closed-form rise time by hand at one point", "[closed]") {
    // VDD + Vtp0 = 1.2 V, 2 C_L / (beta_p (VDD + Vtp0)) = 2e-14 / 1.2e-3 = 16.667 ps
    // (-Vtp0 - 0.1 VDD) / (VDD + Vtp0) = 0.42 / 1.2 = 0.3500
    // 1/2 ln((1.9 VDD + 2 Vtp0) / (0.1 VDD)) = 1/2 ln(2.22 / 0.18) = 1/2 ln 12.33 = 1.2562
    // t_r = 16.667 * (0.3500 + 1.2562) = 16.667 * 1.6062 = 26.769 ps
    CHECK(rise_time(10 * fF, beta_p, vtp0, vdd) / ps == Catch::Approx(26.769).epsilon(1e-4));
}

TEST_CASE("the closed-form edges differ and mirror each other at equal magnitudes", "[closed]") {
    const double fall = fall_time(10 * fF, beta_n, vtn0, vdd);
    const double rise = rise_time(10 * fF, beta_p, vtp0, vdd);
    CHECK(rise / fall == Catch::Approx(26.769 / 11.888).epsilon(1e-4));

    CHECK(rise_time(10 * fF, beta_n, -vtn0, vdd) == Catch::Approx(fall).epsilon(1e-12));
    CHECK(fall_time(10 * fF, beta_p, -vtp0, vdd) == Catch::Approx(rise).epsilon(1e-12));
}

TEST_CASE("the closed-form time is linear in the load and inverse in beta", "[closed]") {
    const double fall = fall_time(10 * fF, beta_n, vtn0, vdd);
    CHECK(fall_time(30 * fF, beta_n, vtn0, vdd) == Catch::Approx(3 * fall).epsilon(1e-12));
    CHECK(fall_time(10 * fF, 4 * beta_n, vtn0, vdd) == Catch::Approx(fall / 4).epsilon(1e-12));

    const double rise = rise_time(10 * fF, beta_p, vtp0, vdd);
    CHECK(rise_time(2.5 * fF, beta_p, vtp0, vdd) == Catch::Approx(rise / 4).epsilon(1e-12));
    CHECK(rise_time(10 * fF, beta_p / 3, vtp0, vdd) == Catch::Approx(3 * rise).epsilon(1e-12));
}

TEST_CASE("a closed-form threshold below 0.1 VDD takes the linear region alone", "[closed]") {
    // Vtn0 = 0.1 V: VDD - Vtn0 = 1.7 V, C_L / (beta_n (VDD - Vtn0)) = 1e-14 / 3.4e-3 = 2.9412 ps
    // ln(0.9 VDD (2 x 1.7 - 0.1 VDD) / (0.1 VDD (2 x 1.7 - 0.9 VDD))) = ln(1.62 x 3.22 / (0.18 x 1.78))
    //   = ln(5.2164 / 0.3204) = ln 16.281 = 2.7900
    // t_f = 2.9412 x 2.7900 = 8.2059 ps
    CHECK(fall_time(10 * fF, beta_n, 0.1, vdd) / ps == Catch::Approx(8.2059).epsilon(1e-4));
    CHECK(rise_time(10 * fF, beta_n, -0.1, vdd) / ps == Catch::Approx(8.2059).epsilon(1e-4));

    // both forms meet at 0.1 VDD = 0.18 V: 2 C_L / (beta_n 1.62) x 1/2 ln 17 = 6.1728 x 1.4166
    const double at = 8.7445;
    CHECK(fall_time(10 * fF, beta_n, 0.18, vdd) / ps == Catch::Approx(at).epsilon(1e-4));
    CHECK(fall_time(10 * fF, beta_n, 0.18 * (1 - 1e-6), vdd) / ps == Catch::Approx(at).epsilon(1e-5));
    CHECK(fall_time(10 * fF, beta_n, 0.18 * (1 + 1e-6), vdd) / ps == Catch::Approx(at).epsilon(1e-5));
}

TEST_CASE("a closed-form threshold just inside 0 and 0.9 VDD holds and one just outside throws", "[closed]") {
    // 0.9 VDD = 1.62 V
    CHECK(fall_time(10 * fF, beta_n, 1e-6, vdd) > 0);
    CHECK_THROWS_WITH(fall_time(10 * fF, beta_n, -1e-6, vdd), ContainsSubstring("not positive"));
    CHECK_THROWS_AS(fall_time(10 * fF, beta_n, 0, vdd), Error);

    CHECK(fall_time(10 * fF, beta_n, 1.62 * (1 - 1e-6), vdd) > 0);
    CHECK_THROWS_WITH(fall_time(10 * fF, beta_n, 1.62 * (1 + 1e-6), vdd), ContainsSubstring("not below 0.9 VDD"));
    CHECK_THROWS_AS(fall_time(10 * fF, beta_n, 1.62, vdd), Error);

    // between 0.9 and 0.95 VDD the logarithm is negative, at 0.95 VDD it has no value
    CHECK_THROWS_AS(fall_time(10 * fF, beta_n, 0.94 * vdd, vdd), Error);
    CHECK_THROWS_AS(fall_time(10 * fF, beta_n, 0.95 * vdd, vdd), Error);

    CHECK(rise_time(10 * fF, beta_p, -1e-6, vdd) > 0);
    CHECK(rise_time(10 * fF, beta_p, -1.62 * (1 - 1e-6), vdd) > 0);
    CHECK_THROWS_AS(rise_time(10 * fF, beta_p, -1.62 * (1 + 1e-6), vdd), Error);
}

TEST_CASE("a positive Vtp0 in the closed-form rise throws as a swapped sign", "[closed]") {
    CHECK_THROWS_WITH(rise_time(10 * fF, beta_p, 0.6, vdd), ContainsSubstring("swapped sign"));
    CHECK_THROWS_AS(rise_time(10 * fF, beta_p, 0.0, vdd), Error);
    CHECK_THROWS_AS(fall_time(10 * fF, beta_n, -0.5, vdd), Error);
}

TEST_CASE("a non-positive or non-finite closed-form input throws", "[closed]") {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();

    CHECK_THROWS_WITH(fall_time(0, beta_n, vtn0, vdd), ContainsSubstring("load"));
    CHECK_THROWS_AS(fall_time(-10 * fF, beta_n, vtn0, vdd), Error);
    CHECK_THROWS_WITH(fall_time(10 * fF, 0, vtn0, vdd), ContainsSubstring("beta"));
    CHECK_THROWS_AS(rise_time(10 * fF, -beta_p, vtp0, vdd), Error);
    CHECK_THROWS_AS(fall_time(10 * fF, beta_n, vtn0, 0), Error);
    CHECK_THROWS_AS(rise_time(10 * fF, beta_p, vtp0, -vdd), Error);

    CHECK_THROWS_AS(fall_time(nan, beta_n, vtn0, vdd), Error);
    CHECK_THROWS_AS(fall_time(10 * fF, inf, vtn0, vdd), Error);
    CHECK_THROWS_AS(rise_time(10 * fF, beta_p, nan, vdd), Error);
    CHECK_THROWS_AS(rise_time(10 * fF, beta_p, vtp0, inf), Error);
}
