#include <cmath>
#include <fstream>
#include <unistd.h>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <string>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "deck/steps.hpp"
#include "error.hpp"
#include "kit/inputs.hpp"
#include "kit/kit_config.hpp"
#include "liberty/driver_waveform.hpp"
#include "liberty/lookup.hpp"
#include "liberty/reader.hpp"
#include "paths/bench.hpp"
#include "paths/path_netlist.hpp"
#include "paths/paths.hpp"
#include "paths/sta.hpp"
#include "paths/verilog.hpp"
#include "spice/results.hpp"
#include "spice/run.hpp"
#include "support.hpp"

using namespace uxtri;
using namespace uxtri::testing;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace fs = std::filesystem;

namespace {

const fs::path root = UXTRI_ROOT;
const fs::path tt_lib = root / "liberty/sky130hd/sky130hd__tt_025C_1v80.lib";

const KitConfig& sky130hd() {
    static const KitConfig kit = load_kit_config(root, "sky130hd");
    return kit;
}

const Library& tt_library() {
    static const Library library = read_liberty(tt_lib);
    return library;
}

const WireModel wires{2e-15, 1e-15};

constexpr double ns = 1e-9, ps = 1e-12;

// Two rows a group, shaped like a buffer's edge: slow to leave the rail and slower to reach the
// other one. At the first row each edge takes 40 ps from 20% to 80%, and the rising one 3.6
// times that in all.
DriverWaveforms buffer_waveforms() {
    const std::vector<double> shares = {0, 0.1, 0.2, 0.5, 0.8, 0.9, 1};
    DriverWaveform rise{"test_buffer_rise", {0.05 * ns, 0.4 * ns}, shares,
                        {{0, 25 * ps, 35 * ps, 55 * ps, 75 * ps, 88 * ps, 144 * ps},
                         {0, 150 * ps, 220 * ps, 380 * ps, 540 * ps, 640 * ps, 1100 * ps}}};
    DriverWaveform fall{"test_buffer_fall", {0.05 * ns, 0.4 * ns}, shares,
                        {{0, 20 * ps, 30 * ps, 50 * ps, 70 * ps, 80 * ps, 120 * ps},
                         {0, 140 * ps, 200 * ps, 360 * ps, 520 * ps, 600 * ps, 1000 * ps}}};
    return {rise, fall};
}

// The library with both groups, named by every input pin
Library with_waveforms(Library library, const DriverWaveforms& waveforms) {
    library.driver_waveforms = {waveforms.rise, waveforms.fall};
    for (auto& cell : library.cells)
        for (auto& pin : cell.pins)
            if (pin.direction == "input") {
                pin.driver_waveform_rise = waveforms.rise.name;
                pin.driver_waveform_fall = waveforms.fall.name;
            }
    return library;
}

// The library as written before the groups: none defined and none named
Library without_waveforms(Library library) {
    library.driver_waveforms.clear();
    for (auto& cell : library.cells)
        for (auto& pin : cell.pins) pin.driver_waveform_rise.clear(), pin.driver_waveform_fall.clear();
    return library;
}

PathNetlist sky130hd_paths() { return build_path_netlist(read_structural_verilog(root / "paths/sky130hd.v"), sky130hd(), tt_library(), wires); }

PathNetlist case_paths(const std::string& name) {
    return build_path_netlist(read_structural_verilog(cases / name), sky130hd(), tt_library(), wires);
}

const TimedPath& path_named(const PathNetlist& netlist, const std::string& name, int* index = nullptr) {
    for (std::size_t p = 0; p < netlist.paths.size(); ++p)
        if (netlist.paths[p].name == name) {
            if (index) *index = static_cast<int>(p);
            return netlist.paths[p];
        }
    FAIL("no path " << name);
    throw Error("unreachable");
}

EdgeTiming timing_of(std::vector<double> sta, std::vector<double> spice) {
    EdgeTiming timing;
    timing.input_edge = "rise";
    timing.sta = std::move(sta);
    timing.spice = std::move(spice);
    return timing;
}

// Every path and edge of paths/sky130hd.v timed once in OpenSTA on the committed typical library
struct StaRun {
    fs::path run;
    PathNetlist netlist;
    PathsConfig config;
    StaTiming timing;
};

const StaRun& sta_run() {
    static const StaRun result = [] {
        StaRun made;
        made.run = fs::temp_directory_path() / fmt::format("uxtri_paths_sta_{}", ::getpid());
        fs::remove_all(made.run);
        made.netlist = sky130hd_paths();
        made.config = parse_paths_config(slurp(root / "paths/sky130hd.toml"), "paths/sky130hd.toml");
        made.timing = time_in_sta(root, made.run, tt_lib, tt_library(), read_liberty_header(tt_lib), made.netlist,
                                  made.config);
        return made;
    }();
    return result;
}

}  // namespace

