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
