// Liberty and LEF reader tests
#include "source_dir.hpp"
#include "liberty/reader.hpp"

#include "failures.hpp"
#include "synthetic.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

using namespace shiftlens;
using namespace shiftlens::testing;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;

namespace {

namespace fs = std::filesystem;

const fs::path cases_dir = source_dir() / "tests" / "cases";

const std::string sky130_lib = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const std::string sky130_lef = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
const std::string sg13g2_lib = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
const std::string sg13g2_lef = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";

// A kit file under $PDK_ROOT
fs::path kit_file(const std::string& relative) {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr) FAIL("PDK_ROOT is not set, so the kit file " << relative << " cannot be read");
    const fs::path file = fs::path(root) / relative;
    if (!fs::is_regular_file(file)) FAIL(file.string() << " is not a file, so PDK_ROOT does not hold the kit");
    return file;
}

std::string header_error(const fs::path& file) {
    return error_of<LibertyError>([&] { read_liberty_header(file); });
}

std::string span_error(const fs::path& file, const std::string& cell) {
    return error_of<LibertyError>([&] { read_index_span(file, cell); });
}

std::string area_error(const fs::path& lef, const std::string& macro) {
    return error_of<LefError>([&] { read_macro_area(lef, macro); });
}

void check_unit(const LibertyUnit& unit, double scale, const std::string& symbol) {
    CHECK(unit.scale == scale);
    CHECK(unit.unit == symbol);
}

// A complete header inside an open library group, on lines 1 to 19, so that a tail begins on line 20
const std::string open_header = "library (ends_in_tail) {\n"
                                "  delay_model : table_lookup;\n"
                                "  time_unit : 1ns;\n"
                                "  voltage_unit : 1V;\n"
                                "  current_unit : 1mA;\n"
                                "  capacitive_load_unit (1, pf);\n"
                                "  leakage_power_unit : 1nW;\n"
                                "  pulling_resistance_unit : 1kohm;\n"
                                "  input_threshold_pct_rise : 50;\n"
                                "  input_threshold_pct_fall : 50;\n"
                                "  output_threshold_pct_rise : 50;\n"
                                "  output_threshold_pct_fall : 50;\n"
                                "  slew_lower_threshold_pct_rise : 20;\n"
                                "  slew_lower_threshold_pct_fall : 20;\n"
                                "  slew_upper_threshold_pct_rise : 80;\n"
                                "  slew_upper_threshold_pct_fall : 80;\n"
                                "  slew_derate_from_library : 1;\n"
                                "  nom_process : 1;\n"
                                "  nom_temperature : 25;\n";

// A text that the file ends with, exactly as written, and the error it must give
struct Ending {
    std::string what;
    std::string tail;     // follows open_header, with no newline added
    int line;             // of the error
    std::string message;  // after "file:line: "
};

// Writes each ending after the open header and requires both readers to fail with its message
void check_endings(const std::string& group, const std::vector<Ending>& endings) {
    const fs::path folder = scratch_folder("liberty-reader", group);
    REQUIRE(std::count(open_header.begin(), open_header.end(), '\n') == 19);
    for (size_t k = 0; k < endings.size(); ++k) {
        const Ending& ending = endings[k];
        INFO("the file ends " << ending.what);
        const fs::path file = folder / ("ending-" + std::to_string(k) + ".lib");
        std::ofstream(file, std::ios::binary) << open_header << ending.tail;
        REQUIRE(fs::file_size(file) == open_header.size() + ending.tail.size());
        const std::string expected = file.string() + ":" + std::to_string(ending.line) + ": " + ending.message;
        CHECK_THAT(header_error(file), ContainsSubstring(expected));
        CHECK_THAT(span_error(file, "nokit_inv"), ContainsSubstring(expected));
    }
}

}  // namespace

// Headers

// Both kits measure delay at 50 % and transition between 20 % and 80 %, with derate 1
void check_kit_thresholds(const LibertyHeader& header) {
    CHECK(header.input_threshold_pct_rise == 50);
    CHECK(header.input_threshold_pct_fall == 50);
    CHECK(header.output_threshold_pct_rise == 50);
    CHECK(header.output_threshold_pct_fall == 50);
    CHECK(header.slew_lower_threshold_pct_rise == 20);
    CHECK(header.slew_lower_threshold_pct_fall == 20);
    CHECK(header.slew_upper_threshold_pct_rise == 80);
    CHECK(header.slew_upper_threshold_pct_fall == 80);
    CHECK(header.slew_derate_from_library == 1);
}

