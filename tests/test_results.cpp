#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "spice/results.hpp"

using namespace uxtri;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("measure keys format and parse", "[results]") {
    const MeasureKey key{0, "data", "rise", "delay", 3, 5};
    CHECK(key.str() == "c0_data_rise_delay_s3_l5");

    const auto parsed = parse_measure_key("c12_leak_a0e1_current_s0_l10");
    REQUIRE(parsed);
    CHECK(parsed->cell == 12);
    CHECK(parsed->edge == "a0e1");
    CHECK(parsed->load == 10);

    CHECK_FALSE(parse_measure_key("c0_data_rise_s3_l5"));
    CHECK_FALSE(parse_measure_key("c0_data_rise_delay_sx_l5"));
    CHECK_FALSE(parse_measure_key("cx_data_rise_delay_s3_l5"));
}

TEST_CASE("a results file parses", "[results]") {
    const auto results = parse_results("c0_data_rise_delay_s3_l5 = 2.274698e-10\n"
                                       "\n"
                                       "c0_data_fall_delay_s4_l0=-1.5e-12\n",
                                       "results.txt");
    CHECK(results.values.size() == 2);
    CHECK(results.at("c0_data_rise_delay_s3_l5") == 2.274698e-10);
    CHECK(results.at("c0_data_fall_delay_s4_l0") == -1.5e-12);
}

TEST_CASE("a garbled results line names its line number", "[results]") {
    const std::string text = "c0_data_rise_delay_s3_l5 = 2.2e-10\nc0_x = nan\n";
    CHECK_THROWS_WITH(parse_results(text, "run/results.txt"),
                      ContainsSubstring("run/results.txt:2"));
    CHECK_THROWS_AS(parse_results("= 1\n", "r"), Error);
    CHECK_THROWS_AS(parse_results("foo 1\n", "r"), Error);
    CHECK_THROWS_AS(parse_results("c0_a_b_c_s0_l0 = 1.0e-9ns\n", "r"), Error);
    CHECK_THROWS_AS(parse_results("k = 1\nk = 2\n", "r"), Error);
}

TEST_CASE("a missing measurement is named", "[results]") {
    const auto results = parse_results("c0_data_rise_delay_s3_l5 = 1e-10\n", "results.txt");
    CHECK_THROWS_WITH(results.at("c0_data_fall_delay_s3_l5"),
                      ContainsSubstring("c0_data_fall_delay_s3_l5"));
}

TEST_CASE("scan_log separates failed measures from other errors", "[results]") {
    const auto report = scan_log(
        "Error: measure  c0_data_rise_delay_s3_l5  trig(TRIG) : out of interval\n"
        "Warning from checkvalid: vector c0_data_rise_delay_s3_l5 is not available or has "
        "zero length.\n"
        "Error: no such vector c0_data_rise_delay_s3_l5\n"
        "Error: no such vector c0_data_rise_delay_s3_l50\n"
        "Warning: singular matrix\n"
        "Error: unknown subckt: x9\n");
    CHECK(report.failed_measures == std::set<std::string>{"c0_data_rise_delay_s3_l5"});
    REQUIRE(report.other_errors.size() == 2);
    CHECK_THAT(report.other_errors[0], ContainsSubstring("c0_data_rise_delay_s3_l50"));
    CHECK(report.other_errors[1] == "Error: unknown subckt: x9");
}

TEST_CASE("failed_cells names the cell and point of the first lost measurement", "[results]") {
    const auto results = parse_results("c0_data_rise_delay_s3_l5 = 1e-10\n"
                                       "c1_data_fall_delay_s0_l0 = 1e-10\n",
                                       "results.txt");
    const std::vector<std::vector<std::string>> required = {
        {"c0_data_rise_delay_s3_l5"},
        {"c1_data_fall_delay_s0_l0", "c1_data_rise_delay_s3_l5", "c1_data_rise_slew_s3_l5"},
    };
    const std::vector<std::string> names = {"sky130_fd_sc_hd__ebufn_1",
                                            "sky130_fd_sc_hd__ebufn_2"};

    LogReport log;
    log.failed_measures = {"c1_data_rise_delay_s3_l5"};
    const auto failed = failed_cells(results, log, required, names);
    REQUIRE(failed.size() == 1);
    CHECK(failed.at(1) == "sky130_fd_sc_hd__ebufn_2: data rise delay at slew 3, load 5: "
                          "ngspice could not measure it (measure failed)");

    const auto missing = failed_cells(results, LogReport{}, required, names);
    CHECK(missing.at(1) == "sky130_fd_sc_hd__ebufn_2: data rise delay at slew 3, load 5: "
                           "missing from results.txt");
}
