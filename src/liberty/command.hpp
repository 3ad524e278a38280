// Liberty command
#pragma once

#include "pool/pool.hpp"

#include <iosfwd>
#include <string>

namespace shiftlens {

// Characterises the cells (comma-separated, or every cell of the kit file when empty) at the corner,
// writes the library and the Verilog models of the own cells under output (build/lib when empty),
// prints the grid and cost summary to out and also writes it to report unless that is empty.
// Returns 0; a failure throws.
int liberty_command(const std::string& kit_name, const std::string& corner, const PoolOptions& pool_options,
                    const std::string& cells_text, const std::string& run, const std::string& output,
                    const std::string& report, bool per_point, std::ostream& out);

}  // namespace shiftlens
