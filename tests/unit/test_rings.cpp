// Ring decks, their parity and period measurement, ring tables and ring estimates
#include "deck/ring.hpp"
#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "study/estimate.hpp"
#include "study/recovery.hpp"
#include "study/ring_gate.hpp"
#include "study/rings.hpp"
#include "synthetic.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fmt/format.h>

#include <fstream>
#include <iostream>
#include <limits>
#include <unistd.h>

using namespace shiftlens;
using namespace shiftlens::testing;
namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

fs::path scratch(const std::string& name) { return scratch_folder("rings", name); }

// The kit's buf_1 as a non-inverting monitor cell; no kit file lists it yet
MonitorCell sky130_buffer(const Kit& kit) {
    MonitorCell cell;
    cell.spice = kit.cell_spice;
    cell.name = "buf_1";
    cell.subckt = "sky130_fd_sc_hd__buf_1";
    cell.ring_pin = "A";
    cell.output_pin = "X";
    cell.inverting = false;
    return cell;
}

int count_lines_starting(const std::string& text, const std::string& start) {
    int count = 0;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) count += line.rfind(start, 0) == 0 ? 1 : 0;
    return count;
}

}  // namespace

TEST_CASE("a ring of an inverting cell with an even number of inversions is refused", "[rings]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    const MonitorCell& nand = kit.cell("nand4_1");

    // 19 cells and the enable hold 20 inversions
    CHECK(ring_inversions(kit, nand, 20) == 20);
    CHECK_THROWS_WITH(check_ring(kit, nand, {20, 1, 2}),
                      ContainsSubstring("length 20") && ContainsSubstring("nand4_1") && ContainsSubstring("20 inversions"));
    CHECK_THROWS_AS(ring_job(kit, nand, "tt", {0, 0}, tolerance("default-2p"), "even", 1000, {20, 1, 2}), RingError);

    // 20 cells and the enable hold 21
    CHECK_NOTHROW(check_ring(kit, nand, {21, 1, 2}));
    Job job = ring_job(kit, nand, "tt", {0, 0}, tolerance("default-2p"), "odd", 1141, {21, 1, 2});
    CHECK(count_lines_starting(job.deck, "Xs") == 20);
    CHECK(count_lines_starting(job.deck, "Xen ") == 1);

    // a non-inverting cell: the enable is the only inversion at any length
    MonitorCell buffer = sky130_buffer(kit);
    CHECK(ring_inversions(kit, buffer, 20) == 1);
    CHECK_NOTHROW(check_ring(kit, buffer, {20, 1, 2}));
    Job buffered = ring_job(kit, buffer, "tt", {0, 0}, tolerance("default-2p"), "buffer", 2000, {20, 1, 2});
    CHECK(count_lines_starting(buffered.deck, "Xs") == 19);
}

TEST_CASE("the enable drives the enable stage's tied pin and the ring closes on its ring pin", "[rings]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    Job job = ring_job(kit, kit.cell("nor3_1"), "tt", {10, -20}, tolerance("default-2p"), "nor", 1800, {21, 1, 2});
    // nand2_1 ports: A B VGND VNB VPB VPWR Y
    CHECK_THAT(job.deck, ContainsSubstring("Xen n20 en 0 0 vdd vdd n0 shifted_nand2_1"));
    CHECK_THAT(job.deck, ContainsSubstring("Xs1 n0 0 0 0 0 vdd vdd n1 shifted_nor3_1"));
    CHECK_THAT(job.deck, ContainsSubstring(".param dvtn=0.01 dvtp=-0.02"));
}

TEST_CASE("a ring needs at least one settling and one measured period", "[rings]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    CHECK_THROWS_AS(check_ring(kit, kit.cell("nand4_1"), {21, 0, 2}), RingError);
    CHECK_THROWS_AS(check_ring(kit, kit.cell("nand4_1"), {21, 1, 0}), RingError);
    CHECK_THROWS_AS(ring_stop_seconds(0, {21, 1, 2}), RingError);
    CHECK_THROWS_AS(ring_stop_seconds(std::nan(""), {21, 1, 2}), RingError);
}