TEST_CASE("the paths reader takes the committed netlists", "[paths]") {
    const Module module = read_structural_verilog(root / "paths/sky130hd.v");
    CHECK(module.name == "paths_sky130hd");
    CHECK(module.inputs.size() == 6);
    CHECK(module.outputs.size() == 10);
    CHECK(module.instances.size() == 23);
    CHECK(module.instances.front().pins.at("TE_B") == "1'b0");

    const Module plain = read_structural_verilog(cases / "paths_plain_ports.v");
    CHECK(plain.inputs == std::vector<std::string>{"a"});
    CHECK(plain.outputs == std::vector<std::string>{"z"});
    CHECK(plain.wires == std::vector<std::string>{"n1"});
}

TEST_CASE("the paths reader refuses what it cannot read", "[paths]") {
    CHECK_THROWS_WITH(read_structural_verilog(cases / "paths_positional.v"), ContainsSubstring("by position"));
    CHECK_THROWS_WITH(read_structural_verilog(cases / "paths_undeclared.v"), ContainsSubstring("n1 of u1.Z is not declared"));
    CHECK_THROWS_WITH(read_structural_verilog(cases / "paths_unfinished.v"), ContainsSubstring("'endmodule' missing"));
    CHECK_THROWS_WITH(read_structural_verilog(cases / "paths_bus.v"), ContainsSubstring("unexpected '['"));
    CHECK_THROWS_AS(read_structural_verilog(cases / "paths_absent.v"), Error);
    CHECK_THROWS_WITH(parse_structural_verilog("module top (input a); endmodule", "empty.v"), ContainsSubstring("no instance"));
}

TEST_CASE("the sky130hd paths cover every cell, and enable paths take their enabling edge", "[paths]") {
    const PathNetlist netlist = sky130hd_paths();
    CHECK(netlist.paths.size() == 10);

    const TimedPath& chain = path_named(netlist, "inv_in to inv_out");
    CHECK(chain.stages.size() == 4);
    CHECK(chain.input_edges == std::vector<std::string>{"rise", "fall"});
    CHECK(path_edges(chain, "rise", netlist.families, netlist.module) ==
          std::vector<std::string>{"rise", "fall", "rise", "fall", "rise"});

    // ebufn enables on a falling TE_B and passes A; einvp enables on a rising TE and inverts A
    const TimedPath& ebuf = path_named(netlist, "ebuf_en to ebuf_out_high");
    CHECK(ebuf.enable);
    CHECK(ebuf.input_edges == std::vector<std::string>{"fall"});
    CHECK(path_edges(ebuf, "fall", netlist.families, netlist.module) == std::vector<std::string>{"fall", "rise", "fall"});
    const TimedPath& einv = path_named(netlist, "einv_en to einv_out_high");
    CHECK(einv.input_edges == std::vector<std::string>{"rise"});
    CHECK(path_edges(einv, "rise", netlist.families, netlist.module) == std::vector<std::string>{"rise", "fall", "fall"});

    int fanout = 0;
    for (const auto& path : netlist.paths) fanout += path.input == "fan_in";
    CHECK(fanout == 3);
}

TEST_CASE("path netlists that the bench cannot time are refused", "[paths]") {
    CHECK_THROWS_WITH(case_paths("paths_two_drivers.v"), ContainsSubstring("net z has two drivers"));
    CHECK_THROWS_WITH(case_paths("paths_enable_from_cell.v"), ContainsSubstring("drives an enable pin but is not an input port"));
    CHECK_THROWS_WITH(case_paths("paths_enable_data_free.v"), ContainsSubstring("needs its data pin tied"));
    CHECK_THROWS_WITH(case_paths("paths_missing_cell.v"), ContainsSubstring("sky130_fd_sc_hd__ebufn_8 lies on no path"));
    CHECK_THROWS_WITH(case_paths("paths_foreign_cell.v"), ContainsSubstring("does not hold"));
    CHECK_THROWS_WITH(case_paths("paths_loop.v"), ContainsSubstring("lies on no path from an input to an output"));
}

