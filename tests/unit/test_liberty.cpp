// Liberty characteriser arithmetic and writer
#include "kit/kit.hpp"
#include "liberty/arcs.hpp"
#include "liberty/library.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "report/output.hpp"
#include "source_dir.hpp"
#include "study/table.hpp"

#include "failures.hpp"
#include "synthetic.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using namespace shiftlens;
using namespace shiftlens::testing;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;

namespace {

namespace fs = std::filesystem;

const fs::path cases_dir = source_dir() / "tests" / "cases";

// Header fields by their Liberty names

struct NumberField {
    const char* name;
    double LibertyHeader::*member;
    double Thresholds::*share;
};

const std::vector<NumberField> threshold_fields = {
    {"input_threshold_pct_rise", &LibertyHeader::input_threshold_pct_rise, &Thresholds::input_rise},
    {"input_threshold_pct_fall", &LibertyHeader::input_threshold_pct_fall, &Thresholds::input_fall},
    {"output_threshold_pct_rise", &LibertyHeader::output_threshold_pct_rise, &Thresholds::output_rise},
    {"output_threshold_pct_fall", &LibertyHeader::output_threshold_pct_fall, &Thresholds::output_fall},
    {"slew_lower_threshold_pct_rise", &LibertyHeader::slew_lower_threshold_pct_rise, &Thresholds::slew_lower_rise},
    {"slew_lower_threshold_pct_fall", &LibertyHeader::slew_lower_threshold_pct_fall, &Thresholds::slew_lower_fall},
    {"slew_upper_threshold_pct_rise", &LibertyHeader::slew_upper_threshold_pct_rise, &Thresholds::slew_upper_rise},
    {"slew_upper_threshold_pct_fall", &LibertyHeader::slew_upper_threshold_pct_fall, &Thresholds::slew_upper_fall},
};

struct UnitField {
    const char* name;
    LibertyUnit LibertyHeader::*member;
};

const std::vector<UnitField> compared_units = {
    {"time_unit", &LibertyHeader::time_unit},
    {"voltage_unit", &LibertyHeader::voltage_unit},
    {"capacitive_load_unit", &LibertyHeader::capacitive_load_unit},
    {"leakage_power_unit", &LibertyHeader::leakage_power_unit},
};

// A header whose eight thresholds all differ, with a derate below 1
LibertyHeader distinct_header() {
    LibertyHeader header;
    header.library = "distinct";
    header.input_threshold_pct_rise = 45;
    header.input_threshold_pct_fall = 55.5;
    header.output_threshold_pct_rise = 47;
    header.output_threshold_pct_fall = 53;
    header.slew_lower_threshold_pct_rise = 10;
    header.slew_lower_threshold_pct_fall = 15;
    header.slew_upper_threshold_pct_rise = 85;
    header.slew_upper_threshold_pct_fall = 90;
    header.slew_derate_from_library = 0.5;
    header.time_unit = {1, "ns"};
    header.voltage_unit = {1, "V"};
    header.current_unit = {100, "uA"};
    header.capacitive_load_unit = {1, "ff"};
    header.leakage_power_unit = {1, "pW"};
    header.pulling_resistance_unit = {1, "ohm"};
    header.nom_voltage = 1.8;
    header.nom_temperature = 25;
    header.nom_process = 1;
    return header;
}

// Ramps of 20-80 % on the rise and 10-90 % on the fall, so the two windows differ
Thresholds unequal_ramps() {
    Thresholds levels;
    levels.slew_lower_rise = 0.2;
    levels.slew_upper_rise = 0.8;
    levels.slew_lower_fall = 0.1;
    levels.slew_upper_fall = 0.9;
    levels.slew_derate = 1.0;
    return levels;
}

// One run of an arc deck, its measures in SI units
PointValues arc_run(double delay, double transition, double supply, double settled, double input, double level) {
    return {
        {"delay", delay},
        {"transition", transition},
        {"supply", supply},
        {"settled_current", settled},
        {"input", input},
        {"final_level", level},
    };
}

// The two runs of one point, the input rising and the input falling
struct ArcRuns {
    PointValues rising;
    PointValues falling;
};

// nand2_1 A at 0.24 ns and 10 fF: the rising input pulls the output down, the falling one lets it rise
ArcRuns nand2_runs(double vdd) {
    return {arc_run(27e-12, 35e-12, -20e-15, -1e-6, -3.6e-15, 0.0),
            arc_run(41e-12, 63e-12, -50e-15, -0.5e-6, 3.24e-15, vdd)};
}

// The alterparam values and the point of each run in a deck's control block
std::vector<std::map<std::string, std::string>> control_runs(const std::string& deck) {
    const size_t start = deck.find("\n.control\n");
    const size_t end = deck.find("\n.endc", start);
    REQUIRE(start != std::string::npos);
    REQUIRE(end != std::string::npos);
    std::istringstream lines(deck.substr(start, end - start));
    std::vector<std::map<std::string, std::string>> runs;
    std::map<std::string, std::string> current;
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string command, name, equals, value;
        words >> command;
        if (command == "alterparam") {
            words >> name >> equals >> value;
            REQUIRE(equals == "=");
            current[name] = value;
        } else if (command == "reset") {
            current["reset"] = "yes";
        } else if (command == "echo") {
            words >> name >> value;
            REQUIRE(name == "@@point");
            current["point"] = value;
        } else if (command == "run") {
            runs.push_back(current);
            current.clear();
        }
    }
    return runs;
}

// Written Liberty, read back as text

// The text from start to the brace that closes the first group opened after it
std::string group_from(const std::string& text, size_t start) {
    const size_t open = text.find('{', start);
    REQUIRE(open != std::string::npos);
    int depth = 0;
    for (size_t k = open; k < text.size(); ++k) {
        if (text[k] == '{') ++depth;
        if (text[k] == '}' && --depth == 0) return text.substr(start, k + 1 - start);
    }
    FAIL("the group at offset " << start << " is never closed");
    return "";
}

// The one group of a kind (timing, internal_power) whose related pin is pin
std::string related_group(const std::string& text, const std::string& kind, const std::string& pin) {
    const std::string opening = kind + " () {";
    std::vector<std::string> found;
    for (size_t at = text.find(opening); at != std::string::npos; at = text.find(opening, at + 1)) {
        const std::string group = group_from(text, at);
        if (group.find("related_pin : \"" + pin + "\";") != std::string::npos) found.push_back(group);
    }
    INFO(kind << " groups of pin " << pin);
    REQUIRE(found.size() == 1);
    return found.front();
}

std::vector<double> numbers_in(const std::string& list) {
    std::vector<double> values;
    size_t start = 0;
    while (start <= list.size()) {
        const size_t comma = std::min(list.find(',', start), list.size());
        const std::string item = list.substr(start, comma - start);
        size_t used = 0;
        values.push_back(std::stod(item, &used));
        REQUIRE(item.find_first_not_of(' ', used) == std::string::npos);
        start = comma + 1;
    }
    return values;
}

std::string quoted_after(const std::string& text, const std::string& key) {
    const size_t at = text.find(key + " (\"");
    REQUIRE(at != std::string::npos);
    const size_t open = at + key.size() + 3;
    const size_t close = text.find('"', open);
    REQUIRE(close != std::string::npos);
    return text.substr(open, close - open);
}

// A table of a group as written: its indices and its value rows
Table2 written_table(const std::string& group, const std::string& kind) {
    const std::string opening = " " + kind + " (";
    const size_t at = group.find(opening);
    INFO("table " << kind);
    REQUIRE(at != std::string::npos);
    REQUIRE(group.find(opening, at + 1) == std::string::npos);
    const std::string body = group_from(group, at);

    Table2 table;
    table.index_1 = numbers_in(quoted_after(body, "index_1"));
    table.index_2 = numbers_in(quoted_after(body, "index_2"));
    const size_t values = body.find("values (");
    REQUIRE(values != std::string::npos);
    const size_t end = body.find(");", values);
    REQUIRE(end != std::string::npos);
    for (size_t open = body.find('"', values); open < end; open = body.find('"', open)) {
        const size_t close = body.find('"', open + 1);
        table.values.push_back(numbers_in(body.substr(open + 1, close - open - 1)));
        open = close + 1;
    }
    return table;
}

void check_same(const std::vector<double>& written, const std::vector<double>& model) {
    REQUIRE(written.size() == model.size());
    for (size_t k = 0; k < model.size(); ++k) CHECK_THAT(written[k], WithinRel(model[k], 1e-9));
}

void check_table(const Table2& written, const Table2& model) {
    check_same(written.index_1, model.index_1);
    check_same(written.index_2, model.index_2);
    REQUIRE(written.values.size() == model.index_1.size());
    for (size_t i = 0; i < model.values.size(); ++i) {
        INFO("row " << i << " at index_1 " << model.index_1[i]);
        check_same(written.values[i], model.values[i]);
    }
}

