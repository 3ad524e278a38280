// Rings at a shift: their table, and the lengths that estimate refuses
#include "study/characterise.hpp"
#include "study/recovery.hpp"
#include "study/ring_estimates.hpp"
#include "synthetic.hpp"
#include "text_edit.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fstream>
#include <iostream>
#include <limits>

using namespace shiftlens;
using namespace shiftlens::testing;
namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

fs::path scratch(const std::string& name) { return scratch_folder("ring-estimates", name); }

RingEstimateRow row(int length, double n_mv, double p_mv) {
    RingEstimateRow made;
    made.cells = {"sky130_fd_sc_hd__nand4_1", "sky130_fd_sc_hd__nor3_1"};
    made.length = length;
    made.truth = {30, -20};
    made.ok = true;
    made.estimate = {n_mv, p_mv};
    made.error_mv = std::max(std::abs(n_mv - 30), std::abs(p_mv + 20));
    return made;
}

RingEstimateTable table_of(std::vector<RingEstimateRow> rows) {
    RingEstimateTable table;
    table.kit = "sky130";
    table.corner = "tt";
    table.tolerance = "tight-1p";
    table.run = "case run";
    table.rings_run = "case rings";
    table.rows = std::move(rows);
    return table;
}

std::string written(const RingEstimateTable& table) {
    fs::path file = scratch("written") / "table.csv";
    write_ring_estimates(file, table);
    std::ifstream in(file);
    return {std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()};
}

fs::path file_with(const std::string& name, const std::string& text) {
    fs::path file = scratch("texts") / name;
    std::ofstream(file) << text;
    return file;
}

}  // namespace

TEST_CASE("a ring estimate table reads back what was written", "[rings][ring-estimates]") {
    auto table = table_of({row(161, 30.5, -20.25), row(81, 29.9, -20.1)});
    table.rows.push_back(row(41, 0, 0));
    table.rows.back().ok = false;
    table.rows.back().error_mv = std::numeric_limits<double>::infinity();
    const auto back = read_ring_estimates(file_with("good.csv", written(table)), "sky130", "tt");
    REQUIRE(back.rows.size() == 3);
    CHECK(back.run == "case run");
    CHECK(back.rings_run == "case rings");
    CHECK(back.rows[0].length == 161);
    CHECK(back.rows[0].error_mv == Catch::Approx(0.5).margin(1e-9));
    CHECK(back.rows[1].error_mv == Catch::Approx(0.1).margin(1e-9));
    CHECK_FALSE(back.rows[2].ok);
    CHECK(back.rows[2].error_mv == std::numeric_limits<double>::infinity());
}

TEST_CASE("a garbled or foreign ring estimate table is refused, naming its line", "[rings][ring-estimates]") {
    const std::string text = written(table_of({row(161, 30.5, -20.25)}));
    std::cout << "ring estimate table:\n" << text;
    const std::vector<std::pair<std::string, std::string>> cases = {
        {replaced(text, "# kit: sky130", "# kit: nokit"), ":2: the table is of kit nokit"},
        {replaced(text, "# corner: tt", "# corner: ss"), ":3: the table is of corner ss"},
        {replaced(text, "# run: case run\n", "# run: case run\n# seed: 1\n"), ":6: unknown header field 'seed'"},
        {replaced(text, "# run: case run\n", "# run: case run\n# run: again\n"), ":6: a second run field"},
        {replaced(text, "# run: case run\n", ""), "no run field"},
        {replaced(text, "# rings run: case rings\n", ""), "no rings run field"},
        {replaced(text, ",161,", ",2,"), ":8: a ring of length 2"},
        {replaced(text, ",0.500000\n", ",0.250000\n"), ":8: an error of 0.250000 mV, but the estimate is 0.5 mV off"},
        {replaced(text, ",0.500000\n", ",nan\n"), ":8: 'nan' is not a number"},
        {replaced(text, ",0.500000\n", "\n"), ":8: a row needs 7 fields"},
        {replaced(text, "sky130_fd_sc_hd__nand4_1+", ""), ":8: the cells are two or more names"},
        {text + text.substr(text.rfind("sky130_fd_sc_hd__nand4_1+")), ":9: the row"},
    };
    for (const auto& [garbled, message] : cases) {
        INFO("expected: " << message);
        CHECK_THROWS_WITH(read_ring_estimates(file_with("garbled.csv", garbled), "sky130", "tt"),
                          ContainsSubstring("garbled.csv" + (message[0] == ':' ? message : ": " + message)));
    }
    CHECK_THROWS_WITH(read_ring_estimates(scratch("texts") / "missing.csv", "sky130", "tt"),
                      ContainsSubstring("cannot read"));
}

