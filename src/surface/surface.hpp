// Quadratic response surfaces
#pragma once

#include <Eigen/Dense>
#include <stdexcept>
#include <string>
#include <vector>

namespace shiftlens {

struct FitError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A full quadratic in k parameters with every cross term (k = 2: c0, cn, cp, cnn, cnp, cpp).
// Parameters are given in their own units (mV for thresholds) and divided by half_range before
// fitting, so coefficients and gradients are per full-range shift.
class Surface {
public:
    Surface() = default;

    // Least squares by column-pivoting QR. points: one row a sample, one column a parameter.
    // Fewer samples than coefficients, a rank-deficient design or a non-finite value is a FitError.
    static Surface fit(const Eigen::MatrixXd& points, const Eigen::VectorXd& values,
                       const Eigen::VectorXd& half_range);

    int parameters() const { return static_cast<int>(half_range_.size()); }
    const Eigen::VectorXd& coefficients() const { return coefficients_; }
    const Eigen::VectorXd& half_range() const { return half_range_; }

    double value(const Eigen::VectorXd& point) const;
    // Gradient per full-range shift (value units per half_range) at a point in parameter units
    Eigen::VectorXd gradient(const Eigen::VectorXd& point) const;
    double constant() const { return coefficients_(0); }

    // The same surface with every coefficient multiplied (a path of stages identical stages)
    Surface scaled(double factor) const;
    // The same surface plus another (a ring: chain stages plus the enable stage)
    Surface plus(const Surface& other) const;

    // Largest absolute difference between the surface and samples
    double max_residual(const Eigen::MatrixXd& points, const Eigen::VectorXd& values) const;

private:
    Eigen::VectorXd coefficients_;
    Eigen::VectorXd half_range_;
};

// The design row of a full quadratic at a normalised point: 1, x_i, then x_i*x_j for i <= j
// taken row by row (k = 2: 1, n, p, n*n, n*p, p*p)
Eigen::RowVectorXd quadratic_terms(const Eigen::VectorXd& normalised);

// Number of coefficients of a full quadratic in k parameters
int quadratic_term_count(int parameters);

}  // namespace shiftlens
