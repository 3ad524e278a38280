// Kit loading tests
#include "source_dir.hpp"
#include "kit/kit.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <string>

using namespace shiftlens;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::filesystem::path cases_dir = shiftlens::source_dir() / "tests" / "cases";

std::string load_error(const std::string& name, const std::filesystem::path& kits_dir,
                       const std::optional<std::filesystem::path>& pdk_root = std::nullopt) {
    try {
        load_kit(name, kits_dir, pdk_root);
    } catch (const KitError& error) {
        return error.what();
    }
    FAIL("kit " << name << " loaded but should have failed");
    return "";
}

void check_common(const Kit& kit) {
    CHECK(kit.corners.size() == 3);
    for (const char* name : {"inv_1", "nand2_1", "nand4_1", "nor2_1", "nor3_1"}) CHECK(kit.cell(name).name == name);
    CHECK(kit.library.size() >= 5);
    CHECK(kit.cell(kit.inverter).ties.empty());
    CHECK(kit.cell(kit.enable).ties.size() == 1);
    CHECK(kit.cell("nand4_1").ties.size() == 3);
    CHECK(kit.cell("nor3_1").ties.at("B") == Tie::Gnd);
    CHECK(std::filesystem::is_regular_file(kit.model_lib));
    CHECK(std::filesystem::is_regular_file(kit.cell_spice));
    CHECK_THROWS_WITH(kit.cell("nand9_1"), ContainsSubstring("nand9_1") && ContainsSubstring(kit.name));
    CHECK_THROWS_WITH(kit.corner("sf"), ContainsSubstring("sf"));
}

}  // namespace

TEST_CASE("kit: sky130 loads", "[kit]") {
    const Kit kit = load_kit("sky130", default_kits_dir());
    check_common(kit);
    CHECK(kit.signoff_kit == "sky130hd");
    CHECK(kit.osdi.empty());
    CHECK(kit.corner("ss").vdd == 1.60);
    CHECK(kit.corner("ff").temp == -40.0);
    CHECK(kit.supplies.size() == 4);
    CHECK(kit.cell("sky130_fd_sc_hd__nand4_1").name == "nand4_1");
}

TEST_CASE("kit: sg13g2 loads", "[kit]") {
    const Kit kit = load_kit("sg13g2", default_kits_dir());
    check_common(kit);
    CHECK(kit.signoff_kit == "ihp-sg13g2");
    CHECK(kit.osdi.size() == 4);
    for (const auto& file : kit.osdi) CHECK(std::filesystem::is_regular_file(file));
    CHECK(kit.corner("tt").section == "mos_tt");
    CHECK(kit.corner("ss").temp == 125.0);
    CHECK(kit.supplies.at("VSS") == Tie::Gnd);
    CHECK(kit.cell("SG13G2_NOR3_1").name == "nor3_1");
}

TEST_CASE("kit: unknown kit names the kit and the path", "[kit]") {
    const auto message = load_error("nokit", default_kits_dir());
    CHECK_THAT(message, ContainsSubstring("nokit"));
    CHECK_THAT(message, ContainsSubstring((default_kits_dir() / "nokit.toml").string()));
}

TEST_CASE("kit: missing key is named with its file", "[kit]") {
    const auto message = load_error("kit_missing_key", cases_dir);
    CHECK_THAT(message, ContainsSubstring("signoff_kit"));
    CHECK_THAT(message, ContainsSubstring("kit_missing_key.toml"));
}

TEST_CASE("kit: cell absent from the cell library is named", "[kit]") {
    const auto message = load_error("kit_missing_cell", cases_dir);
    CHECK_THAT(message, ContainsSubstring("nand7_1"));
}

TEST_CASE("kit: garbled TOML fails", "[kit]") {
    const auto message = load_error("kit_garbled", cases_dir);
    CHECK_THAT(message, ContainsSubstring("kit_garbled.toml"));
}

TEST_CASE("kit: wrong PDK root names the missing file", "[kit]") {
    const auto root = std::filesystem::temp_directory_path() / "shiftlens_no_pdk_here";
    REQUIRE_FALSE(std::filesystem::exists(root));
    const auto message = load_error("sky130", default_kits_dir(), root);
    CHECK_THAT(message, ContainsSubstring((root / "sky130A/libs.tech/combined/sky130.lib.spice").string()));
}