TEST_CASE("liberty reader: sky130 tt header", "[liberty_reader]") {
    const auto header = read_liberty_header(kit_file(sky130_lib));
    CHECK(header.library == "sky130_fd_sc_hd__tt_025C_1v80");
    check_kit_thresholds(header);
    check_unit(header.time_unit, 1, "ns");
    check_unit(header.voltage_unit, 1, "V");
    check_unit(header.current_unit, 1, "mA");
    check_unit(header.capacitive_load_unit, 1, "pf");
    check_unit(header.leakage_power_unit, 1, "nW");
    check_unit(header.pulling_resistance_unit, 1, "kohm");
    CHECK(header.nom_voltage == 1.8);
    CHECK(header.nom_temperature == 25);
    CHECK(header.nom_process == 1);
}

TEST_CASE("liberty reader: sg13g2 tt header", "[liberty_reader]") {
    const auto header = read_liberty_header(kit_file(sg13g2_lib));
    CHECK(header.library == "sg13g2_stdcell_typ_1p20V_25C");
    check_kit_thresholds(header);
    check_unit(header.time_unit, 1, "ns");
    check_unit(header.voltage_unit, 1, "V");
    check_unit(header.current_unit, 1, "uA");
    check_unit(header.capacitive_load_unit, 1, "pf");
    check_unit(header.leakage_power_unit, 1, "pW");
    check_unit(header.pulling_resistance_unit, 1, "kohm");
    CHECK(header.nom_voltage == 1.2);
    CHECK(header.nom_temperature == 25);
    CHECK(header.nom_process == 1);
}

TEST_CASE("liberty reader: each threshold of a small header lands in its own field", "[liberty_reader]") {
    const auto header = read_liberty_header(cases_dir / "liberty_header_small.lib");
    CHECK(header.library == "header_small");
    CHECK(header.input_threshold_pct_rise == 45);
    CHECK(header.input_threshold_pct_fall == 55.5);
    CHECK(header.output_threshold_pct_rise == 47);
    CHECK(header.output_threshold_pct_fall == 53);
    CHECK(header.slew_lower_threshold_pct_rise == 10);
    CHECK(header.slew_lower_threshold_pct_fall == 15);
    CHECK(header.slew_upper_threshold_pct_rise == 85);
    CHECK(header.slew_upper_threshold_pct_fall == 90);
    CHECK(header.slew_derate_from_library == 0.5);
    check_unit(header.time_unit, 10, "ps");
    check_unit(header.voltage_unit, 1, "V");
    check_unit(header.current_unit, 100, "uA");
    check_unit(header.capacitive_load_unit, 1, "ff");
    check_unit(header.leakage_power_unit, 1, "pW");
    check_unit(header.pulling_resistance_unit, 1, "ohm");
    CHECK(header.nom_voltage == 0.9);
    CHECK(header.nom_temperature == -40);
    CHECK(header.nom_process == 1.1);
}

TEST_CASE("liberty reader: a header without slew_lower_threshold_pct_rise fails naming it", "[liberty_reader]") {
    const auto file = cases_dir / "liberty_header_no_slew_lower_rise.lib";
    const auto message = header_error(file);
    CHECK_THAT(message, ContainsSubstring(file.string()));
    CHECK_THAT(message, ContainsSubstring("slew_lower_threshold_pct_rise is missing"));
}

TEST_CASE("liberty reader: a header without slew_derate_from_library fails naming it", "[liberty_reader]") {
    const auto file = cases_dir / "liberty_header_no_derate.lib";
    const auto message = header_error(file);
    CHECK_THAT(message, ContainsSubstring(file.string()));
    CHECK_THAT(message, ContainsSubstring("slew_derate_from_library is missing"));
}

TEST_CASE("liberty reader: a threshold written as a word fails naming it", "[liberty_reader]") {
    const auto file = cases_dir / "liberty_header_eighty.lib";
    const auto message = header_error(file);
    CHECK_THAT(message, ContainsSubstring(file.string()));
    CHECK_THAT(message, ContainsSubstring("slew_upper_threshold_pct_fall is 'eighty'"));
}

