// Liberty decks split into pieces
#include "kit/kit.hpp"
#include "liberty/arcs.hpp"
#include "liberty/library.hpp"
#include "liberty/reader.hpp"
#include "pool/pool.hpp"
#include "synthetic.hpp"

#include <catch2/catch_test_macros.hpp>

#include <fmt/format.h>

#include <iostream>

using namespace shiftlens;
using namespace shiftlens::testing;
namespace fs = std::filesystem;

namespace {

// Runs the points of one arc as one deck and as the pieces that piece_ranges gives, and checks
// that every run of every point measures exactly the same
void check_pieces(const std::string& kit_name, const std::string& cell_name, const std::string& pin, int pieces) {
    fs::path folder = scratch_folder("liberty-split", kit_name + "-" + cell_name);
    Pool pool = scratch_pool(folder);
    const Kit kit = load_kit(kit_name, default_kits_dir());
    const MonitorCell& cell = kit.cell(cell_name);
    const Thresholds levels = thresholds(read_liberty_header(kit.corner("tt").liberty));

    // Take points of unequal transitions and loads, each run from DC
    const std::vector<ArcPoint> points = {{0.05e-9, 2e-15}, {0.4e-9, 30e-15}, {0.12e-9, 8e-15}, {1.2e-9, 4e-15},
                                          {0.2e-9, 60e-15}};
    const std::string base = fmt::format("{}/tt/{}/{}/split-check", kit_name, cell_name, pin);
    std::vector<Job> jobs = {arc_job(kit, cell, pin, "tt", levels, points, base)};
    const auto ranges = piece_ranges(static_cast<int>(points.size()), pieces);
    for (size_t k = 0; k < ranges.size(); ++k) {
        const std::vector<ArcPoint> part(points.begin() + ranges[k].first, points.begin() + ranges[k].second);
        jobs.push_back(arc_job(kit, cell, pin, "tt", levels, part, fmt::format("{}/part{}of{}", base, k + 1, pieces)));
    }
    std::cout << fmt::format("{} {} {}: {} points as one deck and as {} pieces\n", kit_name, cell_name, pin,
                             points.size(), pieces);
    const auto results = pool.run(jobs);

    const auto& whole = results.front().values();
    REQUIRE(whole.size() == 2 * points.size());
    size_t run = 0;
    for (size_t k = 0; k < ranges.size(); ++k) {
        const auto& part = results[k + 1].values();
        REQUIRE(part.size() == 2 * static_cast<size_t>(ranges[k].second - ranges[k].first));
        for (const auto& values : part) {
            INFO(fmt::format("run {} of the whole deck, in piece {}", run, k + 1));
            CHECK(values == whole.at(run));
            ++run;
        }
    }
    CHECK(run == whole.size());

    // Remove the scratch folder, and the process's folder once it is empty
    fs::remove_all(folder);
    std::error_code ignored;
    fs::remove(folder.parent_path(), ignored);
}

}  // namespace

TEST_CASE("an SG13G2 nor3_1 arc split into pieces measures every point as the whole deck does",
          "[liberty][ngspice]") {
    check_pieces("sg13g2", "nor3_1", "B", 2);
}

TEST_CASE("a sky130 nand2_1 arc split into pieces measures every point as the whole deck does",
          "[liberty][ngspice]") {
    check_pieces("sky130", "nand2_1", "A", 3);
}
