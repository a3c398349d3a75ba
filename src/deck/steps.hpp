#pragma once

#include <functional>
#include <initializer_list>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "deck/session.hpp"
#include "liberty/driver_waveform.hpp"
#include "spice/progress.hpp"

namespace uxtri::deck {

std::string number(double value);

std::string tag(int cell);

// numparam's value of a .param written with number()
double param_value(double value);

// The text that the control block reads as the same double that the netlist parser read for a
// .param expression of this value
std::string netlist_number(double value);

// Threshold voltages of the corner
struct Levels {
    double vdd;
    double in_rise, in_fall, out_rise, out_fall;
    double low_rise, high_rise, low_fall, high_fall;
};

Levels levels_of(const LibertyHeader& h, double vdd);

// A straight ramp over full seconds, rail to rail
EdgeShape straight(double full);

// Per-cell fixture settings of one step
struct FixtureState {
    double a0 = 0, a1 = 0;      // data pin, share of vdd
    double e0 = 1, e1 = 1;      // enable activity, 1 is enabled
    double h0 = 0, h1 = 0;      // hold source, volts
    double hac = 0;
    double rh = 1e15;
    bool rh_held = false;       // rh is the cell's figure of the last holding_resistors instead
    double pre = 0;
    double idx = 0;
    EdgeShape enable[4] = {straight(10e-12), straight(10e-12), straight(10e-12), straight(10e-12)};
};

// Edge times of the session circuit, the same for every fixture, and its precharge of Z
struct EdgeTimes {
    double ta[4] = {100e-12, 1e-9, 1, 2};                 // data pin edges
    EdgeShape sa[4] = {straight(10e-12), straight(10e-12), straight(10e-12), straight(10e-12)};    // and their shapes
    double te[4] = {100e-12, 1e-9, 1, 2};                 // enable pin edges, each fixture with its own shapes
    double tz[2] = {100e-12, 1e-9};                       // hold source edges
    double trz[2] = {10e-12, 10e-12};
    double pcon = 0;                                      // precharge on (1) until tpo, released over 5 ps
    double tpo = 50e-12;
};

// The control block of a session. The session circuit's steps set its sources, resistors and
// capacitors with alter, which needs no reset: run writes every fixture's values before the
// analysis, as the same doubles that the .params of decks/fixture.sp gave them before. Figures
// the control block measures, the written Z capacitance and the disable check's holding
// resistors, reach the circuit through the .params of a circuit of their own, figures.sp, which
// the netlist reads as it read them before. The circuits that steps source later keep their
// .params, set with alterparam and a reset before each run.
class Steps {
public:
    // the session circuit, one fixture per cell, at vdd
    Steps(int cells, double vdd);

    void begin(const std::string& title) {
        out_ << "\n* " << title << "\n";
    }

    // edge times of the session circuit's next runs
    EdgeTimes edges;

    // a cell's fixture in the session circuit's next runs
    void fixture(int cell, const FixtureState& s) { fixtures_.at(cell) = s; }

    // From here on each cell's load capacitor is its index less its Z capacitance, a figure of
    // the control block such as $c0zcu.
    void z_capacitance(const std::vector<std::string>& figures);

    // Each cell's holding resistor, a figure of the control block such as $c0rh, for the
    // fixtures that are given rh_held
    void holding_resistors(const std::vector<std::string>& figures);

    // The .params and elements of figures.sp that hold the figures
    std::string figures() const;

    // An analysis of the session circuit, after every fixture's values, with options such as
    // "gmin=1e-16". Options stay in force until a reset clears them, the one way back to
    // ngspice's own: a step may set new values of the options in force, and a step that leaves
    // one of them out starts with that reset.
    void run(const std::vector<std::string>& saves, const std::string& analysis,
             const std::string& options = "");

    // The reset that clears the options in force, when the steps that set them are done
    void clear_options();

    // A circuit of its own replaces the session circuit, which no step may run after it.
    void source(const std::string& file);

    // A .param of the sourced circuit, which its next run_reparsed takes up
    void param(const std::string& name, double value) {
        out_ << "alterparam " << name << " = " << number(value) << "\n";
    }
    void param(const std::string& name, const std::string& figure) {
        out_ << "alterparam " << name << " = " << figure << "\n";
    }

    // An analysis of the sourced circuit, reset so that its .params take effect
    void run_reparsed(const std::vector<std::string>& saves, const std::string& analysis);

