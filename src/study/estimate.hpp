// Shift estimates of dies from their path delays
#pragma once

#include "kit/kit.hpp"
#include "study/delays.hpp"
#include "surface/solve.hpp"

#include <filesystem>
#include <string>
#include <vector>

namespace shiftlens {

// Where each path's zero-shift delay comes from. Simulated takes a ring path's from the zero-shift
// ring of its cell and length, and a chain path's from its chain table. A die average removes the
// shift that the dies share, so its estimates are relative to that average and it needs more than
// one die.
enum class Typical { Simulated, DieAverage };
Typical typical_from_name(const std::string& name);  // simulated, die-average

struct DieEstimate {
    std::string die;
    Estimate estimate;
};

struct EstimateSet {
    std::vector<std::string> paths;
    Typical typical = Typical::Simulated;
    std::vector<std::string> typical_sources;  // one a path: its form, length and zero-shift delay
    std::vector<DieEstimate> dies;
    int missing = 0;  // dies with no estimate
};

// With simulated zero-shift delays, a DelayFileError refuses a die whose setting is not that of the
// chain table or the zero-shift rings its path is read against, naming both settings, or a die
// that names no setting.
EstimateSet estimate_dies(const Kit& kit, const std::string& corner, const std::filesystem::path& results,
                          const std::vector<PathDelay>& delays, Typical typical, const SolveOptions& options);

std::string estimate_csv(const EstimateSet& set, const std::string& header_comment);

}  // namespace shiftlens
