#include <cmath>
#include <limits>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "spice/checks.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;

namespace {
constexpr double fF = 1e-15;
constexpr double ps = 1e-12;
constexpr double vdd = 1.8;
}  // namespace

TEST_CASE("external load keeps half a femtofarad beside Z", "[checks]") {
    CHECK(external_load(2.5 * fF, 2.0 * fF) == 2.5 * fF - 2.0 * fF);
    CHECK_THROWS_AS(external_load(2.49 * fF, 2.0 * fF), InputError);
    CHECK_THROWS_WITH(external_load(2.49 * fF, 2.0 * fF),
                      ContainsSubstring("2.4900 fF") && ContainsSubstring("2.0000 fF"));
}

TEST_CASE("enable state holds at exactly 10% of VDD", "[checks]") {
    CHECK_FALSE(check_enable_state("ebufn_1", "te_b", true, vdd, 0.18, 1.62));
    CHECK_FALSE(check_enable_state("ebufn_1", "te_b", false, vdd, 1.62, 0.18));
}

TEST_CASE("enable state just past 10% is refused at the start", "[checks]") {
    const auto rising = check_enable_state("ebufn_1", "te_b", true, vdd, 0.181, 1.8);
    REQUIRE(rising);
    CHECK_THAT(*rising, ContainsSubstring(enable_state_refusal) &&
                            ContainsSubstring("when the enable ramp started"));
    CHECK(check_enable_state("ebufn_1", "te_b", false, vdd, 1.619, 0.0));
}

TEST_CASE("enable state just past 10% is refused at the end", "[checks]") {
    const auto rising = check_enable_state("ebufn_1", "te_b", true, vdd, 0.0, 1.619);
    REQUIRE(rising);
    CHECK_THAT(*rising, ContainsSubstring(enable_state_refusal) &&
                            ContainsSubstring("at the end of the window"));
    CHECK(check_enable_state("ebufn_1", "te_b", false, vdd, 1.8, 0.181));
}

TEST_CASE("a negative enable delay at a slow slew is accepted", "[checks]") {
    // Z crosses 50% before the enable does, yet it sat on the rail when the ramp began.
    CHECK_FALSE(check_enable_state("ebufn_1", "te_b", true, vdd, 0.002, 1.79));
    CHECK_FALSE(check_enable_state("ebufn_1", "te_b", false, vdd, 1.798, 0.01));
}

TEST_CASE("enable state with NaN is refused", "[checks]") {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    CHECK(check_enable_state("ebufn_1", "te_b", true, vdd, nan, 1.8));
    CHECK(check_enable_state("ebufn_1", "te_b", true, vdd, 0.0, nan));
}

TEST_CASE("within takes the larger of 5% and 2 ps", "[checks]") {
    // 5% of 100 ps is the wider bound
    CHECK(within(104.9 * ps, 100 * ps, 5, 2 * ps));
    CHECK(within(95.1 * ps, 100 * ps, 5, 2 * ps));
    CHECK_FALSE(within(105.1 * ps, 100 * ps, 5, 2 * ps));
    CHECK_FALSE(within(94.9 * ps, 100 * ps, 5, 2 * ps));

    // 2 ps is the wider bound around 10 ps
    CHECK(within(11.9 * ps, 10 * ps, 5, 2 * ps));
    CHECK(within(8.1 * ps, 10 * ps, 5, 2 * ps));
    CHECK_FALSE(within(12.1 * ps, 10 * ps, 5, 2 * ps));
    CHECK_FALSE(within(7.9 * ps, 10 * ps, 5, 2 * ps));

    CHECK_FALSE(within(std::nan(""), 10 * ps, 5, 2 * ps));
}

TEST_CASE("a window that ends just past 2% of VDD from the driven rail is refused", "[checks]") {
    CHECK_FALSE(check_settled("c", "arc", true, 1.8, 1.8 - 0.035, 2));
    CHECK(check_settled("c", "arc", true, 1.8, 1.8 - 0.037, 2));
    CHECK_FALSE(check_settled("c", "arc", false, 1.8, 0.035, 2));
    CHECK(check_settled("c", "arc", false, 1.8, 0.037, 2));
    CHECK(check_settled("c", "arc", false, 1.8, std::nan(""), 2));
    CHECK_THAT(*check_settled("cellname", "combinational A->Z", false, 1.8, 1.8, 2),
               ContainsSubstring("cellname combinational A->Z: window ends before Z settles"));
}
