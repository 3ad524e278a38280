// Delay tables checked against their grids and headers
#include "kit/kit.hpp"
#include "study/characterise.hpp"
#include "study/estimate.hpp"
#include "table/fields.hpp"
#include "study/recovery.hpp"
#include "study/rings.hpp"
#include "study/table.hpp"
#include "synthetic.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fmt/format.h>

#include <fstream>
#include <iterator>

using namespace shiftlens;
using namespace shiftlens::testing;
namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

fs::path case_folder() {
    fs::path folder = process_folder() / "tables";
    fs::create_directories(folder);
    return folder;
}

// The lines of a table as write_table gives them
std::vector<std::string> written_lines(const DelayTable& table) {
    fs::path file = case_folder() / "written.csv";
    write_table(file, table);
    std::ifstream in(file);
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    return lines;
}

fs::path write_lines(const std::string& name, const std::vector<std::string>& lines) {
    fs::path file = case_folder() / name;
    std::ofstream out(file, std::ios::trunc);
    for (const auto& line : lines) out << line << "\n";
    return file;
}

// Index of the row of a point, whose line number is one more
size_t row_index(const std::vector<std::string>& lines, double n_mv, double p_mv) {
    std::string key = fmt::format(",{:g},{:g},", n_mv, p_mv);
    for (size_t k = 0; k < lines.size(); ++k)
        if (lines[k].find(key) != std::string::npos) return k;
    throw std::logic_error("no row at " + key);
}

std::string at_line(const std::string& name, size_t index) { return name + ":" + std::to_string(index + 1); }

std::vector<std::string> nor_lines() { return written_lines(synthetic("nor3_1", nor_stage)); }

// The nor3_1 table with the nine decks of its sweep, each under a made-up key
std::vector<std::string> nor_lines_with_decks() {
    DelayTable table = synthetic("nor3_1", nor_stage);
    for (const std::string chunk : {"grid-p-50", "grid-p-40", "grid-p-20", "grid-p0", "grid-p20", "grid-p40",
                                    "grid-p50", "offgrid", "edge"})
        table.decks.emplace_back("sky130/tt/nor3_1/" + table.tolerance + "/" + chunk, std::string(64, 'a'));
    return written_lines(table);
}

size_t first_line_starting(const std::vector<std::string>& lines, const std::string& start) {
    for (size_t k = 0; k < lines.size(); ++k)
        if (lines[k].rfind(start, 0) == 0) return k;
    throw std::logic_error("no line starts with " + start);
}

}  // namespace

TEST_CASE("every table that write_table gives reads back", "[tables]") {
    for (const std::string kit : {"sky130", "sg13g2"}) {
        INFO("kit " << kit);
        for (auto [cell, stage] : {std::make_pair("nand4_1", nand_stage), std::make_pair("nor3_1", nor_stage)}) {
            fs::path file = table_path(case_folder(), kit, "tt", cell);
            write_table(file, synthetic(cell, stage, kit));
            DelayTable table = read_table(file, kit, "tt", cell);
            CHECK(table.rows.size() == fit_grid().size() + offgrid_points().size());
            CHECK(table.at(0, 0).stage_ps == Catch::Approx(stage(0, 0)));
        }
    }

    // spans whose 4-decimal rounding is near its largest, in both directions, with an unrounded stage delay
    DelayTable table = synthetic("nand4_1", nand_stage);
    double spans[][2] = {{400.0000499, 400.0000499}, {399.99995001, 399.99995001}, {400.00005001, 399.99995001},
                         {399.99994999, 400.00004999}, {123.45674999, 98.76545001}, {301.23456789, 302.98765432}};
    for (size_t k = 0; k < std::size(spans); ++k) {
        TableRow& row = table.rows[k];
        row.span_rise_ps = spans[k][0];
        row.span_fall_ps = spans[k][1];
        row.stage_ps = (spans[k][0] + spans[k][1]) / 8;
    }
    fs::path file = case_folder() / "rounded.csv";
    write_table(file, table);
    CHECK(read_table(file).rows.size() == table.rows.size());
}

