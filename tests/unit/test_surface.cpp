// Quadratic surface tests
#include "surface/surface.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <limits>

using shiftlens::FitError;
using shiftlens::Surface;

namespace {

// Known surface in ps, coefficients per 40 mV in the order 1, n, p, n*n, n*p, p*p
const Eigen::VectorXd& known_coefficients() {
    static const Eigen::VectorXd coefficients =
        (Eigen::VectorXd(6) << 100.0, 10.0, 3.0, 0.8, -0.4, 0.6).finished();
    return coefficients;
}

double known_delay(double n, double p) {
    const Eigen::VectorXd& c = known_coefficients();
    const double x = n / 40.0;
    const double y = p / 40.0;
    return c(0) + c(1) * x + c(2) * y + c(3) * x * x + c(4) * x * y + c(5) * y * y;
}

Eigen::VectorXd threshold_half_range() {
    return Eigen::Vector2d(40.0, 40.0);
}

// Sample the 25-point grid from -40 mV to 40 mV in 20 mV steps
void grid_samples(Eigen::MatrixXd& points, Eigen::VectorXd& values) {
    points.resize(25, 2);
    values.resize(25);
    int row = 0;
    for (int i = -2; i <= 2; ++i) {
        for (int j = -2; j <= 2; ++j) {
            points(row, 0) = 20.0 * i;
            points(row, 1) = 20.0 * j;
            values(row) = known_delay(points(row, 0), points(row, 1));
            ++row;
        }
    }
}

Surface known_surface() {
    Eigen::MatrixXd points;
    Eigen::VectorXd values;
    grid_samples(points, values);
    return Surface::fit(points, values, threshold_half_range());
}

}  // namespace

TEST_CASE("quadratic terms follow 1, n, p, n*n, n*p, p*p", "[surface]") {
    const Eigen::RowVectorXd terms = shiftlens::quadratic_terms(Eigen::Vector2d(2.0, 3.0));
    REQUIRE(terms.size() == 6);
    CHECK(terms(0) == 1.0);
    CHECK(terms(1) == 2.0);
    CHECK(terms(2) == 3.0);
    CHECK(terms(3) == 4.0);
    CHECK(terms(4) == 6.0);
    CHECK(terms(5) == 9.0);

    CHECK(shiftlens::quadratic_term_count(1) == 3);
    CHECK(shiftlens::quadratic_term_count(3) == 10);
    CHECK(shiftlens::quadratic_terms(Eigen::Vector3d(1.0, 2.0, 3.0)).size() == 10);
}

TEST_CASE("fit recovers a known quadratic from the 25-point grid", "[surface]") {
    const Surface surface = known_surface();

    REQUIRE(surface.parameters() == 2);
    REQUIRE(surface.coefficients().size() == 6);
    for (int i = 0; i < 6; ++i) {
        CHECK(surface.coefficients()(i) == Catch::Approx(known_coefficients()(i)).margin(1e-12));
    }
    CHECK(surface.constant() == Catch::Approx(100.0).margin(1e-12));
    CHECK(surface.value(Eigen::Vector2d(13.0, -27.0)) ==
          Catch::Approx(known_delay(13.0, -27.0)).margin(1e-12));
}

TEST_CASE("gradient is per full-range shift", "[surface]") {
    const Surface surface = known_surface();

    // Differentiate by hand at n = 20 mV, p = -40 mV (x = 0.5, y = -1)
    const Eigen::VectorXd gradient = surface.gradient(Eigen::Vector2d(20.0, -40.0));
    const double expected_n = 10.0 + 2.0 * 0.8 * 0.5 + (-0.4) * (-1.0);
    const double expected_p = 3.0 + (-0.4) * 0.5 + 2.0 * 0.6 * (-1.0);
    CHECK(gradient(0) == Catch::Approx(expected_n).margin(1e-12));
    CHECK(gradient(1) == Catch::Approx(expected_p).margin(1e-12));
}