TEST_CASE("the period is measured after the settling periods", "[rings][ngspice]") {
    // A waveform like a ring's n0: high until the release at 100 ps, then two periods of 600 ps
    // (laps of 300 ps) before periods of 400 ps (laps of 200 ps)
    std::vector<double> laps = {300, 300, 300, 300};
    for (int k = 0; k < 12; ++k) laps.push_back(200);
    std::string pwl = "0 1.8 95p 1.8 105p 0";
    double edge = 100;
    bool high = false;
    for (double lap : laps) {
        edge += lap;
        pwl += fmt::format(" {:g}p {} {:g}p {}", edge - 5, high ? 1.8 : 0, edge + 5, high ? 0 : 1.8);
        high = !high;
    }

    fs::path folder = scratch("settle");
    PoolOptions options;
    options.jobs = 1;
    options.use_cache = false;
    options.work_dir = folder;
    Pool pool(options);
    auto measure = [&](const RingShape& shape) {
        Job job;
        job.name = fmt::format("settle-{}-{}", shape.settle, shape.measured);
        job.deck = "* ring period measurement on a made-up waveform\nVn0 n0 0 PWL(" + pwl +
                   ")\nR0 n0 0 1k\n.tran 1p 4n\n" + ring_measures("n0", 0.9, shape) +
                   "\n.control\necho @@point 0\nrun\nquit\n.endc\n.end\n";
        job.spiceinit = "set num_threads=1\n";
        job.measures = {"periods_rise", "periods_fall"};
        auto values = pool.run({job}).at(0).values().at(0);
        return ring_lap_ps(values, shape);
    };

    // two settling periods skip the long laps; one does not
    CHECK(measure({21, 2, 2}) == Catch::Approx(200.0).margin(1e-3));
    CHECK(measure({21, 2, 4}) == Catch::Approx(200.0).margin(1e-3));
    CHECK(measure({21, 1, 2}) > 210.0);
    fs::remove_all(folder);
}

TEST_CASE("a ring table is written and read back, and a garbled one fails naming the line", "[rings][tables]") {
    fs::path results = synthetic_results("ring-table");
    fs::path file = ring_table_path(results, "sky130", "tt");
    RingTable table = read_ring_table(file, "sky130", "tt");
    REQUIRE(table.rows.size() == 2);
    CHECK(table.at("nor3_1", 21).lap_ps == Catch::Approx(20 * nor_stage(0, 0) + enable_stage(0, 0) - 5.0));
    CHECK_THROWS_WITH(table.at("nor3_1", 41), ContainsSubstring("length 41"));
    CHECK_THROWS_WITH(read_ring_table(file, "sg13g2", "tt"), ContainsSubstring("rings.csv:2"));
    CHECK_THROWS_WITH(read_ring_table(results / "nokit.csv", "sky130", "tt"), ContainsSubstring("nokit.csv"));

    // rewrite one line of the table
    std::ifstream in(file);
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    auto garbled = [&](const std::string& name, size_t index, const std::string& line) {
        auto copy = lines;
        if (index < copy.size())
            copy[index] = line;
        else
            copy.push_back(line);
        fs::path changed = scratch("garbled") / name;
        std::ofstream out(changed);
        for (const auto& text : copy) out << text << "\n";
        return changed;
    };
    size_t first_row = lines.size() - 2;
    CHECK_THROWS_WITH(read_ring_table(garbled("lap.csv", first_row, "nand4_1,21,0,0,4000,4000,501"), "sky130", "tt"),
                      ContainsSubstring("lap.csv:" + std::to_string(first_row + 1)));
    CHECK_THROWS_WITH(read_ring_table(garbled("twice.csv", lines.size(), lines[first_row]), "sky130", "tt"),
                      ContainsSubstring("twice.csv:" + std::to_string(lines.size() + 1)));
    CHECK_THROWS_WITH(read_ring_table(garbled("shifted.csv", first_row, "nand4_1,21,10,0,4000,4000,500"), "sky130", "tt"),
                      ContainsSubstring("zero-shift"));
    CHECK_THROWS_WITH(read_ring_table(garbled("length.csv", first_row, "nand4_1,2l,0,0,4000,4000,500"), "sky130", "tt"),
                      ContainsSubstring("length.csv:" + std::to_string(first_row + 1)));
    CHECK_THROWS_WITH(read_ring_table(garbled("short.csv", first_row, "nand4_1,21,0,0,4000,4000"), "sky130", "tt"),
                      ContainsSubstring("short.csv:" + std::to_string(first_row + 1)));
    CHECK_THROWS_WITH(read_ring_table(garbled("settle.csv", 5, "# settle: 1"), "sky130", "tt"),
                      ContainsSubstring("settle"));
}

