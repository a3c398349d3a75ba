#include "methods/closed_form.hpp"

#include <cmath>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

namespace {

// Both edges share one form in the threshold magnitude vt (Vtn0, or -Vtp0 for the rise).
double edge_time(const char* edge, double load, double beta, double vt, double vdd) {
    if (!(load > 0)) throw Error(fmt::format("{} time: load of {:.4g} fF is not positive", edge, load * 1e15));
    if (!(beta > 0)) throw Error(fmt::format("{} time: beta of {:.4g} mA/V^2 is not positive", edge, beta * 1e3));
    if (!(vdd > 0)) throw Error(fmt::format("{} time: VDD of {} V is not positive", edge, vdd));

    if (!(vt > 0))
        throw Error(fmt::format("{} time: threshold of {:.4g} V is not positive", edge, vt));
    if (!(vt < 0.9 * vdd))
        throw Error(fmt::format("{} time: threshold of {:.4g} V is not below 0.9 VDD ({:.4g} V)", edge, vt,
                                0.9 * vdd));

    // t_f = 2 C_L / (beta_n (VDD - Vtn0)) * {(Vtn0 - 0.1 VDD) / (VDD - Vtn0) + 1/2 ln((1.9 VDD - 2 Vtn0) / (0.1 VDD))}
    // The first term is saturation from 0.9 VDD down to VDD - Vtn0, the second the linear
    // region from there to 0.1 VDD. t_r is the same with beta_p and -Vtp0.
    const double overdrive = vdd - vt;
    if (vt >= 0.1 * vdd) {
        const double saturated = (vt - 0.1 * vdd) / overdrive;
        const double linear = 0.5 * std::log((1.9 * vdd - 2 * vt) / (0.1 * vdd));
        return 2 * load / (beta * overdrive) * (saturated + linear);
    }

    // A threshold below 0.1 VDD leaves the device linear already at the 90% point, so the
    // whole edge is the linear region's integral from 0.9 VDD to 0.1 VDD. It meets the
    // form above at Vt0 = 0.1 VDD.
    const double high = 0.9 * vdd, low = 0.1 * vdd;
    return load / (beta * overdrive) *
           std::log(high * (2 * overdrive - low) / (low * (2 * overdrive - high)));
}

bool finite(double a, double b, double c, double d) {
    return std::isfinite(a) && std::isfinite(b) && std::isfinite(c) && std::isfinite(d);
}

}  // namespace

double fall_time(double load, double beta_n, double vtn0, double vdd) {
    if (!finite(load, beta_n, vtn0, vdd))
        throw Error(fmt::format("fall time: C_L {} F, beta_n {} A/V^2, Vtn0 {} V, VDD {} V is not a point", load,
                                beta_n, vtn0, vdd));
    return edge_time("fall", load, beta_n, vtn0, vdd);
}

double rise_time(double load, double beta_p, double vtp0, double vdd) {
    if (!finite(load, beta_p, vtp0, vdd))
        throw Error(fmt::format("rise time: C_L {} F, beta_p {} A/V^2, Vtp0 {} V, VDD {} V is not a point", load,
                                beta_p, vtp0, vdd));
    if (vtp0 > 0)
        throw Error(fmt::format("rise time: Vtp0 of {:.4g} V is positive, the PMOS threshold must be negative "
                                "(a swapped sign?)",
                                vtp0));
    return edge_time("rise", load, beta_p, -vtp0, vdd);
}

}  // namespace uxtri
