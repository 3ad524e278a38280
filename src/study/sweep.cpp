// Sweep with tester error
#include "study/sweep.hpp"

#include "study/recovery.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <numeric>
#include <stdexcept>

namespace shiftlens {

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();
constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();

// The largest threshold error of the finite values, NaN for none
double worst_finite(const std::vector<double>& values) {
    double worst = not_a_number;
    for (double value : values)
        if (std::isfinite(value) && !(value <= worst)) worst = value;
    return worst;
}

}  // namespace

std::vector<std::vector<double>> sign_combinations(size_t paths, double error_ps) {
    if (paths == 0 || paths > 16) throw std::invalid_argument(fmt::format("{} paths have no sign search", paths));
    std::vector<std::vector<double>> combinations;
    for (size_t c = 0; c < (size_t(1) << paths); ++c) {
        std::vector<double> errors(paths);
        for (size_t k = 0; k < paths; ++k) errors[k] = (c >> k) & 1 ? error_ps : -error_ps;
        combinations.push_back(errors);
    }
    return combinations;
}

std::vector<double> TesterDraws::next(size_t paths, double error_ps) {
    std::vector<double> errors(paths);
    for (auto& error : errors) {
        double unit = double(engine_() >> 11) * 0x1.0p-53;
        error = error_ps * (2.0 * unit - 1.0);
    }
    return errors;
}

PointSolver::PointSolver(const std::vector<SweepPath>& paths) {
    if (paths.size() < 2) throw std::invalid_argument("a sweep needs at least two paths");
    paths_ = paths;
    typical_.resize(static_cast<Eigen::Index>(paths.size()));
    for (size_t k = 0; k < paths.size(); ++k) {
        if (paths[k].stages < 1)
            throw std::invalid_argument(fmt::format("the path of {} has {} stages", paths[k].table.cell, paths[k].stages));
        models_.push_back(path_model(paths[k].table, paths[k].stages));
        typical_(k) = paths[k].stages * paths[k].table.at(0, 0).stage_ps;
    }
    options_ = default_solve_options();
}

double PointSolver::error_mv(const ShiftPoint& truth, const std::vector<double>& tester_ps) const {
    return errors(truth, tester_ps).within_mv;
}

PointSolver::Errors PointSolver::errors(const ShiftPoint& truth, const std::vector<double>& tester_ps) const {
    if (tester_ps.size() != paths_.size()) throw std::invalid_argument("one tester error a path is needed");

    // Add the tester's error to each simulated path delay
    Eigen::VectorXd delays(typical_.size());
    for (size_t k = 0; k < paths_.size(); ++k)
        delays(k) = paths_[k].stages * paths_[k].table.at(truth.n_mv, truth.p_mv).stage_ps + tester_ps[k];

    // Solve without the range limit, then apply the solve's own rule to the result
    SolveOptions unlimited = options_;
    unlimited.range = Eigen::VectorXd::Constant(options_.range.size(), 1e12);
    Estimate estimate = solve_shifts(models_, delays, typical_, unlimited);
    if (!estimate.ok) return {infinity, infinity};
    double error = std::max(std::abs(estimate.shift(0) - truth.n_mv), std::abs(estimate.shift(1) - truth.p_mv));
    bool within = true;
    for (Eigen::Index j = 0; j < estimate.shift.size(); ++j)
        within = within && std::abs(estimate.shift(j)) - options_.range(j) <= options_.tolerance * half_range_mv;
    return {within ? error : infinity, error};
}

size_t greatest_index(const std::vector<double>& values) {
    if (values.empty()) throw std::invalid_argument("no values to pick the greatest of");
    size_t greatest = 0;
    for (size_t k = 0; k < values.size(); ++k) {
        if (std::isnan(values[k])) throw std::invalid_argument(fmt::format("value {} is not a number", k));
        if (values[k] > values[greatest]) greatest = k;
    }
    return greatest;
}

size_t least_index(const std::vector<double>& values) {
    if (values.empty()) throw std::invalid_argument("no values to pick the least of");
    size_t least = 0;
    for (size_t k = 0; k < values.size(); ++k) {
        if (std::isnan(values[k])) throw std::invalid_argument(fmt::format("value {} is not a number", k));
        if (values[k] < values[least]) least = k;
    }
    return least;
}