TEST_CASE("liberty reader: thresholds and the derate just past their limits fail", "[liberty_reader]") {
    const auto file = cases_dir / "liberty_header_past_limits.lib";
    const auto message = header_error(file);
    CHECK_THAT(message, ContainsSubstring(file.string()));
    CHECK_THAT(message, ContainsSubstring("input_threshold_pct_fall is 100.001"));
    CHECK_THAT(message, ContainsSubstring("output_threshold_pct_fall is -0.001"));
    CHECK_THAT(message, ContainsSubstring("slew_derate_from_library is 1.001"));

    // 0 and 100 % are allowed
    CHECK_THAT(message, !ContainsSubstring("input_threshold_pct_rise"));
    CHECK_THAT(message, !ContainsSubstring("output_threshold_pct_rise"));
}

TEST_CASE("liberty reader: a slew derate of 0 fails", "[liberty_reader]") {
    const auto file = cases_dir / "liberty_header_derate_zero.lib";
    const auto message = header_error(file);
    CHECK_THAT(message, ContainsSubstring(file.string()));
    CHECK_THAT(message, ContainsSubstring("slew_derate_from_library is 0"));
}

TEST_CASE("liberty reader: garbled units and a repeated attribute fail, each named", "[liberty_reader]") {
    const auto file = cases_dir / "liberty_header_garbled_units.lib";
    const auto message = header_error(file);
    CHECK_THAT(message, ContainsSubstring(file.string()));
    CHECK_THAT(message, ContainsSubstring("time_unit is 'ns'"));
    CHECK_THAT(message, ContainsSubstring("current_unit is '1'"));
    CHECK_THAT(message, ContainsSubstring("voltage_unit should read"));
    CHECK_THAT(message, ContainsSubstring("capacitive_load_unit should give"));
    CHECK_THAT(message, ContainsSubstring("leakage_power_unit is '0nW'"));
    CHECK_THAT(message, ContainsSubstring("nom_voltage is given again"));
    CHECK_THAT(message, !ContainsSubstring("pulling_resistance_unit"));
}

TEST_CASE("liberty reader: a syntax error fails naming the file and the line", "[liberty_reader]") {
    const auto file = cases_dir / "liberty_syntax_garbled.lib";
    const auto message = header_error(file);
    CHECK_THAT(message, ContainsSubstring(file.string() + ":5:"));
    CHECK_THAT(message, ContainsSubstring("input_threshold_pct_rise of line 4 should end with ';'"));
}

// Ends of the text and line continuations

TEST_CASE("liberty reader: comments right after a value and after the library group are read", "[liberty_reader]") {
    const auto file = cases_dir / "liberty_trailing_comment.lib";
    CHECK(read_liberty_header(file).nom_voltage == 1.8);
    CHECK_THAT(span_error(file, "nokit_inv"), ContainsSubstring("cell nokit_inv is not in the library"));
}

TEST_CASE("liberty reader: a lone slash after the library group fails naming its line", "[liberty_reader]") {
    const auto file = cases_dir / "liberty_ends_in_slash.lib";
    const std::string expected = file.string() + ":23: '/' follows the library group of line 2, which must end the file";
    CHECK_THAT(header_error(file), ContainsSubstring(expected));
    CHECK_THAT(span_error(file, "nokit_inv"), ContainsSubstring(expected));
}

TEST_CASE("liberty reader: a backslash that ends the file fails naming its line", "[liberty_reader]") {
    const auto file = cases_dir / "liberty_ends_in_backslash.lib";
    const std::string expected = file.string() + ":21: a backslash at the end of the file";
    CHECK_THAT(header_error(file), ContainsSubstring(expected));
    CHECK_THAT(span_error(file, "nokit_inv"), ContainsSubstring(expected));
}

TEST_CASE("liberty reader: a backslash before a colon on the same line fails naming its line", "[liberty_reader]") {
    const auto file = cases_dir / "liberty_backslash_before_colon.lib";
    const std::string expected = file.string() + ":21: a backslash before ':', which does not end the line";
    CHECK_THAT(header_error(file), ContainsSubstring(expected));
    CHECK_THAT(span_error(file, "nokit_inv"), ContainsSubstring(expected));
}

// Each text below ends the file exactly, with no newline after it, so that a read past the last
// character shows under the sanitizers and the libstdc++ assertions