    // ngspice echoes the ordinal of each analysis as it starts it, for the progress display
    void mark() { out_ << "echo " << step_marker(++count_) << "\n"; }

    int count() const { return count_; }

    void line(const std::string& text) { out_ << text << "\n"; }

    void print(const std::string& key) { out_ << "print " << key << " >> results.txt\n"; }

    void end() { out_ << "destroy all\n"; }

    std::string str() const { return out_.str(); }

private:
    void write_fixture(int cell);
    void write_saves(const std::vector<std::string>& saves);
    void set_figures(const std::string& name, const std::vector<std::string>& figures);

    std::ostringstream out_;
    int count_ = 0;
    double vdd_;
    std::vector<FixtureState> fixtures_;
    bool z_capacitance_ = false;                // loads less the Z capacitance from here on
    std::vector<std::vector<std::string>> loads_;    // per cell, held in figures.sp, as number() wrote them
    bool figures_loaded_ = false;
    bool resistors_held_ = false;
    std::string options_;                       // in force in the session circuit
    bool sourced_ = false;
};

// pull resistor of the data-sheet disable figure, reported beside the definition
constexpr double datasheet_pull = 10e3;

// holding resistor of the disable cross-check, as a share of the driver's own resistance
constexpr double hold_resistor_share = 0.03;

// fewest steps a window is allowed
constexpr double steps_per_window = 2000;

// Data and enable windows end this many drive time constants after the ramp, plus 0.3 ns.
constexpr double settle_time_constants = 3;

// Output edges are resolved by at least this many time steps, and a cell's own stages take
// this long at the least.
constexpr double steps_per_output_edge = 10;
constexpr double intrinsic_edge = 10e-12;
constexpr double longest_edge_step = 25e-12;

// Steps that move no output wait this long after the ramp for the inner nodes.
constexpr double inner_settle = 0.5e-9;

std::string tran(const Window& w);

// One session's steps as they are written, and the keys each cell must return
struct Session {
    explicit Session(const SessionSetup& setup);

    const SessionSetup& setup;
    const int n;
    const double vdd;
    const Levels lv;
    const std::vector<double>& slews;
    Steps steps;
    SessionPlan plan;

    void need(int cell, const std::string& key);
    std::vector<std::string> all_saves(std::initializer_list<const char*> what) const;
    void measure_slew(const std::string& key, const std::string& t, bool out_rise);
    void no_precharge();
    std::vector<double> grid_loads(int load) const;                // every cell's load of one index
    double settle_for(int load) const;
    double settle_for(const std::vector<double>& loads) const;     // one per cell
    double step_for(const std::vector<double>& loads) const;       // largest time step of an edge step
    double pin_step(double shortest_ramp) const;                   // of a step that holds Z still
    void measure_transition(const std::string& key, const std::string& t, bool out_rise);   // 10 to 90% of VDD
    EdgeShape edge(double slew, bool rising) const;                 // the driver waveform's input edge
    EdgeShape enable_edge(int c, double slew, bool turning_on) const;
    double longest_enable_span(double slew, bool turning_on) const;
    double shortest_ramp(double slew) const;                         // the straight ramp of that slew, for the time step
    void measure_z_at(const std::string& key, const std::string& t, double at);
};

// One transient of the data arcs: A rises at t0 and falls at t1, at one slew, each cell with its
// own load. measure writes one cell's measurements of one output edge, its window from start to end.
using EdgeMeasure = std::function<void(int cell, bool out_rise, double start, double end)>;
void data_step(Session& session, const std::string& title, double slew, const std::vector<double>& loads,
               const EdgeMeasure& measure);

// One transient of the enable arcs: Z precharged to the other rail, the driver turned on at t0.
// measure is called with the window of the output edge.
void enable_step(Session& session, const std::string& title, bool out_rise, double slew,
                 const std::vector<double>& loads, const EdgeMeasure& measure);

// Delays from the input pin's threshold to Z's, on the edge that gives the output edge
void measure_data_delay(Session& session, const std::string& key, int cell, bool out_rise);
void measure_enable_delay(Session& session, const std::string& key, int cell, bool out_rise);

// measurement kinds, in session order
void capacitance(Session& session);
void data_arc(Session& session);
void enable_arc(Session& session);
void disable_arc(Session& session);
void energy(Session& session);
void leakage(Session& session);
void study_point(Session& session);
void device_sweep(Session& session, const std::filesystem::path& root);
void pin_charge(Session& session, const std::filesystem::path& root);

}  // namespace uxtri::deck
