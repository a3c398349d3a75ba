#pragma once

namespace uxtri {

// Terminal charges of one stack from the device runs of Table I, in C and in the n-device sense,
// so the caller passes a p stack's charges multiplied by -1. Run 3a ramps the gate from off to
// on with the drain (Z end) at its own rail. Run 3b ramps the drain from its own rail to the
// other with the gate off.
struct TerminalCharges {
    double gate_on = 0, drain_on = 0;    // Q_G,on, Q_D,on (run 3a)
    double gate_off = 0, drain_off = 0;  // Q_G,off, Q_D,off (run 3b)
};

// From "VLSI Performance Metric Based on Minimum TCAD Simulations", section V.

// Equation (1), Q_sw = Q_G,on - Q_G,off + Q_D,off - Q_D,on. Throws Error for a non-finite
// charge or a Q_sw <= 0.
double switching_charge(const TerminalCharges& q);

// Equation (2), C_L = Q_sw / VDD + C_load. Throws Error for VDD <= 0, a negative load or a
// non-finite input.
double effective_load(double switching_charge, double vdd, double load);

// t_d = VDD C_L / (I_on - I_off), the time to move the whole swing at I_on less I_off. Throws
// Error for I_on <= I_off, a non-positive VDD or C_L, or a non-finite input.
double switching_delay(double vdd, double effective_load, double on_current, double off_current);

}  // namespace uxtri
