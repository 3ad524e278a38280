// Liberty function strings, their truth tables and timing senses
#include "logic/function.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace shiftlens;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

using State = std::map<std::string, bool>;

// Compare eval with expected, listed in the order of input_vectors(pins)
void check_truth_table(const std::string& text, const std::vector<std::string>& pins,
                       const std::vector<int>& expected) {
    INFO("function " << text);
    BoolFunction function = BoolFunction::parse(text);
    auto vectors = input_vectors(pins);
    REQUIRE(vectors.size() == expected.size());
    for (size_t k = 0; k < vectors.size(); ++k) {
        INFO("input vector " << k);
        CHECK(function.eval(vectors[k]) == bool(expected[k]));
    }
}

Sense sense_of(const std::string& text, const std::vector<std::string>& pins, const std::string& pin) {
    return timing_sense(BoolFunction::parse(text), pins, pin);
}

}  // namespace

TEST_CASE("input_vectors counts up with the first pin as the most significant bit", "[function]") {
    std::vector<State> two = {{{"A", false}, {"B", false}},
                              {{"A", false}, {"B", true}},
                              {{"A", true}, {"B", false}},
                              {{"A", true}, {"B", true}}};
    CHECK(input_vectors({"A", "B"}) == two);
    CHECK(input_vectors({"B", "A"}).at(1) == State{{"A", true}, {"B", false}});
    CHECK(input_vectors({}) == std::vector<State>{State{}});
}

TEST_CASE("input_vectors takes up to 16 distinct pins and refuses 17 or a repeated pin", "[function]") {
    std::vector<std::string> pins;
    for (int k = 0; k < 16; ++k) pins.push_back("P" + std::to_string(k));
    auto vectors = input_vectors(pins);
    CHECK(vectors.size() == 65536);
    CHECK(vectors.back().at("P15"));

    pins.push_back("P16");
    CHECK_THROWS_MATCHES(input_vectors(pins), FunctionError, MessageMatches(ContainsSubstring("17 pins")));
    CHECK_THROWS_MATCHES(input_vectors({"A", "B", "A"}), FunctionError, MessageMatches(ContainsSubstring("pin A")));
}

TEST_CASE("every function of the kits evaluates to its truth table", "[function]") {
    check_truth_table("(!A)", {"A"}, {1, 0});
    check_truth_table("!A", {"A"}, {1, 0});
    check_truth_table("!(A&B)", {"A", "B"}, {1, 1, 1, 0});
    check_truth_table("A B", {"A", "B"}, {0, 0, 0, 1});
    // ABCD from 0000 to 1111
    check_truth_table("!(A&B&C&D)", {"A", "B", "C", "D"}, {1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0});
    check_truth_table("!(A|B|C)", {"A", "B", "C"}, {1, 0, 0, 0, 0, 0, 0, 0});
    // ABS from 000 to 111
    check_truth_table("(A&!S)|(B&S)", {"A", "B", "S"}, {0, 0, 0, 1, 1, 0, 1, 1});
}

TEST_CASE("NOT binds tightest, then AND, then XOR, then OR", "[function]") {
    // A | (B & C), where (A | B) & C would give 0 at 100 and 110
    check_truth_table("A|B&C", {"A", "B", "C"}, {0, 0, 0, 1, 1, 1, 1, 1});
    // (!A) & B, where !(A & B) would give 1 1 1 0
    check_truth_table("!A&B", {"A", "B"}, {0, 1, 0, 0});
    // (A ^ B) | C, where A ^ (B | C) would give 0 at 101 and 111
    check_truth_table("A^B|C", {"A", "B", "C"}, {0, 1, 1, 1, 1, 1, 0, 1});
    // A ^ (B & C), where (A ^ B) & C would give 0 at 100 and 110
    check_truth_table("A^B&C", {"A", "B", "C"}, {0, 0, 0, 1, 1, 1, 1, 0});
    check_truth_table("A^B", {"A", "B"}, {0, 1, 1, 0});
    check_truth_table("A'", {"A"}, {1, 0});
    // A & (!B), where !(A & B) would give 1 1 1 0
    check_truth_table("A&B'", {"A", "B"}, {0, 0, 1, 0});
    check_truth_table("(A|B)'", {"A", "B"}, {1, 0, 0, 0});
    check_truth_table("A''", {"A"}, {0, 1});
    // a space is an AND, and binds tighter than OR
    check_truth_table("A B|C", {"A", "B", "C"}, {0, 1, 0, 1, 0, 1, 1, 1});
    check_truth_table("A !B", {"A", "B"}, {0, 0, 1, 0});
    check_truth_table("A*B+C", {"A", "B", "C"}, {0, 1, 0, 1, 0, 1, 1, 1});
    check_truth_table("A&1|0", {"A"}, {0, 1});
    check_truth_table("  A_1 ^ b2  ", {"A_1", "b2"}, {0, 1, 1, 0});
}