// A 3 x 2 table of one arc whose every value differs from those of every other table
Table2 grid_values(const std::vector<double>& transitions, const std::vector<double>& loads, int pin, int kind) {
    Table2 table;
    table.index_1 = transitions;
    table.index_2 = loads;
    for (size_t i = 0; i < transitions.size(); ++i) {
        table.values.emplace_back();
        for (size_t j = 0; j < loads.size(); ++j)
            table.values.back().push_back(0.001 * (1000 * pin + 100 * kind + 10 * static_cast<int>(i) +
                                                   static_cast<int>(j) + 1));
    }
    return table;
}

// nand2_1 with pins A and B on a 3 x 2 grid, A negative and B positive unate, and two leakage states
LibraryModel small_library() {
    LibraryModel library;
    library.name = "shift_lens_sky130_tt";
    library.kit = "sky130";
    library.corner = "tt";
    library.vdd = 1.8;
    library.temp = 25;
    library.header = distinct_header();
    library.run = "liberty writer unit test";

    CellModel cell;
    cell.name = "sky130_fd_sc_hd__nand2_1";
    cell.short_name = "nand2_1";
    cell.function = "!(A&B)";
    cell.output = "Y";
    cell.area = 3.75;
    cell.transitions = {0.01, 0.12, 1.5};
    cell.loads = {0.5, 20};
    cell.pins = {{"A", 1.75, 1.25}, {"B", 2.5, 2.25}};
    for (int pin = 0; pin < 2; ++pin) {
        ArcModel arc;
        arc.pin = pin == 0 ? "A" : "B";
        arc.sense = pin == 0 ? Sense::Negative : Sense::Positive;
        arc.cell_rise = grid_values(cell.transitions, cell.loads, pin, 0);
        arc.cell_fall = grid_values(cell.transitions, cell.loads, pin, 1);
        arc.rise_transition = grid_values(cell.transitions, cell.loads, pin, 2);
        arc.fall_transition = grid_values(cell.transitions, cell.loads, pin, 3);
        arc.rise_power = grid_values(cell.transitions, cell.loads, pin, 4);
        arc.fall_power = grid_values(cell.transitions, cell.loads, pin, 5);
        cell.arcs.push_back(arc);
    }
    LeakageState a_only;
    a_only.inputs = {{"A", true}, {"B", false}};
    a_only.power = 3.5e-12;
    LeakageState b_only;
    b_only.inputs = {{"A", false}, {"B", true}};
    b_only.power = 7.25e-12;
    cell.leakage = {a_only, b_only};
    library.cells.push_back(cell);
    return library;
}

fs::path write_library(const LibraryModel& library, const std::string& name) {
    const fs::path file = scratch_folder("liberty", name) / (library.name + ".lib");
    write_text(file, write_liberty(library));
    std::cout << "liberty: wrote " << library.name << " to " << file.string() << "\n";
    return file;
}

}  // namespace

// Ramps

TEST_CASE("full_ramp_seconds: 20-80 % with derate 1 divides the transition by 0.6", "[liberty]") {
    CHECK_THAT(full_ramp_seconds(0.1e-9, 0.2, 0.8, 1.0), WithinRel(0.16667e-9, 1e-4));
    CHECK_THAT(full_ramp_seconds(0.1e-9, 0.2, 0.8, 1.0), WithinRel(0.1e-9 / 0.6, 1e-12));
}

TEST_CASE("full_ramp_seconds: 10-90 % divides the transition by 0.8", "[liberty]") {
    CHECK_THAT(full_ramp_seconds(0.1e-9, 0.1, 0.9, 1.0), WithinRel(0.125e-9, 1e-12));
}

TEST_CASE("full_ramp_seconds: a derate of 0.5 doubles the ramp", "[liberty]") {
    CHECK_THAT(full_ramp_seconds(0.1e-9, 0.2, 0.8, 0.5), WithinRel(2 * 0.1e-9 / 0.6, 1e-12));
    CHECK_THAT(full_ramp_seconds(0.1e-9, 0.1, 0.9, 0.5), WithinRel(0.25e-9, 1e-12));
}

TEST_CASE("full_ramp_seconds: a zero transition, crossed thresholds and a zero derate fail", "[liberty]") {
    CHECK_THROWS_AS(full_ramp_seconds(0.0, 0.2, 0.8, 1.0), ArcError);
    CHECK_THROWS_AS(full_ramp_seconds(-0.1e-9, 0.2, 0.8, 1.0), ArcError);
    CHECK_THROWS_AS(full_ramp_seconds(0.1e-9, 0.5, 0.5, 1.0), ArcError);
    CHECK_THROWS_AS(full_ramp_seconds(0.1e-9, 0.8, 0.2, 1.0), ArcError);
    CHECK_THROWS_AS(full_ramp_seconds(0.1e-9, 0.2, 0.8, 0.0), ArcError);
    CHECK_THROWS_AS(full_ramp_seconds(0.1e-9, 0.2, 0.8, -0.5), ArcError);
}

// Thresholds

TEST_CASE("thresholds: each of the eight thresholds lands in its own field as a share", "[liberty]") {
    const Thresholds levels = thresholds(distinct_header());
    CHECK(levels.input_rise == 0.45);
    CHECK(levels.input_fall == 0.555);
    CHECK(levels.output_rise == 0.47);
    CHECK(levels.output_fall == 0.53);
    CHECK(levels.slew_lower_rise == 0.10);
    CHECK(levels.slew_lower_fall == 0.15);
    CHECK(levels.slew_upper_rise == 0.85);
    CHECK(levels.slew_upper_fall == 0.90);
    CHECK(levels.slew_derate == 0.5);
}

TEST_CASE("thresholds: a threshold at 0 or 100 % or just past either fails naming it", "[liberty]") {
    for (const auto& field : threshold_fields) {
        for (double value : {0.0, 100.0, -0.001, 100.001}) {
            INFO(field.name << " at " << value << " %");
            LibertyHeader header = distinct_header();
            header.*field.member = value;
            CHECK_THROWS_MATCHES(thresholds(header), LibertyError, MessageMatches(ContainsSubstring(field.name)));
        }
    }
}

TEST_CASE("thresholds: a threshold just inside 0 or 100 % is taken", "[liberty]") {
    const std::vector<std::pair<NumberField, double>> inside = {
        {threshold_fields[0], 0.001}, {threshold_fields[0], 99.999}, {threshold_fields[1], 0.001},
        {threshold_fields[1], 99.999}, {threshold_fields[2], 0.001}, {threshold_fields[2], 99.999},
        {threshold_fields[3], 0.001}, {threshold_fields[3], 99.999}, {threshold_fields[4], 0.001},
        {threshold_fields[5], 0.001}, {threshold_fields[6], 99.999}, {threshold_fields[7], 99.999},
    };
    for (const auto& [field, value] : inside) {
        INFO(field.name << " at " << value << " %");
        LibertyHeader header = distinct_header();
        header.*field.member = value;
        Thresholds levels;
        REQUIRE_NOTHROW(levels = thresholds(header));
        CHECK(levels.*field.share == value / 100.0);
    }
}

TEST_CASE("thresholds: a lower slew threshold at or above its upper one fails, rise and fall each", "[liberty]") {
    for (const bool rise : {true, false}) {
        auto lower = rise ? &LibertyHeader::slew_lower_threshold_pct_rise : &LibertyHeader::slew_lower_threshold_pct_fall;
        auto upper = rise ? &LibertyHeader::slew_upper_threshold_pct_rise : &LibertyHeader::slew_upper_threshold_pct_fall;
        for (const auto& [low, high] : {std::pair{50.0, 50.0}, std::pair{60.0, 40.0}}) {
            INFO((rise ? "rise" : "fall") << " lower " << low << " %, upper " << high << " %");
            LibertyHeader header = distinct_header();
            header.*lower = low;
            header.*upper = high;
            CHECK_THROWS_MATCHES(thresholds(header), LibertyError,
                                 MessageMatches(ContainsSubstring("lower slew threshold is not below")));
        }

        // just below its upper one
        LibertyHeader header = distinct_header();
        header.*lower = 49.999;
        header.*upper = 50.0;
        CHECK_NOTHROW(thresholds(header));
    }
}

TEST_CASE("thresholds: a derate of 0 or below fails", "[liberty]") {
    for (double derate : {0.0, -0.5}) {
        LibertyHeader header = distinct_header();
        header.slew_derate_from_library = derate;
        CHECK_THROWS_MATCHES(thresholds(header), LibertyError,
                             MessageMatches(ContainsSubstring("slew_derate_from_library")));
    }
}

// Arc timing

TEST_CASE("arc_timing: one point worked by hand", "[liberty]") {
    // 0.24 ns at 10 fF: rise ramp 0.24 / 0.6 = 0.4 ns, fall ramp 0.24 / 0.8 = 0.3 ns,
    // settle 0.4 (slower ramp) + 0.5 + 80 ns/pF * 0.01 pF = 1.7 ns
    const ArcTiming timing = arc_timing(unequal_ramps(), {0.24e-9, 10e-15});
    CHECK_THAT(timing.ramp_rise, WithinRel(0.4e-9, 1e-12));
    CHECK_THAT(timing.ramp_fall, WithinRel(0.3e-9, 1e-12));
    CHECK_THAT(timing.settle, WithinRel(1.7e-9, 1e-12));
}

