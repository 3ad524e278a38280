// Pair ranking command
#pragma once

#include "kit/kit.hpp"
#include "study/sweep.hpp"

#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

namespace shiftlens {

// The five standard cells of the reference's set, which nnmos and ppmos join once chosen
const std::vector<std::string>& standard_rank_cells();

struct RankOutput {
    std::string report;          // Markdown
    std::string figures;         // best_pair, best_condition, one miss line a missed path, sweep lines
    std::string sweep_report;    // Markdown
    std::string sweep_pairs;     // CSV, one row a pair
    std::string sweep_histograms;  // CSV, the draws' bins of every pair
    std::vector<std::string> sweep_misses;  // pairs over the sweep's bound, as FIRST+SECOND
    std::vector<std::string> pending_phrases;  // the figure each miss's pending row must state, in that order
};

// Scales and ranks the reference's set and the nnmos and ppmos candidates of a kit from its committed
// tables. nnmos and ppmos join the five standard cells once the kit has chosen them.
// draws is the sweep's count a grid point.
RankOutput rank_kit(const Kit& kit, const std::string& corner, const std::filesystem::path& results,
                    int draws = sweep_draws);

// Rows of a pending file under plan:sweep:KIT: that do not match the sweep's misses: a miss without
// a row, a row of a pair that does not miss, or a row whose reason lacks the miss's figure. A file
// that cannot be read, or a row without a reason, is a TableError.
std::vector<std::string> sweep_pending_mismatches(const std::string& kit, const RankOutput& ranked,
                                                  const std::filesystem::path& pending);

struct RankFiles {
    std::string report;           // rank report, not written when empty
    std::filesystem::path sweep;  // folder of sweep-KIT.md and sweep/, not written when empty
    std::filesystem::path pending;  // checked against the sweep's misses when not empty
    int draws = sweep_draws;
};

// rank_kit on a kit of kits/, printing the report and its figures and writing the files named.
// Returns 1 when the pending file does not match the sweep, 0 otherwise.
int rank_command(const std::string& kit_name, const std::string& corner, const std::filesystem::path& results,
                 const RankFiles& files, std::ostream& out);

}  // namespace shiftlens
