#include <cmath>

#include <fmt/format.h>

#include "characterise/assembly.hpp"
#include "spice/checks.hpp"

namespace uxtri {

namespace {

std::string disable_sense(const Family& f) { return f.enable_active_high ? "negative_unate" : "positive_unate"; }

Table scalar_zero() {
    Table t;
    t.scalar = true;
    t.values = {{0.0}};
    return t;
}

}  // namespace

void assemble_disable_arc(Assembly& assembly) {
    const SessionSetup& setup = assembly.setup;
    if (setup.arcs != ArcSet::all && setup.arcs != ArcSet::disable) return;
    const auto& spec = setup.cells[assembly.c].spec;
    const auto& fam = setup.cells[assembly.c].family;
    const PowerPins& pg = setup.pins;
    const Results& r = assembly.r;
    CellOutcome& out = assembly.out;
    Pin& z = assembly.z;
    const std::size_t ns = spec.slews.size(), nl = spec.loads.size();

    // disable arc: one load, so every column is the same
    TimingArc arc;
    arc.related_pin = fam.enable_pin;
    arc.timing_sense = disable_sense(fam);
    arc.timing_type = "three_state_disable";
    arc.comment = "delay to the driver's current through Z, held at the output threshold, falling to 10% "
                  "of its value before the edge; a released output makes no transition of its own";
    arc.cell_rise = arc.cell_fall = empty_table(spec);
    arc.rise_transition = arc.fall_transition = scalar_zero();
    for (std::size_t i = 0; i < ns; ++i) {
        const int si = static_cast<int>(i);
        const double rise = r.at(assembly.key("disable", "rise", "delay", si, 0));
        const double fall = r.at(assembly.key("disable", "fall", "delay", si, 0));
        for (std::size_t j = 0; j < nl; ++j) {
            arc.cell_rise.values[i][j] = rise;
            arc.cell_fall.values[i][j] = fall;
        }
    }
    z.timing.push_back(arc);

    // second simulation: held through a resistor, the voltage across it
    for (int out_rise = 0; out_rise < 2; ++out_rise) {
        const std::string edge = out_rise ? "rise" : "fall";
        const std::string name = fmt::format("disable {} to Z", out_rise ? 0 : 1);
        const double direct = r.at(assembly.key("disable", edge, "delay", 0, 0));
        const double resistor = r.at(assembly.key("dcheck", edge, "vrdelay", 0, 0));
        const double rail = r.at(assembly.key("dcheck", edge, "raildelay", 0, 0));
        out.checks.push_back({spec.name, name + ", held through a resistor", resistor * 1e12, direct * 1e12,
                              "ps", within(resistor, direct, disable_check_pct, disable_check_s)});
        out.checks.push_back({spec.name, name + ", rail current (comparison only)", rail * 1e12,
                              direct * 1e12, "ps", true, false});
        const double sheet = r.at(assembly.key("dsheet", edge, "delay", 0, 0));
        out.checks.push_back({spec.name, name + ", 10 kohm pull and 10% of VDD (comparison only)",
                              sheet * 1e12, direct * 1e12, "ps", true, false});

        // a pull-down sinks the held current from ground, a pull-up sources it from the supply
        const double across = r.at(assembly.key("dcheck", edge, "vrstart", 0, 0));
        const double through = std::abs(across) / r.at(assembly.key("dcheck", edge, "rhold", 0, 0));
        const double named = std::abs(r.at(assembly.key("dcheck", edge, out_rise ? "ig" : "ip", 0, 0)));
        const double other = std::abs(r.at(assembly.key("dcheck", edge, out_rise ? "ip" : "ig", 0, 0)));
        const bool sense = out_rise ? across < 0 : across > 0;
        out.checks.push_back({spec.name,
                              name + fmt::format(", steady current from {}", out_rise ? pg.ground : pg.supply),
                              named * 1e6, through * 1e6, "uA",
                              sense && within(named, through, 10, 0) && other < 0.1 * through});
    }
}

}  // namespace uxtri
