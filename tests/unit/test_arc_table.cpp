// Committed arc tables and their sample
#include "kit/kit.hpp"
#include "liberty/arc_table.hpp"
#include "liberty/library.hpp"
#include "logic/function.hpp"
#include "source_dir.hpp"
#include "table/error.hpp"

#include "failures.hpp"
#include "synthetic.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fmt/format.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

using namespace shiftlens;
using namespace shiftlens::testing;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;

namespace {

namespace fs = std::filesystem;

const Kit& sky130() {
    static const Kit kit = load_kit("sky130", default_kits_dir());
    return kit;
}

// A made-up table of sky130 nand2_1 on a 3 x 2 grid whose values all differ
ArcTable small_table() {
    ArcTable table;
    table.kit = "sky130";
    table.corner = "tt";
    table.cell = "nand2_1";
    table.run = "made-up arc values";
    table.rounds = 2;
    table.test_points = 17;
    int k = 0;
    for (const char* pin : {"A", "B"})
        for (double transition : {0.01, 0.1, 1.5})
            for (double load : {0.0005, 0.04}) {
                ++k;
                ArcValues values;
                values.cell_rise = (20 + k) * 1e-12;
                values.cell_fall = (10 + k) * 1e-12;
                values.rise_transition = (30 + k) * 1e-12;
                values.fall_transition = (25 + k) * 1e-12;
                values.rise_energy = (5 + 0.1 * k) * 1e-15;
                values.fall_energy = -(1 + 0.1 * k) * 1e-15;
                values.rise_capacitance = (2.3 + 0.01 * k) * 1e-15;
                values.fall_capacitance = (2.2 + 0.01 * k) * 1e-15;
                table.rows.push_back({pin, transition, load, values});
            }
    const MonitorCell& cell = sky130().cell("nand2_1");
    const BoolFunction function = BoolFunction::parse(cell.function);
    int state = 0;
    for (const auto& inputs : input_vectors(cell.inputs)) {
        LeakageState leakage;
        leakage.inputs = inputs;
        leakage.power = (1 + state++) * 1e-12;
        leakage.expected = function.eval(inputs);
        leakage.output_level = leakage.expected ? 1.8 : 1e-6;
        table.leakage.push_back(leakage);
    }
    for (const auto& job : sample_jobs(sky130(), "tt", table)) table.decks.emplace_back(job.name, std::string(64, 'a'));
    return table;
}

fs::path written(const std::string& name, const ArcTable& table = small_table()) {
    const fs::path folder = scratch_folder("arc-table", name);
    write_arc_table(folder, table);
    return folder;
}

std::string text_of(const fs::path& file) {
    std::ifstream in(file);
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

// Replaces the first match of a pattern in a written file
void edit(const fs::path& file, const std::string& pattern, const std::string& replacement) {
    const std::string before = text_of(file);
    const std::string after = std::regex_replace(before, std::regex(pattern), replacement,
                                                 std::regex_constants::format_first_only);
    REQUIRE(after != before);
    std::ofstream(file, std::ios::trunc) << after;
}

std::string read_error(const fs::path& folder) {
    return error_of<TableError>([&] { read_arc_table(folder, sky130(), "tt", "nand2_1"); });
}

SampleValue value_of(const std::string& quantity, double committed, double fresh) {
    return {"nand2_1", "A", 0.01, 0.0005, quantity, "s", committed, fresh};
}

}  // namespace

TEST_CASE("arc tables: every value and state reads back as written, to seven digits", "[arc-table]") {
    const ArcTable table = small_table();
    const fs::path folder = written("round-trip", table);
    const ArcTable read = read_arc_table(folder, sky130(), "tt", "nand2_1");
    CHECK(read.run == table.run);
    CHECK(read.written);
    CHECK(read.rounds == 2);
    CHECK(read.test_points == 17);
    CHECK(read.misses == 0);
    CHECK(read.decks == table.decks);
    REQUIRE(read.rows.size() == table.rows.size());
    for (size_t k = 0; k < table.rows.size(); ++k) {
        CHECK(read.rows[k].pin == table.rows[k].pin);
        CHECK(read.rows[k].transition == table.rows[k].transition);
        CHECK(read.rows[k].load == table.rows[k].load);
        CHECK_THAT(read.rows[k].values.cell_rise, WithinRel(table.rows[k].values.cell_rise, 1e-7));
        CHECK_THAT(read.rows[k].values.fall_energy, WithinRel(table.rows[k].values.fall_energy, 1e-7));
        CHECK_THAT(read.rows[k].values.fall_capacitance, WithinRel(table.rows[k].values.fall_capacitance, 1e-7));
    }
    REQUIRE(read.leakage.size() == 4);
    for (size_t k = 0; k < 4; ++k) {
        CHECK(read.leakage[k].inputs == table.leakage[k].inputs);
        CHECK(read.leakage[k].power == table.leakage[k].power);
        CHECK(read.leakage[k].expected == table.leakage[k].expected);
    }
    CHECK(read.transitions() == std::vector<double>{0.01, 0.1, 1.5});
    CHECK(read.loads() == std::vector<double>{0.0005, 0.04});
}

TEST_CASE("arc tables: a midpoint of the grid is written exactly", "[arc-table]") {
    ArcTable table = small_table();
    const double midpoint = 0.5 * (0.0005 + 0.04000000000000001);
    for (auto& row : table.rows)
        if (row.load == 0.04) row.load = midpoint;
    const ArcTable read = read_arc_table(written("midpoint", table), sky130(), "tt", "nand2_1");
    CHECK(read.loads().back() == midpoint);
}

TEST_CASE("arc tables: a missing file, header line or field fails naming the file", "[arc-table]") {
    const fs::path empty = scratch_folder("arc-table", "none");
    CHECK_THAT(read_error(empty), ContainsSubstring("cannot read the arc table"));

    fs::path folder = written("no-run");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "# run: [^\n]*\n", "");
    CHECK_THAT(read_error(folder), ContainsSubstring("does not give its run"));