TEST_CASE("a stage delay just past the rounding of its spans is refused", "[tables]") {
    // The bound is 0.5e-4 / 4 + 0.5e-6 = 13e-6 ps. Written figures differ in steps of 0.5e-6 ps, so
    // 12.5e-6 ps is the largest difference that rounding can give and 13.5e-6 ps the next one past.
    auto lines = nor_lines();
    size_t index = row_index(lines, 0, 0);
    auto with_stage = [&](const std::string& spans, const std::string& stage) {
        auto changed = lines;
        changed[index] = "grid,0,0," + spans + ",100.0000,100.0000," + stage;
        return write_lines("stage.csv", changed);
    };
    std::vector<std::pair<std::string, std::string>> inside = {
        {"400.0000,400.0000", "100.000012"}, {"400.0000,400.0000", "99.999988"},
        {"400.0001,400.0000", "100.000000"}, {"399.9999,400.0000", "100.000000"},
        {"400.0000,400.0000", "100.000000"}};
    std::vector<std::pair<std::string, std::string>> outside = {
        {"400.0000,400.0000", "100.000014"}, {"400.0000,400.0000", "99.999986"},
        {"400.0001,400.0000", "99.999999"},  {"399.9999,400.0000", "100.000001"},
        {"400.0000,400.0000", "200.000000"}, {"400.0000,400.0000", "50.000000"}};
    for (const auto& [spans, stage] : inside) {
        INFO("spans " << spans << ", stage_ps " << stage);
        CHECK(read_table(with_stage(spans, stage)).at(0, 0).stage_ps == Catch::Approx(100.0));
    }
    for (const auto& [spans, stage] : outside) {
        INFO("spans " << spans << ", stage_ps " << stage);
        CHECK_THROWS_WITH(read_table(with_stage(spans, stage)),
                          ContainsSubstring(at_line("stage.csv", index)) && ContainsSubstring("stage_ps " + stage));
    }

    // a span doubled alone
    auto changed = lines;
    changed[index] = "grid,0,0,800.0000,400.0000,100.0000,100.0000,100.000000";
    CHECK_THROWS_WITH(read_table(write_lines("span.csv", changed)), ContainsSubstring(at_line("span.csv", index)));
}

TEST_CASE("a point given twice is refused", "[tables]") {
    auto lines = nor_lines();
    size_t first = row_index(lines, 20, -40);

    auto twice = lines;
    twice.push_back(lines[first]);
    CHECK_THROWS_WITH(read_table(write_lines("twice.csv", twice)),
                      ContainsSubstring(at_line("twice.csv", twice.size() - 1)) &&
                          ContainsSubstring("(20, -40) mV is given twice, first on line " + std::to_string(first + 1)));

    // the same point written another way, ahead of the first
    auto spelled = lines;
    std::string other = lines[first];
    other.replace(other.find(",20,-40,"), 8, ",20.0,-40.00,");
    spelled.insert(spelled.begin() + static_cast<long>(row_index(lines, -50, -50)), other);
    CHECK_THROWS_WITH(read_table(write_lines("spelled.csv", spelled)), ContainsSubstring("given twice"));

    // an off-grid point twice
    auto offgrid = lines;
    offgrid.push_back(lines[row_index(lines, 35, 35)]);
    CHECK_THROWS_WITH(read_table(write_lines("offgrid_twice.csv", offgrid)),
                      ContainsSubstring("(35, 35) mV is given twice"));
}

TEST_CASE("a grid row off the fit grid is refused", "[tables]") {
    auto lines = nor_lines();
    size_t index = row_index(lines, 20, -40);
    auto changed = lines;
    changed[index].replace(changed[index].find(",20,-40,"), 8, ",30,-40,");
    CHECK_THROWS_WITH(read_table(write_lines("unknown.csv", changed)),
                      ContainsSubstring(at_line("unknown.csv", index)) &&
                          ContainsSubstring("(30, -40) mV is not a point of the fit grid"));

    // an extra row past the fitted range
    auto extra = lines;
    extra.push_back("grid,-60,-60,200.0000,200.0000,50.0000,50.0000,50.000000");
    CHECK_THROWS_WITH(read_table(write_lines("extra.csv", extra)),
                      ContainsSubstring(at_line("extra.csv", extra.size() - 1)) && ContainsSubstring("fit grid"));
}