TEST_CASE("fit rejects too few samples", "[surface]") {
    Eigen::MatrixXd points(5, 2);
    points << -40, -40, 40, -40, -40, 40, 40, 40, 0, 0;
    Eigen::VectorXd values(5);
    for (int row = 0; row < 5; ++row) {
        values(row) = known_delay(points(row, 0), points(row, 1));
    }
    CHECK_THROWS_AS(Surface::fit(points, values, threshold_half_range()), FitError);
}

TEST_CASE("fit rejects collinear samples", "[surface]") {
    // Place ten samples on p = 0.5 n + 10 mV, then on p = n
    for (const double slope : {0.5, 1.0}) {
        const double offset = slope == 0.5 ? 10.0 : 0.0;
        Eigen::MatrixXd points(10, 2);
        Eigen::VectorXd values(10);
        for (int row = 0; row < 10; ++row) {
            points(row, 0) = -40.0 + 8.0 * row;
            points(row, 1) = slope * points(row, 0) + offset;
            values(row) = known_delay(points(row, 0), points(row, 1));
        }
        CHECK_THROWS_AS(Surface::fit(points, values, threshold_half_range()), FitError);
    }
}

TEST_CASE("fit rejects non-finite and mismatched input", "[surface]") {
    Eigen::MatrixXd points;
    Eigen::VectorXd values;
    grid_samples(points, values);

    SECTION("NaN value") {
        values(7) = std::numeric_limits<double>::quiet_NaN();
        CHECK_THROWS_AS(Surface::fit(points, values, threshold_half_range()), FitError);
    }
    SECTION("infinite point") {
        points(3, 1) = std::numeric_limits<double>::infinity();
        CHECK_THROWS_AS(Surface::fit(points, values, threshold_half_range()), FitError);
    }
    SECTION("value count differs from point count") {
        const Eigen::VectorXd short_values = values.head(24);
        CHECK_THROWS_AS(Surface::fit(points, short_values, threshold_half_range()), FitError);
    }
    SECTION("half range of the wrong size") {
        CHECK_THROWS_AS(Surface::fit(points, values, Eigen::Vector3d(40.0, 40.0, 40.0)), FitError);
    }
    SECTION("zero half range") {
        CHECK_THROWS_AS(Surface::fit(points, values, Eigen::Vector2d(40.0, 0.0)), FitError);
    }
}

TEST_CASE("scaled and plus combine coefficients", "[surface]") {
    const Surface surface = known_surface();

    const Surface tripled = surface.scaled(3.0);
    const Surface sum = surface.plus(tripled);
    for (int i = 0; i < 6; ++i) {
        CHECK(tripled.coefficients()(i) == Catch::Approx(3.0 * surface.coefficients()(i)));
        CHECK(sum.coefficients()(i) == Catch::Approx(4.0 * surface.coefficients()(i)));
    }
    CHECK(sum.half_range() == surface.half_range());

    // Refuse a surface fitted over another half range
    Eigen::MatrixXd points;
    Eigen::VectorXd values;
    grid_samples(points, values);
    const Surface wider = Surface::fit(points, values, Eigen::Vector2d(40.0, 50.0));
    CHECK_THROWS_AS(surface.plus(wider), FitError);
}

TEST_CASE("max_residual picks the largest difference wherever it lies", "[surface]") {
    const Surface surface = known_surface();
    Eigen::MatrixXd points;
    Eigen::VectorXd values;
    grid_samples(points, values);

    // Perturb two samples by unequal amounts, then swap which one is larger
    Eigen::VectorXd first = values;
    first(2) += 0.25;
    first(20) -= 0.75;
    CHECK(surface.max_residual(points, first) == Catch::Approx(0.75).margin(1e-9));

    Eigen::VectorXd second = values;
    second(2) -= 0.75;
    second(20) += 0.25;
    CHECK(surface.max_residual(points, second) == Catch::Approx(0.75).margin(1e-9));

    CHECK(surface.max_residual(points, values) < 1e-12);
    CHECK_THROWS_AS(surface.max_residual(points, values.head(3)), FitError);
}
