#include <fmt/format.h>

#include "deck/steps.hpp"

namespace uxtri::deck {

void enable_step(Session& session, const std::string& title, bool out_rise, double slew,
                 const std::vector<double>& loads, const EdgeMeasure& measure) {
    const SessionSetup& setup = session.setup;
    Steps& steps = session.steps;
    const double t0 = 0.1e-9;
    const Window w = edge_window(session.longest_enable_span(slew, true), session.settle_for(loads),
                                 session.shortest_ramp(slew));
    const double stop = t0 + w.stop;
    steps.begin(title);
    steps.edges.pcon = 1;
    steps.edges.tpo = t0 - 20e-12;
    steps.edges.te[0] = t0;
    steps.edges.te[1] = stop + 1e-9;
    for (int c = 0; c < session.n; ++c) {
        const bool inv = setup.cells[c].family.inverting;
        FixtureState s;
        s.a0 = s.a1 = (out_rise != inv) ? 1 : 0;
        s.e0 = 0;
        s.e1 = 1;
        s.enable[0] = session.enable_edge(c, slew, true);
        s.pre = out_rise ? 0 : session.vdd;
        s.idx = loads[c];
        steps.fixture(c, s);
    }
    steps.run(session.all_saves({"v(@_en)", "v(@_z)", "i(v@p)"}), tran({stop, session.step_for(loads)}));
    for (int c = 0; c < session.n; ++c) measure(c, out_rise, t0, stop);
    steps.end();
}

// The delay from the enable pin's input threshold to Z's output threshold
void measure_enable_delay(Session& session, const std::string& key, int c, bool out_rise) {
    const bool high = session.setup.cells[c].family.enable_active_high;
    const std::string t = tag(c);
    session.steps.line(fmt::format("meas tran {} trig v({}_en) val={} cross=1 targ v({}_z) val={} {}=1", key, t,
                                   number(high ? session.lv.in_rise : session.lv.in_fall), t,
                                   number(out_rise ? session.lv.out_rise : session.lv.out_fall),
                                   out_rise ? "rise" : "fall"));
}

void enable_arc(Session& session) {
    const SessionSetup& setup = session.setup;
    const auto& slews = session.slews;
    const auto& loads0 = setup.cells.front().spec.loads;
    Steps& steps = session.steps;
    if (setup.arcs != ArcSet::all && setup.arcs != ArcSet::enable) return;

    // enable arcs, Z precharged to the other rail
    for (std::size_t i = 0; i < slews.size(); ++i)
        for (std::size_t j = 0; j < loads0.size(); ++j)
            for (int out_rise = 0; out_rise < 2; ++out_rise) {
                const int si = static_cast<int>(i), lj = static_cast<int>(j);
                const std::string edge = out_rise ? "rise" : "fall";
                const std::vector<double> loads = session.grid_loads(lj);
                enable_step(session, fmt::format("enable arcs, output {}, slew {} load {}", edge, si, lj), out_rise,
                            slews[i], loads, [&](int c, bool rise, double start, double end) {
                                const std::string t = tag(c);
                                const std::string zstart = table_key(c, "enable", edge, "zstart", si, lj);
                                const std::string zend = table_key(c, "enable", edge, "zend", si, lj);
                                const std::string delay = table_key(c, "enable", edge, "delay", si, lj);
                                const std::string slew = table_key(c, "enable", edge, "slew", si, lj);
                                const std::string energy = table_key(c, "enable", edge, "energy", si, lj);
                                const std::string transition = table_key(c, "enable", edge, "trans", si, lj);
                                session.measure_z_at(zstart, t, start);
                                session.measure_z_at(zend, t, end - 1e-12);
                                measure_enable_delay(session, delay, c, rise);
                                session.measure_slew(slew, t, rise);
                                session.measure_transition(transition, t, rise);
                                steps.line(fmt::format("meas tran {} integ i(v{}p) from={} to={}", energy, t,
                                                       number(start), number(end)));
                                for (const auto& k : {zstart, zend, delay, slew, transition, energy}) {
                                    steps.print(k);
                                    session.need(c, k);
                                }
                            });
            }
}

}  // namespace uxtri::deck
