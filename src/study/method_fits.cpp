#include "study/method_fits.hpp"

#include <algorithm>

#include <fmt/format.h>

#include "error.hpp"
#include "methods/closed_form.hpp"
#include "methods/switching_charge.hpp"
#include "study/points.hpp"

namespace uxtri {

namespace {

const char* const sides[] = {"pull_down", "pull_up"};
const char* const roles[] = {"data", "enable"};

const StackSweeps& stack_of(const CellStudy& cell, const std::string& side) {
    const auto found = std::find_if(cell.stacks.begin(), cell.stacks.end(),
                                    [&](const StackSweeps& s) { return s.side == side; });
    if (found == cell.stacks.end()) throw Error(fmt::format("{}: no {} stack was swept", cell.name, side));
    return *found;
}

const StackCharges& charges_of(const CellStudy& cell, const StackSweeps& stack, const std::string& role, int run) {
    const auto& runs = role == "data" ? stack.data_charges : stack.enable_charges;
    if (run < 0 || run >= static_cast<int>(runs.size()))
        throw Error(fmt::format("{}: the {} stack has no charge run {} with the {} gate switching", cell.name,
                                stack.side, run, role));
    return runs[run];
}

// The external capacitor of an index, which the line and the switching charge take as C_load
double external(const CellStudy& cell, double index) { return index - cell.z_capacitance; }

}  // namespace

CellFits fit_cell(const CellStudy& cell, double vdd) {
    CellFits fits;
    for (const char* side : sides) {
        const StackSweeps& stack = stack_of(cell, side);
        for (const char* role : roles) {
            const SweepCurve& curve = std::string(role) == "data" ? stack.data : stack.enable;
            try {
                fits[{side, role}] = fit_square_law(curve.gate, curve.current, vdd);
            } catch (const Error& e) {
                throw Error(fmt::format("{}: {} stack, {} gate swept: {}", cell.name, side, role, e.what()));
            }
        }
    }
    return fits;
}

double closed_form_transition(const CellFits& fits, const std::string& arc, bool rise, double load, double vdd) {
    const auto found = fits.find({rise ? "pull_up" : "pull_down", arc});
    if (found == fits.end()) throw Error(fmt::format("no fit for the {} arc's {} edge", arc, edge_name(rise)));
    const SquareLawFit& fit = found->second;
    return rise ? rise_time(load, fit.beta, -fit.vt0, vdd) : fall_time(load, fit.beta, fit.vt0, vdd);
}

std::string method_name(Method method) {
    switch (method) {
        case Method::closed_form: return "Closed form";
        case Method::closed_form_scaled: return "Closed form, back-fitted";
        case Method::load_line: return "Load line";
        case Method::load_slew_line: return "Load line with slew term (ours)";
        case Method::switching_charge: return "Switching charge";
        case Method::switching_scaled: return "Switching charge, back-fitted";
    }
    throw Error("unknown method");
}

std::string method_slug(Method method) {
    switch (method) {
        case Method::closed_form: return "closed_form";
        case Method::closed_form_scaled: return "closed_form_scaled";
        case Method::load_line: return "load_line";
        case Method::load_slew_line: return "load_slew_line";
        case Method::switching_charge: return "switching_charge";
        case Method::switching_scaled: return "switching_scaled";
    }
    throw Error("unknown method");
}

bool predicts_transition(Method method) {
    return method == Method::closed_form || method == Method::closed_form_scaled;
}

SwitchingFigures switching_figures(const CellStudy& cell, const std::string& arc, bool rise, int run) {
    const StackSweeps& own = stack_of(cell, rise ? "pull_up" : "pull_down");
    const StackSweeps& opposite = stack_of(cell, rise ? "pull_down" : "pull_up");

    // Charges of a p stack are the n stack's mirrored, so they are turned to the n sense first.
    const double own_sign = rise ? -1 : 1, opposite_sign = -own_sign;
    const StackCharges& q = charges_of(cell, own, arc, run);
    SwitchingFigures out;
    out.own_charge = switching_charge(
        {own_sign * q.gate_on, own_sign * q.drain_on, own_sign * q.gate_off, own_sign * q.drain_off});

    // The opposite stack's Z end swings too: on at its own rail to off at the far one for a data
    // edge, off at both ends for an enable edge.
    const StackCharges& other = charges_of(cell, opposite, arc, run);
    const double opposite_charge =
        opposite_sign * (arc == "data" ? other.drain_off - other.drain_on : other.drain_both_off);
    out.charge = out.own_charge + opposite_charge;

    const SweepCurve& on_sweep = arc == "data" ? own.data : own.enable;
    const SweepCurve& off_sweep = arc == "data" ? opposite.data : opposite.enable;
    if (on_sweep.current.empty() || off_sweep.current.empty())
        throw Error(fmt::format("{}: a sweep of the {} arc's stacks is empty", cell.name, arc));
    out.on_current = on_sweep.current.back();
    out.off_current = off_sweep.current.front();
    if (!(out.charge > 0))
        throw Error(fmt::format("{}: the switching charge of the {} arc's {} edge is {:.4g} fC, not positive",
                                cell.name, arc, edge_name(rise), out.charge * 1e15));
    return out;
}

EdgeFits fit_edge(const CellStudy& cell, const std::optional<CellFits>& fits, const std::string& square_law_failure,
                  const std::string& arc, bool rise, double vdd) {
    EdgeFits edge;
    edge.cell = cell.name;
    edge.arc = arc;
    edge.rise = rise;

    // fit points
    std::vector<double> slews;
    for (const auto& g : cell.grid)
        if (g.arc == arc && g.rise == rise && std::find(slews.begin(), slews.end(), g.slew) == slews.end())
            slews.push_back(g.slew);
    std::sort(slews.begin(), slews.end());
    std::optional<double> fit_slew;
    try {
        if (slews.empty()) throw Error("the session gave no grid points to fit on");
        fit_slew = slews.at(fit_slew_index(slews));
    } catch (const Error& e) {
        for (const Method method : all_methods)
            edge.failures[method] = fmt::format("{}: {} arc, {} edge: {}", cell.name, arc, edge_name(rise), e.what());
        return edge;
    }
    for (const auto& g : cell.grid) {
        if (g.arc != arc || g.rise != rise) continue;
        if (g.slew == *fit_slew) edge.fit_set.push_back(g);
        if (g.slew == slews.front() || g.slew == slews.back()) edge.slew_set.push_back(g);
    }

    const auto attempt = [&](std::initializer_list<Method> methods, auto&& body) {
        try {
            body();
        } catch (const Error& e) {
            for (const Method method : methods)
                edge.failures[method] =
                    fmt::format("{}: {} arc, {} edge: {}", cell.name, arc, edge_name(rise), e.what());
        }
    };

    // closed form and its constant
    if (!fits) {
        for (const Method method : {Method::closed_form, Method::closed_form_scaled})
            edge.failures[method] = square_law_failure;
    } else {
        // The formula refuses a threshold outside 0.1 to 0.9 VDD, which the fit set shows first.
        std::vector<double> predicted, direct;
        attempt({Method::closed_form, Method::closed_form_scaled}, [&] {
            for (const auto& g : edge.fit_set) {
                predicted.push_back(closed_form_transition(*fits, arc, rise, g.load, vdd));
                direct.push_back(g.transition);
            }
            edge.square_law = fits->at({rise ? "pull_up" : "pull_down", arc});
        });
        if (edge.square_law)
            attempt({Method::closed_form_scaled}, [&] { edge.closed_form_scale = fit_scale(predicted, direct); });
    }

    // load lines
    attempt({Method::load_line}, [&] {
        std::vector<FitPoint> points;
        for (const auto& g : edge.fit_set) points.push_back({external(cell, g.load), g.slew, g.delay});
        edge.load_line = fit_load_line(points);
    });
    attempt({Method::load_slew_line}, [&] {
        std::vector<FitPoint> points;
        for (const auto& g : edge.slew_set) points.push_back({external(cell, g.load), g.slew, g.delay});
        edge.load_slew_line = fit_load_slew_line(points);
    });

    // switching charge and its constant, an I_off at or above I_on failing on the fit set
    std::vector<double> predicted, direct;
    attempt({Method::switching_charge, Method::switching_scaled}, [&] {
        const SwitchingFigures figures = switching_figures(cell, arc, rise);
        for (const auto& g : edge.fit_set) {
            predicted.push_back(switching_delay(vdd, effective_load(figures.charge, vdd, external(cell, g.load)),
                                                figures.on_current, figures.off_current));
            direct.push_back(g.delay);
        }
        edge.switching = figures;
    });
    if (edge.switching)
        attempt({Method::switching_scaled}, [&] { edge.switching_scale = fit_scale(predicted, direct); });
    return edge;
}

std::optional<double> predict(const EdgeFits& edge, Method method, const CellStudy& cell, double load, double slew,
                              double vdd) {
    if (edge.failures.count(method)) return std::nullopt;
    switch (method) {
        case Method::closed_form:
        case Method::closed_form_scaled: {
            const SquareLawFit& fit = edge.square_law.value();
            const double plain = edge.rise ? rise_time(load, fit.beta, -fit.vt0, vdd)
                                           : fall_time(load, fit.beta, fit.vt0, vdd);
            return method == Method::closed_form ? plain : plain * edge.closed_form_scale.value();
        }
        case Method::load_line: return predict(edge.load_line.value(), external(cell, load), slew);
        case Method::load_slew_line: return predict(edge.load_slew_line.value(), external(cell, load), slew);
        case Method::switching_charge:
        case Method::switching_scaled: {
            const SwitchingFigures& s = edge.switching.value();
            const double plain = switching_delay(vdd, effective_load(s.charge, vdd, external(cell, load)),
                                                 s.on_current, s.off_current);
            return method == Method::switching_charge ? plain : plain * edge.switching_scale.value();
        }
    }
    return std::nullopt;
}

}  // namespace uxtri