TEST_CASE("arc_timing: the settle time grows with the load", "[liberty]") {
    const ArcTiming light = arc_timing(unequal_ramps(), {0.24e-9, 10e-15});
    const ArcTiming heavy = arc_timing(unequal_ramps(), {0.24e-9, 20e-15});
    CHECK(heavy.settle > light.settle);
    CHECK_THAT(heavy.settle - light.settle, WithinRel(0.8e-9, 1e-9));
    CHECK(heavy.ramp_rise == light.ramp_rise);
}

TEST_CASE("arc_timing: the settle time follows the slower ramp, rise or fall", "[liberty]") {
    // rise slower: 0.4 ns against 0.3 ns
    const ArcTiming rise_slower = arc_timing(unequal_ramps(), {0.24e-9, 10e-15});
    CHECK_THAT(rise_slower.settle, WithinRel(0.4e-9 + 1.3e-9, 1e-12));

    // fall slower, with the slew windows swapped
    Thresholds swapped = unequal_ramps();
    std::swap(swapped.slew_lower_rise, swapped.slew_lower_fall);
    std::swap(swapped.slew_upper_rise, swapped.slew_upper_fall);
    const ArcTiming fall_slower = arc_timing(swapped, {0.24e-9, 10e-15});
    CHECK_THAT(fall_slower.ramp_rise, WithinRel(0.3e-9, 1e-12));
    CHECK_THAT(fall_slower.ramp_fall, WithinRel(0.4e-9, 1e-12));
    CHECK_THAT(fall_slower.settle, WithinRel(0.4e-9 + 1.3e-9, 1e-12));

    // a slower input ramp
    const ArcTiming slow = arc_timing(unequal_ramps(), {0.48e-9, 10e-15});
    CHECK(slow.settle > rise_slower.settle);
    CHECK_THAT(slow.settle, WithinRel(0.8e-9 + 1.3e-9, 1e-12));
}

// Arc decks

TEST_CASE("arc_job: each point is a rising-input run and a falling-input run, each from DC", "[liberty]") {
    const Kit kit = load_kit("sky130", default_kits_dir());
    const MonitorCell& cell = kit.cell("nand2_1");
    const double vdd = kit.corner("tt").vdd;
    REQUIRE(vdd == 1.8);
    Thresholds levels = unequal_ramps();
    levels.input_rise = 0.45;
    levels.input_fall = 0.555;
    levels.output_rise = 0.47;
    levels.output_fall = 0.53;

    // Check that the input holds its first level from time 0, so each run starts at its operating point
    const Job single = arc_job(kit, cell, "A", "tt", levels, {{0.24e-9, 10e-15}}, "nand2_1 A");
    std::cout << "liberty: arc deck of nand2_1 A at one point holds " << single.points << " runs\n";
    CHECK(single.points == 2);
    CHECK_THAT(single.deck,
               ContainsSubstring("\nVin pin 0 PWL(0 {from_level} {t1} {from_level} {t1+ramp} {to_level})\n"));
    const size_t tran = single.deck.find("\n.tran ");
    REQUIRE(tran != std::string::npos);
    CHECK_THAT(single.deck.substr(tran, single.deck.find('\n', tran + 1) - tran),
               !ContainsSubstring("uic", Catch::CaseSensitive::No));
    CHECK(single.measures ==
          std::vector<std::string>{"delay", "transition", "supply", "input", "settled_current", "final_level"});

    // Run 0 raises the input over the 20-80 % ramp, run 1 drops it over the 10-90 % one
    const auto runs = control_runs(single.deck);
    REQUIRE(runs.size() == 2);
    const std::vector<std::map<std::string, double>> wanted = {
        {{"from_level", 0.0}, {"to_level", 1.8}, {"ramp", 0.4e-9}, {"input_level", 0.81}, {"output_level", 0.954},
         {"slew_start", 1.62}, {"slew_end", 0.18}},
        {{"from_level", 1.8}, {"to_level", 0.0}, {"ramp", 0.3e-9}, {"input_level", 0.999}, {"output_level", 0.846},
         {"slew_start", 0.36}, {"slew_end", 1.44}},
    };
    for (size_t k = 0; k < runs.size(); ++k) {
        INFO("run " << k);
        CHECK(runs[k].count("reset") == 1);
        REQUIRE(runs[k].count("point") == 1);
        CHECK(runs[k].at("point") == std::to_string(k));
        for (const auto& [name, value] : wanted[k]) {
            INFO(name);
            REQUIRE(runs[k].count(name) == 1);
            CHECK_THAT(std::stod(runs[k].at(name)), WithinRel(value, 1e-9) || WithinAbs(value, 1e-15));
        }
        CHECK_THAT(std::stod(runs[k].at("load")), WithinRel(10e-15, 1e-9));
    }

    // Check that three points give six runs, alternating rise and fall
    const Job triple = arc_job(kit, cell, "A", "tt", levels, {{0.24e-9, 10e-15}, {0.5e-9, 20e-15}, {1e-9, 5e-15}},
                               "nand2_1 A three");
    std::cout << "liberty: arc deck of nand2_1 A at three points holds " << triple.points << " runs\n";
    CHECK(triple.points == 6);
    const auto six = control_runs(triple.deck);
    REQUIRE(six.size() == 6);
    const std::vector<double> loads = {10e-15, 20e-15, 5e-15};
    for (size_t k = 0; k < six.size(); ++k) {
        INFO("run " << k);
        const bool rising = k % 2 == 0;
        CHECK(six[k].at("point") == std::to_string(k));
        CHECK(std::stod(six[k].at("from_level")) == (rising ? 0.0 : 1.8));
        CHECK(std::stod(six[k].at("to_level")) == (rising ? 1.8 : 0.0));
        CHECK_THAT(std::stod(six[k].at("load")), WithinRel(loads[k / 2], 1e-9));
    }
}

// Arc values

TEST_CASE("arc_values: sky130 nand2_1 (negative unate) worked by hand", "[liberty]") {
    const Kit kit = load_kit("sky130", default_kits_dir());
    const MonitorCell& cell = kit.cell("nand2_1");
    const double vdd = kit.corner("tt").vdd;
    REQUIRE(vdd == 1.8);

    // At 0.24 ns and 10 fF the rising-input run (run 0) spans 0.4 + 1.7 = 2.1 ns and the
    // falling-input run (run 1) 0.3 + 1.7 = 2.0 ns. Run 0 is the output's fall:
    //   fall_energy = 1.8 * 20 fC - 1.8 * 1 uA * 2.1 ns = 36 - 3.78 = 32.22 fJ
    // Run 1 is its rise, less C V^2 = 10 fF * 1.8^2 = 32.4 fJ:
    //   rise_energy = 1.8 * 50 fC - 1.8 * 0.5 uA * 2.0 ns - 32.4 = 90 - 1.8 - 32.4 = 55.8 fJ
    // Swapped windows would give 32.4 fJ and 55.71 fJ.
    // rise_capacitance = 3.6 fC / 1.8 V = 2 fF (run 0), fall_capacitance = 3.24 fC / 1.8 V = 1.8 fF (run 1)
    const ArcPoint point{0.24e-9, 10e-15};
    const ArcTiming timing = arc_timing(unequal_ramps(), point);
    REQUIRE_THAT(timing.ramp_rise + timing.settle, WithinRel(2.1e-9, 1e-12));
    REQUIRE_THAT(timing.ramp_fall + timing.settle, WithinRel(2.0e-9, 1e-12));

    const ArcRuns runs = nand2_runs(vdd);
    const ArcValues result =
        arc_values(runs.rising, runs.falling, cell, "A", vdd, unequal_ramps(), point, "nand2_1 A", 0);
    CHECK(result.cell_rise == 41e-12);
    CHECK(result.cell_fall == 27e-12);
    CHECK(result.rise_transition == 63e-12);
    CHECK(result.fall_transition == 35e-12);
    CHECK_THAT(result.fall_energy, WithinRel(32.22e-15, 1e-9));
    CHECK_THAT(result.rise_energy, WithinRel(55.8e-15, 1e-9));
    CHECK_THAT(result.rise_capacitance, WithinRel(2e-15, 1e-12));
    CHECK_THAT(result.fall_capacitance, WithinRel(1.8e-15, 1e-12));
}

