// Choice of ngspice tolerances by the recovery-noise bound
#pragma once

#include "study/characterise.hpp"
#include "study/table.hpp"

#include <filesystem>
#include <string>
#include <vector>

namespace shiftlens {

constexpr double noise_limit_mv = 1.0;

struct ToleranceFigures {
    std::string tolerance;
    double condition = 0.0;
    double s_norm = 0.0;        // ||S||inf, ps per full-range shift
    double residual_ps = 0.0;   // largest off-grid fit residual of the pair's paths
    std::string residual_cell;  // the cell whose path has it
    double bound_mv = 0.0;
    long time_points = 0;       // accepted time points of all the pair's decks, the cost
    double seconds = 0.0;       // ngspice wall time of those decks, which varies with the load
    int decks = 0;
    int cached_decks = 0;       // decks read from the cache, whose cost is that of the run that simulated them
    double edge_residual_ps = 0.0;  // largest fit residual of the pair's paths at the edge points alone
};

ToleranceFigures tolerance_figures(const std::vector<DelayTable>& pair, long time_points, double seconds);

// The setting with the fewest time points whose bound is under the limit, the first listed on a tie;
// a TableError when none is
size_t cheapest_within(const std::vector<ToleranceFigures>& rows, double limit_mv = noise_limit_mv);

// The bound recomputed from the pair's committed tables, which must match the one the settings give
// to within rounding; a TableError naming both otherwise
double checked_noise_bound(const KitSettings& settings, const std::vector<DelayTable>& pair);

void write_settings(const std::filesystem::path& results, const std::string& kit, const KitSettings& settings);
std::string tolerance_report(const std::string& kit, const std::vector<ToleranceFigures>& rows, size_t chosen,
                             const std::string& run, int jobs);

}  // namespace shiftlens
