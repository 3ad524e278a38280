// Sensitivity and shift solver tests
#include "surface/solve.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <limits>
#include <stdexcept>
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
PathModel make_path(const std::string& name, const Coefficients& c,
                    const Eigen::Vector2d& half_range = Eigen::Vector2d(40.0, 40.0)) {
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
    return PathModel{name, Surface::fit(points, values, half_range)};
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
    Eigen::MatrixXd wide(1, 2);
    wide << 4.0, 1.0;
    CHECK(std::isinf(shiftlens::condition_number(wide)));
}

TEST_CASE("condition number is infinite without columns or with a non-finite entry", "[solve]") {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double infinity = std::numeric_limits<double>::infinity();

    // Refuse a matrix without columns
    CHECK(shiftlens::condition_number(Eigen::MatrixXd(0, 0)) == infinity);
    CHECK(shiftlens::condition_number(Eigen::MatrixXd(2, 0)) == infinity);

    // Refuse a NaN or an infinity in either column of a square and a taller matrix
    for (const double bad : {nan, infinity, -infinity}) {
        INFO("entry " << bad);
        Eigen::Matrix2d first;
        first << bad, 1.0, 2.0, 3.0;
        Eigen::Matrix2d second;
        second << 4.0, 1.0, 2.0, bad;
        Eigen::MatrixXd tall(3, 2);
        tall << 2.0, 0.0, 0.0, 1.0, bad, 1.0;
        CHECK(shiftlens::condition_number(first) == infinity);
        CHECK(shiftlens::condition_number(second) == infinity);
        CHECK(shiftlens::condition_number(tall) == infinity);
    }

    // A NaN above the diagonal of a triangular matrix leaves its QR at full rank, so only the
    // guard keeps the result from reading NaN
    Eigen::Matrix2d upper;
    upper << 9.0, nan, 0.0, -8.0;
    CHECK(shiftlens::condition_number(upper) == infinity);

    // Report a set without columns as singular
    const std::vector<PathModel> paths = mild_pair();
    const shiftlens::SingularCheck check = shiftlens::check_singular(paths, Eigen::MatrixXd(2, 0));
    CHECK(check.singular);
    CHECK_THAT(check.message, ContainsSubstring("nand2_chain, nor2_chain") && ContainsSubstring("rank 0 of 0"));
}