TEST_CASE("arc_values: a positive unate arc takes its rise from the rising-input run", "[liberty]") {
    // nand2_1's pins under the made-up function A&B, so run 0 is the output's rise:
    //   rise_energy = 1.8 * 50 fC - 1.8 * 1 uA * 2.1 ns - 32.4 = 90 - 3.78 - 32.4 = 53.82 fJ
    //   fall_energy = 1.8 * 20 fC - 1.8 * 0.5 uA * 2.0 ns = 36 - 1.8 = 34.2 fJ
    const Kit kit = load_kit("sky130", default_kits_dir());
    MonitorCell cell = kit.cell("nand2_1");
    cell.function = "A&B";
    const double vdd = 1.8;
    const ArcPoint point{0.24e-9, 10e-15};

    const PointValues rising = arc_run(41e-12, 63e-12, -50e-15, -1e-6, -3.6e-15, vdd);
    const PointValues falling = arc_run(27e-12, 35e-12, -20e-15, -0.5e-6, 3.24e-15, 0.0);
    const ArcValues result = arc_values(rising, falling, cell, "A", vdd, unequal_ramps(), point, "and2 A", 0);
    CHECK(result.cell_rise == 41e-12);
    CHECK(result.cell_fall == 27e-12);
    CHECK(result.rise_transition == 63e-12);
    CHECK(result.fall_transition == 35e-12);
    CHECK_THAT(result.rise_energy, WithinRel(53.82e-15, 1e-9));
    CHECK_THAT(result.fall_energy, WithinRel(34.2e-15, 1e-9));
    CHECK_THAT(result.rise_capacitance, WithinRel(2e-15, 1e-12));
    CHECK_THAT(result.fall_capacitance, WithinRel(1.8e-15, 1e-12));

    // the negative unate rails fail here
    const ArcRuns inverted = nand2_runs(vdd);
    CHECK_THROWS_AS(arc_values(inverted.rising, inverted.falling, cell, "A", vdd, unequal_ramps(), point, "and2 A", 0),
                    ArcError);
}

TEST_CASE("arc_values: an output within 0.99 % of its rail passes and 1.01 % off fails, each run", "[liberty]") {
    const Kit kit = load_kit("sky130", default_kits_dir());
    const MonitorCell& cell = kit.cell("nand2_1");
    const double vdd = 1.8;
    const ArcPoint point{0.24e-9, 10e-15};
    const Thresholds levels = unequal_ramps();

    // nand2_1 ends run 6 (input rising) at 0 V and run 7 (input falling) at vdd
    for (const bool rising : {true, false}) {
        const double rail = rising ? 0.0 : vdd;
        const std::string run = rising ? "run 6" : "run 7";
        for (double direction : {1.0, -1.0}) {
            ArcRuns runs = nand2_runs(vdd);
            PointValues& changed = rising ? runs.rising : runs.falling;
            INFO(run << " " << (direction > 0 ? "above" : "below") << " its rail");
            auto evaluate = [&] {
                arc_values(runs.rising, runs.falling, cell, "A", vdd, levels, point, "nand2_1 A", 3);
            };

            changed["final_level"] = rail + direction * 0.0099 * vdd;
            CHECK_NOTHROW(evaluate());

            changed["final_level"] = rail + direction * 0.0101 * vdd;
            const std::string message = error_of<ArcError>(evaluate);
            CHECK_THAT(message, ContainsSubstring("deck nand2_1 A point 3 " + run + ":"));
            CHECK_THAT(message, ContainsSubstring("within 1 %"));
        }
    }

    // exactly 1 % from the 0 V rail passes
    for (double direction : {1.0, -1.0}) {
        ArcRuns runs = nand2_runs(vdd);
        runs.rising["final_level"] = direction * 0.01 * vdd;
        CHECK_NOTHROW(arc_values(runs.rising, runs.falling, cell, "A", vdd, levels, point, "nand2_1 A", 3));
    }
}

TEST_CASE("arc_values and leakage_states refuse a level that is not a number", "[liberty]") {
    const Kit kit = load_kit("sky130", default_kits_dir());
    const MonitorCell& cell = kit.cell("nand2_1");
    const double nan = std::numeric_limits<double>::quiet_NaN();
    for (const bool rising : {true, false}) {
        const std::string run = rising ? "run 0" : "run 1";
        INFO(run << " not a number");
        ArcRuns runs = nand2_runs(1.8);
        (rising ? runs.rising : runs.falling)["final_level"] = nan;
        CHECK_THROWS_MATCHES(arc_values(runs.rising, runs.falling, cell, "A", 1.8, unequal_ramps(), {0.24e-9, 10e-15},
                                        "nand2_1 A", 0),
                             ArcError, MessageMatches(ContainsSubstring("point 0 " + run + ":")));
    }
    std::vector<PointValues> states = {{{"supply_current", 1e-9}, {"input_current_a", 0.0}, {"input_current_b", 0.0},
                                        {"output_level", nan}}};
    for (int k = 1; k < 4; ++k)
        states.push_back({{"supply_current", 1e-9}, {"input_current_a", 0.0}, {"input_current_b", 0.0},
                          {"output_level", k == 3 ? 0.0 : 1.8}});
    CHECK_THROWS_AS(leakage_states(states, cell, 1.8, "nand2_1 leakage"), ArcError);
}

TEST_CASE("arc_values: a run without a measure fails naming it and the run", "[liberty]") {
    const Kit kit = load_kit("sky130", default_kits_dir());
    const ArcPoint point{0.24e-9, 10e-15};
    for (const bool rising : {true, false}) {
        for (const char* measure : {"delay", "transition", "supply", "input", "settled_current", "final_level"}) {
            const std::string run = rising ? "run 4" : "run 5";
            INFO(run << " without " << measure);
            ArcRuns runs = nand2_runs(1.8);
            REQUIRE((rising ? runs.rising : runs.falling).erase(measure) == 1);
            const std::string wanted = "deck nand2_1 A point 2 " + run + ": no measurement " + measure;
            CHECK_THROWS_MATCHES(arc_values(runs.rising, runs.falling, kit.cell("nand2_1"), "A", 1.8, unequal_ramps(),
                                            point, "nand2_1 A", 2),
                                 ArcError, MessageMatches(ContainsSubstring(wanted)));
        }
    }
}

// Leakage states

namespace {

// nand2_1 states in input_vectors order (AB = 00, 01, 10, 11), each at its rail. Every input
// source reports a current, and only those of the pins held high count as leakage.
std::vector<PointValues> leakage_values(double vdd) {
    std::vector<PointValues> values;
    const std::vector<double> supply = {1e-9, 2e-9, 3e-9, 4e-9};
    for (size_t k = 0; k < 4; ++k)
        values.push_back({{"supply_current", supply[k]},
                          {"input_current_a", 0.25e-9},
                          {"input_current_b", 0.5e-9},
                          {"output_level", k == 3 ? 0.0 : vdd}});
    return values;
}

}  // namespace

TEST_CASE("leakage_states: nand2_1 states in order with their power", "[liberty]") {
    const Kit kit = load_kit("sky130", default_kits_dir());
    const auto states = leakage_states(leakage_values(1.8), kit.cell("nand2_1"), 1.8, "nand2_1 leakage");
    REQUIRE(states.size() == 4);
    const std::vector<std::map<std::string, bool>> inputs = {
        {{"A", false}, {"B", false}}, {{"A", false}, {"B", true}}, {{"A", true}, {"B", false}}, {{"A", true}, {"B", true}}};
    // 1.8 V times the supply and the high inputs: 1, 2 + 0.5, 3 + 0.25 and 4 + 0.25 + 0.5 nA
    const std::vector<double> power = {1.8e-9, 4.5e-9, 5.85e-9, 8.55e-9};
    for (size_t k = 0; k < 4; ++k) {
        INFO("state " << k);
        CHECK(states[k].inputs == inputs[k]);
        CHECK_THAT(states[k].power, WithinRel(power[k], 1e-12));
        CHECK(states[k].expected == (k != 3));
        CHECK(states[k].output_level == (k != 3 ? 1.8 : 0.0));
    }
}

TEST_CASE("leakage_states: a level 9.9 % of the swing off passes and 10.1 % fails naming the state", "[liberty]") {
    const Kit kit = load_kit("sky130", default_kits_dir());
    const double vdd = 1.8;
    const std::vector<std::string> named = {"A=0 B=0", "A=0 B=1", "A=1 B=0", "A=1 B=1"};
    for (size_t k = 0; k < 4; ++k) {
        const double rail = k == 3 ? 0.0 : vdd;
        for (double direction : {1.0, -1.0}) {
            INFO("state " << named[k] << (direction > 0 ? " above" : " below") << " its rail");
            auto values = leakage_values(vdd);

            values[k]["output_level"] = rail + direction * 0.099 * vdd;
            CHECK_NOTHROW(leakage_states(values, kit.cell("nand2_1"), vdd, "nand2_1 leakage"));

            values[k]["output_level"] = rail + direction * 0.101 * vdd;
            const std::string message =
                error_of<ArcError>([&] { leakage_states(values, kit.cell("nand2_1"), vdd, "nand2_1 leakage"); });
            CHECK_THAT(message, ContainsSubstring("deck nand2_1 leakage"));
            CHECK_THAT(message, ContainsSubstring("with " + named[k] + " the output"));
        }
    }
}

