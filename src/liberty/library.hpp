// Characterisation of a monitor library
#pragma once

#include "kit/kit.hpp"
#include "liberty/arcs.hpp"
#include "logic/function.hpp"
#include "liberty/interpolate.hpp"
#include "liberty/reader.hpp"
#include "pool/pool.hpp"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace shiftlens {

// SI scale of a Liberty unit (1ns is 1e-9, 1pW is 1e-12). A LibertyError for a unit it does not know.
double unit_scale(const LibertyUnit& unit, const std::string& quantity);

// An arc's tables in the library's units: time_unit for delays and transitions, and
// capacitive_load_unit times voltage_unit squared for energies
struct ArcModel {
    std::string pin;
    Sense sense = Sense::Negative;
    Table2 cell_rise;
    Table2 cell_fall;
    Table2 rise_transition;
    Table2 fall_transition;
    Table2 rise_power;
    Table2 fall_power;
};

struct PinModel {
    std::string name;
    double rise_capacitance = 0;  // capacitive_load_unit
    double fall_capacitance = 0;
};

// A midpoint that misses bilinear interpolation of its grid
struct GridMiss {
    std::string pin;
    std::string table;  // cell_rise, cell_fall, rise_transition or fall_transition
    double transition = 0;  // library units
    double load = 0;
    double simulated = 0;
    double interpolated = 0;
};

struct CellModel {
    std::string name;  // the kit's cell name
    std::string short_name;
    std::string function;
    std::string output;
    double area = 0;  // um2
    std::vector<double> transitions;  // the grid, library units
    std::vector<double> loads;
    std::vector<PinModel> pins;
    std::vector<ArcModel> arcs;
    std::vector<LeakageState> leakage;  // power in W
    int rounds = 0;
    std::vector<GridMiss> misses;       // left after the last round, where this run judged them
    int missing = 0;                    // their count, also when read from a table
    int test_points = 0;                // midpoints simulated over every round
};

struct LibraryModel {
    std::string name;  // the written library's name
    std::string kit;
    std::string corner;
    double vdd = 0;
    double temp = 0;
    LibertyHeader header;  // the kit's, which the library measures and writes by
    std::vector<CellModel> cells;     // the cells written
    std::vector<CellModel> left_out;  // cells with a midpoint still missing after the last round
    std::string run;
};

struct LibraryOptions {
    bool per_point = false;  // one ngspice process a point, as a per-point characteriser runs
    int grid_points = 7;     // the first grid, per axis
    int max_points = 20;     // per axis; an axis that is full takes no more midpoints
    int max_rounds = 5;
    double miss_relative = 0.025;  // a midpoint misses when both are exceeded
    double miss_absolute_s = 1e-12;
};

struct LibraryCost {
    int jobs = 0;          // pool size
    int decks = 0;
    int runs = 0;          // analyses: two an arc point, one a leakage state
    int cached = 0;
    double wall_seconds = 0;
    double ngspice_seconds = 0;  // sum over every deck, as each run reported it
    int most_in_flight = 0;      // most ngspice runs at once; a deck read from the cache starts none
};

// The first grid: count points spread evenly in log over [low, high]
std::vector<double> log_grid(double low, double high, int count);

// Whether an interpolated value misses the simulated one by more than both bounds
bool misses(double simulated, double interpolated, double relative, double absolute);

// The intervals to split on an axis with room for that many more points: those whose midpoints
// missed by the most, in the axis's order
std::vector<int> worst_splits(const std::map<int, double>& misses, int room);

// The axis with the midpoints of the intervals that missed (interval, its worst error), the worst
// first, until it holds max_points. Unchanged when nothing missed or the axis is already full.
// A std::invalid_argument for an interval outside the axis.
std::vector<double> grown_axis(const std::vector<double>& axis, const std::map<int, double>& misses, int max_points);

// Moves every cell that still has a missing midpoint from the library's cells to left_out
void leave_out_missing(LibraryModel& library);

// Seconds of one run of a deck, from decks that took seconds in all for runs, each paying the
// model load once. Zero when the load takes it all.
double seconds_a_run(double seconds, int decks, int runs, double load_seconds);

// How many decks to split a deck of points into: its time, the model load and its runs, over
// share_seconds, rounded up. Each piece pays the load again, so a piece's runs never take less
// than 20 loads, which keeps the split's added time within 5 % of the runs, and a piece holds at
// least one point.
int deck_pieces(double runs_seconds, double load_seconds, double share_seconds, int points);

// The points of each piece as [first, last) ranges of consecutive points, their sizes differing by
// at most one
std::vector<std::pair<int, int>> piece_ranges(int points, int pieces);

// Whether a cell centre that missed splits the transition axis rather than the load axis: it does
// when the worse of its two edge midpoints on the load grid lines (the transition's midpoint at the
// lower and the higher load) misses by at least as much as the worse of the two on the transition
// grid lines. A std::invalid_argument for an error that is not a number.
bool centre_splits_transition(double low_load_edge, double high_load_edge, double low_transition_edge,
                              double high_transition_edge);

// The cost that orders a deck of points of one pin among others: its model load and two runs a
// point. A first round has no measured time, so it passes no load and the cell's devices as a
// run's time, which grows with them. A std::invalid_argument for no points or a garbled time.
double deck_cost(int points, double load_seconds, double run_seconds);
// A leakage deck's cost in the first round's units: one operating point a state
double leakage_cost(int states, int devices);

// Adds a finished deck to the cost: one deck, its runs, and its ngspice time unless it was cached
void count_deck(LibraryCost& cost, const Job& job, const JobResult& result);

// The most spans (start, end) open at once; spans that only touch do not overlap. A
// std::invalid_argument for a span that ends before it starts.
int most_overlapping(std::vector<std::pair<double, double>> spans);

// Whether a deck of round_a and cost_a starts before one of round_b and cost_b: the earlier
// round first, then the costlier. Costs are compared only within a round.
bool starts_before(int round_a, double cost_a, int round_b, double cost_b);

// Characterises cells (short names) of the kit at a corner. Each cell refines its grid on its own,
// so one cell's next round never waits for another's. A cell whose grid still misses after its
// last round is left out (left_out). A failed deck or an output level that disagrees with a cell's
// function fails the whole library, naming the deck.
LibraryModel characterise_library(const Kit& kit, const std::string& corner, const std::vector<std::string>& cells,
                                  Pool& pool, const std::string& run, const LibraryOptions& options,
                                  LibraryCost* cost = nullptr);

}  // namespace shiftlens
