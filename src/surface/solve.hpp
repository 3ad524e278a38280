// Sensitivity matrix and shift solvers
#pragma once

#include "surface/surface.hpp"

#include <Eigen/Dense>
#include <optional>
#include <string>
#include <vector>

namespace shiftlens {

struct PathModel {
    std::string name;
    Surface surface;  // path delay in ps against the shifts
};

// S at a point: one row a path, one column a parameter, in ps per full-range shift
Eigen::MatrixXd sensitivity(const std::vector<PathModel>& paths, const Eigen::VectorXd& at);

// ||S||inf * ||S^-1||inf; for a taller S the pseudo-inverse stands in for S^-1.
// Infinity for a rank-deficient S.
double condition_number(const Eigen::MatrixXd& s);
double infinity_norm(const Eigen::MatrixXd& m);

struct SingularCheck {
    bool singular = false;
    int rank = 0;
    double condition = 0.0;
    std::string message;  // names the paths of the set when singular
};

constexpr double singular_condition = 1e6;
SingularCheck check_singular(const std::vector<PathModel>& paths, const Eigen::MatrixXd& s);

struct SolveOptions {
    int max_iterations = 50;                      // Levenberg-Marquardt iterations
    Eigen::VectorXd range;                        // fitted range, |shift| <= range, in parameter units
    double tolerance = 1e-10;                     // on the normalised step and residual
};

struct Estimate {
    bool ok = false;
    std::string reason;              // why there is no estimate
    Eigen::VectorXd shift;           // quadratic estimate, parameter units
    Eigen::VectorXd first_order;     // S^-1 dT, parameter units
    Eigen::VectorXd residual;        // ps, modelled minus measured delay change, one a path
    int iterations = 0;
    double condition = 0.0;
};

// Converged when every |residual| (ps) <= tolerance * scale, or for a taller set when the
// residual is orthogonal to each column of the Jacobian to within sqrt(tolerance) (a cosine).
// A residual that is not finite never converges. The Jacobian has one row a residual.
bool residual_converged(const Eigen::VectorXd& residual, const Eigen::MatrixXd& jacobian,
                        double tolerance, double scale);

// Display name of a parameter in messages (dVtn and dVtp for two parameters)
std::string parameter_name(int index, int parameters);

// Solves surface_i(P) - constant_i = delay_i - typical_i for P. typical_i is the path's
// zero-shift delay (from simulation, or from a die average for relative estimates).
// shift stays empty for a singular set and holds the last iterate whenever the solve ran,
// including a failed one, so read it only when ok is set.
Estimate solve_shifts(const std::vector<PathModel>& paths, const Eigen::VectorXd& delays,
                      const Eigen::VectorXd& typical, const SolveOptions& options);

}  // namespace shiftlens
