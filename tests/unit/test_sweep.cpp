// Sweep with tester error
#include "study/rank.hpp"
#include "study/recovery.hpp"
#include "study/sweep.hpp"
#include "synthetic.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <limits>
#include <set>

using namespace shiftlens;
using namespace shiftlens::testing;
namespace fs = std::filesystem;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();

// Made-up stages whose sensitivities lean to one threshold each
double n_heavy(double n, double p) { return 80 + 0.9 * n + 0.2 * p + 1e-3 * n * n; }
double p_heavy(double n, double p) { return 85 + 0.25 * n + 1.1 * p + 2e-3 * p * p; }
double even(double n, double p) { return 60 + 0.5 * n + 0.5 * p; }

DelayTable committed(const std::string& kit, const std::string& cell) {
    return read_committed_table(default_results_dir(), kit, "tt", cell);
}

// The larger threshold error of one solve, computed apart from PointSolver
double direct_error(const std::vector<PathModel>& models, const std::vector<SweepPath>& paths, const ShiftPoint& truth,
                    double first_error, double second_error) {
    Eigen::VectorXd typical(2), delays(2);
    for (int k = 0; k < 2; ++k) {
        typical(k) = paths[k].stages * paths[k].table.at(0, 0).stage_ps;
        delays(k) = paths[k].stages * paths[k].table.at(truth.n_mv, truth.p_mv).stage_ps;
    }
    delays(0) += first_error;
    delays(1) += second_error;
    Estimate estimate = solve_shifts(models, delays, typical, default_solve_options());
    if (!estimate.ok) return infinity;
    return std::max(std::abs(estimate.shift(0) - truth.n_mv), std::abs(estimate.shift(1) - truth.p_mv));
}

}  // namespace

TEST_CASE("the sign search finds the worst of a brute-force scan of the tester's error box", "[sweep]") {
    // sky130 nand4_1 and nor3_1 at 161 stages, where every estimate of (20, -20) stays in range
    std::vector<SweepPath> paths = {{committed("sky130", "nand4_1"), 160}, {committed("sky130", "nor3_1"), 160}};
    std::vector<PathModel> models = {path_model(paths[0].table, 160), path_model(paths[1].table, 160)};
    const ShiftPoint truth{20, -20};

    PointSolver solver(paths);
    double signs = 0;
    for (const auto& errors : sign_combinations(2)) signs = std::max(signs, solver.error_mv(truth, errors));

    // Scan a 21 x 21 lattice of the box, corners included
    double scanned = 0;
    for (int i = 0; i <= 20; ++i)
        for (int j = 0; j <= 20; ++j)
            scanned = std::max(scanned, direct_error(models, paths, truth, -31.25 + 3.125 * i, -31.25 + 3.125 * j));
    std::cout << "sky130 (nand4_1, nor3_1) at 161 stages, (20, -20) mV: sign search " << signs << " mV, scan "
              << scanned << " mV\n";
    CHECK(std::isfinite(signs));
    CHECK(scanned == Approx(signs).epsilon(1e-9));
}