TEST_CASE("a ring die is recovered with the ring's td_typ, and the source of each td_typ is named", "[rings][estimate]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = synthetic_results("ring-estimate");
    auto set = estimate_dies(kit, "tt", results, ring_die_at("r", 25, -15), Typical::Simulated, default_solve_options());
    REQUIRE(set.missing == 0);
    CHECK(set.dies[0].estimate.shift(0) == Catch::Approx(25).margin(1e-6));
    CHECK(set.dies[0].estimate.shift(1) == Catch::Approx(-15).margin(1e-6));
    std::string text = estimate_csv(set, "case");
    CHECK_THAT(text, ContainsSubstring("nand4_1 (ring of 21): the zero-shift ring of length 21"));
    CHECK_THAT(text, ContainsSubstring("synthetic rings"));

    // the same laps taken for chains of 21 stages miss, because a chain's td_typ lacks the offset and the enable
    auto as_chains = ring_die_at("c", 25, -15);
    for (auto& row : as_chains) {
        row.form = PathForm::Chain;
        row.setting = synthetic_chain_setting;
    }
    auto missed = estimate_dies(kit, "tt", results, as_chains, Typical::Simulated, default_solve_options());
    bool far = !missed.dies[0].estimate.ok || std::abs(missed.dies[0].estimate.shift(0) - 25) > 5;
    CHECK(far);
    CHECK_THAT(estimate_csv(missed, "case"), ContainsSubstring("nand4_1 (chain of 21): 21 chain stages at zero shift"));
}

TEST_CASE("a ring length without a zero-shift ring fails naming the line", "[rings][estimate]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = synthetic_results("ring-missing");
    fs::path file = scratch("missing") / "f.csv";
    std::ofstream(file) << "# setting: tight-1p\ndie,path,stages,frequency_mhz\nd,nand4_1,21,440\nd,nor3_1,41,140\n";
    CHECK_THROWS_WITH(estimate_dies(kit, "tt", results, read_delays(file), Typical::Simulated, default_solve_options()),
                      ContainsSubstring("f.csv:4") && ContainsSubstring("length 41"));

    // a path whose form differs between dies
    fs::path mixed = scratch("missing") / "mixed.csv";
    std::ofstream(mixed) << "# setting: tight-1p\ndie,path,form,stages,delay_ps\na,nand4_1,ring,21,1000\na,nor3_1,ring,21,1700\n"
                            "b,nand4_1,chain,21,1000\nb,nor3_1,ring,21,1700\n";
    CHECK_THROWS_WITH(estimate_dies(kit, "tt", results, read_delays(mixed), Typical::Simulated, default_solve_options()),
                      ContainsSubstring("mixed.csv:5"));
}

TEST_CASE("the ring gate fails just past each of its limits", "[rings][gate]") {
    RingGate gate;
    gate.ok = true;
    gate.zero_ok = true;
    gate.error_mv = recovery_limit_mv;
    gate.fresh_mv = 0.5;
    CHECK(ring_gate_passes(gate, 0.5));
    gate.error_mv = recovery_limit_mv + 1e-3;
    CHECK_FALSE(ring_gate_passes(gate, 0.5));
    gate.error_mv = 1.0;
    gate.fresh_mv = 0.5 + 1e-6;
    CHECK_FALSE(ring_gate_passes(gate, 0.5));
    gate.fresh_mv = 0.1;
    gate.ok = false;
    CHECK_FALSE(ring_gate_passes(gate, 0.5));
}

