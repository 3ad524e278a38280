// Recovery of a die simulated as full rings and entered as frequencies
#pragma once

#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "study/estimate.hpp"
#include "study/rings.hpp"

#include <filesystem>
#include <string>
#include <vector>

namespace shiftlens {

// Points of the ring grid at which the gate simulates a cell's ring afresh, where the grid holds it
std::vector<ShiftPoint> ring_grid_sample();

// Decks of the gate for a pair: each cell's ring of gate_ring_length at zero shift, at each of the
// gate's shifts, and at the grid sample where the ring grid holds the cell
std::vector<Job> ring_gate_jobs(const Kit& kit, const std::filesystem::path& results, const std::string& corner,
                                const std::vector<std::string>& pair, const Tolerance& tolerance,
                                const std::vector<ShiftPoint>& points);

// A fresh lap of the ring grid's sample against its committed one
struct GridLap {
    std::string cell;
    ShiftPoint point;
    double fresh_ps = 0.0;
    double committed_ps = 0.0;
};

struct RingGate {
    std::vector<ShiftPoint> truths;    // one shifted die a point
    std::vector<std::string> cells;
    std::vector<double> committed_ps;  // zero-shift laps of the ring table
    std::vector<double> fresh_ps;      // the same rings simulated afresh
    std::vector<std::vector<double>> shifted_ps;  // one list a shifted die, one lap a cell
    double condition = 0.0;            // of the pair's ring S at zero shift
    double s_norm = 0.0;
    std::vector<GridLap> grid_fresh;   // the grid sample of each cell that the ring grid holds
    double fresh_mv = 0.0;             // largest fresh against committed lap difference, through S
    EstimateSet estimate;              // from the frequency file: the shifted dies, then the zero-shift one
    std::vector<double> errors_mv;     // larger threshold error of each shifted die; infinite without an estimate
    bool ok = false;                   // every shifted die has an estimate
    double error_mv = 0.0;             // largest of errors_mv
    bool zero_ok = false;
    double zero_mv = 0.0;              // larger estimate of the zero-shift die; infinite without one

    const Estimate& die(size_t k) const { return estimate.dies.at(k).estimate; }
    const Estimate& zero_die() const { return estimate.dies.at(truths.size()).estimate; }
};

// Writes the frequencies of the shifted dies and of the fresh zero-shift rings as a last die to
// frequency_file, reads them back and estimates them with the committed zero-shift rings as
// td_typ. done holds the jobs' results in their order. A TableError when the ring table or the ring
// grid was made at another setting than tolerance or with other period counts.
RingGate ring_gate(const Kit& kit, const std::filesystem::path& results, const std::string& corner,
                   const std::vector<std::string>& pair, const Tolerance& tolerance,
                   const std::vector<ShiftPoint>& points, const std::vector<JobResult>& done,
                   const std::filesystem::path& frequency_file);

// An estimate within the recovery limit, and fresh zero-shift rings within the noise bound of the
// committed ones, both as laps and as a die that must read zero
bool ring_gate_passes(const RingGate& gate, double noise_bound_mv);

}  // namespace shiftlens