TEST_CASE("variables lists pin names in the order of their first appearance, without constants", "[function]") {
    CHECK(BoolFunction::parse("(A&!S)|(B&S)").variables() == std::vector<std::string>{"A", "S", "B"});
    CHECK(BoolFunction::parse("A&1|0").variables() == std::vector<std::string>{"A"});
    CHECK(BoolFunction::parse("!(A&B)").text() == "!(A&B)");
}

TEST_CASE("timing_sense of nand2, nor3 and inv is negative_unate on every pin", "[function]") {
    for (std::string pin : {"A", "B"}) CHECK(sense_of("!(A&B)", {"A", "B"}, pin) == Sense::Negative);
    for (std::string pin : {"A", "B", "C"}) CHECK(sense_of("!(A|B|C)", {"A", "B", "C"}, pin) == Sense::Negative);
    CHECK(sense_of("!A", {"A"}, "A") == Sense::Negative);
    CHECK(sense_name(Sense::Negative) == "negative_unate");
}

TEST_CASE("timing_sense of an AND2 is positive_unate and of an XOR non_unate", "[function]") {
    for (std::string pin : {"A", "B"}) {
        CHECK(sense_of("A&B", {"A", "B"}, pin) == Sense::Positive);
        CHECK(sense_of("A^B", {"A", "B"}, pin) == Sense::Non);
    }
    CHECK(sense_name(Sense::Positive) == "positive_unate");
    CHECK(sense_name(Sense::Non) == "non_unate");
}

TEST_CASE("timing_sense of a mux2 is positive_unate on A and B and non_unate on S", "[function]") {
    std::vector<std::string> pins = {"A", "B", "S"};
    CHECK(sense_of("(A&!S)|(B&S)", pins, "A") == Sense::Positive);
    CHECK(sense_of("(A&!S)|(B&S)", pins, "B") == Sense::Positive);
    CHECK(sense_of("(A&!S)|(B&S)", pins, "S") == Sense::Non);
}

TEST_CASE("sensitizing_states of nand4 pin A is exactly B=1, C=1, D=1", "[function]") {
    auto states = sensitizing_states(BoolFunction::parse("!(A&B&C&D)"), {"A", "B", "C", "D"}, "A");
    CHECK(states == std::vector<State>{{{"B", true}, {"C", true}, {"D", true}}});
}

TEST_CASE("sensitizing_states of nor3 pin B is exactly A=0, C=0", "[function]") {
    auto states = sensitizing_states(BoolFunction::parse("!(A|B|C)"), {"A", "B", "C"}, "B");
    CHECK(states == std::vector<State>{{{"A", false}, {"C", false}}});
}

TEST_CASE("sensitizing_states of mux2 pin A is S=0 with B low and high", "[function]") {
    auto states = sensitizing_states(BoolFunction::parse("(A&!S)|(B&S)"), {"A", "B", "S"}, "A");
    CHECK(states == std::vector<State>{{{"B", false}, {"S", false}}, {{"B", true}, {"S", false}}});
}

