#include <algorithm>

#include <fmt/format.h>

#include "characterise/assembly.hpp"
#include "deck/session.hpp"
#include "spice/checks.hpp"

namespace uxtri {

namespace {

// "2 x sky130_fd_pr__nfet_01v8 l=150000u w=650000u"; the junction areas and perimeters are left out
std::string describe(const StackLevel& level) {
    std::vector<std::string> kinds;
    std::vector<int> counts;
    for (const auto& device : level.devices) {
        std::string text = device.model;
        for (const auto& [name, value] : device.params)
            if (name != "ad" && name != "as" && name != "pd" && name != "ps") text += fmt::format(" {}={}", name, value);
        const auto found = std::find(kinds.begin(), kinds.end(), text);
        if (found == kinds.end()) {
            kinds.push_back(text);
            counts.push_back(1);
        } else {
            ++counts[found - kinds.begin()];
        }
    }
    std::string out;
    for (std::size_t k = 0; k < kinds.size(); ++k) out += fmt::format("{}{} x {}", k ? "; " : "", counts[k], kinds[k]);
    return out;
}

}  // namespace

void assemble_device_sweep(Assembly& assembly) {
    const SessionSetup& setup = assembly.setup;
    if (setup.study_steps.empty() || !assembly.out.study) return;
    const OutputStacks& stacks = setup.cells[assembly.c].stacks;
    const Results& r = assembly.r;

    for (const OutputStack* stack : {&stacks.pull_down, &stacks.pull_up}) {
        StackSweeps sweeps;
        sweeps.side = stack->pull_up ? "pull_up" : "pull_down";
        sweeps.rail = stack->rail;
        sweeps.data_gate = stack->data_level().gate;
        sweeps.enable_gate = stack->enable_level().gate;
        sweeps.data_devices = describe(stack->data_level());
        sweeps.enable_devices = describe(stack->enable_level());
        const std::string side = stack->pull_up ? "pu" : "pd";
        for (int k = 0; k < sweep_points; ++k) {
            const double gate = r.at(assembly.key("sweep", "gate", "v", k, 0));
            sweeps.data.gate.push_back(gate);
            sweeps.enable.gate.push_back(gate);
            sweeps.data.current.push_back(r.at(assembly.key("sweep", side + "data", "i", k, 0)));
            sweeps.enable.current.push_back(r.at(assembly.key("sweep", side + "enable", "i", k, 0)));
        }

        for (const bool data_switching : {true, false}) {
            const std::string copy = side + (data_switching ? "d" : "e");
            auto& runs = data_switching ? sweeps.data_charges : sweeps.enable_charges;
            for (int run = 0; run < charge_runs; ++run) {
                // ngspice counts a source's current into its positive node, so the charge into the copy is negated
                auto charge = [&](const char* quantity) { return -r.at(assembly.key("charge", copy, quantity, run, 0)); };
                runs.push_back({charge_ramp * (run + 1), charge("qgon"), charge("qdon"), charge("qgoff"),
                                charge("qdoff"), charge("qdboth")});
            }
        }

        // the copies at their last point against the cell itself
        const double cell_current = r.at(assembly.key("sweep", "cell" + side, "i", 0, 0));
        for (const SweepCurve* curve : {&sweeps.data, &sweeps.enable})
            assembly.out.checks.push_back(
                {setup.cells[assembly.c].spec.name,
                 fmt::format("{} stack current at |Vgs| = VDD, {} gate swept on the copies, against the cell itself",
                             stack->pull_up ? "pull-up" : "pull-down", curve == &sweeps.data ? "data" : "enable"),
                 curve->current.back() * 1e6, cell_current * 1e6, "uA",
                 within(curve->current.back(), cell_current, stack_current_check_pct, 0)});
        assembly.out.study->stacks.push_back(std::move(sweeps));
    }
}

}  // namespace uxtri
