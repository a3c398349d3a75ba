#include <utility>

#include <fmt/format.h>

#include "deck/steps.hpp"

namespace uxtri::deck {

void leakage(Session& session) {
    const SessionSetup& setup = session.setup;
    const int n = session.n;
    const double vdd = session.vdd;
    Steps& steps = session.steps;

    // leakage in the four input states, at a gmin that no longer sets it, and again at a tenth of it
    if (setup.arcs != ArcSet::all) return;
    for (const auto& [quantity, gmin] : {std::pair{"power", leakage_gmin}, std::pair{"check", leakage_gmin / 10}})
        for (int a = 0; a < 2; ++a)
            for (int pin = 0; pin < 2; ++pin) {
                steps.begin(fmt::format("leakage ({}), data pin {}, enable pin {}", quantity, a, pin));
                session.no_precharge();
                for (int c = 0; c < n; ++c) {
                    const bool high = setup.cells[c].family.enable_active_high;
                    FixtureState s;
                    s.a0 = s.a1 = a;
                    s.e0 = s.e1 = (pin == 1) == high ? 1 : 0;
                    s.idx = setup.cells[c].spec.loads.front();
                    steps.fixture(c, s);
                }
                steps.run(session.all_saves({"i(v@p)"}), "op", fmt::format("gmin={}", number(gmin)));
                for (int c = 0; c < n; ++c) {
                    const std::string key =
                        table_key(c, "leak", fmt::format("a{}e{}", a, pin), quantity, 0, 0);
                    steps.line(fmt::format("let {} = -i(v{}p)*{}", key, tag(c), number(vdd)));
                    steps.print(key);
                    session.need(c, key);
                }
                steps.end();
            }
    steps.begin("ngspice's own gmin again");
    steps.clear_options();
}

}  // namespace uxtri::deck
