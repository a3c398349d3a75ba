#include <limits>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "methods/switching_charge.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double fC = 1e-15, fF = 1e-15, uA = 1e-6, ps = 1e-12;
constexpr double vdd = 1.8;

// Q_G,on, Q_D,on, Q_G,off, Q_D,off
constexpr TerminalCharges charges{5 * fC, -1.5 * fC, 1 * fC, 2 * fC};

}  // namespace

TEST_CASE("switching charge worked out below", "[methods]") {
    // Q_sw = 5 - 1 + 2 - (-1.5) = 7.5 fC
    CHECK(switching_charge(charges) / fC == Catch::Approx(7.5).epsilon(1e-12));

    // gate_on and gate_off swapped give 1 - 5 + 2 + 1.5 = -0.5 fC
    CHECK_THROWS_WITH(switching_charge({1 * fC, -1.5 * fC, 5 * fC, 2 * fC}), ContainsSubstring("not positive"));
    // drain_on and drain_off swapped give 5 - 1 - 1.5 - 2 = 0.5 fC
    CHECK(switching_charge({5 * fC, 2 * fC, 1 * fC, -1.5 * fC}) / fC == Catch::Approx(0.5).epsilon(1e-12));
    CHECK(switching_charge(charges) / fC != Catch::Approx(0.5).epsilon(1e-3));
    // gate terms alone give 4 fC
    CHECK(switching_charge(charges) / fC != Catch::Approx(4).epsilon(1e-3));
}

TEST_CASE("effective load worked out below", "[methods]") {
    // C_L = 7.5 fC / 1.8 V + 10 fF = 4.1667 + 10 = 14.1667 fF
    const double load = effective_load(7.5 * fC, vdd, 10 * fF);
    CHECK(load / fF == Catch::Approx(14.1667).epsilon(1e-5));
    // Q_sw times VDD would give 13.5 + 10, and 2 Q_sw / VDD would give 18.3333
    CHECK(load / fF != Catch::Approx(23.5).epsilon(1e-3));
    CHECK(load / fF != Catch::Approx(18.3333).epsilon(1e-3));

    CHECK(effective_load(7.5 * fC, vdd, 0) / fF == Catch::Approx(4.1667).epsilon(1e-4));
}

TEST_CASE("switching delay worked out below", "[methods]") {
    // t_d = 1.8 V (14.1667 fF) / (500 - 20 uA) = 25.5 fC / 480 uA = 53.125 ps
    const double delay = switching_delay(vdd, 14.1667 * fF, 500 * uA, 20 * uA);
    CHECK(delay / ps == Catch::Approx(53.125).epsilon(1e-4));
    // I_on + I_off would give 25.5 / 520 = 49.038 ps, half the swing 26.563 ps
    CHECK(delay / ps != Catch::Approx(49.038).epsilon(1e-3));
    CHECK(delay / ps != Catch::Approx(26.563).epsilon(1e-3));

    // I_on and I_off swapped
    CHECK_THROWS_WITH(switching_delay(vdd, 14.1667 * fF, 20 * uA, 500 * uA), ContainsSubstring("not above I_off"));
    CHECK_THROWS_AS(switching_delay(vdd, 14.1667 * fF, 20 * uA, 20 * uA), Error);
}

TEST_CASE("switching charge methods refuse bad input", "[methods]") {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();

    CHECK_THROWS_AS(switching_charge({nan, 0, 0, 0}), Error);
    CHECK_THROWS_AS(switching_charge({5 * fC, 0, 0, inf}), Error);
    CHECK_THROWS_WITH(switching_charge({}), ContainsSubstring("not positive"));

    CHECK_THROWS_WITH(effective_load(7.5 * fC, 0, 10 * fF), ContainsSubstring("VDD"));
    CHECK_THROWS_AS(effective_load(7.5 * fC, -vdd, 10 * fF), Error);
    CHECK_THROWS_WITH(effective_load(7.5 * fC, vdd, -1 * fF), ContainsSubstring("negative"));
    CHECK_THROWS_AS(effective_load(nan, vdd, 10 * fF), Error);
    CHECK_THROWS_AS(effective_load(7.5 * fC, vdd, inf), Error);

    CHECK_THROWS_AS(switching_delay(0, 14 * fF, 500 * uA, 20 * uA), Error);
    CHECK_THROWS_WITH(switching_delay(vdd, 0, 500 * uA, 20 * uA), ContainsSubstring("C_L"));
    CHECK_THROWS_AS(switching_delay(vdd, -14 * fF, 500 * uA, 20 * uA), Error);
    CHECK_THROWS_AS(switching_delay(vdd, 14 * fF, nan, 20 * uA), Error);
    CHECK_THROWS_AS(switching_delay(inf, 14 * fF, 500 * uA, 20 * uA), Error);
}
