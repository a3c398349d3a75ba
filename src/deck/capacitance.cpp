#include <cmath>

#include <fmt/format.h>

#include "deck/steps.hpp"

namespace uxtri::deck {

void capacitance(Session& session) {
    const SessionSetup& setup = session.setup;
    const int n = session.n;
    const double vdd = session.vdd;
    Steps& steps = session.steps;

    // Z capacitance by charge over swing, driver off, both data levels
    const double z_ramp = 2e-9;
    for (int state = 0; state < 2; ++state) {
        steps.begin(fmt::format("Z capacitance, driver off, data pin at {}", state));
        session.no_precharge();
        steps.edges.tz[0] = 0.2e-9;
        steps.edges.trz[0] = z_ramp;
        steps.edges.tz[1] = 4.5e-9;
        steps.edges.trz[1] = z_ramp;
        for (int c = 0; c < n; ++c) {
            FixtureState s;
            s.a0 = s.a1 = state;
            s.e0 = s.e1 = 0;
            s.rh = 0.01;
            s.h1 = vdd;
            steps.fixture(c, s);
        }
        steps.run(session.all_saves({"i(v@h)"}), tran({7e-9, 10e-12}));
        for (int c = 0; c < n; ++c) {
            const std::string edge = fmt::format("a{}", state);
            const std::string rise = table_key(c, "zcap", edge, "qrise", 0, 0);
            const std::string fall = table_key(c, "zcap", edge, "qfall", 0, 0);
            steps.line(fmt::format("meas tran {} integ i(v{}h) from=0.2n to=4.5n", rise, tag(c)));
            steps.line(fmt::format("meas tran {} integ i(v{}h) from=4.5n to=7n", fall, tag(c)));
            steps.print(rise);
            steps.print(fall);
            session.need(c, rise);
            session.need(c, fall);
            steps.line(fmt::format("set {}zr{} = $&{}", tag(c), state, rise));
            steps.line(fmt::format("set {}zf{} = $&{}", tag(c), state, fall));
        }
        if (state == 1) {
            // The written Z capacitance is the mean of rise and fall in the larger side state.
            for (int c = 0; c < n; ++c) {
                const std::string t = tag(c);
                const std::string used = table_key(c, "zcap", "used", "cap", 0, 0);
                steps.line(fmt::format("let {0}m0 = (($" "{0}zf0) - ($" "{0}zr0))/{1}", t, number(2 * vdd)));
                steps.line(fmt::format("let {0}m1 = (($" "{0}zf1) - ($" "{0}zr1))/{1}", t, number(2 * vdd)));
                steps.line(fmt::format("let {1} = 0.5*({0}m0+{0}m1) + 0.5*abs({0}m0-{0}m1)", t, used));
                steps.print(used);
                steps.line(fmt::format("set {}zcu = $&{}", t, used));
                session.need(c, used);
            }
        }
        steps.end();
    }

    // Z capacitance by AC analyses over the swing
    const auto bias = zcap_bias_points(vdd, setup.ac_points);
    for (int state = 0; state < 2; ++state)
        for (std::size_t k = 0; k < bias.size(); ++k) {
            steps.begin(fmt::format("Z capacitance by AC at {:.3f} V, data pin at {}", bias[k], state));
            session.no_precharge();
            for (int c = 0; c < n; ++c) {
                FixtureState s;
                s.a0 = s.a1 = state;
                s.e0 = s.e1 = 0;
                s.rh = 0.01;
                s.h0 = s.h1 = bias[k];
                s.hac = 1;
                steps.fixture(c, s);
            }
            steps.run(session.all_saves({"i(v@h)"}), "ac lin 1 1e7 1e7");
            for (int c = 0; c < n; ++c) {
                const std::string key = table_key(c, "zac", fmt::format("a{}", state), "cap",
                                                  static_cast<int>(k), 0);
                steps.line(fmt::format("let {} = abs(imag(i(v{}h)))/{}", key, tag(c), number(2 * M_PI * 1e7)));
                steps.print(key);
                session.need(c, key);
            }
            steps.end();
        }

    steps.begin("loads from here on are the index less the written Z capacitance");
    std::vector<std::string> written;
    for (int c = 0; c < n; ++c) written.push_back(fmt::format("${}zcu", tag(c)));
    steps.z_capacitance(written);

    // input capacitance, both side states
    const double in_ramp = 1e-9;
    for (int state = 0; state < 2; ++state) {
        steps.begin(fmt::format("input capacitance, side state {}", state));
        session.no_precharge();
        steps.edges.ta[0] = 0.2e-9;
        steps.edges.sa[0] = straight(in_ramp);
        steps.edges.ta[1] = 3.2e-9;
        steps.edges.sa[1] = straight(in_ramp);
        steps.edges.te[0] = 6.2e-9;
        steps.edges.te[1] = 9.2e-9;
        for (int c = 0; c < n; ++c) {
            FixtureState s;
            s.a0 = state;
            s.a1 = 1 - state;
            s.e0 = state;
            s.e1 = 1 - state;
            s.enable[0] = s.enable[1] = straight(in_ramp);
            s.idx = setup.cells[c].spec.loads.front();
            steps.fixture(c, s);
        }
        steps.run(session.all_saves({"i(v@a)", "i(v@e)"}), tran({12.2e-9, 10e-12}));
        for (int c = 0; c < n; ++c) {
            const std::string t = tag(c);
            const std::string windows[4][4] = {
                {"a", "first", "0.2n", "3.2n"}, {"a", "second", "3.2n", "6.2n"},
                {"e", "first", "6.2n", "9.2n"}, {"e", "second", "9.2n", "12.2n"}};
            for (const auto& w : windows) {
                const std::string key = table_key(c, "cap", fmt::format("{}{}", w[0], state),
                                                  "q" + w[1], 0, 0);
                steps.line(fmt::format("meas tran {} integ i(v{}{}) from={} to={}", key, t, w[0], w[2], w[3]));
                steps.print(key);
                session.need(c, key);
            }
            // the data pin's largest charge over swing, which loads Z in the pin charge runs
            for (const char* window : {"qfirst", "qsecond"}) {
                const std::string key = table_key(c, "cap", fmt::format("a{}", state), window, 0, 0);
                const std::string fanout = table_key(c, "cap", "fanout", "cap", 0, 0);
                if (state == 0 && std::string(window) == "qfirst")
                    steps.line(fmt::format("let {} = abs({})/{}", fanout, key, number(vdd)));
                else
                    steps.line(fmt::format("let {0} = 0.5*($" "{1}fo + abs({2})/{3}) + 0.5*abs($" "{1}fo - abs({2})/{3})",
                                           fanout, t, key, number(vdd)));
                steps.line(fmt::format("set {}fo = $&{}", t, fanout));
            }
        }
        steps.end();
    }
}

}  // namespace uxtri::deck
