// Pair ranking command
#pragma once

#include "kit/kit.hpp"

#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

namespace shiftlens {

// The five standard cells of the reference's set, which nnmos and ppmos join once chosen
const std::vector<std::string>& standard_rank_cells();

struct RankOutput {
    std::string report;   // Markdown
    std::string figures;  // best_pair, best_condition and one miss line a missed path
};

// Scales and ranks the reference's set and the nnmos and ppmos candidates of a kit from its committed
// tables. nnmos and ppmos join the five standard cells once the kit has chosen them.
RankOutput rank_kit(const Kit& kit, const std::string& corner, const std::filesystem::path& results);

// rank_kit on a kit of kits/, printing the report and its figures and writing the report to report_path
// unless that is empty. Returns 0.
int rank_command(const std::string& kit_name, const std::string& corner, const std::filesystem::path& results,
                 const std::string& report_path, std::ostream& out);

}  // namespace shiftlens