TEST_CASE("liberty reader: a file that ends inside a quoted string fails naming the string's line",
          "[liberty_reader]") {
    const std::string unclosed = "a string that is never closed";
    check_endings("quoted", {
        {"right after an opening quote", "  nom_voltage : \"", 20, unclosed},
        {"inside a string", "  nom_voltage : \"1.8", 20, unclosed},
        {"right after a backslash in a string", "  nom_voltage : \"1.8\\", 20, unclosed},
        {"right after a string's only character, a backslash", "  nom_voltage : \"\\", 20, unclosed},
        {"after a quote escaped by a backslash", "  nom_voltage : \"1.8\\\"", 20, unclosed},
        {"after an escaped backslash", "  nom_voltage : \"1.8\\\\", 20, unclosed},
        {"on the line after a backslash and newline in a string", "  nom_voltage : \"1.8\\\n", 20, unclosed},
        {"in a string of two lines", "  nom_voltage : \"1.8\n  2.0", 20, unclosed},
        {"in a string after the library group", "}\n\"note\\", 21, unclosed},
        {"after a closed string without its ';'", "  nom_voltage : \"1.8\"", 20,
         "nom_voltage of line 20 should end with ';', not the end of the file"},
        {"after a closed string after the library group", "}\n\"note\"", 21,
         "\"note\" follows the library group of line 1, which must end the file"},
    });
}

TEST_CASE("liberty reader: a file that ends at or inside a comment fails naming its line", "[liberty_reader]") {
    const std::string unclosed = "a comment that is never closed";
    check_endings("comment", {
        {"after a slash that might open a comment", "  /", 20,
         "/ should be followed by ':' or '(', not the end of the file"},
        {"after a slash in a value", "  nom_voltage : 1.8 /", 20,
         "nom_voltage of line 20 should end with ';', not the end of the file"},
        {"right after a comment's opening", "  /*", 20, unclosed},
        {"inside a comment", "  /* note", 20, unclosed},
        {"after a comment's star", "  /* note *", 20, unclosed},
        {"inside a comment of two lines", "  /* note\n  more", 20, unclosed},
        {"in a comment after a value", "  nom_voltage : 1.8; /* note", 20, unclosed},
        {"in a comment after the library group", "}\n/* note", 21, unclosed},
        {"in a comment after a string of two lines", "  nom_voltage : \"1.8\n  2.0\";\n  /* note", 22,
         unclosed},
        {"in a comment after a string continued by a backslash", "  nom_voltage : \"1.8\\\n  2.0\";\n  /* note", 22,
         unclosed},
        {"after a closed comment inside the library group", "  /* note */", 20,
         "the file ends inside the library group of line 1"},
        {"after a closed comment of two lines", "  /* note\n  more */", 21,
         "the file ends inside the library group of line 1"},
    });
}

TEST_CASE("liberty reader: a file that ends after a backslash or in a statement fails naming what is missing",
          "[liberty_reader]") {
    const std::string backslash = "a backslash at the end of the file, with no line after it";
    check_endings("statement", {
        {"right after a backslash", "  nom_voltage : 1.8;\\", 20, backslash},
        {"after a backslash and blanks", "  nom_voltage : 1.8;\\ \t\r", 20, backslash},
        {"on the line after a backslash and newline", "  nom_voltage : 1.8;\\\n", 21,
         "the file ends inside the library group of line 1"},
        {"after an attribute's name", "  nom_voltage", 20,
         "nom_voltage should be followed by ':' or '(', not the end of the file"},
        {"after an attribute's colon", "  nom_voltage :", 20,
         "nom_voltage of line 20 should end with ';', not the end of the file"},
        {"inside a complex attribute's arguments", "  unit_pair (1, pf", 20,
         "the arguments of unit_pair should end with ')', not the end of the file"},
        {"after a complex attribute's arguments", "  unit_pair (1, pf)", 20,
         "unit_pair (...) should be followed by ';' or '{', not the end of the file"},
    });
}

TEST_CASE("liberty reader: a missing file fails naming it", "[liberty_reader]") {
    const auto file = cases_dir / "nokit_missing.lib";
    REQUIRE_FALSE(fs::exists(file));
    CHECK_THAT(header_error(file), ContainsSubstring(file.string()));
    CHECK_THAT(span_error(file, "inv_1"), ContainsSubstring(file.string()));
    CHECK_THAT(area_error(cases_dir / "nokit_missing.lef", "inv_1"),
               ContainsSubstring((cases_dir / "nokit_missing.lef").string()));
}

// Index spans of the kits

TEST_CASE("liberty reader: sky130 inv_1 index span leaves out the power tables", "[liberty_reader]") {
    const auto span = read_index_span(kit_file(sky130_lib), "sky130_fd_sc_hd__inv_1");
    CHECK(span.transition_min == 0.01);
    CHECK(span.transition_max == 1.5);
    CHECK(span.load_min == 0.0005);

    // The power tables end at 0.1812843 pF, the timing tables at 0.181284 pF
    CHECK(span.load_max == 0.181284);
}

