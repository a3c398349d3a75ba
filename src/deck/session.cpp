#include "deck/session.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "error.hpp"
#include "util/text.hpp"

namespace uxtri {

namespace {

std::string number(double value) { return fmt::format("{:.9g}", value); }

std::string tag(int cell) { return fmt::format("c{}", cell); }

// Threshold voltages of the corner
struct Levels {
    double vdd;
    double in_rise, in_fall, out_rise, out_fall;
    double low_rise, high_rise, low_fall, high_fall;
};

Levels levels_of(const LibertyHeader& h, double vdd) {
    return {vdd,
            vdd * h.input_threshold_pct_rise / 100, vdd * h.input_threshold_pct_fall / 100,
            vdd * h.output_threshold_pct_rise / 100, vdd * h.output_threshold_pct_fall / 100,
            vdd * h.slew_lower_threshold_pct_rise / 100, vdd * h.slew_upper_threshold_pct_rise / 100,
            vdd * h.slew_lower_threshold_pct_fall / 100, vdd * h.slew_upper_threshold_pct_fall / 100};
}

// Per-cell fixture settings of one step
struct FixtureState {
    double a0 = 0, a1 = 0;      // data pin, share of vdd
    double e0 = 1, e1 = 1;      // enable activity, 1 is enabled
    double h0 = 0, h1 = 0;      // hold source, volts
    double hac = 0;
    double rh = 1e15;
    double pre = 0;
    double idx = 0;
    double tre0 = 10e-12, tre1 = 10e-12, tre2 = 10e-12, tre3 = 10e-12;    // enable ramps, rail to rail
};

class Steps {
public:

    void begin(const std::string& title) {
        out_ << "\n* " << title << "\n";
    }

    void global(const std::string& name, double value) {
        out_ << "alterparam " << name << " = " << number(value) << "\n";
    }

    void fixture(int cell, const FixtureState& s) {
        const std::string t = tag(cell);
        const std::pair<const char*, double> values[] = {
            {"a0", s.a0}, {"a1", s.a1}, {"e0", s.e0}, {"e1", s.e1}, {"h0", s.h0}, {"h1", s.h1},
            {"hac", s.hac}, {"rh", s.rh}, {"pre", s.pre}, {"idx", s.idx}, {"tre0", s.tre0},
            {"tre1", s.tre1}, {"tre2", s.tre2}, {"tre3", s.tre3}};
        for (const auto& [name, value] : values)
            out_ << "alterparam " << t << "_" << name << " = " << number(value) << "\n";
    }

    // reset clears options, so they follow it
    void run(const std::vector<std::string>& saves, const std::string& analysis,
             const std::string& options = "") {
        out_ << "reset\n";
        if (!options.empty()) out_ << "option " << options << "\n";
        out_ << "save";
        for (const auto& s : saves) out_ << " " << s;
        out_ << "\n" << analysis << "\n";
    }

    void line(const std::string& text) { out_ << text << "\n"; }

    void print(const std::string& key) { out_ << "print " << key << " >> results.txt\n"; }

    void end() { out_ << "destroy all\n"; }