TEST_CASE("a ring estimate table with a misspelt key is refused, and its known keys read", "[rings][ring-estimates]") {
    const std::string text = written(table_of({row(161, 30.5, -20.25)}));
    const auto known = read_ring_estimates(file_with("known.csv", text), "sky130", "tt");
    CHECK(known.run == "case run");
    CHECK(known.rings_run == "case rings");
    CHECK(known.tolerance == "tight-1p");

    const std::vector<std::pair<std::string, std::string>> cases = {
        {replaced(text, "# run: case run", "# runn: case run"), ":5: unknown header field 'runn'"},
        {replaced(text, "# rings run: case rings", "# rings runn: case rings"),
         ":6: unknown header field 'rings runn'"},
        {replaced(text, "# generator:", "# generater:"), ":1: unknown header field 'generater'"},
        {replaced(text, "# kit: sky130\n", "# kit: sky130\n# made by hand\n"), ":3: a header line is '# key: value'"},
    };
    for (const auto& [garbled, message] : cases) {
        INFO("expected: " << message);
        CHECK_THROWS_WITH(read_ring_estimates(file_with("misspelt.csv", garbled), "sky130", "tt"),
                          ContainsSubstring("misspelt.csv" + message));
    }
}

TEST_CASE("a ring length is refused from the first length that missed, by its worst miss", "[rings][ring-estimates]") {
    const double limit = recovery_limit_mv;

    // just past the limit
    auto at_limit = table_of({row(161, 30 + limit, -20)});
    CHECK_FALSE(refusing_row(at_limit, 161, limit));
    auto past = table_of({row(161, 30 + limit + 1e-6, -20)});
    CHECK(refusing_row(past, 161, limit));

    // shorter rings pass, longer ones stand with the miss
    auto table = table_of({row(81, 30.5, -20), row(161, 33.1, -20)});
    CHECK_FALSE(refusing_row(table, 21, limit));
    CHECK_FALSE(refusing_row(table, 121, limit));
    CHECK(refusing_row(table, 161, limit)->length == 161);
    CHECK(refusing_row(table, 201, limit)->length == 161);

    // the worst of two misses, in both orders
    for (bool swapped : {false, true}) {
        std::vector<RingEstimateRow> rows = {row(81, 32.5, -20), row(161, 30, -23.1)};
        if (swapped) std::swap(rows[0], rows[1]);
        auto both = table_of(rows);
        CHECK(refusing_row(both, 161, limit)->error_mv == Catch::Approx(3.1));
        CHECK(refusing_row(both, 81, limit)->error_mv == Catch::Approx(2.5));
    }

    // a die with no estimate refuses its length
    auto none = table_of({row(161, 0, 0)});
    none.rows[0].ok = false;
    none.rows[0].error_mv = std::numeric_limits<double>::infinity();
    CHECK(refusing_row(none, 161, limit));
}

TEST_CASE("estimate refuses a ring length that missed, naming the length and its error", "[rings][ring-estimates]") {
    auto table = table_of({row(21, 30.1, -20), row(161, 32.75, -20)});
    std::vector<PathDelay> rings = {{"d", "nand4_1", PathForm::Ring, 21, 1000, "die.csv:2", "tight-1p"},
                                    {"d", "nor3_1", PathForm::Ring, 21, 1700, "die.csv:3", "tight-1p"}};
    CHECK_NOTHROW(check_ring_lengths(table, rings, recovery_limit_mv));
    std::vector<PathDelay> chains = {{"d", "nand4_1", PathForm::Chain, 161, 1000, "die.csv:2", "default-2p"}};
    CHECK_NOTHROW(check_ring_lengths(table, chains, recovery_limit_mv));
    rings[1].stages = 161;
    CHECK_THROWS_WITH(check_ring_lengths(table, rings, recovery_limit_mv),
                      ContainsSubstring("die.csv:3: rings of length 161 are refused") &&
                          ContainsSubstring("2.7500 mV off, over 2 mV") && ContainsSubstring("case run"));
}

