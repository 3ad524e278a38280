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

// Decks of the gate for a pair: each cell's ring of gate_ring_length at zero shift, then at the
// gate's shift
std::vector<Job> ring_gate_jobs(const Kit& kit, const std::filesystem::path& results, const std::string& corner,
                                const std::vector<std::string>& pair, const Tolerance& tolerance);

struct RingGate {
    ShiftPoint truth;
    std::vector<std::string> cells;
    std::vector<double> committed_ps;  // zero-shift laps of the ring table
    std::vector<double> fresh_ps;      // the same rings simulated afresh
    std::vector<double> shifted_ps;    // the rings at the gate's shift
    double condition = 0.0;            // of the pair's ring S at zero shift
    double s_norm = 0.0;
    double fresh_mv = 0.0;             // largest fresh against committed lap difference, through S
    EstimateSet estimate;              // from the frequency file: the shifted die, then the zero-shift one
    bool ok = false;
    double error_mv = 0.0;             // larger threshold error; infinite without an estimate
    bool zero_ok = false;
    double zero_mv = 0.0;              // larger estimate of the zero-shift die; infinite without one
};

// Writes the frequencies of two dies, the shifted rings and the fresh zero-shift ones, to
// frequency_file, reads them back and estimates both with the committed zero-shift rings as td_typ.
// done holds the jobs' results in their order. A TableError when the ring table was made at
// another setting than tolerance or with other period counts.
RingGate ring_gate(const Kit& kit, const std::filesystem::path& results, const std::string& corner,
                   const std::vector<std::string>& pair, const Tolerance& tolerance,
                   const std::vector<JobResult>& done, const std::filesystem::path& frequency_file);

// An estimate within the recovery limit, and fresh zero-shift rings within the noise bound of the
// committed ones, both as laps and as a die that must read zero
bool ring_gate_passes(const RingGate& gate, double noise_bound_mv);

}  // namespace shiftlens
