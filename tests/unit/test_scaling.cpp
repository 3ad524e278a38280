// Stage-count scaling and pair ranking
#include "kit/kit.hpp"
#include "source_dir.hpp"
#include "study/rank.hpp"
#include "study/recovery.hpp"
#include "study/scaling.hpp"
#include "synthetic.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <fstream>
#include <iterator>
#include <cmath>
#include <iostream>
#include <limits>
#include <sstream>

using namespace shiftlens;
using namespace shiftlens::testing;
namespace fs = std::filesystem;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

// Made-up stage delays in ps. At the origin slow has the gradient (1.6, 0.8) ps per 40 mV, fast
// (4.0, 1.6) and parallel (3.2, 1.6), which points the same way as slow's.
double slow_stage(double n, double p) { return 60 + 0.04 * n + 0.02 * p + 1e-4 * p * p; }
double fast_stage(double n, double p) { return 70 + 0.1 * n + 0.04 * p + 2e-4 * n * p; }
double parallel_stage(double n, double p) { return 65 + 0.08 * n + 0.04 * p; }
double steep_stage(double n, double p) { return 90 + 2.0 * n + 0.5 * p; }

// Further made-up cells for a whole standard set
double inv_stage(double n, double p) { return 30 + 0.05 * n + 0.045 * p + 1e-4 * n * n; }
double nor2_stage(double n, double p) { return 60 + 0.03 * n + 0.06 * p + 1e-4 * p * p; }
double nn_stage(double n, double p) { return 80 + 0.2 * n + 0.02 * p + 1e-4 * n * n; }
double pp_stage(double n, double p) { return 85 + 0.02 * n + 0.2 * p + 2e-4 * p * p; }

PathCell path_cell(const std::string& name, double (*stage)(double, double), bool inverting = true) {
    return {synthetic(name, stage), inverting};
}

PairRank pair_at(const std::string& first, const std::string& second, double condition, bool singular = false) {
    PairRank pair;
    pair.first = first;
    pair.second = second;
    pair.scaled_condition = condition;
    pair.singular = singular;
    return pair;
}

const ScaledCell& scaled(const Scaling& scaling, const std::string& name) {
    for (const auto& cell : scaling.cells)
        if (cell.name == name) return cell;
    throw std::runtime_error("no scaled cell " + name);
}

}  // namespace

TEST_CASE("stage-count scaling of two made-up surfaces matches a hand calculation", "[scaling]") {
    // slow changes most at (40, 40): 1.6 + 0.8 + 0.16 = 2.56 ps, and fast there too:
    // 4.0 + 1.6 + 0.32 = 5.92 ps. The target is 160 * 2.56 = 409.6 ps. For fast, 1 + 409.6 / 5.92 = 70.19,
    // so a non-inverting fast gets N = 70 (69 * 5.92 = 408.48 ps, -0.273 %) and an inverting one the
    // odd N = 71 (70 * 5.92 = 414.40 ps, +1.172 %).
    CHECK(stage_change_ps(synthetic("slow", slow_stage)) == Approx(2.56).epsilon(1e-9));
    CHECK(stage_change_ps(synthetic("fast", fast_stage)) == Approx(5.92).epsilon(1e-9));

    Scaling scaling = scale_tables({path_cell("slow", slow_stage), path_cell("fast", fast_stage, false)});
    CHECK(scaling.least == "slow");
    CHECK(scaling.target_ps == Approx(409.6).epsilon(1e-9));
    CHECK(scaled(scaling, "slow").length == 161);
    CHECK(scaled(scaling, "slow").error_percent == Approx(0.0).margin(1e-9));
    CHECK(scaled(scaling, "fast").length == 70);
    CHECK(scaled(scaling, "fast").path_change_ps == Approx(408.48).epsilon(1e-9));
    CHECK(scaled(scaling, "fast").error_percent == Approx(-0.2734375).epsilon(1e-6));
    CHECK_FALSE(scaled(scaling, "fast").miss);

    Scaling inverting = scale_tables({path_cell("slow", slow_stage), path_cell("fast", fast_stage, true)});
    CHECK(scaled(inverting, "fast").length == 71);
    CHECK(scaled(inverting, "fast").path_change_ps == Approx(414.4).epsilon(1e-9));
    CHECK(scaled(inverting, "fast").error_percent == Approx(1.171875).epsilon(1e-6));

    // S at 160 stages each is [256 128; 640 256], det -16384, cond 896 * 896 / 16384 = 49. Scaled,
    // fast's row is 69 * (4.0, 1.6) = (276, 110.4), det -7065.6, cond 386.4 * 532 / 7065.6 = 29.09375.
    PairRank pair = rank_pair(synthetic("slow", slow_stage), 161, synthetic("fast", fast_stage), 70);
    CHECK(pair.unscaled_condition == Approx(49.0).epsilon(1e-9));
    CHECK(pair.scaled_condition == Approx(29.09375).epsilon(1e-9));
    CHECK_FALSE(pair.singular);
    std::cout << "scaling: slow N 161, fast N 70, condition 49.000 unscaled and " << pair.scaled_condition
              << " scaled\n";
}