TEST_CASE("the SPEF and the deck carry the same capacitors on every net", "[paths]") {
    const PathNetlist netlist = sky130hd_paths();
    const std::string spef = write_spef(netlist);
    const std::string caps = spice_wire_caps(netlist);

    // totals by net from each side
    std::map<std::string, double> from_spef, from_deck;
    const std::regex d_net(R"(\*D_NET (\S+) (\S+))");
    for (std::sregex_iterator it(spef.begin(), spef.end(), d_net), end; it != end; ++it)
        from_spef[(*it)[1]] = std::stod((*it)[2]) * 1e-15;
    const std::regex capacitor(R"(cw_\S+ n_(\S+) 0 (\S+))");
    for (std::sregex_iterator it(caps.begin(), caps.end(), capacitor), end; it != end; ++it)
        from_deck[(*it)[1]] += std::stod((*it)[2]);
    REQUIRE(from_spef.size() == netlist.nets.size());
    REQUIRE(from_deck.size() == from_spef.size());
    for (const auto& [net, total] : from_spef) CHECK(from_deck.at(net) == Approx(total).epsilon(1e-9));

    // the *CAP lines of a net add up to its *D_NET total; the fanout net by hand: 2 fF and 1 fF for each of 3 sinks
    CHECK(from_spef.at("fan_n") == Approx(5e-15));
    CHECK(from_spef.at("buf_out") == Approx(3e-15));
    const auto at = spef.find("*D_NET fan_n");
    const std::string block = spef.substr(at, spef.find("*END", at) - at);
    CHECK_THAT(block, ContainsSubstring("1 fan_u1:Z 2\n2 fan_u2:A 1\n3 fan_u3:A 1\n4 fan_u4:A 1\n"));
}

TEST_CASE("paths config", "[paths]") {
    const PathsConfig config = parse_paths_config(slurp(cases / "paths_config.toml"), "paths_config.toml");
    CHECK(config.top == "paths_sky130hd");
    CHECK(config.wires.per_net == Approx(2e-15));
    CHECK(config.wires.per_sink == Approx(1e-15));
    REQUIRE(config.slews.size() == 2);
    CHECK(config.slews[0] == Approx(0.05e-9));
    CHECK(config.slews[1] == Approx(0.4e-9));

    const std::string text = slurp(cases / "paths_config.toml");
    const auto without = [&](const std::string& key) {
        return std::regex_replace(text, std::regex("\n" + key + " = [^\n]*"), "");
    };
    CHECK_THROWS_WITH(parse_paths_config(without("top"), "t"), ContainsSubstring("top is missing"));
    CHECK_THROWS_WITH(parse_paths_config(without("wire_ff_per_sink"), "t"), ContainsSubstring("wire_ff_per_sink"));
    CHECK_THROWS_WITH(parse_paths_config(text + "extra = 1\n", "t"), ContainsSubstring("unknown key extra"));
    CHECK_THROWS_WITH(parse_paths_config(std::regex_replace(text, std::regex("wire_ff_per_net = 2.0"), "wire_ff_per_net = -0.01"), "t"),
                      ContainsSubstring("below zero"));
    CHECK_THROWS_WITH(parse_paths_config(std::regex_replace(text, std::regex(R"(\[0.05, 0.4\])"), "[]"), "t"),
                      ContainsSubstring("input_slews_ns"));
    CHECK_THROWS_WITH(parse_paths_config(std::regex_replace(text, std::regex(R"(\[0.05, 0.4\])"), "[0.05, 0]"), "t"),
                      ContainsSubstring("not above zero"));
    CHECK_THROWS_AS(parse_paths_config("top = ", "t"), InputError);
}

TEST_CASE("the worst path error is the largest magnitude, whichever sign comes first", "[paths]") {
    const EdgeTiming fast = timing_of({0, 93e-12}, {0, 100e-12});     // -7%
    const EdgeTiming slow = timing_of({0, 105e-12}, {0, 100e-12});    // +5%
    CHECK(path_error_pct(fast) == Approx(-7));
    CHECK(worst_path_error_pct({fast, slow}) == Approx(7));
    CHECK(worst_path_error_pct({slow, fast}) == Approx(7));
    const EdgeTiming slower = timing_of({0, 109e-12}, {0, 100e-12});  // +9%
    CHECK(worst_path_error_pct({fast, slower}) == Approx(9));
    CHECK(worst_path_error_pct({slower, fast}) == Approx(9));

    CHECK_THROWS_AS(worst_path_error_pct({}), Error);
    CHECK_THROWS_AS(path_error_pct(timing_of({0, 10e-12}, {5e-12, 5e-12})), Error);
}

TEST_CASE("the worst stage is the one with the largest time error, whichever comes first", "[paths]") {
    // stage errors +3 ps and -4 ps, in both orders
    const StageError first = worst_stage(timing_of({0, 53e-12, 100e-12}, {0, 50e-12, 101e-12}));
    CHECK(first.stage == 1);
    CHECK(first.error() == Approx(-4e-12));
    const StageError second = worst_stage(timing_of({0, 46e-12, 96e-12}, {0, 50e-12, 97e-12}));
    CHECK(second.stage == 0);
    CHECK(second.error() == Approx(-4e-12));
}