    folder = written("no-columns");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "pin,transition[^\n]*\n", "");
    CHECK_THAT(read_error(folder), ContainsSubstring("expected the header"));

    folder = written("no-leakage");
    fs::remove(leakage_table_path(folder, "sky130", "tt", "nand2_1"));
    CHECK_THAT(read_error(folder), ContainsSubstring("cannot read the arc table"));
    CHECK_THAT(read_error(folder), ContainsSubstring("nand2_1-leakage.csv"));
}

TEST_CASE("arc tables: an unknown header field fails naming its line", "[arc-table]") {
    fs::path folder = written("unknown-key");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "# rounds:", "# roundz:");
    CHECK_THAT(read_error(folder), ContainsSubstring("roundz"));

    folder = written("unknown-key-leakage");
    edit(leakage_table_path(folder, "sky130", "tt", "nand2_1"), "# run:", "# runn:");
    CHECK_THAT(read_error(folder), ContainsSubstring("runn"));
}

TEST_CASE("arc tables: a garbled, empty or non-finite number fails naming the line", "[arc-table]") {
    fs::path folder = written("garbled");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "\nA,0.01,0.0005,2.1e-11", "\nA,0.01,0.0005,2.1e-1x");
    CHECK_THAT(read_error(folder), ContainsSubstring("nand2_1.csv:"));
    CHECK_THAT(read_error(folder), ContainsSubstring("is not a number"));

    folder = written("infinite");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "\nA,0.01,0.0005,2.1e-11", "\nA,0.01,0.0005,inf");
    CHECK_THAT(read_error(folder), ContainsSubstring("is not a number"));

    folder = written("short-row");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "\nA,0.01,0.0005,", "\nA,0.01,");
    CHECK_THAT(read_error(folder), ContainsSubstring("expected 11 fields"));

    folder = written("garbled-state");
    edit(leakage_table_path(folder, "sky130", "tt", "nand2_1"), "A=0 B=0,1e-12", "A=0 B=0,1e-1z");
    CHECK_THAT(read_error(folder), ContainsSubstring("is not a number"));

    folder = written("garbled-count");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "# rounds: 2", "# rounds: two");
    CHECK_THAT(read_error(folder), ContainsSubstring("is not a whole number"));
}

