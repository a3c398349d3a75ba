#include <filesystem>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "study/playback.hpp"
#include "study/study.hpp"

using namespace uxtri;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double ps = 1e-12, fF = 1e-15, uA = 1e-6, mA = 1e-3;
const std::filesystem::path root = UXTRI_ROOT;

PlaybackItem item(Method method, bool rise, double formula, int index = 0) {
    PlaybackItem i;
    i.cell = "made_up";
    i.arc = "data";
    i.rise = rise;
    i.index = index;
    i.method = method;
    i.slew = 100 * ps;
    i.load = 10 * fF;
    i.formula = formula;
    return i;
}

// The falling edge of ebufn_1's pull-down fit at 100 C, where level 1 away from TNOM read 147.3 ps
PlaybackItem closed_form_fall(double beta = 0.1748 * mA) {
    PlaybackItem i = item(Method::closed_form, false, 113.52 * ps);
    i.vt0 = 0.3238;
    i.beta = beta;
    i.capacitance = 10 * fF;
    i.stack_current = 176 * uA;
    return i;
}

}  // namespace

TEST_CASE("the playback deck sets each point's circuit and measures each method its own way", "[playback]") {
    PlaybackItem line = item(Method::load_line, true, 50 * ps);
    line.resistance = 10e3;
    line.capacitance = 5 * fF;
    PlaybackItem slew_line = item(Method::load_slew_line, true, 42 * ps);
    slew_line.resistance = 10e3;
    slew_line.capacitance = 5 * fF;
    slew_line.step_delay = -8 * ps;
    PlaybackItem scaled = item(Method::switching_scaled, true, 90 * ps);
    scaled.current = 100 * uA;
    scaled.capacitance = 5 * fF;
    const PlaybackDeck deck =
        playback_deck(root, {closed_form_fall(), line, slew_line, scaled}, "sky130hd", "ss_100C_1v60", 1.8, 100);

    CHECK_THAT(deck.deck, ContainsSubstring(".temp 100\n"));
    CHECK_THAT(deck.deck, ContainsSubstring("tnom=100\n"));
    REQUIRE(deck.keys.size() == 4);
    CHECK(deck.keys[0] == "pb0_closed_form");

    // the closed form's falling edge on the n device, 90% to 10% of 1.8 V
    CHECK_THAT(deck.deck, ContainsSubstring("alterparam nvt=0.3238\nalterparam nkp=0.0001748\n"));
    CHECK_THAT(deck.deck, ContainsSubstring("alterparam cfc=1e-14\n"));
    CHECK_THAT(deck.deck, ContainsSubstring("meas tran pb0_closed_form trig v(pb_cfn) val=1.62 fall=1 targ v(pb_cfn) "
                                            "val=0.18 fall=1\n"));
    CHECK_THAT(deck.deck, ContainsSubstring("let pb0_closed_form_i = abs(i(vchn)[0])\n"));

    // The three rising items are one point and share the second transient. The slew term's step
    // comes 8 ps early, so t0 moves out by as much.
    CHECK(deck.keys[1] == "pb1_load_line");
    CHECK(deck.keys[3] == "pb1_switching_scaled");
    CHECK_THAT(deck.deck, ContainsSubstring("alterparam t0=1.8e-11\nalterparam lfrom=0\nalterparam lto=1.8\n"
                                            "alterparam direction=1\n"));
    CHECK_THAT(deck.deck, ContainsSubstring("alterparam lsd=-8e-12\n"));
    CHECK_THAT(deck.deck, ContainsSubstring("meas tran pb1_load_line trig at=1.8e-11 targ v(pb_ll) val=0.9 cross=1\n"));
    CHECK_THAT(deck.deck, ContainsSubstring("meas tran pb1_switching_scaled trig at=1.8e-11 targ v(pb_sk) val=1.8 "
                                            "cross=1\n"));
    CHECK_THAT(deck.deck, ContainsSubstring("alterparam sckc=5e-15\n"));
    CHECK(deck.deck.find('{') == std::string::npos);
}

