// Reading the kit's Liberty and LEF
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>

namespace shiftlens {

struct LibertyError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A unit as Liberty gives it: 1ns is {1, "ns"}, capacitive_load_unit (1,pf) is {1, "pf"}
struct LibertyUnit {
    double scale = 1.0;
    std::string unit;
};

// The library-level attributes that the characteriser measures and writes by. Thresholds are
// in percent of the supply.
struct LibertyHeader {
    std::string library;  // the library group's name
    double input_threshold_pct_rise = 0;
    double input_threshold_pct_fall = 0;
    double output_threshold_pct_rise = 0;
    double output_threshold_pct_fall = 0;
    double slew_lower_threshold_pct_rise = 0;
    double slew_lower_threshold_pct_fall = 0;
    double slew_upper_threshold_pct_rise = 0;
    double slew_upper_threshold_pct_fall = 0;
    double slew_derate_from_library = 0;
    LibertyUnit time_unit;
    LibertyUnit voltage_unit;
    LibertyUnit current_unit;
    LibertyUnit capacitive_load_unit;
    LibertyUnit leakage_power_unit;
    LibertyUnit pulling_resistance_unit;
    double nom_voltage = 0;
    double nom_temperature = 0;
    double nom_process = 0;
};

// The attributes before the first cell group. A LibertyError naming the file and the attribute
// when one of them is missing or unreadable, or when the file is missing.
LibertyHeader read_liberty_header(const std::filesystem::path& file);

// The span of a cell's timing tables (cell_rise, cell_fall, rise_transition, fall_transition):
// the least and greatest index_1 and index_2 value over all of them, in the library's units
struct IndexSpan {
    double transition_min = 0;
    double transition_max = 0;
    double load_min = 0;
    double load_max = 0;
};

// A LibertyError naming the file and the cell when the cell or its timing tables are missing,
// or an index is unreadable
IndexSpan read_index_span(const std::filesystem::path& file, const std::string& cell);

// The area of a LEF macro, its SIZE width times height in square microns. A LefError naming the
// file and the macro when either is missing or the SIZE line is unreadable.
struct LefError : std::runtime_error {
    using std::runtime_error::runtime_error;
};
double read_macro_area(const std::filesystem::path& lef, const std::string& macro);

}  // namespace shiftlens