    std::string str() const { return out_.str(); }

private:
    std::ostringstream out_;
};

// pull resistor of the data-sheet disable figure, reported beside the definition
constexpr double datasheet_pull = 10e3;

// holding resistor of the disable cross-check, as a share of the driver's own resistance
constexpr double hold_resistor_share = 0.03;

// fewest steps a window is allowed
constexpr double steps_per_window = 2000;

// Data and enable windows end this many drive time constants after the ramp, plus 0.3 ns.
constexpr double settle_time_constants = 3;

// Steps that move no output wait this long after the ramp for the inner nodes.
constexpr double inner_settle = 0.5e-9;

std::string tran(const Window& w) {
    return fmt::format("tran {} {} 0 {}", number(w.max_step), number(w.stop), number(w.max_step));
}

}  // namespace

std::string table_key(int cell, const std::string& arc, const std::string& edge,
                      const std::string& quantity, int slew, int load) {
    return fmt::format("c{}_{}_{}_{}_s{}_l{}", cell, arc, edge, quantity, slew, load);
}

std::vector<double> zcap_bias_points(double vdd, int count) {
    std::vector<double> points;
    for (int k = 0; k < count; ++k) points.push_back(vdd * k / (count - 1));
    return points;
}

Window edge_window(double full_ramp, double settle) {
    Window w;
    w.stop = full_ramp + settle;
    // Once the ramp is over ngspice's own error control sets the step, so a long window is
    // not walked at the ramp's pace. That made heavy loads at the fastest slew cost 15000 steps.
    w.max_step = std::clamp(std::max(full_ramp / 50, w.stop / steps_per_window), 0.1e-12, 5e-12);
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

    const double vdd = setup.corner.vdd;
    const Levels lv = levels_of(setup.header, vdd);
    const auto& h = setup.header;
    SessionPlan plan;
    plan.required.resize(n);
    auto need = [&](int cell, const std::string& key) { plan.required[cell].push_back(key); };

    // fixtures
    std::string fixture_text = read_text(root / "decks/fixture.sp");
    std::string fixtures;
    for (int c = 0; c < n; ++c) {
        const auto& cell = setup.cells[c];
        const std::string t = tag(c);
        const std::string ports = instance_ports(cell.subckt.ports, cell.spec.name, cell.family, setup.pins,
                                                 {t + "_a", t + "_en", t + "_z", t + "_vp", t + "_vg"});
        const bool high = cell.family.enable_active_high;
        fixtures += render_template(fixture_text,
                                    {{"cell", cell.spec.name}, {"tag", t}, {"ports", ports},
                                     {"on", high ? "en_high_on" : "en_low_on"},
                                     {"off", high ? "en_high_off" : "en_low_off"}},
                                    "decks/fixture.sp") + "\n";
    }

    Steps steps;
    steps.line("set numdgt=10");
    auto all_saves = [&](std::initializer_list<const char*> what) {
        std::vector<std::string> saves;
        for (int c = 0; c < n; ++c)
            for (const char* w : what) {
                std::string s = w;
                std::string t = tag(c);
                for (std::size_t p; (p = s.find('@')) != std::string::npos;) s.replace(p, 1, t);
                saves.push_back(s);
            }
        return saves;
    };
    // output transition between the slew thresholds
    auto measure_slew = [&](const std::string& key, const std::string& t, bool out_rise) {
        if (out_rise)
            steps.line(fmt::format("meas tran {} trig v({}_z) val={} rise=1 targ v({}_z) val={} rise=1", key, t,
                                   number(lv.low_rise), t, number(lv.high_rise)));
        else
            steps.line(fmt::format("meas tran {} trig v({}_z) val={} fall=1 targ v({}_z) val={} fall=1", key, t,
                                   number(lv.high_fall), t, number(lv.low_fall)));
    };
    auto no_precharge = [&] { steps.global("pcon", 0); steps.global("tpo", 50e-12); };

    // Z capacitance by charge over swing, driver off, both data levels
    const double z_ramp = 2e-9;
    for (int state = 0; state < 2; ++state) {
        steps.begin(fmt::format("Z capacitance, driver off, data pin at {}", state));
        no_precharge();
        steps.global("tz0", 0.2e-9);
        steps.global("trz0", z_ramp);
        steps.global("tz1", 4.5e-9);
        steps.global("trz1", z_ramp);
        for (int c = 0; c < n; ++c) {
            FixtureState s;
            s.a0 = s.a1 = state;
            s.e0 = s.e1 = 0;
            s.rh = 0.01;
            s.h1 = vdd;
            steps.fixture(c, s);
        }
        steps.run(all_saves({"i(v@h)"}), tran({7e-9, 10e-12}));
        for (int c = 0; c < n; ++c) {
            const std::string edge = fmt::format("a{}", state);
            const std::string rise = table_key(c, "zcap", edge, "qrise", 0, 0);
            const std::string fall = table_key(c, "zcap", edge, "qfall", 0, 0);
            steps.line(fmt::format("meas tran {} integ i(v{}h) from=0.2n to=4.5n", rise, tag(c)));
            steps.line(fmt::format("meas tran {} integ i(v{}h) from=4.5n to=7n", fall, tag(c)));
            steps.print(rise);
            steps.print(fall);
            need(c, rise);
            need(c, fall);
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
                need(c, used);
            }
        }
        steps.end();
    }

