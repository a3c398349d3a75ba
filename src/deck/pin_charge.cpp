#include <algorithm>

#include <fmt/format.h>

#include "deck/steps.hpp"
#include "study/study_data.hpp"
#include "util/text.hpp"

namespace uxtri::deck {

namespace {

// The ramps that follow the buffer's slew must end inside this, or the pin never reaches its
// far threshold and the cell fails by name.
constexpr double buffer_window = 2e-9;
constexpr double first_edge = 0.2e-9;
// The transient runs past the last window, so that its samples hold the window's end.
constexpr double stop_margin = 0.1e-9;
// Windows let Z settle as if it carried this, more than any input pin of the kits' cells takes.
constexpr double fanout_settle_load = 30e-15;
// In the progress display a run of this circuit weighs as much as five average steps of the
// session circuit, and one more for every 200 time points at its largest step. Both figures were
// fitted to the step times of sessions at sky130hd ss_100C_1v60 and sg13g2 typ_1p20V_25C.
constexpr double run_weight = 5;
constexpr double points_per_step = 200;

struct PinEdges {
    double level = 0;            // start level, share of vdd
    bool first_rises = true;
};

// Side state s holds the driver on (s = 1) or off while the data pin moves, and the data pin
// at s while the enable pin moves, as the full-swing capacitance steps do.
PinEdges data_edges(int state) { return {static_cast<double>(state), state == 0}; }

PinEdges enable_edges(const Family& family, int state) {
    const int level = family.enable_active_high ? state : 1 - state;
    return {static_cast<double>(level), level == 0};
}

}  // namespace

void pin_charge(Session& session, const std::filesystem::path& root) {
    const SessionSetup& setup = session.setup;
    const int n = session.n;
    const double vdd = session.vdd;
    const Levels& lv = session.lv;
    Steps& steps = session.steps;
    if (!setup.pin_charge) return;

    // circuit
    const std::string fixture_text = read_text(root / "decks/pin_fixture.sp");
    std::string fixtures;
    for (int c = 0; c < n; ++c) {
        const auto& cell = setup.cells[c];
        const std::string t = tag(c);
        const auto buffer = [&](const std::string& input, const std::string& output) {
            return buffer_ports(setup.buffer_subckt.ports, setup.buffer, setup.pins, input, output, t + "_vp",
                                t + "_vg");
        };
        const auto ports = [&](const std::string& data, const std::string& enable, const std::string& output) {
            return instance_ports(cell.subckt.ports, cell.spec.name, cell.family, setup.pins,
                                  {data, enable, output, t + "_vp", t + "_vg"});
        };
        const std::string enabled = cell.family.enable_active_high ? t + "_vp" : t + "_vg";
        fixtures += render_template(
            fixture_text,
            {{"cell", cell.spec.name}, {"tag", t}, {"buffer", setup.buffer.cell},
             {"buffer_data", buffer(t + "_ba", t + "_oa")}, {"buffer_enable", buffer(t + "_be", t + "_oe")},
             {"ports_buffered", ports(t + "_pa", t + "_pe", t + "_bz")},
             {"ports_buffered_receiver", ports(t + "_bz", enabled, t + "_brz")},
             {"ports_ideal", ports(t + "_qa", t + "_qe", t + "_qz")},
             {"ports_ideal_receiver", ports(t + "_qz", enabled, t + "_qrz")}},
            "decks/pin_fixture.sp") + "\n";
    }
    session.plan.files["pin_charge.sp"] = render_template(
        read_text(root / "decks/pin_charge.sp"),
        {{"kit", setup.kit}, {"corner", setup.corner.name},
         {"models", join_lines(model_lines(setup.models, setup.model_includes, setup.corner.process))},
         {"netlist", setup.netlist.string()}, {"temp", number(setup.corner.temp)}, {"vdd", number(vdd)},
         {"fixtures", fixtures}},
        "decks/pin_charge.sp");

    steps.begin("input pin charge for timing, in a circuit of its own");
    steps.source("pin_charge.sp");
    steps.line("set wr_singlescale");
    steps.line("set wr_vecnames");
    // The receiving copy's own Z carries the data pin's charge over swing.
    for (int c = 0; c < n; ++c) steps.param(tag(c) + "_cl", fmt::format("${}fo", tag(c)));

    const auto run = [&](const std::vector<std::string>& saves, const Window& window) {
        steps.run_reparsed(saves, tran(window));
        session.plan.weights.resize(steps.count(), 1.0);
        session.plan.weights.back() = run_weight + window.stop / window.max_step / points_per_step;
    };

    const double settle = session.settle_for(std::vector<double>(n, fanout_settle_load));
    const double first_slew = session.slews.front();
    const auto far_of = [&](bool rising) { return rising ? lv.high_rise : lv.low_fall; };
    const auto mid_of = [&](bool rising) { return rising ? lv.in_rise : lv.in_fall; };
    const auto share_of = [&](bool rising) {
        return rising ? (lv.high_rise - lv.low_rise) / vdd : (lv.high_fall - lv.low_fall) / vdd;
    };

    for (int state = 0; state < 2; ++state) {
        const auto edges_of = [&](int c, char pin) {
            return pin == 'a' ? data_edges(state) : enable_edges(setup.cells[c].family, state);
        };
        const auto times = [&](double window) {
            std::vector<double> tp = {first_edge};
            for (int k = 0; k < 4; ++k) tp.push_back(tp.back() + window);
            for (int k = 0; k < 4; ++k) steps.param(fmt::format("tp{}", k + 1), tp[k]);
            return tp;
        };
        // every edge of one transient, integrated from the columns named by copy (b or q)
        const auto record = [&](const std::vector<double>& tp, int pass, const std::string& copy) {
            std::string line = fmt::format("wrdata pin_charge_s{}_p{}.txt", state, pass);
            for (int c = 0; c < n; ++c)
                for (const char pin : {'a', 'e'}) {
                    const std::string voltage = fmt::format("v({}_{}{})", tag(c), copy == "b" ? "p" : "q", pin);
                    const std::string current = fmt::format("i(v{}{}{})", tag(c), copy == "b" ? "s" : "q", pin);
                    line += " " + voltage + " " + current;
                    const PinEdges e = edges_of(c, pin);
                    for (const int k : {1, 2}) {
                        ChargeEdge edge;
                        edge.cell = c;
                        edge.pin = pin;
                        edge.state = state;
                        edge.pass = pass;
                        edge.rising = (k == 1) == e.first_rises;
                        edge.file = fmt::format("pin_charge_s{}_p{}.txt", state, pass);
                        edge.voltage = voltage;
                        edge.current = current;
                        const int first = pin == 'a' ? 0 : 2;
                        edge.from = tp[first + k - 1];
                        edge.to = tp[first + k];
                        edge.start_level = edge.rising ? 0 : vdd;
                        edge.far = far_of(edge.rising);
                        edge.mid = mid_of(edge.rising);
                        session.plan.charges.push_back(edge);
                    }
                }
            steps.line(line);
        };
        const auto columns = [&](const std::string& copy) {
            std::vector<std::string> saves;
            for (int c = 0; c < n; ++c)
                for (const char pin : {'a', 'e'}) {
                    saves.push_back(fmt::format("v({}_{}{})", tag(c), copy == "b" ? "p" : "q", pin));
                    saves.push_back(fmt::format("i(v{}{}{})", tag(c), copy == "b" ? "s" : "q", pin));
                }
            return saves;
        };

        // the kit buffer into each pin, from a ramp at the first grid slew: its slew, and the
        // charge it delivers (pass 0)
        const double buffer_ramp = std::max(ramp_full_time(setup.header, first_slew, true),
                                            ramp_full_time(setup.header, first_slew, false));
        steps.begin(fmt::format("kit buffer into the input pins, side state {}", state));
        const auto tb = times(buffer_ramp + buffer_window + settle);
        for (int c = 0; c < n; ++c)
            for (const char pin : {'a', 'e'}) {
                const PinEdges e = edges_of(c, pin);
                steps.param(fmt::format("{}_{}0", tag(c), pin), e.level);
                steps.param(fmt::format("{}_b{}1", tag(c), pin), ramp_full_time(setup.header, first_slew, e.first_rises));
                steps.param(fmt::format("{}_b{}2", tag(c), pin), ramp_full_time(setup.header, first_slew, !e.first_rises));
            }
        run(columns("b"), {tb.back() + stop_margin, session.pin_step(buffer_ramp)});
        record(tb, 0, "b");
        for (int c = 0; c < n; ++c)
            for (const char pin : {'a', 'e'})
                for (const bool rising : {true, false}) {
                    const std::string t = tag(c);
                    const std::string key = table_key(c, "buf", fmt::format("{}{}", pin, state),
                                                      "slew" + edge_name(rising), 0, 0);
                    const std::string node = fmt::format("v({}_p{})", t, pin);
                    steps.line(fmt::format("meas tran {0} trig {1} val={2} {3}=1 targ {1} val={4} {3}=1", key, node,
                                           number(rising ? lv.low_rise : lv.high_fall), edge_name(rising),
                                           number(rising ? lv.high_rise : lv.low_fall)));
                    steps.print(key);
                    session.need(c, key);
                    // an ideal ramp with the same time between the slew thresholds, for pass 3
                    const std::string ramp = table_key(c, "buf", fmt::format("{}{}", pin, state),
                                                       "ramp" + edge_name(rising), 0, 0);
                    steps.line(fmt::format("let {} = {}/{}", ramp, key, number(share_of(rising))));
                    steps.line(fmt::format("set {}r{}{}{} = $&{}", t, pin, state, edge_name(rising), ramp));
                }
        steps.end();

        // ideal ramps at the first and last grid slew (passes 1 and 2) and at the buffer's slew (3)
        for (int pass = 1; pass < charge_passes; ++pass) {
            const double slew = pass == 2 ? session.slews.back() : first_slew;
            const double longest = std::max(ramp_full_time(setup.header, slew, true),
                                            ramp_full_time(setup.header, slew, false));
            steps.begin(pass == 3 ? fmt::format("ideal ramps at the buffer's slew, side state {}", state)
                                  : fmt::format("ideal ramps at {} ns, side state {}", number(slew * 1e9), state));
            const auto tp = times((pass == 3 ? buffer_window : longest) + settle);
            for (int c = 0; c < n; ++c)
                for (const char pin : {'a', 'e'}) {
                    const std::string t = tag(c);
                    const PinEdges e = edges_of(c, pin);
                    for (const int k : {1, 2}) {
                        const bool rising = (k == 1) == e.first_rises;
                        if (pass == 3)
                            steps.param(fmt::format("{}_r{}{}", t, pin, k),
                                        fmt::format("${}r{}{}{}", t, pin, state, edge_name(rising)));
                        else
                            steps.param(fmt::format("{}_r{}{}", t, pin, k), ramp_full_time(setup.header, slew, rising));
                    }
                }
            const double shortest = std::min(ramp_full_time(setup.header, slew, true),
                                             ramp_full_time(setup.header, slew, false));
            run(columns("q"), {tp.back() + stop_margin, session.pin_step(shortest)});
            record(tp, pass, "q");
            steps.end();
        }
    }
}

}  // namespace uxtri::deck