TEST_CASE("the worst case at the origin follows a hand calculation from the simulated rows", "[sweep]") {
    // Sweep inv_1, nnmos and ppmos of sky130, where the boost cells fall to 21 stages
    std::vector<PathCell> cells = {{committed("sky130", "inv_1"), true},
                                   {committed("sky130", "nnmos_boost"), true},
                                   {committed("sky130", "ppmos_boost"), true}};
    Sweep sweep = sweep_set(cells, {}, sweep_seed, 1);
    auto found = std::find_if(sweep.pairs.begin(), sweep.pairs.end(),
                              [](const PairSweep& pair) { return pair.name() == "nnmos_boost+ppmos_boost"; });
    REQUIRE(found != sweep.pairs.end());
    REQUIRE(found->first_length == 21);
    REQUIRE(found->second_length == 21);

    // Take S from central differences of the simulated rows at +/-20 mV, in ps per 40 mV, over 20 stages
    Eigen::Matrix2d s;
    for (int k = 0; k < 2; ++k) {
        const DelayTable& table = cells[k + 1].table;
        s(k, 0) = 20 * (table.at(20, 0).stage_ps - table.at(-20, 0).stage_ps);
        s(k, 1) = 20 * (table.at(0, 20).stage_ps - table.at(0, -20).stage_ps);
    }
    Eigen::Matrix2d inverse = s.inverse();
    double hand = 40.0 * 31.25 * inverse.cwiseAbs().rowwise().sum().maxCoeff();

    // Scale each path's error by its change over the target for the equal-change figure
    Eigen::Vector2d ratios(found->change_ratios[0], found->change_ratios[1]);
    double equal_hand = 40.0 * 31.25 * (inverse.cwiseAbs() * ratios).maxCoeff();

    const PointSweep& origin = found->points.at(12);
    REQUIRE(origin.truth.n_mv == 0);
    REQUIRE(origin.truth.p_mv == 0);
    std::cout << "sky130 (nnmos, ppmos) at 21 stages: worst case at the origin " << origin.worst_mv
              << " mV against " << hand << " mV by hand, at equal change " << origin.equal_mv << " mV against "
              << equal_hand << " mV, change over target " << ratios.transpose() << "\n";
    CHECK(origin.worst_mv == Approx(hand).epsilon(0.02));
    CHECK(origin.equal_mv == Approx(equal_hand).epsilon(0.02));

    // The ranking's misses: +106.12 % and +198.79 % over the target
    CHECK(ratios(0) == Approx(2.0612).margin(1e-3));
    CHECK(ratios(1) == Approx(2.9879).margin(1e-3));
}

TEST_CASE("the draws' errors at the origin follow a first-order computation with the same draws", "[sweep]") {
    SweepPath first{committed("sky130", "nnmos_boost"), 20}, second{committed("sky130", "ppmos_boost"), 20};
    PointSolver solver({first, second});
    Eigen::MatrixXd inverse = sensitivity(solver.models(), Eigen::VectorXd::Zero(2)).inverse();

    // Replay the pair's draws up to the origin, the 13th grid point
    PairSweep pair = sweep_pair(first, second, sweep_seed, 50);
    TesterDraws draws(sweep_seed);
    for (int skipped = 0; skipped < 12 * 50; ++skipped) draws.next(2);
    const PointSweep& origin = pair.points.at(12);
    double swept = 0, linear = 0;
    for (int d = 0; d < 50; ++d) {
        auto errors = draws.next(2);
        Eigen::Vector2d tester(errors[0], errors[1]);
        linear += 40.0 * (inverse * tester).cwiseAbs().maxCoeff();
        swept += origin.draw_errors_mv.at(d);
    }
    std::cout << "sky130 (nnmos, ppmos) at 21 stages: mean draw error at the origin " << swept / 50
              << " mV, first-order " << linear / 50 << " mV\n";
    CHECK(swept / 50 == Approx(linear / 50).epsilon(0.05));
    CHECK(pair.draws == 25 * 50);
    int binned = 0;
    for (int count : pair.histogram.counts) binned += count;
    CHECK(binned + pair.draw_no_estimate == pair.draws);
}

TEST_CASE("an estimate just outside the fitted range has no estimate but keeps its extended error", "[sweep]") {
    // At the origin one sign combination lands 0.07 mV past -50 mV in dVtn
    PointSolver solver({{committed("sky130", "nand4_1"), 68}, {committed("sky130", "nor3_1"), 42}});
    auto outside = solver.errors({0, 0}, {-31.25, 31.25});
    CHECK(outside.within_mv == infinity);
    CHECK(outside.extended_mv == Approx(50.07).margin(0.01));
    auto inside = solver.errors({0, 0}, {31.25, 31.25});
    CHECK(inside.within_mv == inside.extended_mv);
    CHECK(inside.within_mv < 10);
}

