// Noise-free recovery on simulated chips
#pragma once

#include "study/table.hpp"
#include "surface/solve.hpp"

#include <optional>
#include <string>
#include <vector>

namespace shiftlens {

// Monitor cells in a chain path; a 161-stage ring holds 160 and its enable
constexpr int path_stages = 160;

// Largest threshold error of a noise-free recovery
constexpr double recovery_limit_mv = 2.0;

PathModel path_model(const DelayTable& table, int stages = path_stages);
SolveOptions default_solve_options();

// A simulated chip: its true shifts and the stage delay of each path's cell at them
struct Chip {
    ShiftPoint truth;
    std::string kind;               // grid, offgrid, sample
    std::vector<double> stage_ps;   // one a table, in the tables' order
};

// Chips from the tables' own rows at the sweep grid and the off-grid points
std::vector<Chip> table_chips(const std::vector<DelayTable>& tables);

struct RecoveryPoint {
    Chip chip;
    Estimate estimate;
    double error_mv = 0.0;  // larger of the two threshold errors; infinite without an estimate
};

struct Recovery {
    std::vector<std::string> cells;
    double condition = 0.0;
    double s_norm = 0.0;            // ||S||inf, ps per full-range shift
    std::vector<RecoveryPoint> points;
    size_t worst = 0;
    double worst_mv = 0.0;
    int failed = 0;                 // points with no estimate
    // the worst of the points that have an estimate; none when no point has one
    std::optional<size_t> worst_estimated;
};

// The path delays of a chip are stages times its stage delays; the typical delay of each path
// is its simulated delay at zero shift
Recovery recover(const std::vector<DelayTable>& tables, const std::vector<Chip>& chips,
                 const SolveOptions& options = default_solve_options());

// A fresh simulation of a committed table's point, and their difference through the pair's S
struct FreshPoint {
    std::string cell;
    ShiftPoint point;
    double fresh_ps = 0.0;      // stage delay
    double committed_ps = 0.0;
    double mv = 0.0;
};
FreshPoint compare_fresh(const DelayTable& table, const ShiftPoint& point, double fresh_ps, const Recovery& recovery);
// The largest difference; a std::invalid_argument for none, or for a NaN
double largest_difference_mv(const std::vector<FreshPoint>& points);

// The gate: every point has an estimate within the limit, and the fresh sample lies within the
// noise bound of the committed values
bool recovery_passes(const Recovery& recovery, double sample_difference_mv, double noise_bound_mv);

// Index of the greatest error; an infinite one (no estimate) wins, and a NaN is an error
size_t worst_index(const std::vector<double>& errors);

// A stage delay difference expressed in mV through the pair's S: cond * stages * |d| / ||S||inf * 40 mV
double difference_in_mv(double stage_difference_ps, double condition, double s_norm, int stages = path_stages);

// The recovery-noise bound: cond * off-grid fit residual (path ps) / ||S||inf, in mV
double noise_bound_mv(double condition, double residual_path_ps, double s_norm);
double offgrid_residual_ps(const DelayTable& table, int stages = path_stages);
// The same over the edge points alone; a TableError when the table lacks one
double edge_residual_ps(const DelayTable& table, int stages = path_stages);

}  // namespace shiftlens
