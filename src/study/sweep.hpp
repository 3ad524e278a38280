// Sweep with tester error
#pragma once

#include "study/scaling.hpp"
#include "study/table.hpp"
#include "surface/solve.hpp"

#include <cstdint>
#include <random>
#include <string>
#include <vector>

namespace shiftlens {

// Timing error of the tester on each path delay, as in section II-B of the reference
constexpr double tester_error_ps = 31.25;
// A grid point misses when its larger threshold error exceeds this, or when it has no estimate
constexpr double sweep_limit_mv = 10.0;
constexpr int sweep_draws = 200;
constexpr std::uint64_t sweep_seed = 20261221;
// Share of draws under the reported percentile
constexpr double sweep_percentile = 0.95;
constexpr int histogram_bins = 20;
// Further seeds whose draws give the spread of the draws' figures, which is a score and not a gate
constexpr int spread_seeds = 4;

// One path of a swept set: a chain of stages of a cell, as in a ring of stages + 1
struct SweepPath {
    DelayTable table;
    int stages = 0;
};

// The paths' tester errors of every sign combination, combination c giving path k the sign of bit k
std::vector<std::vector<double>> sign_combinations(size_t paths, double error_ps = tester_error_ps);

// Uniform tester errors in [-error_ps, error_ps], one a path a draw. The 64-bit Mersenne twister is
// mapped through its top 53 bits by hand, because the standard leaves its distributions' output to
// the library.
class TesterDraws {
public:
    explicit TesterDraws(std::uint64_t seed) : engine_(seed) {}
    std::vector<double> next(size_t paths, double error_ps = tester_error_ps);

private:
    std::mt19937_64 engine_;
};

// Estimates of a set's grid points with tester error added to each simulated path delay
class PointSolver {
public:
    explicit PointSolver(const std::vector<SweepPath>& paths);

    // The larger threshold error in mV, infinite when the solve gives no estimate (no convergence,
    // or a shift outside the fitted range, which is never clipped)
    double error_mv(const ShiftPoint& truth, const std::vector<double>& tester_ps) const;

    struct Errors {
        double within_mv = 0.0;    // as error_mv
        double extended_mv = 0.0;  // the same solve's error wherever it converged, infinite only without convergence
    };
    Errors errors(const ShiftPoint& truth, const std::vector<double>& tester_ps) const;
    const std::vector<PathModel>& models() const { return models_; }

private:
    std::vector<SweepPath> paths_;
    std::vector<PathModel> models_;
    Eigen::VectorXd typical_;
    SolveOptions options_;
};

struct PointSweep {
    ShiftPoint truth;
    std::vector<double> sign_errors_mv;  // one a sign combination
    size_t worst_combination = 0;
    double worst_mv = 0.0;               // infinite when a combination has no estimate
    // Worst case with each path's error scaled by its change over the target, as if every path had
    // the target change; the extended one counts converged estimates outside the fitted range
    double equal_mv = 0.0;
    double equal_extended_mv = 0.0;
    std::vector<double> draw_errors_mv;
};

struct Histogram {
    double width_mv = 0.0;
    std::vector<int> counts;             // bin k holds [k, k + 1) widths, the last one closed
};

struct PairSweep {
    std::string first;
    std::string second;
    int first_length = 0;                // ring lengths, counting the enable stage
    int second_length = 0;
    double condition = 0.0;
    int rank = 0;
    bool singular = false;
    std::string message;                 // names the paths when singular
    std::vector<PointSweep> points;      // the 25 sweep-grid points

    double worst_mv = 0.0;               // infinite when a point has no estimate
    double worst_estimated_mv = 0.0;     // the worst of the points with an estimate, NaN for none
    int worst_no_estimate = 0;           // points where a sign combination gives none
    int worst_misses = 0;
    std::vector<double> change_ratios;   // each path's delay change over the target, 1 without a target
    double equal_mv = 0.0;               // worst case at equal change, infinite when a point has none
    int equal_no_estimate = 0;
    double equal_extended_mv = 0.0;      // infinite only when a solve does not converge
    double draw_mean_mv = 0.0;           // NaN when a draw has no estimate
    double draw_percentile_mv = 0.0;     // infinite when more than 5 % have none
    int draw_misses = 0;
    int draw_no_estimate = 0;
    int draws = 0;
    Histogram histogram;
    // Least and greatest of the draws' figures over the seed and the further seeds
    double percentile_low_mv = 0.0;
    double percentile_high_mv = 0.0;
    int misses_low = 0;
    int misses_high = 0;

    bool miss() const { return singular || worst_mv > sweep_limit_mv; }
    std::string name() const { return first + "+" + second; }
};

// Worst case and draws of one set at its lengths; a singular set is returned unswept with its message.
// target_ps, when positive, is the scaling's target change, against which the equal-change worst case
// scales each path's tester error.
PairSweep sweep_pair(const SweepPath& first, const SweepPath& second, std::uint64_t seed = sweep_seed,
                     int draws = sweep_draws, double target_ps = 0.0);

// Index of the greatest value, an infinite one winning; a NaN or no value is a std::invalid_argument
size_t greatest_index(const std::vector<double>& values);
// Index of the least value, a tie going to the first; a NaN or no value is a std::invalid_argument
size_t least_index(const std::vector<double>& values);
// Nearest-rank percentile (share in (0, 1]) of values that may hold infinities; a NaN or no value
// is a std::invalid_argument
double nearest_rank_percentile(std::vector<double> values, double share);
// Mean, NaN when a value is infinite; no value is a std::invalid_argument
double mean_or_nan(const std::vector<double>& values);

// Bins of the finite values, from 0 to a round top (1, 2 or 5 times a power of ten) at or above the
// greatest; a negative or NaN value is a std::invalid_argument
Histogram histogram_of(const std::vector<double>& values, int bins = histogram_bins);

// Spearman's rank correlation with average ranks for ties, an infinity ranking above every finite
// value; NaN when fewer than three pairs or a constant side leave it undefined. Unequal lengths or a
// NaN are a std::invalid_argument.
double spearman(const std::vector<double>& x, const std::vector<double>& y);

// The equal-change worst case as a value to rank: the error, or above every error when a point has
// no estimate, more such points ranking higher
double ranked_equal_error(const PairSweep& pair);

struct Sweep {
    Ranking ranking;
    std::vector<PairSweep> pairs;        // in the ranking's order
    double correlation = 0.0;            // Spearman, condition against ranked_equal_error
    double extended_correlation = 0.0;   // the same against the extended equal-change worst case
    std::vector<PairSweep> longest;      // the best pair and nnmos with ppmos, lengthened to 161 at most
};

// Sweeps every pair of a ranked set at its scaled lengths. gated holds pairs (by cell name) that are
// also swept with both lengths multiplied by the factor that brings the longer to 161 stages.
Sweep sweep_set(const std::vector<PathCell>& cells, const std::vector<std::pair<std::string, std::string>>& gated,
                std::uint64_t seed = sweep_seed, int draws = sweep_draws);

// Lengths of a pair lengthened in proportion until the longer is the longest ring, each rounded to
// its cell's parity
std::pair<int, int> lengthened(int first_length, bool first_inverting, int second_length, bool second_inverting);

}  // namespace shiftlens
