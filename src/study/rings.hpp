// Full rings: zero-shift laps, ring decks by name, and the ring against the chain model
#pragma once

#include "deck/ring.hpp"
#include "pool/pool.hpp"
#include "study/characterise.hpp"
#include "study/table.hpp"
#include "surface/solve.hpp"

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace shiftlens {

// Settling and measured periods of every ring deck, as the ring study keeps them
constexpr int ring_settle_periods = 1;
constexpr int ring_measured_periods = 1;
RingShape ring_shape(int length);

// Ring lengths simulated at zero shift: 21, 41 and 81 for every monitor cell, and 161 for the
// cells of gated pairs
std::vector<int> ring_lengths(bool gated);
// The length of the rings that CI simulates afresh and that the frequency gate uses
constexpr int gate_ring_length = 21;
// The shift of the frequency gate's rings, which no table holds
ShiftPoint ring_gate_point();

struct RingRow {
    std::string cell;
    int length = 0;
    double n_mv = 0.0;
    double p_mv = 0.0;
    double periods_rise_ps = 0.0;  // span of the measured periods on rising edges
    double periods_fall_ps = 0.0;
    double lap_ps = 0.0;
};

struct RingTable {
    std::string kit;
    std::string corner;
    std::string tolerance;
    std::string run;
    int settle = 0;
    int measured = 0;
    std::vector<std::pair<std::string, std::string>> decks;  // deck name, cache key
    std::vector<RingRow> rows;

    bool has(const std::string& cell, int length) const;            // at any shift
    const RingRow& at(const std::string& cell, int length) const;  // zero shift; a TableError when absent
    const RingRow* find(const std::string& cell, int length, const ShiftPoint& point) const;
};

std::filesystem::path ring_table_path(const std::filesystem::path& results, const std::string& kit,
                                      const std::string& corner);
// A TableError naming the file and line refuses a header field that is missing, given twice or
// unknown, a deck named twice or of another kit, corner or setting, another kit or corner, a row
// given twice, a length under 3, or a lap that its periods do not give
RingTable read_ring_table(const std::filesystem::path& file, const std::string& kit, const std::string& corner);
// Also refuses a row of a cell the kit lacks, or of a length whose ring would latch
RingTable read_ring_table(const std::filesystem::path& file, const Kit& kit, const std::string& corner);
void write_ring_table(const std::filesystem::path& file, const RingTable& table);

// Levels of the ring grid in each threshold. They miss every sweep level but zero, so the sweep
// points test a ring's own surface at shifts that its fit never saw.
std::vector<double> ring_grid_levels();      // -50, -25, 0, 25 and 50 mV
std::vector<ShiftPoint> ring_grid_points();  // 5 x 5 of those levels

// Laps of full rings over the ring grid, in the ring table's columns. A cell and length that the
// grid holds take the quadratic fitted over their laps as their ring surface.
std::filesystem::path ring_grid_path(const std::filesystem::path& results, const std::string& kit,
                                     const std::string& corner);
// Reads like the ring table, and also refuses a point off the ring grid, and a cell and length
// that lack one of its points
RingTable read_ring_grid(const std::filesystem::path& file, const Kit& kit, const std::string& corner);
void write_ring_grid(const std::filesystem::path& file, const RingTable& grid);
// The quadratic over the grid's laps of a cell and length; a TableError when the grid lacks them
Surface ring_grid_surface(const RingTable& grid, const std::string& cell, int length);

// A ring's surface from chain tables: (N - 1) monitor stages plus the enable stage
Surface ring_surface(const DelayTable& cell, const DelayTable& enable, int length);
// The surface that estimates read a ring by: the ring grid's own where it holds the cell and
// length, else the chain tables'
Surface ring_model_surface(const RingTable& grid, const DelayTable& cell, const DelayTable& enable, int length);
// The ring paths of cells at one length, from the committed ring grid and chain tables
std::vector<PathModel> ring_models(const Kit& kit, const std::filesystem::path& results, const std::string& corner,
                                   const std::vector<std::string>& cells, int length);

// A ring deck named kit/corner/cell/tolerance/ringN-nX-pY. The chain tables in results size its
// simulated time.
std::string ring_deck_name(const std::string& kit, const std::string& corner, const std::string& cell,
                           const std::string& tolerance, int length, const ShiftPoint& point);
Job ring_deck(const Kit& kit, const std::filesystem::path& results, const std::string& corner,
              const std::string& cell, const Tolerance& tolerance, int length, const ShiftPoint& point,
              const RingShape& shape);
Job ring_deck_by_name(const Kit& kit, const std::filesystem::path& results, const std::string& name,
                      const RingShape& shape);

// ngspice's cost of one ring run, kept with a cached result
struct RingCost {
    std::string cell;
    int length = 0;
    double seconds = 0.0;
    long time_points = 0;
};

// Runs rings at each point, zero shift unless points are given; the decks are ordered longest
// first. A failed deck fails the call, naming the deck and the tail of its log.
RingTable simulate_rings(const Kit& kit, const std::filesystem::path& results, const std::string& corner,
                         const std::vector<std::pair<std::string, int>>& rings, const Tolerance& tolerance,
                         const std::string& run, Pool& pool, std::vector<RingCost>* costs = nullptr,
                         const std::vector<ShiftPoint>& points = {{0, 0}});

// A ring grid's own surface against the chain model, for each cell and length it holds
struct RingGridFigure {
    std::string cell;
    int length = 0;
    double grid_residual_ps = 0.0;    // largest residual of the fit over the grid
    double origin_residual_ps = 0.0;  // the fit at zero shift less the zero-shift lap
    Eigen::Vector2d ring_gradient;    // ps per 40 mV at zero shift, nMOS then pMOS
    Eigen::Vector2d chain_gradient;   // of (N - 1) chain stages plus the enable stage
    double percent(int k) const { return 100.0 * (chain_gradient(k) - ring_gradient(k)) / ring_gradient(k); }
};
// A TableError when a chain table, the enable stage's among them, is missing
std::vector<RingGridFigure> ring_grid_figures(const RingTable& grid, const std::filesystem::path& results,
                                              const std::string& enable);
std::string ring_grid_report(const std::string& kit, const RingTable& grid, const std::vector<RingGridFigure>& figures,
                             const std::vector<RingCost>& costs, int jobs);

// The ring against the chain model at zero shift
struct RingFigure {
    std::string cell;
    int length = 0;
    double ring_ps = 0.0;
    double model_ps = 0.0;  // (N - 1) monitor stages plus the enable stage, at zero shift
    double difference_ps() const { return ring_ps - model_ps; }
    double percent() const { return 100.0 * (ring_ps - model_ps) / model_ps; }
};
// A TableError when a chain table, the enable stage's among them, is missing
std::vector<RingFigure> ring_figures(const RingTable& rings, const std::filesystem::path& results,
                                     const std::string& enable);
// costs may be empty; otherwise it gives each figure's run, in any order
std::string ring_report(const std::string& kit, const RingTable& rings, const std::vector<RingFigure>& figures,
                        const std::vector<RingCost>& costs, int jobs);

// Settling and measured periods against a reference ring run with more of both at tight tolerances.
// Each row holds the pair's 21-stage rings at zero shift and at the gate's shift, and the gate's
// estimate with the row's own zero-shift rings as td_typ.
struct RingStudyRow {
    RingShape shape;
    std::string tolerance;
    std::vector<double> zero_ps;   // one a cell of the pair
    std::vector<double> gate_ps;
    bool ok = false;               // the gate's estimate converged
    Eigen::VectorXd estimate;
    double error_mv = 0.0;         // against the true shift
    double zero_mv = 0.0;          // largest zero-shift lap difference from the most periods at its setting, through S
    double estimate_mv = 0.0;      // largest estimate difference from the reference's estimate
    long time_points = 0;
    double seconds = 0.0;
};
struct RingStudy {
    std::vector<std::string> cells;
    std::vector<RingStudyRow> rows;  // the kept setting's shapes by cost, then the reference
    size_t reference = 0;
    size_t chosen = 0;               // rows.size() when no row holds the bound
    double condition = 0.0;          // of the pair's 21-stage ring S at zero shift
    double s_norm = 0.0;
    double bound_mv = 0.0;
    double step_bias_mv = 0.0;       // zero-shift laps of the most periods, kept setting against reference
};
// The largest zero-shift lap difference of two rows, cell by cell, read through S as
// condition * |d| / s_norm * 40 mV. A TableError for rows of unequal or no cells, a lap that is not
// finite, a condition under 1 or a norm that is not positive.
double through_s(const RingStudyRow& a, const RingStudyRow& b, double condition, double s_norm);
std::vector<RingShape> study_shapes();
// The cheapest shape at the kept setting whose zero_mv and estimate_mv are within the noise bound;
// a TableError when none is
size_t cheapest_ring_shape(const std::vector<RingStudyRow>& rows, size_t reference, double bound_mv);
RingStudy ring_study(const Kit& kit, const std::filesystem::path& results, const std::string& corner,
                     const std::vector<std::string>& pair, const Tolerance& kept, double bound_mv, Pool& pool);
std::string ring_study_report(const std::string& kit, const RingStudy& study, const std::string& run, int jobs);

// One line for each chain table made at another setting than the kit's, for a ring table made at
// another than the reference setting, and for one of other period counts than the ring decks use
std::vector<std::string> setting_mismatches(const KitSettings& settings, const std::vector<DelayTable>& chains,
                                            const RingTable& rings);
// The ring table's lines of those, against the given setting
std::vector<std::string> ring_setting_mismatches(const std::string& setting, const RingTable& rings);

// Renders every deck the ring table names and compares its key with the one recorded
struct RingCheck {
    std::string deck;
    std::string recorded;
    std::string rendered;
    bool same() const { return recorded == rendered; }
};
std::vector<RingCheck> check_ring_decks(const Kit& kit, const std::filesystem::path& results, const RingTable& table,
                                        Pool& pool);

}  // namespace shiftlens
