// Ring grid: its table, its surface and the estimates that read rings by it
#include "kit/kit.hpp"
#include "study/delays.hpp"
#include "study/estimate.hpp"
#include "study/recovery.hpp"
#include "study/rings.hpp"
#include "synthetic.hpp"
#include "text_edit.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fmt/format.h>

#include <Eigen/Dense>

#include <cmath>
#include <fstream>
#include <iostream>
#include <sstream>
#include <tuple>
#include <vector>

using namespace shiftlens;
using namespace shiftlens::testing;
namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

fs::path scratch(const std::string& name) { return scratch_folder("ring-grid", name); }

// A row as the grid's writer puts it
std::string row_line(const RingRow& row) {
    return fmt::format("{},{},{:g},{:g},{:.4f},{:.4f},{:.6f}\n", row.cell, row.length, row.n_mv, row.p_mv,
                       row.periods_rise_ps, row.periods_fall_ps, row.lap_ps);
}

// The truth and the fraction of its change from zero shift that the made-up nor3_1 ring lacks
const ShiftPoint truth{35, -15};
constexpr double slope_change = 0.15;

double nand_ring(double n, double p) { return 20 * nand_stage(n, p) + enable_stage(n, p) + ring_offset("nand4_1"); }

// A nor3_1 ring of another slope than its chain model, equal to it at zero shift
double made_up_nor_ring(double n, double p) {
    return synthetic_nor_ring(n, p) - slope_change * (synthetic_nor_ring(n, p) - synthetic_nor_ring(0, 0));
}

// Synthetic results whose ring grid of nor3_1 holds the made-up ring
fs::path made_up_results(const std::string& name) {
    fs::path results = synthetic_results(name);
    write_ring_grid(ring_grid_path(results, "sky130", "tt"), synthetic_grid("nor3_1", made_up_nor_ring));
    return results;
}

std::vector<PathDelay> made_up_die() {
    auto die = ring_die_at("d", truth.n_mv, truth.p_mv);
    die.at(1).delay_ps = made_up_nor_ring(truth.n_mv, truth.p_mv);
    return die;
}

// The shift at which the chain models give the made-up die's laps, by Newton steps
Eigen::Vector2d chain_reading() {
    auto laps = [](const Eigen::Vector2d& x) {
        return Eigen::Vector2d(nand_ring(x(0), x(1)), synthetic_nor_ring(x(0), x(1)));
    };
    const Eigen::Vector2d measured(nand_ring(truth.n_mv, truth.p_mv), made_up_nor_ring(truth.n_mv, truth.p_mv));
    Eigen::Vector2d x(truth.n_mv, truth.p_mv);
    const double step = 1e-3;
    for (int iteration = 0; iteration < 20; ++iteration) {
        Eigen::Matrix2d jacobian;
        for (int j = 0; j < 2; ++j) {
            Eigen::Vector2d delta = Eigen::Vector2d::Zero();
            delta(j) = step;
            jacobian.col(j) = (laps(x + delta) - laps(x - delta)) / (2 * step);
        }
        x -= jacobian.inverse() * (laps(x) - measured);
    }
    return x;
}

}  // namespace

