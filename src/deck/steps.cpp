#include "deck/steps.hpp"

#include <algorithm>
#include <limits>

#include <fmt/format.h>

namespace uxtri::deck {

std::string number(double value) { return fmt::format("{:.9g}", value); }

std::string tag(int cell) { return fmt::format("c{}", cell); }

Levels levels_of(const LibertyHeader& h, double vdd) {
    return {vdd,
            vdd * h.input_threshold_pct_rise / 100, vdd * h.input_threshold_pct_fall / 100,
            vdd * h.output_threshold_pct_rise / 100, vdd * h.output_threshold_pct_fall / 100,
            vdd * h.slew_lower_threshold_pct_rise / 100, vdd * h.slew_upper_threshold_pct_rise / 100,
            vdd * h.slew_lower_threshold_pct_fall / 100, vdd * h.slew_upper_threshold_pct_fall / 100};
}

std::string tran(const Window& w) {
    return fmt::format("tran {} {} 0 {}", number(w.max_step), number(w.stop), number(w.max_step));
}

Session::Session(const SessionSetup& setup)
    : setup(setup),
      n(static_cast<int>(setup.cells.size())),
      vdd(setup.corner.vdd),
      lv(levels_of(setup.header, vdd)),
      slews(setup.cells.front().spec.slews) {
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

void Session::no_precharge() { steps.global("pcon", 0); steps.global("tpo", 50e-12); }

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

// A falling active-low enable is ramped with the fall thresholds, so each fixture has its own ramp.
double Session::enable_ramp(int c, double slew, bool turning_on) const {
    return ramp_full_time(setup.header, slew, turning_on == setup.cells[c].family.enable_active_high);
}

double Session::longest_enable_ramp(double slew, bool turning_on) const {
    double longest = 0;
    for (int c = 0; c < n; ++c) longest = std::max(longest, enable_ramp(c, slew, turning_on));
    return longest;
}

void Session::measure_z_at(const std::string& key, const std::string& t, double at) {
    steps.line(fmt::format("meas tran {} find v({}_z) at={}", key, t, number(at)));
}

}  // namespace uxtri::deck