TEST_CASE("the cheapest ring shape within the bound is kept, whichever order the misses come in", "[rings]") {
    auto row = [](int settle, int measured, double zero_mv, double estimate_mv) {
        RingStudyRow result;
        result.shape = {21, settle, measured};
        result.ok = true;
        result.zero_mv = zero_mv;
        result.estimate_mv = estimate_mv;
        return result;
    };
    std::vector<RingStudyRow> rows = {row(1, 1, 0.9, 0.1), row(1, 2, 0.1, 0.9), row(2, 2, 0.5, 0.5), row(4, 8, 0, 0)};
    CHECK(cheapest_ring_shape(rows, 3, 0.5) == 2);
    CHECK(cheapest_ring_shape(rows, 3, 0.9) == 0);
    rows[2].estimate_mv = 0.5 + 1e-9;
    CHECK_THROWS_AS(cheapest_ring_shape(rows, 3, 0.5), TableError);
}

TEST_CASE("the ring against the chain model matches a hand sum of stage delays", "[rings]") {
    fs::path results = synthetic_results("ring-figure");
    RingTable table = read_ring_table(ring_table_path(results, "sky130", "tt"), "sky130", "tt");
    auto figures = ring_figures(table, results, "nand2_1");
    REQUIRE(figures.size() == 2);
    // nand4_1: 20 * 50 + 35 ps, and the ring 3 ps longer
    CHECK(figures[0].model_ps == Catch::Approx(1035.0));
    CHECK(figures[0].difference_ps() == Catch::Approx(3.0));
    CHECK(figures[0].percent() == Catch::Approx(300.0 / 1035.0));
    // nor3_1: 20 * 80 + 35 ps, and the ring 5 ps shorter
    CHECK(figures[1].difference_ps() == Catch::Approx(-5.0));
    CHECK_THROWS_AS(ring_figures(table, results, "nokit"), std::exception);
}

TEST_CASE("a ring table whose deck has changed is found stale", "[rings][tables]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = synthetic_results("ring-stale");
    PoolOptions options;
    options.jobs = 1;
    options.work_dir = scratch("stale");
    Pool pool(options);
    RingTable table = read_ring_table(ring_table_path(results, "sky130", "tt"), "sky130", "tt");
    for (const auto& row : table.rows)
        table.decks.emplace_back(ring_deck_name("sky130", "tt", row.cell, table.tolerance, row.length, {0, 0}),
                                 pool.key(ring_deck(kit, results, "tt", row.cell, tolerance(table.tolerance),
                                                    row.length, {0, 0}, ring_shape(row.length))));
    for (const auto& check : check_ring_decks(kit, results, table, pool)) CHECK(check.same());

    // a deck of other counts, and a row whose deck is not named
    RingTable other = table;
    other.decks[0].second = pool.key(ring_deck(kit, results, "tt", "nand4_1", tolerance(table.tolerance), 21, {0, 0},
                                               {21, ring_settle_periods + 1, ring_measured_periods}));
    int stale = 0;
    for (const auto& check : check_ring_decks(kit, results, other, pool)) stale += check.same() ? 0 : 1;
    CHECK(stale == 1);
    RingTable unnamed = table;
    unnamed.decks.pop_back();
    auto checks = check_ring_decks(kit, results, unnamed, pool);
    REQUIRE(checks.size() == 2);
    CHECK(checks.back().recorded == "(not recorded)");
    unnamed.decks.clear();
    CHECK_THROWS_AS(check_ring_decks(kit, results, unnamed, pool), TableError);
}