TEST_CASE("a stage outside its table's range is refused", "[paths]") {
    const PathNetlist netlist = sky130hd_paths();
    const Stage& stage = path_named(netlist, "buf_in to buf_out").stages.front();
    const Table& table = stage_table(tt_library(), stage, "delay", "rise");
    const double first_slew = table.index_1.front(), last_load = table.index_2.back();

    StaPoint input{"buf_u1/A", 0, first_slew, -1};
    StaPoint output{"buf_u1/Z", 0, 0, last_load};
    CHECK_NOTHROW(check_stage_range(tt_library(), stage, "rise", input, output));
    input.slew = first_slew * 0.999;
    CHECK_THROWS_WITH(check_stage_range(tt_library(), stage, "rise", input, output), ContainsSubstring("input slew"));
    input.slew = first_slew;
    output.capacitance = last_load * 1.001;
    CHECK_THROWS_WITH(check_stage_range(tt_library(), stage, "rise", input, output), ContainsSubstring("load"));
    output.capacitance = table.index_2.front() * 0.999;
    CHECK_THROWS_WITH(check_stage_range(tt_library(), stage, "rise", input, output), ContainsSubstring("load"));
}

TEST_CASE("OpenSTA's path report is read, and a report without a path fails", "[paths]") {
    const auto points = parse_sta_path(slurp(cases / "paths_sta_report.json"), "report");
    REQUIRE(points.size() == 4);
    CHECK(points[2].pin == "u1/Z");
    CHECK(points[2].arrival == Approx(1.347e-10));
    CHECK(points[2].capacitance == Approx(5.66e-15));
    CHECK(points[1].capacitance < 0);

    CHECK_THROWS_WITH(parse_sta_path(R"({"checks": []})", "none"), ContainsSubstring("no path"));
    CHECK_THROWS_WITH(parse_sta_path("{\"checks\": [", "cut"), ContainsSubstring("not JSON"));
    CHECK_THROWS_WITH(parse_sta_path(R"({"checks": [{"source_path": [{"pin": "a", "arrival": 0}, {"pin": "b"}]}]})", "bare"),
                      ContainsSubstring("lacks"));
}

TEST_CASE("enable IOPATHs are written in six-value form and read by edge", "[paths]") {
    const std::string two = slurp(cases / "paths_two_values.sdf");
    CHECK(sdf_iopath(two, "u2", "A", "Z", "rise", false, "sdf") == Approx(0.033128e-9));
    CHECK(sdf_iopath(two, "u2", "A", "Z", "fall", false, "sdf") == Approx(0.013263e-9));
    // two values stand for all six, so Z1 is the first
    CHECK(sdf_iopath(two, "u1", "TE_B", "Z", "rise", true, "sdf") == Approx(0.218136e-9));
    CHECK_THROWS_WITH(sdf_iopath(two, "u3", "A", "Z", "rise", false, "sdf"), ContainsSubstring("no instance u3"));
    CHECK_THROWS_WITH(sdf_iopath(two, "u1", "B", "Z", "rise", false, "sdf"), ContainsSubstring("no IOPATH B Z"));

    PathNetlist netlist;
    netlist.module = parse_structural_verilog(
        "module t (input en, output z);\n wire n;\n"
        " sky130_fd_sc_hd__ebufn_1 u1 (.A(1'b1), .TE_B(en), .Z(n));\n"
        " sky130_fd_sc_hd__einvn_4 u2 (.A(n), .TE_B(1'b0), .Z(z));\nendmodule\n", "t.v");
    netlist.families = {{"sky130_fd_sc_hd__ebufn_1", family_named("ebufn")}, {"sky130_fd_sc_hd__einvn_4", family_named("einvn")}};
    const std::string six = expand_enable_iopaths(two, netlist, "sdf");
    CHECK_THAT(six, ContainsSubstring("(IOPATH TE_B Z (0.218136::0.218136) (0.121293::0.121293) (0.218136::0.218136) "
                                      "(0.218136::0.218136) (0.121293::0.121293) (0.121293::0.121293))"));
    CHECK_THAT(six, ContainsSubstring("(IOPATH TE_B Z (0.000000::0.000000))"));
    CHECK(sdf_iopath(six, "u1", "TE_B", "Z", "rise", true, "sdf") == Approx(0.218136e-9));
    CHECK(sdf_iopath(six, "u1", "TE_B", "Z", "fall", true, "sdf") == Approx(0.121293e-9));
    CHECK(expand_enable_iopaths(six, netlist, "sdf") == six);

    const std::string three = std::regex_replace(two, std::regex(R"(\(0.121293::0.121293\)\))"), "(0.121293::0.121293) (0.1::0.1))");
    CHECK_THROWS_WITH(expand_enable_iopaths(three, netlist, "sdf"), ContainsSubstring("holds 3 values"));
    const std::string missing = std::regex_replace(two, std::regex("INSTANCE u2"), "INSTANCE u9");
    CHECK_THROWS_WITH(expand_enable_iopaths(missing, netlist, "sdf"), ContainsSubstring("no instance u2"));
}

