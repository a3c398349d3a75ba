#include "error.hpp"
#include "kit/liberty_header.hpp"
#include "support.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

using namespace uxtri;
using namespace uxtri::testing;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;

namespace {

// Index of the line that sets the attribute, first one only.
std::size_t line_of(const std::string& text, const std::string& attribute) {
    std::size_t at = 0;
    while (at < text.size()) {
        std::size_t first = text.find_first_not_of(" \t", at);
        if (first != std::string::npos && text.compare(first, attribute.size(), attribute) == 0) {
            char after = text[first + attribute.size()];
            if (after == ' ' || after == ':' || after == '(')
                return at;
        }
        std::size_t end = text.find('\n', at);
        if (end == std::string::npos)
            break;
        at = end + 1;
    }
    FAIL("no line sets " << attribute);
    return 0;
}

std::string with_line(const std::string& text, const std::string& attribute, const std::string& line) {
    std::size_t start = line_of(text, attribute);
    std::size_t end = text.find('\n', start);
    return text.substr(0, start) + line + text.substr(end);
}

std::string with_value(const std::string& text, const std::string& attribute, const std::string& value) {
    return with_line(text, attribute, "    " + attribute + " : " + value + ";");
}

const std::string& header_text() {
    static const std::string text = slurp(cases / "kit_header.lib");
    return text;
}

}  // namespace

TEST_CASE("Liberty header with quoted values and pf loads", "[liberty_header]") {
    auto header = parse_liberty_header(header_text(), "kit_header.lib");

    CHECK(header.source == "kit_header.lib");
    CHECK(header.time_unit == "1ns");
    CHECK(header.time_scale == 1e-9);
    CHECK(header.voltage_scale == 1.0);
    CHECK(header.current_scale == 1e-3);
    CHECK(header.leakage_power_scale == 1e-9);
    CHECK(header.resistance_scale == 1e3);
    CHECK(header.capacitive_load_value == 1.0);
    CHECK(header.capacitive_load_name == "pf");
    CHECK(header.capacitance_scale == 1e-12);
    CHECK(header.input_threshold_pct_rise == 50.0);
    CHECK(header.output_threshold_pct_fall == 50.0);
    CHECK(header.slew_lower_threshold_pct_rise == 20.0);
    CHECK(header.slew_upper_threshold_pct_fall == 80.0);
    CHECK(header.slew_derate_from_library == 1.0);
}

TEST_CASE("Liberty header with bare values and ff loads", "[liberty_header]") {
    auto header = read_liberty_header(cases / "kit_header_bare.lib");

    CHECK(header.time_unit == "1ps");
    CHECK(header.time_scale == 1e-12);
    CHECK(header.voltage_scale == 1e-3);
    CHECK(header.current_scale == 1e-6);
    CHECK(header.leakage_power_scale == 1e-12);
    CHECK(header.capacitive_load_name == "ff");
    CHECK(header.capacitance_scale == 1e-15);
    CHECK(header.slew_lower_threshold_pct_rise == 30.0);
    CHECK(header.slew_upper_threshold_pct_rise == 70.0);
    CHECK(header.slew_lower_threshold_pct_fall == 10.0);
    CHECK(header.slew_upper_threshold_pct_fall == 90.0);
}

TEST_CASE("Liberty header of the sg13g2_stdcell kind", "[liberty_header]") {
    auto header = read_liberty_header(cases / "kit_header_ihp.lib");

    CHECK(header.current_unit == "1uA");
    CHECK(header.current_scale == 1e-6);
    CHECK(header.leakage_power_unit == "1pW");
    CHECK(header.leakage_power_scale == 1e-12);
    CHECK(header.capacitance_scale == 1e-12);
    CHECK(header.time_scale == 1e-9);
    CHECK(header.slew_lower_threshold_pct_fall == 20.0);
    CHECK(header.slew_upper_threshold_pct_rise == 80.0);
    // a 0.3 ns table slew is a 0.5 ns ramp between the rails
    CHECK_THAT(ramp_full_time(header, 0.3e-9, true), WithinRel(0.5e-9, 1e-12));
}

TEST_CASE("Liberty header missing any required attribute", "[liberty_header]") {
    const std::vector<std::string> required = {
        "input_threshold_pct_rise",      "input_threshold_pct_fall",      "output_threshold_pct_rise",
        "output_threshold_pct_fall",     "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
        "time_unit",                     "capacitive_load_unit",          "voltage_unit",
        "current_unit",                  "leakage_power_unit",            "pulling_resistance_unit",
    };
    for (const auto& attribute : required) {
        INFO(attribute);
        auto text = with_line(header_text(), attribute, "");
        CHECK_THROWS_MATCHES(parse_liberty_header(text, "kit_header.lib"), InputError,
                             Catch::Matchers::MessageMatches(ContainsSubstring(attribute) &&
                                                             ContainsSubstring("kit_header.lib")));
    }
}

