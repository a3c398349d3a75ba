#include "deck/steps.hpp"

#include <algorithm>
#include <cstdlib>
#include <limits>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri::deck {

std::string number(double value) { return fmt::format("{:.9g}", value); }

std::string tag(int cell) { return fmt::format("c{}", cell); }

EdgeShape straight(double full) { return {{0, full}, {0, 1}}; }

Levels levels_of(const LibertyHeader& h, double vdd) {
    return {vdd,
            vdd * h.input_threshold_pct_rise / 100, vdd * h.input_threshold_pct_fall / 100,
            vdd * h.output_threshold_pct_rise / 100, vdd * h.output_threshold_pct_fall / 100,
            vdd * h.slew_lower_threshold_pct_rise / 100, vdd * h.slew_upper_threshold_pct_rise / 100,
            vdd * h.slew_lower_threshold_pct_fall / 100, vdd * h.slew_upper_threshold_pct_fall / 100};
}

// Before alter, each figure of the session circuit came from a .param: numparam read the text
// of number() as strtod does, did the expression's arithmetic, printed the result as "% 23.15e"
// and the netlist parser read that print back as its 16 digits times a power of ten, which is
// not always the double printed. The steps give the circuit those same doubles: a PWL corner
// one ulp to the other side of a measure window's start changes the charge integrated over the
// window in the fourth digit.
double param_value(double value) { return std::strtod(number(value).c_str(), nullptr); }

// Both of ngspice's parsers build a number as its digits, accumulated as a whole number, times a
// power of ten, so the 16 digits of numparam's print, without the point, and the exponent less
// 15 read as the same double in the control block as the print did in the netlist.
std::string netlist_number(double value) {
    if (value == 0) return "0";
    const std::string printed = fmt::format("{:.15e}", value);    // [-]d.ddddddddddddddde[+-]xx
    const auto e = printed.find('e');
    std::string digits = printed.substr(0, e);
    digits.erase(digits.find('.'), 1);
    return fmt::format("{}e{}", digits, std::stoi(printed.substr(e + 1)) - 15);
}

namespace {

std::string bracketed(const std::vector<double>& values) {
    std::string text = "[";
    for (const double v : values) text += " " + netlist_number(v);
    return text + " ]";
}

// The corners of a data or enable PWL, as times and levels: first from 0, and at edge k the
// edge's shape to the other level
std::vector<double> four_edges(const double (&t)[4], const EdgeShape (&shapes)[4], double first, double second) {
    std::vector<double> corners = {0, first};
    for (int k = 0; k < 4; ++k) {
        const bool to_second = k % 2 == 0;
        const double from = to_second ? first : second, to = to_second ? second : first;
        const double at = param_value(t[k]);
        const EdgeShape& shape = shapes[k];
        if (shape.times.size() != shape.shares.size() || shape.times.size() < 2)
            throw Error(fmt::format("edge {} has {} times for {} shares", k, shape.times.size(), shape.shares.size()));
        for (std::size_t j = 0; j < shape.times.size(); ++j) {
            const double time = at + shape.times[j];
            if (!(time > corners[corners.size() - 2]) && corners.size() > 2)
                throw Error(fmt::format("edge {} starts at {:.6g} ns, before the edge ahead of it has ended", k, at * 1e9));
            corners.insert(corners.end(), {time, from + (to - from) * shape.shares[j]});
        }
    }
    return corners;
}

}  // namespace

// ngspice numbers its circuits newest first: figures.sp is sourced after the session circuit
// and before any other.
constexpr int figures_circuit = 1, session_circuit = 2;

Steps::Steps(int cells, double vdd) : vdd_(vdd), fixtures_(cells), loads_(cells) {
    out_ << "\n* each enable source's two levels, driver off and on, as it read them from session.sp\n";
    for (int c = 0; c < cells; ++c) {
        const std::string t = tag(c);
        out_ << fmt::format("let {0}_en = @v{0}e[pwl]\nlet {0}_en_off = {0}_en[1]\nlet {0}_en_on = {0}_en[3]\n", t);
    }
}