TEST_CASE("leakage_states: a missing or an extra state fails", "[liberty]") {
    const Kit kit = load_kit("sky130", default_kits_dir());
    auto values = leakage_values(1.8);
    values.pop_back();
    CHECK_THROWS_MATCHES(leakage_states(values, kit.cell("nand2_1"), 1.8, "nand2_1 leakage"), ArcError,
                         MessageMatches(ContainsSubstring("gave 3 states")));
    values = leakage_values(1.8);
    values.push_back(values.front());
    CHECK_THROWS_MATCHES(leakage_states(values, kit.cell("nand2_1"), 1.8, "nand2_1 leakage"), ArcError,
                         MessageMatches(ContainsSubstring("gave 5 states")));
    CHECK_THROWS_AS(leakage_states({}, kit.cell("nand2_1"), 1.8, "nand2_1 leakage"), ArcError);
}

TEST_CASE("leakage_states: a state without its supply or a high input's current fails", "[liberty]") {
    const Kit kit = load_kit("sky130", default_kits_dir());
    for (const char* measure : {"supply_current", "input_current_a", "input_current_b", "output_level"}) {
        INFO("state A=1 B=1 without " << measure);
        auto values = leakage_values(1.8);
        values[3].erase(measure);
        CHECK_THROWS(leakage_states(values, kit.cell("nand2_1"), 1.8, "nand2_1 leakage"));
    }
}

// Grid misses

TEST_CASE("misses: just past the relative bound with the absolute one exceeded, above and below", "[liberty]") {
    // 2.5 % of 1 ns is 0.025 ns, far above the 0.001 ns absolute bound
    CHECK(misses(1.0, 1.0251, 0.025, 0.001));
    CHECK(misses(1.0, 0.9749, 0.025, 0.001));
    CHECK_FALSE(misses(1.0, 1.0249, 0.025, 0.001));
    CHECK_FALSE(misses(1.0, 0.9751, 0.025, 0.001));
    CHECK(misses(-1.0, -1.0251, 0.025, 0.001));
    CHECK_FALSE(misses(-1.0, -0.9751, 0.025, 0.001));
}

TEST_CASE("misses: just past the absolute bound with the relative one exceeded, above and below", "[liberty]") {
    // 2.5 % of 0.01 ns is 0.00025 ns, far below the 0.001 ns absolute bound
    CHECK(misses(0.01, 0.01101, 0.025, 0.001));
    CHECK(misses(0.01, 0.00899, 0.025, 0.001));
    CHECK_FALSE(misses(0.01, 0.01099, 0.025, 0.001));
    CHECK_FALSE(misses(0.01, 0.00901, 0.025, 0.001));
}

TEST_CASE("misses: an exact interpolation is no miss", "[liberty]") {
    CHECK_FALSE(misses(1.0, 1.0, 0.025, 0.001));
    CHECK_FALSE(misses(0.0, 0.0, 0.025, 0.001));
}

// First grid

TEST_CASE("log_grid: the ends are exactly low and high with an even ratio", "[liberty]") {
    const auto grid = log_grid(0.01, 1.5, 7);
    REQUIRE(grid.size() == 7);
    CHECK(grid.front() == 0.01);
    CHECK(grid.back() == 1.5);
    const double ratio = std::pow(150.0, 1.0 / 6.0);
    for (size_t k = 0; k + 1 < grid.size(); ++k) {
        INFO("interval " << k << ": " << grid[k] << " to " << grid[k + 1]);
        CHECK_THAT(grid[k + 1] / grid[k], WithinRel(ratio, 1e-5));
    }

    const auto pair = log_grid(0.0005, 0.3, 2);
    CHECK(pair == std::vector<double>{0.0005, 0.3});
}

TEST_CASE("log_grid: ends of more than six digits are kept whole", "[liberty]") {
    // inner points are rounded to six significant digits, the ends never
    const auto grid = log_grid(0.00123456789, 1.987654321, 5);
    REQUIRE(grid.size() == 5);
    CHECK(grid.front() == 0.00123456789);
    CHECK(grid.back() == 1.987654321);
    const double ratio = std::pow(1.987654321 / 0.00123456789, 0.25);
    for (size_t k = 0; k + 1 < grid.size(); ++k) CHECK_THAT(grid[k + 1] / grid[k], WithinRel(ratio, 1e-5));
}

TEST_CASE("log_grid: a non-positive low, a high at or below low, or one point fails", "[liberty]") {
    CHECK_THROWS_AS(log_grid(0.0, 1.5, 7), TableError);
    CHECK_THROWS_AS(log_grid(-0.01, 1.5, 7), TableError);
    CHECK_THROWS_AS(log_grid(1.5, 1.5, 7), TableError);
    CHECK_THROWS_AS(log_grid(1.5, 0.01, 7), TableError);
    CHECK_THROWS_AS(log_grid(0.01, 1.5, 1), TableError);
}

// Units

TEST_CASE("unit_scale: the kits' units in SI", "[liberty]") {
    CHECK(unit_scale({1, "ns"}, "time") == 1e-9);
    CHECK(unit_scale({1, "ps"}, "time") == 1e-12);
    CHECK(unit_scale({1, "pf"}, "capacitance") == 1e-12);
    CHECK(unit_scale({1, "ff"}, "capacitance") == 1e-15);
    CHECK(unit_scale({1, "nW"}, "power") == 1e-9);
    CHECK(unit_scale({1, "pW"}, "power") == 1e-12);
    CHECK(unit_scale({1, "V"}, "voltage") == 1.0);
    CHECK(unit_scale({1, "mA"}, "current") == 1e-3);
    CHECK(unit_scale({1, "uA"}, "current") == 1e-6);
    CHECK(unit_scale({1, "kohm"}, "resistance") == 1e3);
    CHECK_THAT(unit_scale({10, "ps"}, "time"), WithinRel(1e-11, 1e-15));
}

TEST_CASE("unit_scale: an unknown unit fails naming it", "[liberty]") {
    CHECK_THROWS_MATCHES(unit_scale({1, "furlong"}, "time"), LibertyError, MessageMatches(ContainsSubstring("furlong")));
    CHECK_THROWS_MATCHES(unit_scale({1, "Gs"}, "time"), LibertyError, MessageMatches(ContainsSubstring("1Gs")));
    CHECK_THROWS_MATCHES(unit_scale({1, "pf"}, "time"), LibertyError, MessageMatches(ContainsSubstring("1pf")));
    CHECK_THROWS_MATCHES(unit_scale({1, "ns"}, "charge"), LibertyError, MessageMatches(ContainsSubstring("charge")));
    CHECK_THROWS_AS(unit_scale({0, "ns"}, "time"), LibertyError);
}

// Header mismatches

TEST_CASE("header_mismatches: equal headers give none", "[liberty]") {
    CHECK(header_mismatches(distinct_header(), distinct_header()).empty());
}

TEST_CASE("header_mismatches: each threshold, the derate and each unit changed alone gives its line", "[liberty]") {
    const LibertyHeader kit = distinct_header();
    auto check_one = [&](const LibertyHeader& written, const std::string& name) {
        INFO("changed " << name);
        const auto lines = header_mismatches(written, kit);
        REQUIRE(lines.size() == 1);
        CHECK_THAT(lines.front(), Catch::Matchers::StartsWith(name + ":"));
    };

    for (const auto& field : threshold_fields) {
        LibertyHeader written = kit;
        written.*field.member += 1;
        check_one(written, field.name);
    }

    LibertyHeader derated = kit;
    derated.slew_derate_from_library = 1.0;
    check_one(derated, "slew_derate_from_library");

    // each unit by its scale and by its symbol
    for (const auto& field : compared_units) {
        LibertyHeader scaled = kit;
        (scaled.*field.member).scale = 10;
        check_one(scaled, field.name);
        LibertyHeader renamed = kit;
        (renamed.*field.member).unit = "m" + (renamed.*field.member).unit;
        check_one(renamed, field.name);
    }
}

TEST_CASE("header_mismatches: a changed current or pulling resistance unit gives its line",
          "[liberty]") {
    const LibertyHeader kit = distinct_header();
    for (const auto& field : {UnitField{"current_unit", &LibertyHeader::current_unit},
                              UnitField{"pulling_resistance_unit", &LibertyHeader::pulling_resistance_unit}}) {
        INFO("changed " << field.name);
        LibertyHeader written = kit;
        (written.*field.member).scale = 10;
        const auto lines = header_mismatches(written, kit);
        CHECK(lines.size() == 1);
        for (const auto& line : lines) CHECK_THAT(line, Catch::Matchers::StartsWith(std::string(field.name) + ":"));
    }
}

// Writer