TEST_CASE("a ring estimate table of another setting or zero-shift run is named", "[rings][ring-estimates]") {
    auto estimates = table_of({row(161, 30.5, -20)});
    RingTable rings;
    rings.tolerance = "tight-1p";
    rings.run = "case rings";
    CHECK(ring_estimate_mismatches(estimates, rings).empty());
    rings.run = "later rings";
    auto lines = ring_estimate_mismatches(estimates, rings);
    REQUIRE(lines.size() == 1);
    CHECK_THAT(lines[0], ContainsSubstring("\"case rings\"") && ContainsSubstring("\"later rings\""));
    rings.run = "case rings";
    rings.tolerance = "default-2p";
    lines = ring_estimate_mismatches(estimates, rings);
    REQUIRE(lines.size() == 1);
    CHECK_THAT(lines[0], ContainsSubstring("tight-1p") && ContainsSubstring("default-2p"));
}

TEST_CASE("the ring tables beside the chain tables are not taken for cells", "[rings][ring-estimates]") {
    fs::path results = scratch("cells");
    fs::create_directories(results / "sky130" / "tt");
    for (const auto* name : {"nand4_1.csv", "rings.csv", "ring-grid.csv", "ring-estimates.csv", "nor3_1.csv"})
        std::ofstream(results / "sky130" / "tt" / name) << "# made up\n";
    CHECK(committed_cells(results, "sky130", "tt") == std::vector<std::string>{"nand4_1", "nor3_1"});
}

TEST_CASE("dies are appended to a ring estimate table of the same rings, and a repeat or a foreign run is refused", "[rings][ring-estimates]") {
    RingEstimateTable table = table_of({row(21, 30.1, -20.2)});
    table.decks = {{"sky130/tt/nand4_1/tight-1p/ring21-n30-p-20", std::string(64, 'a')}};
    RingEstimateTable added = table_of({row(161, 30.5, -20.0)});
    added.run = "added run";
    added.decks = {{"sky130/tt/nand4_1/tight-1p/ring21-n30-p-20", std::string(64, 'a')},
                   {"sky130/tt/nand4_1/tight-1p/ring161-n30-p-20", std::string(64, 'b')}};

    // rows and new decks follow the table's own, and the run names both
    std::cout << "appending a die of length 161\n";
    RingEstimateTable joined = appended(table, added);
    REQUIRE(joined.rows.size() == 2);
    CHECK(joined.rows[0].length == 21);
    CHECK(joined.rows[1].length == 161);
    CHECK(joined.decks.size() == 2);
    CHECK(joined.run == "case run; added run");
    CHECK(appended(table, table_of({row(161, 30, -20)})).run == "case run");

    // a die the table holds already
    CHECK_THROWS_WITH(appended(table, table_of({row(21, 30, -20)})), ContainsSubstring("length 21") &&
                                                                         ContainsSubstring("already"));

    // a deck named with another key
    RingEstimateTable rekeyed = added;
    rekeyed.decks[0].second = std::string(64, 'c');
    CHECK_THROWS_WITH(appended(table, rekeyed), ContainsSubstring("ring21-n30-p-20"));

    // another kit, setting or zero-shift run
    for (const auto& [field, value] : {std::make_pair("kit", "sg13g2"), std::make_pair("setting", "default-2p"),
                                       std::make_pair("zero-shift rings' run", "other rings")}) {
        std::cout << "appending dies of another " << field << "\n";
        RingEstimateTable foreign = added;
        if (std::string(field) == "kit") foreign.kit = value;
        if (std::string(field) == "setting") foreign.tolerance = value;
        if (std::string(field) == "zero-shift rings' run") foreign.rings_run = value;
        CHECK_THROWS_WITH(appended(table, foreign), ContainsSubstring(field) && ContainsSubstring(value));
    }
}
