// Committed tables of simulated arc values
#pragma once

#include "kit/kit.hpp"
#include "liberty/arcs.hpp"
#include "liberty/library.hpp"
#include "pool/pool.hpp"

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace shiftlens {

// The values of one pin at one grid point, in seconds, joules and farads
struct ArcRow {
    std::string pin;
    double transition = 0;  // library units, exactly as on the grid
    double load = 0;
    ArcValues values;
};

// Everything the library needs of one cell, as characterised
struct ArcTable {
    std::string kit;
    std::string corner;
    std::string cell;  // short name
    std::string run;
    bool written = true;  // false for a cell left out of the library
    int rounds = 0;
    int test_points = 0;  // midpoints simulated over every round
    int misses = 0;       // midpoints still missing after the last round
    std::vector<GridMiss> missed;  // each of them, where this run judged them; not written
    std::vector<std::pair<std::string, std::string>> decks;  // the sample's decks and their cache keys
    std::vector<ArcRow> rows;                                // every pin at every grid point
    std::vector<LeakageState> leakage;                       // every input state, in input_vectors order

    std::vector<double> transitions() const;  // the grid's axes, from the rows
    std::vector<double> loads() const;
    const ArcRow& at(const std::string& pin, double transition, double load) const;  // TableError when absent
};

// RESULTS/KIT/CORNER/liberty/CELL.csv, and its leakage states beside it in CELL-leakage.csv
std::filesystem::path arc_table_path(const std::filesystem::path& results, const std::string& kit,
                                     const std::string& corner, const std::string& cell);
std::filesystem::path leakage_table_path(const std::filesystem::path& results, const std::string& kit,
                                         const std::string& corner, const std::string& cell);

// A value as the tables write it, to seven digits, and as it reads back
std::string written_value(double value);
double as_written(double value);

// Values are written by written_value and grid points exactly
void write_arc_table(const std::filesystem::path& results, const ArcTable& table);

// Reads the table of a cell of the kit. A TableError naming the file and line refuses a missing or
// unreadable file, an unknown or repeated header field, a header of another kit, corner or cell, a
// garbled or non-finite number, a pin the cell lacks, a point given twice, a grid with a hole, a
// state given twice or missing, and a deck of another kit, corner or cell.
ArcTable read_arc_table(const std::filesystem::path& results, const Kit& kit, const std::string& corner,
                        const std::string& cell);

// The cells that have a table in RESULTS/KIT/CORNER/liberty, sorted. A TableError when there is none.
std::vector<std::string> arc_table_cells(const std::filesystem::path& results, const std::string& kit,
                                         const std::string& corner);

// Characterises cells (short names) of the kit at a corner into their tables, each value as the
// table writes it. Each cell refines its grid on its own, so one cell's next round never waits for
// another's. A failed deck or an output level that disagrees with a cell's function fails every
// cell, naming the deck.
std::vector<ArcTable> characterise_tables(const Kit& kit, const std::string& corner, const std::vector<std::string>& cells,
                                          Pool& pool, const std::string& run, const LibraryOptions& options,
                                          LibraryCost* cost = nullptr);

// The library of the tables' cells, each left out (left_out) where its table says so. Its run
// names every run of the tables, once each. A TableError for a table of another kit or corner.
LibraryModel library_from_tables(const Kit& kit, const std::string& corner, const std::vector<ArcTable>& tables);

// The fixed sample of a table: on every pin the grid's first point, its middle point and its last
std::vector<std::pair<double, double>> arc_sample_points(const ArcTable& table);

// The sample's decks of a cell: one arc deck a pin, and the cell's leakage deck
std::vector<Job> sample_jobs(const Kit& kit, const std::string& corner, const ArcTable& table);

// A fresh value agrees with the committed one within the relative bound or within the absolute
// floor of its quantity
constexpr double sample_relative = 1e-3;

// One compared value of the sample
struct SampleValue {
    std::string cell;
    std::string pin;     // the state (A=0 B=1) for a leakage value
    double transition = 0;
    double load = 0;
    std::string quantity;  // cell_rise ... fall_capacitance, leakage_power, output_level
    std::string unit;
    double committed = 0;
    double fresh = 0;

    double error() const;    // |fresh - committed| over the larger of its bound and floor; over 1 misses
    double relative() const; // |fresh - committed| / |committed|, 0 where both are 0
};

// The floor below which a difference is taken as equal, by quantity
double sample_floor(const std::string& quantity);

// Compares the fresh results of sample_jobs with the table, every value of every point and state
std::vector<SampleValue> compare_sample(const Kit& kit, const std::string& corner, const ArcTable& table,
                                        const std::vector<JobResult>& results);

// The value that misses by the most (the first of equals), or nullptr for none
const SampleValue* worst_value(const std::vector<SampleValue>& values);

}  // namespace shiftlens
