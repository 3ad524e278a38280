// Quadratic response surfaces
#include "surface/surface.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace shiftlens {

namespace {

// Pivots below this fraction of the largest count as zero. The design is in normalised units,
// so its columns are of order one and a genuine fit stays far above it.
constexpr double rank_threshold = 1e-10;

void require_finite(const Eigen::MatrixXd& values, const std::string& what) {
    if (!values.allFinite()) {
        throw FitError("non-finite value in " + what);
    }
}

}  // namespace

int quadratic_term_count(int parameters) {
    return 1 + parameters + parameters * (parameters + 1) / 2;
}

Eigen::RowVectorXd quadratic_terms(const Eigen::VectorXd& normalised) {
    const int count = static_cast<int>(normalised.size());
    Eigen::RowVectorXd terms(quadratic_term_count(count));

    // Fill the constant and linear terms
    terms(0) = 1.0;
    for (int i = 0; i < count; ++i) {
        terms(1 + i) = normalised(i);
    }

    // Add squares and cross terms row by row
    int column = 1 + count;
    for (int i = 0; i < count; ++i) {
        for (int j = i; j < count; ++j) {
            terms(column++) = normalised(i) * normalised(j);
        }
    }
    return terms;
}

Surface Surface::fit(const Eigen::MatrixXd& points, const Eigen::VectorXd& values,
                     const Eigen::VectorXd& half_range) {
    // Check the inputs
    const int count = static_cast<int>(points.cols());
    const int terms = quadratic_term_count(count);
    if (count == 0) {
        throw FitError("no parameters to fit");
    }
    if (half_range.size() != count) {
        throw FitError("half_range has " + std::to_string(half_range.size()) + " entries for " +
                       std::to_string(count) + " parameters");
    }
    if (values.size() != points.rows()) {
        throw FitError(std::to_string(values.size()) + " values for " +
                       std::to_string(points.rows()) + " sample points");
    }
    require_finite(points, "sample points");
    require_finite(values, "sample values");
    require_finite(half_range, "half_range");
    if ((half_range.array() <= 0.0).any()) {
        throw FitError("half_range must be positive");
    }
    if (points.rows() < terms) {
        throw FitError(std::to_string(points.rows()) + " samples cannot fit " +
                       std::to_string(terms) + " coefficients");
    }

    // Build the design in normalised units
    Eigen::MatrixXd design(points.rows(), terms);
    for (Eigen::Index row = 0; row < points.rows(); ++row) {
        const Eigen::VectorXd normalised = points.row(row).transpose().cwiseQuotient(half_range);
        design.row(row) = quadratic_terms(normalised);
    }

    // Solve by column-pivoting QR
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(design);
    qr.setThreshold(rank_threshold);
    if (qr.rank() < terms) {
        throw FitError("rank-deficient design: rank " + std::to_string(qr.rank()) + " of " +
                       std::to_string(terms) + " coefficients");
    }

    Surface surface;
    surface.coefficients_ = qr.solve(values);
    surface.half_range_ = half_range;
    return surface;
}

double Surface::value(const Eigen::VectorXd& point) const {
    const int count = parameters();
    if (point.size() != count || coefficients_.size() != quadratic_term_count(count)) {
        throw std::invalid_argument("point does not match the surface");
    }
    return quadratic_terms(point.cwiseQuotient(half_range_)).dot(coefficients_);
}

Eigen::VectorXd Surface::gradient(const Eigen::VectorXd& point) const {
    const int count = parameters();
    if (point.size() != count || coefficients_.size() != quadratic_term_count(count)) {
        throw std::invalid_argument("point does not match the surface");
    }
    const Eigen::VectorXd normalised = point.cwiseQuotient(half_range_);

    // Start from the linear terms
    Eigen::VectorXd gradient = coefficients_.segment(1, count);

    // Add the squares and cross terms
    int column = 1 + count;
    for (int i = 0; i < count; ++i) {
        for (int j = i; j < count; ++j) {
            const double coefficient = coefficients_(column++);
            if (i == j) {
                gradient(i) += 2.0 * coefficient * normalised(i);
            } else {
                gradient(i) += coefficient * normalised(j);
                gradient(j) += coefficient * normalised(i);
            }
        }
    }
    return gradient;
}

Surface Surface::scaled(double factor) const {
    Surface surface = *this;
    surface.coefficients_ *= factor;
    return surface;
}

Surface Surface::plus(const Surface& other) const {
    if (parameters() != other.parameters() || half_range_ != other.half_range_) {
        throw FitError("cannot add surfaces of different parameters or half ranges");
    }
    Surface surface = *this;
    surface.coefficients_ += other.coefficients_;
    return surface;
}

double Surface::max_residual(const Eigen::MatrixXd& points, const Eigen::VectorXd& values) const {
    if (points.rows() != values.size() || points.cols() != parameters()) {
        throw FitError("samples do not match the surface");
    }
    if (points.rows() == 0) {
        throw FitError("no samples to compare against");
    }

    double worst = 0.0;
    for (Eigen::Index row = 0; row < points.rows(); ++row) {
        const double difference = std::abs(value(points.row(row).transpose()) - values(row));
        if (std::isnan(difference)) {
            throw FitError("non-finite residual at sample " + std::to_string(row));
        }
        worst = std::max(worst, difference);
    }
    return worst;
}

}  // namespace shiftlens
