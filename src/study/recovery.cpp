// Noise-free recovery on simulated chips
#include "study/recovery.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

namespace shiftlens {

PathModel path_model(const DelayTable& table, int stages) {
    return {table.cell, table.fit().scaled(stages)};
}

SolveOptions default_solve_options() {
    SolveOptions options;
    options.max_iterations = 50;
    options.range = Eigen::VectorXd::Constant(2, fitted_range_mv);
    return options;
}

std::vector<Chip> table_chips(const std::vector<DelayTable>& tables) {
    std::vector<Chip> chips;
    auto add = [&](const std::vector<ShiftPoint>& points, const std::string& kind) {
        for (const auto& point : points) {
            Chip chip{point, kind, {}};
            for (const auto& table : tables) chip.stage_ps.push_back(table.at(point.n_mv, point.p_mv).stage_ps);
            chips.push_back(chip);
        }
    };
    add(sweep_grid(), "grid");
    add(offgrid_points(), "offgrid");
    return chips;
}

size_t worst_index(const std::vector<double>& errors) {
    if (errors.empty()) throw std::invalid_argument("no errors to pick the worst of");
    size_t worst = 0;
    for (size_t k = 0; k < errors.size(); ++k) {
        if (std::isnan(errors[k])) throw std::invalid_argument("error " + std::to_string(k) + " is not a number");
        if (errors[k] > errors[worst]) worst = k;
    }
    return worst;
}

Recovery recover(const std::vector<DelayTable>& tables, const std::vector<Chip>& chips, const SolveOptions& options) {
    if (tables.size() < 2) throw std::invalid_argument("recovery needs at least two paths");
    Recovery recovery;
    std::vector<PathModel> paths;
    Eigen::VectorXd typical(tables.size());
    for (size_t k = 0; k < tables.size(); ++k) {
        paths.push_back(path_model(tables[k]));
        recovery.cells.push_back(tables[k].cell);
        typical(k) = path_stages * tables[k].at(0, 0).stage_ps;
    }
    Eigen::MatrixXd s = sensitivity(paths, Eigen::VectorXd::Zero(2));
    recovery.condition = condition_number(s);
    recovery.s_norm = infinity_norm(s);

    std::vector<double> errors, estimated_errors;
    std::vector<size_t> estimated;
    for (const auto& chip : chips) {
        if (chip.stage_ps.size() != tables.size()) throw std::invalid_argument("a chip lacks a path's delay");
        Eigen::VectorXd delays(tables.size());
        for (size_t k = 0; k < tables.size(); ++k) delays(k) = path_stages * chip.stage_ps[k];
        RecoveryPoint point{chip, solve_shifts(paths, delays, typical, options), 0.0};
        if (point.estimate.ok)
            point.error_mv = std::max(std::abs(point.estimate.shift(0) - chip.truth.n_mv),
                                      std::abs(point.estimate.shift(1) - chip.truth.p_mv));
        else {
            point.error_mv = std::numeric_limits<double>::infinity();
            ++recovery.failed;
        }
        if (point.estimate.ok) {
            estimated.push_back(recovery.points.size());
            estimated_errors.push_back(point.error_mv);
        }
        errors.push_back(point.error_mv);
        recovery.points.push_back(point);
    }
    if (!errors.empty()) {
        recovery.worst = worst_index(errors);
        recovery.worst_mv = errors[recovery.worst];
    }
    if (!estimated.empty()) recovery.worst_estimated = estimated[worst_index(estimated_errors)];
    return recovery;
}

FreshPoint compare_fresh(const DelayTable& table, const ShiftPoint& point, double fresh_ps, const Recovery& recovery) {
    FreshPoint compared{table.cell, point, fresh_ps, table.at(point.n_mv, point.p_mv).stage_ps, 0.0};
    compared.mv = difference_in_mv(fresh_ps - compared.committed_ps, recovery.condition, recovery.s_norm);
    return compared;
}

double largest_difference_mv(const std::vector<FreshPoint>& points) {
    std::vector<double> values;
    for (const auto& point : points) values.push_back(point.mv);
    if (values.empty()) throw std::invalid_argument("no fresh point to compare");
    return values[worst_index(values)];
}

bool recovery_passes(const Recovery& recovery, double sample_difference_mv, double noise_bound_mv) {
    return !recovery.points.empty() && recovery.failed == 0 && recovery.worst_mv <= recovery_limit_mv &&
           sample_difference_mv <= noise_bound_mv;
}

double difference_in_mv(double stage_difference_ps, double condition, double s_norm, int stages) {
    return condition * stages * std::abs(stage_difference_ps) / s_norm * half_range_mv;
}

double noise_bound_mv(double condition, double residual_path_ps, double s_norm) {
    return condition * residual_path_ps / s_norm * half_range_mv;
}

namespace {

// Largest residual of the stage surface at some of the table's rows, over a path of stages
double residual_at(const DelayTable& table, const std::vector<ShiftPoint>& chosen, int stages) {
    Eigen::MatrixXd points(chosen.size(), 2);
    Eigen::VectorXd delays(chosen.size());
    for (size_t k = 0; k < chosen.size(); ++k) {
        points.row(k) << chosen[k].n_mv, chosen[k].p_mv;
        delays(k) = table.at(chosen[k].n_mv, chosen[k].p_mv).stage_ps;
    }
    return stages * table.fit().max_residual(points, delays);
}

}  // namespace

double offgrid_residual_ps(const DelayTable& table, int stages) {
    Eigen::MatrixXd points = table.points("offgrid");
    if (points.rows() == 0) throw TableError("the table of " + table.cell + " has no off-grid points");
    return stages * table.fit().max_residual(points, table.stage_delays("offgrid"));
}

double edge_residual_ps(const DelayTable& table, int stages) { return residual_at(table, edge_offgrid_points(), stages); }

}  // namespace shiftlens