TEST_CASE("the paths deck holds the enable paths' nets at the other rail and drives every input with the library's waveform", "[paths]") {
    const PathNetlist netlist = sky130hd_paths();
    const DriverWaveforms waveforms = buffer_waveforms();
    // at 60 ps the first rows scale by 60/40, so the rising edge takes 144 x 1.5 = 216 ps and the falling 180 ps
    CHECK(longest_edge(waveforms, plain_header(), 0.06 * ns) == Approx(216 * ps));
    const EdgeTimes times = edge_times(1e-9, longest_edge(waveforms, plain_header(), 0.06 * ns));
    CHECK(times.first > times.release + 5e-12);
    CHECK(times.second == Approx(times.first + 0.216e-9 + 4e-9 + 0.5e-9));
    const std::map<std::string, std::string> labels = {{"top", "paths_sky130hd"}, {"kit", "sky130hd"},
                                                       {"corner", "tt_025C_1v80"}, {"header", "h.spice"},
                                                       {"netlist", "c.spice"}};
    const std::string deck = paths_deck(slurp(root / "decks/paths.sp"), netlist, plain_header(), waveforms, 1.8,
                                        0.06 * ns, times, "* instances\n", labels);

    // a data input rises at 0.3 ns on the rise group's times and falls at 5.016 ns on the fall group's
    CHECK_THAT(deck, ContainsSubstring(
                         "vin_buf_in n_buf_in 0 pwl(0 0 3e-10 0 3.375e-10 'vdd*0.1' 3.525e-10 'vdd*0.2' "
                         "3.825e-10 'vdd*0.5' 4.125e-10 'vdd*0.8' 4.32e-10 'vdd*0.9' 5.16e-10 'vdd' "
                         "5.016e-09 'vdd' 5.046e-09 'vdd*0.9' 5.061e-09 'vdd*0.8' 5.091e-09 'vdd*0.5' "
                         "5.121e-09 'vdd*0.2' 5.136e-09 'vdd*0.1' 5.196e-09 0)\n"));

    // TE_B of ebufn falls from its off level on the fall group, TE of einvp rises on the rise group
    CHECK_THAT(deck, ContainsSubstring("vin_ebuf_en n_ebuf_en 0 pwl(0 'en_low_off' 3e-10 'en_low_off' "
                                       "3.3e-10 'en_low_off+(en_low_on-en_low_off)*0.1' "));
    CHECK_THAT(deck, ContainsSubstring(" 3.75e-10 'en_low_off+(en_low_on-en_low_off)*0.5' "));
    CHECK_THAT(deck, ContainsSubstring(" 4.8e-10 'en_low_on')\n"));
    CHECK_THAT(deck, ContainsSubstring("vin_einv_en n_einv_en 0 pwl(0 'en_high_off' 3e-10 'en_high_off' "
                                       "3.375e-10 'en_high_off+(en_high_on-en_high_off)*0.1' "));
    CHECK_THAT(deck, ContainsSubstring(" 5.16e-10 'en_high_on')\n"));
    CHECK_THAT(deck, !ContainsSubstring("'vdd*0'"));

    CHECK_THAT(deck, ContainsSubstring("bhold_ebuf_z_high n_ebuf_z_high 0 i='(v(n_ebuf_z_high)-0)*v(hold)*0.1'"));
    CHECK_THAT(deck, ContainsSubstring("bhold_ebuf_z_low n_ebuf_z_low 0 i='(v(n_ebuf_z_low)-vdd)*v(hold)*0.1'"));
    CHECK_THAT(deck, ContainsSubstring("bhold_einv_z_high n_einv_z_high 0 i='(v(n_einv_z_high)-vdd)*v(hold)*0.1'"));
    CHECK_THAT(deck, ContainsSubstring("when v(n_inv_n1)=0.9 fall=1 td=3e-10"));

    // the second row from 0.4 ns on: 320 ps from 20% to 80%, so 0.4 ns scales it by 1.25
    const std::string slow = paths_deck(slurp(root / "decks/paths.sp"), netlist, plain_header(), waveforms, 1.8,
                                        0.4 * ns, edge_times(1e-9, longest_edge(waveforms, plain_header(), 0.4 * ns)),
                                        "", labels);
    CHECK_THAT(slow, ContainsSubstring("vin_buf_in n_buf_in 0 pwl(0 0 3e-10 0 4.875e-10 'vdd*0.1' "));

    // windows sized for a 100 ps ramp leave the 216 ps edge no room
    CHECK_THROWS_WITH(paths_deck(slurp(root / "decks/paths.sp"), netlist, plain_header(), waveforms, 1.8, 0.06 * ns,
                                 EdgeTimes{0.1e-9, 0.3e-9, 0.45e-9, 0.6e-9, 2.5e-12}, "", {}),
                      ContainsSubstring("runs into the second edge"));

    LibertyHeader skewed = plain_header();
    skewed.output_threshold_pct_rise = 45;
    CHECK_THROWS_WITH(paths_deck(slurp(root / "decks/paths.sp"), netlist, skewed, waveforms, 1.8, 0.06 * ns, times, "", {}),
                      ContainsSubstring("thresholds must agree"));
}