TEST_CASE("an off-grid point labelled grid is refused, and the reverse", "[tables]") {
    auto lines = nor_lines();
    size_t offgrid = row_index(lines, 25, 15);
    auto as_grid = lines;
    as_grid[offgrid].replace(0, 7, "grid");
    CHECK_THROWS_WITH(read_table(write_lines("as_grid.csv", as_grid)),
                      ContainsSubstring(at_line("as_grid.csv", offgrid)) &&
                          ContainsSubstring("(25, 15) mV is not a point of the fit grid"));

    size_t grid = row_index(lines, 0, 0);
    auto as_offgrid = lines;
    as_offgrid[grid].replace(0, 4, "offgrid");
    CHECK_THROWS_WITH(read_table(write_lines("as_offgrid.csv", as_offgrid)),
                      ContainsSubstring(at_line("as_offgrid.csv", grid)) &&
                          ContainsSubstring("(0, 0) mV is not a point of the off-grid set"));
}

TEST_CASE("a table lacking a point names the first missing one", "[tables]") {
    auto lines = nor_lines();

    // (20, -40) comes before (-50, 50) in the fit grid, whichever row is dropped first
    auto without = [&](std::vector<std::pair<double, double>> points) {
        auto changed = lines;
        for (auto [n, p] : points) changed.erase(changed.begin() + static_cast<long>(row_index(changed, n, p)));
        return write_lines("missing.csv", changed);
    };
    for (auto points : {std::vector<std::pair<double, double>>{{20, -40}, {-50, 50}},
                        std::vector<std::pair<double, double>>{{-50, 50}, {20, -40}}})
        CHECK_THROWS_WITH(read_table(without(points)),
                          ContainsSubstring("missing.csv lacks the grid point (20, -40) mV"));
    CHECK_THROWS_WITH(read_table(without({{50, 50}})), ContainsSubstring("lacks the grid point (50, 50) mV"));
    CHECK_THROWS_WITH(read_table(without({{35, 35}})), ContainsSubstring("lacks the off-grid point (35, 35) mV"));
    CHECK_THROWS_WITH(read_table(without({{-35, -5}, {-30, 10}})),
                      ContainsSubstring("lacks the off-grid point (-30, 10) mV"));
}

TEST_CASE("a table lacking one edge point is refused, naming it", "[tables]") {
    auto lines = nor_lines();
    for (const auto& point : edge_offgrid_points()) {
        INFO("edge point " << point.n_mv << ", " << point.p_mv);
        auto changed = lines;
        changed.erase(changed.begin() + static_cast<long>(row_index(changed, point.n_mv, point.p_mv)));
        CHECK_THROWS_WITH(read_table(write_lines("missing_edge.csv", changed)),
                          ContainsSubstring(fmt::format("missing_edge.csv lacks the off-grid point ({:g}, {:g}) mV",
                                                        point.n_mv, point.p_mv)));
    }

    // an edge row labelled grid is off the fit grid
    auto as_grid = lines;
    size_t edge = row_index(lines, 45, -45);
    as_grid[edge].replace(0, 7, "grid");
    CHECK_THROWS_WITH(read_table(write_lines("edge_as_grid.csv", as_grid)),
                      ContainsSubstring(at_line("edge_as_grid.csv", edge)) &&
                          ContainsSubstring("(45, -45) mV is not a point of the fit grid"));
}

TEST_CASE("the edge deck holds the four edge points and the offgrid deck the eight inner ones", "[tables]") {
    auto same_points = [](const std::vector<ShiftPoint>& found, const std::vector<std::pair<double, double>>& expected) {
        REQUIRE(found.size() == expected.size());
        for (size_t k = 0; k < found.size(); ++k) {
            CHECK(found[k].n_mv == expected[k].first);
            CHECK(found[k].p_mv == expected[k].second);
        }
    };
    same_points(chunk_points("edge"), {{45, 45}, {-45, -45}, {45, -45}, {-45, 45}});
    same_points(chunk_points("offgrid"),
                {{-30, 10}, {10, 30}, {30, -30}, {-10, -30}, {25, 15}, {-15, 25}, {35, 35}, {-35, -5}});
    CHECK_THROWS_WITH(chunk_points("edges"), ContainsSubstring("unknown deck chunk 'edges'"));

    // the table reader wants all twelve, the inner ones first; the CI sample keeps the first two
    auto all = offgrid_points();
    REQUIRE(all.size() == 12);
    CHECK(all[8].n_mv == 45);
    CHECK(all[11].p_mv == 45);
    auto sample = sample_points();
    REQUIRE(sample.size() == 11);
    CHECK(sample[9].n_mv == -30);
    CHECK(sample[10].p_mv == 30);

    // the last two decks of a table, with their own shifts
    Kit kit = load_kit("sky130", default_kits_dir());
    auto jobs = table_jobs(kit, kit.cell("nor3_1"), "tt", tolerance("default-2p"));
    REQUIRE(jobs.size() == 9);
    const Job& inner = jobs[7];
    const Job& edge = jobs[8];
    CHECK(inner.name == "sky130/tt/nor3_1/default-2p/offgrid");
    CHECK(edge.name == "sky130/tt/nor3_1/default-2p/edge");
    CHECK(inner.points == 8);
    CHECK(edge.points == 4);
    CHECK(edge.deck.find("alterparam dvtn = -0.045\nalterparam dvtp = 0.045\n") != std::string::npos);
    CHECK(inner.deck.find("0.045") == std::string::npos);
    CHECK(job_by_name(kit, edge.name).deck == edge.deck);
}