namespace {

// The synthetic ring table with a deck line for each row, as lines
std::vector<std::string> ring_lines_with_decks(const std::string& name) {
    fs::path results = synthetic_results(name);
    RingTable table = read_ring_table(ring_table_path(results, "sky130", "tt"), "sky130", "tt");
    for (const auto& row : table.rows)
        table.decks.emplace_back(ring_deck_name("sky130", "tt", row.cell, table.tolerance, row.length, {0, 0}),
                                 std::string(64, 'b'));
    fs::path file = scratch(name) / "rings.csv";
    write_ring_table(file, table);
    std::ifstream in(file);
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    return lines;
}

fs::path write_ring_lines(const std::string& name, const std::vector<std::string>& lines) {
    fs::path file = scratch("ring-lines") / name;
    std::ofstream out(file);
    for (const auto& line : lines) out << line << "\n";
    return file;
}

size_t ring_line_starting(const std::vector<std::string>& lines, const std::string& start) {
    for (size_t k = 0; k < lines.size(); ++k)
        if (lines[k].rfind(start, 0) == 0) return k;
    throw std::logic_error("no line starts with " + start);
}

}  // namespace

TEST_CASE("a ring table with an unknown header field is refused, naming its line", "[rings][tables]") {
    auto lines = ring_lines_with_decks("ring-unknown");
    CHECK(read_ring_table(write_ring_lines("known.csv", lines), "sky130", "tt").decks.size() == 2);

    // free comment lines without a key still read
    auto comment = lines;
    comment.insert(comment.begin() + 1, "# laps for the reader tests: nothing more");
    CHECK(read_ring_table(write_ring_lines("comment.csv", comment), "sky130", "tt").rows.size() == 2);

    for (const std::string field : {"# note: made by hand", "# cell: nand4_1", "# measure: 1", "#length: 21"}) {
        INFO("line " << field);
        auto changed = lines;
        changed.insert(changed.begin() + 4, field);
        CHECK_THROWS_WITH(read_ring_table(write_ring_lines("unknown.csv", changed), "sky130", "tt"),
                          ContainsSubstring("unknown.csv:5") && ContainsSubstring("unknown header field"));
    }
}

TEST_CASE("a ring table with a misspelt key is refused, and its known keys read", "[rings][tables]") {
    auto lines = ring_lines_with_decks("ring-runn");
    size_t run = ring_line_starting(lines, "# run:");
    RingTable known = read_ring_table(write_ring_lines("known_run.csv", lines), "sky130", "tt");
    CHECK(known.run == "synthetic rings");
    CHECK(known.tolerance == synthetic_ring_setting);

    auto misspelt = lines;
    misspelt[run] = "# runn: synthetic rings";
    CHECK_THROWS_WITH(read_ring_table(write_ring_lines("runn.csv", misspelt), "sky130", "tt"),
                      ContainsSubstring("runn.csv:" + std::to_string(run + 1)) &&
                          ContainsSubstring("unknown header field 'runn'"));
}

TEST_CASE("a ring table naming a deck of another kit, corner or setting is refused, naming its line",
          "[rings][tables]") {
    auto lines = ring_lines_with_decks("ring-decks");
    size_t index = ring_line_starting(lines, "# deck:") + 1;
    const std::string setting = read_ring_table(write_ring_lines("setting.csv", lines), "sky130", "tt").tolerance;
    const std::string other = setting == "default-2p" ? "default-5p" : "default-2p";
    std::string name = ring_deck_name("sky130", "tt", "nor3_1", setting, 21, {0, 0});
    CHECK(name == "sky130/tt/nor3_1/" + setting + "/ring21-n0-p0");
    CHECK(lines[index].find(name) != std::string::npos);
    auto with_deck = [&](const std::string& deck) {
        auto changed = lines;
        changed[index] = "# deck: " + deck + " " + std::string(64, 'b');
        return write_ring_lines("deck.csv", changed);
    };
    std::string at = "deck.csv:" + std::to_string(index + 1);
    std::vector<std::pair<std::string, std::string>> others = {
        {"sky130/ss/nor3_1/" + setting + "/ring21-n0-p0", "is of corner ss, but the table is of corner tt"},
        {"sky130/ff/nor3_1/" + setting + "/ring21-n0-p0", "is of corner ff, but the table is of corner tt"},
        {"sg13g2/tt/nor3_1/" + setting + "/ring21-n0-p0", "is of kit sg13g2, but the table is of kit sky130"},
        {"sky130/tt/nor3_1/" + other + "/ring21-n0-p0",
         "is of setting " + other + ", but the table is of setting " + setting},
        {"sky130/tt/nor3_1/ring21-n0-p0", "is not KIT/CORNER/CELL/SETTING/NAME"}};
    for (const auto& [deck, message] : others) {
        INFO("deck " << deck);
        CHECK_THROWS_WITH(read_ring_table(with_deck(deck), "sky130", "tt"),
                          ContainsSubstring(at) && ContainsSubstring(message));
    }

    // a ring table names decks of several cells
    CHECK(read_ring_table(with_deck("sky130/tt/inv_1/" + setting + "/ring21-n0-p0"), "sky130", "tt").decks.size() ==
          2);
}

