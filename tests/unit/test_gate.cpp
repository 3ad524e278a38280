// Noise bound, fresh comparisons and output files of the recovery gate
#include "report/output.hpp"
#include "study/characterise.hpp"
#include "study/recovery.hpp"
#include "study/tolerance.hpp"
#include "synthetic.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <unistd.h>

using namespace shiftlens;
using namespace shiftlens::testing;
namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

fs::path scratch(const std::string& name) { return scratch_folder("gate", name); }

// Moves one off-grid point of a table off its surface, spans and stage delay together
DelayTable with_offgrid_error(DelayTable table, double error_ps, ShiftPoint point = {-30, 10}) {
    for (auto& row : table.rows)
        if (row.kind == "offgrid" && row.n_mv == point.n_mv && row.p_mv == point.p_mv) {
            row.stage_ps += error_ps;
            row.span_rise_ps += 4 * error_ps;
            row.span_fall_ps += 4 * error_ps;
            row.out_rise_ps += error_ps;
            row.out_fall_ps += error_ps;
        }
    return table;
}

std::vector<DelayTable> pair_with_errors(double nand_ps, double nor_ps) {
    return {with_offgrid_error(synthetic("nand4_1", nand_stage), nand_ps),
            with_offgrid_error(synthetic("nor3_1", nor_stage), nor_ps)};
}

void write_settings_text(const fs::path& results, const std::string& text) {
    fs::create_directories(results);
    std::ofstream(results / "settings.toml") << text;
}

}  // namespace

TEST_CASE("the noise bound takes the greater off-grid residual of the pair in either order", "[gate]") {
    // nor3_1's residual is the greater one, then nand4_1's
    auto nor_greater = pair_with_errors(0.01, 0.03);
    auto figures = tolerance_figures(nor_greater, 0, 0.0);
    CHECK(figures.residual_cell == "nor3_1");
    CHECK(figures.residual_ps == Catch::Approx(160 * 0.03).epsilon(0.02));
    auto swapped = tolerance_figures({nor_greater[1], nor_greater[0]}, 0, 0.0);
    CHECK(swapped.residual_cell == "nor3_1");
    CHECK(swapped.bound_mv == Catch::Approx(figures.bound_mv).epsilon(1e-9));

    auto nand_greater = pair_with_errors(0.03, 0.01);
    CHECK(tolerance_figures(nand_greater, 0, 0.0).residual_cell == "nand4_1");
    CHECK(tolerance_figures({nand_greater[1], nand_greater[0]}, 0, 0.0).residual_cell == "nand4_1");

    // hand calculation: cond * residual / ||S||inf * 40 mV with this pair's own S
    std::vector<PathModel> paths = {path_model(nor_greater[0]), path_model(nor_greater[1])};
    Eigen::MatrixXd s = sensitivity(paths, Eigen::VectorXd::Zero(2));
    CHECK(figures.bound_mv ==
          Catch::Approx(condition_number(s) * figures.residual_ps / infinity_norm(s) * 40.0).epsilon(1e-12));
}

TEST_CASE("the noise bound takes an edge point's residual when it is the greater", "[gate]") {
    // an inner and an edge point of one table, each off its surface, the larger either way round
    auto pair_with = [](double inner_ps, double edge_ps) {
        DelayTable nor = with_offgrid_error(synthetic("nor3_1", nor_stage), inner_ps, {35, 35});
        nor = with_offgrid_error(nor, edge_ps, {-45, 45});
        return std::vector<DelayTable>{synthetic("nand4_1", nand_stage), nor};
    };
    auto edge_greater = pair_with(0.01, 0.04);
    auto inner_greater = pair_with(0.04, 0.01);
    auto edge_figures = tolerance_figures(edge_greater, 0, 0.0);
    auto inner_figures = tolerance_figures(inner_greater, 0, 0.0);
    CHECK(edge_figures.residual_cell == "nor3_1");
    CHECK(edge_figures.residual_ps == Catch::Approx(160 * 0.04).epsilon(0.02));
    CHECK(inner_figures.residual_ps == Catch::Approx(160 * 0.04).epsilon(0.02));
    CHECK(offgrid_residual_ps(edge_greater[1], 1) == Catch::Approx(0.04).epsilon(0.02));
    CHECK(edge_figures.edge_residual_ps == Catch::Approx(160 * 0.04).epsilon(0.02));
    CHECK(inner_figures.edge_residual_ps == Catch::Approx(160 * 0.01).epsilon(0.1));

    // with the edge points left out, the inner one alone sets it
    DelayTable inner_only = edge_greater[1];
    inner_only.rows.erase(std::remove_if(inner_only.rows.begin(), inner_only.rows.end(),
                                         [](const TableRow& row) { return std::abs(row.n_mv) == 45; }),
                          inner_only.rows.end());
    CHECK(offgrid_residual_ps(inner_only, 1) == Catch::Approx(0.01).epsilon(0.1));
    CHECK_THROWS_WITH(edge_residual_ps(inner_only), ContainsSubstring("no point at dVtn 45 mV, dVtp 45 mV"));

    // the pair in the other order, and the edge error on the other table
    CHECK(tolerance_figures({edge_greater[1], edge_greater[0]}, 0, 0.0).bound_mv ==
          Catch::Approx(edge_figures.bound_mv).epsilon(1e-9));
    std::vector<DelayTable> nand_edge = {with_offgrid_error(synthetic("nand4_1", nand_stage), 0.05, {45, -45}),
                                         inner_greater[1]};
    auto nand_figures = tolerance_figures(nand_edge, 0, 0.0);
    CHECK(nand_figures.residual_cell == "nand4_1");
    CHECK(nand_figures.residual_ps == Catch::Approx(160 * 0.05).epsilon(0.02));
    CHECK(tolerance_figures({nand_edge[1], nand_edge[0]}, 0, 0.0).residual_cell == "nand4_1");
}

