// Sensitivity matrix and shift solvers
#include "surface/solve.hpp"

#include <unsupported/Eigen/NonLinearOptimization>

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace shiftlens {

namespace {

using LevenbergMarquardtStatus = Eigen::LevenbergMarquardtSpace::Status;

// Count no columns as rank zero, because Eigen's QR faults on such a matrix
int column_rank(const Eigen::MatrixXd& s) {
    if (s.cols() == 0) {
        return 0;
    }
    return static_cast<int>(Eigen::ColPivHouseholderQR<Eigen::MatrixXd>(s).rank());
}

std::string path_list(const std::vector<PathModel>& paths) {
    std::string list;
    for (const PathModel& path : paths) {
        if (!list.empty()) {
            list += ", ";
        }
        list += path.name;
    }
    return list;
}

std::string format_number(double value, int precision) {
    std::ostringstream out;
    out.precision(precision);
    out << value;
    return out.str();
}

// Delay change of every path at a normalised point, without the constant term
class DelayModel {
public:
    DelayModel(const std::vector<PathModel>& paths, const Eigen::VectorXd& delay_change,
               const Eigen::VectorXd& half_range)
        : paths_(paths), delay_change_(delay_change), half_range_(half_range) {}

    int values() const { return static_cast<int>(paths_.size()); }

    Eigen::VectorXd residual(const Eigen::VectorXd& normalised) const {
        const Eigen::VectorXd point = normalised.cwiseProduct(half_range_);
        Eigen::VectorXd residual(values());
        for (int i = 0; i < values(); ++i) {
            const Surface& surface = paths_[i].surface;
            residual(i) = surface.value(point) - surface.constant() - delay_change_(i);
        }
        return residual;
    }

    Eigen::MatrixXd jacobian(const Eigen::VectorXd& normalised) const {
        return sensitivity(paths_, normalised.cwiseProduct(half_range_));
    }

    // Stop the solver when a trial step lands where the model overflows
    int operator()(const Eigen::VectorXd& normalised, Eigen::VectorXd& residual_out) const {
        residual_out = residual(normalised);
        return residual_out.allFinite() ? 0 : -1;
    }

    int df(const Eigen::VectorXd& normalised, Eigen::MatrixXd& jacobian_out) const {
        jacobian_out = jacobian(normalised);
        return jacobian_out.allFinite() ? 0 : -1;
    }

private:
    const std::vector<PathModel>& paths_;
    Eigen::VectorXd delay_change_;
    Eigen::VectorXd half_range_;
};

bool status_converged(LevenbergMarquardtStatus status) {
    switch (status) {
        case Eigen::LevenbergMarquardtSpace::RelativeReductionTooSmall:
        case Eigen::LevenbergMarquardtSpace::RelativeErrorTooSmall:
        case Eigen::LevenbergMarquardtSpace::RelativeErrorAndReductionTooSmall:
        case Eigen::LevenbergMarquardtSpace::CosinusTooSmall:
        case Eigen::LevenbergMarquardtSpace::FtolTooSmall:
        case Eigen::LevenbergMarquardtSpace::XtolTooSmall:
        case Eigen::LevenbergMarquardtSpace::GtolTooSmall:
            return true;
        default:
            return false;
    }
}

// Returns an empty string when the inputs can be solved, otherwise the reason
std::string check_inputs(const std::vector<PathModel>& paths, const Eigen::VectorXd& delays,
                         const Eigen::VectorXd& typical, const SolveOptions& options) {
    // Check the path surfaces
    if (paths.empty()) {
        return "no paths to solve";
    }
    const int count = paths.front().surface.parameters();
    const Eigen::VectorXd& half_range = paths.front().surface.half_range();
    if (count == 0) {
        return "path " + paths.front().name + " has no fitted surface";
    }
    for (const PathModel& path : paths) {
        if (path.surface.parameters() != count || path.surface.half_range() != half_range ||
            path.surface.coefficients().size() != quadratic_term_count(count)) {
            return "path " + path.name + " has a surface unlike " + paths.front().name;
        }
    }

    // Check the measurements
    if (delays.size() != static_cast<Eigen::Index>(paths.size()) ||
        typical.size() != static_cast<Eigen::Index>(paths.size())) {
        return std::to_string(delays.size()) + " delays and " + std::to_string(typical.size()) +
               " typical delays for " + std::to_string(paths.size()) + " paths";
    }
    for (std::size_t i = 0; i < paths.size(); ++i) {
        if (!std::isfinite(delays(i)) || !std::isfinite(typical(i))) {
            return "non-finite delay for path " + paths[i].name;
        }
    }

    // Check the options
    if (options.range.size() != count) {
        return "fitted range has " + std::to_string(options.range.size()) + " entries for " +
               std::to_string(count) + " parameters";
    }
    if (!options.range.allFinite() || (options.range.array() <= 0.0).any()) {
        return "fitted range must be finite and positive";
    }
    if (!(options.tolerance > 0.0) || !std::isfinite(options.tolerance)) {
        return "tolerance must be finite and positive";
    }
    if (options.max_iterations < 0) {
        return "max_iterations must not be negative";
    }
    return "";
}

}  // namespace

Eigen::MatrixXd sensitivity(const std::vector<PathModel>& paths, const Eigen::VectorXd& at) {
    Eigen::MatrixXd s(static_cast<Eigen::Index>(paths.size()), at.size());
    for (std::size_t i = 0; i < paths.size(); ++i) {
        if (paths[i].surface.parameters() != at.size()) {
            throw std::invalid_argument("path " + paths[i].name + " has " +
                                        std::to_string(paths[i].surface.parameters()) +
                                        " parameters, expected " + std::to_string(at.size()));
        }
        s.row(static_cast<Eigen::Index>(i)) = paths[i].surface.gradient(at).transpose();
    }
    return s;
}

double infinity_norm(const Eigen::MatrixXd& m) {
    if (m.size() == 0) {
        return 0.0;
    }
    return m.cwiseAbs().rowwise().sum().maxCoeff();
}

double condition_number(const Eigen::MatrixXd& s) {
    const double infinity = std::numeric_limits<double>::infinity();
    if (s.cols() == 0 || s.rows() < s.cols() || !s.allFinite()) {
        return infinity;
    }

    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(s);
    if (qr.rank() < s.cols()) {
        return infinity;
    }

    // Solve against the identity for the inverse, or the pseudo-inverse when taller
    const Eigen::MatrixXd inverse =
        qr.solve(Eigen::MatrixXd::Identity(s.rows(), s.rows()));
    return infinity_norm(s) * infinity_norm(inverse);
}

SingularCheck check_singular(const std::vector<PathModel>& paths, const Eigen::MatrixXd& s) {
    if (static_cast<Eigen::Index>(paths.size()) != s.rows()) {
        throw std::invalid_argument("sensitivity has " + std::to_string(s.rows()) + " rows for " +
                                    std::to_string(paths.size()) + " paths");
    }

    SingularCheck check;
    check.rank = s.allFinite() ? column_rank(s) : 0;
    check.condition = condition_number(s);

    const std::string prefix = "singular path set (" + path_list(paths) + "): ";
    if (s.cols() == 0 || check.rank < s.cols()) {
        check.singular = true;
        check.message = prefix + "rank " + std::to_string(check.rank) + " of " +
                        std::to_string(s.cols());
    } else if (!(check.condition <= singular_condition)) {
        check.singular = true;
        check.message = prefix + "condition number " + format_number(check.condition, 2) +
                        " exceeds " + format_number(singular_condition, 2);
    }
    return check;
}

bool residual_converged(const Eigen::VectorXd& residual, const Eigen::MatrixXd& jacobian,
                        double tolerance, double scale) {
    if (residual.size() == 0 || jacobian.rows() != residual.size()) {
        throw std::invalid_argument("convergence test of " + std::to_string(residual.size()) +
                                    " residuals against a Jacobian of " +
                                    std::to_string(jacobian.rows()) + " rows");
    }
    if (!residual.allFinite()) {
        return false;
    }
    if (residual.cwiseAbs().maxCoeff() <= tolerance * scale) {
        return true;
    }
    if (residual.size() == jacobian.cols()) {
        return false;
    }

    // Compare the cosine with sqrt(tolerance) because the solver judges its steps by the sum of
    // squares, which cannot resolve a smaller gradient in double precision.
    const double bound = std::sqrt(tolerance) * residual.norm();
    for (Eigen::Index j = 0; j < jacobian.cols(); ++j) {
        if (std::abs(jacobian.col(j).dot(residual)) > bound * jacobian.col(j).norm()) {
            return false;
        }
    }
    return true;
}

std::string parameter_name(int index, int parameters) {
    if (parameters == 2 && index == 0) {
        return "dVtn";
    }
    if (parameters == 2 && index == 1) {
        return "dVtp";
    }
    return "parameter " + std::to_string(index + 1);
}

Estimate solve_shifts(const std::vector<PathModel>& paths, const Eigen::VectorXd& delays,
                      const Eigen::VectorXd& typical, const SolveOptions& options) {
    Estimate estimate;
    estimate.reason = check_inputs(paths, delays, typical, options);
    if (!estimate.reason.empty()) {
        return estimate;
    }

    const int count = paths.front().surface.parameters();
    const Eigen::VectorXd half_range = paths.front().surface.half_range();
    const Eigen::VectorXd delay_change = delays - typical;

    // Reject a singular set before solving
    const Eigen::MatrixXd s = sensitivity(paths, Eigen::VectorXd::Zero(count));
    const SingularCheck check = check_singular(paths, s);
    estimate.condition = check.condition;
    if (check.singular) {
        estimate.reason = check.message;
        return estimate;
    }

    // Solve the linearised set for the first-order estimate
    Eigen::VectorXd normalised = s.colPivHouseholderQr().solve(delay_change);
    estimate.first_order = normalised.cwiseProduct(half_range);

    // Refine with Levenberg-Marquardt, one counted step at a time
    DelayModel model(paths, delay_change, half_range);
    Eigen::LevenbergMarquardt<DelayModel> solver(model);
    solver.parameters.ftol = options.tolerance;
    solver.parameters.xtol = options.tolerance;
    solver.parameters.maxfev = std::numeric_limits<Eigen::DenseIndex>::max();

    // Scale the residual test by the delays to stay above their rounding
    const double scale = std::max(1.0, delays.cwiseAbs().maxCoeff());
    bool converged = false;
    LevenbergMarquardtStatus status = solver.minimizeInit(normalised);
    if (status == Eigen::LevenbergMarquardtSpace::ImproperInputParameters ||
        status == Eigen::LevenbergMarquardtSpace::UserAsked) {
        estimate.reason = "Levenberg-Marquardt could not start from the first-order estimate";
        return estimate;
    }
    while (!converged && estimate.iterations < options.max_iterations) {
        status = solver.minimizeOneStep(normalised);
        ++estimate.iterations;
        if (status == Eigen::LevenbergMarquardtSpace::UserAsked) {
            break;
        }
        converged = status_converged(status) &&
                    residual_converged(model.residual(normalised), model.jacobian(normalised),
                                       options.tolerance, scale);
    }

    estimate.shift = normalised.cwiseProduct(half_range);
    estimate.residual = model.residual(normalised);

    // Report a failed solve with its last iterate
    if (status == Eigen::LevenbergMarquardtSpace::UserAsked) {
        estimate.reason = "Levenberg-Marquardt stepped where the delay model is not finite";
        return estimate;
    }
    if (!converged) {
        const std::string noun = options.max_iterations == 1 ? " iteration" : " iterations";
        estimate.reason = "Levenberg-Marquardt did not converge within " +
                          std::to_string(options.max_iterations) + noun + " (largest residual " +
                          format_number(estimate.residual.cwiseAbs().maxCoeff(), 3) + " ps)";
        return estimate;
    }

    // Reject shifts outside the fitted range. Allow the solver tolerance past the edge so that
    // a shift exactly on the edge is not rejected for rounding.
    std::string outside;
    for (int j = 0; j < count; ++j) {
        const double excess = std::abs(estimate.shift(j)) - options.range(j);
        if (excess > options.tolerance * half_range(j)) {
            const std::string unit = count == 2 ? " mV" : "";
            outside += (outside.empty() ? "" : ", ") + parameter_name(j, count) + " = " +
                       format_number(estimate.shift(j), 6) + unit + " lies " +
                       format_number(excess, 3) + unit + " outside the fitted range of +-" +
                       format_number(options.range(j), 6) + unit;
        }
    }
    if (!outside.empty()) {
        estimate.reason = outside;
        return estimate;
    }

    estimate.ok = true;
    return estimate;
}

}  // namespace shiftlens
