// Netlist reader and gate-shift tests
#include "source_dir.hpp"
#include "kit/kit.hpp"
#include "netlist/netlist.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/generators/catch_generators.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <map>
#include <set>
#include <sstream>

using namespace shiftlens;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string cases_dir = (shiftlens::source_dir() / "tests" / "cases").string();

struct Source {
    std::string inner;
    std::string gate;
    std::string value;
};

// Checks a rewritten cell against its original and returns the counts it reports
GateShiftCounts check_rewrite(const Kit& kit, const std::string& cell_name) {
    const auto library = SubcktLibrary::read(kit.cell_spice);
    const Subckt& original = library.get(kit.cell(cell_name).subckt);

    GateShiftCounts counts;
    const std::string text = write_gate_shift(original, original.name + "_sh", kit.nmos, kit.pmos, "dvtn", "dvtp",
                                              &counts);
    INFO(text);

    // Parse the rewrite again
    const auto reread = SubcktLibrary::parse(text, "rewrite of " + cell_name);
    const Subckt& shifted = reread.get(original.name + "_sh");
    CHECK(shifted.ports == original.ports);
    REQUIRE(shifted.instances.size() == original.instances.size());

    // Index the added sources by their inner node
    std::map<std::string, Source> sources;
    for (const auto& line : shifted.other_lines) {
        std::istringstream words(line);
        std::string name;
        Source source;
        words >> name >> source.inner >> source.gate >> source.value;
        if (name.front() == 'V') sources[source.inner] = source;
    }
    CHECK(sources.size() == original.instances.size());

    // Check each gate goes through a source of the right sign
    std::set<std::string> inner_nodes;
    for (std::size_t i = 0; i < original.instances.size(); ++i) {
        const Instance& before = original.instances[i];
        const Instance& after = shifted.instances[i];
        CHECK(after.name == before.name);
        CHECK(after.model == before.model);
        CHECK(after.params == before.params);
        CHECK(after.nodes[0] == before.nodes[0]);
        CHECK(after.nodes[2] == before.nodes[2]);
        CHECK(after.nodes[3] == before.nodes[3]);
        CHECK(after.nodes[1] != before.nodes[1]);
        CHECK(inner_nodes.insert(after.nodes[1]).second);

        const auto source = sources.find(after.nodes[1]);
        REQUIRE(source != sources.end());
        CHECK(source->second.gate == before.nodes[1]);
        const bool is_nmos = before.model.find("nfet") != std::string::npos ||
                             before.model.find("nmos") != std::string::npos;
        CHECK(source->second.value == (is_nmos ? "{-dvtn}" : "{dvtp}"));
    }
    return counts;
}

}  // namespace

TEST_CASE("netlist: continuation lines and comments", "[netlist]") {
    const auto library = SubcktLibrary::read(cases_dir + "/netlist_small.spice");
    REQUIRE(library.has("PAIR"));
    REQUIRE(library.has("buf"));

    const Subckt& pair = library.get("pair");
    CHECK(pair.ports == std::vector<std::string>{"in", "out", "vdd", "vss"});
    CHECK(pair.header_params == std::vector<std::string>{"scale=1"});
    REQUIRE(pair.instances.size() == 2);
    CHECK(pair.instances[0].nodes == std::vector<std::string>{"out", "in", "vss", "vss"});
    CHECK(pair.instances[0].model == "nch");
    CHECK(pair.instances[0].params == std::vector<std::string>{"w=1u", "l=0.15u"});
    CHECK(pair.instances[1].params == std::vector<std::string>{"w=2u", "l=0.15u"});
    CHECK(pair.other_lines == std::vector<std::string>{"R1 out mid 10k"});

    const Subckt& buffer = library.get("BUF");
    CHECK(buffer.name == "Buf");
    CHECK(buffer.ports == std::vector<std::string>{"a_1#", "y#2", "VDD", "VSS"});
    CHECK(buffer.instances[0].model == "pair");
    CHECK(buffer.instances[0].params == std::vector<std::string>{"scale=2"});
    CHECK(buffer.instances[1].model == "pair");
    CHECK(buffer.instances[1].params.empty());
}

TEST_CASE("netlist: write_subckt round trip", "[netlist]") {
    const auto library = SubcktLibrary::read(cases_dir + "/netlist_small.spice");
    for (const char* name : {"pair", "Buf"}) {
        const Subckt& original = library.get(name);
        const auto text = write_subckt(original);
        const auto reread = SubcktLibrary::parse(text, "round trip");
        const Subckt& again = reread.get(name);
        CHECK(again.name == original.name);
        CHECK(again.ports == original.ports);
        CHECK(again.header_params == original.header_params);
        CHECK(again.other_lines == original.other_lines);
        REQUIRE(again.instances.size() == original.instances.size());
        for (std::size_t i = 0; i < again.instances.size(); ++i) {
            CHECK(again.instances[i].name == original.instances[i].name);
            CHECK(again.instances[i].nodes == original.instances[i].nodes);
            CHECK(again.instances[i].model == original.instances[i].model);
            CHECK(again.instances[i].params == original.instances[i].params);
        }
        CHECK(write_subckt(again) == text);
    }
}

TEST_CASE("netlist: gate-shift rewrite on both kits", "[netlist]") {
    const std::string kit_name = GENERATE(as<std::string>{}, "sky130", "sg13g2");
    const Kit kit = load_kit(kit_name, default_kits_dir());
    const auto nand = check_rewrite(kit, "nand4_1");
    CHECK(nand.nmos == 4);
    CHECK(nand.pmos == 4);
    const auto nor = check_rewrite(kit, "nor3_1");
    CHECK(nor.nmos == 3);
    CHECK(nor.pmos == 3);
}

TEST_CASE("netlist: model that is no transistor fails", "[netlist]") {
    const auto library = SubcktLibrary::read(cases_dir + "/netlist_small.spice");
    CHECK_THROWS_WITH(write_gate_shift(library.get("Buf"), "buf_sh", {"nch"}, {"pch"}),
                      ContainsSubstring("Xfirst") && ContainsSubstring("pair") && ContainsSubstring("Buf"));
    CHECK_NOTHROW(write_gate_shift(library.get("pair"), "pair_sh", {"nch"}, {"pch"}));
}

TEST_CASE("netlist: cell without transistors fails", "[netlist]") {
    const auto library = SubcktLibrary::parse(".subckt load a b\nR1 a b 1k\n.ends\n", "inline");
    CHECK_THROWS_AS(write_gate_shift(library.get("load"), "load_sh", {"nch"}, {"pch"}), NetlistError);
}

TEST_CASE("netlist: missing file fails", "[netlist]") {
    const std::string path = cases_dir + "/netlist_absent.spice";
    CHECK_THROWS_WITH(SubcktLibrary::read(path), ContainsSubstring(path));
}

TEST_CASE("netlist: unterminated or unnamed subckt fails", "[netlist]") {
    CHECK_THROWS_WITH(SubcktLibrary::read(cases_dir + "/netlist_unterminated.spice"),
                      ContainsSubstring("netlist_unterminated.spice:2"));
    CHECK_THROWS_WITH(SubcktLibrary::parse("* header\n\n.subckt\n.ends\n", "unnamed.spice"),
                      ContainsSubstring("unnamed.spice:3"));
    CHECK_THROWS_WITH(SubcktLibrary::parse(".subckt cell a\n.ends\n", "x").get("other"), ContainsSubstring("other"));
}