// Every value of one fixture. The enable source's PWL vector is composed with the enable
// activity (0 off, 1 on, and the shares of an edge between them) at its levels' places, which
// the control block turns into the source's own levels.
void Steps::write_fixture(int c) {
    const FixtureState& s = fixtures_.at(c);
    const std::string t = tag(c);

    const double vdd = param_value(vdd_);
    out_ << fmt::format("alter @v{}a[pwl] = {}\n", t,
                        bracketed(four_edges(edges.ta, edges.sa, vdd * param_value(s.a0), vdd * param_value(s.a1))));

    const std::vector<double> enable = four_edges(edges.te, s.enable, s.e0, s.e1);
    std::string activity = fmt::format("compose {}_epwl values", t);
    std::string places = fmt::format("compose {}_level values", t);
    for (std::size_t k = 0; k < enable.size(); ++k) {
        const double v = enable[k];
        if (k % 2 == 1 && !(v >= 0 && v <= 1)) throw Error(fmt::format("{}: enable activity {} lies outside 0 to 1", t, v));
        if (v < 0) throw Error(fmt::format("{}: a PWL time below zero", t));    // compose reads -x as a difference
        activity += " " + (k % 2 == 1 ? number(v) : netlist_number(v));
        places += k % 2 == 1 ? " 1" : " 0";
    }
    out_ << activity << "\n" << places << "\n";
    out_ << fmt::format("alter @v{0}e[pwl] = (1-{0}_level)*{0}_epwl + "
                        "{0}_level*({0}_en_on*{0}_epwl + {0}_en_off*(1-{0}_epwl))\n",
                        t);

    const double h0 = param_value(s.h0), h1 = param_value(s.h1);
    const double tz0 = param_value(edges.tz[0]), tz1 = param_value(edges.tz[1]);
    out_ << fmt::format("alter @v{}h[pwl] = {}\n", t,
                        bracketed({0, h0, tz0, h0, tz0 + param_value(edges.trz[0]), h1, tz1, h1,
                                   tz1 + param_value(edges.trz[1]), h0}));
    out_ << fmt::format("alter @v{}h[dc] = {}\n", t, netlist_number(h0));
    out_ << fmt::format("alter @v{}h[acmag] = {}\n", t, netlist_number(param_value(s.hac)));
    out_ << fmt::format("alter @v{}r[dc] = {}\n", t, netlist_number(param_value(s.pre)));
    if (s.rh_held && !resistors_held_) throw Error(fmt::format("{}: no holding resistor yet", t));
    out_ << fmt::format("alter r{0}h = {1}\n", t, s.rh_held ? t + "_rh" : netlist_number(param_value(s.rh)));
    // with the floor of decks/fixture.sp; the Z capacitance is 0 before it is measured
    if (!z_capacitance_) {
        out_ << fmt::format("alter c{}l = {}\n", t, netlist_number(std::max(param_value(s.idx), 1e-18)));
        return;
    }
    auto& loads = loads_.at(c);
    const std::string index = number(s.idx);
    const auto k = std::find(loads.begin(), loads.end(), index) - loads.begin();
    if (k == static_cast<long>(loads.size())) loads.push_back(index);
    // times and values alternate in the holder's PWL vector
    out_ << fmt::format("alter c{0}l = {0}_loads[{1}]\n", t, 2 * k + 1);
}

// The control block sets the .params of figures.sp and reads its values back
void Steps::set_figures(const std::string& name, const std::vector<std::string>& figures) {
    if (sourced_) throw Error("figures after a circuit of its own was sourced");
    if (figures.size() != fixtures_.size()) throw Error("one figure per cell");
    if (figures_loaded_)
        out_ << "setcirc " << figures_circuit << "\n";
    else
        out_ << "source figures.sp\n";
    figures_loaded_ = true;
    for (std::size_t c = 0; c < figures.size(); ++c)
        out_ << fmt::format("alterparam {}_{} = {}\n", tag(static_cast<int>(c)), name, figures[c]);
    out_ << "reset\n";
}