TEST_CASE("the draws repeat under their seed, lie within the tester's error, and change with the seed", "[sweep]") {
    TesterDraws first(sweep_seed), again(sweep_seed), other(sweep_seed + 1);
    double sum = 0, squares = 0, largest = 0;
    bool differs = false;
    const int count = 5000;
    for (int d = 0; d < count; ++d) {
        auto a = first.next(2);
        auto b = again.next(2);
        auto c = other.next(2);
        REQUIRE(a == b);
        differs = differs || a != c;
        for (double error : a) {
            sum += error;
            squares += error * error;
            largest = std::max(largest, std::abs(error));
        }
    }
    CHECK(differs);
    CHECK(largest <= 31.25);
    CHECK(largest > 31.0);
    CHECK(std::abs(sum / (2 * count)) < 1.0);
    // a uniform draw on [-a, a] has the variance a^2 / 3
    CHECK(squares / (2 * count) == Approx(31.25 * 31.25 / 3).epsilon(0.05));

    // a changed seed is another score, not a gate
    SweepPath n{synthetic("n_heavy", n_heavy), 40}, p{synthetic("p_heavy", p_heavy), 40};
    PairSweep base = sweep_pair(n, p, sweep_seed, 20), repeated = sweep_pair(n, p, sweep_seed, 20),
              reseeded = sweep_pair(n, p, sweep_seed + 1, 20);
    CHECK(base.draw_percentile_mv == repeated.draw_percentile_mv);
    CHECK(base.draw_mean_mv == repeated.draw_mean_mv);
    CHECK(base.draw_mean_mv != reseeded.draw_mean_mv);
    CHECK(base.worst_mv == reseeded.worst_mv);
}

TEST_CASE("the sign combinations cover every sign once", "[sweep]") {
    auto combinations = sign_combinations(2);
    REQUIRE(combinations.size() == 4);
    CHECK(combinations[0] == std::vector<double>{-31.25, -31.25});
    CHECK(combinations[1] == std::vector<double>{31.25, -31.25});
    CHECK(combinations[2] == std::vector<double>{-31.25, 31.25});
    CHECK(combinations[3] == std::vector<double>{31.25, 31.25});
    CHECK(sign_combinations(3).size() == 8);
    CHECK_THROWS_AS(sign_combinations(0), std::invalid_argument);
}

TEST_CASE("the greatest and least errors are picked in either order, an infinite one the greatest", "[sweep]") {
    CHECK(greatest_index({2.0, 3.0}) == 1);
    CHECK(greatest_index({3.0, 2.0}) == 0);
    CHECK(greatest_index({infinity, 5.0}) == 0);
    CHECK(greatest_index({5.0, infinity}) == 1);
    CHECK_THROWS_AS(greatest_index({1.0, std::nan("")}), std::invalid_argument);
    CHECK_THROWS_AS(greatest_index({}), std::invalid_argument);

    CHECK(least_index({2.0, 3.0}) == 0);
    CHECK(least_index({3.0, 2.0}) == 1);
    CHECK(least_index({infinity, 5.0}) == 1);
    CHECK(least_index({5.0, infinity}) == 0);
    CHECK_THROWS_AS(least_index({1.0, std::nan("")}), std::invalid_argument);
    CHECK_THROWS_AS(least_index({}), std::invalid_argument);
}

TEST_CASE("the best-ranked pair of a swept set is the same in either order of its cells", "[sweep]") {
    std::vector<PathCell> cells = {{synthetic("n_heavy", n_heavy), true},
                                   {synthetic("p_heavy", p_heavy), true},
                                   {synthetic("even", even), true}};
    Sweep forward = sweep_set(cells, {}, sweep_seed, 5);
    std::reverse(cells.begin(), cells.end());
    Sweep backward = sweep_set(cells, {}, sweep_seed, 5);
    const PairSweep& a = forward.pairs.front();
    const PairSweep& b = backward.pairs.front();
    CHECK(a.rank == 1);
    CHECK(b.rank == 1);
    CHECK(std::set<std::string>{a.first, a.second} == std::set<std::string>{"n_heavy", "p_heavy"});
    CHECK(std::set<std::string>{b.first, b.second} == std::set<std::string>{"n_heavy", "p_heavy"});
    CHECK(a.condition == Approx(b.condition).epsilon(1e-12));
    CHECK(a.condition < forward.pairs[1].condition);
}

TEST_CASE("a pair of one cell twice is reported singular by name and misses", "[sweep]") {
    SweepPath path{synthetic("n_heavy", n_heavy), 40};
    PairSweep pair = sweep_pair(path, path);
    CHECK(pair.singular);
    CHECK_THAT(pair.message, ContainsSubstring("(n_heavy, n_heavy)"));
    CHECK(pair.points.empty());
    CHECK(pair.miss());
}