TEST_CASE("state_condition: pins in the given order, a low pin negated", "[liberty]") {
    const std::map<std::string, bool> state = {{"A", true}, {"B", false}};
    CHECK(state_condition(state, {"A", "B"}) == "A&!B");
    CHECK(state_condition(state, {"B", "A"}) == "!B&A");
    CHECK(state_condition({{"A", false}, {"B", false}, {"C", true}}, {"C", "A", "B"}) == "C&!A&!B");
    CHECK(state_condition({{"A", true}, {"B", true}}, {"A", "B"}) == "A&B");
}

TEST_CASE("write_liberty: the first line names the run", "[liberty]") {
    const std::string text = write_liberty(small_library());
    const std::string first = text.substr(0, text.find('\n'));
    CHECK_THAT(first, ContainsSubstring("run \"liberty writer unit test\""));
}

TEST_CASE("write_liberty: the header reads back with every threshold and unit as given", "[liberty]") {
    const LibraryModel library = small_library();
    const fs::path file = write_library(library, "header");
    const LibertyHeader back = read_liberty_header(file);
    CHECK(back.library == "shift_lens_sky130_tt");
    CHECK(back.input_threshold_pct_rise == 45);
    CHECK(back.input_threshold_pct_fall == 55.5);
    CHECK(back.output_threshold_pct_rise == 47);
    CHECK(back.output_threshold_pct_fall == 53);
    CHECK(back.slew_lower_threshold_pct_rise == 10);
    CHECK(back.slew_lower_threshold_pct_fall == 15);
    CHECK(back.slew_upper_threshold_pct_rise == 85);
    CHECK(back.slew_upper_threshold_pct_fall == 90);
    CHECK(back.slew_derate_from_library == 0.5);
    const std::vector<std::pair<LibertyUnit, LibertyUnit>> units = {
        {back.time_unit, {1, "ns"}},        {back.voltage_unit, {1, "V"}},
        {back.current_unit, {100, "uA"}},   {back.capacitive_load_unit, {1, "ff"}},
        {back.leakage_power_unit, {1, "pW"}}, {back.pulling_resistance_unit, {1, "ohm"}},
    };
    for (const auto& [read, given] : units) {
        CHECK(read.scale == given.scale);
        CHECK(read.unit == given.unit);
    }
    CHECK(back.nom_voltage == 1.8);
    CHECK(back.nom_temperature == 25);
    CHECK(header_mismatches(back, library.header).empty());
}

TEST_CASE("write_liberty: the index span reads back as the grid's ends", "[liberty]") {
    const fs::path file = write_library(small_library(), "span");
    const IndexSpan span = read_index_span(file, "sky130_fd_sc_hd__nand2_1");
    CHECK(span.transition_min == 0.01);
    CHECK(span.transition_max == 1.5);
    CHECK(span.load_min == 0.5);
    CHECK(span.load_max == 20);
}

TEST_CASE("write_liberty: leakage states are written by state_condition in the pins' order", "[liberty]") {
    const std::string text = write_liberty(small_library());
    CHECK_THAT(text, ContainsSubstring("when : \"A&!B\";\n      value : 3.5;"));
    CHECK_THAT(text, ContainsSubstring("when : \"!A&B\";\n      value : 7.25;"));
    CHECK_THAT(text, ContainsSubstring("cell_leakage_power : 5.375;"));
}

TEST_CASE("write_liberty: timing_sense is written by each arc's sense", "[liberty]") {
    const std::string text = write_liberty(small_library());
    CHECK_THAT(related_group(text, "timing", "A"), ContainsSubstring("timing_sense : negative_unate;"));
    CHECK_THAT(related_group(text, "timing", "B"), ContainsSubstring("timing_sense : positive_unate;"));
}

TEST_CASE("write_liberty: every table holds its own values, a row for each index_1 point", "[liberty]") {
    const LibraryModel library = small_library();
    const std::string text = write_liberty(library);
    for (const auto& arc : library.cells.front().arcs) {
        INFO("arc from " << arc.pin);
        const std::string timing = related_group(text, "timing", arc.pin);
        const std::string power = related_group(text, "internal_power", arc.pin);
        check_table(written_table(timing, "cell_rise"), arc.cell_rise);
        check_table(written_table(timing, "cell_fall"), arc.cell_fall);
        check_table(written_table(timing, "rise_transition"), arc.rise_transition);
        check_table(written_table(timing, "fall_transition"), arc.fall_transition);
        check_table(written_table(power, "rise_power"), arc.rise_power);
        check_table(written_table(power, "fall_power"), arc.fall_power);
    }
}

TEST_CASE("write_liberty: pin capacitances and limits", "[liberty]") {
    const std::string text = write_liberty(small_library());
    CHECK_THAT(text, ContainsSubstring("pin (A) {\n      direction : input;\n      capacitance : 1.5;\n"
                                       "      rise_capacitance : 1.75;\n      fall_capacitance : 1.25;\n"
                                       "      max_transition : 1.5;"));
    CHECK_THAT(text, ContainsSubstring("pin (B) {\n      direction : input;\n      capacitance : 2.375;\n"
                                       "      rise_capacitance : 2.5;\n      fall_capacitance : 2.25;\n"));
    CHECK_THAT(text, ContainsSubstring("function : \"!(A&B)\";\n      max_capacitance : 20;"));
}

// Written headers against the kits' own

TEST_CASE("write_liberty: each kit's tt header is written unchanged", "[liberty]") {
    for (const std::string name : {"sky130", "sg13g2"}) {
        INFO("kit " << name);
        const Kit kit = load_kit(name, default_kits_dir());
        const LibertyHeader own = read_liberty_header(kit.corner("tt").liberty);
        LibraryModel library = small_library();
        library.kit = name;
        library.name = "shift_lens_" + name + "_tt";
        library.header = own;

        const LibertyHeader back = read_liberty_header(write_library(library, name + "-tt"));
        CHECK(header_mismatches(back, own).empty());
        CHECK(back.current_unit.scale == own.current_unit.scale);
        CHECK(back.current_unit.unit == own.current_unit.unit);
        CHECK(back.pulling_resistance_unit.scale == own.pulling_resistance_unit.scale);
        CHECK(back.pulling_resistance_unit.unit == own.pulling_resistance_unit.unit);

        // one threshold or the derate changed alone
        std::vector<NumberField> fields = threshold_fields;
        fields.push_back({"slew_derate_from_library", &LibertyHeader::slew_derate_from_library, &Thresholds::slew_derate});
        for (const auto& field : fields) {
            INFO("changed " << field.name);
            LibraryModel changed = library;
            double& value = changed.header.*field.member;
            value = std::string(field.name) == "slew_derate_from_library" ? 0.5 * value
                                                                          : (value > 50 ? value - 5 : value + 5);
            const auto lines =
                header_mismatches(read_liberty_header(write_library(changed, name + "-changed")), own);
            REQUIRE(lines.size() == 1);
            CHECK_THAT(lines.front(), Catch::Matchers::StartsWith(std::string(field.name) + ":"));
        }
    }
}

TEST_CASE("read_liberty_header: a header without thresholds fails naming each", "[liberty]") {
    const fs::path file = cases_dir / "liberty_header_no_thresholds.lib";
    const std::string message = error_of<LibertyError>([&] { read_liberty_header(file); });
    CHECK_THAT(message, ContainsSubstring(file.string()));
    for (const auto& field : threshold_fields)
        CHECK_THAT(message, ContainsSubstring(std::string(field.name) + " is missing"));
}

TEST_CASE("the Verilog model of a cell holds the minterms of its function", "[liberty]") {
    CellModel cell;
    cell.name = "nnmos_case";
    cell.short_name = "nnmos";
    cell.output = "Y";
    cell.function = "!A";
    cell.pins = {{"A", 0, 0}};
    std::cout << "writing the Verilog model of an inverter and of a two-input NOR\n";
    const std::string inverter = write_verilog_model(cell, {1, "ns"});
    CHECK_THAT(inverter, Catch::Matchers::ContainsSubstring("module nnmos_case (A, Y);"));
    CHECK_THAT(inverter, Catch::Matchers::ContainsSubstring("assign Y = ~A;"));
    CHECK_THAT(inverter, Catch::Matchers::ContainsSubstring("written by shift-lens liberty"));

    cell.function = "!(A|B)";
    cell.pins = {{"A", 0, 0}, {"B", 0, 0}};
    CHECK_THAT(write_verilog_model(cell, {1, "ns"}), Catch::Matchers::ContainsSubstring("assign Y = (~A & ~B);"));
    cell.function = "A^B";
    CHECK_THAT(write_verilog_model(cell, {1, "ns"}),
               Catch::Matchers::ContainsSubstring("assign Y = (~A & B) | (A & ~B);"));
    cell.function = "!(A&";
    CHECK_THROWS(write_verilog_model(cell, {1, "ns"}));

    // a path delay from the first entry of each table, rise before fall
    cell.function = "!A";
    cell.pins = {{"A", 0, 0}};
    ArcModel arc;
    arc.pin = "A";
    arc.cell_rise = {{0.01, 0.1}, {0.001, 0.01}, {{0.05203871, 0.09}, {0.07, 0.11}}};
    arc.cell_fall = {{0.01, 0.1}, {0.001, 0.01}, {{0.031, 0.06}, {0.05, 0.08}}};
    cell.arcs = {arc};
    const std::string timed = write_verilog_model(cell, {1, "ns"});
    CHECK_THAT(timed, Catch::Matchers::ContainsSubstring("`timescale 1ns / 1ps"));
    CHECK_THAT(timed, Catch::Matchers::ContainsSubstring("(A => Y) = (0.05204, 0.031);"));
    cell.arcs[0].cell_fall.values[0][0] = -0.004;
    CHECK_THROWS(write_verilog_model(cell, {1, "ns"}));
}

