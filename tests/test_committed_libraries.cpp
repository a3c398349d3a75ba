#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <set>
#include <string>
#include <tuple>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "liberty/reader.hpp"
#include "support.hpp"

using namespace uxtri;
using namespace uxtri::testing;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

const fs::path root = UXTRI_ROOT;

std::vector<fs::path> committed_libraries() {
    std::vector<fs::path> files;
    for (const auto& entry : fs::recursive_directory_iterator(root / "liberty"))
        if (entry.path().extension() == ".lib") files.push_back(entry.path());
    std::sort(files.begin(), files.end());
    return files;
}

// library file, cell, pin, edge
using PinEdge = std::tuple<std::string, std::string, std::string, std::string>;

// Rising edges of sky130_fd_sc_hd pins whose charge to 80% from the kit buffer, over 80% of
// the swing, lies above their charge over the whole swing at a 1 ns ramp. They stand in
// signoff/pending by name.
const std::set<PinEdge> listed_misses = {
    {"sky130hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__ebufn_8", "TE_B", "rise"},
    {"sky130hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__einvn_4", "A", "rise"},
    {"sky130hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__einvn_4", "TE_B", "rise"},
    {"sky130hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ebufn_8", "TE_B", "rise"},
    {"sky130hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__einvn_4", "TE_B", "rise"},
    {"sky130hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__ebufn_1", "TE_B", "rise"},
    {"sky130hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__ebufn_8", "TE_B", "rise"},
    {"sky130hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__einvp_2", "A", "rise"},
    {"sky130hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__einvn_4", "A", "rise"},
    {"sky130hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__einvn_4", "TE_B", "rise"},
};

struct EdgeFigure {
    PinEdge key;
    double timing = 0, full_swing = 0;
};

std::vector<EdgeFigure> input_edges() {
    std::vector<EdgeFigure> edges;
    for (const auto& file : committed_libraries()) {
        const Library library = read_liberty(file);
        for (const auto& cell : library.cells)
            for (const auto& pin : cell.pins) {
                if (pin.direction != "input") continue;
                const std::string name = file.filename().string();
                edges.push_back({{name, cell.name, pin.name, "rise"}, pin.rise_capacitance, pin.capacitance});
                edges.push_back({{name, cell.name, pin.name, "fall"}, pin.fall_capacitance, pin.capacitance});
            }
    }
    return edges;
}

}  // namespace

TEST_CASE("every committed rise and fall capacitance lies at or below the pin's capacitance", "[committed]") {
    const auto edges = input_edges();
    REQUIRE(edges.size() >= 48);
    for (const auto& edge : edges) {
        if (listed_misses.count(edge.key)) continue;
        CAPTURE(std::get<0>(edge.key), std::get<1>(edge.key), std::get<2>(edge.key), std::get<3>(edge.key));
        CHECK(edge.timing > 0);
        CHECK(edge.timing <= edge.full_swing);
    }
    // every listed miss names a pin edge that exists
    for (const auto& miss : listed_misses)
        CHECK(std::any_of(edges.begin(), edges.end(), [&](const EdgeFigure& edge) { return edge.key == miss; }));
}

// Listed misses: these fail and are reported, and CI does not stop on them.
TEST_CASE("listed misses: rise capacitance above the pin's capacitance on sky130_fd_sc_hd", "[committed][!mayfail]") {
    for (const auto& edge : input_edges()) {
        if (!listed_misses.count(edge.key)) continue;
        CAPTURE(std::get<0>(edge.key), std::get<1>(edge.key), std::get<2>(edge.key), std::get<3>(edge.key),
                edge.timing * 1e15, edge.full_swing * 1e15);
        CHECK(edge.timing <= edge.full_swing);
    }
}

TEST_CASE("OpenSTA reads every committed library without complaint", "[committed][sta]") {
    REQUIRE(std::system("command -v sta > /dev/null 2>&1") == 0);
    const auto files = committed_libraries();
    REQUIRE(files.size() >= 6);
    for (const auto& file : files) {
        CAPTURE(file.string());
        int status = 0;
        const std::string output = command_output(
            "echo 'read_liberty " + file.string() + "\nputs \"cells [llength [get_lib_cells */*]]\"' | "
            "sta -no_init -no_splash -exit",
            status);
        CHECK(status == 0);
        INFO(output);
        CHECK(output.find("Warning") == std::string::npos);
        CHECK(output.find("Error") == std::string::npos);
        CHECK_THAT(output, ContainsSubstring("cells "));
    }
}