TEST_CASE("the stage change comes from the simulated rows, not from the fitted surface", "[scaling]") {
    // Moving the (40, 40) row up by 0.5 ps takes slow's change from 2.56 to 3.06 ps, while the fit,
    // which spreads the offset over 49 points, would move it by less
    DelayTable table = synthetic("slow", slow_stage);
    for (auto& row : table.rows)
        if (row.kind == "grid" && row.n_mv == 40 && row.p_mv == 40) row.stage_ps += 0.5;
    CHECK(stage_change_ps(table) == Approx(3.06).epsilon(1e-9));

    // the largest change may also lie below the origin: -3.04 ps at (-40, -40) for nand_stage with
    // its (40, 40) row lowered by 0.5 ps to a change of 2.86 ps
    DelayTable below = synthetic("nand4_1", nand_stage);
    for (auto& row : below.rows)
        if (row.kind == "grid" && row.n_mv == 40 && row.p_mv == 40) row.stage_ps -= 0.5;
    CHECK(stage_change_ps(below) == Approx(3.04).epsilon(1e-9));
}

TEST_CASE("a length that rounds below 21 is raised to 21 and misses when its change then overshoots", "[scaling]") {
    // steep changes 80 + 20 = 100 ps at (40, 40), so 1 + 409.6 / 100 = 5.1 rounds to 5 and is raised
    // to 21: 20 * 100 = 2000 ps, 388.3 % over the target
    Scaling scaling = scale_tables({path_cell("slow", slow_stage), path_cell("steep", steep_stage)});
    const ScaledCell& steep = scaled(scaling, "steep");
    CHECK(steep.length == 21);
    CHECK(steep.path_change_ps == Approx(2000.0).epsilon(1e-9));
    CHECK(steep.error_percent == Approx(100.0 * (2000.0 - 409.6) / 409.6).epsilon(1e-9));
    CHECK(steep.miss);
    CHECK_FALSE(scaled(scaling, "slow").miss);

    CHECK(scaled_length(5.1, true) == 21);
    CHECK(scaled_length(5.1, false) == 21);
    CHECK(scaled_length(-3.0, false) == 21);
}

TEST_CASE("every rounded length has the cell's parity and lies nearest its count", "[scaling]") {
    // 40.0 lies between the odd counts 39 and 41, and is itself a count for a non-inverting cell
    int odd = scaled_length(40.0, true);
    CHECK((odd == 39 || odd == 41));
    CHECK(scaled_length(40.0, false) == 40);
    CHECK(scaled_length(40.4, false) == 40);
    CHECK(scaled_length(40.6, false) == 41);
    CHECK(scaled_length(41.9, true) == 41);
    CHECK(scaled_length(42.1, true) == 43);

    for (double length = 21.0; length < 400.0; length += 0.37) {
        int inverting = scaled_length(length, true);
        int plain = scaled_length(length, false);
        INFO("length " << length << " gives " << inverting << " and " << plain);
        CHECK(inverting % 2 == 1);
        CHECK(std::abs(inverting - length) <= 1.0);
        CHECK(std::abs(plain - length) <= 0.5);
    }
    CHECK_THROWS_AS(scaled_length(std::nan(""), true), std::invalid_argument);
}