TEST_CASE("a die is read by the ring grid's surface where the grid holds its ring", "[ring-grid]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = made_up_results("ring-grid-made-up");

    // read the grid back
    RingTable written = synthetic_grid("nor3_1", made_up_nor_ring);
    RingTable read = read_ring_grid(ring_grid_path(results, "sky130", "tt"), kit, "tt");
    std::cout << "read back " << read.rows.size() << " rows of the ring grid\n";
    CHECK(read.kit == "sky130");
    CHECK(read.corner == "tt");
    CHECK(read.tolerance == written.tolerance);
    CHECK(read.run == written.run);
    CHECK(read.settle == written.settle);
    CHECK(read.measured == written.measured);
    REQUIRE(read.rows.size() == written.rows.size());
    for (size_t k = 0; k < read.rows.size(); ++k) {
        CHECK(read.rows[k].cell == written.rows[k].cell);
        CHECK(read.rows[k].length == written.rows[k].length);
        CHECK(read.rows[k].n_mv == written.rows[k].n_mv);
        CHECK(read.rows[k].p_mv == written.rows[k].p_mv);
        CHECK(read.rows[k].lap_ps == Catch::Approx(written.rows[k].lap_ps).margin(5e-7));
    }

    // estimate with the made-up grid
    auto set = estimate_dies(kit, "tt", results, made_up_die(), Typical::Simulated, default_solve_options());
    REQUIRE(set.dies.at(0).estimate.ok);
    const Eigen::VectorXd& by_grid = set.dies[0].estimate.shift;
    std::cout << fmt::format("estimate by the ring grid: ({:.6f}, {:.6f}) mV against ({:g}, {:g}) mV\n", by_grid(0),
                             by_grid(1), truth.n_mv, truth.p_mv);
    CHECK(by_grid(0) == Catch::Approx(truth.n_mv).margin(1e-4));
    CHECK(by_grid(1) == Catch::Approx(truth.p_mv).margin(1e-4));

    // estimate with grids that leave nor3_1 to its chain model
    const Eigen::Vector2d expected = chain_reading();
    REQUIRE(std::abs(expected(1) - truth.p_mv) > 0.5);
    for (const auto& [label, grid] : {std::make_pair("a grid of nand4_1 alone", synthetic_grid("nand4_1", nand_ring)),
                                      std::make_pair("a nor3_1 grid of its chain model",
                                                     synthetic_grid("nor3_1", synthetic_nor_ring))}) {
        write_ring_grid(ring_grid_path(results, "sky130", "tt"), grid);
        auto chain = estimate_dies(kit, "tt", results, made_up_die(), Typical::Simulated, default_solve_options());
        REQUIRE(chain.dies.at(0).estimate.ok);
        const Eigen::VectorXd& shift = chain.dies[0].estimate.shift;
        std::cout << fmt::format("estimate with {}: ({:.6f}, {:.6f}) mV, expected ({:.6f}, {:.6f}) mV\n", label,
                                 shift(0), shift(1), expected(0), expected(1));
        CHECK(shift(0) == Catch::Approx(expected(0)).margin(1e-4));
        CHECK(shift(1) == Catch::Approx(expected(1)).margin(1e-4));
        CHECK(std::abs(shift(1) - truth.p_mv) > 0.5);
    }
}

TEST_CASE("the zero-shift sources name the ring grid or the chain tables as the surface", "[ring-grid]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = made_up_results("ring-grid-sources");
    auto set = estimate_dies(kit, "tt", results, made_up_die(), Typical::Simulated, default_solve_options());
    REQUIRE(set.typical_sources.size() == 2);
    for (const auto& source : set.typical_sources) std::cout << "source: " << source << "\n";
    CHECK_THAT(set.typical_sources[0],
               ContainsSubstring("nand4_1") && ContainsSubstring("surface from the chain tables"));
    CHECK_THAT(set.typical_sources[1], ContainsSubstring("nor3_1") &&
                                           ContainsSubstring("surface from the ring grid " +
                                                             ring_grid_path(results, "sky130", "tt").string()));
}

