#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <map>
#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <unistd.h>

#include <fmt/format.h>

#include "error.hpp"
#include "kit/kit_config.hpp"
#include "kit/netlist.hpp"
#include "recheck/held_start.hpp"
#include "spice/results.hpp"
#include "support.hpp"

using namespace uxtri;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using uxtri::testing::cases;
using uxtri::testing::plain_header;

namespace fs = std::filesystem;

namespace {

constexpr double ps = 1e-12, fF = 1e-15, ns = 1e-9;

const fs::path root = UXTRI_ROOT;

KitConfig made_up_kit() {
    KitConfig config;
    config.kit = "sg13g2";
    config.netlist = cases / "held_start_cells.spice";
    config.models = {{cases / "held_start_models.lib", "mos_{process}"}};
    config.pins = {"VDD", "VSS", "", ""};
    config.seed = 20261220;
    config.corners = {{"typ_1p20V_25C", "tt", 1.2, 25}};
    const auto grid = [](double drive) {
        return std::map<std::string, CellGrid>{{"typ_1p20V_25C", {{0.1 * ns, 1.5 * ns}, {10 * fF, 50 * fF}, drive}}};
    };
    config.cells = {{"held_start_ebufn", "ebufn", grid(4.2e3)},
                    {"held_start_einvp", "einvp", grid(2.0e3)},
                    {"held_start_einvn_well", "einvn", grid(2.0e3)}};
    return config;
}

std::string deck_for(const std::string& cell, bool z_rises, const KitConfig& config = made_up_kit(),
                     const LibertyHeader& header = plain_header()) {
    return held_start_deck(root, config, config.corners.front(), header, config.cell(cell, "typ_1p20V_25C"),
                           read_subckt(config.netlist, cell), {1.5 * ns, 22.4 * fF, z_rises}, testing::straight_waveforms());
}

std::string line_starting(const std::string& deck, const std::string& start) {
    std::istringstream in(deck);
    for (std::string line; std::getline(in, line);)
        if (line.rfind(start, 0) == 0) return line;
    FAIL("no line starts with '" << start << "'");
    return {};
}

// the numbers of a source's pwl list
std::vector<double> pwl_of(const std::string& deck, const std::string& source) {
    const std::string line = line_starting(deck, source + " ");
    const auto open = line.find("pwl(");
    REQUIRE(open != std::string::npos);
    std::istringstream in(line.substr(open + 4, line.find(')', open) - open - 4));
    std::vector<double> values;
    for (double value; in >> value;) values.push_back(value);
    return values;
}

double dc_of(const std::string& deck, const std::string& source) {
    std::istringstream in(line_starting(deck, source + " "));
    std::string name, plus, minus;
    double value = 0;
    in >> name >> plus >> minus >> value;
    REQUIRE(in);
    return value;
}

Results results_of(double delay, double slew, double z_start, double z_end) {
    Results r;
    r.values = {{"held_delay", delay}, {"held_slew", slew}, {"held_zstart", z_start}, {"held_zend", z_end}};
    return r;
}

}  // namespace

// the deck
TEST_CASE("the held-start deck opens with a title line and loads the kit", "[held_start]") {
    const std::string deck = deck_for("held_start_ebufn", true);
    CHECK(deck.rfind("* Uxtri held-start enable edge of held_start_ebufn, sg13g2 at typ_1p20V_25C\n", 0) == 0);
    CHECK_THAT(deck, ContainsSubstring("held_start_models.lib\" mos_tt"));
    CHECK_THAT(deck, ContainsSubstring(".include \"" + (cases / "held_start_cells.spice").string() + "\""));
    CHECK_THAT(deck, ContainsSubstring(".temp 25\n"));
    CHECK_THAT(line_starting(deck, ".option"), ContainsSubstring("method=gear"));
    CHECK_THAT(line_starting(deck, ".option"), ContainsSubstring("seed=20261220"));
    CHECK_THAT(deck, ContainsSubstring("set num_threads=1"));
    CHECK(line_starting(deck, "cload ") == "cload z 0 2.24e-14");
    CHECK(deck.find('{') == std::string::npos);
}

TEST_CASE("Z is held from the operating point and released before the ramp", "[held_start]") {
    for (const bool z_rises : {true, false}) {
        const std::string deck = deck_for("held_start_ebufn", z_rises);
        const auto hold = pwl_of(deck, "vhold");
        const auto enable = pwl_of(deck, "venable");
        REQUIRE(hold.size() == 6);
        REQUIRE(enable.size() == 6);

        // full hold at 0, fading over 5 ps and gone 20 ps before the enable ramp starts
        CHECK(hold[0] == 0);
        CHECK(hold[1] == 1);
        CHECK(hold[2] > 0);
        CHECK(hold[3] == 1);
        CHECK(hold[4] - hold[2] == Approx(5 * ps));
        CHECK(hold[5] == 0);
        CHECK(enable[2] - hold[4] == Approx(20 * ps));
        CHECK(enable[1] == enable[3]);

        // through 1 kohm to the start rail
        CHECK(line_starting(deck, "bhold ") ==
              fmt::format("bhold z 0 i='(v(z)-{})*v(hold)/1000'", z_rises ? "0" : "1.2"));
    }
}