TEST_CASE("a library without driver waveforms cannot drive the paths", "[paths]") {
    const Library older = without_waveforms(tt_library());
    CHECK_THROWS_AS(input_waveforms(older, "old.lib"), InputError);
    CHECK_THROWS_WITH(input_waveforms(older, "old.lib"),
                      ContainsSubstring("old.lib: sky130hd__tt_025C_1v80: input pin A of sky130_fd_sc_hd__ebufn_1 "
                                        "names no driver waveform"));

    const Library newer = with_waveforms(tt_library(), buffer_waveforms());
    CHECK(input_waveforms(newer, "new.lib").fall.name == "test_buffer_fall");
    Library undefined = newer;
    undefined.driver_waveforms.pop_back();
    CHECK_THROWS_WITH(input_waveforms(undefined, "new.lib"), ContainsSubstring("test_buffer_fall is named but not defined"));
}

TEST_CASE("a path report names its inputs digest where provenance reads it", "[paths][provenance]") {
    const PathNetlist netlist = sky130hd_paths();
    const PathsConfig config = parse_paths_config(slurp(root / "paths/sky130hd.toml"), "paths/sky130hd.toml");
    int index = 0;
    path_named(netlist, "buf_in to buf_out", &index);
    EdgeTiming timing = timing_of({0, 40e-12, 80e-12, 120e-12}, {0, 42e-12, 81e-12, 125e-12});
    timing.path = index;
    timing.slew = 0.05e-9;
    const std::string digest = "sha256:" + std::string(64, 'b');
    const std::string report = paths_report(netlist, config, {timing}, "uxtri paths --kit sky130hd --corner tt_025C_1v80",
                                            "abc1234", digest);
    CHECK(report.starts_with("Generated by `uxtri paths --kit sky130hd --corner tt_025C_1v80` at commit abc1234.\n"
                             "Inputs digest: `" + digest + "`.\n\n"));
    CHECK(named_digest(report, "r.md") == digest);
}

TEST_CASE("a path's OpenSTA delay is the sum of its stages looked up in the written tables", "[paths]") {
    const StaRun& run = sta_run();
    int index = 0;
    const TimedPath& path = path_named(run.netlist, "mix_in to mix_out", &index);
    for (const std::string edge : {"rise", "fall"}) {
        const StaPath& timed = run.timing.by_slew[0].at(fmt::format("p{}_{}", index, edge));
        const auto edges = path_edges(path, edge, run.netlist.families, run.netlist.module);
        const auto point = [&](const std::string& pin) {
            for (const auto& p : timed.points)
                if (p.pin == pin) return p;
            FAIL("no point " << pin);
            return StaPoint{};
        };

        double sum = 0, swapped = 0;
        for (std::size_t k = 0; k < path.stages.size(); ++k) {
            const Stage& stage = path.stages[k];
            const double slew = point(stage.instance + "/" + stage.from_pin).slew;
            const double load = point(stage.instance + "/" + stage.to_pin).capacitance;
            sum += lookup(stage_table(tt_library(), stage, "delay", edges[k + 1]), slew, load);
            swapped += lookup(stage_table(tt_library(), stage, "delay", edges[k + 1] == "rise" ? "fall" : "rise"), slew, load);
        }
        const double delay = timed.arrivals.back() - timed.arrivals.front();
        CHECK(sum == Approx(delay).epsilon(0.005));
        CHECK(std::abs(swapped - delay) > 0.05 * delay);
    }
}