TEST_CASE("Liberty header with garbled values", "[liberty_header]") {
    CHECK_THROWS_WITH(parse_liberty_header(with_value(header_text(), "input_threshold_pct_rise", "fifty"), "h"),
                      ContainsSubstring("input_threshold_pct_rise") && ContainsSubstring("fifty"));
    CHECK_THROWS_WITH(parse_liberty_header(with_value(header_text(), "time_unit", "\"1parsec\""), "h"),
                      ContainsSubstring("time_unit") && ContainsSubstring("1parsec"));
    CHECK_THROWS_WITH(parse_liberty_header(with_value(header_text(), "slew_derate_from_library", "0"), "h"),
                      ContainsSubstring("slew_derate_from_library"));
    CHECK_THROWS_WITH(parse_liberty_header(with_value(header_text(), "slew_derate_from_library", "-0.5"), "h"),
                      ContainsSubstring("slew_derate_from_library"));
    CHECK_THROWS_WITH(
        parse_liberty_header(with_line(header_text(), "capacitive_load_unit", "capacitive_load_unit(1, nf);"), "h"),
        ContainsSubstring("capacitive_load_unit"));
}

TEST_CASE("Liberty header ramp times follow the slew derate", "[liberty_header]") {
    auto header = parse_liberty_header(with_value(header_text(), "slew_derate_from_library", "0.75"), "h");

    CHECK_THAT(ramp_threshold_time(header, 1.5e-9), WithinRel(1.125e-9, 1e-12));
    CHECK_THAT(ramp_full_time(header, 1.5e-9, true), WithinRel(1.875e-9, 1e-12));
    CHECK_THAT(ramp_full_time(header, 1.5e-9, false), WithinRel(1.875e-9, 1e-12));
    CHECK_THAT(table_transition(header, 1.125e-9), WithinRel(1.5e-9, 1e-12));
}

TEST_CASE("Liberty header full ramp uses the rise or fall band", "[liberty_header]") {
    auto header = read_liberty_header(cases / "kit_header_bare.lib");

    CHECK_THAT(ramp_full_time(header, 1e-9, true), WithinRel(2.5e-9, 1e-12));
    CHECK_THAT(ramp_full_time(header, 1e-9, false), WithinRel(1.25e-9, 1e-12));
}

TEST_CASE("Liberty header lower slew threshold past the upper one", "[liberty_header]") {
    auto text = with_value(header_text(), "slew_lower_threshold_pct_rise", "80.001");
    CHECK_THROWS_WITH(parse_liberty_header(text, "h"), ContainsSubstring("slew_lower_threshold_pct_rise"));

    text = with_value(header_text(), "slew_lower_threshold_pct_fall", "80");
    CHECK_THROWS_WITH(parse_liberty_header(text, "h"), ContainsSubstring("slew_lower_threshold_pct_fall"));
}

TEST_CASE("Liberty header percentages stop at 100", "[liberty_header]") {
    auto text = with_value(header_text(), "slew_upper_threshold_pct_rise", "100.1");
    CHECK_THROWS_WITH(parse_liberty_header(text, "h"), ContainsSubstring("slew_upper_threshold_pct_rise"));

    text = with_value(header_text(), "slew_upper_threshold_pct_rise", "100");
    CHECK(parse_liberty_header(text, "h").slew_upper_threshold_pct_rise == 100.0);

    text = with_value(header_text(), "input_threshold_pct_fall", "-1");
    CHECK_THROWS_WITH(parse_liberty_header(text, "h"), ContainsSubstring("input_threshold_pct_fall"));
}

TEST_CASE("Liberty header stops at the first cell", "[liberty_header]") {
    auto text = header_text() + "\ntime_unit : \"1ps\";\n";
    CHECK(parse_liberty_header(text, "h").time_unit == "1ns");
}

TEST_CASE("Liberty header ignores attributes inside groups", "[liberty_header]") {
    auto text = with_line(header_text(), "time_unit",
                          "    wire_load(\"Tiny\") {\n      time_unit : \"1ps\";\n    }\n    time_unit : \"10ps\";");
    CHECK(parse_liberty_header(text, "h").time_unit == "10ps");
}

TEST_CASE("Liberty header without semicolons or with continued lines", "[liberty_header]") {
    auto text = with_line(header_text(), "time_unit", "    time_unit : \"100ps\"");
    text = with_line(text, "voltage_unit", "    voltage_unit : \\\n        \"1mV\" ;");
    auto header = parse_liberty_header(text, "h");
    CHECK(header.time_scale == 1e-10);
    CHECK(header.voltage_scale == 1e-3);
}

TEST_CASE("Liberty file that is compressed or missing", "[liberty_header]") {
    CHECK_THROWS_AS(read_liberty_header(cases / "kit_header.lib.gz"), InputError);
    CHECK_THROWS_WITH(read_liberty_header(cases / "kit_header.lib.gz"), ContainsSubstring("compressed"));
    CHECK_THROWS_AS(read_liberty_header(cases / "kit_missing.lib"), InputError);
}

TEST_CASE("Liberty header of the sky130_fd_sc_hd kit", "[liberty_header][pdk]") {
    const char* pdk_root = std::getenv("PDK_ROOT");
    REQUIRE(pdk_root != nullptr);
    auto path = std::filesystem::path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" /
                "sky130_fd_sc_hd__tt_025C_1v80.lib";
    REQUIRE(std::filesystem::is_regular_file(path));

    auto header = read_liberty_header(path);
    CHECK(header.time_scale == 1e-9);
    CHECK(header.capacitance_scale == 1e-12);
    CHECK(header.leakage_power_scale == 1e-9);
    CHECK(header.slew_lower_threshold_pct_rise == 20.0);
    CHECK(header.slew_upper_threshold_pct_rise == 80.0);
    CHECK(header.slew_derate_from_library == 1.0);
}
