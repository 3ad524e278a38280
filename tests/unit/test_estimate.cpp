// Estimates of dies, and the decks behind committed tables
#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "study/characterise.hpp"
#include "study/estimate.hpp"
#include "study/recovery.hpp"
#include "study/table.hpp"
#include "synthetic.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <unistd.h>

using namespace shiftlens;
namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

using namespace shiftlens::testing;

TEST_CASE("estimates against the simulated zero-shift delay are absolute", "[estimate]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    auto delays = die_at("a", 20, 0);
    auto more = die_at("b", 40, -10);
    delays.insert(delays.end(), more.begin(), more.end());
    auto set = estimate_dies(kit, "tt", synthetic_results(), delays, Typical::Simulated, default_solve_options());
    REQUIRE(set.missing == 0);
    CHECK(set.dies[0].estimate.shift(0) == Catch::Approx(20).margin(1e-6));
    CHECK(set.dies[0].estimate.shift(1) == Catch::Approx(0).margin(1e-6));
    CHECK(set.dies[1].estimate.shift(0) == Catch::Approx(40).margin(1e-6));
    CHECK(set.dies[1].estimate.shift(1) == Catch::Approx(-10).margin(1e-6));
}

TEST_CASE("a die average gives shifts relative to the dies and refuses one die", "[estimate]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = synthetic_results();

    // dies at +20, +30 and +40 mV read about -10, 0 and +10 mV against their own average. The
    // solve takes the surfaces' slope at zero shift, not at the dies' unknown mean, so the
    // outer dies read 1 to 2 mV further out on these curved surfaces.
    std::vector<PathDelay> delays;
    for (double n : {20.0, 30.0, 40.0}) {
        auto die = die_at("n" + std::to_string(int(n)), n, 0);
        delays.insert(delays.end(), die.begin(), die.end());
    }
    auto set = estimate_dies(kit, "tt", results, delays, Typical::DieAverage, default_solve_options());
    REQUIRE(set.missing == 0);
    CHECK(set.dies[1].estimate.shift(0) == Catch::Approx(0).margin(0.2));
    CHECK(set.dies[0].estimate.shift(0) == Catch::Approx(-10).margin(2.0));
    CHECK(set.dies[2].estimate.shift(0) == Catch::Approx(10).margin(2.0));
    CHECK_THAT(estimate_csv(set, "case"), ContainsSubstring("relative shifts"));

    CHECK_THROWS_WITH(estimate_dies(kit, "tt", results, die_at("alone", 30, 0), Typical::DieAverage,
                                    default_solve_options()),
                      ContainsSubstring("more than one die"));
    CHECK_THROWS(typical_from_name("nokit"));
}

namespace {

// A die file of the ring die at (25, -15) mV, entered as frequencies at a setting, and read back
std::vector<PathDelay> ring_die_file(const std::string& name, const std::string& setting) {
    fs::path file = scratch_folder("estimate-setting", name) / "die.csv";
    write_frequencies(file, ring_die_at("r", 25, -15), setting, {"case"});
    return read_delays(file);
}

}  // namespace

TEST_CASE("a ring die is read only against zero-shift rings of its own setting", "[estimate][rings]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = synthetic_results("estimate-ring-setting");

    // at the reference setting of the rings it reads
    auto set = estimate_dies(kit, "tt", results, ring_die_file("reference", "tight-1p"), Typical::Simulated,
                             default_solve_options());
    REQUIRE(set.missing == 0);
    CHECK(set.dies[0].estimate.shift(0) == Catch::Approx(25).margin(1e-6));
    CHECK(set.dies[0].estimate.shift(1) == Catch::Approx(-15).margin(1e-6));

    // a die at the kept setting against rings at the reference one
    CHECK_THROWS_WITH(estimate_dies(kit, "tt", results, ring_die_file("kept", "default-2p"), Typical::Simulated,
                                    default_solve_options()),
                      ContainsSubstring("die.csv:4: die r ran at the setting default-2p") &&
                          ContainsSubstring("rings.csv, is at tight-1p"));

    // a die measured on silicon against rings at the reference setting, which stand in for silicon
    auto silicon = estimate_dies(kit, "tt", results, ring_die_file("silicon", "silicon"), Typical::Simulated,
                                 default_solve_options());
    REQUIRE(silicon.missing == 0);
    CHECK(silicon.dies[0].estimate.shift(0) == Catch::Approx(25).margin(1e-6));

    // a die at the reference setting against rings at the kept one, and the die of their setting
    fs::path rings_file = ring_table_path(results, "sky130", "tt");
    RingTable rings = read_ring_table(rings_file, "sky130", "tt");
    rings.tolerance = "default-2p";
    write_ring_table(rings_file, rings);
    CHECK_THROWS_WITH(estimate_dies(kit, "tt", results, ring_die_file("reference", "tight-1p"), Typical::Simulated,
                                    default_solve_options()),
                      ContainsSubstring("ran at the setting tight-1p") && ContainsSubstring("is at default-2p"));
    CHECK(estimate_dies(kit, "tt", results, ring_die_file("kept", "default-2p"), Typical::Simulated,
                        default_solve_options())
              .missing == 0);
    // and a silicon die, which only the reference setting stands in for
    CHECK_THROWS_WITH(estimate_dies(kit, "tt", results, ring_die_file("silicon-kept", "silicon"), Typical::Simulated,
                                    default_solve_options()),
                      ContainsSubstring("ran at the setting silicon") && ContainsSubstring("is at default-2p"));

    // a die of no setting, which no file gives, is refused too
    auto unnamed = ring_die_at("r", 25, -15);
    for (auto& row : unnamed) row.setting.clear();
    CHECK_THROWS_WITH(estimate_dies(kit, "tt", results, unnamed, Typical::Simulated, default_solve_options()),
                      ContainsSubstring("die r names no simulator setting"));

    // a die average has no simulated td_typ to compare
    auto dies = ring_die_file("average-a", "tight-1p");
    for (auto row : ring_die_file("average-b", "tight-1p")) {
        row.die = "s";
        dies.push_back(row);
    }
    CHECK_NOTHROW(estimate_dies(kit, "tt", results, dies, Typical::DieAverage, default_solve_options()));
}