TEST_CASE("arc_values: a ratioed output is held to its own DC level, within 1 % of the swing each way",
          "[liberty]") {
    const Kit kit = load_kit("sky130", default_kits_dir());
    const MonitorCell& cell = kit.cell("nand2_1");
    const double vdd = 1.8;
    const ArcPoint point{0.24e-9, 10e-15};
    const Thresholds levels = unequal_ramps();
    std::cout << "holding run 6 of a ratioed nand2_1 to a low level of 0.113 V\n";

    // the input-rising run ends low at 6.3 % of the supply, as a ratioed pull-down leaves it
    const double low = 0.063 * vdd;
    for (double direction : {1.0, -1.0}) {
        ArcRuns runs = nand2_runs(vdd);
        runs.rising["final_level"] = low + direction * 0.0099 * vdd;
        CHECK_NOTHROW(arc_values(runs.rising, runs.falling, cell, "A", vdd, levels, point, "ratioed", 3, low, vdd));
        runs.rising["final_level"] = low + direction * 0.0101 * vdd;
        CHECK_THROWS_AS(arc_values(runs.rising, runs.falling, cell, "A", vdd, levels, point, "ratioed", 3, low, vdd),
                        ArcError);
    }

    // held to the rail, the same run fails
    ArcRuns runs = nand2_runs(vdd);
    runs.rising["final_level"] = low;
    CHECK_THROWS_AS(arc_values(runs.rising, runs.falling, cell, "A", vdd, levels, point, "ratioed", 3), ArcError);
}

TEST_CASE("arc_end_levels takes each end state's own DC level and fails on a missing state", "[liberty]") {
    const Kit kit = load_kit("sky130", default_kits_dir());
    const MonitorCell& cell = kit.cell("nand2_1");  // B tied high
    std::vector<LeakageState> states = {{{{"A", false}, {"B", false}}, 1e-12, 1.70, true},
                                        {{{"A", false}, {"B", true}}, 1e-12, 1.79, true},
                                        {{{"A", true}, {"B", false}}, 1e-12, 1.71, true},
                                        {{{"A", true}, {"B", true}}, 1e-12, 0.02, false}};
    auto [high, low] = arc_end_levels(states, cell, "A");
    CHECK(high == 0.02);
    CHECK(low == 1.79);
    std::reverse(states.begin(), states.end());
    std::tie(high, low) = arc_end_levels(states, cell, "A");
    CHECK(high == 0.02);
    CHECK(low == 1.79);
    states.erase(states.begin());  // drops A=1 B=1
    CHECK_THROWS_AS(arc_end_levels(states, cell, "A"), std::invalid_argument);
}

TEST_CASE("worst_splits keeps the intervals that missed by the most, in the axis's order", "[liberty]") {
    std::cout << "ranking four missed intervals for two points of room\n";
    CHECK(worst_splits({{0, 0.03}, {3, 0.09}, {5, 0.05}, {7, 0.04}}, 2) == std::vector<int>{3, 5});
    CHECK(worst_splits({{0, 0.09}, {3, 0.03}, {5, 0.04}, {7, 0.05}}, 2) == std::vector<int>{0, 7});
    CHECK(worst_splits({{0, 0.03}, {3, 0.09}}, 5) == std::vector<int>{0, 3});
    CHECK(worst_splits({{0, 0.03}, {3, 0.09}}, 0).empty());
    CHECK(worst_splits({{0, 0.03}, {3, 0.09}}, -2).empty());
    CHECK_THROWS_AS(worst_splits({{0, 0.03}, {3, std::nan("")}}, 1), std::invalid_argument);
}

TEST_CASE("grown_axis: an axis of 16 with four missed intervals reaches 20 points exactly", "[liberty]") {
    std::cout << "growing a 16-point axis by four midpoints\n";
    const std::vector<double> axis = log_grid(1, 1000, 16);
    const std::vector<double> grown = grown_axis(axis, {{1, 0.03}, {4, 0.09}, {9, 0.05}, {14, 0.04}}, 20);
    REQUIRE(grown.size() == 20);
    CHECK(std::is_sorted(grown.begin(), grown.end()));
    for (int i : {1, 4, 9, 14})
        CHECK(std::count(grown.begin(), grown.end(), 0.5 * (axis[i] + axis[i + 1])) == 1);
    for (double value : axis) CHECK(std::count(grown.begin(), grown.end(), value) == 1);
}

TEST_CASE("grown_axis: a fifth missed interval would pass the limit by one, so the least missed is left", "[liberty]") {
    std::cout << "growing a 16-point axis by five midpoints with room for four\n";
    const std::vector<double> axis = log_grid(1, 1000, 16);
    auto midpoint = [&](int i) { return 0.5 * (axis[i] + axis[i + 1]); };
    auto holds = [](const std::vector<double>& values, double value) {
        return std::find(values.begin(), values.end(), value) != values.end();
    };

    // The least missed interval last, then first in the axis's order
    const std::vector<double> first =
        grown_axis(axis, {{1, 0.03}, {4, 0.09}, {9, 0.05}, {12, 0.06}, {14, 0.02}}, 20);
    REQUIRE(first.size() == 20);
    CHECK_FALSE(holds(first, midpoint(14)));
    CHECK(holds(first, midpoint(1)));
    const std::vector<double> second =
        grown_axis(axis, {{1, 0.02}, {4, 0.09}, {9, 0.05}, {12, 0.06}, {14, 0.03}}, 20);
    REQUIRE(second.size() == 20);
    CHECK_FALSE(holds(second, midpoint(1)));
    CHECK(holds(second, midpoint(14)));
}

TEST_CASE("grown_axis: a full axis stays as it is, and one point short takes the worst midpoint", "[liberty]") {
    std::cout << "growing axes of 20 and 19 points\n";
    const std::vector<double> full = log_grid(1, 1000, 20);
    CHECK(grown_axis(full, {{3, 0.2}, {7, 0.1}}, 20) == full);
    CHECK(grown_axis(full, {}, 20) == full);
    const std::vector<double> short_one = log_grid(1, 1000, 19);
    const std::vector<double> grown = grown_axis(short_one, {{3, 0.1}, {7, 0.2}}, 20);
    REQUIRE(grown.size() == 20);
    CHECK(std::count(grown.begin(), grown.end(), 0.5 * (short_one[7] + short_one[8])) == 1);
    CHECK(std::count(grown.begin(), grown.end(), 0.5 * (short_one[3] + short_one[4])) == 0);
}

TEST_CASE("grown_axis: an interval outside the axis or an error that is not a number fails", "[liberty]") {
    const std::vector<double> axis = {1, 2, 4, 8};
    CHECK_THROWS_AS(grown_axis(axis, {{3, 0.1}}, 20), std::invalid_argument);
    CHECK_THROWS_AS(grown_axis(axis, {{-1, 0.1}}, 20), std::invalid_argument);
    CHECK_THROWS_AS(grown_axis(axis, {{1, std::nan("")}}, 20), std::invalid_argument);
    CHECK(grown_axis(axis, {{2, 0.1}}, 20) == std::vector<double>{1, 2, 4, 6, 8});
}

TEST_CASE("a cell whose midpoints still miss is left out of the written library and kept with its misses",
          "[liberty]") {
    std::cout << "leaving a cell with one miss out of a library of three\n";
    LibraryModel library = small_library();
    CellModel missing = library.cells.front();
    missing.name = "sky130_fd_sc_hd__nor2_1";
    missing.short_name = "nor2_1";
    missing.misses = {{"B", "cell_fall", 0.06, 10.25, 41.5, 44.0}};
    CellModel clean = library.cells.front();
    clean.name = "sky130_fd_sc_hd__inv_1";
    clean.short_name = "inv_1";
    library.cells = {library.cells.front(), missing, clean};

    leave_out_missing(library);
    REQUIRE(library.cells.size() == 2);
    CHECK(library.cells[0].short_name == "nand2_1");
    CHECK(library.cells[1].short_name == "inv_1");
    REQUIRE(library.left_out.size() == 1);
    const CellModel& left = library.left_out.front();
    CHECK(left.short_name == "nor2_1");
    REQUIRE(left.misses.size() == 1);
    CHECK(left.misses.front().pin == "B");
    CHECK(left.misses.front().table == "cell_fall");
    CHECK(left.misses.front().transition == 0.06);
    CHECK(left.misses.front().load == 10.25);
    CHECK(left.misses.front().simulated == 41.5);
    CHECK(left.misses.front().interpolated == 44.0);

    const std::string text = write_liberty(library);
    CHECK_THAT(text, ContainsSubstring("sky130_fd_sc_hd__inv_1"));
    CHECK_THAT(text, !ContainsSubstring("sky130_fd_sc_hd__nor2_1"));
}

