#include <string>
#include <vector>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "spice/waveform.hpp"

using namespace uxtri;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double ns = 1e-9;
constexpr double uA = 1e-6;
constexpr double fC = 1e-15;
constexpr double vdd = 1.8;

// A ramp over 4 ns sampled each nanosecond, its current growing by 1 uA a sample. A rising pin
// draws the current out of the source's plus node, so ngspice signs it negative.
const std::vector<double> samples = {0, 1 * ns, 2 * ns, 3 * ns, 4 * ns};
const std::vector<double> rising_v = {0, 0.45, 0.9, 1.35, 1.8};
const std::vector<double> rising_i = {-1 * uA, -2 * uA, -3 * uA, -4 * uA, -5 * uA};
const std::vector<double> falling_v = {1.8, 1.35, 0.9, 0.45, 0};
const std::vector<double> falling_i = {1 * uA, 2 * uA, 3 * uA, 4 * uA, 5 * uA};

double rising_charge(double threshold) {
    return charge_to_threshold(samples, rising_v, rising_i, {0, 4 * ns, 0, threshold}, vdd, "test pin");
}

}  // namespace

// By hand: the trapezoids up to the crossing, then i(t) = 4 uA + 1 uA/ns (t - 3 ns) to it.
TEST_CASE("charge to the far threshold of a rising pin", "[waveform]") {
    // 1.44 V is crossed at 3.2 ns: 7.5 fC + 0.8 fC + 0.02 fC
    CHECK(rising_charge(1.44) == Approx(8.32 * fC).epsilon(1e-9));
}

TEST_CASE("charge to a threshold just before and just after a sample", "[waveform]") {
    // 1.3482 V is crossed at 2.996 ns and 1.3518 V at 3.004 ns
    CHECK(rising_charge(1.3482) == Approx(7.484008 * fC).epsilon(1e-9));
    CHECK(rising_charge(1.3518) == Approx(7.516008 * fC).epsilon(1e-9));
}

TEST_CASE("charge to the far threshold of a falling pin", "[waveform]") {
    const double charge = charge_to_threshold(samples, falling_v, falling_i, {0, 4 * ns, vdd, 0.36}, vdd, "test pin");
    CHECK(charge == Approx(8.32 * fC).epsilon(1e-9));
}

TEST_CASE("a swapped threshold or the whole swing does not give the far threshold's charge", "[waveform]") {
    const double far = 8.32 * fC;
    // the falling edge's far threshold on a rising pin is crossed at 0.8 ns
    CHECK(rising_charge(0.36) == Approx(1.12 * fC).epsilon(1e-9));
    CHECK(std::abs(rising_charge(0.36) - far) > 0.5 * far);
    // the input threshold and the whole window
    CHECK(rising_charge(0.9) == Approx(4 * fC).epsilon(1e-9));
    const double whole = -charge_over(samples, rising_i, 0, 4 * ns, "test pin");
    CHECK(whole == Approx(12 * fC).epsilon(1e-9));
    CHECK(whole > 1.4 * far);
}

TEST_CASE("a window that starts between samples is cut there", "[waveform]") {
    // from 0.5 ns, where the current is 1.5 uA: 0.625 fC less than from 0
    const double charge = charge_to_threshold(samples, rising_v, rising_i, {0.5 * ns, 4 * ns, 0.225, 1.44}, vdd, "pin");
    CHECK(charge == Approx(8.32 * fC - 0.625 * fC).epsilon(1e-9));
}

TEST_CASE("a pin that never reaches its threshold fails by name", "[waveform]") {
    CHECK_THROWS_WITH(rising_charge(1.9), ContainsSubstring("test pin") && ContainsSubstring("does not reach"));
    // the crossing lies past the window's end
    CHECK_THROWS_WITH(charge_to_threshold(samples, rising_v, rising_i, {0, 3 * ns, 0, 1.44}, vdd, "test pin"),
                      ContainsSubstring("does not reach"));
}

TEST_CASE("a pin away from its start rail fails by name", "[waveform]") {
    // 1% of VDD is 18 mV: 0.017 V is accepted, 0.019 V is not
    const std::vector<double> near = {0.017, 0.45, 0.9, 1.35, 1.8};
    const std::vector<double> off = {0.019, 0.45, 0.9, 1.35, 1.8};
    CHECK_NOTHROW(charge_to_threshold(samples, near, rising_i, {0, 4 * ns, 0, 1.44}, vdd, "test pin"));
    CHECK_THROWS_WITH(charge_to_threshold(samples, off, rising_i, {0, 4 * ns, 0, 1.44}, vdd, "test pin"),
                      ContainsSubstring("test pin") && ContainsSubstring("when its ramp starts"));
}

TEST_CASE("a window outside the samples or columns of unequal length fail", "[waveform]") {
    CHECK_THROWS_WITH(charge_to_threshold(samples, rising_v, rising_i, {0, 4.1 * ns, 0, 1.44}, vdd, "test pin"),
                      ContainsSubstring("outside the samples"));
    CHECK_THROWS_WITH(charge_to_threshold(samples, rising_v, {-1 * uA}, {0, 4 * ns, 0, 1.44}, vdd, "test pin"),
                      ContainsSubstring("not as long"));
    CHECK_THROWS_AS(charge_over(samples, rising_i, -1 * ns, 4 * ns, "test pin"), Error);
}

TEST_CASE("wrdata columns are read by name", "[waveform]") {
    const Waveforms w = parse_waveforms(" time            v(c0_qa)        i(vc0qa)\n"
                                        " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
                                        " 1.00000000e-11  9.00000000e-01 -2.50000000e-06 \n",
                                        "w.txt");
    CHECK(w.at("time").size() == 2);
    CHECK(w.at("v(c0_qa)")[1] == 0.9);
    CHECK(w.at("i(vc0qa)")[1] == -2.5e-6);
    CHECK_THROWS_WITH(w.at("v(c1_qa)"), ContainsSubstring("w.txt") && ContainsSubstring("no column v(c1_qa)"));
}

TEST_CASE("a garbled or empty wrdata file fails naming its line", "[waveform]") {
    const std::string header = "time v(a) i(va)\n";
    CHECK_THROWS_WITH(parse_waveforms(header + "0 0 0\n1e-11 0.9 x\n", "w.txt"),
                      ContainsSubstring("w.txt:3") && ContainsSubstring("'x'"));
    CHECK_THROWS_WITH(parse_waveforms(header + "0 0\n", "w.txt"), ContainsSubstring("w.txt:2"));
    CHECK_THROWS_WITH(parse_waveforms(header + "1e-11 0 0\n0 0 0\n", "w.txt"), ContainsSubstring("time goes back"));
    CHECK_THROWS_WITH(parse_waveforms("v(a) time\n0 0\n", "w.txt"), ContainsSubstring("not time"));
    CHECK_THROWS_WITH(parse_waveforms(header, "w.txt"), ContainsSubstring("no waveform rows"));
    CHECK_THROWS_WITH(parse_waveforms("", "w.txt"), ContainsSubstring("no waveform rows"));
    CHECK_THROWS_WITH(read_waveforms("/nonexistent/w.txt"), ContainsSubstring("cannot open"));
}