TEST_CASE("liberty reader: sky130 nor3_1 index span", "[liberty_reader]") {
    const auto span = read_index_span(kit_file(sky130_lib), "sky130_fd_sc_hd__nor3_1");
    CHECK(span.transition_min == 0.01);
    CHECK(span.transition_max == 1.5);
    CHECK(span.load_min == 0.0005);
    CHECK(span.load_max == 0.052195);
}

TEST_CASE("liberty reader: sg13g2 nand4_1 index span", "[liberty_reader]") {
    const auto span = read_index_span(kit_file(sg13g2_lib), "sg13g2_nand4_1");
    CHECK(span.transition_min == 0.0186);
    CHECK(span.transition_max == 2.5074);
    CHECK(span.load_min == 0.001);
    CHECK(span.load_max == 0.3);
}

TEST_CASE("liberty reader: a cell that is not in the library fails naming it", "[liberty_reader]") {
    CHECK_THAT(span_error(kit_file(sky130_lib), "sky130_fd_sc_hd__nokit_1"),
               ContainsSubstring("cell sky130_fd_sc_hd__nokit_1 is not in the library"));
    CHECK_THAT(span_error(kit_file(sg13g2_lib), "sg13g2_nokit_1"),
               ContainsSubstring("cell sg13g2_nokit_1 is not in the library"));
    CHECK_THAT(span_error(cases_dir / "liberty_spans_small.lib", "span_a"),
               ContainsSubstring("cell span_a is not in the library"));
}

TEST_CASE("liberty reader: the sky130 Liberty is scanned to its end within two seconds", "[liberty_reader]") {
    const auto file = kit_file(sky130_lib);
    const auto start = std::chrono::steady_clock::now();
    span_error(file, "sky130_fd_sc_hd__nokit_1");
    const std::chrono::duration<double> elapsed = std::chrono::steady_clock::now() - start;
    std::cout << "liberty reader: scanned " << file.filename().string() << " in " << elapsed.count() << " s\n";
    CHECK(elapsed.count() < 2.0);
}

// Index spans of the small Liberty

TEST_CASE("liberty reader: least and greatest indices on different tables, in both orders", "[liberty_reader]") {
    const auto file = cases_dir / "liberty_spans_small.lib";

    const auto forward = read_index_span(file, "span_ab");
    CHECK(forward.transition_min == 0.011);
    CHECK(forward.transition_max == 1.23);
    CHECK(forward.load_min == 0.0012);
    CHECK(forward.load_max == 0.077);

    const auto backward = read_index_span(file, "span_ba");
    CHECK(backward.transition_min == 0.012);
    CHECK(backward.transition_max == 1.24);
    CHECK(backward.load_min == 0.0013);
    CHECK(backward.load_max == 0.078);
}

TEST_CASE("liberty reader: a cell is found by its exact name", "[liberty_reader]") {
    const auto span = read_index_span(cases_dir / "liberty_spans_small.lib", "span_ab_2");
    CHECK(span.transition_min == 0.2);
    CHECK(span.transition_max == 0.4);
    CHECK(span.load_min == 0.01);
    CHECK(span.load_max == 0.02);
}

TEST_CASE("liberty reader: a table without its own index takes its template's", "[liberty_reader]") {
    const auto span = read_index_span(cases_dir / "liberty_spans_small.lib", "span_template");
    CHECK(span.transition_min == 0.05);
    CHECK(span.transition_max == 0.6);
    CHECK(span.load_min == 0.004);
    CHECK(span.load_max == 0.04);
}

TEST_CASE("liberty reader: a template with the load as variable_1 is read by its variables", "[liberty_reader]") {
    const auto span = read_index_span(cases_dir / "liberty_spans_small.lib", "span_load_first");
    CHECK(span.transition_min == 0.06);
    CHECK(span.transition_max == 0.7);
    CHECK(span.load_min == 0.002);
    CHECK(span.load_max == 0.03);
}

TEST_CASE("liberty reader: a table whose template is missing or gives no index fails naming it",
          "[liberty_reader]") {
    const auto file = cases_dir / "liberty_spans_small.lib";

    const auto missing = span_error(file, "span_missing_template");
    CHECK_THAT(missing, ContainsSubstring(file.string()));
    CHECK_THAT(missing, ContainsSubstring("cell span_missing_template"));
    CHECK_THAT(missing, ContainsSubstring("template missing_3x3 is not an lu_table_template"));

    const auto empty = span_error(file, "span_empty_template");
    CHECK_THAT(empty, ContainsSubstring("cell span_empty_template"));
    CHECK_THAT(empty, ContainsSubstring("nor its template no_index gives index_2"));
}

