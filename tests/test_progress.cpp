#include <algorithm>
#include <sstream>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "spice/progress.hpp"
#include "spice/run.hpp"
#include "support.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Clock = ProgressBoard::Clock;

namespace {

std::size_t count(const std::string& text, char c) { return std::count(text.begin(), text.end(), c); }

}  // namespace

TEST_CASE("a step marker parses and nothing else counts", "[progress]") {
    CHECK(step_marker(12) == "uxtri step 12");
    CHECK(parse_step_marker("uxtri step 12") == 12);
    CHECK(parse_step_marker("  uxtri step 3\r") == 3);
    CHECK_FALSE(parse_step_marker("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"));

    // garbled by interleaved output, cut short or out of range
    CHECK_FALSE(parse_step_marker("uxtri step 1 Reference value :  9.05e-05"));
    CHECK_FALSE(parse_step_marker("uxtri step "));
    CHECK_FALSE(parse_step_marker("uxtri step 0"));
    CHECK_FALSE(parse_step_marker("uxtri step -4"));
    CHECK_FALSE(parse_step_marker("uxtri step 99999999999999999999"));
    CHECK_FALSE(parse_step_marker("uxtri ste"));
}

TEST_CASE("a marker split across two reads counts once", "[progress]") {
    StepScanner scanner;
    CHECK(scanner.feed("Circuit: * session\nuxtri st").empty());
    CHECK(scanner.feed("ep 1\n Reference value :  1e-09\r Reference value :  2e-09\r") == std::vector<int>{1});
    CHECK(scanner.feed("No. of Data Rows : 208\nuxtri step 2").empty());
    CHECK(scanner.finish() == std::vector<int>{2});
}

TEST_CASE("times read m:ss below an hour and h:mm:ss from it", "[progress]") {
    CHECK(clock_time(59) == "0:59");
    CHECK(clock_time(60) == "1:00");
    CHECK(clock_time(3599.9) == "59:59");
    CHECK(clock_time(3600) == "1:00:00");
}

TEST_CASE("the time left follows the pace so far", "[progress]") {
    // 30 s for 120 of 585 steps leaves 465 at 0.25 s each
    REQUIRE(time_left(30, 120, 585));
    CHECK_THAT(*time_left(30, 120, 585), WithinAbs(116.25, 1e-9));
    CHECK(clock_time(*time_left(30, 120, 585)) == "1:56");
    CHECK_FALSE(time_left(30, 0, 585));

    std::ostringstream out;
    ProgressBoard board(out, ProgressMode::lines);
    const auto start = Clock::now();
    const int handle = board.open("sg13g2 typ_1p20V_25C", 585, start);
    board.step(handle, 121, start + std::chrono::seconds(30));
    CHECK_THAT(out.str(), ContainsSubstring("sg13g2 typ_1p20V_25C: 20% (120 of 585 steps), 0:30 elapsed, 1:56 left\n"));
}

TEST_CASE("lines mode prints each tenth once, as the step that reaches it ends", "[progress]") {
    for (const int total : {10, 7, 585}) {
        CAPTURE(total);
        std::ostringstream out;
        ProgressBoard board(out, ProgressMode::lines);
        const auto start = Clock::now();
        const int handle = board.open("s", total, start);
        std::vector<std::string> after{out.str()};
        for (int done = 1; done <= total; ++done) {
            if (done < total)
                board.step(handle, done + 1, start);
            else
                board.close(handle, true, start);
            after.push_back(out.str());
        }

        CHECK(after[0].empty());
        for (int tenth = 1; tenth <= 10; ++tenth) {
            CAPTURE(tenth);
            const int reached = (tenth * total + 9) / 10;
            const std::string line = "s: " + std::to_string(tenth * 10) + "% (";
            CHECK_THAT(after[reached - 1], !ContainsSubstring(line));
            CHECK_THAT(after[reached], ContainsSubstring(line + std::to_string(reached) + " of "));
        }
        CHECK(count(out.str(), '\n') == 10);
        CHECK(count(out.str(), '\r') == 0);
    }
}

// Eight ordinary steps and two pin charge runs of weight 6 each, 20 in all. After 40 s the eight
// are done, 8 of 20 at 5 s each, which leaves 12 at 5 s: 1:00 where a count of steps gives 0:10.
TEST_CASE("the time left follows the weight done so far", "[progress]") {
    const std::vector<double> weights = {1, 1, 1, 1, 1, 1, 1, 1, 6, 6};
    std::ostringstream out;
    ProgressBoard board(out, ProgressMode::lines);
    const auto start = Clock::now();
    const int handle = board.open("sky130hd ss_100C_1v60", weights, start);
    board.step(handle, 9, start + std::chrono::seconds(40));
    CHECK_THAT(out.str(), ContainsSubstring("sky130hd ss_100C_1v60: 40% (8 of 10 steps), 0:40 elapsed, 1:00 left\n"));
    CHECK_THAT(out.str(), !ContainsSubstring("50%"));

    CHECK_THROWS_AS(board.open("s", std::vector<double>{1, 0, 1}, start), Error);
    CHECK_THROWS_AS(board.open("s", std::vector<double>{1, -2}, start), Error);
}

