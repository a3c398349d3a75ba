#include <fmt/format.h>

#include "deck/steps.hpp"

namespace uxtri::deck {

namespace {

// disable arcs: Z held at the output threshold, delay to 10% of the driver's current
// check: held through a resistor; sheet: pulled to the other rail, as a data sheet tests it
void disable_step(Session& session, const std::string& arc, int si, int out_rise, bool check, bool sheet = false) {
    const SessionSetup& setup = session.setup;
    const int n = session.n;
    const double vdd = session.vdd;
    const Levels& lv = session.lv;
    const auto& slews = session.slews;
    Steps& steps = session.steps;

    const std::string edge = out_rise ? "rise" : "fall";
    const double t0 = 0.1e-9;
    const Window w = edge_window(session.longest_enable_span(slews[si], false), 1e-9, session.shortest_ramp(slews[si]));
    const double stop = t0 + w.stop;
    steps.begin(fmt::format("{} arcs, {} to Z, slew {}", arc, out_rise ? 0 : 1, si));
    session.no_precharge();
    steps.edges.te[0] = t0;
    steps.edges.te[1] = stop + 1e-9;
    const double vhold = out_rise ? lv.out_rise : lv.out_fall;
    std::vector<std::string> held;
    for (int c = 0; c < n; ++c) {
        const bool inv = setup.cells[c].family.inverting;
        FixtureState s;
        // 0 to Z starts with the output driven low
        s.a0 = s.a1 = (out_rise ? inv : !inv) ? 1 : 0;
        s.e0 = 1;
        s.e1 = 0;
        s.enable[0] = session.enable_edge(c, slews[si], false);
        s.h0 = s.h1 = sheet ? (out_rise ? vdd : 0.0) : vhold;
        s.rh = sheet ? datasheet_pull : 0.01;
        s.idx = setup.cells[c].spec.loads.front();
        // The holding resistor is a few percent of the driver's resistance at the threshold,
        // taken from the current the ideal source held at the fastest slew.
        if (check) {
            const std::string t = tag(c);
            steps.line(fmt::format("let {0}rhv = {1}*{2}/abs(${0}ih{3})", t, number(hold_resistor_share),
                                   number(vhold), edge));
            steps.line(fmt::format("set {0}rh = $&{0}rhv", t));
            held.push_back(fmt::format("${}rh", t));
            s.rh_held = true;
        }
        steps.fixture(c, s);
    }
    if (check) steps.holding_resistors(held);
    steps.run(session.all_saves({"v(@_en)", "v(@_z)", "v(@_hn)", "i(v@h)", "i(v@p)", "i(v@g)"}),
              tran({stop, w.max_step}));
    for (int c = 0; c < n; ++c) {
        const std::string t = tag(c);
        const bool high = setup.cells[c].family.enable_active_high;
        const double vin = high ? lv.in_fall : lv.in_rise;
        const std::string ten = table_key(c, arc, edge, "ten", si, 0);
        steps.line(fmt::format("meas tran {} when v({}_en)={} cross=1", ten, t, number(vin)));
        // delay to the current into Z falling to 10% of its value at the edge
        auto release = [&](const std::string& quantity, const std::string& signal) {
            const std::string start = table_key(c, arc, edge, quantity + "start", si, 0);
            const std::string at = table_key(c, arc, edge, quantity + "rel", si, 0);
            const std::string delay = table_key(c, arc, edge, quantity + "delay", si, 0);
            const std::string ratio = fmt::format("{}r{}", t, quantity);
            const std::string trace = fmt::format("{}w{}", t, quantity);
            steps.line(fmt::format("let {} = {}", trace, signal));
            steps.line(fmt::format("meas tran {} find {} at={}", start, trace, number(t0)));
            steps.line(fmt::format("let {} = {}/{}", ratio, trace, start));
            steps.line(fmt::format("meas tran {} when {}=0.1 fall=last", at, ratio));
            steps.line(fmt::format("let {} = {} - {}", delay, at, ten));
            for (const auto& k : {start, delay}) {
                steps.print(k);
                session.need(c, k);
            }
        };
        if (sheet) {
            const std::string start = table_key(c, arc, edge, "zstart", si, 0);
            const std::string moved = table_key(c, arc, edge, "moved", si, 0);
            const std::string delay = table_key(c, arc, edge, "delay", si, 0);
            steps.line(fmt::format("meas tran {} find v({}_z) at={}", start, t, number(t0)));
            steps.line(fmt::format("let {0}ws = v({0}_z) - {1}", t, start));
            steps.line(fmt::format("meas tran {} when {}ws={} cross=1", moved, t,
                                   number(out_rise ? 0.1 * vdd : -0.1 * vdd)));
            steps.line(fmt::format("let {} = {} - {}", delay, moved, ten));
            steps.print(delay);
            session.need(c, delay);
            continue;
        }
        if (!check) {
            release("", fmt::format("i(v{}h)", t));
            if (si == 0)
                steps.line(fmt::format("set {}ih{} = $&{}", t, edge, table_key(c, arc, edge, "start", si, 0)));
            continue;
        }
        // Z through a resistor: the voltage across it, and both rails for comparison
        const std::string resistor = table_key(c, arc, edge, "rhold", si, 0);
        steps.line(fmt::format("let {} = ${}rh", resistor, t));
        steps.print(resistor);
        session.need(c, resistor);
        release("vr", fmt::format("v({0}_z)-v({0}_hn)", t));
        release("rail", fmt::format("i(v{}{})", t, out_rise ? "g" : "p"));
        for (const char* rail : {"p", "g"}) {
            const std::string key = table_key(c, arc, edge, fmt::format("i{}", rail), si, 0);
            steps.line(fmt::format("meas tran {} find i(v{}{}) at={}", key, t, rail, number(t0)));
            steps.print(key);
            session.need(c, key);
        }
    }
    steps.end();
}

}  // namespace

void disable_arc(Session& session) {
    const SessionSetup& setup = session.setup;
    const auto& slews = session.slews;
    const bool do_disable = setup.arcs == ArcSet::all || setup.arcs == ArcSet::disable;

    if (do_disable) {
        for (std::size_t i = 0; i < slews.size(); ++i)
            for (int out_rise = 0; out_rise < 2; ++out_rise)
                disable_step(session, "disable", static_cast<int>(i), out_rise, false);
        for (int out_rise = 0; out_rise < 2; ++out_rise) disable_step(session, "dcheck", 0, out_rise, true);
        for (int out_rise = 0; out_rise < 2; ++out_rise) disable_step(session, "dsheet", 0, out_rise, false, true);
    }
}

}  // namespace uxtri::deck