TEST_CASE("the enable ramps rail to rail in the kit's full ramp time", "[held_start]") {
    // 1.5 ns between 20% and 80% is 2.5 ns rail to rail
    const auto enable = pwl_of(deck_for("held_start_ebufn", true), "venable");
    CHECK(enable[4] - enable[2] == Approx(2.5 * ns));

    // with a derate of 0.5 the 20-80% time is 0.75 ns
    const auto derated = pwl_of(deck_for("held_start_ebufn", true, made_up_kit(), plain_header(0.5)), "venable");
    CHECK(derated[4] - derated[2] == Approx(1.25 * ns));
}

TEST_CASE("the window settles five drive time constants past the ramp, plus 0.5 ns", "[held_start]") {
    // ebufn at 4.2 kohm: 5 x 4.2 kohm x (22.4 + 20) fF + 0.5 ns after a 2.5 ns ramp from 0.1 ns
    const std::string deck = deck_for("held_start_ebufn", true);
    const double stop = 0.1 * ns + 2.5 * ns + 5 * 4.2e3 * 42.4 * fF + 0.5 * ns;
    std::istringstream tran(line_starting(deck, "tran "));
    std::string word;
    double step = 0, end = 0, start = 0, max_step = 0;
    tran >> word >> step >> end >> start >> max_step;
    REQUIRE(tran);
    CHECK(end == Approx(stop));
    CHECK(step == Approx(5 * ps));
    CHECK(max_step == Approx(5 * ps));
    CHECK_THAT(line_starting(deck, "meas tran held_zend"), ContainsSubstring(fmt::format("at={:.9g}", stop - 1 * ps)));
}

TEST_CASE("ebufn: TE_B falls, and A is 1 for a rising Z and 0 for a falling Z", "[held_start]") {
    const std::string rise = deck_for("held_start_ebufn", true);
    const auto enable = pwl_of(rise, "venable");
    CHECK(enable[1] == Approx(1.2));
    CHECK(enable[5] == 0);
    CHECK(dc_of(rise, "vdata") == Approx(1.2));
    CHECK_THAT(line_starting(rise, "meas tran held_delay"),
               ContainsSubstring("trig v(en) val=0.6 cross=1 targ v(z) val=0.6 rise=1"));
    CHECK_THAT(line_starting(rise, "meas tran held_slew"),
               ContainsSubstring("trig v(z) val=0.24 rise=1 targ v(z) val=0.96 rise=1"));

    const std::string fall = deck_for("held_start_ebufn", false);
    CHECK(dc_of(fall, "vdata") == 0);
    CHECK_THAT(line_starting(fall, "meas tran held_slew"),
               ContainsSubstring("trig v(z) val=0.96 fall=1 targ v(z) val=0.24 fall=1"));
}

TEST_CASE("einvp: TE rises, and A is 0 for a rising Z and 1 for a falling Z", "[held_start]") {
    LibertyHeader header = plain_header();
    header.input_threshold_pct_rise = 40;
    header.input_threshold_pct_fall = 60;
    const std::string rise = deck_for("held_start_einvp", true, made_up_kit(), header);
    const auto enable = pwl_of(rise, "venable");
    CHECK(enable[1] == 0);
    CHECK(enable[5] == Approx(1.2));
    CHECK(dc_of(rise, "vdata") == 0);
    CHECK_THAT(line_starting(rise, "meas tran held_delay"), ContainsSubstring("trig v(en) val=0.48 cross=1"));
    CHECK(dc_of(deck_for("held_start_einvp", false, made_up_kit(), header), "vdata") == Approx(1.2));

    // an active-low enable takes the fall threshold
    CHECK_THAT(line_starting(deck_for("held_start_ebufn", true, made_up_kit(), header), "meas tran held_delay"),
               ContainsSubstring("trig v(en) val=0.72 cross=1"));
}

TEST_CASE("ports follow the subcircuit's order and the kit's supply names, with no well ports", "[held_start]") {
    CHECK(line_starting(deck_for("held_start_ebufn", true), "xcell ") == "xcell z a en vp vg held_start_ebufn");
    CHECK(line_starting(deck_for("held_start_einvp", true), "xcell ") == "xcell a en vg z vp held_start_einvp");

    // a well port the kit does not name has no place
    CHECK_THROWS_WITH(deck_for("held_start_einvn_well", true), ContainsSubstring("port VNW has no place"));

    // and a kit with wells needs them on the cell
    KitConfig wells = made_up_kit();
    wells.pins.nwell = "VNW";
    wells.pins.pwell = "VPW";
    CHECK_THROWS_WITH(deck_for("held_start_ebufn", true, wells), ContainsSubstring("no port VNW"));

    KitConfig other_names = made_up_kit();
    other_names.pins.supply = "VPWR";
    CHECK_THROWS_AS(deck_for("held_start_ebufn", true, other_names), InputError);
}