TEST_CASE("the least sensitive cell is picked in either order, and a tie is refused", "[scaling]") {
    std::vector<ScalingInput> cells = {{"nand4_1", true, 3.0}, {"nor3_1", true, 2.0}};
    CHECK(cells[least_sensitive_index(cells)].name == "nor3_1");
    CHECK(scale_lengths(cells).least == "nor3_1");
    std::swap(cells[0], cells[1]);
    CHECK(cells[least_sensitive_index(cells)].name == "nor3_1");
    CHECK(scale_lengths(cells).least == "nor3_1");

    // the least one, wherever it stands, sets the target
    CHECK(scale_tables({path_cell("fast", fast_stage), path_cell("slow", slow_stage)}).least == "slow");

    std::vector<ScalingInput> tie = {{"nand4_1", true, 2.0}, {"nor3_1", true, 2.0}, {"inv_1", true, 5.0}};
    CHECK_THROWS_WITH(least_sensitive_index(tie), ContainsSubstring("share the least stage delay change"));
}

TEST_CASE("the lowest scaled condition is picked in either order and never from a singular pair", "[scaling]") {
    std::vector<PairRank> pairs = {pair_at("a", "b", 20.0), pair_at("a", "c", 10.0)};
    CHECK(lowest_condition_index(pairs) == 1);
    std::swap(pairs[0], pairs[1]);
    CHECK(lowest_condition_index(pairs) == 0);

    // a singular pair with a lower figure is passed over
    pairs.push_back(pair_at("b", "c", 2.0, true));
    CHECK(pairs[lowest_condition_index(pairs)].second == "c");
    CHECK(pairs[lowest_condition_index(pairs)].scaled_condition == 10.0);

    CHECK_THROWS_WITH(lowest_condition_index({pair_at("a", "b", 5.0), pair_at("a", "c", 5.0)}),
                      ContainsSubstring("share the lowest condition number"));
    CHECK_THROWS_WITH(lowest_condition_index({pair_at("a", "b", 5.0, true)}), ContainsSubstring("every pair"));
    CHECK_THROWS_AS(lowest_condition_index({pair_at("a", "b", std::nan(""))}), std::invalid_argument);
    CHECK_THROWS_AS(lowest_condition_index({}), std::invalid_argument);
}

TEST_CASE("a pair of one cell twice or of parallel gradients is singular by name and never best", "[scaling]") {
    PairRank twice = rank_pair(synthetic("slow", slow_stage), 161, synthetic("slow", slow_stage), 161);
    CHECK(twice.singular);
    CHECK_THAT(twice.message, ContainsSubstring("(slow, slow)"));

    Ranking ranking = rank_pairs(
        {path_cell("slow", slow_stage), path_cell("fast", fast_stage), path_cell("parallel", parallel_stage)});
    REQUIRE(ranking.pairs.size() == 3);
    const PairRank& last = ranking.pairs.back();
    CHECK(last.singular);
    CHECK(last.rank == 0);
    CHECK_THAT(last.message, ContainsSubstring("singular path set (slow, parallel)"));
    CHECK_FALSE(ranking.pairs.front().singular);
    CHECK(ranking.pairs.front().rank == 1);
    CHECK(ranking.pairs[1].rank == 2);
    CHECK(ranking.pairs[0].scaled_condition < ranking.pairs[1].scaled_condition);
}

TEST_CASE("a scaled change just past 5 % off the target misses and one just inside does not", "[scaling]") {
    // The target is 160 * 1.0 = 160 ps. 8.41 ps gives 1 + 160 / 8.41 = 20.03, raised to 21: 20 * 8.41 =
    // 168.2 ps, +5.125 %. 8.39 ps gives 167.8 ps, +4.875 %.
    for (bool inverting : {true, false}) {
        Scaling scaling =
            scale_lengths({{"least", true, 1.0}, {"past", inverting, 8.41}, {"inside", inverting, 8.39}});
        CHECK(scaled(scaling, "past").length == 21);
        CHECK(scaled(scaling, "past").error_percent == Approx(5.125).epsilon(1e-9));
        CHECK(scaled(scaling, "past").miss);
        CHECK(scaled(scaling, "inside").error_percent == Approx(4.875).epsilon(1e-9));
        CHECK_FALSE(scaled(scaling, "inside").miss);
    }
}

