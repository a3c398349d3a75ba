#pragma once

namespace uxtri {

// The 10 to 90% fall and rise times of a CMOS stage driving C_L from a step input, from
// "Operating speed: analysis of delay time and clock frequency", section 6.1.4, "Calculation
// of rise and fall time". beta in A/V^2, load in F, result in s. Vtp0 is negative, as the text
// writes it. Both throw Error outside 0.1 VDD < Vt0 < 0.9 VDD, where the formula no longer
// holds, and for a non-positive load, beta or VDD.
double fall_time(double load, double beta_n, double vtn0, double vdd);
double rise_time(double load, double beta_p, double vtp0, double vdd);

}  // namespace uxtri
