#include <cmath>
#include <set>
#include <utility>

#include <fmt/format.h>

#include "characterise/assembly.hpp"
#include "spice/checks.hpp"
#include "study/points.hpp"

namespace uxtri {

namespace {

// Hand bounds on the 10 to 90% transition over the slew at the library's thresholds (20 to
// 80% in both kits): a linear edge gives 0.8 / 0.6 = 1.33 and an RC exponential ln 9 / ln 4 =
// 1.58. A factor of 2 in either figure, or a negative one, falls outside.
std::pair<double, double> transition_ratio_bounds(const LibertyHeader& h, bool rise) {
    const double lower = (rise ? h.slew_lower_threshold_pct_rise : h.slew_lower_threshold_pct_fall) / 100;
    const double upper = (rise ? h.slew_upper_threshold_pct_rise : h.slew_upper_threshold_pct_fall) / 100;
    const double linear = 0.8 / (upper - lower);
    const double exponential = std::log(9.0) / std::log((1 - lower) / (1 - upper));
    return {0.9 * linear, 1.5 * exponential};
}

}  // namespace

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
    study.z_capacitance_states = assembly.z_capacitance_states;

    // grid points of the fits, at the fit slew and at the first and last slew
    const std::set<std::size_t> fit_slews = {0, fit_slew_index(spec.slews), spec.slews.size() - 1};
    for (const char* arc : {"data", "enable"})
        for (const bool rise : {true, false})
            for (const std::size_t s : fit_slews)
                for (const std::size_t l : fit_load_indexes(spec.loads)) {
                    const int si = static_cast<int>(s), li = static_cast<int>(l);
                    GridMeasure point{arc, rise, si, li, spec.slews[s], spec.loads[l],
                                      r.at(assembly.key(arc, edge_name(rise), "delay", si, li)),
                                      r.at(assembly.key(arc, edge_name(rise), "trans", si, li))};
                    study.grid.push_back(point);
                }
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

        const double measured_slew = r.at(key("slew")), transition = r.at(key("trans"));
        const auto [low, high] = transition_ratio_bounds(setup.header, step.rise);
        if (!(transition >= low * measured_slew && transition <= high * measured_slew)) {
            assembly.out.errors.push_back(fmt::format(
                "{}: {} 10 to 90% transition of {:.2f} ps is not {:.2f} to {:.2f} times its slew of {:.2f} ps "
                "(output {}, study point {})",
                spec.name, arc_name, transition * 1e12, low, high, measured_slew * 1e12, edge, step.index));
            continue;
        }

        StudyMeasure point;
        point.arc = step.arc;
        point.rise = step.rise;
        point.index = step.index;
        point.slew = step.slew;
        point.load = step.loads.at(assembly.c);
        point.delay = r.at(key("delay"));
        point.table_slew = table_transition(setup.header, measured_slew);
        point.transition = transition;
        study.points.push_back(point);
    }
    assembly.out.study = std::move(study);
}

}  // namespace uxtri
