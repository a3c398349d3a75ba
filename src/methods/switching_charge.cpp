#include "methods/switching_charge.hpp"

#include <cmath>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

double switching_charge(const TerminalCharges& q) {
    if (!std::isfinite(q.gate_on) || !std::isfinite(q.drain_on) || !std::isfinite(q.gate_off) ||
        !std::isfinite(q.drain_off))
        throw Error(fmt::format("switching charge: Q_G,on {} C, Q_D,on {} C, Q_G,off {} C, Q_D,off {} C is not a "
                                "point",
                                q.gate_on, q.drain_on, q.gate_off, q.drain_off));

    const double charge = q.gate_on - q.gate_off + q.drain_off - q.drain_on;
    if (!(charge > 0))
        throw Error(fmt::format("switching charge: Q_sw of {:.4g} fC is not positive (a p stack not negated?)",
                                charge * 1e15));
    return charge;
}

double effective_load(double switching_charge, double vdd, double load) {
    if (!std::isfinite(switching_charge) || !std::isfinite(vdd) || !std::isfinite(load))
        throw Error(fmt::format("effective load: Q_sw {} C, VDD {} V, C_load {} F is not a point", switching_charge,
                                vdd, load));
    if (!(vdd > 0)) throw Error(fmt::format("effective load: VDD of {} V is not positive", vdd));
    if (load < 0) throw Error(fmt::format("effective load: C_load of {:.4g} fF is negative", load * 1e15));
    return switching_charge / vdd + load;
}

double switching_delay(double vdd, double effective_load, double on_current, double off_current) {
    if (!std::isfinite(vdd) || !std::isfinite(effective_load) || !std::isfinite(on_current) ||
        !std::isfinite(off_current))
        throw Error(fmt::format("switching delay: VDD {} V, C_L {} F, I_on {} A, I_off {} A is not a point", vdd,
                                effective_load, on_current, off_current));
    if (!(vdd > 0)) throw Error(fmt::format("switching delay: VDD of {} V is not positive", vdd));
    if (!(effective_load > 0))
        throw Error(fmt::format("switching delay: C_L of {:.4g} fF is not positive", effective_load * 1e15));
    if (!(on_current > off_current))
        throw Error(fmt::format("switching delay: I_on of {:.4g} uA is not above I_off of {:.4g} uA", on_current * 1e6,
                                off_current * 1e6));
    return vdd * effective_load / (on_current - off_current);
}

}  // namespace uxtri