TEST_CASE("a chain die is read only against chain tables of its own setting", "[estimate]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = synthetic_results("estimate-chain-setting");
    auto die = die_at("c", 20, 0);
    CHECK(estimate_dies(kit, "tt", results, die, Typical::Simulated, default_solve_options()).missing == 0);
    for (auto& row : die) row.setting = "default-2p";
    CHECK_THROWS_WITH(estimate_dies(kit, "tt", results, die, Typical::Simulated, default_solve_options()),
                      ContainsSubstring("die c ran at the setting default-2p") &&
                          ContainsSubstring("nand4_1.csv, is at default-1p"));
    // a silicon die is not read against chain tables of a kept setting
    for (auto& row : die) row.setting = "silicon";
    CHECK_THROWS_WITH(estimate_dies(kit, "tt", results, die, Typical::Simulated, default_solve_options()),
                      ContainsSubstring("die c ran at the setting silicon"));
}

TEST_CASE("a die lacking a path fails", "[estimate]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    auto delays = die_at("a", 0, 0);
    delays.push_back({"b", "nand4_1", PathForm::Chain, 160, 8000, "", synthetic_chain_setting});
    CHECK_THROWS_WITH(estimate_dies(kit, "tt", synthetic_results(), delays, Typical::Simulated, default_solve_options()),
                      ContainsSubstring("die b lacks path nor3_1"));
}

TEST_CASE("a table whose deck has changed is found stale", "[estimate][tables]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    PoolOptions options;
    options.jobs = 1;
    Pool pool(options);
    DelayTable table = synthetic("nand4_1", nand_stage);
    for (const auto& job : table_jobs(kit, kit.cell("nand4_1"), "tt", tolerance("default-1p")))
        table.decks.emplace_back(job.name, pool.key(job));

    auto fresh = check_table_decks(kit, table, pool);
    for (const auto& check : fresh) CHECK(check.same());

    // a table made with other decks, and one that lacks a deck
    table.decks[2].second = std::string(64, '0');
    auto stale = check_table_decks(kit, table, pool);
    CHECK_FALSE(stale[2].same());
    table.decks.pop_back();
    auto short_table = check_table_decks(kit, table, pool);
    CHECK_FALSE(short_table.back().same());
}

TEST_CASE("recovery picks the worst estimated point apart from points with no estimate", "[estimate]") {
    std::vector<DelayTable> tables = {synthetic("nand4_1", nand_stage), synthetic("nor3_1", nor_stage)};
    auto chips = table_chips(tables);
    REQUIRE(chips.size() == 37);

    // a chip 0.3 mV off its label, and one far past the fitted range
    Chip off{{10, 30}, "offgrid", {nand_stage(10.3, 30), nor_stage(10.3, 30)}};
    Chip outside{{0, 0}, "grid", {nand_stage(80, 0), nor_stage(80, 0)}};
    for (const auto& order : {std::vector<Chip>{off, outside}, std::vector<Chip>{outside, off}}) {
        auto with = chips;
        with.insert(with.end(), order.begin(), order.end());
        Recovery recovery = recover(tables, with);
        CHECK(recovery.failed == 1);
        CHECK(recovery.points[recovery.worst].chip.truth.n_mv == 0);
        REQUIRE(recovery.worst_estimated);
        CHECK(recovery.points[*recovery.worst_estimated].error_mv == Catch::Approx(0.3).margin(1e-6));
        CHECK_FALSE(recovery_passes(recovery, 0.0, 1.0));
    }

    Recovery clean = recover(tables, chips);
    CHECK(clean.failed == 0);
    CHECK(clean.worst_mv < 1e-6);
    CHECK(recovery_passes(clean, 0.0, 1.0));
}
