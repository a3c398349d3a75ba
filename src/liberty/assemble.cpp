#include "liberty/assemble.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "error.hpp"
#include "spice/checks.hpp"

namespace uxtri {

namespace {

constexpr double disable_check_pct = 5;
constexpr double disable_check_s = 2e-12;
constexpr double zcap_check_pct = 5;
constexpr double energy_check_pct = 5;
constexpr double leakage_check_pct = 5;
constexpr double settled_pct = 2;
constexpr double pin_energy_floor = 0.2e-15;

std::string data_sense(const Family& f) { return f.inverting ? "negative_unate" : "positive_unate"; }
std::string enable_sense(const Family& f) { return f.enable_active_high ? "positive_unate" : "negative_unate"; }
std::string disable_sense(const Family& f) { return f.enable_active_high ? "negative_unate" : "positive_unate"; }

Table empty_table(const CellSpec& spec) {
    Table t;
    t.index_1 = spec.slews;
    t.index_2 = spec.loads;
    t.values.assign(spec.slews.size(), std::vector<double>(spec.loads.size(), 0.0));
    return t;
}

Table slew_table(const CellSpec& spec) {
    Table t;
    t.index_1 = spec.slews;
    t.values.assign(1, std::vector<double>(spec.slews.size(), 0.0));
    return t;
}

Table scalar_zero() {
    Table t;
    t.scalar = true;
    t.values = {{0.0}};
    return t;
}

// Hand calculation at the fastest slew: from the lightest to the heaviest load, the rising
// edge's energy less the falling edge's grows by the added net capacitance times VDD^2, because
// only the rising output draws the net's charge from the supply. Taking the difference between
// loads removes the inner stages' own energy, which does not depend on the load.
CheckFigure load_energy_check(const CellSpec& spec, const std::string& arc, const Table& rise, const Table& fall,
                              double vdd) {
    const std::size_t heavy = spec.loads.size() - 1;
    const double difference =
        (rise.values[0][heavy] - fall.values[0][heavy]) - (rise.values[0][0] - fall.values[0][0]);
    const double cv2 = (spec.loads[heavy] - spec.loads[0]) * vdd * vdd;
    return {spec.name,
            arc + " energy, rise less fall, heaviest less lightest load, against the index difference x VDD^2",
            difference * 1e15, cv2 * 1e15, "fJ", within(difference, cv2, energy_check_pct, 0)};
}

}  // namespace

std::string leakage_when(const Family& family, int data, int enable_pin) {
    return fmt::format("{}{}&{}{}", data ? "" : "!", family.data_pin, enable_pin ? "" : "!",
                       family.enable_pin);
}

std::vector<std::string> enable_state_refusals(const SessionSetup& setup, int c, const Results& r) {
    std::vector<std::string> refusals;
    const CellSpec& spec = setup.cells[c].spec;
    const Family& fam = setup.cells[c].family;
    const std::string arc_name = fmt::format("three_state_enable {}->{}", fam.enable_pin, fam.output_pin);
    for (int i = 0; i < static_cast<int>(spec.slews.size()); ++i)
        for (int j = 0; j < static_cast<int>(spec.loads.size()); ++j)
            for (int out_rise = 0; out_rise < 2; ++out_rise) {
                const std::string edge = out_rise ? "rise" : "fall";
                const std::string start = table_key(c, "enable", edge, "zstart", i, j);
                const std::string end = table_key(c, "enable", edge, "zend", i, j);
                if (!r.has(start) || !r.has(end)) continue;
                if (auto refusal = check_enable_state(spec.name, arc_name, out_rise, setup.corner.vdd, r.at(start),
                                                      r.at(end)))
                    refusals.push_back(fmt::format("{} (output {}, slew {}, load {})", *refusal, edge, i, j));
            }
    return refusals;
}

CellOutcome assemble_cell(const SessionSetup& setup, int c, const Results& r, double area) {
    CellOutcome out;
    const auto& sc = setup.cells[c];
    const auto& spec = sc.spec;
    const auto& fam = sc.family;
    const auto& h = setup.header;
    const double vdd = setup.corner.vdd;
    const bool all = setup.arcs == ArcSet::all;
    auto key = [&](const std::string& arc, const std::string& edge, const std::string& q, int s, int l) {
        return table_key(c, arc, edge, q, s, l);
    };

    // Z capacitance, charge over swing
    double zmean[2];
    for (int s = 0; s < 2; ++s) {
        const std::string edge = fmt::format("a{}", s);
        const double rise = -r.at(key("zcap", edge, "qrise", 0, 0)) / vdd;
        const double fall = r.at(key("zcap", edge, "qfall", 0, 0)) / vdd;
        zmean[s] = 0.5 * (rise + fall);
    }
    const int zstate = zmean[1] > zmean[0] ? 1 : 0;
    const double zcap = r.at(key("zcap", "used", "cap", 0, 0));
    if (!within(zcap, zmean[zstate], 0.01, 1e-21))
        throw Error(fmt::format("{}: Z capacitance used in the session ({:.4f} fF) is not the larger "
                                "side state's ({:.4f} fF)", spec.name, zcap * 1e15, zmean[zstate] * 1e15));

    // Z capacitance, AC over the swing in the same side state
    double ac_sum = 0;
    for (int k = 0; k < setup.ac_points; ++k) ac_sum += r.at(key("zac", fmt::format("a{}", zstate), "cap", k, 0));
    const double ac_mean = ac_sum / setup.ac_points;
    out.checks.push_back({spec.name, "Z capacitance, AC mean against charge over swing", ac_mean * 1e15,
                          zcap * 1e15, "fF", within(ac_mean, zcap, zcap_check_pct, 0)});

    // loads must clear the Z capacitance
    for (double load : spec.loads) {
        try {
            external_load(load, zcap);
        } catch (const Error& e) {
            out.errors.push_back(fmt::format("{}: {}", spec.name, e.what()));
        }
    }

    // input capacitance, larger side state
    auto input_pin = [&](const std::string& name, char which, bool pin_rises_first) {
        Pin pin;
        pin.name = name;
        pin.direction = "input";
        double best_mean = -1;
        for (int s = 0; s < 2; ++s) {
            const std::string edge = fmt::format("{}{}", which, s);
            const double first = std::abs(r.at(key("cap", edge, "qfirst", 0, 0))) / vdd;
            const double second = std::abs(r.at(key("cap", edge, "qsecond", 0, 0))) / vdd;
            // state 1 starts from the other level, so its first ramp is the other edge
            const bool rises_first = (s == 0) == pin_rises_first;
            const double rise = rises_first ? first : second;
            const double fall = rises_first ? second : first;
            if (0.5 * (rise + fall) > best_mean) {
                best_mean = 0.5 * (rise + fall);
                pin.rise_capacitance = rise;
                pin.fall_capacitance = fall;
            }
        }
        pin.capacitance = best_mean;
        pin.max_transition = spec.slews.back();
        return pin;
    };

    Cell cell;
    cell.name = spec.name;
    cell.area = area;
    const PowerPins& pg = setup.pins;
    cell.pg_pins = {{pg.ground, "primary_ground", pg.ground}};
    if (!pg.nwell.empty()) {
        cell.pg_pins.push_back({pg.pwell, "pwell", pg.pwell});
        cell.pg_pins.push_back({pg.nwell, "nwell", pg.nwell});
    }
    cell.pg_pins.push_back({pg.supply, "primary_power", pg.supply});
    cell.pins.push_back(input_pin(fam.data_pin, 'a', true));
    cell.pins.push_back(input_pin(fam.enable_pin, 'e', fam.enable_active_high));

    Pin z;
    z.name = fam.output_pin;
    z.direction = "output";
    z.capacitance = zcap;
    // the tables end here, so OpenSTA flags a larger net instead of extrapolating
    z.max_capacitance = spec.loads.back();
    z.function = fam.function;
    z.three_state = fam.three_state;

    const std::size_t ns = spec.slews.size(), nl = spec.loads.size();

    // data arc
    if (all || setup.arcs == ArcSet::data) {
        TimingArc arc;
        arc.related_pin = fam.data_pin;
        arc.timing_sense = data_sense(fam);
        arc.timing_type = "combinational";
        arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = empty_table(spec);
        EnergyArc energy;
        energy.related_pin = fam.data_pin;
        energy.rise_power = energy.fall_power = empty_table(spec);
        const std::string arc_name = fmt::format("combinational {}->{}", fam.data_pin, fam.output_pin);
        for (std::size_t i = 0; i < ns; ++i)
            for (std::size_t j = 0; j < nl; ++j) {
                const int si = static_cast<int>(i), lj = static_cast<int>(j);
                for (int out_rise = 0; out_rise < 2; ++out_rise) {
                    const std::string edge = out_rise ? "rise" : "fall";
                    auto refusal = check_settled(spec.name, arc_name, out_rise, vdd,
                                                 r.at(key("data", edge, "zend", si, lj)), settled_pct);
                    if (refusal) out.errors.push_back(fmt::format("{} (output {}, slew {}, load {})", *refusal, edge, si, lj));
                }
                arc.cell_rise.values[i][j] = r.at(key("data", "rise", "delay", si, lj));
                arc.cell_fall.values[i][j] = r.at(key("data", "fall", "delay", si, lj));
                arc.rise_transition.values[i][j] = table_transition(h, r.at(key("data", "rise", "slew", si, lj)));
                arc.fall_transition.values[i][j] = table_transition(h, r.at(key("data", "fall", "slew", si, lj)));
                // supply energy less the half CV^2 that Liberty books as switching power
                const double half_cv2 = 0.5 * spec.loads[j] * vdd * vdd;
                energy.rise_power.values[i][j] = -vdd * r.at(key("data", "rise", "energy", si, lj)) - half_cv2;
                energy.fall_power.values[i][j] = -vdd * r.at(key("data", "fall", "energy", si, lj)) - half_cv2;
            }
        z.timing.push_back(arc);
        z.internal_power.push_back(energy);

        out.checks.push_back(load_energy_check(spec, "data", energy.rise_power, energy.fall_power, vdd));
    }

    // enable arc
    if (all || setup.arcs == ArcSet::enable) {
        TimingArc arc;
        arc.related_pin = fam.enable_pin;
        arc.timing_sense = enable_sense(fam);
        arc.timing_type = "three_state_enable";
        arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = empty_table(spec);
        EnergyArc rise_energy, fall_energy;
        rise_energy.related_pin = fall_energy.related_pin = fam.enable_pin;
        // the data level that drives Z to each edge's final rail
        rise_energy.when = fam.inverting ? "!" + fam.data_pin : fam.data_pin;
        fall_energy.when = fam.inverting ? fam.data_pin : "!" + fam.data_pin;
        rise_energy.rise_power = fall_energy.fall_power = empty_table(spec);
        const std::string arc_name = fmt::format("three_state_enable {}->{}", fam.enable_pin, fam.output_pin);
        for (std::size_t i = 0; i < ns; ++i)
            for (std::size_t j = 0; j < nl; ++j)
                for (int out_rise = 0; out_rise < 2; ++out_rise) {
                    const int si = static_cast<int>(i), lj = static_cast<int>(j);
                    const std::string edge = out_rise ? "rise" : "fall";
                    auto refusal = check_enable_state(spec.name, arc_name, out_rise, vdd,
                                                      r.at(key("enable", edge, "zstart", si, lj)),
                                                      r.at(key("enable", edge, "zend", si, lj)));
                    if (!refusal)
                        refusal = check_settled(spec.name, arc_name, out_rise, vdd,
                                                r.at(key("enable", edge, "zend", si, lj)), settled_pct);
                    if (refusal) {
                        out.errors.push_back(fmt::format("{} (output {}, slew {}, load {})", *refusal, edge, si, lj));
                        continue;
                    }
                    const double delay = r.at(key("enable", edge, "delay", si, lj));
                    const double slew = table_transition(h, r.at(key("enable", edge, "slew", si, lj)));
                    const double energy = -vdd * r.at(key("enable", edge, "energy", si, lj)) -
                                          0.5 * spec.loads[j] * vdd * vdd;
                    (out_rise ? arc.cell_rise : arc.cell_fall).values[i][j] = delay;
                    (out_rise ? arc.rise_transition : arc.fall_transition).values[i][j] = slew;
                    if (out_rise)
                        rise_energy.rise_power.values[i][j] = energy;
                    else
                        fall_energy.fall_power.values[i][j] = energy;
                }
        z.timing.push_back(arc);
        z.internal_power.push_back(rise_energy);
        z.internal_power.push_back(fall_energy);

        out.checks.push_back(load_energy_check(spec, "enable", rise_energy.rise_power, fall_energy.fall_power, vdd));
    }

    // disable arc: one load, so every column is the same
    if (all || setup.arcs == ArcSet::disable) {
        TimingArc arc;
        arc.related_pin = fam.enable_pin;
        arc.timing_sense = disable_sense(fam);
        arc.timing_type = "three_state_disable";
        arc.comment = "delay to the driver's current through Z, held at the output threshold, falling to 10% "
                      "of its value before the edge; a released output makes no transition of its own";
        arc.cell_rise = arc.cell_fall = empty_table(spec);
        arc.rise_transition = arc.fall_transition = scalar_zero();
        for (std::size_t i = 0; i < ns; ++i) {
            const int si = static_cast<int>(i);
            const double rise = r.at(key("disable", "rise", "delay", si, 0));
            const double fall = r.at(key("disable", "fall", "delay", si, 0));
            for (std::size_t j = 0; j < nl; ++j) {
                arc.cell_rise.values[i][j] = rise;
                arc.cell_fall.values[i][j] = fall;
            }
        }
        z.timing.push_back(arc);

        // second simulation: held through a resistor, the voltage across it
        for (int out_rise = 0; out_rise < 2; ++out_rise) {
            const std::string edge = out_rise ? "rise" : "fall";
            const std::string name = fmt::format("disable {} to Z", out_rise ? 0 : 1);
            const double direct = r.at(key("disable", edge, "delay", 0, 0));
            const double resistor = r.at(key("dcheck", edge, "vrdelay", 0, 0));
            const double rail = r.at(key("dcheck", edge, "raildelay", 0, 0));
            out.checks.push_back({spec.name, name + ", held through a resistor", resistor * 1e12, direct * 1e12,
                                  "ps", within(resistor, direct, disable_check_pct, disable_check_s)});
            out.checks.push_back({spec.name, name + ", rail current (comparison only)", rail * 1e12,
                                  direct * 1e12, "ps", true, false});
            const double sheet = r.at(key("dsheet", edge, "delay", 0, 0));
            out.checks.push_back({spec.name, name + ", 10 kohm pull and 10% of VDD (comparison only)",
                                  sheet * 1e12, direct * 1e12, "ps", true, false});

            // a pull-down sinks the held current from ground, a pull-up sources it from the supply
            const double across = r.at(key("dcheck", edge, "vrstart", 0, 0));
            const double through = std::abs(across) / r.at(key("dcheck", edge, "rhold", 0, 0));
            const double named = std::abs(r.at(key("dcheck", edge, out_rise ? "ig" : "ip", 0, 0)));
            const double other = std::abs(r.at(key("dcheck", edge, out_rise ? "ip" : "ig", 0, 0)));
            const bool sense = out_rise ? across < 0 : across > 0;
            out.checks.push_back({spec.name,
                                  name + fmt::format(", steady current from {}", out_rise ? pg.ground : pg.supply),
                                  named * 1e6, through * 1e6, "uA",
                                  sense && within(named, through, 10, 0) && other < 0.1 * through});
        }
    }

    // input pins' own energy, from steps in which Z does not move
    if (all) {
        const std::string disabled = fam.enable_active_high ? "!" + fam.enable_pin : fam.enable_pin;
        auto pin_energy = [&](const std::string& arc, const std::string& again, const std::string& when,
                              const std::string& label) {
            EnergyArc energy;
            energy.when = when;
            energy.rise_power = energy.fall_power = slew_table(spec);
            for (std::size_t i = 0; i < ns; ++i) {
                const int si = static_cast<int>(i);
                energy.rise_power.values[0][i] = -vdd * r.at(key(arc, "rise", "qp", si, 0));
                energy.fall_power.values[0][i] = -vdd * r.at(key(arc, "fall", "qp", si, 0));
            }

            // Second simulation, the edges in the other order. Floating inner nodes keep some
            // memory of how the run started (ebufn_8's rising edge by about 6%), and one edge can
            // be a small difference of opposite charges, so the bound is a share of the whole
            // cycle. That still catches swapped edges and a factor of 2.
            double other[2], cycle = 0;
            for (int rise = 0; rise < 2; ++rise) {
                other[rise] = -vdd * r.at(key(again, rise ? "rise" : "fall", "qp", 0, 0));
                cycle += std::abs(other[rise]);
            }
            for (int rise = 0; rise < 2; ++rise) {
                const double written = (rise ? energy.rise_power : energy.fall_power).values[0][0];
                const double allowed = std::max(energy_check_pct / 100 * cycle, pin_energy_floor);
                out.checks.push_back({spec.name, fmt::format("{}, {} edge, against the edges in the other order", label,
                                                             rise ? "rising" : "falling"),
                                      written * 1e15, other[rise] * 1e15, "fJ",
                                      std::abs(written - other[rise]) <= allowed});
            }
            return energy;
        };
        cell.pins[0].internal_power.push_back(pin_energy("pina", "pinb", disabled, "data pin energy, output disabled"));
        for (int a = 0; a < 2; ++a)
            cell.pins[1].internal_power.push_back(pin_energy(fmt::format("pine{}", a), fmt::format("pinf{}", a),
                                                             a ? fam.data_pin : "!" + fam.data_pin,
                                                             fmt::format("enable pin energy, data pin at {}", a)));
    }

    cell.pins.push_back(z);

    // leakage
    if (all) {
        double sum = 0;
        for (int a = 0; a < 2; ++a)
            for (int pin = 0; pin < 2; ++pin) {
                const std::string state = fmt::format("a{}e{}", a, pin);
                const double power = r.at(key("leak", state, "power", 0, 0));
                const double check = r.at(key("leak", state, "check", 0, 0));
                cell.leakage.push_back({leakage_when(fam, a, pin), power});
                sum += power;
                out.checks.push_back({spec.name,
                                      fmt::format("leakage {} at gmin {:g} S against {:g} S",
                                                  leakage_when(fam, a, pin), leakage_gmin, leakage_gmin / 10),
                                      power * 1e12, check * 1e12, "pW", within(power, check, leakage_check_pct, 0)});
            }
        cell.cell_leakage_power = sum / 4;
    }

    for (const auto& check : out.checks)
        if (setup.gate_checks && check.gates && !check.passed)
            out.errors.push_back(fmt::format("{}: {} is {:.3f} {}, against {:.3f} {}",
                                             check.cell, check.what, check.value, check.unit,
                                             check.reference, check.unit));
    if (out.errors.empty()) out.cell = cell;
    return out;
}

}  // namespace uxtri