TEST_CASE("the ring grid's reader refuses a faulty grid, naming the fault", "[ring-grid]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path folder = scratch("reader");
    RingTable grid = synthetic_grid("nor3_1", synthetic_nor_ring);
    write_ring_grid(folder / "ring-grid.csv", grid);
    const std::string text = read_text(folder / "ring-grid.csv");
    REQUIRE_NOTHROW(read_ring_grid(folder / "ring-grid.csv", kit, "tt"));

    // pick the rows of (0, 0) and (25, 0), on lines 21 and 22 since the rows start on line 9 with n fastest
    const std::string zero = row_line(*grid.find("nor3_1", 21, {0, 0}));
    const std::string beside = row_line(*grid.find("nor3_1", 21, {25, 0}));
    RingRow off_lap = *grid.find("nor3_1", 21, {25, 0});
    off_lap.lap_ps += 0.01;

    // write each faulty grid and read it
    const std::vector<std::tuple<std::string, std::string, std::string>> cases = {
        {"off-grid", replaced(text, "nor3_1,21,25,0,", "nor3_1,21,20,0,"),
         "off-grid.csv:22: (20, 0) mV is not a point of the ring grid"},
        {"missing", replaced(text, beside, ""), "the ring grid of nor3_1 at length 21 lacks (25, 0) mV"},
        {"repeated", replaced(text, zero, zero + zero),
         "repeated.csv:22: the ring of nor3_1 at length 21 and (0, 0) mV is given twice, first on line 21"},
        {"lap", replaced(text, beside, row_line(off_lap)), "lap.csv:22: lap_ps"},
        {"garbled", replaced(text, "nor3_1,21,25,0,", "nor3_1,21,25,O,"), "garbled.csv:22: 'O' is not a number"},
        {"kit", replaced(text, "# kit: sky130\n", "# kit: sg13g2\n"),
         "kit.csv:2: expected a ring table of kit sky130, but the file says sg13g2"}};
    for (const auto& [name, faulty, message] : cases) {
        fs::path file = folder / (name + ".csv");
        std::ofstream(file) << faulty;
        std::cout << "reading the " << name << " grid\n";
        CHECK_THROWS_WITH(read_ring_grid(file, kit, "tt"), ContainsSubstring(message));
    }
    CHECK_THROWS_WITH(read_ring_grid(folder / "lap.csv", kit, "tt"), ContainsSubstring("of its periods"));

    // read a missing file
    std::cout << "reading a missing grid\n";
    CHECK_THROWS_WITH(read_ring_grid(folder / "absent.csv", kit, "tt"),
                      ContainsSubstring("no ring grid at " + (folder / "absent.csv").string()));
}

TEST_CASE("a grid whose zero-shift lap is not the ring table's is refused, naming both laps", "[ring-grid]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = synthetic_results("ring-grid-zero");
    const double table_lap = synthetic_nor_ring(0, 0);

    // move the grid's (0, 0) lap up, then down
    for (double difference : {1e-3, -1e-3}) {
        RingTable grid = synthetic_grid("nor3_1", synthetic_nor_ring);
        RingRow* zero = nullptr;
        for (auto& row : grid.rows)
            if (row.n_mv == 0 && row.p_mv == 0) zero = &row;
        REQUIRE(zero != nullptr);
        zero->lap_ps = table_lap + difference;
        zero->periods_rise_ps = zero->periods_fall_ps = 2 * grid.measured * zero->lap_ps;
        write_ring_grid(ring_grid_path(results, "sky130", "tt"), grid);

        std::cout << fmt::format("grid lap {:.6f} ps against the table's {:.6f} ps\n", zero->lap_ps, table_lap);
        CHECK_THROWS_MATCHES(
            estimate_dies(kit, "tt", results, ring_die_at("d", 10, -5), Typical::Simulated, default_solve_options()),
            TableError,
            MessageMatches(ContainsSubstring(fmt::format("{:.6f} ps", zero->lap_ps)) &&
                           ContainsSubstring(fmt::format("{:.6f} ps", table_lap))));
    }
}

namespace {

// A quadratic whose four corners on the grid are 1032.5, 1107.5, 887.5 and 992.5 ps
double quadratic_lap(double n, double p) { return 1000 + 0.9 * n - 1.3 * p + 4e-3 * n * n + 3e-3 * n * p - 2e-3 * p * p; }

constexpr double cubic_ps = 1e-6;  // per mV cubed
double cubic_lap(double n, double p) { return quadratic_lap(n, p) + cubic_ps * n * n * n; }

double surface_at(const Surface& surface, double n, double p) {
    Eigen::VectorXd at(2);
    at << n, p;
    return surface.value(at);
}

}  // namespace

