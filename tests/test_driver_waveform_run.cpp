#include <cmath>
#include <filesystem>
#include <fstream>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/driver_waveform_run.hpp"
#include "error.hpp"
#include "support.hpp"

using namespace uxtri;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

constexpr double ps = 1e-12, fF = 1e-15, vdd = 1.8;
constexpr double tau = 100 * ps, start = 200 * ps;

// A rising edge sampled every picosecond: resting at rest (a share of VDD), a kick of kick
// volts the wrong way from 100 to 150 ps, back at rest at 200 ps, then an exponential towards
// settle, with a dip of dip (a share) for 10 ps at 700 ps, where the edge climbs by 0.0067% a ps
struct Edge {
    std::vector<double> time, volts;
};

Edge rising_edge(double rest = 0, double settle = 1, double dip = 0, double kick = 0.1) {
    Edge e;
    for (int k = 0; k <= 2000; ++k) {
        const double t = k * ps;
        double v = rest * vdd;
        if (t > 100 * ps && t <= 150 * ps) v = rest * vdd - kick * (t - 100 * ps) / (50 * ps);
        else if (t > 150 * ps && t <= start) v = rest * vdd - kick * (start - t) / (50 * ps);
        else if (t > start) v = rest * vdd + (settle - rest) * vdd * (1 - std::exp(-(t - start) / tau));
        if (t >= 700 * ps && t < 710 * ps) v -= dip * vdd;
        e.time.push_back(t);
        e.volts.push_back(v);
    }
    return e;
}

std::vector<double> crossings(const Edge& e, bool rising = true) {
    return edge_crossings(e.time, e.volts, vdd, rising, 0, 2000 * ps, stored_shares(), "made-up edge");
}

}  // namespace

TEST_CASE("share 0 is the last exit from the start band, after the wrong-way kick", "[waveform_run]") {
    const auto found = crossings(rising_edge());
    REQUIRE(found.size() == stored_shares().size());
    // 0.1% of the swing on the exponential is tau ln(1/0.999) after it starts, linear between samples
    CHECK(found.front() == Approx(start + 0.1005 * ps).margin(0.001 * ps));
    CHECK(found[7] == Approx(start + tau * std::log(2)).margin(0.01 * ps));    // 50%
    // share 1, the first entry into the band around the end rail: tau ln 1000
    CHECK(found.back() == Approx(start + tau * std::log(1000)).margin(0.05 * ps));
}

TEST_CASE("an edge that rests just inside the band starts, and just past it does not", "[waveform_run]") {
    CHECK_NOTHROW(crossings(rising_edge(0.0009, 1, 0, 0)));
    CHECK_THROWS_WITH(crossings(rising_edge(0.0011, 1, 0, 0)), ContainsSubstring("does not start within 0.1% of its rail"));
    // a kick through the band leaves it from below
    CHECK_NOTHROW(crossings(rising_edge(0.0011)));
}

TEST_CASE("an edge that settles just inside the end band ends, and just past it does not", "[waveform_run]") {
    const auto inside = crossings(rising_edge(0, 0.9995));
    // 0.999 of the swing on an exponential towards 0.9995: tau ln(0.9995 / 0.0005)
    CHECK(inside.back() == Approx(start + tau * std::log(0.9995 / 0.0005)).margin(0.5 * ps));
    CHECK_THROWS_WITH(crossings(rising_edge(0, 0.9985)),
                      ContainsSubstring("does not reach within 0.1% of its end rail"));
}

TEST_CASE("a falling edge counts its shares from VDD down", "[waveform_run]") {
    Edge e = rising_edge();
    for (auto& v : e.volts) v = vdd - v;
    const auto down = crossings(e, false);
    const auto up = crossings(rising_edge());
    for (std::size_t k = 0; k < up.size(); ++k) CHECK(down[k] == Approx(up[k]).margin(1e-6 * ps));
    // read as a rising edge it starts past half its swing
    CHECK_THROWS_WITH(crossings(e, true), ContainsSubstring("does not start within 0.1% of its rail"));
    // and a rising edge read as a falling one never reaches half its swing
    Edge flat = rising_edge();
    for (auto& v : flat.volts) v = std::min(v, 0.0);
    CHECK_THROWS_WITH(crossings(flat, true), ContainsSubstring("never reaches half its swing"));
}

