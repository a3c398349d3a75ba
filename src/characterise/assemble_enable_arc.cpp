#include <fmt/format.h>

#include "characterise/assembly.hpp"
#include "spice/checks.hpp"

namespace uxtri {

namespace {

std::string enable_sense(const Family& f) { return f.enable_active_high ? "positive_unate" : "negative_unate"; }

}  // namespace

std::vector<std::string> enable_state_refusals(const SessionSetup& setup, int c, const Results& r) {
    std::vector<std::string> refusals;
    const CellSpec& spec = setup.cells[c].spec;
    const Family& fam = setup.cells[c].family;
    const std::string arc_name = fmt::format("three_state_enable {}->{}", fam.enable_pin, fam.output_pin);
    for (int i = 0; i < static_cast<int>(spec.slews.size()); ++i)
        for (int j = 0; j < static_cast<int>(spec.loads.size()); ++j)
            for (int out_rise = 0; out_rise < 2; ++out_rise) {
                const std::string edge = out_rise ? "rise" : "fall";
                const std::string start = table_key(c, "enable", edge, "zstart", i, j);
                const std::string end = table_key(c, "enable", edge, "zend", i, j);
                if (!r.has(start) || !r.has(end)) continue;
                if (auto refusal = check_enable_state(spec.name, arc_name, out_rise, setup.corner.vdd, r.at(start),
                                                      r.at(end)))
                    refusals.push_back(fmt::format("{} (output {}, slew {}, load {})", *refusal, edge, i, j));
            }
    return refusals;
}

void assemble_enable_arc(Assembly& assembly) {
    const SessionSetup& setup = assembly.setup;
    if (setup.arcs != ArcSet::all && setup.arcs != ArcSet::enable) return;
    const auto& spec = setup.cells[assembly.c].spec;
    const auto& fam = setup.cells[assembly.c].family;
    const auto& h = setup.header;
    const double vdd = setup.corner.vdd;
    const Results& r = assembly.r;
    CellOutcome& out = assembly.out;
    Pin& z = assembly.z;
    const std::size_t ns = spec.slews.size(), nl = spec.loads.size();

    TimingArc arc;
    arc.related_pin = fam.enable_pin;
    arc.timing_sense = enable_sense(fam);
    arc.timing_type = "three_state_enable";
    arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = empty_table(spec);
    EnergyArc rise_energy, fall_energy;
    rise_energy.related_pin = fall_energy.related_pin = fam.enable_pin;
    // the data level that drives Z to each edge's final rail
    rise_energy.when = fam.inverting ? "!" + fam.data_pin : fam.data_pin;
    fall_energy.when = fam.inverting ? fam.data_pin : "!" + fam.data_pin;
    rise_energy.rise_power = fall_energy.fall_power = empty_table(spec);
    const std::string arc_name = fmt::format("three_state_enable {}->{}", fam.enable_pin, fam.output_pin);
    for (std::size_t i = 0; i < ns; ++i)
        for (std::size_t j = 0; j < nl; ++j)
            for (int out_rise = 0; out_rise < 2; ++out_rise) {
                const int si = static_cast<int>(i), lj = static_cast<int>(j);
                const std::string edge = out_rise ? "rise" : "fall";
                auto refusal = check_enable_state(spec.name, arc_name, out_rise, vdd,
                                                  r.at(assembly.key("enable", edge, "zstart", si, lj)),
                                                  r.at(assembly.key("enable", edge, "zend", si, lj)));
                if (!refusal)
                    refusal = check_settled(spec.name, arc_name, out_rise, vdd,
                                            r.at(assembly.key("enable", edge, "zend", si, lj)), settled_pct);
                if (refusal) {
                    out.errors.push_back(fmt::format("{} (output {}, slew {}, load {})", *refusal, edge, si, lj));
                    continue;
                }
                const double delay = r.at(assembly.key("enable", edge, "delay", si, lj));
                const double slew = table_transition(h, r.at(assembly.key("enable", edge, "slew", si, lj)));
                const double energy = -vdd * r.at(assembly.key("enable", edge, "energy", si, lj)) -
                                      0.5 * spec.loads[j] * vdd * vdd;
                (out_rise ? arc.cell_rise : arc.cell_fall).values[i][j] = delay;
                (out_rise ? arc.rise_transition : arc.fall_transition).values[i][j] = slew;
                if (out_rise)
                    rise_energy.rise_power.values[i][j] = energy;
                else
                    fall_energy.fall_power.values[i][j] = energy;
            }
    z.timing.push_back(arc);
    z.internal_power.push_back(rise_energy);
    z.internal_power.push_back(fall_energy);

    out.checks.push_back(load_energy_check(spec, "enable", rise_energy.rise_power, fall_energy.fall_power, vdd));
}

}  // namespace uxtri