TEST_CASE("a zero-shift lap difference reads through S as a hand calculation does", "[rings]") {
    auto row = [](double first_ps, double second_ps) {
        RingStudyRow result;
        result.zero_ps = {first_ps, second_ps};
        return result;
    };

    // cond 10, ||S|| 100 ps: the larger difference of 0.25 and 0.5 ps reads 10 * 0.5 / 100 * 40 = 2 mV
    CHECK(through_s(row(1000.0, 2000.0), row(1000.25, 1999.5), 10.0, 100.0) == Catch::Approx(2.0).epsilon(1e-9));
    CHECK(through_s(row(1000.25, 1999.5), row(1000.0, 2000.0), 10.0, 100.0) == Catch::Approx(2.0).epsilon(1e-9));
    // the larger difference in the first cell instead, and the difference alone sets it
    CHECK(through_s(row(1000.0, 2000.0), row(999.5, 2000.25), 10.0, 100.0) == Catch::Approx(2.0).epsilon(1e-9));
    CHECK(through_s(row(5000.0, 9000.0), row(4999.5, 9000.25), 10.0, 100.0) == Catch::Approx(2.0).epsilon(1e-9));
    CHECK(through_s(row(1000.0, 2000.0), row(1000.0, 2000.0), 10.0, 100.0) == 0.0);

    // The step bias of the sky130 ring study (Ring periods on sky130): cond 12.293, ||S|| 113.110 ps,
    // laps (1141.025, 1812.808) ps kept against (1140.938, 1812.707) ps at the reference. By hand
    // 12.293 * 0.101 / 113.110 * 40 = 0.439075 mV. The report's 0.4347 mV comes from the unrounded
    // laps, which differ from the shown ones by 0.001 ps at most, or 0.0044 mV through S.
    double bias = through_s(row(1141.025, 1812.808), row(1140.938, 1812.707), 12.293, 113.110);
    CHECK(bias == Catch::Approx(0.439075).margin(1e-6));
    CHECK(bias == Catch::Approx(0.4347).margin(12.293 * 0.001 / 113.110 * 40 + 0.5e-4));
}

TEST_CASE("a lap difference through S of garbled rows or S fails", "[rings]") {
    RingStudyRow pair;
    pair.zero_ps = {1000.0, 2000.0};
    RingStudyRow single;
    single.zero_ps = {1000.0};
    RingStudyRow none;
    CHECK_THROWS_AS(through_s(pair, single, 10.0, 100.0), TableError);
    CHECK_THROWS_AS(through_s(single, pair, 10.0, 100.0), TableError);
    CHECK_THROWS_AS(through_s(none, none, 10.0, 100.0), TableError);
    RingStudyRow lost = pair;
    lost.zero_ps[1] = std::nan("");
    CHECK_THROWS_AS(through_s(pair, lost, 10.0, 100.0), TableError);
    CHECK_THROWS_AS(through_s(lost, pair, 10.0, 100.0), TableError);

    // a condition just under 1, a norm of zero, and S that is not finite
    CHECK_NOTHROW(through_s(pair, pair, 1.0, 100.0));
    CHECK_THROWS_AS(through_s(pair, pair, 1.0 - 1e-9, 100.0), TableError);
    CHECK_THROWS_AS(through_s(pair, pair, 10.0, 0.0), TableError);
    CHECK_THROWS_AS(through_s(pair, pair, std::numeric_limits<double>::infinity(), 100.0), TableError);
    CHECK_THROWS_AS(through_s(pair, pair, 10.0, std::nan("")), TableError);
}
