#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "liberty/driver_waveform.hpp"
#include "support.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double ns = 1e-9, ps = 1e-12;

// Two rows of unlike shapes: the first a ramp in three pieces, the second slow in its last part
DriverWaveform two_rows() {
    DriverWaveform w;
    w.name = "kit_buffer_rise";
    w.slews = {0.1 * ns, 0.3 * ns};
    w.shares = {0, 0.2, 0.5, 0.8, 1};
    w.times = {{0, 40 * ps, 90 * ps, 140 * ps, 200 * ps}, {0, 100 * ps, 250 * ps, 400 * ps, 900 * ps}};
    return w;
}

}  // namespace

TEST_CASE("the nearest row, the lower of two equally near", "[waveform]") {
    // binary fractions of a nanosecond, so that equal distances are equal doubles
    const std::vector<double> slews = {0.125, 0.375, 0.875};
    CHECK(nearest_row(slews, 0.24) == 0);
    CHECK(nearest_row(slews, 0.26) == 1);
    CHECK(nearest_row(slews, 0.25) == 0);        // equally near, 0.125 below and above
    CHECK(nearest_row(slews, 0.625) == 1);
    CHECK(nearest_row(slews, 0.63) == 2);
    CHECK(nearest_row(slews, 0.62) == 1);
    CHECK(nearest_row(slews, 5.0) == 2);         // past the last row
    CHECK(nearest_row(slews, 0.001) == 0);       // before the first
    CHECK_THROWS_WITH(nearest_row({}, 1 * ns), ContainsSubstring("no rows"));
}

TEST_CASE("a row of shares 0 and 1 replays the straight ramp", "[waveform]") {
    const LibertyHeader h = testing::plain_header();
    // 20 to 80% over 0.6 of the swing: a 150 ps slew is a 250 ps ramp, its 50% at 125 ps
    const EdgeShape up = shaped_edge(straight_ramp("ramp"), h, 150 * ps, true);
    REQUIRE(up.times.size() == 2);
    CHECK(up.times[0] == 0);
    CHECK(up.times[1] == Catch::Approx(250 * ps).epsilon(1e-12));
    CHECK(up.span() == Catch::Approx(ramp_full_time(h, 150 * ps, true)).epsilon(1e-12));
    CHECK(threshold_time(up, h, true) == Catch::Approx(125 * ps).epsilon(1e-12));
    const EdgeShape down = shaped_edge(straight_ramp("ramp"), h, 150 * ps, false);
    CHECK(down.span() == Catch::Approx(250 * ps).epsilon(1e-12));
}

TEST_CASE("a row is scaled to its slew between the slew thresholds", "[waveform]") {
    const LibertyHeader h = testing::plain_header();
    const DriverWaveform w = two_rows();
    // row 0 takes 100 ps from 20% to 80%; at 50 ps every time halves
    const EdgeShape fast = shaped_edge(w, h, 50 * ps, true);
    CHECK(fast.times[1] == Catch::Approx(20 * ps));
    CHECK(fast.times[4] == Catch::Approx(100 * ps));
    // row 1 takes 300 ps; at 0.6 ns every time doubles
    const EdgeShape slow = shaped_edge(w, h, 0.6 * ns, true);
    CHECK(slow.times[3] - slow.times[1] == Catch::Approx(600 * ps));
    CHECK(slow.span() == Catch::Approx(1800 * ps));
    CHECK(threshold_time(slow, h, true) == Catch::Approx(500 * ps));
}

TEST_CASE("a falling edge measures its slew over the fall thresholds", "[waveform]") {
    LibertyHeader h = testing::plain_header();
    h.slew_lower_threshold_pct_fall = 10;    // share 0.9
    h.slew_upper_threshold_pct_fall = 50;    // share 0.5
    h.input_threshold_pct_fall = 80;         // share 0.2
    DriverWaveform w = two_rows();
    w.shares = {0, 0.2, 0.5, 0.9, 1};
    // row 0: 0.5 at 90 ps, 0.9 at 140 ps, 50 ps apart; a 100 ps slew doubles it
    const EdgeShape down = shaped_edge(w, h, 100 * ps, false);
    CHECK(down.times[3] - down.times[2] == Catch::Approx(100 * ps));
    CHECK(threshold_time(down, h, false) == Catch::Approx(80 * ps));
    // the rise thresholds, 20% to 80%, give another scale
    const EdgeShape up = shaped_edge(w, h, 100 * ps, true);
    CHECK(up.times[3] != Catch::Approx(down.times[3]));
}

TEST_CASE("the derate of a 0.75 header multiplies the slew", "[waveform]") {
    const LibertyHeader h = testing::plain_header(0.75);
    DriverWaveform w;
    w.name = "kit_buffer_rise";
    w.slews = {1.5 * ns};
    w.shares = {0, 0.2, 0.8, 1};
    // as the waveform runs write it: 20 to 80% in 1.5 ns times 0.75
    w.times = {{0, 0.5 * ns, 1.625 * ns, 2.5 * ns}};
    const EdgeShape edge = shaped_edge(w, h, 1.5 * ns, true);
    CHECK(edge.times[2] - edge.times[1] == Catch::Approx(1.125 * ns));
    CHECK(edge.times == w.times[0]);
    // dividing by the derate would give 2.0 ns
    CHECK_FALSE(edge.times[2] - edge.times[1] == Catch::Approx(2.0 * ns));
}

TEST_CASE("a garbled group is refused", "[waveform]") {
    const LibertyHeader h = testing::plain_header();
    DriverWaveform w = two_rows();
    w.times[1][2] = w.times[1][1];
    CHECK_THROWS_WITH(shaped_edge(w, h, 0.3 * ns, true), ContainsSubstring("do not rise"));
    w = two_rows();
    w.times.pop_back();
    CHECK_THROWS_WITH(shaped_edge(w, h, 0.3 * ns, true), ContainsSubstring("1 rows for 2 slews"));
    w = two_rows();
    w.shares.back() = 0.9;
    CHECK_THROWS_WITH(shaped_edge(w, h, 0.3 * ns, true), ContainsSubstring("from 0 to 1"));
    w = two_rows();
    w.times[0].pop_back();
    CHECK_THROWS_WITH(shaped_edge(w, h, 0.1 * ns, true), ContainsSubstring("4 times for 5 shares"));
}

TEST_CASE("the groups that the input pins name", "[waveform]") {
    Library library;
    library.name = "kit__corner";
    DriverWaveform rise = two_rows(), fall = two_rows();
    fall.name = "kit_buffer_fall";
    library.driver_waveforms = {rise, fall};
    Cell cell;
    cell.name = "cell";
    Pin a;
    a.name = "A";
    a.direction = "input";
    a.driver_waveform_rise = "kit_buffer_rise";
    a.driver_waveform_fall = "kit_buffer_fall";
    Pin z;
    z.name = "Z";
    z.direction = "output";
    cell.pins = {a, z};
    library.cells = {cell};
    const DriverWaveforms both = library_waveforms(library);
    CHECK(both.of(true).name == "kit_buffer_rise");
    CHECK(both.of(false).name == "kit_buffer_fall");

    Library missing = library;
    missing.cells[0].pins[0].driver_waveform_fall = "kit_buffer_down";
    CHECK_THROWS_WITH(library_waveforms(missing), ContainsSubstring("kit_buffer_down is named but not defined"));
    Library none = library;
    none.cells[0].pins[0].driver_waveform_rise.clear();
    CHECK_THROWS_WITH(library_waveforms(none), ContainsSubstring("names no driver waveform"));
}