TEST_CASE("arc tables: a hole in the grid, a point given twice or a foreign pin fails", "[arc-table]") {
    fs::path folder = written("hole");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "\nB,0.1,0.04,[^\n]*", "");
    CHECK_THAT(read_error(folder), ContainsSubstring("lacks pin B at the grid point (0.1, 0.04)"));

    folder = written("twice");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "\nB,0.1,0.04,", "\nB,0.1,0.0005,");
    CHECK_THAT(read_error(folder), ContainsSubstring("pin B at (0.1, 0.0005) is given twice"));

    folder = written("foreign-pin");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "\nB,0.1,0.04,", "\nC,0.1,0.04,");
    CHECK_THAT(read_error(folder), ContainsSubstring("has no input pin 'C'"));
}

TEST_CASE("arc tables: a header of another kit, corner or cell fails", "[arc-table]") {
    fs::path folder = written("other-cell");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "# cell: nand2_1", "# cell: nor2_1");
    CHECK_THAT(read_error(folder), ContainsSubstring("expected a table of cell nand2_1, but the file says nor2_1"));

    folder = written("other-corner");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "# corner: tt", "# corner: ss");
    CHECK_THAT(read_error(folder), ContainsSubstring("expected a table of corner tt"));

    folder = written("other-leakage-run");
    edit(leakage_table_path(folder, "sky130", "tt", "nand2_1"), "# run: made-up", "# run: other");
    CHECK_THAT(read_error(folder), ContainsSubstring("its run is 'other arc values'"));

    folder = written("other-deck");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "tt/nand2_1/A/sample", "tt/nor2_1/A/sample");
    CHECK_THAT(read_error(folder), ContainsSubstring("is not a deck of nand2_1 on sky130 at tt"));
}

TEST_CASE("arc tables: a missing, repeated or foreign state fails", "[arc-table]") {
    fs::path folder = written("missing-state");
    edit(leakage_table_path(folder, "sky130", "tt", "nand2_1"), "A=1 B=1,[^\n]*\n", "");
    CHECK_THAT(read_error(folder), ContainsSubstring("lacks the state A=1 B=1"));

    folder = written("repeated-state");
    edit(leakage_table_path(folder, "sky130", "tt", "nand2_1"), "A=1 B=1,", "A=1 B=0,");
    CHECK_THAT(read_error(folder), ContainsSubstring("the state A=1 B=0 is given twice"));

    folder = written("foreign-state");
    edit(leakage_table_path(folder, "sky130", "tt", "nand2_1"), "A=1 B=1,", "A=1 C=1,");
    CHECK_THAT(read_error(folder), ContainsSubstring("lacks the state A=1 B=1"));
}

TEST_CASE("arc tables: the library status must agree with the midpoints missing", "[arc-table]") {
    fs::path folder = written("written-missing");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "# missing: 0", "# missing: 3");
    CHECK_THAT(read_error(folder), ContainsSubstring("written to the library has 3 midpoints missing"));

    folder = written("left-out-none");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "# library: written", "# library: left out");
    CHECK_THAT(read_error(folder), ContainsSubstring("left out of the library has no midpoint missing"));

    folder = written("left-out");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "# library: written", "# library: left out");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "# missing: 0", "# missing: 3");
    const ArcTable read = read_arc_table(folder, sky130(), "tt", "nand2_1");
    CHECK_FALSE(read.written);
    CHECK(read.misses == 3);

    folder = written("garbled-status");
    edit(arc_table_path(folder, "sky130", "tt", "nand2_1"), "# library: written", "# library: kept");
    CHECK_THAT(read_error(folder), ContainsSubstring("not 'written' or 'left out'"));
}