TEST_CASE("a held-start edge without a positive slew or load is refused", "[held_start]") {
    const KitConfig config = made_up_kit();
    const Subckt subckt = read_subckt(config.netlist, "held_start_ebufn");
    const CellSpec spec = config.cell("held_start_ebufn", "typ_1p20V_25C");
    const Corner& corner = config.corners.front();
    CHECK_THROWS_AS(held_start_deck(root, config, corner, plain_header(), spec, subckt, {0, 22.4 * fF, true}, testing::straight_waveforms()),
                    InputError);
    CHECK_THROWS_AS(held_start_deck(root, config, corner, plain_header(), spec, subckt, {1.5 * ns, 0, true}, testing::straight_waveforms()),
                    InputError);
    CHECK_THROWS_AS(
        held_start_deck(root, config, corner, plain_header(), spec, subckt, {1.5 * ns, std::nan(""), true}, testing::straight_waveforms()),
        InputError);
}

// the figures
TEST_CASE("the figures are read, the slew as the table's transition", "[held_start]") {
    const auto figures = read_held_start(results_of(150 * ps, 300 * ps, 0.001, 1.19), plain_header(0.5), 1.2, true,
                                         "test");
    CHECK(figures.delay == Approx(150 * ps));
    CHECK(figures.slew == Approx(600 * ps));
    CHECK(figures.z_end == Approx(1.19));
}

TEST_CASE("Z must end within 2% of VDD of its rail", "[held_start]") {
    // 2% of 1.2 V is 24 mV
    CHECK_NOTHROW(read_held_start(results_of(1, 1, 0, 1.177), plain_header(), 1.2, true, "test"));
    CHECK_THROWS_WITH(read_held_start(results_of(1, 1, 0, 1.175), plain_header(), 1.2, true, "test"),
                      ContainsSubstring("Z ends at 1.1750 V"));
    CHECK_NOTHROW(read_held_start(results_of(1, 1, 1.2, 0.023), plain_header(), 1.2, false, "test"));
    CHECK_THROWS_AS(read_held_start(results_of(1, 1, 1.2, 0.025), plain_header(), 1.2, false, "test"), Error);

    // the start rail is held to the same
    CHECK_NOTHROW(read_held_start(results_of(1, 1, 0.023, 1.2), plain_header(), 1.2, true, "test"));
    CHECK_THROWS_WITH(read_held_start(results_of(1, 1, 0.025, 1.2), plain_header(), 1.2, true, "test"),
                      ContainsSubstring("when the enable ramp starts"));
    CHECK_THROWS_AS(read_held_start(results_of(1, 1, 1.175, 0), plain_header(), 1.2, false, "test"), Error);
}

TEST_CASE("a missing or garbled measurement fails the run", "[held_start]") {
    Results missing = results_of(150 * ps, 300 * ps, 0, 1.2);
    missing.values.erase("held_slew");
    CHECK_THROWS_WITH(read_held_start(missing, plain_header(), 1.2, true, "test"), ContainsSubstring("held_slew"));
    CHECK_THROWS_AS(read_held_start(Results{}, plain_header(), 1.2, true, "test"), Error);
    CHECK_THROWS_AS(parse_results("held_delay = 1.5e-10\nheld_slew = not measured\n", "results.txt"), Error);
}

TEST_CASE("the held start of sg13g2_einvn_4 is slower than signoff's floating start", "[held_start][ngspice]") {
    const char* pdk = std::getenv("PDK_ROOT");
    REQUIRE(pdk != nullptr);
    REQUIRE(*pdk != '\0');
    const KitConfig config = load_kit_config(root, "sg13g2");

    std::string pattern = (fs::temp_directory_path() / "uxtri_held_start_XXXXXX").string();
    REQUIRE(mkdtemp(pattern.data()) != nullptr);
    const fs::path folder = pattern;
    HeldStartFigures figures;
    try {
        figures = run_held_start(root, folder, config, "typ_1p20V_25C", "sg13g2_einvn_4", {1.5 * ns, 22.4 * fF, true},
                                 testing::straight_waveforms());
    } catch (const std::exception& e) {
        fs::remove_all(folder);
        FAIL(e.what());
    }
    fs::remove_all(folder);

    // The probe's run with Z held gave 150.0 ps, and signoff's own stimulus 141.58 ps.
    CHECK(figures.delay == Approx(150.0 * ps).margin(2 * ps));
    CHECK(figures.delay > 141.58 * ps + 5 * ps);
    CHECK(figures.z_end == Approx(1.2).margin(0.024));
}