TEST_CASE("a worst case just past 10 mV misses and one at 10 mV does not", "[sweep]") {
    PairSweep pair;
    pair.worst_mv = 10.0;
    CHECK_FALSE(pair.miss());
    pair.worst_mv = 10.001;
    CHECK(pair.miss());
    pair.worst_mv = infinity;
    CHECK(pair.miss());
}

TEST_CASE("the nearest-rank percentile and the mean follow a hand count", "[sweep]") {
    std::vector<double> values;
    for (int k = 20; k >= 1; --k) values.push_back(k);
    CHECK(nearest_rank_percentile(values, 0.95) == 19);
    CHECK(mean_or_nan(values) == 10.5);

    // one draw without an estimate stays above the 95th percentile, two do not
    values[0] = infinity;
    CHECK(nearest_rank_percentile(values, 0.95) == 19);
    CHECK(std::isnan(mean_or_nan(values)));
    values[1] = infinity;
    CHECK(nearest_rank_percentile(values, 0.95) == infinity);

    CHECK_THROWS_AS(nearest_rank_percentile({}, 0.95), std::invalid_argument);
    CHECK_THROWS_AS(nearest_rank_percentile({1.0, std::nan("")}, 0.95), std::invalid_argument);
    CHECK_THROWS_AS(nearest_rank_percentile({1.0}, 0.0), std::invalid_argument);
    CHECK_THROWS_AS(mean_or_nan({}), std::invalid_argument);
}

TEST_CASE("the histogram's top is round and its last bin holds the greatest value", "[sweep]") {
    Histogram bins = histogram_of({0.0, 0.05, 0.999, 1.0, infinity}, 20);
    CHECK(bins.width_mv == Approx(0.05));
    CHECK(bins.counts.front() == 1);
    CHECK(bins.counts[1] == 1);
    CHECK(bins.counts.back() == 2);
    int total = 0;
    for (int count : bins.counts) total += count;
    CHECK(total == 4);

    // just past a round top moves to the next one
    CHECK(histogram_of({1.01}, 20).width_mv == Approx(0.1));
    CHECK(histogram_of({2.01}, 20).width_mv == Approx(0.25));
    CHECK(histogram_of({61.0}, 20).width_mv == Approx(5.0));
    CHECK_THROWS_AS(histogram_of({-0.1}), std::invalid_argument);
    CHECK_THROWS_AS(histogram_of({std::nan("")}), std::invalid_argument);
}

TEST_CASE("Spearman's correlation follows a hand calculation, with ties and infinities", "[sweep]") {
    // ranks (1, 3, 2, 4) against (1, 2, 3, 4): 1 - 6 * 2 / (4 * 15)
    CHECK(spearman({1, 2, 3, 4}, {10, 20, 15, infinity}) == Approx(0.8));
    CHECK(spearman({1, 2, 3, 4}, {infinity, 15, 20, 10}) == Approx(-0.8));
    CHECK(spearman({4, 3, 2, 1}, {10, 20, 15, infinity}) == Approx(-0.8));

    // ties share their rank: (1.5, 1.5, 3, 4) against (1, 2, 3, 4) gives 4.5 / sqrt(4.5 * 5)
    CHECK(spearman({1, 2, 3, 4}, {7, 7, 8, 9}) == Approx(4.5 / std::sqrt(4.5 * 5.0)));
    // ranks (3.5, 3.5, 1, 2): -3.5 / sqrt(5 * 4.5)
    CHECK(spearman({1, 2, 3, 4}, {infinity, infinity, 1, 2}) == Approx(-3.5 / std::sqrt(4.5 * 5.0)));

    CHECK(std::isnan(spearman({1, 2}, {1, 2})));
    CHECK(std::isnan(spearman({1, 2, 3}, {5, 5, 5})));
    CHECK_THROWS_AS(spearman({1, 2, 3}, {1, 2}), std::invalid_argument);
    CHECK_THROWS_AS(spearman({1, 2, 3}, {1, std::nan(""), 2}), std::invalid_argument);
}