double nearest_rank_percentile(std::vector<double> values, double share) {
    if (values.empty()) throw std::invalid_argument("no values for a percentile");
    if (!(share > 0 && share <= 1)) throw std::invalid_argument(fmt::format("{} is not a share in (0, 1]", share));
    for (double value : values)
        if (std::isnan(value)) throw std::invalid_argument("a value for the percentile is not a number");
    std::sort(values.begin(), values.end());
    auto rank = static_cast<size_t>(std::ceil(share * double(values.size()) - 1e-9));
    return values[std::max<size_t>(rank, 1) - 1];
}

double mean_or_nan(const std::vector<double>& values) {
    if (values.empty()) throw std::invalid_argument("no values for a mean");
    double sum = 0;
    for (double value : values) {
        if (std::isnan(value)) throw std::invalid_argument("a value for the mean is not a number");
        if (!std::isfinite(value)) return not_a_number;
        sum += value;
    }
    return sum / double(values.size());
}

Histogram histogram_of(const std::vector<double>& values, int bins) {
    if (bins < 1) throw std::invalid_argument("a histogram needs a bin");
    double greatest = 0;
    for (double value : values) {
        if (std::isnan(value) || value < 0)
            throw std::invalid_argument(fmt::format("{} cannot go in an error histogram", value));
        if (std::isfinite(value)) greatest = std::max(greatest, value);
    }

    // Choose a round top at or above the greatest value
    double top = 1e-3;
    for (int exponent = -3; top < greatest; ++exponent)
        for (double step : {1.0, 2.0, 5.0}) {
            top = step * std::pow(10.0, exponent);
            if (top >= greatest) break;
        }

    Histogram histogram{top / bins, std::vector<int>(static_cast<size_t>(bins), 0)};
    for (double value : values) {
        if (!std::isfinite(value)) continue;
        auto bin = static_cast<int>(std::floor(value / histogram.width_mv));
        ++histogram.counts[static_cast<size_t>(std::min(bin, bins - 1))];
    }
    return histogram;
}

namespace {

// Ranks from 1, ties sharing their average rank
std::vector<double> average_ranks(const std::vector<double>& values) {
    std::vector<size_t> order(values.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return values[a] < values[b]; });
    std::vector<double> ranks(values.size());
    for (size_t start = 0; start < order.size();) {
        size_t end = start;
        while (end + 1 < order.size() && values[order[end + 1]] == values[order[start]]) ++end;
        double rank = (double(start) + double(end)) / 2.0 + 1.0;
        for (size_t k = start; k <= end; ++k) ranks[order[k]] = rank;
        start = end + 1;
    }
    return ranks;
}

}  // namespace

double spearman(const std::vector<double>& x, const std::vector<double>& y) {
    if (x.size() != y.size())
        throw std::invalid_argument(fmt::format("{} and {} values cannot be correlated", x.size(), y.size()));
    for (const auto* side : {&x, &y})
        for (double value : *side)
            if (std::isnan(value)) throw std::invalid_argument("a value to correlate is not a number");
    if (x.size() < 3) return not_a_number;

    // Correlate the ranks
    std::vector<double> rx = average_ranks(x), ry = average_ranks(y);
    double mx = std::accumulate(rx.begin(), rx.end(), 0.0) / double(rx.size());
    double my = std::accumulate(ry.begin(), ry.end(), 0.0) / double(ry.size());
    double sxy = 0, sxx = 0, syy = 0;
    for (size_t k = 0; k < rx.size(); ++k) {
        sxy += (rx[k] - mx) * (ry[k] - my);
        sxx += (rx[k] - mx) * (rx[k] - mx);
        syy += (ry[k] - my) * (ry[k] - my);
    }
    if (sxx == 0 || syy == 0) return not_a_number;
    return sxy / std::sqrt(sxx * syy);
}