TEST_CASE("liberty reader: a template without a transition and a load variable fails", "[liberty_reader]") {
    const auto message = span_error(cases_dir / "liberty_spans_small.lib", "span_one_dim");
    CHECK_THAT(message, ContainsSubstring("cell span_one_dim"));
    CHECK_THAT(message, ContainsSubstring("the variables of template transition_only are not"));
}

TEST_CASE("liberty reader: an unreadable index fails naming the cell", "[liberty_reader]") {
    const auto file = cases_dir / "liberty_spans_small.lib";
    const auto message = span_error(file, "span_garbled");
    CHECK_THAT(message, ContainsSubstring(file.string()));
    CHECK_THAT(message, ContainsSubstring("cell span_garbled, cell_fall"));
    CHECK_THAT(message, ContainsSubstring("'fast'"));
}

TEST_CASE("liberty reader: a cell without transition tables fails naming the table", "[liberty_reader]") {
    const auto message = span_error(cases_dir / "liberty_spans_small.lib", "span_no_transition");
    CHECK_THAT(message, ContainsSubstring("cell span_no_transition has no rise_transition table"));
}

TEST_CASE("liberty reader: a file that ends inside a cell fails", "[liberty_reader]") {
    const auto file = cases_dir / "liberty_truncated.lib";
    const auto message = span_error(file, "cut_inv");
    CHECK_THAT(message, ContainsSubstring(file.string()));
    CHECK_THAT(message, ContainsSubstring("the file ends inside the timing group of line 11"));
}

// LEF areas

TEST_CASE("lef reader: inv_1 areas of both kits", "[liberty_reader]") {
    CHECK_THAT(read_macro_area(kit_file(sky130_lef), "sky130_fd_sc_hd__inv_1"), WithinRel(1.38 * 2.72, 1e-12));
    CHECK_THAT(read_macro_area(kit_file(sky130_lef), "sky130_fd_sc_hd__inv_1"), WithinRel(3.7536, 1e-12));
    CHECK_THAT(read_macro_area(kit_file(sg13g2_lef), "sg13g2_inv_1"), WithinRel(5.4432, 1e-12));
}

TEST_CASE("lef reader: a macro is found by its exact name", "[liberty_reader]") {
    const auto lef = cases_dir / "lef_small.lef";
    CHECK_THAT(read_macro_area(lef, "cell_a"), WithinRel(3.75, 1e-12));
    CHECK_THAT(read_macro_area(lef, "cell_a_2"), WithinRel(81.0, 1e-12));
    CHECK_THAT(read_macro_area(lef, "tiny"), WithinRel(2e-6, 1e-12));
}

TEST_CASE("lef reader: a missing macro fails naming it", "[liberty_reader]") {
    const auto lef = kit_file(sky130_lef);
    CHECK_THAT(area_error(lef, "sky130_fd_sc_hd__nokit_1"),
               ContainsSubstring(lef.string() + ": macro sky130_fd_sc_hd__nokit_1 is not in the LEF"));
    CHECK_THAT(area_error(kit_file(sg13g2_lef), "sg13g2_nokit_1"),
               ContainsSubstring("macro sg13g2_nokit_1 is not in the LEF"));

    // A property definition is not a macro
    CHECK_THAT(area_error(cases_dir / "lef_small.lef", "DesignType"),
               ContainsSubstring("macro DesignType is not in the LEF"));
}

TEST_CASE("lef reader: garbled SIZE lines fail naming the macro", "[liberty_reader]") {
    const auto lef = cases_dir / "lef_small.lef";
    for (const std::string macro : {"zero_width", "no_by", "word_height", "joined_semicolon"}) {
        INFO(macro);
        const auto message = area_error(lef, macro);
        CHECK_THAT(message, ContainsSubstring(lef.string()));
        CHECK_THAT(message, ContainsSubstring("macro " + macro + ": SIZE"));
    }
    CHECK_THAT(area_error(lef, "no_size"), ContainsSubstring("macro no_size: the macro has no SIZE"));
    CHECK_THAT(area_error(lef, "two_sizes"), ContainsSubstring("macro two_sizes: a second SIZE"));
    CHECK_THAT(area_error(lef, "unclosed"), ContainsSubstring("macro unclosed: MACRO begins before"));
    CHECK_THAT(area_error(lef, "unended"), ContainsSubstring("macro unended: the file ends before END unended"));
}