TEST_CASE("lines mode prints each tenth of the weight once, as the step that reaches it ends", "[progress]") {
    // the step that completes each tenth: 2, 4, 6 and 8 each one, the 9th 50% to 70%, the 10th the rest
    const std::vector<double> weights = {1, 1, 1, 1, 1, 1, 1, 1, 6, 6};
    const int reaches[10] = {2, 4, 6, 8, 9, 9, 9, 10, 10, 10};
    std::ostringstream out;
    ProgressBoard board(out, ProgressMode::lines);
    const auto start = Clock::now();
    const int handle = board.open("s", weights, start);
    std::vector<std::string> after{out.str()};
    for (int done = 1; done <= 10; ++done) {
        if (done < 10)
            board.step(handle, done + 1, start);
        else
            board.close(handle, true, start);
        after.push_back(out.str());
    }

    CHECK(after[0].empty());
    for (int tenth = 1; tenth <= 10; ++tenth) {
        CAPTURE(tenth);
        const int reached = reaches[tenth - 1];
        const std::string line = "s: " + std::to_string(tenth * 10) + "% (";
        CHECK_THAT(after[reached - 1], !ContainsSubstring(line));
        CHECK_THAT(after[reached], ContainsSubstring(line + std::to_string(reached) + " of 10 steps)"));
    }
    CHECK(count(out.str(), '\n') == 10);
}

// The kit buffer's own run of two steps, 3 each, goes before a session deck of four steps of 1.
TEST_CASE("a first run and the session deck show as one session", "[progress]") {
    std::ostringstream out;
    ProgressBoard board(out, ProgressMode::lines);
    const auto start = Clock::now();
    const int handle = board.open("sg13g2 typ_1p20V_25C", {1, 1, 1, 1}, start, {3, 3});
    board.step(handle, 1, start);
    board.step(handle, 2, start + std::chrono::seconds(3));
    CHECK_THAT(out.str(), ContainsSubstring(": 30% (1 of 6 steps), 0:03 elapsed, 0:07 left\n"));
    // a marker past the first run's steps is not the session's
    board.step(handle, 3, start + std::chrono::seconds(4));
    CHECK_THAT(out.str(), !ContainsSubstring("40%"));

    board.first_run_done(handle, start + std::chrono::seconds(6));
    CHECK_THAT(out.str(), ContainsSubstring(": 60% (2 of 6 steps), 0:06 elapsed, 0:04 left\n"));
    // the deck's markers count from 1 again
    board.step(handle, 1, start + std::chrono::seconds(6));
    CHECK_THAT(out.str(), !ContainsSubstring("70%"));
    board.step(handle, 2, start + std::chrono::seconds(7));
    CHECK_THAT(out.str(), ContainsSubstring(": 70% (3 of 6 steps), 0:07 elapsed, 0:03 left\n"));
    board.close(handle, true, start + std::chrono::seconds(10));
    CHECK_THAT(out.str(), ContainsSubstring(": 100% (6 of 6 steps), 0:10 elapsed\n"));
    CHECK(count(out.str(), '\n') == 10);

    std::ostringstream live;
    ProgressBoard updating(live, ProgressMode::live);
    const int second = updating.open("s", {1, 1}, start, {2});
    updating.step(second, 1, start);
    updating.first_run_done(second, start + std::chrono::seconds(2));
    updating.step(second, 1, start + std::chrono::seconds(2));
    CHECK_THAT(live.str(), ContainsSubstring("s: step 2 of 3, 0:02 elapsed, 0:02 left"));
}

TEST_CASE("the updating line is redrawn with carriage returns and ends with the session", "[progress]") {
    std::ostringstream out;
    ProgressBoard board(out, ProgressMode::live);
    const auto start = Clock::now();
    const int handle = board.open("sky130hd tt_025C_1v80", 4, start);
    for (int ordinal = 1; ordinal <= 4; ++ordinal) board.step(handle, ordinal, start + std::chrono::seconds(ordinal));
    CHECK(count(out.str(), '\r') >= 5);
    CHECK(count(out.str(), '\n') == 0);
    CHECK_THAT(out.str(), ContainsSubstring("sky130hd tt_025C_1v80: step 4 of 4, 0:04 elapsed, 0:01 left"));

    board.close(handle, true, start + std::chrono::seconds(5));
    CHECK(count(out.str(), '\n') == 1);
    CHECK_THAT(out.str(), ContainsSubstring("sky130hd tt_025C_1v80: 4 steps in 0:05\n"));
    CHECK(out.str().back() == '\n');
}

TEST_CASE("the progress option reads auto by the terminal", "[progress]") {
    CHECK(progress_mode("auto", true) == ProgressMode::live);
    CHECK(progress_mode("auto", false) == ProgressMode::lines);
    CHECK(progress_mode("lines", true) == ProgressMode::lines);
    CHECK(progress_mode("none", true) == ProgressMode::none);
    CHECK_THROWS_AS(progress_mode("bar", true), InputError);
}

TEST_CASE("ngspice's step markers reach the callback while its log is written whole", "[progress][ngspice]") {
    const auto folder = std::filesystem::temp_directory_path() / fmt::format("uxtri_progress_{}", getpid());
    std::vector<int> markers;
    const RunOutcome outcome = run_ngspice(folder, testing::slurp(testing::cases / "progress_steps.sp"),
                                           {"set num_threads=1"}, {},
                                           [&](int ordinal) { markers.push_back(ordinal); });
    const std::string log = testing::slurp(folder / "ngspice.log");
    std::filesystem::remove_all(folder);

    CHECK(outcome.exit_code == 0);
    CHECK(markers == std::vector<int>{1, 2, 3});
    CHECK(outcome.last_step == 3);
    CHECK(log == outcome.log);
    CHECK_THAT(log, ContainsSubstring("uxtri step 2\n"));
}