    // Z capacitance by AC analyses over the swing
    const auto bias = zcap_bias_points(vdd, setup.ac_points);
    for (int state = 0; state < 2; ++state)
        for (std::size_t k = 0; k < bias.size(); ++k) {
            steps.begin(fmt::format("Z capacitance by AC at {:.3f} V, data pin at {}", bias[k], state));
            no_precharge();
            for (int c = 0; c < n; ++c) {
                FixtureState s;
                s.a0 = s.a1 = state;
                s.e0 = s.e1 = 0;
                s.rh = 0.01;
                s.h0 = s.h1 = bias[k];
                s.hac = 1;
                steps.fixture(c, s);
            }
            steps.run(all_saves({"i(v@h)"}), "ac lin 1 1e7 1e7");
            for (int c = 0; c < n; ++c) {
                const std::string key = table_key(c, "zac", fmt::format("a{}", state), "cap",
                                                  static_cast<int>(k), 0);
                steps.line(fmt::format("let {} = abs(imag(i(v{}h)))/{}", key, tag(c), number(2 * M_PI * 1e7)));
                steps.print(key);
                need(c, key);
            }
            steps.end();
        }

    steps.begin("loads from here on are the index less the written Z capacitance");
    for (int c = 0; c < n; ++c)
        steps.line(fmt::format("alterparam {0}_zc = ${0}zcu", tag(c)));