TEST_CASE("an edge that turns back by more than the band is not monotonic", "[waveform_run]") {
    CHECK_NOTHROW(crossings(rising_edge(0, 1, 0.0009)));
    CHECK_THROWS_WITH(crossings(rising_edge(0, 1, 0.0011)), ContainsSubstring("not monotonic"));
}

TEST_CASE("samples outside the window or too few of them are refused", "[waveform_run]") {
    const Edge e = rising_edge();
    CHECK_THROWS_WITH(edge_crossings(e.time, e.volts, vdd, true, 3000 * ps, 4000 * ps, stored_shares(), "late"),
                      ContainsSubstring("late: no samples"));
    CHECK_THROWS_WITH(edge_crossings({0}, {0}, vdd, true, 0, 1, stored_shares(), "one"), ContainsSubstring("one: no samples"));
}

TEST_CASE("the sweep's capacitor for a slew, linear between its two neighbours", "[waveform_run]") {
    const std::vector<double> caps = {0, 1 * fF, 2 * fF, 4 * fF};
    const std::vector<double> times = {10 * ps, 20 * ps, 40 * ps, 70 * ps};
    CHECK(*capacitor_for(caps, times, 30 * ps, "sweep") == Approx(1.5 * fF));
    CHECK(*capacitor_for(caps, times, 60 * ps, "sweep") == Approx(4 * fF - fF * 2 / 3.0));    // last interval
    CHECK(*capacitor_for(caps, times, 70 * ps, "sweep") == Approx(4 * fF));
    // the lightest load is already slower: none; just past the slowest: refused
    CHECK_FALSE(capacitor_for(caps, times, 10 * ps, "sweep"));
    CHECK(*capacitor_for(caps, times, 10.01 * ps, "sweep") == Approx(0.001 * fF));
    CHECK_THROWS_WITH(capacitor_for(caps, times, 70.01 * ps, "sweep"), ContainsSubstring("past the sweep's slowest edge"));
    // times that do not rise with the capacitors, or lists of unequal length
    CHECK_THROWS_WITH(capacitor_for(caps, {10 * ps, 20 * ps, 20 * ps, 70 * ps}, 30 * ps, "sweep"),
                      ContainsSubstring("do not rise"));
    CHECK_THROWS_WITH(capacitor_for(caps, {10 * ps, 20 * ps}, 15 * ps, "sweep"), ContainsSubstring("4 capacitors and 2 times"));
}

TEST_CASE("the next capacitor is the secant of the last two", "[waveform_run]") {
    // 10 fF gave 110 ps and 8 fF gave 90 ps: 10 ps a fF, so 100 ps lies at 9 fF
    CHECK(next_capacitor(10 * fF, 110 * ps, 8 * fF, 90 * ps, 100 * ps) == Approx(9 * fF));
    CHECK(next_capacitor(8 * fF, 90 * ps, 10 * fF, 110 * ps, 100 * ps) == Approx(9 * fF));
    CHECK_THROWS(next_capacitor(8 * fF, 90 * ps, 8 * fF, 90 * ps, 100 * ps));
}

TEST_CASE("a written row is scaled to its slew between the slew thresholds", "[waveform_run]") {
    const auto found = crossings(rising_edge());
    const LibertyHeader h = testing::plain_header();
    // 20% to 80% of an exponential is tau ln 4
    const auto row = scaled_row(found, stored_shares(), h, true, 50 * ps);
    CHECK(row.front() == 0);
    CHECK(row[10] - row[4] == Approx(50 * ps).epsilon(1e-9));
    CHECK(row.back() == Approx((found.back() - found.front()) * 50 * ps / (tau * std::log(4))).epsilon(1e-3));
    // with a 0.75 header the row holds 0.75 of the slew
    const auto derated = scaled_row(found, stored_shares(), testing::plain_header(0.75), true, 50 * ps);
    CHECK(derated[10] - derated[4] == Approx(37.5 * ps).epsilon(1e-9));
}