TEST_CASE("an empty kind, kit, corner or cell is refused", "[tables]") {
    auto lines = nor_lines();

    // header fields on lines 2 to 4
    for (size_t index = 1; index <= 3; ++index) {
        std::string key = lines[index].substr(2, lines[index].find(':') - 2);
        INFO("field " << key);
        for (const std::string blank : {"", " ", "   "}) {
            auto changed = lines;
            changed[index] = "# " + key + ":" + blank;
            CHECK_THROWS_WITH(read_table(write_lines("empty_field.csv", changed)),
                              ContainsSubstring(at_line("empty_field.csv", index)) &&
                                  ContainsSubstring("the " + key + " field is empty"));
        }

        // the field left out, and given twice
        auto dropped = lines;
        dropped.erase(dropped.begin() + static_cast<long>(index));
        CHECK_THROWS_WITH(read_table(write_lines("no_field.csv", dropped)),
                          ContainsSubstring("does not name its kit, corner, cell and run"));
        auto again = lines;
        again.insert(again.begin() + 6, lines[index]);
        CHECK_THROWS_WITH(read_table(write_lines("field_twice.csv", again)),
                          ContainsSubstring(at_line("field_twice.csv", 6)) &&
                              ContainsSubstring("a second " + key + " field, after line " + std::to_string(index + 1)));
    }

    size_t index = row_index(lines, 0, 0);
    auto changed = lines;
    changed[index].erase(0, 4);
    CHECK_THROWS_WITH(read_table(write_lines("empty_kind.csv", changed)),
                      ContainsSubstring(at_line("empty_kind.csv", index)) && ContainsSubstring("the kind is empty"));
}

TEST_CASE("a table of another kit, corner or cell is refused", "[tables]") {
    auto lines = nor_lines();
    fs::path file = write_lines("nor3_1.csv", lines);
    CHECK(read_table(file, "sky130", "tt", "nor3_1").cell == "nor3_1");

    CHECK_THROWS_WITH(read_table(file, "sky130", "tt", "nand4_1"),
                      ContainsSubstring(at_line("nor3_1.csv", 3)) &&
                          ContainsSubstring("expected a table of cell nand4_1, but the file says nor3_1"));
    CHECK_THROWS_WITH(read_table(file, "nokit", "tt", "nor3_1"),
                      ContainsSubstring(at_line("nor3_1.csv", 1)) &&
                          ContainsSubstring("expected a table of kit nokit, but the file says sky130"));

    // a header naming another corner than the folder
    auto corner = lines;
    corner[2] = "# corner: ss";
    CHECK_THROWS_WITH(read_table(write_lines("corner.csv", corner), "sky130", "tt", "nor3_1"),
                      ContainsSubstring(at_line("corner.csv", 2)) &&
                          ContainsSubstring("expected a table of corner tt, but the file says ss"));
}

TEST_CASE("an estimate refuses an SG13G2 table placed under sky130", "[tables][estimate]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = case_folder() / "mixed";
    fs::path nor = table_path(results, "sky130", "tt", "nor3_1");
    write_table(table_path(results, "sky130", "tt", "nand4_1"), synthetic("nand4_1", nand_stage));

    // the sky130 table gives the die's shifts
    write_table(nor, synthetic("nor3_1", nor_stage));
    auto set = estimate_dies(kit, "tt", results, die_at("a", 20, 0), Typical::Simulated, default_solve_options());
    REQUIRE(set.missing == 0);
    CHECK(set.dies[0].estimate.shift(0) == Catch::Approx(20).margin(1e-6));

    // the same place holding an SG13G2 table
    write_table(nor, synthetic("nor3_1", nor_stage, "sg13g2"));
    CHECK_THROWS_WITH(estimate_dies(kit, "tt", results, die_at("a", 20, 0), Typical::Simulated,
                                    default_solve_options()),
                      ContainsSubstring(nor.string() + ":2") &&
                          ContainsSubstring("expected a table of kit sky130, but the file says sg13g2"));

    // and one of the other cell
    write_table(nor, synthetic("nand4_1", nand_stage));
    CHECK_THROWS_WITH(estimate_dies(kit, "tt", results, die_at("a", 20, 0), Typical::Simulated,
                                    default_solve_options()),
                      ContainsSubstring("expected a table of cell nor3_1, but the file says nand4_1"));
}