TEST_CASE("the SDF's IOPATH of a stage equals OpenSTA's stage delay", "[paths]") {
    const StaRun& run = sta_run();
    const std::string sdf = slurp(run.run / "paths_s0.sdf");
    int index = 0;

    // a data stage: mix_u2, einvn_4, in the middle of the mixed chain
    const TimedPath& mixed = path_named(run.netlist, "mix_in to mix_out", &index);
    const StaPath& mixed_rise = run.timing.by_slew[0].at(fmt::format("p{}_rise", index));
    const auto edges = path_edges(mixed, "rise", run.netlist.families, run.netlist.module);
    const double stage = mixed_rise.arrivals[2] - mixed_rise.arrivals[1];
    CHECK(edges[2] == "fall");
    CHECK(sdf_iopath(sdf, "mix_u2", "A", "Z", "fall", false, "sdf") == Approx(stage).epsilon(0.01));
    CHECK(std::abs(sdf_iopath(sdf, "mix_u2", "A", "Z", "rise", false, "sdf") - stage) > 0.05 * stage);

    // an enable stage, from the six-value form
    const TimedPath& enable = path_named(run.netlist, "ebuf_en to ebuf_out_low", &index);
    const StaPath& enable_fall = run.timing.by_slew[0].at(fmt::format("p{}_fall", index));
    CHECK(enable.stages.front().instance == "ebuf_u3");
    CHECK(sdf_iopath(sdf, "ebuf_u3", "TE_B", "Z", "fall", true, "sdf") ==
          Approx(enable_fall.arrivals[1] - enable_fall.arrivals[0]).epsilon(0.01));
}

TEST_CASE("OpenSTA loads each driver with the SPEF's wire as well as the pins", "[paths]") {
    const StaRun& run = sta_run();
    int index = 0;
    path_named(run.netlist, "fan_in to fan_out0", &index);
    const StaPath& timed = run.timing.by_slew[0].at(fmt::format("p{}_rise", index));
    double load = -1;
    for (const auto& point : timed.points)
        if (point.pin == "fan_u1/Z") load = point.capacitance;

    // einvn_4's own Z, the A pins of ebufn_1, einvp_2 and einvn_4 on the edge they see (fan_n falls
    // after einvn_4 when fan_in rises), and 2 fF + 3 x 1 fF of wire
    double pins = 0, full_swing = 0;
    for (const auto& cell : tt_library().cells)
        for (const auto& pin : cell.pins) {
            if (cell.name == "sky130_fd_sc_hd__einvn_4" && pin.name == "Z") {
                pins += pin.capacitance;
                full_swing += pin.capacitance;
            }
            if (pin.name == "A" && cell.name != "sky130_fd_sc_hd__ebufn_8") {
                pins += pin.fall_capacitance;
                full_swing += pin.capacitance;
            }
        }
    CHECK(load == Approx(pins + 5e-15).epsilon(0.002));
    CHECK(std::abs(load - full_swing - 5e-15) > 0.01 * load);
}

TEST_CASE("OpenSTA's complaints are found in a log", "[paths]") {
    CHECK(complaints("Startpoint: in\nWarning 1656: t.spef line 26, pin n1 not found.\nslack\n").size() == 1);
    CHECK(complaints("Error: cannot read file x.lib\n").size() == 1);
    CHECK(complaints("Startpoint: in\nEndpoint: out\n").empty());
}

namespace {

// A copy of the project's paths inputs with one input slew. The bench runs here on the copy's
// library with buffer_waveforms() set by hand.
class PathsRoot {
public:
    PathsRoot() {
        std::string pattern = (fs::temp_directory_path() / "uxtri_paths_XXXXXX").string();
        REQUIRE(mkdtemp(pattern.data()) != nullptr);
        path = pattern;
        // the report names the inputs digest, which takes the sources too
        for (const char* folder : {"decks", "sta", "cells", "src"})
            fs::copy(root / folder, path / folder, fs::copy_options::recursive);
        fs::create_directories(path / "signoff");
        for (const char* name : {"sky130hd.limits.toml", "sg13g2.limits.toml"})
            fs::copy_file(root / "signoff" / name, path / "signoff" / name);
        fs::create_directories(path / "liberty/sky130hd");
        fs::copy_file(tt_lib, path / "liberty/sky130hd" / tt_lib.filename());
        fs::create_directories(path / "paths");
        fs::copy_file(root / "paths/sky130hd.v", path / "paths/sky130hd.v");
        std::ofstream(path / "paths/sky130hd.toml")
            << std::regex_replace(slurp(root / "paths/sky130hd.toml"), std::regex(R"(\[0.05, 0.4\])"), "[0.05]");
    }

    ~PathsRoot() {
        std::error_code ignored;
        fs::remove_all(path, ignored);
    }

    void apply(const fs::path& patch) const {
        const std::string command = "patch -s -p1 -d '" + path.string() + "' < '" + patch.string() + "'";
        REQUIRE(std::system(command.c_str()) == 0);
    }