namespace {

// The draws' errors of a set under one seed, point by point in the sweep grid's order
std::vector<std::vector<double>> draw_errors(const PointSolver& solver, size_t paths, std::uint64_t seed, int draws) {
    TesterDraws tester(seed);
    std::vector<std::vector<double>> errors;
    for (const auto& truth : sweep_grid()) {
        errors.emplace_back();
        for (int d = 0; d < draws; ++d) errors.back().push_back(solver.error_mv(truth, tester.next(paths)));
    }
    return errors;
}

std::vector<double> joined(const std::vector<std::vector<double>>& parts) {
    std::vector<double> all;
    for (const auto& part : parts) all.insert(all.end(), part.begin(), part.end());
    return all;
}

int count_misses(const std::vector<double>& errors) {
    return static_cast<int>(std::count_if(errors.begin(), errors.end(), [](double error) { return error > sweep_limit_mv; }));
}

}  // namespace

double ranked_equal_error(const PairSweep& pair) {
    if (pair.singular) throw std::invalid_argument(pair.message);
    if (std::isfinite(pair.equal_mv)) return pair.equal_mv;
    return 1e9 + pair.equal_no_estimate;
}

PairSweep sweep_pair(const SweepPath& first, const SweepPath& second, std::uint64_t seed, int draws,
                     double target_ps) {
    if (draws < 1) throw std::invalid_argument("a sweep needs at least one draw a point");
    PairSweep pair;
    pair.first = first.table.cell;
    pair.second = second.table.cell;
    pair.first_length = first.stages + 1;
    pair.second_length = second.stages + 1;

    // Judge S by the solve's singular rule before sweeping
    std::vector<SweepPath> paths = {first, second};
    PointSolver solver(paths);
    const Eigen::MatrixXd s = sensitivity(solver.models(), Eigen::VectorXd::Zero(2));
    const SingularCheck check = check_singular(solver.models(), s);
    pair.condition = check.condition;
    pair.singular = check.singular;
    pair.message = check.message;
    if (pair.singular) return pair;

    // Scale the equal-change errors by each path's change over the target
    for (const auto& path : paths)
        pair.change_ratios.push_back(target_ps > 0 ? path.stages * stage_change_ps(path.table) / target_ps : 1.0);
    auto equal_combinations = sign_combinations(paths.size());
    for (auto& errors : equal_combinations)
        for (size_t k = 0; k < errors.size(); ++k) errors[k] *= pair.change_ratios[k];

    // Solve each grid point under every sign combination and the draws
    const auto combinations = sign_combinations(paths.size());
    const auto grid = sweep_grid();
    auto drawn = draw_errors(solver, paths.size(), seed, draws);
    std::vector<double> worst_of_points, equal_of_points, extended_of_points;
    for (size_t g = 0; g < grid.size(); ++g) {
        const ShiftPoint& truth = grid[g];
        PointSweep point;
        point.truth = truth;
        for (const auto& errors : combinations) point.sign_errors_mv.push_back(solver.error_mv(truth, errors));
        point.worst_combination = greatest_index(point.sign_errors_mv);
        point.worst_mv = point.sign_errors_mv[point.worst_combination];
        std::vector<double> equal, extended;
        for (const auto& errors : equal_combinations) {
            auto found = solver.errors(truth, errors);
            equal.push_back(found.within_mv);
            extended.push_back(found.extended_mv);
        }
        point.equal_mv = equal[greatest_index(equal)];
        point.equal_extended_mv = extended[greatest_index(extended)];
        point.draw_errors_mv = drawn[g];

        // Count the point's misses
        if (!std::isfinite(point.worst_mv)) ++pair.worst_no_estimate;
        if (point.worst_mv > sweep_limit_mv) ++pair.worst_misses;
        for (double error : point.draw_errors_mv) pair.draw_no_estimate += std::isfinite(error) ? 0 : 1;
        worst_of_points.push_back(point.worst_mv);
        equal_of_points.push_back(point.equal_mv);
        extended_of_points.push_back(point.equal_extended_mv);
        if (!std::isfinite(point.equal_mv)) ++pair.equal_no_estimate;
        pair.points.push_back(point);
    }

    // Sum up the pair
    pair.worst_mv = worst_of_points[greatest_index(worst_of_points)];
    pair.worst_estimated_mv = worst_finite(worst_of_points);
    pair.equal_mv = equal_of_points[greatest_index(equal_of_points)];
    pair.equal_extended_mv = extended_of_points[greatest_index(extended_of_points)];
    const std::vector<double> all_draws = joined(drawn);
    pair.draws = static_cast<int>(all_draws.size());
    pair.draw_misses = count_misses(all_draws);
    pair.draw_mean_mv = mean_or_nan(all_draws);
    pair.draw_percentile_mv = nearest_rank_percentile(all_draws, sweep_percentile);
    pair.histogram = histogram_of(all_draws);

    // Spread the draws' figures over further seeds
    pair.percentile_low_mv = pair.percentile_high_mv = pair.draw_percentile_mv;
    pair.misses_low = pair.misses_high = pair.draw_misses;
    for (int extra = 1; extra <= spread_seeds; ++extra) {
        const std::vector<double> errors = joined(draw_errors(solver, paths.size(), seed + extra, draws));
        double percentile = nearest_rank_percentile(errors, sweep_percentile);
        int misses = count_misses(errors);
        pair.percentile_low_mv = std::min(pair.percentile_low_mv, percentile);
        pair.percentile_high_mv = std::max(pair.percentile_high_mv, percentile);
        pair.misses_low = std::min(pair.misses_low, misses);
        pair.misses_high = std::max(pair.misses_high, misses);
    }
    return pair;
}