void Steps::z_capacitance(const std::vector<std::string>& figures) {
    set_figures("zc", figures);
    for (std::size_t c = 0; c < figures.size(); ++c)
        out_ << fmt::format("let {0}_loads = @v{0}loads[pwl]\n", tag(static_cast<int>(c)));
    out_ << "setcirc " << session_circuit << "\n";
    z_capacitance_ = true;
}

void Steps::holding_resistors(const std::vector<std::string>& figures) {
    set_figures("rh", figures);
    for (std::size_t c = 0; c < figures.size(); ++c)
        out_ << fmt::format("let {0}_rh = @r{0}hold[resistance]\n", tag(static_cast<int>(c)));
    out_ << "setcirc " << session_circuit << "\n";
    resistors_held_ = true;
}

std::string Steps::figures() const {
    std::string text;
    for (std::size_t c = 0; c < fixtures_.size(); ++c) {
        const std::string t = tag(static_cast<int>(c));
        text += fmt::format(".param {0}_zc=0 {0}_rh=1e15\nv{0}loads uxtri_loads 0 pwl(", t);
        const auto& loads = loads_.at(c);
        for (std::size_t k = 0; k < loads.size(); ++k)
            text += fmt::format("{}{} 'max({}-{}_zc, 1e-18)'", k ? " " : "", k, loads[k], t);
        if (loads.empty()) text += "0 0";
        text += fmt::format(")\nr{0}hold uxtri_hold 0 '{0}_rh'\n", t);
    }
    return text;
}

void Steps::write_saves(const std::vector<std::string>& saves) {
    out_ << "save";
    for (const auto& s : saves) out_ << " " << s;
    out_ << "\n";
}

void Steps::run(const std::vector<std::string>& saves, const std::string& analysis, const std::string& options) {
    if (sourced_) throw Error("a step of the session circuit after a circuit of its own was sourced");
    // every option in force must be set again, or cleared
    std::istringstream in_force(options_);
    for (std::string option; in_force >> option;)
        if ((" " + options).find(" " + option.substr(0, option.find('=') + 1)) == std::string::npos) clear_options();
    options_ = options;
    mark();
    // 5 ps as numparam reads 5p
    const double tpo = param_value(edges.tpo), pcon = param_value(edges.pcon);
    out_ << "alter @vpc[pwl] = " << bracketed({0, pcon, tpo, pcon, tpo + 5 * 1e-12, 0}) << "\n";
    for (int c = 0; c < static_cast<int>(fixtures_.size()); ++c) write_fixture(c);
    if (!options.empty()) out_ << "option " << options << "\n";
    // the saves of the steps before would add to these
    out_ << "delete all\n";
    write_saves(saves);
    out_ << analysis << "\n";
}

void Steps::clear_options() {
    if (options_.empty()) return;
    out_ << "reset\n";
    options_.clear();
}

void Steps::source(const std::string& file) {
    out_ << "source " << file << "\n";
    sourced_ = true;
}

void Steps::run_reparsed(const std::vector<std::string>& saves, const std::string& analysis) {
    if (!sourced_) throw Error("the session circuit's steps run without a reset");
    out_ << "reset\n";
    mark();
    write_saves(saves);
    out_ << analysis << "\n";
}

std::string tran(const Window& w) {
    return fmt::format("tran {} {} 0 {}", number(w.max_step), number(w.stop), number(w.max_step));
}

Session::Session(const SessionSetup& setup)
    : setup(setup),
      n(static_cast<int>(setup.cells.size())),
      vdd(setup.corner.vdd),
      lv(levels_of(setup.header, vdd)),
      slews(setup.cells.front().spec.slews),
      steps(n, vdd) {
    plan.required.resize(n);
}

void Session::need(int cell, const std::string& key) { plan.required[cell].push_back(key); }

