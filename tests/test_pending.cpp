#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "error.hpp"
#include "util/pending.hpp"
#include "support.hpp"

using namespace uxtri;
using namespace uxtri::testing;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::filesystem::path root = UXTRI_ROOT;

}  // namespace

// parse_pending
TEST_CASE("every row of signoff/pending parses", "[pending]") {
    const std::string text = slurp(root / "signoff/pending");
    int expected = 0;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        const auto first = line.find_first_not_of(" \t");
        if (first != std::string::npos && line[first] != '#') ++expected;
    }

    const auto rows = parse_pending(text, "signoff/pending");
    CHECK(expected > 0);
    CHECK(static_cast<int>(rows.size()) == expected);
    for (const auto& row : rows) {
        CHECK_FALSE(row.key.empty());
        CHECK_FALSE(row.reason.empty());
    }
}

TEST_CASE("pending row without a reason", "[pending]") {
    CHECK_THROWS_AS(parse_pending("sky130hd:arcs:x\n", "pending"), Error);
    CHECK_THROWS_WITH(parse_pending("uxtri:methods   not built\nsky130hd:arcs:x   \n", "pending"),
                      ContainsSubstring("pending:2") && ContainsSubstring("sky130hd:arcs:x"));
}

TEST_CASE("pending key without a colon", "[pending]") {
    CHECK_THROWS_WITH(parse_pending("uxtri:methods   not built\nsky130hd-arcs   garbled row\n", "pending"),
                      ContainsSubstring("pending:2") && ContainsSubstring("sky130hd-arcs"));
}

// accuracy_rows
TEST_CASE("accuracy rows leave out tool and build rows", "[pending]") {
    const auto rows = parse_pending(slurp(root / "tests/cases/pending_rows"), "pending_rows");
    REQUIRE(rows.size() == 5);

    const auto held = accuracy_rows(rows);
    REQUIRE(held.size() == 2);
    CHECK(held[0].key == "sky130hd:reference:tt");
    CHECK_FALSE(held[0].is_tool());
    CHECK(held[1].key == "sky130hd:arcs:x");
}

// key_matches
TEST_CASE("pending key patterns", "[pending]") {
    CHECK(key_matches("sky130hd:arcs:*/delay/*", "sky130hd:arcs:cell/tt/delay/A-Z/rise"));
    CHECK_FALSE(key_matches("sky130hd:arcs:*/delay/*", "sky130hd:arcs:cell/tt/slew/A-Z/rise"));

    CHECK(key_matches("uxtri:methods", "uxtri:methods"));
    CHECK_FALSE(key_matches("uxtri:methods", "uxtri:method"));
    CHECK_FALSE(key_matches("uxtri:method", "uxtri:methods"));

    CHECK_FALSE(key_matches("sky130hd:arcs:cell/tt/delay/A-Z/rise/between", "sky130hd:arcs:cell/tt/delay/A-Z/rise"));
}
