// Liberty writer
#pragma once

#include "liberty/library.hpp"

#include <filesystem>
#include <string>

namespace shiftlens {

// The library as NLDM Liberty. Its first line names the generator and the run, and every
// threshold, derate and unit is the kit's header's.
std::string write_liberty(const LibraryModel& library);

// A Verilog model of a cell's function, for an own cell that the kit has no model of
std::string write_verilog_model(const CellModel& cell, const LibertyUnit& time_unit);

// The measurement attributes of a written header that differ from the kit's, one line each
// naming the attribute and both values: the eight thresholds, the derate and the units
std::vector<std::string> header_mismatches(const LibertyHeader& written, const LibertyHeader& kit);

// A Liberty boolean of one input state (A&!B)
std::string state_condition(const std::map<std::string, bool>& state, const std::vector<std::string>& order);

// FOLDER/KIT/CORNER/shift_lens_KIT_CORNER.lib
std::filesystem::path library_path(const std::filesystem::path& folder, const std::string& kit,
                                   const std::string& corner);

}  // namespace shiftlens
