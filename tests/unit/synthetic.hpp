// Synthetic delay tables for tests
#pragma once

#include "study/delays.hpp"
#include "study/table.hpp"

#include <filesystem>
#include <string>
#include <unistd.h>
#include <vector>

namespace shiftlens::testing {

// Stage delays in ps of two made-up cells whose slopes and curvatures all differ
inline double nand_stage(double n, double p) { return 50 + 0.05 * n + 0.03 * p + 1e-4 * n * n; }
inline double nor_stage(double n, double p) { return 80 + 0.02 * n + 0.07 * p + 2e-4 * p * p + 5e-5 * n * p; }

// A complete table (fit grid and off-grid points) of a stage function, with consistent spans
inline DelayTable synthetic(const std::string& cell, double (*stage)(double, double), const std::string& kit = "sky130") {
    DelayTable table;
    table.kit = kit;
    table.corner = "tt";
    table.cell = cell;
    table.tolerance = "default-1p";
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

// A results folder of its own for each test process, holding the two synthetic sky130 tables
inline std::filesystem::path synthetic_results(const std::string& name = "synthetic") {
    std::filesystem::path folder =
        std::filesystem::temp_directory_path() / ("shift-lens-" + name + "-" + std::to_string(getpid()));
    write_table(table_path(folder, "sky130", "tt", "nand4_1"), synthetic("nand4_1", nand_stage));
    write_table(table_path(folder, "sky130", "tt", "nor3_1"), synthetic("nor3_1", nor_stage));
    return folder;
}

// The two paths of a die at a true shift, as 160-stage chains
inline std::vector<PathDelay> die_at(const std::string& die, double n, double p) {
    return {{die, "nand4_1", 160, 160 * nand_stage(n, p)}, {die, "nor3_1", 160, 160 * nor_stage(n, p)}};
}

}  // namespace shiftlens::testing