TEST_CASE("lengthened pairs reach 161 on the longer path and keep an inverting cell odd", "[sweep]") {
    CHECK(lengthened(21, true, 21, true) == std::make_pair(161, 161));
    CHECK(lengthened(87, true, 31, true) == std::make_pair(161, 57));
    CHECK(lengthened(31, true, 87, true) == std::make_pair(57, 161));
    CHECK(lengthened(69, true, 43, true) == std::make_pair(161, 99));
    // a non-inverting cell takes any length: 1 + 160 * 29 / 86 = 54.95
    CHECK(lengthened(30, false, 87, true).first == 55);
    CHECK_THROWS_AS(lengthened(1, true, 21, true), std::invalid_argument);
}

TEST_CASE("lengthened takes a ring of 2 on either side and refuses one of 1", "[sweep]") {
    // 2 is the shortest length with a stage: beside 5, the factor 160 / (5 - 1) = 40 makes it 1 + 40
    CHECK(lengthened(2, false, 5, true) == std::make_pair(41, 161));
    CHECK(lengthened(5, true, 2, false) == std::make_pair(161, 41));
    CHECK(lengthened(2, false, 2, false) == std::make_pair(161, 161));
    CHECK_THROWS_AS(lengthened(1, false, 21, true), std::invalid_argument);
    CHECK_THROWS_AS(lengthened(21, true, 1, false), std::invalid_argument);
    CHECK_THROWS_AS(lengthened(1, false, 1, false), std::invalid_argument);
}

TEST_CASE("the pending list must hold exactly the sweep's misses with their figures", "[sweep]") {
    fs::path folder = scratch_folder("sweep", "pending");
    RankOutput ranked;
    ranked.sweep_misses = {"a+b", "a+c"};
    ranked.pending_phrases = {"worst-case error 12.00 mV at N = 21, 21", "no estimate at 3 of 25 points"};
    auto write = [&](const std::string& text) {
        fs::path file = folder / "pending";
        std::ofstream(file) << text;
        return file;
    };
    const std::string good = "# open items\nplan:other row\n"
                             "plan:sweep:nokit:a+b  misses: worst-case error 12.00 mV at N = 21, 21\n"
                             "plan:sweep:nokit:a+c  misses: no estimate at 3 of 25 points, and more\n";
    CHECK(sweep_pending_mismatches("nokit", ranked, write(good)).empty());

    // a row too few, a row too many, a stale figure
    auto missing = sweep_pending_mismatches("nokit", ranked, write("plan:sweep:nokit:a+b  worst-case error 12.00 mV at N = 21, 21\n"));
    REQUIRE(missing.size() == 1);
    CHECK_THAT(missing[0], ContainsSubstring("a+c misses"));
    auto extra = sweep_pending_mismatches("nokit", ranked, write(good + "plan:sweep:nokit:b+c  worst-case error 9 mV\n"));
    REQUIRE(extra.size() == 1);
    CHECK_THAT(extra[0], ContainsSubstring("b+c stands for a pair that does not miss"));
    std::string stale = good;
    stale.replace(stale.find("12.00"), 5, "11.00");
    auto old = sweep_pending_mismatches("nokit", ranked, write(stale));
    REQUIRE(old.size() == 1);
    CHECK_THAT(old[0], ContainsSubstring("does not state"));

    // a figure that only begins with the stated one
    std::string longer = good;
    longer.replace(longer.find("N = 21, 21"), 10, "N = 21, 211");
    CHECK(sweep_pending_mismatches("nokit", ranked, write(longer)).size() == 1);
    longer = good;
    longer.replace(longer.find("N = 21, 21"), 10, "N = 21, 21.5");
    CHECK(sweep_pending_mismatches("nokit", ranked, write(longer)).size() == 1);

    // garbled and missing lists
    CHECK_THROWS_WITH(sweep_pending_mismatches("nokit", ranked, write(good + "plan:sweep:nokit:d+e\n")),
                      ContainsSubstring("gives no reason"));
    CHECK_THROWS_WITH(sweep_pending_mismatches("nokit", ranked, write(good + good)), ContainsSubstring("given twice"));
    CHECK_THROWS_AS(sweep_pending_mismatches("nokit", ranked, folder / "absent"), TableError);
}