    PathsOptions options() const {
        PathsOptions options;
        options.root = path;
        options.kit = "sky130hd";
        options.corner = "tt_025C_1v80";
        options.kit_models = true;
        options.run = path / "run";
        return options;
    }

    // What uxtri paths would print and exit with
    int run(std::string& output) const {
        const Library library = with_waveforms(read_liberty(path / "liberty/sky130hd" / tt_lib.filename()), buffer_waveforms());
        std::ostringstream printed;
        std::streambuf* const console = std::cout.rdbuf(printed.rdbuf());
        int code = 0;
        try {
            code = paths(options(), library);
        } catch (const Error& e) {
            printed << "error: " << e.what() << "\n";
            code = e.code;
        } catch (...) {
            std::cout.rdbuf(console);
            throw;
        }
        std::cout.rdbuf(console);
        output = printed.str();
        return code;
    }

    fs::path path;
};

}  // namespace

TEST_CASE("the paths bench refuses a library without driver waveforms before it times anything", "[paths]") {
    const PathsRoot copy;
    const Library older = without_waveforms(read_liberty(copy.path / "liberty/sky130hd" / tt_lib.filename()));
    CHECK_THROWS_WITH(paths(copy.options(), older),
                      ContainsSubstring("sky130hd__tt_025C_1v80.lib: sky130hd__tt_025C_1v80: input pin") &&
                          ContainsSubstring("names no driver waveform"));
    CHECK_FALSE(fs::exists(copy.path / "run/sta.log"));
}

TEST_CASE("the enable-level fault fails the enable paths at their start state", "[paths][ngspice]") {
    const PathsRoot faulty;
    faulty.apply(root / "tests/faults/paths_enable_level.patch");
    std::string output;
    const int code = faulty.run(output);
    INFO(output);
    CHECK(code == 1);
    CHECK_THAT(output, ContainsSubstring("enable path ebuf_en to ebuf_out_high, input fall"));
    CHECK_THAT(output, ContainsSubstring("not at the other rail"));
}

TEST_CASE("the paths bench without the fault prints its figures", "[paths][ngspice]") {
    const PathsRoot clean;
    std::string output;
    const int code = clean.run(output);
    INFO(output);
    CHECK(code == 0);
    CHECK_THAT(output, ContainsSubstring("timed_edges = 16\n"));
    CHECK_THAT(output, ContainsSubstring("worst_error_pct = "));
    const fs::path report = clean.path / "run/paths_sky130hd_tt_025C_1v80.md";
    REQUIRE(fs::exists(report));
    CHECK(named_digest(slurp(report), report.string()) ==
          inputs_digest(clean.path, load_kit_config(clean.path, "sky130hd"), "tt_025C_1v80"));

    // The first stage of the buffer chain again, in a deck written here with the chain and its
    // wires by hand, a 1 ps step and the rising edge of the 0.05 ns slew worked out by hand: the
    // first row of the rise group takes 40 ps from 20% to 80%, so every time is scaled by 1.25.
    const Results bench = parse_results(slurp(clean.path / "run/spice_s0/results.txt"), "bench results");
    const double stage = bench.at("p0_e0_n1") - bench.at("p0_e0_n0");
    const std::string deck = fmt::format(
        "* second simulation of buf_u1\n.include \"{}\"\n.include \"{}\"\nvsupply vdd 0 1.8\n"
        "vin a 0 pwl(0 0 0.3n 0 0.33125n 0.18 0.34375n 0.36 0.36875n 0.9 0.39375n 1.44 0.41n 1.62 0.48n 1.8)\n"
        "x1 a 0 0 0 vdd vdd n1 sky130_fd_sc_hd__ebufn_1\nx2 n1 0 0 0 vdd vdd n2 sky130_fd_sc_hd__ebufn_8\n"
        "x3 n2 0 0 0 vdd vdd out sky130_fd_sc_hd__ebufn_1\nc1 n1 0 3f\nc2 n2 0 3f\nc3 out 0 3f\n"
        ".control\nset num_threads=1\ntran 1p 2n 0 1p\n"
        "meas tran stage trig v(a) val=0.9 rise=1 targ v(n1) val=0.9 rise=1\nprint stage > second.txt\n.endc\n.end\n",
        (clean.path / "run/kit_header.spice").string(), sky130hd().netlist.string());
    const fs::path folder = clean.path / "second";
    const RunOutcome second = run_ngspice(folder, deck, sky130hd().spiceinit);
    REQUIRE(second.exit_code == 0);
    const double again = parse_results(slurp(folder / "second.txt"), "second.txt").at("stage");
    CHECK(stage == Approx(again).margin(std::max(0.01 * again, 0.5e-12)));
}