TEST_CASE("parse refuses garbled text, naming the text and the position", "[function]") {
    auto refused = [](const std::string& text, const std::string& what) {
        INFO("function " << text);
        CHECK_THROWS_MATCHES(BoolFunction::parse(text), FunctionError,
                             MessageMatches(ContainsSubstring("\"" + text + "\"") && ContainsSubstring(what)));
    };
    refused("", "missing operand before the end of the text at position 1");
    refused("   ", "missing operand before the end of the text at position 4");
    refused("!(A&B", "'(' at position 2 is not closed");
    refused("A&", "missing operand before the end of the text at position 3");
    refused("A#B", "unexpected character '#' at position 2");
    refused("A)", "')' with no '(' at position 2");
    refused("(A)(B)", "expected an operator before '(' at position 4");
    refused("A&|B", "missing operand before '|' at position 3");
    refused("()", "missing operand before ')' at position 2");
    refused("!", "missing operand before the end of the text at position 2");
    refused("'A", "missing operand before ''' at position 1");
    refused("2", "'2' at position 1 is neither a pin name nor 0 or 1");
    refused("1A", "'1A' at position 1");
    refused("A-B", "unexpected character '-' at position 2");
    refused("A[0]", "unexpected character '[' at position 2");
}

TEST_CASE("parse takes text of up to 1000 characters and refuses 1001", "[function]") {
    // 999 NOTs of A are !A
    BoolFunction longest = BoolFunction::parse(std::string(999, '!') + "A");
    CHECK(longest.eval({{"A", false}}));

    CHECK_THROWS_MATCHES(BoolFunction::parse(std::string(1000, '!') + "A"), FunctionError,
                         MessageMatches(ContainsSubstring("1001 characters")));
}

TEST_CASE("eval names a pin that has no value", "[function]") {
    BoolFunction nand = BoolFunction::parse("!(A&B)");
    CHECK_THROWS_MATCHES(nand.eval({{"A", true}}), FunctionError,
                         MessageMatches(ContainsSubstring("pin B") && ContainsSubstring("!(A&B)")));
    // A low decides the output, and the missing B is refused all the same
    CHECK_THROWS_AS(nand.eval({{"A", false}}), FunctionError);
    CHECK(nand.eval({{"A", true}, {"B", true}, {"C", true}}) == false);
}

TEST_CASE("timing_sense and sensitizing_states refuse a pin or a variable that is not among the pins", "[function]") {
    BoolFunction nand = BoolFunction::parse("!(A&B)");

    CHECK_THROWS_MATCHES(timing_sense(nand, {"A", "B"}, "C"), FunctionError,
                         MessageMatches(ContainsSubstring("pin C")));
    CHECK_THROWS_MATCHES(sensitizing_states(nand, {"A", "B"}, "C"), FunctionError,
                         MessageMatches(ContainsSubstring("pin C")));

    CHECK_THROWS_MATCHES(timing_sense(nand, {"A"}, "A"), FunctionError,
                         MessageMatches(ContainsSubstring("uses B")));
    CHECK_THROWS_MATCHES(sensitizing_states(nand, {"A"}, "A"), FunctionError,
                         MessageMatches(ContainsSubstring("uses B")));
}

TEST_CASE("timing_sense and sensitizing_states refuse a pin the output does not depend on", "[function]") {
    CHECK_THROWS_MATCHES(timing_sense(BoolFunction::parse("!A"), {"A", "B"}, "B"), FunctionError,
                         MessageMatches(ContainsSubstring("does not depend on pin B")));
    CHECK_THROWS_MATCHES(sensitizing_states(BoolFunction::parse("!A"), {"A", "B"}, "B"), FunctionError,
                         MessageMatches(ContainsSubstring("does not depend on pin B")));
    CHECK_THROWS_MATCHES(timing_sense(BoolFunction::parse("A|!A"), {"A"}, "A"), FunctionError,
                         MessageMatches(ContainsSubstring("does not depend on pin A")));
    CHECK_THROWS_MATCHES(timing_sense(BoolFunction::parse("1"), {"A"}, "A"), FunctionError,
                         MessageMatches(ContainsSubstring("does not depend on pin A")));
}
