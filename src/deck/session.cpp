#include "deck/session.hpp"

#include <algorithm>
#include <regex>
#include <set>

#include <fmt/format.h>

#include "deck/steps.hpp"
#include "error.hpp"
#include "util/text.hpp"

namespace uxtri {

std::string table_key(int cell, const std::string& arc, const std::string& edge,
                      const std::string& quantity, int slew, int load) {
    return fmt::format("c{}_{}_{}_{}_s{}_l{}", cell, arc, edge, quantity, slew, load);
}

std::vector<double> zcap_bias_points(double vdd, int count) {
    std::vector<double> points;
    for (int k = 0; k < count; ++k) points.push_back(vdd * k / (count - 1));
    return points;
}

Window edge_window(double span, double settle, double full_ramp) {
    Window w;
    w.stop = span + settle;
    // Once the ramp is over ngspice's own error control sets the step, so a long window is
    // not walked at the ramp's pace. That made heavy loads at the fastest slew cost 15000 steps.
    w.max_step = std::clamp(std::max(full_ramp / 50, w.stop / deck::steps_per_window), 0.1e-12, 5e-12);
    return w;
}

std::string render_template(const std::string& text, const std::map<std::string, std::string>& values,
                            const std::string& source) {
    static const std::regex placeholder(R"(\{([a-z_]+)\})");
    std::string out;
    std::set<std::string> used;
    auto begin = std::sregex_iterator(text.begin(), text.end(), placeholder);
    std::size_t last = 0;
    for (auto it = begin; it != std::sregex_iterator(); ++it) {
        const auto& m = *it;
        auto found = values.find(m[1].str());
        if (found == values.end())
            throw Error(fmt::format("{}: no value for placeholder {{{}}}", source, m[1].str()));
        out.append(text, last, m.position(0) - last);
        out += found->second;
        used.insert(found->first);
        last = m.position(0) + m.length(0);
    }
    out.append(text, last);
    for (const auto& [name, value] : values)
        if (!used.count(name))
            throw Error(fmt::format("{}: placeholder {{{}}} does not appear", source, name));
    return out;
}

SessionPlan build_session(const std::filesystem::path& root, const SessionSetup& setup) {
    const int n = static_cast<int>(setup.cells.size());
    if (n == 0) throw Error("no cells to characterise");
    const auto& slews = setup.cells.front().spec.slews;
    for (const auto& c : setup.cells)
        if (c.spec.slews != slews || c.spec.loads.size() != setup.cells.front().spec.loads.size())
            throw InputError(fmt::format(
                "{}: every cell of a session must share the slew grid and the number of loads",
                c.spec.name));

    // fixtures
    std::string fixture_text = read_text(root / "decks/fixture.sp");
    std::string fixtures;
    for (int c = 0; c < n; ++c) {
        const auto& cell = setup.cells[c];
        const std::string t = deck::tag(c);
        const std::string ports = instance_ports(cell.subckt.ports, cell.spec.name, cell.family, setup.pins,
                                                 {t + "_a", t + "_en", t + "_z", t + "_vp", t + "_vg"});
        const bool high = cell.family.enable_active_high;
        fixtures += render_template(fixture_text,
                                    {{"cell", cell.spec.name}, {"tag", t}, {"ports", ports},
                                     {"on", high ? "en_high_on" : "en_low_on"},
                                     {"off", high ? "en_high_off" : "en_low_off"}},
                                    "decks/fixture.sp") + "\n";
    }

    deck::Session session(setup);
    session.steps.line("set numdgt=10");
    deck::capacitance(session);
    deck::data_arc(session);
    deck::enable_arc(session);
    deck::disable_arc(session);
    deck::energy(session);
    deck::leakage(session);
    deck::study_point(session);
    // last, because they load circuits of their own
    deck::device_sweep(session, root);
    deck::pin_charge(session, root);

    session.plan.files["figures.sp"] = render_template(
        read_text(root / "decks/figures.sp"),
        {{"kit", setup.kit}, {"corner", setup.corner.name}, {"figures", session.steps.figures()}},
        "decks/figures.sp");

    std::string session_text = read_text(root / "decks/session.sp");
    session.plan.deck = render_template(session_text,
                                        {{"kit", setup.kit}, {"corner", setup.corner.name},
                                         {"models", join_lines(model_lines(setup.models, setup.model_includes,
                                                                           setup.corner.process))},
                                         {"netlist", setup.netlist.string()},
                                         {"temp", deck::number(setup.corner.temp)},
                                         {"vdd", deck::number(session.vdd)}, {"fixtures", fixtures},
                                         {"steps", session.steps.str()}},
                                        "decks/session.sp");
    session.plan.steps = session.steps.count();
    session.plan.weights.resize(session.plan.steps, 1.0);
    return session.plan;
}

}  // namespace uxtri