TEST_CASE("an unknown header field is refused, naming its line", "[tables]") {
    auto lines = nor_lines_with_decks();
    CHECK(read_table(write_lines("known.csv", lines), "sky130", "tt", "nor3_1").decks.size() == 9);

    // free comment lines without a key still read
    auto comment = lines;
    comment.insert(comment.begin() + 1, "# made for the reader tests: nothing more");
    comment.insert(comment.begin() + 1, "#");
    CHECK(read_table(write_lines("comment.csv", comment)).rows.size() == fit_grid().size() + offgrid_points().size());

    for (const std::string field : {"# note: made by hand", "# kits: sky130", "# Corner: tt", "#setting: default-2p",
                                    "# measured: 1"}) {
        INFO("line " << field);
        auto changed = lines;
        changed.insert(changed.begin() + 5, field);
        CHECK_THROWS_WITH(read_table(write_lines("unknown_field.csv", changed)),
                          ContainsSubstring(at_line("unknown_field.csv", 5)) &&
                              ContainsSubstring("unknown header field"));
    }
}

TEST_CASE("the shared header reader refuses an unknown key and reads a known one", "[tables]") {
    std::string run, rings_run, note;
    std::vector<std::pair<std::string, std::string>> decks;
    TableHeader head;
    head.fields = {{"run", &run}, {"rings run", &rings_run}};
    head.decks = &decks;

    // known keys, of one word and of two, a deck, and free comments
    head.read("# run: case run", "case.csv:1", 1);
    head.read("#rings run:case rings ", "case.csv:2", 2);
    head.read("# deck: sky130/tt/nor3_1/default-1p/grid-p0 " + std::string(64, 'a'), "case.csv:3", 3);
    head.read("# made by hand: nothing more", "case.csv:4", 4);
    head.read("# Stage delays written by hand", "case.csv:5", 5);
    head.read("#", "case.csv:6", 6);
    CHECK(run == "case run");
    CHECK(rings_run == "case rings");
    CHECK(head.lines.at("rings run") == 2);
    REQUIRE(decks.size() == 1);
    CHECK(head.deck_lines == std::vector<int>{3});

    // a misspelt or unknown key of one word, a second field and a deck line where the table has none
    for (const auto& [line, key] : std::vector<std::pair<std::string, std::string>>{{"# runn: case run", "runn"},
                                                                                     {"#runn:case run", "runn"},
                                                                                     {"# Run: case run", "Run"},
                                                                                     {"# note: by hand", "note"}}) {
        INFO("line " << line);
        CHECK_THROWS_WITH(head.read(line, "case.csv:7", 7),
                          ContainsSubstring("case.csv:7: unknown header field '" + key + "'"));
    }
    CHECK_THROWS_WITH(head.read("# run: again", "case.csv:8", 8), ContainsSubstring("case.csv:8: a second run field"));
    TableHeader no_decks;
    no_decks.fields = {{"run", &note}};
    CHECK_THROWS_WITH(no_decks.read("# deck: a " + std::string(64, 'a'), "case.csv:9", 9),
                      ContainsSubstring("case.csv:9: unknown header field 'deck'"));

    // where every line is a key, a comment or a misspelt key of two words is refused too
    TableHeader strict;
    strict.fields = {{"rings run", &note}};
    strict.comments = false;
    CHECK_THROWS_WITH(strict.read("# made by hand", "case.csv:10", 10), ContainsSubstring("case.csv:10"));
    CHECK_THROWS_WITH(strict.read("# rings runn: case", "case.csv:11", 11),
                      ContainsSubstring("case.csv:11: unknown header field 'rings runn'"));
    strict.read("# rings run: case", "case.csv:12", 12);
    CHECK(note == "case");
}

