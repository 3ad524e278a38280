// Stage-count scaling and pair ranking
#include "study/scaling.hpp"

#include "study/recovery.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <optional>
#include <set>
#include <stdexcept>

namespace shiftlens {

// The change comes from the simulated grid rows, not from the fitted surface, so the fit error
// does not enter the stage counts
double stage_change_ps(const DelayTable& table) {
    const double origin = table.at(0, 0).stage_ps;
    double largest = 0.0;
    for (const auto& point : sweep_grid()) {
        const double delay = table.at(point.n_mv, point.p_mv).stage_ps;
        if (!std::isfinite(delay) || !std::isfinite(origin))
            throw TableError(fmt::format("the table of {} has a stage delay that is not finite at dVtn {} mV, dVtp {} mV",
                                         table.cell, point.n_mv, point.p_mv));
        largest = std::max(largest, std::abs(delay - origin));
    }
    return largest;
}

int scaled_length(double length, bool inverting) {
    if (!std::isfinite(length)) throw std::invalid_argument(fmt::format("ring length {} is not finite", length));

    // Round half up, to the nearest odd count for an inverting cell
    double rounded = inverting ? 2.0 * std::floor((length - 1.0) / 2.0 + 0.5) + 1.0 : std::floor(length + 0.5);
    return static_cast<int>(std::max(rounded, static_cast<double>(shortest_ring_length)));
}

size_t least_sensitive_index(const std::vector<ScalingInput>& cells) {
    if (cells.empty()) throw std::invalid_argument("no cells to scale");

    // Check every change and name
    std::set<std::string> names;
    for (const auto& cell : cells) {
        if (!names.insert(cell.name).second)
            throw std::invalid_argument(fmt::format("cell {} is given twice in the set to scale", cell.name));
        if (!std::isfinite(cell.stage_change_ps) || !(cell.stage_change_ps > 0.0))
            throw std::invalid_argument(fmt::format("the stage delay change of {} is {} ps, not finite and positive",
                                                    cell.name, cell.stage_change_ps));
    }

    // Pick the least, refusing a tie
    size_t least = 0;
    for (size_t k = 1; k < cells.size(); ++k)
        if (cells[k].stage_change_ps < cells[least].stage_change_ps) least = k;
    for (size_t k = 0; k < cells.size(); ++k)
        if (k != least && cells[k].stage_change_ps == cells[least].stage_change_ps)
            throw std::invalid_argument(fmt::format("{} and {} share the least stage delay change, {} ps",
                                                    cells[least].name, cells[k].name, cells[k].stage_change_ps));
    return least;
}

Scaling scale_lengths(const std::vector<ScalingInput>& cells) {
    const size_t least = least_sensitive_index(cells);
    Scaling scaling;
    scaling.least = cells[least].name;
    scaling.target_ps = (longest_ring_length - 1) * cells[least].stage_change_ps;

    for (const auto& cell : cells) {
        ScaledCell scaled;
        scaled.name = cell.name;
        scaled.inverting = cell.inverting;
        scaled.stage_change_ps = cell.stage_change_ps;
        scaled.length = scaled_length(1.0 + scaling.target_ps / cell.stage_change_ps, cell.inverting);
        scaled.path_change_ps = scaled.stages() * cell.stage_change_ps;
        scaled.error_percent = 100.0 * (scaled.path_change_ps - scaling.target_ps) / scaling.target_ps;
        scaled.miss = std::abs(scaled.error_percent) > scaling_miss_percent;
        scaling.cells.push_back(scaled);
    }
    return scaling;
}

Scaling scale_tables(const std::vector<PathCell>& cells) {
    std::vector<ScalingInput> inputs;
    for (const auto& cell : cells) inputs.push_back({cell.table.cell, cell.inverting, stage_change_ps(cell.table)});
    return scale_lengths(inputs);
}

Eigen::MatrixXd scaled_sensitivity(const DelayTable& first, int first_stages, const DelayTable& second,
                                   int second_stages) {
    return sensitivity({path_model(first, first_stages), path_model(second, second_stages)}, Eigen::VectorXd::Zero(2));
}

PairRank rank_pair(const DelayTable& first, int first_length, const DelayTable& second, int second_length) {
    PairRank pair;
    pair.first = first.cell;
    pair.second = second.cell;
    pair.first_length = first_length;
    pair.second_length = second_length;

    // Unscaled, as the recovery gate's chain paths
    pair.unscaled_condition = condition_number(scaled_sensitivity(first, path_stages, second, path_stages));

    // Scaled, judged by the solve's singular rule
    std::vector<PathModel> paths = {path_model(first, first_length - 1), path_model(second, second_length - 1)};
    const Eigen::MatrixXd s = sensitivity(paths, Eigen::VectorXd::Zero(2));
    const SingularCheck check = check_singular(paths, s);
    pair.scaled_condition = check.condition;
    pair.singular = check.singular;
    pair.message = check.message;
    return pair;
}

size_t lowest_condition_index(const std::vector<PairRank>& pairs) {
    if (pairs.empty()) throw std::invalid_argument("no pairs to rank");
    for (const auto& pair : pairs)
        if (std::isnan(pair.scaled_condition))
            throw std::invalid_argument(
                fmt::format("the scaled condition number of ({}, {}) is not a number", pair.first, pair.second));

    // Pick the least of the non-singular pairs, refusing a tie
    std::optional<size_t> lowest;
    for (size_t k = 0; k < pairs.size(); ++k)
        if (!pairs[k].singular && (!lowest || pairs[k].scaled_condition < pairs[*lowest].scaled_condition)) lowest = k;
    if (!lowest) throw std::invalid_argument("every pair of the set is singular");
    for (size_t k = 0; k < pairs.size(); ++k)
        if (k != *lowest && !pairs[k].singular && pairs[k].scaled_condition == pairs[*lowest].scaled_condition)
            throw std::invalid_argument(fmt::format("({}, {}) and ({}, {}) share the lowest condition number, {}",
                                                    pairs[*lowest].first, pairs[*lowest].second, pairs[k].first,
                                                    pairs[k].second, pairs[k].scaled_condition));
    return *lowest;
}

Ranking rank_pairs(const std::vector<PathCell>& cells) {
    Ranking ranking;
    ranking.scaling = scale_tables(cells);

    // Rank every unordered pair
    for (size_t i = 0; i < cells.size(); ++i)
        for (size_t j = i + 1; j < cells.size(); ++j)
            ranking.pairs.push_back(rank_pair(cells[i].table, ranking.scaling.cells[i].length, cells[j].table,
                                              ranking.scaling.cells[j].length));
    if (ranking.pairs.empty()) throw std::invalid_argument("a ranking needs at least two cells");

    // Sort with the pick first and the singular pairs last
    const size_t lowest = lowest_condition_index(ranking.pairs);
    std::swap(ranking.pairs[0], ranking.pairs[lowest]);
    std::stable_sort(ranking.pairs.begin() + 1, ranking.pairs.end(), [](const PairRank& a, const PairRank& b) {
        if (a.singular != b.singular) return !a.singular;
        return a.scaled_condition < b.scaled_condition;
    });
    int rank = 0;
    for (auto& pair : ranking.pairs) pair.rank = pair.singular ? 0 : ++rank;
    return ranking;
}

namespace {

Eigen::VectorXd stage_gradient(const DelayTable& table) {
    Eigen::VectorXd gradient = table.fit().gradient(Eigen::VectorXd::Zero(2));
    if (!gradient.allFinite())
        throw TableError(fmt::format("the stage surface of {} has a gradient that is not finite", table.cell));
    return gradient;
}

}  // namespace

double own_to_other_ratio(const DelayTable& table, const std::string& candidate) {
    const Eigen::VectorXd gradient = stage_gradient(table);
    if (candidate == "nnmos") return std::abs(gradient(0)) / std::abs(gradient(1));
    if (candidate == "ppmos") return std::abs(gradient(1)) / std::abs(gradient(0));
    throw std::invalid_argument(fmt::format("{} is a candidate for '{}', not for nnmos or ppmos", table.cell, candidate));
}

double n_to_p_ratio(const DelayTable& table) {
    const Eigen::VectorXd gradient = stage_gradient(table);
    return gradient(0) / gradient(1);
}

}  // namespace shiftlens