TEST_CASE("a replay is held to 1% of the slew, just inside and just past", "[waveform_run]") {
    const std::vector<double> buffer = {0, 10 * ps, 50 * ps, 100 * ps};
    CHECK(replay_miss(buffer, {0, 10 * ps, 50.99 * ps, 100 * ps}, 100 * ps, "row") == Approx(0.0099));
    CHECK(replay_miss(buffer, {0.99 * ps, 10 * ps, 50 * ps, 100 * ps}, 100 * ps, "row") == Approx(0.0099));
    CHECK_THROWS_WITH(replay_miss(buffer, {0, 10 * ps, 51.01 * ps, 100 * ps}, 100 * ps, "row"),
                      ContainsSubstring("row: the source crosses share 2 1.010% of the slew away"));
    CHECK_THROWS_WITH(replay_miss(buffer, {0, 8.99 * ps, 50 * ps, 100 * ps}, 100 * ps, "row"), ContainsSubstring("past 1%"));
    CHECK_THROWS_WITH(replay_miss(buffer, {0, 10 * ps}, 100 * ps, "row"), ContainsSubstring("a replay of 2 shares"));
}

TEST_CASE("a missing or garbled waveform file is refused by name", "[waveform_run]") {
    const fs::path folder = fs::temp_directory_path() / fmt::format("uxtri_waveform_run_{}", ::getpid());
    fs::create_directories(folder);
    CHECK_THROWS_WITH(file_crossings(folder / "row3.txt", "v(uxtri_or)", vdd, true, 0, 1, "rise row"),
                      ContainsSubstring("row3.txt"));
    {
        std::ofstream out(folder / "garbled.txt");
        out << " time v(uxtri_or)\n 0 0\n 1e-12 zero\n";
    }
    CHECK_THROWS_WITH(file_crossings(folder / "garbled.txt", "v(uxtri_or)", vdd, true, 0, 1, "rise row"),
                      ContainsSubstring("garbled.txt"));
    {
        std::ofstream out(folder / "other.txt");
        out << " time v(uxtri_of)\n 0 0\n 1e-12 0\n";
    }
    CHECK_THROWS_WITH(file_crossings(folder / "other.txt", "v(uxtri_or)", vdd, true, 0, 1, "rise row"),
                      ContainsSubstring("v(uxtri_or)"));
    fs::remove_all(folder);
}

TEST_CASE("a measurement that fails refuses the pass by name", "[waveform_run]") {
    const fs::path folder = fs::temp_directory_path() / fmt::format("uxtri_waveform_pass_{}", ::getpid());
    fs::create_directories(folder);
    {
        std::ofstream out(folder / "results.txt");
        out << "rw0_rise = 1.0e-11\nrw0_fall = 1.1e-11\n";
    }
    RunOutcome good{0, "uxtri step 1\n", 1};
    CHECK(pass_results(good, folder, "rows pass 1").at("rw0_fall") == Approx(1.1e-11));
    RunOutcome failed{0, "Error: measure  rw3_fall  :  out of interval\n", 1};
    CHECK_THROWS_WITH(pass_results(failed, folder, "rows pass 1"),
                      ContainsSubstring("rows pass 1: ngspice could not measure rw3_fall"));
    RunOutcome crashed{1, "some output\n", 0};
    CHECK_THROWS_WITH(pass_results(crashed, folder, "replay"), ContainsSubstring("replay: ngspice exited with 1"));
    fs::remove(folder / "results.txt");
    CHECK_THROWS_WITH(pass_results(good, folder, "sweep"), ContainsSubstring("results.txt"));
    fs::remove_all(folder);
}