TEST_CASE("library_from_tables: each table in library units, capacitance as the grid's median", "[arc-table]") {
    const ArcTable table = small_table();
    const LibraryModel library = library_from_tables(sky130(), "tt", {table});
    REQUIRE(library.cells.size() == 1);
    CHECK(library.left_out.empty());
    CHECK(library.run == "made-up arc values");
    const CellModel& cell = library.cells.front();
    CHECK(cell.transitions == std::vector<double>{0.01, 0.1, 1.5});
    CHECK(cell.loads == std::vector<double>{0.0005, 0.04});
    REQUIRE(cell.arcs.size() == 2);

    // pin B at (1.5, 0.04) is the twelfth point: 32 ps rise, 22 ps fall, in ns
    const ArcModel& arc = cell.arcs[1];
    CHECK(arc.pin == "B");
    CHECK_THAT(arc.cell_rise.values[2][1], WithinRel(0.032, 1e-12));
    CHECK_THAT(arc.cell_fall.values[2][1], WithinRel(0.022, 1e-12));
    CHECK_THAT(arc.rise_transition.values[0][0], WithinRel(0.037, 1e-12));
    CHECK_THAT(arc.fall_transition.values[1][0], WithinRel(0.034, 1e-12));
    // energies in pF V2, that is pJ: 5.7 fJ and -1.7 fJ at the seventh point
    CHECK_THAT(arc.rise_power.values[0][0], WithinRel(5.7e-3, 1e-12));
    CHECK_THAT(arc.fall_power.values[0][0], WithinRel(-1.7e-3, 1e-12));

    // six values a pin: the median of A is the mean of its third and fourth, (2.33 + 2.34) / 2 fF
    REQUIRE(cell.pins.size() == 2);
    CHECK_THAT(cell.pins[0].rise_capacitance, WithinRel(2.335e-3, 1e-12));
    CHECK_THAT(cell.pins[1].fall_capacitance, WithinRel(2.295e-3, 1e-12));
}

TEST_CASE("library_from_tables: a table left out goes to left_out, and each run is named once", "[arc-table]") {
    ArcTable first = small_table();
    ArcTable second = small_table();
    second.cell = "inv_1";
    second.rows.clear();
    second.leakage.clear();
    for (const auto& row : first.rows)
        if (row.pin == "A") second.rows.push_back(row);
    for (bool high : {false, true}) {
        LeakageState state;
        state.inputs = {{"A", high}};
        state.power = 1e-12;
        state.output_level = high ? 0 : 1.8;
        second.leakage.push_back(state);
    }
    second.written = false;
    second.misses = 4;
    second.run = "another run";
    ArcTable third = first;
    third.cell = "nor2_1";
    const LibraryModel library = library_from_tables(sky130(), "tt", {first, second, third});
    REQUIRE(library.cells.size() == 2);
    CHECK(library.cells[0].short_name == "nand2_1");
    CHECK(library.cells[1].short_name == "nor2_1");
    REQUIRE(library.left_out.size() == 1);
    CHECK(library.left_out[0].short_name == "inv_1");
    CHECK(library.left_out[0].missing == 4);
    CHECK(library.run == "made-up arc values; another run");

    second.kit = "sg13g2";
    CHECK_THAT(error_of<TableError>([&] { library_from_tables(sky130(), "tt", {first, second}); }),
               ContainsSubstring("is of sg13g2 at tt, not of sky130 at tt"));
}

TEST_CASE("arc_sample_points: the first, middle and last grid points", "[arc-table]") {
    const auto points = arc_sample_points(small_table());
    REQUIRE(points.size() == 3);
    CHECK(points[0] == std::pair{0.01, 0.0005});
    CHECK(points[1] == std::pair{0.1, 0.04});
    CHECK(points[2] == std::pair{1.5, 0.04});
}

TEST_CASE("sample values: just inside and just past 0.1 %, fresh above and below", "[arc-table]") {
    for (double sign : {1.0, -1.0}) {
        CHECK(value_of("cell_rise", 100e-12, 100e-12 * (1 + sign * 0.99e-3)).error() <= 1);
        CHECK(value_of("cell_rise", 100e-12, 100e-12 * (1 + sign * 1.01e-3)).error() > 1);
        CHECK_THAT(value_of("cell_rise", 100e-12, 100e-12 * (1 + sign * 1.01e-3)).relative(), WithinRel(1.01e-3, 1e-9));
    }
}

