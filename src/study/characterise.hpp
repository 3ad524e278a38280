// Characterisation of monitor cells over the shift grid
#pragma once

#include "deck/chain.hpp"
#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "study/table.hpp"

#include <string>
#include <vector>

namespace shiftlens {

// Decks of one cell's table: one a grid row of fixed dVtp, one for the inner off-grid points
// (offgrid) and one for the edge points (edge). The edge points have a deck of their own, so the
// offgrid deck keeps the text and cache key it had before they were added. Names read
// kit/corner/cell/tolerance/chunk, so a table's decks can be rendered again.
std::vector<Job> table_jobs(const Kit& kit, const MonitorCell& cell, const std::string& corner,
                            const Tolerance& tolerance);
Job job_by_name(const Kit& kit, const std::string& name);
// Points of a deck chunk (grid-pP, offgrid, edge, sample or zero); std::invalid_argument for another
std::vector<ShiftPoint> chunk_points(const std::string& chunk);

// Cost of a characterisation. A deck read from the cache counts the seconds and time points of the
// run that simulated it.
struct RunCost {
    double seconds = 0.0;
    long time_points = 0;
    int decks = 0;
    int cached = 0;
};

// Runs the decks of every cell and assembles their tables. A failed deck fails the cell, naming
// the deck and the tail of its log.
std::vector<DelayTable> characterise(const Kit& kit, const std::vector<std::string>& cells, const std::string& corner,
                                     const Tolerance& tolerance, const std::string& run, Pool& pool,
                                     RunCost* cost = nullptr);

// The decks of the CI sample for one cell, and their stage delays
Job sample_job(const Kit& kit, const MonitorCell& cell, const std::string& corner, const Tolerance& tolerance);
std::vector<double> sample_stage_delays(const JobResult& result);
// A deck of one cell at given points, named by label
Job points_job(const Kit& kit, const MonitorCell& cell, const std::string& corner, const Tolerance& tolerance,
               const std::vector<ShiftPoint>& points, const std::string& label);
// A deck of one cell's zero-shift point alone, which CI simulates for every committed table
Job zero_job(const Kit& kit, const MonitorCell& cell, const std::string& corner, const Tolerance& tolerance);

// Renders every deck a table names and compares its key with the one recorded
struct TableCheck {
    std::string deck;
    std::string recorded;
    std::string rendered;
    bool same() const { return recorded == rendered; }
};
std::vector<TableCheck> check_table_decks(const Kit& kit, const DelayTable& table, Pool& pool);

// Short names of the cells whose chain tables lie in results/KIT/CORNER (rings.csv is not one), sorted;
// a TableError for none
std::vector<std::string> committed_cells(const std::filesystem::path& results, const std::string& kit,
                                         const std::string& corner);

// Settings that the tolerance study chose, from results/settings.toml
struct KitSettings {
    std::string tolerance;
    double noise_bound_mv = 0.0;
    std::string run;
};
// A TableError when the file, the kit's section or a field is missing, or the bound is not finite and positive
KitSettings read_settings(const std::filesystem::path& results, const std::string& kit);

}  // namespace shiftlens
