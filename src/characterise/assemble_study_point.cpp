#include <fmt/format.h>

#include "characterise/assembly.hpp"
#include "spice/checks.hpp"

namespace uxtri {

void assemble_study_point(Assembly& assembly) {
    const SessionSetup& setup = assembly.setup;
    if (setup.study_steps.empty()) return;
    const auto& spec = setup.cells[assembly.c].spec;
    const auto& fam = setup.cells[assembly.c].family;
    const double vdd = setup.corner.vdd;
    const Results& r = assembly.r;

    CellStudy study;
    study.name = spec.name;
    study.family = fam.name;
    study.z_capacitance = assembly.z.capacitance;
    for (const StudyStep& step : setup.study_steps) {
        const std::string arc = "s" + step.arc;
        const std::string edge = step.rise ? "rise" : "fall";
        auto key = [&](const char* quantity) { return assembly.key(arc, edge, quantity, step.index, 0); };
        const std::string arc_name =
            step.arc == "data" ? fmt::format("combinational {}->{}", fam.data_pin, fam.output_pin)
                               : fmt::format("three_state_enable {}->{}", fam.enable_pin, fam.output_pin);
        std::optional<std::string> refusal;
        if (step.arc == "enable")
            refusal = check_enable_state(spec.name, arc_name, step.rise, vdd, r.at(key("zstart")), r.at(key("zend")));
        if (!refusal) refusal = check_settled(spec.name, arc_name, step.rise, vdd, r.at(key("zend")), settled_pct);
        if (refusal) {
            assembly.out.errors.push_back(fmt::format("{} (output {}, study point {})", *refusal, edge, step.index));
            continue;
        }

        StudyMeasure point;
        point.arc = step.arc;
        point.rise = step.rise;
        point.index = step.index;
        point.slew = step.slew;
        point.load = step.loads.at(assembly.c);
        point.delay = r.at(key("delay"));
        point.table_slew = table_transition(setup.header, r.at(key("slew")));
        point.transition = r.at(key("trans"));
        study.points.push_back(point);
    }
    assembly.out.study = std::move(study);
}

}  // namespace uxtri