TEST_CASE("sample values: a value near zero is held to its quantity's floor", "[arc-table]") {
    // 1 fs on a time, 0.1 aJ on an energy
    CHECK(value_of("cell_fall", 0, 0.99e-15).error() <= 1);
    CHECK(value_of("cell_fall", 0, 1.01e-15).error() > 1);
    CHECK(value_of("fall_energy", 1e-20, -1.0e-19).error() > 1);
    CHECK(value_of("fall_energy", 1e-20, 0.5e-19).error() <= 1);
    CHECK(value_of("cell_fall", 0, 0).relative() == 0);
    CHECK(std::isinf(value_of("cell_fall", 0, 1e-16).relative()));
    CHECK_THROWS_AS(value_of("delay", 1, 1).error(), std::invalid_argument);
}

TEST_CASE("sample values: a value that is not a number misses", "[arc-table]") {
    CHECK(value_of("cell_rise", 1e-11, std::nan("")).error() > 1);
    CHECK(value_of("cell_rise", HUGE_VAL, 1e-11).error() > 1);
}

TEST_CASE("worst_value: the value that misses by the most, in either order, and the first of equals", "[arc-table]") {
    const SampleValue small = value_of("cell_rise", 100e-12, 100.05e-12);
    const SampleValue large = value_of("rise_transition", 100e-12, 101e-12);
    CHECK(worst_value({small, large})->quantity == "rise_transition");
    CHECK(worst_value({large, small})->quantity == "rise_transition");
    const SampleValue same = value_of("cell_fall", 100e-12, 101e-12);
    CHECK(worst_value({large, same})->quantity == "rise_transition");
    CHECK(worst_value({same, large})->quantity == "cell_fall");
    CHECK(worst_value({}) == nullptr);
}

TEST_CASE("the sample of SG13G2 inv_1 simulated again equals its committed table, and a swapped or doubled value "
          "misses",
          "[arc-table][ngspice]") {
    const Kit kit = load_kit("sg13g2", default_kits_dir());
    const ArcTable committed = read_arc_table(source_dir() / "results", kit, "tt", "inv_1");
    Pool pool = scratch_pool(scratch_folder("arc-table", "sample"));
    const auto results = pool.run(sample_jobs(kit, "tt", committed));

    // A second simulation of every sample value: equal to the table's seven digits
    const auto fresh = compare_sample(kit, "tt", committed, results);
    REQUIRE(fresh.size() == 3 * 8 + 2 * 2);
    for (const auto& value : fresh) CHECK(value.relative() < 1e-6);

    // The first point's rise and fall delays swapped, and its rise transition doubled
    ArcTable planted = committed;
    const auto first = arc_sample_points(committed).front();
    for (auto& row : planted.rows)
        if (row.transition == first.first && row.load == first.second) {
            std::swap(row.values.cell_rise, row.values.cell_fall);
            row.values.rise_transition *= 2;
        }
    std::vector<std::string> missed;
    for (const auto& value : compare_sample(kit, "tt", planted, results))
        if (value.error() > 1) {
            missed.push_back(value.quantity);
            std::cout << fmt::format("planted miss: {} {:.4g} against {:.4g}\n", value.quantity, value.fresh,
                                     value.committed);
        }
    CHECK(missed == std::vector<std::string>{"cell_rise", "cell_fall", "rise_transition"});
    for (const auto& value : compare_sample(kit, "tt", planted, results))
        if (value.quantity == "rise_transition" && value.transition == first.first && value.load == first.second)
            CHECK_THAT(value.relative(), WithinRel(0.5, 1e-6));
}

TEST_CASE("the sample fails on a deck of another cell's count or a failed deck", "[arc-table][ngspice]") {
    const Kit kit = load_kit("sg13g2", default_kits_dir());
    const ArcTable committed = read_arc_table(source_dir() / "results", kit, "tt", "inv_1");
    Pool pool = scratch_pool(scratch_folder("arc-table", "sample-count"));
    auto results = pool.run(sample_jobs(kit, "tt", committed));
    auto shorter = results;
    shorter.pop_back();
    CHECK_THAT(error_of<TableError>([&] { compare_sample(kit, "tt", committed, shorter); }),
               ContainsSubstring("gave 1 decks, not 2"));
    results.front().ok = false;
    results.front().error = "deck sg13g2/tt/inv_1/A/sample failed: planted";
    CHECK_THAT(error_of<JobError>([&] { compare_sample(kit, "tt", committed, results); }), ContainsSubstring("planted"));
}