std::pair<int, int> lengthened(int first_length, bool first_inverting, int second_length, bool second_inverting) {
    if (first_length < 2 || second_length < 2)
        throw std::invalid_argument(fmt::format("ring lengths {} and {} hold no stage", first_length, second_length));
    double factor = double(longest_ring_length - 1) / double(std::max(first_length, second_length) - 1);
    auto grow = [&](int length, bool inverting) { return scaled_length(1.0 + factor * double(length - 1), inverting); };
    return {grow(first_length, first_inverting), grow(second_length, second_inverting)};
}

Sweep sweep_set(const std::vector<PathCell>& cells, const std::vector<std::pair<std::string, std::string>>& gated,
                std::uint64_t seed, int draws) {
    Sweep sweep;
    sweep.ranking = rank_pairs(cells);
    auto index_of = [&](const std::string& name) {
        for (size_t k = 0; k < cells.size(); ++k)
            if (cells[k].table.cell == name) return k;
        throw std::invalid_argument("the set holds no cell " + name);
    };

    // Sweep each ranked pair at its scaled lengths
    std::vector<double> conditions, worst, extended;
    const double target = sweep.ranking.scaling.target_ps;
    for (const auto& ranked : sweep.ranking.pairs) {
        const PathCell& first = cells[index_of(ranked.first)];
        const PathCell& second = cells[index_of(ranked.second)];
        PairSweep pair = sweep_pair({first.table, ranked.first_length - 1}, {second.table, ranked.second_length - 1},
                                    seed, draws, target);
        pair.rank = ranked.rank;
        if (!pair.singular) {
            conditions.push_back(pair.condition);
            worst.push_back(ranked_equal_error(pair));
            extended.push_back(pair.equal_extended_mv);
        }
        sweep.pairs.push_back(pair);
    }
    sweep.correlation = spearman(conditions, worst);
    sweep.extended_correlation = spearman(conditions, extended);

    // Sweep the gated pairs lengthened toward the longest ring
    for (const auto& [first_name, second_name] : gated) {
        auto found = std::find_if(sweep.pairs.begin(), sweep.pairs.end(), [&](const PairSweep& pair) {
            return (pair.first == first_name && pair.second == second_name) ||
                   (pair.first == second_name && pair.second == first_name);
        });
        if (found == sweep.pairs.end())
            throw std::invalid_argument(fmt::format("the set has no pair ({}, {})", first_name, second_name));
        const PathCell& first = cells[index_of(found->first)];
        const PathCell& second = cells[index_of(found->second)];
        auto [first_length, second_length] =
            lengthened(found->first_length, first.inverting, found->second_length, second.inverting);
        PairSweep pair =
            sweep_pair({first.table, first_length - 1}, {second.table, second_length - 1}, seed, draws, target);
        pair.rank = found->rank;
        sweep.longest.push_back(pair);
    }
    return sweep;
}

}  // namespace shiftlens
