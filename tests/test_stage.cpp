#include <array>
#include <cmath>
#include <cstdlib>
#include <filesystem>

#include <catch2/catch_test_macros.hpp>
#include <fmt/format.h>

#include "kit/kit_config.hpp"
#include "kit/liberty_header.hpp"
#include "kit/netlist.hpp"
#include "liberty/lookup.hpp"
#include "liberty/reader.hpp"
#include "spice/results.hpp"
#include "spice/run.hpp"
#include "support.hpp"
#include "util/text.hpp"

using namespace uxtri;
namespace fs = std::filesystem;

namespace {

const fs::path root = UXTRI_ROOT;
constexpr double ps = 1e-12, fF = 1e-15;

// einvp_2 at ss_100C_1v60 behind the kit's buf_1, itself behind a second one: the stage of
// design review D1, whose table missed when the tables were taken with straight ramps
constexpr const char* kit = "sky130hd";
constexpr const char* corner = "ss_100C_1v60";
constexpr const char* cell = "sky130_fd_sc_hd__einvp_2";
constexpr double pin_load = 3 * fF;        // beside the pin, so A's slew is about 130 ps
constexpr double z_load = 15 * fF;         // external, on Z

struct Direct {
    double slew = 0, delay = 0;    // of A, and A to Z, each output edge
};

// ngspice: A rises at 0.5 ns and falls at 3.5 ns; [0] is Z rising (A falling), [1] Z falling
std::array<Direct, 2> simulate(const fs::path& folder) {
    const KitConfig config = load_kit_config(root, kit);
    const Corner& at = config.corner(corner);
    const double vdd = at.vdd;
    const Subckt buffer = read_subckt(config.netlist, config.buffer.cell);
    const Subckt einvp = read_subckt(config.netlist, cell);
    const auto buffer_on = [&](const std::string& in, const std::string& out) {
        return buffer_ports(buffer.ports, config.buffer, config.pins, in, out, "vp", "vg");
    };
    std::string deck = fmt::format("* Uxtri one stage behind the kit buffer, {} at {}\n", cell, corner);
    deck += join_lines(model_lines(config.models, config.model_includes, at.process)) + "\n";
    deck += fmt::format(".include \"{}\"\n.temp {}\n", config.netlist.string(), at.temp);
    deck += fmt::format("vsupply vp 0 {0}\nvground vg 0 0\nvin in 0 pwl(0 0 0.5n 0 0.52n {0} 3.5n {0} 3.52n 0)\n", vdd);
    deck += fmt::format("xfirst {} {}\n", buffer_on("in", "mid"), config.buffer.cell);
    deck += fmt::format("xdriver {} {}\n", buffer_on("mid", "a"), config.buffer.cell);
    deck += fmt::format("cpin a 0 {}\n", pin_load);
    deck += fmt::format("xcell {} {}\n",
                        instance_ports(einvp.ports, cell, family_named("einvp"), config.pins, {"a", "vp", "z", "vp", "vg"}),
                        cell);
    deck += fmt::format("cz z 0 {}\n", z_load);
    deck += ".control\nset num_threads=1\nset numdgt=10\ntran 0.5p 7n 0 0.5p\n";
    const double low = 0.2 * vdd, half = 0.5 * vdd, high = 0.8 * vdd;
    deck += fmt::format("meas tran slew_fall trig v(a) val={2} fall=1 targ v(a) val={0} fall=1\n"
                        "meas tran delay_rise trig v(a) val={1} fall=1 targ v(z) val={1} rise=1\n"
                        "meas tran slew_rise trig v(a) val={0} rise=1 targ v(a) val={2} rise=1\n"
                        "meas tran delay_fall trig v(a) val={1} rise=1 targ v(z) val={1} fall=1\n",
                        low, half, high);
    for (const char* name : {"slew_fall", "delay_rise", "slew_rise", "delay_fall"})
        deck += fmt::format("print {} >> results.txt\n", name);
    deck += ".endc\n.end\n";

    const RunOutcome outcome = run_ngspice(folder, deck, config.spiceinit);
    INFO(outcome.log);
    REQUIRE(outcome.exit_code == 0);
    REQUIRE(scan_log(outcome.log).failed_measures.empty());
    const Results r = parse_results(read_text(folder / "results.txt"), "results.txt");
    return {{{r.at("slew_fall"), r.at("delay_rise")}, {r.at("slew_rise"), r.at("delay_fall")}}};
}

// The table of Z's edge at A's slew and the external load plus Z's own capacitance of that edge
double table_delay(const Library& library, bool z_rises, double slew) {
    const Cell* found = nullptr;
    for (const auto& c : library.cells)
        if (c.name == cell) found = &c;
    REQUIRE(found != nullptr);
    const Pin& z = output_pin(*found);
    const TimingArc& arc = arc_of_type(z, "combinational", cell);
    // as OpenSTA takes it, the edge's own value where one is written
    const double own = z_rises ? z.rise_capacitance : z.fall_capacitance;
    const double index = z_load + (own > 0 ? own : z.capacitance);
    return lookup(timing_table(arc, "delay", z_rises ? "rise" : "fall"), slew, index);
}

double miss(double table, double direct) { return std::abs(table - direct) / std::max(0.05 * std::abs(direct), 2 * ps); }

}  // namespace

TEST_CASE("one stage behind the kit buffer holds to the table taken with its waveform", "[stage][ngspice]") {
    const char* pdk = std::getenv("PDK_ROOT");
    REQUIRE(pdk != nullptr);
    std::string pattern = (fs::temp_directory_path() / "uxtri_stage_XXXXXX").string();
    REQUIRE(mkdtemp(pattern.data()) != nullptr);
    const fs::path folder = pattern;
    std::array<Direct, 2> direct;
    try {
        direct = simulate(folder);
    } catch (...) {
        fs::remove_all(folder);
        throw;
    }
    fs::remove_all(folder);

    const Library shaped = read_liberty(root / "liberty" / kit / fmt::format("{}__{}.lib", kit, corner));
    const Library straight = read_liberty(testing::cases / "einvp_2_ss_100C_1v60_straight_ramp.lib");
    for (const bool z_rises : {true, false}) {
        const Direct& d = direct[z_rises ? 0 : 1];
        const double with_waveform = table_delay(shaped, z_rises, d.slew);
        const double with_ramp = table_delay(straight, z_rises, d.slew);
        CAPTURE(z_rises, d.slew / ps, d.delay / ps, with_waveform / ps, with_ramp / ps);
        // A rises in about 129 ps, the stage of D1, and falls in about 60 ps
        CHECK(d.slew > 40 * ps);
        CHECK(d.slew < 170 * ps);
        // within 5% or 2 ps, and closer than the straight-ramp table
        CHECK(miss(with_waveform, d.delay) <= 1);
        CHECK(miss(with_waveform, d.delay) < miss(with_ramp, d.delay));
    }
}