TEST_CASE("an item that cannot be simulated stays out of the deck and keeps its problem", "[playback]") {
    PlaybackItem line = item(Method::load_line, false, -3 * ps);
    line.resistance = 10e3;
    line.capacitance = -0.3 * fF;
    line.problem = "its capacitor of -0.3 fF cannot be simulated";
    const PlaybackDeck deck = playback_deck(root, {line}, "sky130hd", "tt_025C_1v80", 1.8, 25);
    CHECK(deck.keys[0].empty());
    CHECK(deck.deck.find("tran ") == std::string::npos);
    CHECK_THAT(*playback_miss(line), ContainsSubstring("cannot be simulated"));
}

TEST_CASE("a playback just past 1% from its formula misses, in either direction", "[playback]") {
    PlaybackItem i = item(Method::switching_charge, false, 100 * ps);
    for (const auto& [played, passes] :
         {std::pair{100.99 * ps, true}, {101.01 * ps, false}, {99.01 * ps, true}, {98.99 * ps, false}}) {
        i.played = played;
        CHECK(playback_miss(i).has_value() != passes);
    }
    i.played.reset();
    CHECK_THAT(*playback_miss(i), ContainsSubstring("not played back"));

    // The slew line whose step comes early by nearly R C_load: 0.042 ps by formula is held to 1%
    // of R C_load = 10 kohm x 10 fF = 100 ps, so to 1 ps, in either direction.
    PlaybackItem line = item(Method::load_slew_line, true, 0.042 * ps);
    line.resistance = 10e3;
    line.capacitance = 10 * fF;
    line.step_delay = -99.958 * ps;
    for (const auto& [played, passes] :
         {std::pair{1.041 * ps, true}, {1.043 * ps, false}, {-0.957 * ps, true}, {-0.959 * ps, false}}) {
        line.played = played;
        CHECK(playback_miss(line).has_value() != passes);
    }
    // a longer sum is held to 1% of itself: 300 ps, 3 ps
    line.formula = 300 * ps;
    line.step_delay = 200 * ps;
    line.played = 302.9 * ps;
    CHECK_FALSE(playback_miss(line));
    line.played = 303.1 * ps;
    CHECK_THAT(*playback_miss(line), ContainsSubstring("1% of 300.000 ps"));
    // the load line has no early step and keeps 1% of its own sum
    PlaybackItem plain = item(Method::load_line, true, 0.042 * ps);
    plain.resistance = 10e3;
    plain.capacitance = 10 * fF;
    plain.played = 0.043 * ps;
    CHECK(playback_miss(plain));

    // the closed form must bring its device's current too
    PlaybackItem closed = closed_form_fall();
    closed.played = closed.formula;
    CHECK_THAT(*playback_miss(closed), ContainsSubstring("current was not measured"));
    closed.device_current = 190 * uA;
    CHECK_FALSE(playback_miss(closed));
}

