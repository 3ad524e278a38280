// Synthetic delay tables for tests
#pragma once

#include "pool/pool.hpp"
#include "scratch.hpp"
#include "study/delays.hpp"
#include "study/rings.hpp"
#include "study/table.hpp"

#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

namespace shiftlens::testing {

// A pool of two workers with its run folders and cache in folder, reporting to standard output
inline Pool scratch_pool(const std::filesystem::path& folder) {
    PoolOptions options;
    options.jobs = 2;
    options.work_dir = folder / "runs";
    options.cache_dir = folder / "cache";
    options.progress = &std::cout;
    return Pool(options);
}

// Stage delays in ps of two made-up cells whose slopes and curvatures all differ
inline double nand_stage(double n, double p) { return 50 + 0.05 * n + 0.03 * p + 1e-4 * n * n; }
inline double nor_stage(double n, double p) { return 80 + 0.02 * n + 0.07 * p + 2e-4 * p * p + 5e-5 * n * p; }

inline double enable_stage(double n, double p) { return 35 + 0.04 * n + 0.045 * p + 1e-4 * p * p; }

// Offsets of the made-up full rings from their chain model, unequal and of both signs
inline double ring_offset(const std::string& cell) { return cell == "nand4_1" ? 3.0 : -5.0; }

// The settings of the synthetic chain tables and zero-shift rings, which a die must name to be read against them
inline const std::string synthetic_chain_setting = "default-1p";
inline const std::string synthetic_ring_setting = "tight-1p";

// A complete table (fit grid and off-grid points) of a stage function, with consistent spans
inline DelayTable synthetic(const std::string& cell, double (*stage)(double, double), const std::string& kit = "sky130") {
    DelayTable table;
    table.kit = kit;
    table.corner = "tt";
    table.cell = cell;
    table.tolerance = synthetic_chain_setting;
    table.run = "synthetic surfaces";
    auto add = [&](const std::vector<ShiftPoint>& points, const std::string& kind) {
        for (const auto& point : points) {
            double delay = stage(point.n_mv, point.p_mv);
            table.rows.push_back({kind, point.n_mv, point.p_mv, 4 * delay, 4 * delay, delay, delay, delay});
        }
    };
    add(fit_grid(), "grid");
    add(offgrid_points(), "offgrid");
    return table;
}

// The lap of the made-up nor3_1 ring of length 21, its chain model plus its offset
inline double synthetic_nor_ring(double n, double p) {
    return 20 * nor_stage(n, p) + enable_stage(n, p) + ring_offset("nor3_1");
}

// An empty sky130 ring table of a run at the synthetic rings' setting and the ring decks' counts
inline RingTable synthetic_ring_table(const std::string& run) {
    RingTable table;
    table.kit = "sky130";
    table.corner = "tt";
    table.tolerance = synthetic_ring_setting;
    table.run = run;
    table.settle = ring_settle_periods;
    table.measured = ring_measured_periods;
    return table;
}

// A ring grid of one cell's rings of length 21
inline RingTable synthetic_grid(const std::string& cell, double (*lap)(double, double)) {
    RingTable grid = synthetic_ring_table("synthetic ring grid");
    for (const auto& point : ring_grid_points()) {
        double at = lap(point.n_mv, point.p_mv);
        double periods = 2 * grid.measured * at;
        grid.rows.push_back({cell, 21, point.n_mv, point.p_mv, periods, periods, at});
    }
    return grid;
}

// A results folder of its own for each test process, holding the two synthetic sky130 tables, their
// zero-shift rings, and a ring grid of nor3_1 that agrees with its chain model
inline std::filesystem::path synthetic_results(const std::string& name = "synthetic") {
    std::filesystem::path folder = process_folder() / name;
    write_table(table_path(folder, "sky130", "tt", "nand4_1"), synthetic("nand4_1", nand_stage));
    write_table(table_path(folder, "sky130", "tt", "nor3_1"), synthetic("nor3_1", nor_stage));
    write_table(table_path(folder, "sky130", "tt", "nand2_1"), synthetic("nand2_1", enable_stage));

    // zero-shift rings of length 21 that differ from their chain model by ring_offset
    RingTable rings = synthetic_ring_table("synthetic rings");
    for (const auto& [cell, stage] : {std::make_pair("nand4_1", nand_stage), std::make_pair("nor3_1", nor_stage)}) {
        double lap = 20 * stage(0, 0) + enable_stage(0, 0) + ring_offset(cell);
        double periods = 2 * rings.measured * lap;
        rings.rows.push_back({cell, 21, 0, 0, periods, periods, lap});
    }
    write_ring_table(ring_table_path(folder, "sky130", "tt"), rings);
    write_ring_grid(ring_grid_path(folder, "sky130", "tt"), synthetic_grid("nor3_1", synthetic_nor_ring));
    return folder;
}

// The two paths of a die at a true shift, as rings of length 21 at the synthetic rings' setting
inline std::vector<PathDelay> ring_die_at(const std::string& die, double n, double p) {
    return {{die, "nand4_1", PathForm::Ring, 21, 20 * nand_stage(n, p) + enable_stage(n, p) + ring_offset("nand4_1"), "",
             synthetic_ring_setting},
            {die, "nor3_1", PathForm::Ring, 21, 20 * nor_stage(n, p) + enable_stage(n, p) + ring_offset("nor3_1"), "",
             synthetic_ring_setting}};
}

// The two paths of a die at a true shift, as 160-stage chains at the synthetic tables' setting
inline std::vector<PathDelay> die_at(const std::string& die, double n, double p) {
    return {{die, "nand4_1", PathForm::Chain, 160, 160 * nand_stage(n, p), "", synthetic_chain_setting},
            {die, "nor3_1", PathForm::Chain, 160, 160 * nor_stage(n, p), "", synthetic_chain_setting}};
}

}  // namespace shiftlens::testing