TEST_CASE("a chain table with a misspelt key is refused, and its known keys read", "[tables]") {
    auto lines = nor_lines_with_decks();
    size_t run = first_line_starting(lines, "# run:");
    DelayTable known = read_table(write_lines("known_run.csv", lines), "sky130", "tt", "nor3_1");
    CHECK(known.run == "synthetic surfaces");
    CHECK(known.tolerance == synthetic_chain_setting);

    auto misspelt = lines;
    misspelt[run] = "# runn: synthetic surfaces";
    CHECK_THROWS_WITH(read_table(write_lines("runn.csv", misspelt), "sky130", "tt", "nor3_1"),
                      ContainsSubstring(at_line("runn.csv", run)) &&
                          ContainsSubstring("unknown header field 'runn'"));
}

TEST_CASE("a deck of another kit, corner, setting or cell is refused, naming its line", "[tables]") {
    auto lines = nor_lines_with_decks();
    size_t index = first_line_starting(lines, "# deck:") + 3;
    std::string key = std::string(64, 'a');
    auto with_deck = [&](const std::string& name) {
        auto changed = lines;
        changed[index] = "# deck: " + name + " " + key;
        return write_lines("deck.csv", changed);
    };
    const std::string setting = synthetic("nor3_1", nor_stage).tolerance;
    const std::string other = setting == "default-2p" ? "default-5p" : "default-2p";
    CHECK(read_table(with_deck("sky130/tt/nor3_1/" + setting + "/grid-p0")).decks.size() == 9);

    std::vector<std::pair<std::string, std::string>> others = {
        {"sg13g2/tt/nor3_1/" + setting + "/grid-p0", "is of kit sg13g2, but the table is of kit sky130"},
        {"sky130/ss/nor3_1/" + setting + "/grid-p0", "is of corner ss, but the table is of corner tt"},
        {"sky130/ff/nor3_1/" + setting + "/grid-p0", "is of corner ff, but the table is of corner tt"},
        {"sky130/tt/nor3_1/" + other + "/grid-p0", "is of setting " + other + ", but the table is of setting " + setting},
        {"sky130/tt/nand4_1/" + setting + "/grid-p0", "is of cell nand4_1, but the table is of cell nor3_1"},
        {"sky130/tt/nor3_1/grid-p0", "is not KIT/CORNER/CELL/SETTING/NAME"},
        {"sky130/tt/nor3_1/" + setting + "/grid/p0", "is not KIT/CORNER/CELL/SETTING/NAME"},
        {"sky130//nor3_1/" + setting + "/grid-p0", "is not KIT/CORNER/CELL/SETTING/NAME"}};
    for (const auto& [name, message] : others) {
        INFO("deck " << name);
        CHECK_THROWS_WITH(read_table(with_deck(name)),
                          ContainsSubstring(at_line("deck.csv", index)) && ContainsSubstring(message));
    }

    // the deck is held to the header wherever the corner line stands
    auto late = lines;
    late[index] = "# deck: sky130/ss/nor3_1/" + setting + "/grid-p0 " + key;
    std::string corner = late[2];
    late.erase(late.begin() + 2);
    late.insert(late.begin() + static_cast<long>(first_line_starting(late, "kind,")), corner);
    CHECK_THROWS_WITH(read_table(write_lines("late_corner.csv", late)),
                      ContainsSubstring(at_line("late_corner.csv", index - 1)) && ContainsSubstring("corner ss"));
}

TEST_CASE("every committed table reads", "[tables]") {
    for (const std::string name : {"sky130", "sg13g2"}) {
        INFO("kit " << name);
        Kit kit = load_kit(name, default_kits_dir());
        auto cells = committed_cells(default_results_dir(), name, "tt");
        CHECK(cells.size() >= 7);
        for (const auto& cell : cells) {
            INFO("cell " << cell);
            DelayTable table = read_committed_table(default_results_dir(), name, "tt", cell);
            CHECK_FALSE(table.decks.empty());
        }
        RingTable rings = read_ring_table(ring_table_path(default_results_dir(), name, "tt"), kit, "tt");
        CHECK(rings.decks.size() == rings.rows.size());
        RingTable grid = read_ring_grid(ring_grid_path(default_results_dir(), name, "tt"), kit, "tt");
        CHECK(grid.decks.size() == grid.rows.size());
    }
}
