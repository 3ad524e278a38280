// Deck template tests
#include "source_dir.hpp"
#include "deck/template.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>

using namespace shiftlens;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("template: placeholders are filled", "[template]") {
    const std::string text = "* @TITLE@\nVDD vdd 0 @VDD@\n.temp @TEMP_C@ @VDD@\n";
    const auto output = render(text, {{"TITLE", "ring"}, {"VDD", "1.8"}, {"TEMP_C", "25"}});
    CHECK(output == "* ring\nVDD vdd 0 1.8\n.temp 25 1.8\n");
}

TEST_CASE("template: placeholder without a value fails", "[template]") {
    CHECK_THROWS_AS(render("V1 a 0 @VDD@", {}, "ring.cir"), TemplateError);
    CHECK_THROWS_WITH(render("V1 a 0 @VDD@", {}, "ring.cir"),
                      ContainsSubstring("VDD") && ContainsSubstring("ring.cir"));
}

TEST_CASE("template: value without a placeholder fails", "[template]") {
    CHECK_THROWS_WITH(render("V1 a 0 @VDD@", {{"VDD", "1.2"}, {"STAGES", "7"}}, "ring.cir"),
                      ContainsSubstring("STAGES") && ContainsSubstring("ring.cir"));
}

TEST_CASE("template: other SPICE text passes unchanged", "[template]") {
    const std::string text = "Vsh a_277_47# g {-dvtn} $ note\nlet x = $var\n* ask x@y.org @ once @lower@ @9A@\n";
    CHECK(render(text, {}) == text);
    CHECK(render("mail x@y or @N@", {{"N", "3"}}) == "mail x@y or 3");
}

TEST_CASE("template: missing template file names its path", "[template]") {
    const auto path = default_decks_dir() / "no_such_deck.cir";
    CHECK_THROWS_WITH(load_template("no_such_deck.cir"), ContainsSubstring(path.string()));
}

TEST_CASE("template: file is read from SHIFTLENS_DECKS", "[template]") {
    const char* saved = std::getenv("SHIFTLENS_DECKS");
    const std::string previous = saved ? saved : "";
    setenv("SHIFTLENS_DECKS", (shiftlens::source_dir() / "tests" / "cases").c_str(), 1);
    std::string text;
    CHECK_NOTHROW(text = load_template("template_small.cir"));
    if (saved) setenv("SHIFTLENS_DECKS", previous.c_str(), 1);
    else unsetenv("SHIFTLENS_DECKS");
    CHECK(render(text, {{"TITLE", "supply"}, {"VDD", "1.2"}}) == "* supply\nVDD vdd 0 1.2\n");
}
