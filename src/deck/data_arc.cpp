#include <algorithm>

#include <fmt/format.h>

#include "deck/steps.hpp"

namespace uxtri::deck {

void data_step(Session& session, const std::string& title, double slew, const std::vector<double>& loads,
               const EdgeMeasure& measure) {
    const SessionSetup& setup = session.setup;
    Steps& steps = session.steps;
    const EdgeShape up = session.edge(slew, true), down = session.edge(slew, false);
    const double t0 = 0.1e-9;
    const Window w1 = edge_window(up.span(), session.settle_for(loads), ramp_full_time(setup.header, slew, true));
    const Window w2 = edge_window(down.span(), session.settle_for(loads), ramp_full_time(setup.header, slew, false));
    const double t1 = t0 + w1.stop;
    const double stop = t1 + w2.stop;
    steps.begin(title);
    session.no_precharge();
    steps.edges.ta[0] = t0;
    steps.edges.sa[0] = up;
    steps.edges.ta[1] = t1;
    steps.edges.sa[1] = down;
    for (int c = 0; c < session.n; ++c) {
        FixtureState s;
        s.a0 = 0;
        s.a1 = 1;
        s.idx = loads[c];
        steps.fixture(c, s);
    }
    steps.run(session.all_saves({"v(@_a)", "v(@_z)", "i(v@p)"}), tran({stop, session.step_for(loads)}));
    for (int c = 0; c < session.n; ++c) {
        const bool inv = setup.cells[c].family.inverting;
        // A rises first; the output edge that follows is rise for a buffer
        for (int out_rise = 0; out_rise < 2; ++out_rise) {
            const bool first = inv ? !out_rise : out_rise;
            measure(c, out_rise, first ? t0 : t1, first ? t1 : stop);
        }
    }
    steps.end();
}

void measure_data_delay(Session& session, const std::string& key, int c, bool out_rise) {
    const bool a_rises = session.setup.cells[c].family.inverting ? !out_rise : out_rise;
    const std::string t = tag(c);
    session.steps.line(fmt::format("meas tran {} trig v({}_a) val={} {}=1 targ v({}_z) val={} {}=1", key, t,
                                   number(a_rises ? session.lv.in_rise : session.lv.in_fall),
                                   a_rises ? "rise" : "fall", t,
                                   number(out_rise ? session.lv.out_rise : session.lv.out_fall),
                                   out_rise ? "rise" : "fall"));
}

void data_arc(Session& session) {
    const SessionSetup& setup = session.setup;
    const auto& slews = session.slews;
    const auto& loads0 = setup.cells.front().spec.loads;
    Steps& steps = session.steps;
    if (setup.arcs != ArcSet::all && setup.arcs != ArcSet::data) return;

    // data arcs, both edges in one transient
    for (std::size_t i = 0; i < slews.size(); ++i)
        for (std::size_t j = 0; j < loads0.size(); ++j) {
            const int si = static_cast<int>(i), lj = static_cast<int>(j);
            const std::vector<double> loads = session.grid_loads(lj);
            data_step(session, fmt::format("data arcs, slew {} load {}", si, lj), slews[i], loads,
                      [&](int c, bool out_rise, double start, double end) {
                          const std::string t = tag(c);
                          const std::string edge = out_rise ? "rise" : "fall";
                          const std::string delay = table_key(c, "data", edge, "delay", si, lj);
                          const std::string slew = table_key(c, "data", edge, "slew", si, lj);
                          const std::string energy = table_key(c, "data", edge, "energy", si, lj);
                          const std::string zend = table_key(c, "data", edge, "zend", si, lj);
                          const std::string transition = table_key(c, "data", edge, "trans", si, lj);
                          measure_data_delay(session, delay, c, out_rise);
                          session.measure_slew(slew, t, out_rise);
                          session.measure_transition(transition, t, out_rise);
                          steps.line(fmt::format("meas tran {} integ i(v{}p) from={} to={}", energy, t,
                                                 number(start), number(end)));
                          session.measure_z_at(zend, t, end - 1e-12);
                          for (const auto& k : {delay, slew, transition, energy, zend}) {
                              steps.print(k);
                              session.need(c, k);
                          }
                      });
        }
}

}  // namespace uxtri::deck