TEST_CASE("an empty set, a change that is NaN or zero and a table lacking a sweep point are refused", "[scaling]") {
    CHECK_THROWS_WITH(scale_lengths({}), ContainsSubstring("no cells"));
    CHECK_THROWS_WITH(scale_lengths({{"nand4_1", true, 2.0}, {"nor3_1", true, std::nan("")}}),
                      ContainsSubstring("nor3_1"));
    CHECK_THROWS_WITH(scale_lengths({{"nand4_1", true, 0.0}, {"nor3_1", true, 2.0}}),
                      ContainsSubstring("not finite and positive"));
    CHECK_THROWS_WITH(scale_lengths({{"nand4_1", true, 3.0}, {"nand4_1", true, 2.0}}),
                      ContainsSubstring("given twice"));
    CHECK_THROWS_AS(rank_pairs({path_cell("slow", slow_stage)}), std::invalid_argument);

    DelayTable table = synthetic("slow", slow_stage);
    table.rows.erase(std::remove_if(table.rows.begin(), table.rows.end(),
                                    [](const TableRow& row) { return row.n_mv == 20 && row.p_mv == -40; }),
                     table.rows.end());
    CHECK_THROWS_AS(stage_change_ps(table), TableError);

    DelayTable garbled = synthetic("slow", slow_stage);
    garbled.rows[10].stage_ps = std::nan("");
    CHECK_THROWS_AS(stage_change_ps(garbled), TableError);
}

TEST_CASE("sensitivity ratios follow the candidate's own type", "[scaling]") {
    // nand_stage's gradient at the origin is (0.05, 0.03) * 40 = (2.0, 1.2) ps per 40 mV
    DelayTable table = synthetic("nand4_1", nand_stage);
    CHECK(own_to_other_ratio(table, "nnmos") == Approx(2.0 / 1.2).epsilon(1e-9));
    CHECK(own_to_other_ratio(table, "ppmos") == Approx(1.2 / 2.0).epsilon(1e-9));
    CHECK(n_to_p_ratio(table) == Approx(2.0 / 1.2).epsilon(1e-9));
    CHECK_THROWS_AS(own_to_other_ratio(table, ""), std::invalid_argument);
}

TEST_CASE("rank ranks the five standard cells while nnmos and ppmos are not chosen", "[scaling][rank]") {
    fs::path results = scratch_folder("rank", "results");
    const std::vector<std::pair<std::string, double (*)(double, double)>> cells = {
        {"inv_1", inv_stage}, {"nand2_1", enable_stage}, {"nand4_1", nand_stage},
        {"nor2_1", nor2_stage}, {"nor3_1", nor_stage}};
    for (const auto& [name, stage] : cells) write_table(table_path(results, "sky130", "tt", name), synthetic(name, stage));

    // a copy of the sky130 kit file that keeps no candidate, beside the project's cells
    const fs::path root = scratch_folder("rank", "unchosen");
    fs::create_directories(root / "kits");
    std::ifstream kit_file(default_kits_dir() / "sky130.toml");
    std::string kit_text((std::istreambuf_iterator<char>(kit_file)), std::istreambuf_iterator<char>());
    REQUIRE(kit_text.find("\n[chosen]") != std::string::npos);
    kit_text = kit_text.substr(0, kit_text.find("\n[chosen]"));
    const auto library = kit_text.find("\nlibrary = [");
    REQUIRE(library != std::string::npos);
    const auto end = kit_text.find(']', library);
    kit_text.replace(library, end + 1 - library,
                     "\nlibrary = [\"inv_1\", \"nand2_1\", \"nor2_1\", \"nand4_1\", \"nor3_1\"]");
    std::ofstream(root / "kits" / "sky130.toml") << kit_text << "\n";
    if (!fs::exists(root / "cells")) fs::create_directory_symlink(source_dir() / "cells", root / "cells");
    setenv("SHIFTLENS_KITS", (root / "kits").c_str(), 1);

    std::ostringstream out;
    fs::path report = results / "rank.md";
    CHECK(rank_command("sky130", "tt", results, RankFiles{report.string(), {}, {}, 2}, out) == 0);
    std::cout << out.str();
    CHECK_THAT(out.str(), ContainsSubstring("nnmos and ppmos are not chosen yet on sky130"));
    CHECK_THAT(out.str(), ContainsSubstring("best_pair = "));
    CHECK_THAT(out.str(), ContainsSubstring("best_condition = "));
    CHECK(fs::exists(report));

    // the best pair printed is the lowest of the ten
    std::vector<PathCell> set;
    for (const auto& [name, stage] : cells) set.push_back(path_cell(name, stage));
    Ranking ranking = rank_pairs(set);
    CHECK(ranking.pairs.size() == 10);
    CHECK_THAT(out.str(),
               ContainsSubstring("best_pair = " + ranking.pairs.front().first + "," + ranking.pairs.front().second));

    // a missing standard table is an error naming the file
    fs::remove(table_path(results, "sky130", "tt", "nor2_1"));
    CHECK_THROWS_WITH(rank_command("sky130", "tt", results, RankFiles{}, out),
                      ContainsSubstring(table_path(results, "sky130", "tt", "nor2_1").string()));
    CHECK_THROWS_AS(rank_command("nokit", "tt", results, RankFiles{}, out), KitError);
    unsetenv("SHIFTLENS_KITS");
}

