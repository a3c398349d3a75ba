#include <fmt/format.h>

#include "deck/steps.hpp"

namespace uxtri::deck {

void enable_arc(Session& session) {
    const SessionSetup& setup = session.setup;
    const int n = session.n;
    const double vdd = session.vdd;
    const Levels& lv = session.lv;
    const auto& slews = session.slews;
    const auto& loads0 = setup.cells.front().spec.loads;
    Steps& steps = session.steps;
    const bool do_enable = setup.arcs == ArcSet::all || setup.arcs == ArcSet::enable;

    // enable arcs, Z precharged to the other rail
    if (do_enable)
        for (std::size_t i = 0; i < slews.size(); ++i)
            for (std::size_t j = 0; j < loads0.size(); ++j)
                for (int out_rise = 0; out_rise < 2; ++out_rise) {
                    const int si = static_cast<int>(i), lj = static_cast<int>(j);
                    const std::string edge = out_rise ? "rise" : "fall";
                    const double t0 = 0.1e-9;
                    const Window w = edge_window(session.longest_enable_ramp(slews[i], true), session.settle_for(lj));
                    const double stop = t0 + w.stop;
                    steps.begin(fmt::format("enable arcs, output {}, slew {} load {}", edge, si, lj));
                    steps.global("pcon", 1);
                    steps.global("tpo", t0 - 20e-12);
                    steps.global("te0", t0);
                    steps.global("te1", stop + 1e-9);
                    for (int c = 0; c < n; ++c) {
                        const bool inv = setup.cells[c].family.inverting;
                        FixtureState s;
                        s.a0 = s.a1 = (out_rise != inv) ? 1 : 0;
                        s.e0 = 0;
                        s.e1 = 1;
                        s.tre0 = session.enable_ramp(c, slews[i], true);
                        s.pre = out_rise ? 0 : vdd;
                        s.idx = setup.cells[c].spec.loads[j];
                        steps.fixture(c, s);
                    }
                    steps.run(session.all_saves({"v(@_en)", "v(@_z)", "i(v@p)"}), tran({stop, w.max_step}));
                    for (int c = 0; c < n; ++c) {
                        const std::string t = tag(c);
                        const bool high = setup.cells[c].family.enable_active_high;
                        const double vin = high ? lv.in_rise : lv.in_fall;
                        const std::string zstart = table_key(c, "enable", edge, "zstart", si, lj);
                        const std::string zend = table_key(c, "enable", edge, "zend", si, lj);
                        const std::string delay = table_key(c, "enable", edge, "delay", si, lj);
                        const std::string slew = table_key(c, "enable", edge, "slew", si, lj);
                        const std::string energy = table_key(c, "enable", edge, "energy", si, lj);
                        session.measure_z_at(zstart, t, t0);
                        session.measure_z_at(zend, t, stop - 1e-12);
                        steps.line(fmt::format("meas tran {} trig v({}_en) val={} cross=1 targ v({}_z) val={} {}=1",
                                               delay, t, number(vin), t,
                                               number(out_rise ? lv.out_rise : lv.out_fall), edge));
                        session.measure_slew(slew, t, out_rise);
                        steps.line(fmt::format("meas tran {} integ i(v{}p) from={} to={}", energy, t,
                                               number(t0), number(stop)));
                        for (const auto& k : {zstart, zend, delay, slew, energy}) {
                            steps.print(k);
                            session.need(c, k);
                        }
                    }
                    steps.end();
                }
}

}  // namespace uxtri::deck