TEST_CASE("the ring grid's surface holds a quadratic off the grid and bounds a cubic", "[ring-grid]") {
    // check the quadratic off the grid in both axes and in the last intervals
    Surface quadratic = ring_grid_surface(synthetic_grid("nor3_1", quadratic_lap), "nor3_1", 21);
    for (const auto& [n, p] : {std::make_pair(37.5, -12.5), std::make_pair(-45.0, 45.0), std::make_pair(45.0, 45.0)}) {
        std::cout << fmt::format("quadratic at ({:g}, {:g}) mV: fit {:.9f} ps, exact {:.9f} ps\n", n, p,
                                 surface_at(quadratic, n, p), quadratic_lap(n, p));
        CHECK(surface_at(quadratic, n, p) == Catch::Approx(quadratic_lap(n, p)).margin(1e-6));
    }
    CHECK_THROWS_AS(ring_grid_surface(synthetic_grid("nor3_1", quadratic_lap), "nand4_1", 21), TableError);

    // fit a cubic in dVtn. On these levels n^3 is fitted as 2125 n, the ratio of the sums of n^4 and
    // n^2, so the fit is off by c (n^3 - 2125 n), at most c n (2125 - n^2) at n = sqrt(2125 / 3).
    Surface cubic = ring_grid_surface(synthetic_grid("nor3_1", cubic_lap), "nor3_1", 21);
    const double peak = std::sqrt(2125.0 / 3);
    const double bound_ps = cubic_ps * peak * (2125 - peak * peak);
    const double error_ps = surface_at(cubic, 35, -15) - cubic_lap(35, -15);
    std::cout << fmt::format("cubic at (35, -15) mV: fit off by {:.6f} ps, bound {:.6f} ps\n", error_ps, bound_ps);
    CHECK(std::abs(error_ps) < bound_ps);
    CHECK(error_ps == Catch::Approx(cubic_ps * (2125 * 35 - 35 * 35 * 35)).margin(1e-9));
}

TEST_CASE("the ring grid's figures give its residuals and its gradient against the chain model's by hand", "[ring-grid]") {
    fs::path results = made_up_results("figures");
    Kit kit = load_kit("sky130", default_kits_dir());
    RingTable grid = read_ring_grid(ring_grid_path(results, "sky130", "tt"), kit, "tt");
    auto figures = ring_grid_figures(grid, results, "nand2_1");
    REQUIRE(figures.size() == 1);
    const RingGridFigure& figure = figures[0];

    // the chain model's gradient at zero per 40 mV: 20 nor3_1 stages and the enable stage
    const double chain_n = (20 * 0.02 + 0.04) * 40;
    const double chain_p = (20 * 0.07 + 0.045) * 40;
    std::cout << "ring grid figures: chain gradient " << figure.chain_gradient.transpose() << ", ring "
              << figure.ring_gradient.transpose() << ", chain over ring " << figure.percent(0) << " %\n";
    CHECK(figure.cell == "nor3_1");
    CHECK(figure.chain_gradient(0) == Catch::Approx(chain_n).epsilon(1e-9));
    CHECK(figure.chain_gradient(1) == Catch::Approx(chain_p).epsilon(1e-9));
    CHECK(figure.ring_gradient(0) == Catch::Approx((1 - slope_change) * chain_n).epsilon(1e-9));
    CHECK(figure.ring_gradient(1) == Catch::Approx((1 - slope_change) * chain_p).epsilon(1e-9));

    // the chain model is 0.15 / 0.85 larger in both columns, and the quadratic fits exactly
    CHECK(figure.percent(0) == Catch::Approx(100 * slope_change / (1 - slope_change)).epsilon(1e-9));
    CHECK(figure.percent(1) == Catch::Approx(100 * slope_change / (1 - slope_change)).epsilon(1e-9));
    CHECK(figure.grid_residual_ps < 1e-6);
    CHECK(std::abs(figure.origin_residual_ps) < 1e-6);
}