TEST_CASE("rank places the chosen nnmos and ppmos in the set and ranks every candidate pair", "[scaling][rank]") {
    // nn_a's gradient at the origin is (8.0, 0.8) ps per 40 mV and pp_a's (0.8, 8.0), a ratio of 10 each
    fs::path results = scratch_folder("rank", "candidates");
    const std::vector<std::pair<std::string, double (*)(double, double)>> cells = {
        {"inv_1", inv_stage}, {"nand2_1", enable_stage}, {"nand4_1", nand_stage}, {"nor2_1", nor2_stage},
        {"nor3_1", nor_stage}, {"nn_a", nn_stage}, {"pp_a", pp_stage}};
    for (const auto& [name, stage] : cells) write_table(table_path(results, "sky130", "tt", name), synthetic(name, stage));

    Kit kit = load_kit("sky130", default_kits_dir());
    for (const auto& [name, role] : {std::make_pair("nn_a", "nnmos"), std::make_pair("nn_b", "nnmos"),
                                     std::make_pair("pp_a", "ppmos")}) {
        MonitorCell cell = kit.cell("inv_1");
        cell.name = name;
        cell.subckt = name;
        cell.candidate = role;
        kit.cells.push_back(cell);
    }
    kit.chosen = {{"nnmos", "nn_a"}, {"ppmos", "pp_a"}};

    RankOutput ranked = rank_kit(kit, "tt", results, 2);
    std::cout << ranked.report << ranked.figures;
    CHECK_THAT(ranked.report, ContainsSubstring("| nn_a (nnmos) |"));
    CHECK_THAT(ranked.report, ContainsSubstring("| nn_a | nnmos |  | 10.000 |"));
    CHECK_THAT(ranked.report, ContainsSubstring("| pp_a | ppmos |  | 10.000 |"));
    CHECK_THAT(ranked.report, ContainsSubstring("| nn_b | nnmos |  | not characterised |"));
    CHECK_THAT(ranked.report, ContainsSubstring("| nn_b | pp_a | | not characterised (nn_b) |"));
    CHECK_THAT(ranked.report, ContainsSubstring("| 1 of 21 | yes |"));
    CHECK_THAT(ranked.figures, ContainsSubstring("best_pair = nn_a,pp_a"));
    CHECK_THAT(ranked.report, !ContainsSubstring("not chosen yet"));

    // with ppmos alone chosen, the set holds six cells
    kit.chosen.erase("nnmos");
    RankOutput six = rank_kit(kit, "tt", results, 2);
    CHECK_THAT(six.report, ContainsSubstring("nnmos is not chosen yet on sky130, so the set holds 6 cells"));
    CHECK_THAT(six.report, ContainsSubstring("| pp_a (ppmos) |"));
}

TEST_CASE("the committed sky130 pair has the recovery gate's condition number at 160 stages each", "[scaling]") {
    fs::path results = default_results_dir();
    std::vector<DelayTable> tables = {read_committed_table(results, "sky130", "tt", "nand4_1"),
                                      read_committed_table(results, "sky130", "tt", "nor3_1")};
    PairRank pair = rank_pair(tables[0], 161, tables[1], 161);
    Recovery recovery = recover(tables, {});
    CHECK(pair.unscaled_condition == Approx(recovery.condition).epsilon(1e-12));
    CHECK(pair.unscaled_condition == Approx(12.16).margin(0.01));

    // scaled within the pair alone, where the least sensitive of the two sets the target
    Ranking ranking = rank_pairs({{tables[0], true}, {tables[1], true}});
    const PairRank& scaled_pair = ranking.pairs.front();
    std::cout << "sky130 (nand4_1, nor3_1): condition " << pair.unscaled_condition << " at 160 stages each, "
              << scaled_pair.scaled_condition << " scaled with N = " << scaled_pair.first_length << ", "
              << scaled_pair.second_length << " (least sensitive " << ranking.scaling.least << ")\n";
}
