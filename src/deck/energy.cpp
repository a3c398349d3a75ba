#include <algorithm>

#include <fmt/format.h>

#include "deck/steps.hpp"

namespace uxtri::deck {

namespace {

void pin_energy(Session& session, int c, const std::string& arc, const std::string& edge, int si, double from,
                double to) {
    Steps& steps = session.steps;
    for (const char* rail : {"p", "g"}) {
        const std::string key = table_key(c, arc, edge, fmt::format("q{}", rail), si, 0);
        steps.line(fmt::format("meas tran {} integ i(v{}{}) from={} to={}", key, tag(c), rail, number(from),
                               number(to)));
        steps.print(key);
        session.need(c, key);
    }
}

double edge_times(const double (&spans)[4], double (&starts)[4]) {
    starts[0] = 0.1e-9;
    for (int k = 1; k < 4; ++k) starts[k] = starts[k - 1] + spans[k - 1] + inner_settle;
    return starts[3] + spans[3] + inner_settle;
}

}  // namespace

// The input pins' own energy: A toggling while the output is disabled, and the enable pin
// toggling while the precharge holds Z at the level the driver gives it, so Z never moves
// and a driver that wrongly turns on fights the precharge and shows in the energy. Floating
// inner nodes remember earlier edges, so a full cycle runs before the two measured edges.
// At the fastest slew each runs again with its edges in the other order, as a check.
void energy(Session& session) {
    const SessionSetup& setup = session.setup;
    const int n = session.n;
    const double vdd = session.vdd;
    const auto& h = setup.header;
    const auto& slews = session.slews;
    Steps& steps = session.steps;

    if (setup.arcs == ArcSet::all)
        for (const bool reversed : {false, true})
            for (std::size_t i = 0; i < (reversed ? 1 : slews.size()); ++i) {
                const int si = static_cast<int>(i);
                // A rises first, or falls first when reversed, and the last two edges are measured
                const EdgeShape up = session.edge(slews[i], true), down = session.edge(slews[i], false);
                const EdgeShape shapes[4] = {reversed ? down : up, reversed ? up : down, reversed ? down : up,
                                             reversed ? up : down};
                const double spans[4] = {shapes[0].span(), shapes[1].span(), shapes[2].span(), shapes[3].span()};
                double starts[4];
                const double stop = edge_times(spans, starts);
                steps.begin(fmt::format("data pin energy, output disabled, slew {}{}", si, reversed ? ", fall first" : ""));
                steps.edges.pcon = 1;
                steps.edges.tpo = stop + 1e-9;
                for (int k = 0; k < 4; ++k) {
                    steps.edges.ta[k] = starts[k];
                    steps.edges.sa[k] = shapes[k];
                }
                for (int c = 0; c < n; ++c) {
                    FixtureState s;
                    s.a0 = reversed ? 1 : 0;
                    s.a1 = reversed ? 0 : 1;
                    s.e0 = s.e1 = 0;
                    s.idx = setup.cells[c].spec.loads.front();
                    steps.fixture(c, s);
                }
                steps.run(session.all_saves({"i(v@p)", "i(v@g)"}), tran({stop, session.pin_step(session.shortest_ramp(slews[i]))}));
                for (int c = 0; c < n; ++c) {
                    const std::string arc = reversed ? "pinb" : "pina";
                    pin_energy(session, c, arc, reversed ? "fall" : "rise", si, starts[2], starts[3]);
                    pin_energy(session, c, arc, reversed ? "rise" : "fall", si, starts[3], stop);
                }
                steps.end();
            }
    if (setup.arcs == ArcSet::all)
        for (const bool reversed : {false, true})
            for (int a = 0; a < 2; ++a)
                for (std::size_t i = 0; i < (reversed ? 1 : slews.size()); ++i) {
                    const int si = static_cast<int>(i);
                    // the driver turns on first, or off first when reversed
                    const bool turning_on[4] = {!reversed, reversed, !reversed, reversed};
                    double spans[4], starts[4];
                    for (int k = 0; k < 4; ++k) spans[k] = session.longest_enable_span(slews[i], turning_on[k]);
                    const double stop = edge_times(spans, starts);
                    steps.begin(fmt::format("enable pin energy, data pin at {}, slew {}{}", a, si,
                                            reversed ? ", turned off first" : ""));
                    steps.edges.pcon = 1;
                    steps.edges.tpo = stop + 1e-9;
                    for (int k = 0; k < 4; ++k) steps.edges.te[k] = starts[k];
                    for (int c = 0; c < n; ++c) {
                        const bool driven_high = (a == 1) != setup.cells[c].family.inverting;
                        FixtureState s;
                        s.a0 = s.a1 = a;
                        s.e0 = reversed ? 1 : 0;
                        s.e1 = reversed ? 0 : 1;
                        for (int k = 0; k < 4; ++k) s.enable[k] = session.enable_edge(c, slews[i], turning_on[k]);
                        s.pre = driven_high ? vdd : 0;
                        s.idx = setup.cells[c].spec.loads.front();
                        steps.fixture(c, s);
                    }
                    steps.run(session.all_saves({"i(v@p)", "i(v@g)"}),
                              tran({stop, session.pin_step(session.shortest_ramp(slews[i]))}));
                    for (int c = 0; c < n; ++c) {
                        // turning on is a rising TE and a falling TE_B
                        const bool high = setup.cells[c].family.enable_active_high;
                        const std::string on = high ? "rise" : "fall", off = high ? "fall" : "rise";
                        const std::string arc = fmt::format("{}{}", reversed ? "pinf" : "pine", a);
                        pin_energy(session, c, arc, reversed ? off : on, si, starts[2], starts[3]);
                        pin_energy(session, c, arc, reversed ? on : off, si, starts[3], stop);
                    }
                    steps.end();
                }
    // the third and fourth edges out of every later window
    steps.edges.ta[2] = steps.edges.te[2] = 1;
    steps.edges.ta[3] = steps.edges.te[3] = 2;
}

}  // namespace uxtri::deck
