#include "methods/load_line.hpp"

#include <cmath>
#include <cstddef>
#include <optional>

#include <Eigen/Dense>
#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

namespace {

constexpr double rank_tolerance = 1e-9;

void check_points(const char* fit, const std::vector<FitPoint>& points, std::size_t least) {
    if (points.size() < least)
        throw Error(fmt::format("{}: {} points are too few, the fit needs at least {}", fit, points.size(), least));
    for (std::size_t i = 0; i < points.size(); ++i) {
        const FitPoint& point = points[i];
        if (!std::isfinite(point.load) || !std::isfinite(point.slew) || !std::isfinite(point.time))
            throw Error(fmt::format("{}: point {} holds a load of {} F, a slew of {} s and a time of {} s", fit, i,
                                    point.load, point.slew, point.time));
    }
}

bool single_value(const std::vector<FitPoint>& points, double FitPoint::*field) {
    for (const FitPoint& point : points)
        if (point.*field != points.front().*field) return false;
    return true;
}

// Loads near 1e-15 F next to a column of ones would make any rank tolerance meaningless, so
// every column is scaled to a largest magnitude of 1 before the QR and the result scaled back.
std::optional<Eigen::VectorXd> least_squares(Eigen::MatrixXd design, const Eigen::VectorXd& time) {
    Eigen::VectorXd scale(design.cols());
    for (Eigen::Index j = 0; j < design.cols(); ++j) {
        scale(j) = design.col(j).cwiseAbs().maxCoeff();
        if (!(scale(j) > 0)) return std::nullopt;
        design.col(j) /= scale(j);
    }

    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(design);
    qr.setThreshold(rank_tolerance);
    if (qr.rank() < design.cols()) return std::nullopt;
    return Eigen::VectorXd(qr.solve(time).array() / scale.array());
}

LoadLine fit(const char* name, const std::vector<FitPoint>& points, bool with_slew) {
    // design matrix
    const Eigen::Index rows = static_cast<Eigen::Index>(points.size());
    Eigen::MatrixXd design(rows, with_slew ? 3 : 2);
    Eigen::VectorXd time(rows);
    for (Eigen::Index i = 0; i < rows; ++i) {
        const FitPoint& point = points[static_cast<std::size_t>(i)];
        design(i, 0) = 1;
        design(i, 1) = point.load;
        if (with_slew) design(i, 2) = point.slew;
        time(i) = point.time;
    }

    // solve
    const auto solved = least_squares(design, time);
    if (!solved)
        throw Error(with_slew ? fmt::format("{}: loads and slews of the {} points move together, the fit is singular",
                                            name, points.size())
                              : fmt::format("{}: the loads of the {} points are too close together, the fit is "
                                            "singular",
                                            name, points.size()));
    const double offset = (*solved)(0), resistance = (*solved)(1);
    if (!(resistance > 0))
        throw Error(fmt::format("{}: the fitted R of {:.4g} kohm is not positive, time does not rise with load", name,
                                resistance * 1e-3));

    LoadLine line;
    line.resistance = resistance;
    line.intrinsic = offset / resistance;
    line.slew_coefficient = with_slew ? (*solved)(2) : 0;
    line.points = static_cast<int>(points.size());
    return line;
}

}  // namespace

LoadLine fit_load_line(const std::vector<FitPoint>& points) {
    const char* name = "load line fit";
    check_points(name, points, 3);
    if (single_value(points, &FitPoint::load))
        throw Error(fmt::format("{}: all {} points share a load of {:.4g} fF, the fit is singular", name,
                                points.size(), points.front().load * 1e15));
    return fit(name, points, false);
}

LoadLine fit_load_slew_line(const std::vector<FitPoint>& points) {
    const char* name = "load-slew line fit";
    check_points(name, points, 4);
    if (single_value(points, &FitPoint::load))
        throw Error(fmt::format("{}: all {} points share a load of {:.4g} fF, the fit is singular", name,
                                points.size(), points.front().load * 1e15));
    if (single_value(points, &FitPoint::slew))
        throw Error(fmt::format("{}: all {} points share a slew of {:.4g} ps, the fit is singular", name,
                                points.size(), points.front().slew * 1e12));
    return fit(name, points, true);
}

double predict(const LoadLine& line, double load, double slew) {
    return line.resistance * (line.intrinsic + load) + line.slew_coefficient * slew;
}

double fit_scale(const std::vector<double>& predicted, const std::vector<double>& direct) {
    if (predicted.size() != direct.size())
        throw Error(fmt::format("scale fit: {} predicted figures against {} direct ones", predicted.size(),
                                direct.size()));
    if (predicted.size() < 2)
        throw Error(fmt::format("scale fit: {} points are too few, the fit needs at least 2", predicted.size()));

    double cross = 0, square = 0;
    for (std::size_t i = 0; i < predicted.size(); ++i) {
        if (!std::isfinite(predicted[i]) || !std::isfinite(direct[i]))
            throw Error(fmt::format("scale fit: point {} holds {} s predicted against {} s direct", i, predicted[i],
                                    direct[i]));
        cross += predicted[i] * direct[i];
        square += predicted[i] * predicted[i];
    }
    if (!(square > 0)) throw Error("scale fit: every predicted figure is zero, sum(p^2) is 0");

    const double scale = cross / square;
    if (!(scale > 0)) throw Error(fmt::format("scale fit: the fitted k of {:.4g} is not positive", scale));
    return scale;
}

}  // namespace uxtri