TEST_CASE("the playback in ngspice equals the hand calculation of each method", "[playback][ngspice]") {
    // closed form: 2 x 10 fF / (0.1748 mA/V^2 x 1.4762 V) x (0.1438 / 1.4762 + ln((3.4200 - 0.6476) / 0.18) / 2)
    //   = 77.507 ps x (0.09741 + 1.36727) = 113.52 ps, and I = 0.0874 mA/V^2 x 1.4762^2 V^2 = 190.46 uA
    // load line: 10 kohm x 5 fF = 50 ps, slew line 8 ps earlier, switching charge 1.8 V x 5 fF / 100 uA = 90 ps
    PlaybackItem line = item(Method::load_line, false, 50 * ps, 1);
    line.resistance = 10e3;
    line.capacitance = 5 * fF;
    PlaybackItem slew_line = item(Method::load_slew_line, false, 42 * ps, 1);
    slew_line.resistance = 10e3;
    slew_line.capacitance = 5 * fF;
    slew_line.step_delay = -8 * ps;
    PlaybackItem charge = item(Method::switching_charge, false, 90 * ps, 1);
    charge.current = 100 * uA;
    charge.capacitance = 5 * fF;
    PlaybackItem rising = charge;
    rising.rise = true;
    rising.index = 2;
    std::vector<PlaybackItem> items = {closed_form_fall(), line, slew_line, charge, rising,
                                       closed_form_fall(0.5 * 0.1748 * mA)};
    items.back().index = 3;

    const auto folder = std::filesystem::temp_directory_path() / "uxtri_playback_test";
    run_playback(root, folder, items, "sky130hd", "ss_100C_1v60", 1.8, 100);
    REQUIRE(items[0].played);
    CHECK(*items[0].played / ps == Approx(113.52).epsilon(0.002));
    CHECK(*items[0].device_current / uA == Approx(190.46).epsilon(0.002));
    CHECK_FALSE(playback_miss(items[0]));
    for (std::size_t k = 1; k < 5; ++k) {
        INFO(method_name(items[k].method) << (items[k].rise ? " rise" : " fall"));
        REQUIRE(items[k].played);
        CHECK(*items[k].played == Approx(items[k].formula).epsilon(0.002));
    }

    // A halved beta played back against the formula of the whole one takes twice as long, and its
    // device draws half the stack's current.
    CHECK(*items[5].played / ps == Approx(2 * 113.52).epsilon(0.002));
    CHECK_THAT(*playback_miss(items[5]), ContainsSubstring("more than 1% of 113.520 ps apart"));
    CHECK(*items[5].device_current / uA == Approx(95.23).epsilon(0.002));
    std::filesystem::remove_all(folder);
}

TEST_CASE("the level-1 current of an edge is judged once, and a miss listed under its key fails nothing",
          "[playback]") {
    StudyResult result;
    result.data.kit = "sky130hd";
    result.data.corner = "tt_025C_1v80";
    const std::string key = level1_key("sky130hd", "tt_025C_1v80", "made_up", "enable", true);
    CHECK(key == "uxtri:level1-current:sky130hd/tt_025C_1v80/made_up/enable/rise");
    // just past and just under 20% in both directions, as play_back judges them
    for (const auto& [device, passes] : {std::pair{120.1, false}, {119.9, true}, {80.1, true}, {79.9, false}})
        result.checks.push_back({"made_up", "level-1 device", device, 100, "uA", passes, key});

    StudyResult bare = result;
    judge_checks(bare, {});
    CHECK(bare.failures.size() == 2);
    CHECK(bare.listed.empty());

    StudyResult listed = result;
    judge_checks(listed, {{3, key, "the square law reads high at VDD"}});
    CHECK(listed.failures.empty());
    REQUIRE(listed.listed.size() == 2);
    CHECK_THAT(listed.listed[0], ContainsSubstring("+20.1%"));

    // a row of this kit and corner that names no miss must go; another corner's row is not judged here
    StudyResult stale = result;
    stale.checks.clear();
    judge_checks(stale, {{3, key, "reads high"},
                         {4, "uxtri:level1-current:sky130hd/ss_100C_1v60/made_up/enable/rise", "reads high"},
                         {5, "uxtri:charge-zcap:sky130hd/tt_025C_1v80/made_up/pull_up", "inner node"}});
    REQUIRE(stale.failures.size() == 2);
    CHECK_THAT(stale.failures[0], ContainsSubstring("signoff/pending:3"));
    CHECK_THAT(stale.failures[1], ContainsSubstring("signoff/pending:5"));

    // a miss without a key is never listed
    StudyResult keyless = result;
    for (auto& check : keyless.checks) check.key.clear();
    judge_checks(keyless, {{1, "uxtri:level1-current:*", "reads high"}});
    CHECK(keyless.failures.size() == 2);
    CHECK(keyless.listed.empty());
}
