#include <algorithm>

#include <fmt/format.h>

#include "deck/steps.hpp"

namespace uxtri::deck {

void data_arc(Session& session) {
    const SessionSetup& setup = session.setup;
    const int n = session.n;
    const Levels& lv = session.lv;
    const auto& h = setup.header;
    const auto& slews = session.slews;
    const auto& loads0 = setup.cells.front().spec.loads;
    Steps& steps = session.steps;
    const bool do_data = setup.arcs == ArcSet::all || setup.arcs == ArcSet::data;

    // data arcs, both edges in one transient
    if (do_data)
        for (std::size_t i = 0; i < slews.size(); ++i)
            for (std::size_t j = 0; j < loads0.size(); ++j) {
                const int si = static_cast<int>(i), lj = static_cast<int>(j);
                const double ramp_r = ramp_full_time(h, slews[i], true);
                const double ramp_f = ramp_full_time(h, slews[i], false);
                const double t0 = 0.1e-9;
                const Window w1 = edge_window(ramp_r, session.settle_for(lj));
                const Window w2 = edge_window(ramp_f, session.settle_for(lj));
                const double t1 = t0 + w1.stop;
                const double stop = t1 + w2.stop;
                steps.begin(fmt::format("data arcs, slew {} load {}", si, lj));
                session.no_precharge();
                steps.global("ta0", t0);
                steps.global("tra0", ramp_r);
                steps.global("ta1", t1);
                steps.global("tra1", ramp_f);
                for (int c = 0; c < n; ++c) {
                    FixtureState s;
                    s.a0 = 0;
                    s.a1 = 1;
                    s.idx = setup.cells[c].spec.loads[j];
                    steps.fixture(c, s);
                }
                steps.run(session.all_saves({"v(@_a)", "v(@_z)", "i(v@p)"}),
                          tran({stop, std::min(w1.max_step, w2.max_step)}));
                for (int c = 0; c < n; ++c) {
                    const std::string t = tag(c);
                    const bool inv = setup.cells[c].family.inverting;
                    // A rises first; the output edge that follows is rise for a buffer
                    for (int out_rise = 0; out_rise < 2; ++out_rise) {
                        const bool a_rises = inv ? !out_rise : out_rise;
                        const std::string edge = out_rise ? "rise" : "fall";
                        const std::string delay = table_key(c, "data", edge, "delay", si, lj);
                        const std::string slew = table_key(c, "data", edge, "slew", si, lj);
                        const std::string energy = table_key(c, "data", edge, "energy", si, lj);
                        const std::string zend = table_key(c, "data", edge, "zend", si, lj);
                        steps.line(fmt::format(
                            "meas tran {} trig v({}_a) val={} {}=1 targ v({}_z) val={} {}=1", delay, t,
                            number(a_rises ? lv.in_rise : lv.in_fall), a_rises ? "rise" : "fall", t,
                            number(out_rise ? lv.out_rise : lv.out_fall), edge));
                        session.measure_slew(slew, t, out_rise);
                        const bool first = a_rises;
                        steps.line(fmt::format("meas tran {} integ i(v{}p) from={} to={}", energy, t,
                                               number(first ? t0 : t1), number(first ? t1 : stop)));
                        session.measure_z_at(zend, t, (first ? t1 : stop) - 1e-12);
                        for (const auto& k : {delay, slew, energy, zend}) {
                            steps.print(k);
                            session.need(c, k);
                        }
                    }
                }
                steps.end();
            }
}

}  // namespace uxtri::deck
