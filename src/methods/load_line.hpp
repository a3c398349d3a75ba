#pragma once

#include <vector>

namespace uxtri {

// One grid point of a fit: the external load (index less the written Z capacitance), the input
// slew, and the figure.
struct FitPoint {
    double load = 0;  // F
    double slew = 0;  // s
    double time = 0;  // s
};

// t = R (C_int + C_load), and with the slew term t = R (C_int + C_load) + s S_in
struct LoadLine {
    double resistance = 0;        // ohm, R
    double intrinsic = 0;         // F, C_int (may be negative)
    double slew_coefficient = 0;  // s per s, 0 for the plain line
    int points = 0;
};

// Least squares of time against load, after the "Linear Fit" slide of "Try to use a BSIM
// Model ...". Throws Error for fewer than 3 points, a non-finite value, a single load (singular) or a fitted R <= 0.
LoadLine fit_load_line(const std::vector<FitPoint>& points);

// Least squares of time against load and slew, with R C_int, R and s as the unknowns. Throws
// Error for fewer than 4 points, a non-finite value, a single load or slew, loads and slews that
// leave the system singular, or a fitted R <= 0.
LoadLine fit_load_slew_line(const std::vector<FitPoint>& points);

// R (C_int + load) + s slew
double predict(const LoadLine& line, double load, double slew);

// Back-fitted scale constant k = sum(p d) / sum(p^2). Throws Error for fewer than 2 points,
// unequal lengths, a non-finite value, sum(p^2) = 0 or k <= 0.
double fit_scale(const std::vector<double>& predicted, const std::vector<double>& direct);

}  // namespace uxtri
