// Sensitivity and shift solver tests
#include "surface/solve.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <limits>
#include <vector>

using Catch::Matchers::ContainsSubstring;
using shiftlens::PathModel;
using shiftlens::Surface;

namespace {

struct Coefficients {
    double c0, cn, cp, cnn, cnp, cpp;  // ps per 40 mV
};

double delay_of(const Coefficients& c, double n, double p) {
    const double x = n / 40.0;
    const double y = p / 40.0;
    return c.c0 + c.cn * x + c.cp * y + c.cnn * x * x + c.cnp * x * y + c.cpp * y * y;
}

// Fit a path surface to its own quadratic sampled on the 25-point grid
PathModel make_path(const std::string& name, const Coefficients& c) {
    Eigen::MatrixXd points(25, 2);
    Eigen::VectorXd values(25);
    int row = 0;
    for (int i = -2; i <= 2; ++i) {
        for (int j = -2; j <= 2; ++j) {
            points(row, 0) = 20.0 * i;
            points(row, 1) = 20.0 * j;
            values(row) = delay_of(c, points(row, 0), points(row, 1));
            ++row;
        }
    }
    return PathModel{name, Surface::fit(points, values, Eigen::Vector2d(40.0, 40.0))};
}

shiftlens::SolveOptions threshold_options(int max_iterations = 50) {
    shiftlens::SolveOptions options;
    options.max_iterations = max_iterations;
    options.range = Eigen::Vector2d(40.0, 40.0);
    return options;
}

// Delays of every path at a true shift, with the typical delays at zero shift
void measure(const std::vector<PathModel>& paths, double n, double p, Eigen::VectorXd& delays,
             Eigen::VectorXd& typical) {
    delays.resize(static_cast<Eigen::Index>(paths.size()));
    typical.resize(static_cast<Eigen::Index>(paths.size()));
    for (std::size_t i = 0; i < paths.size(); ++i) {
        delays(i) = paths[i].surface.value(Eigen::Vector2d(n, p));
        typical(i) = paths[i].surface.constant();
    }
}

shiftlens::Estimate solve_at(const std::vector<PathModel>& paths, double n, double p,
                             const shiftlens::SolveOptions& options) {
    Eigen::VectorXd delays;
    Eigen::VectorXd typical;
    measure(paths, n, p, delays, typical);
    return shiftlens::solve_shifts(paths, delays, typical, options);
}

std::vector<PathModel> mild_pair() {
    return {make_path("nand2_chain", {100.0, 10.0, 3.0, 0.5, 0.3, 0.4}),
            make_path("nor2_chain", {120.0, 3.0, 9.0, 0.6, -0.2, 0.5})};
}

// Curvature comparable to the slopes, so the first-order start is well off
std::vector<PathModel> curved_pair() {
    return {make_path("nand4_chain", {100.0, 10.0, 3.0, 6.0, 1.0, 1.0}),
            make_path("nor4_chain", {120.0, 3.0, 9.0, 1.0, 1.0, 6.0})};
}

}  // namespace

TEST_CASE("infinity norm takes the largest row sum in either row order", "[solve]") {
    // Row sums 3 and 8, so the norm is 8 whichever row comes first
    Eigen::Matrix2d s;
    s << 1.0, -2.0, 3.0, 5.0;
    Eigen::Matrix2d swapped;
    swapped << 3.0, 5.0, 1.0, -2.0;
    CHECK(shiftlens::infinity_norm(s) == 8.0);
    CHECK(shiftlens::infinity_norm(swapped) == 8.0);
}

