#include <map>
#include <tuple>

#include <fmt/format.h>

#include "deck/steps.hpp"
#include "util/text.hpp"

namespace uxtri::deck {

namespace {

const char* side_name(bool pull_up) { return pull_up ? "pu" : "pd"; }

// The stack's devices with their own node names, gates on data_gate and enable_gate
std::string copy_devices(const OutputStack& stack, const std::string& prefix, const std::string& data_gate,
                         const std::string& enable_gate) {
    const std::map<std::string, std::string> nets = {
        {stack.levels.at(0).upper, prefix + "_z"},
        {stack.levels.at(0).lower, prefix + "_m"},
        {stack.rail, stack.pull_up ? "uxtri_vp" : "0"},
    };
    const std::string bulk = stack.pull_up ? "uxtri_vp" : "0";
    std::string text;
    for (const auto& level : stack.levels)
        for (const auto& device : level.devices) {
            std::string line = fmt::format("{}_{} {} {} {} {} {}", device.name, prefix, nets.at(device.drain),
                                           level.data ? data_gate : enable_gate, nets.at(device.source), bulk,
                                           device.model);
            for (const auto& [name, value] : device.params) line += fmt::format(" {}={}", name, value);
            text += line + "\n";
        }
    return text;
}

// Copy for the DC sweep: the swept gate on the sweep source, the other held on, VDD across
std::string stack_copy(const OutputStack& stack, bool data_swept, const std::string& prefix) {
    const std::string swept_gate = stack.pull_up ? "uxtri_gp" : "uxtri_sw";
    const std::string held_gate = stack.pull_up ? "0" : "uxtri_vp";
    return fmt::format("v{} {}_z 0 {}\n", prefix, prefix, stack.pull_up ? "0" : "'vdd'") +
           copy_devices(stack, prefix, data_swept ? swept_gate : held_gate, data_swept ? held_gate : swept_gate);
}

// Copy for the charge runs: the switching gate on source g, the other gate on h, the Z end on z
std::string charge_copy(const OutputStack& stack, bool data_switching, const std::string& prefix) {
    const std::string on = stack.pull_up ? "0" : "'vdd'", off = stack.pull_up ? "'vdd'" : "0";
    const std::string own = off, far = on;
    std::string text;
    text += fmt::format("v{0}z {0}_z 0 pwl(0 {1} '5*tq' {1} '6*tq' {2} '7*tq' {2} '8*tq' {1} '11*tq' {1} '12*tq' {2})\n",
                        prefix, own, far);
    text += fmt::format("v{0}g {0}_g 0 pwl(0 {1} '1*tq' {1} '2*tq' {2} '3*tq' {2} '4*tq' {1})\n", prefix, off, on);
    text += fmt::format("v{0}h {0}_h 0 pwl(0 {1} '9*tq' {1} '10*tq' {2})\n", prefix, on, off);
    const std::string gate = prefix + "_g", held = prefix + "_h";
    return text + copy_devices(stack, prefix, data_switching ? gate : held, data_switching ? held : gate);
}

}  // namespace

void device_sweep(Session& session, const std::filesystem::path& root) {
    const SessionSetup& setup = session.setup;
    if (setup.study_steps.empty()) return;
    Steps& steps = session.steps;

    // The copies go in a circuit of their own, so the transients above never evaluate them.
    std::string stacks, charges;
    for (int c = 0; c < session.n; ++c) {
        const auto& cell = setup.cells[c];
        stacks += fmt::format("* {}\n", cell.spec.name);
        charges += fmt::format("* {}\n", cell.spec.name);
        for (const OutputStack* stack : {&cell.stacks.pull_down, &cell.stacks.pull_up})
            for (const bool data_swept : {true, false}) {
                const std::string copy = fmt::format("{}{}", side_name(stack->pull_up), data_swept ? "d" : "e");
                stacks += stack_copy(*stack, data_swept, tag(c) + copy);
                charges += charge_copy(*stack, data_swept, tag(c) + "q" + copy);
            }
    }
    session.plan.files["device_sweep.sp"] = render_template(
        read_text(root / "decks/device_sweep.sp"),
        {{"kit", setup.kit}, {"corner", setup.corner.name},
         {"models", join_lines(model_lines(setup.models, setup.model_includes, setup.corner.process))},
         {"temp", number(setup.corner.temp)}, {"vdd", number(session.vdd)}, {"stacks", stacks},
         {"charges", charges}},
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
    steps.source("device_sweep.sp");
    steps.mark();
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
    steps.end();

    // Charge runs of every copy, then again with ramps twice as long, which must give the same
    // charges if the ramps are slow enough.
    for (int run = 0; run < charge_runs; ++run) {
        const double tq = charge_ramp * (run + 1);
        steps.begin(fmt::format("charge runs of the output stacks, ramps of {:g} ns", tq * 1e9));
        steps.param("tq", tq);
        std::vector<std::string> saves;
        for (int c = 0; c < session.n; ++c)
            for (const char* copy : {"pdd", "pde", "pud", "pue"})
                for (const char* source : {"z", "g"}) saves.push_back(fmt::format("i(v{}q{}{})", tag(c), copy, source));
        steps.run_reparsed(saves, tran({13 * tq, tq / 100}));
        for (int c = 0; c < session.n; ++c)
            for (const char* copy : {"pdd", "pde", "pud", "pue"}) {
                const std::string prefix = fmt::format("v{}q{}", tag(c), copy);
                // terminal, source, window in tq
                const std::tuple<const char*, char, double, double> charges[] = {
                    {"qgon", 'g', 0.5, 2.5},  {"qdon", 'z', 0.5, 2.5},   {"qgoff", 'g', 4.5, 6.5},
                    {"qdoff", 'z', 4.5, 6.5}, {"qdboth", 'z', 10.5, 12.5}};
                for (const auto& [quantity, source, from, to] : charges) {
                    const std::string key = table_key(c, "charge", copy, quantity, run, 0);
                    steps.line(fmt::format("meas tran {} integ i({}{}) from={} to={}", key, prefix, source,
                                           number(from * tq), number(to * tq)));
                    steps.print(key);
                    session.need(c, key);
                }
            }
        steps.end();
    }
}

}  // namespace uxtri::deck