TEST_CASE("a library whose cells all meet the bound keeps every cell", "[liberty]") {
    LibraryModel library = small_library();
    const std::string before = write_liberty(library);
    leave_out_missing(library);
    CHECK(library.left_out.empty());
    CHECK(library.cells.size() == 1);
    CHECK(write_liberty(library) == before);
}

TEST_CASE("seconds_a_run: sky130 inv_1's first round worked by hand", "[liberty]") {
    // 18.41 s for 338 runs, of which the leakage deck's 5.11 s is the model load: 13.30 s / 338
    CHECK_THAT(seconds_a_run(18.41, 1, 338, 5.11), WithinRel(0.039349, 1e-4));
    CHECK_THAT(seconds_a_run(2 * 18.41, 2, 676, 5.11), WithinRel(0.039349, 1e-4));
    CHECK(seconds_a_run(4.0, 1, 10, 5.11) == 0.0);
    CHECK_THROWS_AS(seconds_a_run(std::nan(""), 1, 338, 5.11), std::invalid_argument);
    CHECK_THROWS_AS(seconds_a_run(18.41, 1, 338, -1), std::invalid_argument);
    CHECK_THROWS_AS(seconds_a_run(18.41, 0, 338, 5.11), std::invalid_argument);
    CHECK_THROWS_AS(seconds_a_run(18.41, 1, 0, 5.11), std::invalid_argument);
}

TEST_CASE("deck_pieces: a deck just past its share is split in two, one at its share is not", "[liberty]") {
    std::cout << "splitting decks around a 30 s share with a 0.1 s load\n";
    CHECK(deck_pieces(29.9, 0.1, 30, 300) == 1);
    CHECK(deck_pieces(29.91, 0.1, 30, 300) == 2);

    // 101 s in shares of 30 s: four pieces of 26 s
    CHECK(deck_pieces(100, 1, 30, 300) == 4);
}

TEST_CASE("deck_pieces: a cell's round of one deck makes exactly one piece a worker", "[liberty]") {
    std::cout << "splitting a lone 80.2 s deck among 8 and 7 workers\n";
    CHECK(deck_pieces(80, 0.2, 80.2 / 8, 624) == 8);
    CHECK(deck_pieces(80, 0.2, 80.2 / 7, 624) == 7);
    CHECK(deck_pieces(80, 0.2, 80.2 / 8 * 0.999, 624) == 9);
}

TEST_CASE("deck_pieces: a piece's runs never take less than 20 model loads", "[liberty]") {
    std::cout << "splitting a 40 to 60 s deck with a 1 s load into 10 s shares\n";
    CHECK(deck_pieces(59.99, 1, 10, 300) == 2);
    CHECK(deck_pieces(60, 1, 10, 300) == 3);

    // a sky130 round of four 35 s decks on eight workers, each paying a 5 s load, is not split
    CHECK(deck_pieces(35, 5, 20, 272) == 1);
    CHECK(deck_pieces(35, 0, 20, 272) == 2);
}

TEST_CASE("deck_pieces: never more pieces than points, and a garbled time fails", "[liberty]") {
    CHECK(deck_pieces(100, 0.01, 5, 3) == 3);
    CHECK(deck_pieces(100, 0.01, 5, 1) == 1);
    CHECK_THROWS_AS(deck_pieces(std::nan(""), 1, 10, 300), std::invalid_argument);
    CHECK_THROWS_AS(deck_pieces(100, -1, 10, 300), std::invalid_argument);
    CHECK_THROWS_AS(deck_pieces(100, 1, 0, 300), std::invalid_argument);
    CHECK_THROWS_AS(deck_pieces(100, 1, std::numeric_limits<double>::infinity(), 300), std::invalid_argument);
    CHECK_THROWS_AS(deck_pieces(100, 1, 10, 0), std::invalid_argument);
}

TEST_CASE("piece_ranges: consecutive points in pieces that differ by at most one", "[liberty]") {
    using Ranges = std::vector<std::pair<int, int>>;
    CHECK(piece_ranges(169, 3) == Ranges{{0, 57}, {57, 113}, {113, 169}});
    CHECK(piece_ranges(8, 4) == Ranges{{0, 2}, {2, 4}, {4, 6}, {6, 8}});
    CHECK(piece_ranges(5, 5) == Ranges{{0, 1}, {1, 2}, {2, 3}, {3, 4}, {4, 5}});
    CHECK(piece_ranges(7, 1) == Ranges{{0, 7}});
    CHECK_THROWS_AS(piece_ranges(5, 6), std::invalid_argument);
    CHECK_THROWS_AS(piece_ranges(5, 0), std::invalid_argument);
    CHECK_THROWS_AS(piece_ranges(0, 1), std::invalid_argument);
}

TEST_CASE("starts_before: the earlier round first, then the costlier deck", "[liberty]") {
    CHECK(starts_before(1, 5.0, 2, 90.0));
    CHECK_FALSE(starts_before(2, 90.0, 1, 5.0));
    CHECK(starts_before(3, 40.0, 3, 12.5));
    CHECK_FALSE(starts_before(3, 12.5, 3, 40.0));
    CHECK_FALSE(starts_before(2, 7.0, 2, 7.0));
}

TEST_CASE("centre_splits_transition: the axis whose worse edge midpoint misses more, in either order", "[liberty]") {
    // the worse load-line edge, 3, beats the transition-line edges at 2, whichever load it lies on
    CHECK(centre_splits_transition(1, 3, 2, 2));
    CHECK(centre_splits_transition(3, 1, 2, 2));
    // and loses to a worse transition-line edge, whichever transition it lies on
    CHECK_FALSE(centre_splits_transition(2, 2, 1, 3));
    CHECK_FALSE(centre_splits_transition(2, 2, 3, 1));
    // equal: the transition axis
    CHECK(centre_splits_transition(2, 1, 1, 2));
    CHECK_THROWS_AS(centre_splits_transition(std::nan(""), 1, 1, 1), std::invalid_argument);
}

TEST_CASE("deck_cost: the model load and two runs a point, by hand", "[liberty]") {
    CHECK(deck_cost(5, 3.0, 0.25) == 5.5);
    // a first round: 5 points of two runs, each costing the cell's 12 devices
    CHECK(deck_cost(5, 0, 12) == 120);
    // more points, a dearer load or a dearer run start earlier
    CHECK(deck_cost(6, 3.0, 0.25) > deck_cost(5, 3.0, 0.25));
    CHECK(deck_cost(5, 3.5, 0.25) > deck_cost(5, 3.0, 0.25));
    CHECK(deck_cost(5, 3.0, 0.3) > deck_cost(5, 3.0, 0.25));
    CHECK_THROWS_AS(deck_cost(0, 1, 1), std::invalid_argument);
    CHECK_THROWS_AS(deck_cost(1, -1, 1), std::invalid_argument);
    CHECK_THROWS_AS(deck_cost(1, 1, std::nan("")), std::invalid_argument);
    CHECK(leakage_cost(4, 8) == 32);
    CHECK_THROWS_AS(leakage_cost(0, 8), std::invalid_argument);
}

TEST_CASE("count_deck: one deck, its runs, and ngspice time only for a deck that ran", "[liberty]") {
    LibraryCost cost;
    Job job;
    job.points = 14;
    JobResult ran;
    ran.seconds = 2.5;
    JobResult cached;
    cached.cached = true;
    cached.seconds = 7.0;
    count_deck(cost, job, ran);
    count_deck(cost, job, cached);
    count_deck(cost, job, ran);
    CHECK(cost.decks == 3);
    CHECK(cost.runs == 42);
    CHECK(cost.cached == 1);
    CHECK(cost.ngspice_seconds == 5.0);
}

TEST_CASE("most_overlapping: the most spans open at once, touching spans apart", "[liberty]") {
    CHECK(most_overlapping({}) == 0);
    CHECK(most_overlapping({{0, 1}}) == 1);
    CHECK(most_overlapping({{0, 1}, {1, 2}}) == 1);
    CHECK(most_overlapping({{1, 2}, {0, 1}}) == 1);
    CHECK(most_overlapping({{0, 3}, {1, 2}, {2.5, 4}}) == 2);
    CHECK(most_overlapping({{2.5, 4}, {1, 2}, {0, 3}, {0.5, 1.5}}) == 3);
    CHECK_THROWS_AS(most_overlapping({{2, 1}}), std::invalid_argument);
}
