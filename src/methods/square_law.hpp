#pragma once

#include <vector>

namespace uxtri {

struct SquareLawFit {
    double vt0;   // V, as a magnitude
    double beta;  // A/V^2
    int points;   // sweep points inside the window
};

// Fits I = (beta/2)(|Vgs| - Vt0)^2 to a saturated DC sweep by a straight line through sqrt(I)
// over |Vgs| from VDD/2 to VDD. gate_volts are |Vgs| and current is |Id|, so a PMOS stack gets
// a positive Vt0 here and its sign from the caller. Throws Error for a garbled sweep, fewer
// than 5 points in the window, or no current above the fitted threshold.
SquareLawFit fit_square_law(const std::vector<double>& gate_volts, const std::vector<double>& current, double vdd);

}  // namespace uxtri
