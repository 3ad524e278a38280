// Committed tables of simulated stage delays
#pragma once

#include "deck/chain.hpp"
#include "surface/surface.hpp"
#include "table/error.hpp"

#include <filesystem>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace shiftlens {

// Sweep half-range that normalises the threshold columns of S
constexpr double half_range_mv = 40.0;
// Fit points reach 10 mV past the sweep, so that an estimate of a sweep point that lands outside
// the fitted range is more than 10 mV off, which is a miss in any case. A wider range costs
// accuracy inside: a quadratic fitted out to 60 mV had three times the off-grid residual of one
// fitted to 40 mV.
constexpr double fitted_range_mv = 50.0;

std::vector<double> fit_levels();                // -50, -40, -20, 0, 20, 40, 50 mV in each threshold
std::vector<ShiftPoint> fit_grid();              // 7 x 7 of those levels, holding the 5 x 5 sweep grid
std::vector<ShiftPoint> sweep_grid();            // 5 x 5, -40 to 40 mV in 20 mV steps
std::vector<ShiftPoint> inner_offgrid_points();  // 8 fixed points within 35 mV that no fit sees
std::vector<ShiftPoint> edge_offgrid_points();   // (+-45, +-45) mV, near the corners of the fitted range
std::vector<ShiftPoint> offgrid_points();        // the inner points, then the edge points
std::vector<ShiftPoint> sample_points();         // CI sample: 3 x 3 grid and two inner off-grid points

struct TableRow {
    std::string kind;  // grid, offgrid
    double n_mv = 0.0;
    double p_mv = 0.0;
    double span_rise_ps = 0.0;
    double span_fall_ps = 0.0;
    double out_rise_ps = 0.0;   // rising output edge of the first measured stage
    double out_fall_ps = 0.0;
    double stage_ps = 0.0;
};

struct DelayTable {
    std::string kit;
    std::string corner;
    std::string cell;       // short name
    std::string tolerance;
    std::string run;        // names the run that made it
    std::vector<std::pair<std::string, std::string>> decks;  // deck name, cache key
    std::vector<TableRow> rows;

    const TableRow& at(double n_mv, double p_mv) const;  // TableError when absent
    bool has(double n_mv, double p_mv) const;
    Surface fit() const;                                 // stage surface over the grid rows
    Eigen::MatrixXd points(const std::string& kind) const;
    Eigen::VectorXd stage_delays(const std::string& kind) const;
};

std::filesystem::path table_path(const std::filesystem::path& results, const std::string& kit,
                                 const std::string& corner, const std::string& cell);
// A TableError naming the file and line refuses a repeated or unknown point, a missing one, a stage
// delay that its spans do not give, an empty kind, kit, corner or cell, an unknown header field, or
// a deck of another kit, corner, setting or cell
DelayTable read_table(const std::filesystem::path& file);
// Also refuses a table whose header names another kit, corner or cell
DelayTable read_table(const std::filesystem::path& file, const std::string& kit, const std::string& corner,
                      const std::string& cell);
// The committed table of a cell in results/KIT/CORNER, read for that kit, corner and cell
DelayTable read_committed_table(const std::filesystem::path& results, const std::string& kit,
                                const std::string& corner, const std::string& cell);
void write_table(const std::filesystem::path& file, const DelayTable& table);

// A TableError naming the deck's line refuses a deck name that is not KIT/CORNER/CELL/SETTING/NAME,
// or one of another kit, corner or setting than the table, or of another cell when cell is given.
// An empty setting is not compared.
void check_deck_names(const std::filesystem::path& file, const std::vector<std::pair<std::string, std::string>>& decks,
                      const std::vector<int>& deck_lines, const std::string& kit, const std::string& corner,
                      const std::string& setting, const std::string& cell = "");

std::filesystem::path default_results_dir();  // $SHIFTLENS_RESULTS or the source tree's results/

}  // namespace shiftlens
