// Stage-count scaling and pair ranking
#pragma once

#include "study/table.hpp"
#include "surface/solve.hpp"

#include <string>
#include <vector>

namespace shiftlens {

// The least sensitive path of a set is given the longest ring of the test chip
constexpr int longest_ring_length = 161;
constexpr int shortest_ring_length = 21;
// A scaled path whose delay change misses the target by more than this is listed
constexpr double scaling_miss_percent = 5.0;

// Largest |stage(n, p) - stage(0, 0)| over the 25 sweep-grid points, in ps
double stage_change_ps(const DelayTable& table);

// The count nearest length that has the cell's parity (odd for an inverting cell), never below 21
int scaled_length(double length, bool inverting);

struct ScalingInput {
    std::string name;
    bool inverting = true;
    double stage_change_ps = 0.0;
};

struct ScaledCell {
    std::string name;
    bool inverting = true;
    double stage_change_ps = 0.0;
    int length = 0;               // ring length N, counting the enable stage
    double path_change_ps = 0.0;  // (N - 1) stages of the cell
    double error_percent = 0.0;   // against the target
    bool miss = false;
    int stages() const { return length - 1; }
};

struct Scaling {
    double target_ps = 0.0;
    std::string least;            // the least sensitive cell, which sets the target
    std::vector<ScaledCell> cells;  // in the order given
};

// Index of the least stage change. No value, a repeated name, a change that is not finite and
// positive, or two cells sharing the least change are a std::invalid_argument.
size_t least_sensitive_index(const std::vector<ScalingInput>& cells);

Scaling scale_lengths(const std::vector<ScalingInput>& cells);

// A monitor cell's chain table and its sense
struct PathCell {
    DelayTable table;
    bool inverting = true;
};

Scaling scale_tables(const std::vector<PathCell>& cells);

struct PairRank {
    std::string first;
    std::string second;
    int first_length = 0;
    int second_length = 0;
    double unscaled_condition = 0.0;  // 160 stages each
    double scaled_condition = 0.0;
    bool singular = false;
    std::string message;              // names the pair's paths when singular
    int rank = 0;                     // 1 for the lowest scaled condition; 0 when singular
};

// S at the origin with each row stages times the gradient of the cell's fitted stage surface
Eigen::MatrixXd scaled_sensitivity(const DelayTable& first, int first_stages, const DelayTable& second,
                                   int second_stages);

// The pair's scaled and unscaled figures; singular by the solve's rule on the scaled S
PairRank rank_pair(const DelayTable& first, int first_length, const DelayTable& second, int second_length);

// Index of the non-singular pair of least scaled condition. No pair, a NaN condition, every pair
// singular, or two pairs sharing the least condition are a std::invalid_argument.
size_t lowest_condition_index(const std::vector<PairRank>& pairs);

struct Ranking {
    Scaling scaling;
    std::vector<PairRank> pairs;  // by scaled condition, the singular ones last
};

// Every unordered pair of a set, scaled within that set
Ranking rank_pairs(const std::vector<PathCell>& cells);

// Own-type to other-type sensitivity of a candidate (|cn|/|cp| for nnmos, |cp|/|cn| for ppmos) from
// the stage gradient at the origin; any other candidate value is a std::invalid_argument
double own_to_other_ratio(const DelayTable& table, const std::string& candidate);
// cn/cp of the stage gradient at the origin, with its sign
double n_to_p_ratio(const DelayTable& table);

}  // namespace shiftlens
