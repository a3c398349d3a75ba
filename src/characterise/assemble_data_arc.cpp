#include <fmt/format.h>

#include "characterise/assembly.hpp"
#include "spice/checks.hpp"

namespace uxtri {

namespace {

std::string data_sense(const Family& f) { return f.inverting ? "negative_unate" : "positive_unate"; }

}  // namespace

void assemble_data_arc(Assembly& assembly) {
    const SessionSetup& setup = assembly.setup;
    if (setup.arcs != ArcSet::all && setup.arcs != ArcSet::data) return;
    const auto& spec = setup.cells[assembly.c].spec;
    const auto& fam = setup.cells[assembly.c].family;
    const auto& h = setup.header;
    const double vdd = setup.corner.vdd;
    const Results& r = assembly.r;
    CellOutcome& out = assembly.out;
    Pin& z = assembly.z;
    const std::size_t ns = spec.slews.size(), nl = spec.loads.size();

    TimingArc arc;
    arc.related_pin = fam.data_pin;
    arc.timing_sense = data_sense(fam);
    arc.timing_type = "combinational";
    arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = empty_table(spec);
    EnergyArc energy;
    energy.related_pin = fam.data_pin;
    energy.rise_power = energy.fall_power = empty_table(spec);
    const std::string arc_name = fmt::format("combinational {}->{}", fam.data_pin, fam.output_pin);
    for (std::size_t i = 0; i < ns; ++i)
        for (std::size_t j = 0; j < nl; ++j) {
            const int si = static_cast<int>(i), lj = static_cast<int>(j);
            for (int out_rise = 0; out_rise < 2; ++out_rise) {
                const std::string edge = out_rise ? "rise" : "fall";
                auto refusal = check_settled(spec.name, arc_name, out_rise, vdd,
                                             r.at(assembly.key("data", edge, "zend", si, lj)), settled_pct);
                if (refusal) out.errors.push_back(fmt::format("{} (output {}, slew {}, load {})", *refusal, edge, si, lj));
            }
            arc.cell_rise.values[i][j] = r.at(assembly.key("data", "rise", "delay", si, lj));
            arc.cell_fall.values[i][j] = r.at(assembly.key("data", "fall", "delay", si, lj));
            arc.rise_transition.values[i][j] = table_transition(h, r.at(assembly.key("data", "rise", "slew", si, lj)));
            arc.fall_transition.values[i][j] = table_transition(h, r.at(assembly.key("data", "fall", "slew", si, lj)));
            // supply energy less the half CV^2 that Liberty books as switching power
            const double half_cv2 = 0.5 * spec.loads[j] * vdd * vdd;
            energy.rise_power.values[i][j] = -vdd * r.at(assembly.key("data", "rise", "energy", si, lj)) - half_cv2;
            energy.fall_power.values[i][j] = -vdd * r.at(assembly.key("data", "fall", "energy", si, lj)) - half_cv2;
        }
    z.timing.push_back(arc);
    z.internal_power.push_back(energy);
    out.checks.push_back(drive_check(spec, arc));

    out.checks.push_back(load_energy_check(spec, "data", energy.rise_power, energy.fall_power, vdd));
}

}  // namespace uxtri