TEST_CASE("the settings' noise bound must match the committed tables", "[gate]") {
    auto pair = pair_with_errors(0.01, 0.03);
    double bound = tolerance_figures(pair, 0, 0.0).bound_mv;
    REQUIRE(bound > 0);
    KitSettings settings{"default-1p", bound, "synthetic"};
    CHECK(checked_noise_bound(settings, pair) == bound);

    // one part in 1e8 off is refused, as is a bound that is not finite and positive
    settings.noise_bound_mv = bound * (1 + 1e-8);
    CHECK_THROWS_WITH(checked_noise_bound(settings, pair), ContainsSubstring("committed tables"));
    settings.noise_bound_mv = bound * (1 - 1e-8);
    CHECK_THROWS(checked_noise_bound(settings, pair));
    for (double wrong : {std::numeric_limits<double>::infinity(), std::nan(""), 0.0, -bound}) {
        settings.noise_bound_mv = wrong;
        CHECK_THROWS_WITH(checked_noise_bound(settings, pair), ContainsSubstring("finite and positive"));
    }
}

TEST_CASE("a settings file with an unusable bound or a missing field fails", "[gate]") {
    fs::path results = scratch("settings");
    write_settings_text(results, "[sky130]\nnoise_bound_mv = 0.5\nrun = 'r'\ntolerance = 'default-2p'\n");
    CHECK(read_settings(results, "sky130").noise_bound_mv == 0.5);
    CHECK_THROWS_WITH(read_settings(results, "nokit"), ContainsSubstring("nokit"));

    for (const std::string bound : {"inf", "nan", "0.0", "-0.5"}) {
        write_settings_text(results, "[sky130]\nnoise_bound_mv = " + bound + "\nrun = 'r'\ntolerance = 'default-2p'\n");
        CHECK_THROWS_WITH(read_settings(results, "sky130"), ContainsSubstring("finite and positive"));
    }
    write_settings_text(results, "[sky130]\nrun = 'r'\ntolerance = 'default-2p'\n");
    CHECK_THROWS_WITH(read_settings(results, "sky130"), ContainsSubstring("noise_bound_mv"));
    write_settings_text(results, "[sky130\nnoise_bound_mv = 0.5\n");
    CHECK_THROWS_WITH(read_settings(results, "sky130"), ContainsSubstring("settings.toml"));
    fs::remove(results / "settings.toml");
    CHECK_THROWS(read_settings(results, "sky130"));
}

TEST_CASE("a doubled committed table differs from a fresh run far past the noise bound", "[gate]") {
    std::vector<DelayTable> tables = {synthetic("nand4_1", nand_stage), synthetic("nor3_1", nor_stage)};
    Recovery recovery = recover(tables, table_chips(tables));

    // fresh zero-shift stage delays equal to the true ones, against a table whose rows were doubled
    DelayTable doubled = tables[1];
    for (auto& row : doubled.rows) row.stage_ps *= 2;
    FreshPoint same = compare_fresh(tables[1], {0, 0}, nor_stage(0, 0), recovery);
    FreshPoint twice = compare_fresh(doubled, {0, 0}, nor_stage(0, 0), recovery);
    CHECK(same.mv == 0.0);
    CHECK(twice.committed_ps == Catch::Approx(160.0));
    // 80 ps a stage over 160 stages through the pair's S, far over any bound under 1 mV
    CHECK(twice.mv == Catch::Approx(difference_in_mv(80.0, recovery.condition, recovery.s_norm)));
    CHECK(twice.mv > 100.0);
    CHECK_FALSE(recovery_passes(recovery, largest_difference_mv({same, twice}), 1.0));
}

TEST_CASE("the largest fresh difference is picked in either order, and none is an error", "[gate]") {
    FreshPoint small{"nand4_1", {0, 0}, 50, 50, 0.2};
    FreshPoint large{"nor3_1", {0, 0}, 80, 80, 0.7};
    CHECK(largest_difference_mv({small, large}) == 0.7);
    CHECK(largest_difference_mv({large, small}) == 0.7);
    FreshPoint broken = small;
    broken.mv = std::nan("");
    CHECK_THROWS(largest_difference_mv({small, broken}));
    CHECK_THROWS(largest_difference_mv({}));
}

TEST_CASE("an output file that cannot be written fails, naming it", "[gate]") {
    fs::path folder = scratch("output");
    write_text(folder / "estimate.csv", "die,dvtn_mv\n");
    std::ifstream in(folder / "estimate.csv");
    std::string line;
    std::getline(in, line);
    CHECK(line == "die,dvtn_mv");
    CHECK_THROWS_WITH(write_text(folder / "nokit" / "estimate.csv", "x"), ContainsSubstring("nokit/estimate.csv"));
}

TEST_CASE("committed tables are listed by cell, and an empty folder fails", "[gate]") {
    fs::path results = scratch("listing");
    write_table(table_path(results, "sky130", "tt", "nor3_1"), synthetic("nor3_1", nor_stage));
    write_table(table_path(results, "sky130", "tt", "nand4_1"), synthetic("nand4_1", nand_stage));
    CHECK(committed_cells(results, "sky130", "tt") == std::vector<std::string>{"nand4_1", "nor3_1"});
    CHECK_THROWS_WITH(committed_cells(results, "nokit", "tt"), ContainsSubstring("nokit"));
}
