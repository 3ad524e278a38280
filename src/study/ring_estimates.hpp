// Rings longer than the gate's, simulated at a shift and estimated
#pragma once

#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "study/delays.hpp"
#include "study/rings.hpp"

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace shiftlens {

// One die of rings of one length at a known shift, read back with the committed zero-shift rings
// as td_typ
struct RingEstimateRow {
    std::vector<std::string> cells;  // the die's ring paths, by the cells' full names
    int length = 0;
    ShiftPoint truth;
    bool ok = false;                 // the estimate converged inside the fitted range
    ShiftPoint estimate;
    double error_mv = 0.0;           // larger threshold error; infinite without an estimate
};

struct RingEstimateTable {
    std::string kit;
    std::string corner;
    std::string tolerance;
    std::string run;
    std::string rings_run;  // the run of the zero-shift rings that gave td_typ
    std::vector<std::pair<std::string, std::string>> decks;  // deck name, cache key
    std::vector<RingEstimateRow> rows;
};

std::filesystem::path ring_estimates_path(const std::filesystem::path& results, const std::string& kit,
                                          const std::string& corner);
// A TableError naming the file and line for a missing, doubled or unknown header field, another
// kit or corner, a garbled row, a row given twice, or an error that its estimate does not give
RingEstimateTable read_ring_estimates(const std::filesystem::path& file, const std::string& kit,
                                      const std::string& corner);
void write_ring_estimates(const std::filesystem::path& file, const RingEstimateTable& table);

// One line for a table made at another setting than the ring table, or read against the
// zero-shift rings of another run than the ring table's
std::vector<std::string> ring_estimate_mismatches(const RingEstimateTable& estimates, const RingTable& rings);

// The row that refuses rings of this length: of the rows at this length or shorter whose error
// exceeds the limit, the one with the largest error. Long rings hold each level for longer than
// the chain decks do, so a miss at one length stands for every longer one.
std::optional<RingEstimateRow> refusing_row(const RingEstimateTable& table, int length, double limit_mv);

// A DelayFileError naming the row's place, the length and the measured error for the first ring
// of the file that a row of the table refuses
void check_ring_lengths(const RingEstimateTable& table, const std::vector<PathDelay>& delays, double limit_mv);

// Simulates each length's rings of the cells at each point at the reference setting and estimates
// them with the committed zero-shift rings. A failed deck fails the call.
RingEstimateTable simulate_ring_estimates(const Kit& kit, const std::filesystem::path& results,
                                          const std::string& corner, const std::vector<std::string>& cells,
                                          const std::vector<int>& lengths, const std::vector<ShiftPoint>& points,
                                          const std::string& run, Pool& pool, std::vector<RingCost>* costs = nullptr);

// grid marks the rows whose rings all have a ring grid holding the die's shift, which their fit saw
std::string ring_estimates_report(const RingEstimateTable& table, const RingTable& grid,
                                  const std::vector<RingCost>& costs, int jobs, double limit_mv);

// The rows and decks of added appended to table, whose kit, corner, setting and zero-shift rings
// they must share. A TableError for a row that table holds already, or a deck named with another
// key; the run becomes both runs' names.
RingEstimateTable appended(const RingEstimateTable& table, const RingEstimateTable& added);

}  // namespace shiftlens