TEST_CASE("a set with fewer paths than parameters is refused as singular", "[solve]") {
    const std::vector<PathModel> paths = {make_path("nand2_chain", {100.0, 10.0, 3.0, 0.5, 0.3, 0.4})};
    const Eigen::MatrixXd s = shiftlens::sensitivity(paths, Eigen::Vector2d::Zero());
    REQUIRE(s.rows() == 1);
    CHECK(std::isinf(shiftlens::condition_number(s)));

    const shiftlens::SingularCheck check = shiftlens::check_singular(paths, s);
    CHECK(check.singular);
    CHECK(check.rank == 1);
    CHECK_THAT(check.message, ContainsSubstring("(nand2_chain)") && ContainsSubstring("rank 1 of 2"));

    const shiftlens::Estimate estimate = solve_at(paths, 10.0, -5.0, threshold_options());
    CHECK_FALSE(estimate.ok);
    CHECK(estimate.shift.size() == 0);
    CHECK_THAT(estimate.reason, ContainsSubstring("singular path set (nand2_chain)"));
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

TEST_CASE("condition numbers just below and just above 1e6", "[solve]") {
    // S = [[10, 3], [10, 3 + d]], det = 10 d, ||S||inf = 13 + d
    // S^-1 = [[3 + d, -3], [-10, 10]] / (10 d), ||S^-1||inf = 20 / (10 d) = 2 / d
    // cond = (13 + d) * 2 / d = 26 / d + 2
    //   d = 2.62e-5: 26 / 2.62e-5 + 2 = 992368.4
    //   d = 2.58e-5: 26 / 2.58e-5 + 2 = 1007753.9
    struct Case {
        double d;
        double condition;
        bool singular;
    };
    for (const Case& item : {Case{2.62e-5, 26.0 / 2.62e-5 + 2.0, false},
                             Case{2.58e-5, 26.0 / 2.58e-5 + 2.0, true}}) {
        INFO("d = " << item.d);
        const std::vector<PathModel> paths = {
            make_path("inv_a", {100.0, 10.0, 3.0, 0.0, 0.0, 0.0}),
            make_path("inv_b", {100.0, 10.0, 3.0 + item.d, 0.0, 0.0, 0.0})};
        const Eigen::MatrixXd s = shiftlens::sensitivity(paths, Eigen::Vector2d::Zero());
        const shiftlens::SingularCheck check = shiftlens::check_singular(paths, s);
        CHECK(check.condition == Catch::Approx(item.condition).epsilon(1e-6));
        CHECK(check.singular == item.singular);

        const shiftlens::Estimate estimate = solve_at(paths, 12.0, -7.0, threshold_options());
        CHECK(estimate.condition == Catch::Approx(item.condition).epsilon(1e-6));
        CHECK(estimate.ok == !item.singular);
        if (item.singular) {
            CHECK_THAT(estimate.reason, ContainsSubstring("inv_a, inv_b") &&
                                            ContainsSubstring("exceeds 1e+06"));
        } else {
            REQUIRE(estimate.ok);
            CHECK(estimate.shift(0) == Catch::Approx(12.0).margin(1e-4));
            CHECK(estimate.shift(1) == Catch::Approx(-7.0).margin(1e-4));
        }
    }
}

TEST_CASE("paths with unlike half-ranges or parameter counts are refused", "[solve]") {
    const Coefficients nand2 = {100.0, 10.0, 3.0, 0.5, 0.3, 0.4};
    const Coefficients nor2 = {120.0, 3.0, 9.0, 0.6, -0.2, 0.5};
    Eigen::VectorXd delays;
    Eigen::VectorXd typical;

    // Refuse another half-range with the same parameter count, in either order
    const PathModel wide = make_path("nor2_wide", nor2, Eigen::Vector2d(40.0, 20.0));
    for (const std::vector<PathModel>& paths :
         {std::vector<PathModel>{make_path("nand2_chain", nand2), wide},
          std::vector<PathModel>{wide, make_path("nand2_chain", nand2)}}) {
        INFO("first path " << paths.front().name);
        measure(paths, 5.0, 5.0, delays, typical);
        const shiftlens::Estimate estimate =
            shiftlens::solve_shifts(paths, delays, typical, threshold_options());
        CHECK_FALSE(estimate.ok);
        CHECK_THAT(estimate.reason, ContainsSubstring("path " + paths.back().name +
                                                      " has a surface unlike " +
                                                      paths.front().name));
    }

    // Refuse one parameter against two
    Eigen::MatrixXd points(5, 1);
    Eigen::VectorXd values(5);
    for (int i = 0; i < 5; ++i) {
        points(i, 0) = 20.0 * (i - 2);
        values(i) = 90.0 + 0.1 * points(i, 0);
    }
    const PathModel single{"inv_single", Surface::fit(points, values, Eigen::VectorXd::Constant(1, 40.0))};
    const std::vector<PathModel> mixed = {make_path("nand2_chain", nand2), single};
    const shiftlens::Estimate estimate = shiftlens::solve_shifts(
        mixed, Eigen::Vector2d(100.0, 90.0), Eigen::Vector2d(100.0, 90.0), threshold_options());
    CHECK_FALSE(estimate.ok);
    CHECK_THAT(estimate.reason, ContainsSubstring("path inv_single has a surface unlike nand2_chain"));
}

TEST_CASE("the residual test scales with the largest delay", "[solve]") {
    // A path near 1e7 ps rounds its residual to steps of about 2e-9 ps, which its 1e3 ps slope
    // turns into a gradient far above the orthogonality bound of a set 1e-6 ps short of
    // consistent. Such a set converges only because its largest residual stays under the
    // tolerance times the largest delay (1e-3 ps), whichever path holds that delay.
    const PathModel long_path = make_path("long_chain", {1.0e7, 1.0e3, 3.0e2, 50.0, 30.0, 40.0});
    const PathModel nor2 = make_path("nor2_chain", {120.0, 3.0, 9.0, 0.6, -0.2, 0.5});
    const PathModel aoi21 = make_path("aoi21_chain", {90.0, 6.0, 6.0, 0.2, 0.1, -0.3});
    for (const std::vector<PathModel>& paths : {std::vector<PathModel>{long_path, nor2, aoi21},
                                                std::vector<PathModel>{nor2, aoi21, long_path}}) {
        for (const Eigen::Vector2d& truth :
             {Eigen::Vector2d(25.0, -12.5), Eigen::Vector2d(-33.3, 5.5), Eigen::Vector2d(20.0, 20.0)}) {
            INFO("first path " << paths.front().name << ", true shift " << truth.transpose());
            Eigen::VectorXd delays;
            Eigen::VectorXd typical;
            measure(paths, truth(0), truth(1), delays, typical);
            delays(paths.front().name == "nor2_chain" ? 0 : 1) += 1e-6;

            const shiftlens::Estimate estimate =
                shiftlens::solve_shifts(paths, delays, typical, threshold_options());
            CHECK(estimate.reason == "");
            REQUIRE(estimate.ok);
            CHECK(estimate.residual.cwiseAbs().maxCoeff() < 1e-5);
            CHECK(estimate.shift(0) == Catch::Approx(truth(0)).margin(1e-4));
            CHECK(estimate.shift(1) == Catch::Approx(truth(1)).margin(1e-4));
        }
    }
}

TEST_CASE("convergence test at its limits", "[solve]") {
    const double tolerance = 1e-3;
    const double scale = 2.0;  // bound 0.002 ps
    const Eigen::Matrix2d square = Eigen::Matrix2d::Identity();

    // Compare the largest |residual| with the bound, in either position
    CHECK(shiftlens::residual_converged(Eigen::Vector2d(0.002, -0.002), square, tolerance, scale));
    CHECK_FALSE(shiftlens::residual_converged(Eigen::Vector2d(0.0021, 0.001), square, tolerance, scale));
    CHECK_FALSE(shiftlens::residual_converged(Eigen::Vector2d(0.001, -0.0021), square, tolerance, scale));

    // Accept a taller set once the residual is orthogonal to each column within sqrt(1e-10)
    Eigen::MatrixXd tall(3, 2);
    tall << 1.0, 0.0, 0.0, 1.0, 0.0, 0.0;
    const double loose = 1e-10;
    CHECK(shiftlens::residual_converged(Eigen::Vector3d(0.0, 0.0, 1.0), tall, loose, scale));
    CHECK(shiftlens::residual_converged(Eigen::Vector3d(0.5e-5, -0.5e-5, 1.0), tall, loose, scale));
    CHECK_FALSE(shiftlens::residual_converged(Eigen::Vector3d(2e-5, 0.0, 1.0), tall, loose, scale));
    CHECK_FALSE(shiftlens::residual_converged(Eigen::Vector3d(0.0, -2e-5, 1.0), tall, loose, scale));

    // Reject a residual that is not finite
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double infinity = std::numeric_limits<double>::infinity();
    for (const double bad : {nan, infinity, -infinity}) {
        INFO("residual " << bad);
        CHECK_FALSE(shiftlens::residual_converged(Eigen::Vector2d(bad, 0.0), square, tolerance, scale));
        CHECK_FALSE(shiftlens::residual_converged(Eigen::Vector2d(0.0, bad), square, tolerance, scale));
        CHECK_FALSE(shiftlens::residual_converged(Eigen::Vector3d(0.0, 0.0, bad), tall, loose, scale));
    }

    // Refuse an empty residual and a Jacobian of another height
    CHECK_THROWS_AS(shiftlens::residual_converged(Eigen::VectorXd(), Eigen::MatrixXd(0, 2), tolerance, scale),
                    std::invalid_argument);
    CHECK_THROWS_AS(shiftlens::residual_converged(Eigen::Vector3d::Zero(), square, tolerance, scale),
                    std::invalid_argument);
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