std::vector<std::string> Session::all_saves(std::initializer_list<const char*> what) const {
    std::vector<std::string> saves;
    for (int c = 0; c < n; ++c)
        for (const char* w : what) {
            std::string s = w;
            std::string t = tag(c);
            for (std::size_t p; (p = s.find('@')) != std::string::npos;) s.replace(p, 1, t);
            saves.push_back(s);
        }
    return saves;
}

// output transition between the slew thresholds
void Session::measure_slew(const std::string& key, const std::string& t, bool out_rise) {
    if (out_rise)
        steps.line(fmt::format("meas tran {} trig v({}_z) val={} rise=1 targ v({}_z) val={} rise=1", key, t,
                               number(lv.low_rise), t, number(lv.high_rise)));
    else
        steps.line(fmt::format("meas tran {} trig v({}_z) val={} fall=1 targ v({}_z) val={} fall=1", key, t,
                               number(lv.high_fall), t, number(lv.low_fall)));
}

void Session::no_precharge() {
    steps.edges.pcon = 0;
    steps.edges.tpo = 50e-12;
}

std::vector<double> Session::grid_loads(int load) const {
    std::vector<double> loads;
    for (const auto& c : setup.cells) loads.push_back(c.spec.loads[load]);
    return loads;
}

double Session::settle_for(int load) const { return settle_for(grid_loads(load)); }

double Session::settle_for(const std::vector<double>& loads) const {
    double settle = 0;
    for (int c = 0; c < n; ++c)
        settle = std::max(settle, settle_time_constants * setup.cells[c].spec.drive_resistance * loads.at(c));
    return settle + 0.3e-9;
}

// The step follows the fastest output edge among the fixtures, not the window, so a heavy
// load's long settling is not walked at a light load's pace. drive_resistance belongs to the
// slower edge and a pull-down can be three times as strong, hence a third of R C, plus the
// cell's own stages.
double Session::step_for(const std::vector<double>& loads) const {
    double fastest = std::numeric_limits<double>::infinity();
    for (int c = 0; c < n; ++c)
        fastest = std::min(fastest, setup.cells[c].spec.drive_resistance * loads.at(c) / 3 + intrinsic_edge);
    return std::min(fastest / steps_per_output_edge, longest_edge_step);
}

// Z does not move in the input pins' energy runs, so only the ramps and the inner stages of the
// cells at their lightest loads set the step.
double Session::pin_step(double shortest_ramp) const {
    return std::min(std::max(shortest_ramp / 50, step_for(grid_loads(0))), longest_edge_step);
}

void Session::measure_transition(const std::string& key, const std::string& t, bool out_rise) {
    const double low = 0.1 * vdd, high = 0.9 * vdd;
    steps.line(fmt::format("meas tran {0} trig v({1}_z) val={2} {4}=1 targ v({1}_z) val={3} {4}=1", key, t,
                           number(out_rise ? low : high), number(out_rise ? high : low), out_rise ? "rise" : "fall"));
}

EdgeShape Session::edge(double slew, bool rising) const {
    return shaped_edge(setup.waveforms.of(rising), setup.header, slew, rising);
}

// A falling active-low enable takes the fall group and thresholds, so each fixture has its own edge.
EdgeShape Session::enable_edge(int c, double slew, bool turning_on) const {
    return edge(slew, turning_on == setup.cells[c].family.enable_active_high);
}

double Session::longest_enable_span(double slew, bool turning_on) const {
    double longest = 0;
    for (int c = 0; c < n; ++c) longest = std::max(longest, enable_edge(c, slew, turning_on).span());
    return longest;
}

double Session::shortest_ramp(double slew) const {
    return std::min(ramp_full_time(setup.header, slew, true), ramp_full_time(setup.header, slew, false));
}

void Session::measure_z_at(const std::string& key, const std::string& t, double at) {
    steps.line(fmt::format("meas tran {} find v({}_z) at={}", key, t, number(at)));
}

}  // namespace uxtri::deck