TEST_CASE("condition number matches a hand calculation", "[solve]") {
    // S = [[4, 1], [2, 3]], det = 10, ||S||inf = max(5, 5) = 5
    // S^-1 = [[0.3, -0.1], [-0.2, 0.4]], ||S^-1||inf = max(0.4, 0.6) = 0.6
    // cond = 5 * 0.6 = 3.0
    Eigen::Matrix2d s;
    s << 4.0, 1.0, 2.0, 3.0;
    CHECK(shiftlens::condition_number(s) == Catch::Approx(3.0).epsilon(1e-12));

    // S = [[1, 2], [3, 5]], det = -1, ||S||inf = max(3, 8) = 8
    // S^-1 = [[-5, 2], [3, -1]], ||S^-1||inf = max(7, 4) = 7, cond = 56
    Eigen::Matrix2d unequal;
    unequal << 1.0, 2.0, 3.0, 5.0;
    Eigen::Matrix2d swapped;
    swapped << 3.0, 5.0, 1.0, 2.0;
    CHECK(shiftlens::condition_number(unequal) == Catch::Approx(56.0).epsilon(1e-12));
    CHECK(shiftlens::condition_number(swapped) == Catch::Approx(56.0).epsilon(1e-12));
}

TEST_CASE("condition number of taller and rank-deficient matrices", "[solve]") {
    // S = [[2, 0], [0, 1], [0, 1]], pinv = [[0.5, 0, 0], [0, 0.5, 0.5]]
    // ||S||inf = 2, ||pinv||inf = 1, cond = 2
    Eigen::MatrixXd tall(3, 2);
    tall << 2.0, 0.0, 0.0, 1.0, 0.0, 1.0;
    CHECK(shiftlens::condition_number(tall) == Catch::Approx(2.0).epsilon(1e-12));

    Eigen::Matrix2d repeated;
    repeated << 4.0, 1.0, 4.0, 1.0;
    CHECK(std::isinf(shiftlens::condition_number(repeated)));
    CHECK(std::isinf(shiftlens::condition_number(Eigen::MatrixXd(1, 2))));
}

TEST_CASE("sensitivity rows are paths and columns are nMOS then pMOS", "[solve]") {
    const std::vector<PathModel> paths = mild_pair();
    const Eigen::MatrixXd s = shiftlens::sensitivity(paths, Eigen::Vector2d::Zero());
    REQUIRE(s.rows() == 2);
    REQUIRE(s.cols() == 2);
    CHECK(s(0, 0) == Catch::Approx(10.0));
    CHECK(s(0, 1) == Catch::Approx(3.0));
    CHECK(s(1, 0) == Catch::Approx(3.0));
    CHECK(s(1, 1) == Catch::Approx(9.0));

    // Away from the origin the curvature enters (n = 40 mV, p = 0: x = 1, y = 0)
    const Eigen::MatrixXd shifted = shiftlens::sensitivity(paths, Eigen::Vector2d(40.0, 0.0));
    CHECK(shifted(0, 0) == Catch::Approx(10.0 + 2.0 * 0.5));
    CHECK(shifted(0, 1) == Catch::Approx(3.0 + 0.3));
}

TEST_CASE("identical paths form a singular set", "[solve]") {
    const Coefficients nand4 = {100.0, 10.0, 3.0, 0.5, 0.3, 0.4};
    const std::vector<PathModel> paths = {make_path("nand4_1", nand4),
                                          make_path("nand4_1_copy", nand4)};

    const Eigen::MatrixXd s = shiftlens::sensitivity(paths, Eigen::Vector2d::Zero());
    const shiftlens::SingularCheck check = shiftlens::check_singular(paths, s);
    CHECK(check.singular);
    CHECK(check.rank == 1);
    CHECK_THAT(check.message, ContainsSubstring("nand4_1,") &&
                                  ContainsSubstring("nand4_1_copy") &&
                                  ContainsSubstring("rank 1 of 2"));

    const shiftlens::Estimate estimate = solve_at(paths, 10.0, -5.0, threshold_options());
    CHECK_FALSE(estimate.ok);
    CHECK(estimate.shift.size() == 0);
    CHECK_THAT(estimate.reason, ContainsSubstring("nand4_1,") &&
                                    ContainsSubstring("nand4_1_copy"));
}