TEST_CASE("kit: unset PDK_ROOT fails", "[kit]") {
    const char* saved = std::getenv("PDK_ROOT");
    REQUIRE(saved != nullptr);
    const std::string value = saved;
    unsetenv("PDK_ROOT");
    const auto message = load_error("sky130", default_kits_dir());
    setenv("PDK_ROOT", value.c_str(), 1);
    CHECK_THAT(message, ContainsSubstring("PDK_ROOT"));
}

TEST_CASE("kit: every cell's function and inputs are read", "[kit]") {
    const auto kit = load_kit("sky130", default_kits_dir());
    CHECK(kit.cell("nand4_1").function == "!(A&B&C&D)");
    CHECK(kit.cell("nand4_1").inputs == std::vector<std::string>{"A", "B", "C", "D"});
    CHECK(kit.cell("inv_1").inputs == std::vector<std::string>{"A"});
    CHECK(std::filesystem::is_regular_file(kit.cell_lef));
    CHECK(kit.corner("tt").liberty.filename() == "sky130_fd_sc_hd__tt_025C_1v80.lib");
}

TEST_CASE("kit: a cell without a function fails, naming the key", "[kit]") {
    const auto message = load_error("kit_missing_function", cases_dir);
    CHECK_THAT(message, ContainsSubstring("function"));
    CHECK_THAT(message, ContainsSubstring("kit_missing_function.toml"));
}

TEST_CASE("kit: a function that does not parse fails, naming the cell", "[kit]") {
    const auto message = load_error("kit_garbled_function", cases_dir);
    CHECK_THAT(message, ContainsSubstring("nand4_1"));
    CHECK_THAT(message, ContainsSubstring("!(A&B&C&D"));
}

TEST_CASE("kit: a function whose sense contradicts the inverting ring pin fails", "[kit]") {
    const auto message = load_error("kit_wrong_sense", cases_dir);
    CHECK_THAT(message, ContainsSubstring("nand2_1"));
    CHECK_THAT(message, ContainsSubstring("positive_unate"));
}

TEST_CASE("kit: an own cell reads from its own netlist and is kept as nnmos", "[kit]") {
    const auto kit = load_kit("kit_own_cell", cases_dir);
    const MonitorCell& cell = kit.cell("nnmos");
    CHECK(cell.name == "nnmos_case");
    CHECK(cell.own);
    CHECK(cell.area == 5.0);
    CHECK(cell.candidate == "nnmos");
    CHECK(cell.restorer == std::vector<std::string>{"XR0"});
    CHECK(cell.spice.filename() == "own_nnmos.sp");
    CHECK(std::filesystem::is_regular_file(cell.spice));
    CHECK(kit.cell("nand2_1").spice == kit.cell_spice);
    CHECK(kit.library == std::vector<std::string>{"inv_1", "nand2_1", "nnmos"});
}

TEST_CASE("kit: an own cell with a device outside the standard cells' types is refused by name", "[kit]") {
    const auto message = load_error("kit_own_lvt", cases_dir);
    CHECK_THAT(message, ContainsSubstring("XN1"));
    CHECK_THAT(message, ContainsSubstring("sky130_fd_pr__nfet_01v8_lvt"));
    CHECK_THAT(message, ContainsSubstring("nnmos_case"));
}

TEST_CASE("kit: an own cell whose netlist is missing or garbled fails", "[kit]") {
    const auto missing = load_error("kit_own_missing", cases_dir);
    CHECK_THAT(missing, ContainsSubstring("own_nnmos_absent.sp"));
    CHECK_THAT(missing, ContainsSubstring("does not exist"));
    const auto garbled = load_error("kit_own_garbled", cases_dir);
    CHECK_THAT(garbled, ContainsSubstring("own_nnmos_garbled.sp"));
    CHECK_THAT(garbled, ContainsSubstring("nnmos_case"));
}

TEST_CASE("kit: a kept ppmos must be a ppmos candidate", "[kit]") {
    const auto message = load_error("kit_own_not_candidate", cases_dir);
    CHECK_THAT(message, ContainsSubstring("chosen.ppmos"));
    CHECK_THAT(message, ContainsSubstring("nnmos_case"));
}
