#include <map>

#include <fmt/format.h>

#include "deck/steps.hpp"
#include "util/text.hpp"

namespace uxtri::deck {

namespace {

const char* side_name(bool pull_up) { return pull_up ? "pu" : "pd"; }

// Copies of the stack's devices with the swept gate on the sweep source and the other held on
std::string stack_copy(const OutputStack& stack, bool data_swept, const std::string& prefix) {
    const std::string output = prefix + "_z";
    const std::map<std::string, std::string> nets = {
        {stack.levels.at(0).upper, output},
        {stack.levels.at(0).lower, prefix + "_m"},
        {stack.rail, stack.pull_up ? "uxtri_vp" : "0"},
    };
    const std::string swept_gate = stack.pull_up ? "uxtri_gp" : "uxtri_sw";
    const std::string held_gate = stack.pull_up ? "0" : "uxtri_vp";
    const std::string bulk = stack.pull_up ? "uxtri_vp" : "0";

    std::string text = fmt::format("v{} {} 0 {}\n", prefix, output, stack.pull_up ? "0" : "'vdd'");
    for (const auto& level : stack.levels)
        for (const auto& device : level.devices) {
            std::string line = fmt::format("{}_{} {} {} {} {} {}", device.name, prefix, nets.at(device.drain),
                                           level.data == data_swept ? swept_gate : held_gate, nets.at(device.source),
                                           bulk, device.model);
            for (const auto& [name, value] : device.params) line += fmt::format(" {}={}", name, value);
            text += line + "\n";
        }
    return text;
}

}  // namespace

void device_sweep(Session& session, const std::filesystem::path& root) {
    const SessionSetup& setup = session.setup;
    if (setup.study_steps.empty()) return;
    Steps& steps = session.steps;

    // The copies go in a circuit of their own, so the transients above never evaluate them.
    std::string stacks;
    for (int c = 0; c < session.n; ++c) {
        const auto& cell = setup.cells[c];
        stacks += fmt::format("* {}\n", cell.spec.name);
        for (const OutputStack* stack : {&cell.stacks.pull_down, &cell.stacks.pull_up})
            for (const bool data_swept : {true, false})
                stacks += stack_copy(*stack, data_swept,
                                     fmt::format("{}{}{}", tag(c), side_name(stack->pull_up), data_swept ? "d" : "e"));
    }
    session.plan.files["device_sweep.sp"] = render_template(
        read_text(root / "decks/device_sweep.sp"),
        {{"kit", setup.kit}, {"corner", setup.corner.name},
         {"models", join_lines(model_lines(setup.models, setup.model_includes, setup.corner.process))},
         {"temp", number(setup.corner.temp)}, {"vdd", number(session.vdd)}, {"stacks", stacks}},
        "decks/device_sweep.sp");

    // Second simulation of the sweeps' last point: the cell itself, enabled and driving against
    // Z held at the other rail, so both gates of one stack are fully on with VDD across it.
    for (const bool pull_up : {false, true}) {
        steps.begin(fmt::format("{} stack current of the cells themselves, Z held at {}",
                                pull_up ? "pull-up" : "pull-down", pull_up ? "0" : "VDD"));
        session.no_precharge();
        for (int c = 0; c < session.n; ++c) {
            FixtureState s;
            const bool driven_high = pull_up;
            s.a0 = s.a1 = driven_high != setup.cells[c].family.inverting ? 1 : 0;
            s.rh = 0.01;
            s.h0 = s.h1 = pull_up ? 0.0 : session.vdd;
            s.idx = setup.cells[c].spec.loads.front();
            steps.fixture(c, s);
        }
        steps.run(session.all_saves({"i(v@h)"}), "op");
        for (int c = 0; c < session.n; ++c) {
            const std::string key = table_key(c, "sweep", fmt::format("cell{}", side_name(pull_up)), "i", 0, 0);
            steps.line(fmt::format("let {} = abs(i(v{}h))", key, tag(c)));
            steps.print(key);
            session.need(c, key);
        }
        steps.end();
    }

    steps.begin("device sweeps of the output stacks, |Vds| = VDD");
    steps.line("source device_sweep.sp");
    steps.line(fmt::format("dc vsw 0 {} {}", number(session.vdd), number(session.vdd / (sweep_points - 1))));
    for (int c = 0; c < session.n; ++c)
        for (int k = 0; k < sweep_points; ++k) {
            const std::string gate = table_key(c, "sweep", "gate", "v", k, 0);
            steps.line(fmt::format("let {} = v(uxtri_sw)[{}]", gate, k));
            steps.print(gate);
            session.need(c, gate);
            for (const bool pull_up : {false, true})
                for (const bool data_swept : {true, false}) {
                    const std::string name = fmt::format("{}{}", side_name(pull_up), data_swept ? "data" : "enable");
                    const std::string key = table_key(c, "sweep", name, "i", k, 0);
                    steps.line(fmt::format("let {} = abs(i(v{}{}{})[{}])", key, tag(c), side_name(pull_up),
                                           data_swept ? "d" : "e", k));
                    steps.print(key);
                    session.need(c, key);
                }
        }
}

}  // namespace uxtri::deck