TEST_CASE("ill-conditioned set reports its condition number", "[solve]") {
    const std::vector<PathModel> paths = {
        make_path("inv_a", {100.0, 10.0, 3.0, 0.0, 0.0, 0.0}),
        make_path("inv_b", {100.0, 10.0, 3.0 + 1e-6, 0.0, 0.0, 0.0})};
    const Eigen::MatrixXd s = shiftlens::sensitivity(paths, Eigen::Vector2d::Zero());
    const shiftlens::SingularCheck check = shiftlens::check_singular(paths, s);
    CHECK(check.singular);
    CHECK(check.rank == 2);
    CHECK(check.condition > shiftlens::singular_condition);
    CHECK_THAT(check.message, ContainsSubstring("inv_a, inv_b") &&
                                  ContainsSubstring("exceeds 1e+06"));

    const std::vector<PathModel> good = mild_pair();
    const shiftlens::SingularCheck fine =
        shiftlens::check_singular(good, shiftlens::sensitivity(good, Eigen::Vector2d::Zero()));
    CHECK_FALSE(fine.singular);
    CHECK(fine.message.empty());
}

TEST_CASE("solve recovers shifts on and off the grid", "[solve]") {
    const std::vector<PathModel> paths = mild_pair();
    std::vector<Eigen::Vector2d> truths;
    for (int i = -2; i <= 2; ++i) {
        for (int j = -2; j <= 2; ++j) {
            truths.emplace_back(20.0 * i, 20.0 * j);
        }
    }
    truths.emplace_back(13.7, -27.1);
    truths.emplace_back(-33.3, 5.5);
    truths.emplace_back(39.9, -39.9);
    truths.emplace_back(-0.01, 0.02);

    for (const Eigen::Vector2d& truth : truths) {
        INFO("true shift " << truth.transpose());
        const shiftlens::Estimate estimate =
            solve_at(paths, truth(0), truth(1), threshold_options());
        REQUIRE(estimate.ok);
        CHECK(std::abs(estimate.shift(0) - truth(0)) < 1e-6);
        CHECK(std::abs(estimate.shift(1) - truth(1)) < 1e-6);
        CHECK(estimate.residual.cwiseAbs().maxCoeff() < 1e-8);
        CHECK(estimate.first_order.size() == 2);
        CHECK(estimate.condition > 1.0);
    }
}

TEST_CASE("solve handles a taller path set", "[solve]") {
    std::vector<PathModel> paths = mild_pair();
    paths.push_back(make_path("aoi21_chain", {90.0, 6.0, 6.0, 0.2, 0.1, -0.3}));

    const shiftlens::Estimate estimate = solve_at(paths, 25.0, -12.5, threshold_options());
    REQUIRE(estimate.ok);
    CHECK(estimate.shift(0) == Catch::Approx(25.0).margin(1e-6));
    CHECK(estimate.shift(1) == Catch::Approx(-12.5).margin(1e-6));
    CHECK(estimate.residual.size() == 3);

    // Disturb one delay so that no shift fits all three paths exactly
    Eigen::VectorXd delays;
    Eigen::VectorXd typical;
    measure(paths, 25.0, -12.5, delays, typical);
    delays(2) += 0.05;
    const shiftlens::Estimate noisy =
        shiftlens::solve_shifts(paths, delays, typical, threshold_options());
    REQUIRE(noisy.ok);
    CHECK(noisy.residual.cwiseAbs().maxCoeff() > 1e-3);
    CHECK(std::abs(noisy.shift(0) - 25.0) < 0.5);
    CHECK(std::abs(noisy.shift(1) + 12.5) < 0.5);

    // Leave the residual orthogonal to every column of S to within sqrt(tolerance)
    const Eigen::MatrixXd s = shiftlens::sensitivity(paths, noisy.shift);
    for (Eigen::Index j = 0; j < s.cols(); ++j) {
        const double cosine =
            std::abs(s.col(j).dot(noisy.residual)) / (s.col(j).norm() * noisy.residual.norm());
        CHECK(cosine < 1e-5);
    }

    // Tighten the tolerance and expect the same optimum
    shiftlens::SolveOptions tight = threshold_options();
    tight.tolerance = 1e-13;
    const shiftlens::Estimate tighter = shiftlens::solve_shifts(paths, delays, typical, tight);
    REQUIRE(tighter.ok);
    CHECK(std::abs(tighter.shift(0) - noisy.shift(0)) < 1e-6);
    CHECK(std::abs(tighter.shift(1) - noisy.shift(1)) < 1e-6);
}