    // input capacitance, both side states
    const double in_ramp = 1e-9;
    for (int state = 0; state < 2; ++state) {
        steps.begin(fmt::format("input capacitance, side state {}", state));
        no_precharge();
        steps.global("ta0", 0.2e-9);
        steps.global("tra0", in_ramp);
        steps.global("ta1", 3.2e-9);
        steps.global("tra1", in_ramp);
        steps.global("te0", 6.2e-9);
        steps.global("te1", 9.2e-9);
        for (int c = 0; c < n; ++c) {
            FixtureState s;
            s.a0 = state;
            s.a1 = 1 - state;
            s.e0 = state;
            s.e1 = 1 - state;
            s.tre0 = s.tre1 = in_ramp;
            s.idx = setup.cells[c].spec.loads.front();
            steps.fixture(c, s);
        }
        steps.run(all_saves({"i(v@a)", "i(v@e)"}), tran({12.2e-9, 10e-12}));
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
                need(c, key);
            }
        }
        steps.end();
    }

    const auto& loads0 = setup.cells.front().spec.loads;
    const bool do_data = setup.arcs == ArcSet::all || setup.arcs == ArcSet::data;
    const bool do_enable = setup.arcs == ArcSet::all || setup.arcs == ArcSet::enable;
    const bool do_disable = setup.arcs == ArcSet::all || setup.arcs == ArcSet::disable;

    auto settle_for = [&](int load) {
        double settle = 0;
        for (const auto& c : setup.cells)
            settle = std::max(settle, settle_time_constants * c.spec.drive_resistance * c.spec.loads[load]);
        return settle + 0.3e-9;
    };

    // A falling active-low enable is ramped with the fall thresholds, so each fixture has its own ramp.
    auto enable_ramp = [&](int c, double slew, bool turning_on) {
        return ramp_full_time(h, slew, turning_on == setup.cells[c].family.enable_active_high);
    };
    auto longest_enable_ramp = [&](double slew, bool turning_on) {
        double longest = 0;
        for (int c = 0; c < n; ++c) longest = std::max(longest, enable_ramp(c, slew, turning_on));
        return longest;
    };
    auto measure_z_at = [&](const std::string& key, const std::string& t, double at) {
        steps.line(fmt::format("meas tran {} find v({}_z) at={}", key, t, number(at)));
    };

    // data arcs, both edges in one transient
    if (do_data)
        for (std::size_t i = 0; i < slews.size(); ++i)
            for (std::size_t j = 0; j < loads0.size(); ++j) {
                const int si = static_cast<int>(i), lj = static_cast<int>(j);
                const double ramp_r = ramp_full_time(h, slews[i], true);
                const double ramp_f = ramp_full_time(h, slews[i], false);
                const double t0 = 0.1e-9;
                const Window w1 = edge_window(ramp_r, settle_for(lj));
                const Window w2 = edge_window(ramp_f, settle_for(lj));
                const double t1 = t0 + w1.stop;
                const double stop = t1 + w2.stop;
                steps.begin(fmt::format("data arcs, slew {} load {}", si, lj));
                no_precharge();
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
                steps.run(all_saves({"v(@_a)", "v(@_z)", "i(v@p)"}),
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
                        measure_slew(slew, t, out_rise);
                        const bool first = a_rises;
                        steps.line(fmt::format("meas tran {} integ i(v{}p) from={} to={}", energy, t,
                                               number(first ? t0 : t1), number(first ? t1 : stop)));
                        measure_z_at(zend, t, (first ? t1 : stop) - 1e-12);
                        for (const auto& k : {delay, slew, energy, zend}) {
                            steps.print(k);
                            need(c, k);
                        }
                    }
                }
                steps.end();
            }

    // enable arcs, Z precharged to the other rail
    if (do_enable)
        for (std::size_t i = 0; i < slews.size(); ++i)
            for (std::size_t j = 0; j < loads0.size(); ++j)
                for (int out_rise = 0; out_rise < 2; ++out_rise) {
                    const int si = static_cast<int>(i), lj = static_cast<int>(j);
                    const std::string edge = out_rise ? "rise" : "fall";
                    const double t0 = 0.1e-9;
                    const Window w = edge_window(longest_enable_ramp(slews[i], true), settle_for(lj));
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
                        s.tre0 = enable_ramp(c, slews[i], true);
                        s.pre = out_rise ? 0 : vdd;
                        s.idx = setup.cells[c].spec.loads[j];
                        steps.fixture(c, s);
                    }
                    steps.run(all_saves({"v(@_en)", "v(@_z)", "i(v@p)"}), tran({stop, w.max_step}));
                    for (int c = 0; c < n; ++c) {
                        const std::string t = tag(c);
                        const bool high = setup.cells[c].family.enable_active_high;
                        const double vin = high ? lv.in_rise : lv.in_fall;
                        const std::string zstart = table_key(c, "enable", edge, "zstart", si, lj);
                        const std::string zend = table_key(c, "enable", edge, "zend", si, lj);
                        const std::string delay = table_key(c, "enable", edge, "delay", si, lj);
                        const std::string slew = table_key(c, "enable", edge, "slew", si, lj);
                        const std::string energy = table_key(c, "enable", edge, "energy", si, lj);
                        measure_z_at(zstart, t, t0);
                        measure_z_at(zend, t, stop - 1e-12);
                        steps.line(fmt::format("meas tran {} trig v({}_en) val={} cross=1 targ v({}_z) val={} {}=1",
                                               delay, t, number(vin), t,
                                               number(out_rise ? lv.out_rise : lv.out_fall), edge));
                        measure_slew(slew, t, out_rise);
                        steps.line(fmt::format("meas tran {} integ i(v{}p) from={} to={}", energy, t,
                                               number(t0), number(stop)));
                        for (const auto& k : {zstart, zend, delay, slew, energy}) {
                            steps.print(k);
                            need(c, k);
                        }
                    }
                    steps.end();
                }

    // disable arcs: Z held at the output threshold, delay to 10% of the driver's current
    // check: held through a resistor; sheet: pulled to the other rail, as a data sheet tests it
    auto disable_step = [&](const std::string& arc, int si, int out_rise, bool check, bool sheet = false) {
        const std::string edge = out_rise ? "rise" : "fall";
        const double t0 = 0.1e-9;
        const Window w = edge_window(longest_enable_ramp(slews[si], false), 1e-9);
        const double stop = t0 + w.stop;
        steps.begin(fmt::format("{} arcs, {} to Z, slew {}", arc, out_rise ? 0 : 1, si));
        no_precharge();
        steps.global("te0", t0);
        steps.global("te1", stop + 1e-9);
        const double vhold = out_rise ? lv.out_rise : lv.out_fall;
        for (int c = 0; c < n; ++c) {
            const bool inv = setup.cells[c].family.inverting;
            FixtureState s;
            // 0 to Z starts with the output driven low
            s.a0 = s.a1 = (out_rise ? inv : !inv) ? 1 : 0;
            s.e0 = 1;
            s.e1 = 0;
            s.tre0 = enable_ramp(c, slews[si], false);
            s.h0 = s.h1 = sheet ? (out_rise ? vdd : 0.0) : vhold;
            s.rh = sheet ? datasheet_pull : 0.01;
            s.idx = setup.cells[c].spec.loads.front();
            steps.fixture(c, s);
            // The holding resistor is a few percent of the driver's resistance at the threshold,
            // taken from the current the ideal source held at the fastest slew.
            if (check) {
                const std::string t = tag(c);
                steps.line(fmt::format("let {0}rhv = {1}*{2}/abs(${0}ih{3})", t, number(hold_resistor_share),
                                       number(vhold), edge));
                steps.line(fmt::format("set {0}rh = $&{0}rhv", t));
                steps.line(fmt::format("alterparam {0}_rh = ${0}rh", t));
            }
        }
        steps.run(all_saves({"v(@_en)", "v(@_z)", "v(@_hn)", "i(v@h)", "i(v@p)", "i(v@g)"}),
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
                    need(c, k);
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
                need(c, delay);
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
            need(c, resistor);
            release("vr", fmt::format("v({0}_z)-v({0}_hn)", t));
            release("rail", fmt::format("i(v{}{})", t, out_rise ? "g" : "p"));
            for (const char* rail : {"p", "g"}) {
                const std::string key = table_key(c, arc, edge, fmt::format("i{}", rail), si, 0);
                steps.line(fmt::format("meas tran {} find i(v{}{}) at={}", key, t, rail, number(t0)));
                steps.print(key);
                need(c, key);
            }
        }
        steps.end();
    };
    if (do_disable) {
        for (std::size_t i = 0; i < slews.size(); ++i)
            for (int out_rise = 0; out_rise < 2; ++out_rise)
                disable_step("disable", static_cast<int>(i), out_rise, false);
        for (int out_rise = 0; out_rise < 2; ++out_rise) disable_step("dcheck", 0, out_rise, true);
        for (int out_rise = 0; out_rise < 2; ++out_rise) disable_step("dsheet", 0, out_rise, false, true);
    }

    // The input pins' own energy: A toggling while the output is disabled, and the enable pin
    // toggling while the precharge holds Z at the level the driver gives it, so Z never moves
    // and a driver that wrongly turns on fights the precharge and shows in the energy. Floating
    // inner nodes remember earlier edges, so a full cycle runs before the two measured edges.
    // At the fastest slew each runs again with its edges in the other order, as a check.
    auto pin_energy = [&](int c, const std::string& arc, const std::string& edge, int si, double from, double to) {
        for (const char* rail : {"p", "g"}) {
            const std::string key = table_key(c, arc, edge, fmt::format("q{}", rail), si, 0);
            steps.line(fmt::format("meas tran {} integ i(v{}{}) from={} to={}", key, tag(c), rail, number(from),
                                   number(to)));
            steps.print(key);
            need(c, key);
        }
    };
    auto edge_times = [&](const double (&ramps)[4], double (&starts)[4]) {
        starts[0] = 0.1e-9;
        for (int k = 1; k < 4; ++k) starts[k] = starts[k - 1] + ramps[k - 1] + inner_settle;
        return starts[3] + ramps[3] + inner_settle;
    };
    if (setup.arcs == ArcSet::all)
        for (const bool reversed : {false, true})
            for (std::size_t i = 0; i < (reversed ? 1 : slews.size()); ++i) {
                const int si = static_cast<int>(i);
                // A rises first, or falls first when reversed, and the last two edges are measured
                const double up = ramp_full_time(h, slews[i], true);
                const double down = ramp_full_time(h, slews[i], false);
                const double ramps[4] = {reversed ? down : up, reversed ? up : down, reversed ? down : up,
                                         reversed ? up : down};
                double starts[4];
                const double stop = edge_times(ramps, starts);
                steps.begin(fmt::format("data pin energy, output disabled, slew {}{}", si, reversed ? ", fall first" : ""));
                steps.global("pcon", 1);
                steps.global("tpo", stop + 1e-9);
                for (int k = 0; k < 4; ++k) {
                    steps.global(fmt::format("ta{}", k), starts[k]);
                    steps.global(fmt::format("tra{}", k), ramps[k]);
                }
                for (int c = 0; c < n; ++c) {
                    FixtureState s;
                    s.a0 = reversed ? 1 : 0;
                    s.a1 = reversed ? 0 : 1;
                    s.e0 = s.e1 = 0;
                    s.idx = setup.cells[c].spec.loads.front();
                    steps.fixture(c, s);
                }
                steps.run(all_saves({"i(v@p)", "i(v@g)"}), tran({stop, edge_window(std::min(up, down), 0).max_step}));
                for (int c = 0; c < n; ++c) {
                    const std::string arc = reversed ? "pinb" : "pina";
                    pin_energy(c, arc, reversed ? "fall" : "rise", si, starts[2], starts[3]);
                    pin_energy(c, arc, reversed ? "rise" : "fall", si, starts[3], stop);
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
                    double ramps[4], starts[4];
                    for (int k = 0; k < 4; ++k) ramps[k] = longest_enable_ramp(slews[i], turning_on[k]);
                    const double stop = edge_times(ramps, starts);
                    steps.begin(fmt::format("enable pin energy, data pin at {}, slew {}{}", a, si,
                                            reversed ? ", turned off first" : ""));
                    steps.global("pcon", 1);
                    steps.global("tpo", stop + 1e-9);
                    for (int k = 0; k < 4; ++k) steps.global(fmt::format("te{}", k), starts[k]);
                    for (int c = 0; c < n; ++c) {
                        const bool driven_high = (a == 1) != setup.cells[c].family.inverting;
                        FixtureState s;
                        s.a0 = s.a1 = a;
                        s.e0 = reversed ? 1 : 0;
                        s.e1 = reversed ? 0 : 1;
                        s.tre0 = enable_ramp(c, slews[i], turning_on[0]);
                        s.tre1 = enable_ramp(c, slews[i], turning_on[1]);
                        s.tre2 = enable_ramp(c, slews[i], turning_on[2]);
                        s.tre3 = enable_ramp(c, slews[i], turning_on[3]);
                        s.pre = driven_high ? vdd : 0;
                        s.idx = setup.cells[c].spec.loads.front();
                        steps.fixture(c, s);
                    }
                    steps.run(all_saves({"i(v@p)", "i(v@g)"}),
                              tran({stop, edge_window(*std::min_element(ramps, ramps + 4), 0).max_step}));
                    for (int c = 0; c < n; ++c) {
                        // turning on is a rising TE and a falling TE_B
                        const bool high = setup.cells[c].family.enable_active_high;
                        const std::string on = high ? "rise" : "fall", off = high ? "fall" : "rise";
                        const std::string arc = fmt::format("{}{}", reversed ? "pinf" : "pine", a);
                        pin_energy(c, arc, reversed ? off : on, si, starts[2], starts[3]);
                        pin_energy(c, arc, reversed ? on : off, si, starts[3], stop);
                    }
                    steps.end();
                }
    for (const char* late : {"ta2", "te2"}) steps.global(late, 1);
    for (const char* late : {"ta3", "te3"}) steps.global(late, 2);

    // leakage in the four input states, at a gmin that no longer sets it, and again at a tenth of it
    if (setup.arcs == ArcSet::all)
        for (const auto& [quantity, gmin] : {std::pair{"power", leakage_gmin}, std::pair{"check", leakage_gmin / 10}})
            for (int a = 0; a < 2; ++a)
                for (int pin = 0; pin < 2; ++pin) {
                    steps.begin(fmt::format("leakage ({}), data pin {}, enable pin {}", quantity, a, pin));
                    no_precharge();
                    for (int c = 0; c < n; ++c) {
                        const bool high = setup.cells[c].family.enable_active_high;
                        FixtureState s;
                        s.a0 = s.a1 = a;
                        s.e0 = s.e1 = (pin == 1) == high ? 1 : 0;
                        s.idx = setup.cells[c].spec.loads.front();
                        steps.fixture(c, s);
                    }
                    steps.run(all_saves({"i(v@p)"}), "op", fmt::format("gmin={}", number(gmin)));
                    for (int c = 0; c < n; ++c) {
                        const std::string key =
                            table_key(c, "leak", fmt::format("a{}e{}", a, pin), quantity, 0, 0);
                        steps.line(fmt::format("let {} = -i(v{}p)*{}", key, tag(c), number(vdd)));
                        steps.print(key);
                        need(c, key);
                    }
                    steps.end();
                }

    std::string session_text = read_text(root / "decks/session.sp");
    plan.deck = render_template(session_text,
                                {{"kit", setup.kit}, {"corner", setup.corner.name},
                                 {"models", join_lines(model_lines(setup.models, setup.model_includes,
                                                                   setup.corner.process))},
                                 {"netlist", setup.netlist.string()}, {"temp", number(setup.corner.temp)},
                                 {"vdd", number(vdd)}, {"fixtures", fixtures}, {"steps", steps.str()}},
                                "decks/session.sp");
    return plan;
}

}  // namespace uxtri