TEST_CASE("max_iterations bounds the Levenberg-Marquardt iterations exactly", "[solve]") {
    const std::vector<PathModel> paths = curved_pair();
    const double n = 30.0;
    const double p = 25.0;

    // Count the iterations with a generous bound
    const shiftlens::Estimate free_run = solve_at(paths, n, p, threshold_options(1000));
    REQUIRE(free_run.ok);
    const int needed = free_run.iterations;
    INFO("iterations needed: " << needed);
    REQUIRE(needed >= 2);
    CHECK(std::abs(free_run.first_order(0) - n) > 1.0);
    CHECK(free_run.shift(0) == Catch::Approx(n).margin(1e-6));
    CHECK(free_run.shift(1) == Catch::Approx(p).margin(1e-6));

    const shiftlens::Estimate exact = solve_at(paths, n, p, threshold_options(needed));
    CHECK(exact.ok);
    CHECK(exact.iterations == needed);

    const shiftlens::Estimate short_run = solve_at(paths, n, p, threshold_options(needed - 1));
    CHECK_FALSE(short_run.ok);
    CHECK(short_run.iterations == needed - 1);
    CHECK_THAT(short_run.reason, ContainsSubstring("did not converge within " +
                                                   std::to_string(needed - 1) + " iteration"));
}

TEST_CASE("shifts outside the fitted range are rejected", "[solve]") {
    const std::vector<PathModel> paths = mild_pair();

    const shiftlens::Estimate outside = solve_at(paths, 40.5, 10.0, threshold_options());
    CHECK_FALSE(outside.ok);
    CHECK_THAT(outside.reason, ContainsSubstring("dVtn") && ContainsSubstring("0.5 mV outside"));
    CHECK_THAT(outside.reason, !ContainsSubstring("dVtp"));
    REQUIRE(outside.shift.size() == 2);
    CHECK(outside.shift(0) == Catch::Approx(40.5).margin(1e-6));

    const shiftlens::Estimate below = solve_at(paths, 10.0, -40.5, threshold_options());
    CHECK_FALSE(below.ok);
    CHECK_THAT(below.reason, ContainsSubstring("dVtp") && !ContainsSubstring("dVtn"));

    const shiftlens::Estimate inside = solve_at(paths, 39.5, 10.0, threshold_options());
    CHECK(inside.ok);
    CHECK(inside.shift(0) == Catch::Approx(39.5).margin(1e-6));
}

TEST_CASE("bad measurements give no estimate", "[solve]") {
    const std::vector<PathModel> paths = mild_pair();
    Eigen::VectorXd delays;
    Eigen::VectorXd typical;
    measure(paths, 5.0, 5.0, delays, typical);

    SECTION("non-finite delay") {
        delays(1) = std::numeric_limits<double>::quiet_NaN();
        const shiftlens::Estimate estimate =
            shiftlens::solve_shifts(paths, delays, typical, threshold_options());
        CHECK_FALSE(estimate.ok);
        CHECK_THAT(estimate.reason, ContainsSubstring("non-finite") &&
                                        ContainsSubstring("nor2_chain"));
    }
    SECTION("infinite typical delay") {
        typical(0) = std::numeric_limits<double>::infinity();
        const shiftlens::Estimate estimate =
            shiftlens::solve_shifts(paths, delays, typical, threshold_options());
        CHECK_FALSE(estimate.ok);
        CHECK_THAT(estimate.reason, ContainsSubstring("nand2_chain"));
    }
    SECTION("delay count differs from path count") {
        const Eigen::VectorXd short_delays = delays.head(1);
        const shiftlens::Estimate estimate =
            shiftlens::solve_shifts(paths, short_delays, typical, threshold_options());
        CHECK_FALSE(estimate.ok);
        CHECK_THAT(estimate.reason, ContainsSubstring("1 delays"));
    }
    SECTION("fitted range missing") {
        shiftlens::SolveOptions options;
        const shiftlens::Estimate estimate =
            shiftlens::solve_shifts(paths, delays, typical, options);
        CHECK_FALSE(estimate.ok);
        CHECK_THAT(estimate.reason, ContainsSubstring("fitted range"));
    }
}
