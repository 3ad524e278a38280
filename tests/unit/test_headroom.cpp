// Transient headroom of nnmos and ppmos candidates
#include "deck/chain.hpp"
#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "source_dir.hpp"
#include "study/headroom.hpp"
#include "failures.hpp"
#include "synthetic.hpp"
#include "text_edit.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <tuple>

using namespace shiftlens;
using namespace shiftlens::testing;
namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

fs::path case_file(const std::string& name) { return source_dir() / "tests" / "cases" / name; }

// A candidate as the kit file would list it, on a netlist of tests/cases
MonitorCell candidate(const std::string& role, const std::string& subckt, const std::string& file,
                      std::vector<std::string> restorer) {
    MonitorCell cell;
    cell.name = subckt;
    cell.subckt = subckt;
    cell.ring_pin = "A";
    cell.output_pin = "Y";
    cell.inputs = {"A"};
    cell.function = "!A";
    cell.spice = case_file(file);
    cell.own = true;
    cell.candidate = role;
    cell.topology = "test netlist";
    cell.restorer = std::move(restorer);
    return cell;
}

MonitorCell small_nnmos() { return candidate("nnmos", "headroom_nnmos", "headroom_nnmos_sg13g2.sp", {"XP_R"}); }

Tolerance kept_setting() { return tolerance("default-5p"); }

// One run's values as the pool gives them
JobResult result_of(const PointValues& values) {
    JobResult result;
    result.name = "sg13g2/ss/made_up/default-5p/headroom";
    result.ok = true;
    result.points = {values};
    return result;
}

PointValues crossing_values() {
    return {{"sense", 1},          {"vm", 0.5},         {"td_rise", 200e-12},  {"td_fall", 240e-12},
            {"t_launch", 15e-9},   {"t_end", 20.05e-9}, {"start_level", 0.05}, {"reach", 0.9},
            {"crossed", 1},        {"t_x", 15.3e-9},    {"level", 0.83},       {"whole_end", 19.9e-9},
            {"whole_t_x", 15.1e-9}, {"whole_level", 0.95}};
}

Headroom simulated(const Kit& kit, const MonitorCell& cell, const std::string& folder) {
    Pool pool = scratch_pool(scratch_folder("headroom", folder));
    const auto results = pool.run({headroom_job(kit, cell, kept_setting())});
    return headroom_from(results.at(0));
}

// Points $SHIFTLENS_KITS at a folder while it lives
class KitsFolder {
public:
    explicit KitsFolder(const fs::path& folder) {
        const char* before = std::getenv("SHIFTLENS_KITS");
        if (before) before_ = before;
        had_ = before != nullptr;
        setenv("SHIFTLENS_KITS", folder.c_str(), 1);
    }
    ~KitsFolder() {
        if (had_)
            setenv("SHIFTLENS_KITS", before_.c_str(), 1);
        else
            unsetenv("SHIFTLENS_KITS");
    }

private:
    bool had_ = false;
    std::string before_;
};

}  // namespace

TEST_CASE("meets_headroom keeps 0.2 V and more and refuses less", "[headroom]") {
    CHECK_FALSE(meets_headroom(0.1999));
    CHECK(meets_headroom(0.2001));
    CHECK(meets_headroom(headroom_limit_v));
    CHECK_FALSE(meets_headroom(-0.3));
    CHECK_FALSE(meets_headroom(std::nan("")));
}

TEST_CASE("the headroom is taken past Vm in the own edge's direction", "[headroom]") {
    // nnmos: the rising output, V - Vm
    Headroom rising = headroom_from(result_of(crossing_values()));
    CHECK_FALSE(rising.miss);
    CHECK(std::abs(rising.td_s - 220e-12) < 1e-18);
    REQUIRE(rising.crossing_s);
    CHECK(*rising.crossing_s == 15.3e-9);
    CHECK(std::abs(rising.headroom_v - 0.33) < 1e-12);
    CHECK(std::abs(rising.whole_headroom_v - 0.45) < 1e-12);

    // ppmos: the falling output, Vm - V
    PointValues falling_values = crossing_values();
    falling_values["sense"] = -1;
    falling_values["start_level"] = 0.95;
    falling_values["reach"] = 0.1;
    falling_values["level"] = 0.2;
    falling_values["whole_level"] = 0.3;
    Headroom falling = headroom_from(result_of(falling_values));
    CHECK(std::abs(falling.headroom_v - 0.3) < 1e-12);
    CHECK(std::abs(falling.whole_headroom_v - 0.2) < 1e-12);
}

TEST_CASE("an output that never crosses Vm is a miss with its farthest level less Vm", "[headroom]") {
    PointValues values = crossing_values();
    values["crossed"] = 0;
    values["reach"] = 0.42;
    values["level"] = 0.42;
    values["t_x"] = values["t_end"];
    Headroom missed = headroom_from(result_of(values));
    CHECK(missed.miss);
    CHECK_FALSE(missed.crossing_s);
    CHECK(std::abs(missed.headroom_v - (0.42 - 0.5)) < 1e-12);
    CHECK_FALSE(meets_headroom(missed.headroom_v));

    // a miss whose farthest level passed Vm contradicts itself
    values["reach"] = 0.6;
    CHECK_THAT(error_of<JobError>([&] { headroom_from(result_of(values)); }),
               ContainsSubstring("made_up") && ContainsSubstring("reports no crossing"));
}

TEST_CASE("a failed headroom run, an unset measurement or a wrong flag fails naming the deck", "[headroom]") {
    JobResult failed;
    failed.name = "sg13g2/ss/made_up/default-5p/headroom";
    failed.error = "deck sg13g2/ss/made_up/default-5p/headroom failed: measurement t_launch is unset at point 0";
    CHECK_THAT(error_of<JobError>([&] { headroom_from(failed); }), ContainsSubstring("made_up/default-5p/headroom"));

    PointValues unset = crossing_values();
    unset.erase("level");
    CHECK_THAT(error_of<JobError>([&] { headroom_from(result_of(unset)); }),
               ContainsSubstring("made_up") && ContainsSubstring("level is unset"));

    PointValues flag = crossing_values();
    flag["crossed"] = 0.5;
    CHECK_THAT(error_of<JobError>([&] { headroom_from(result_of(flag)); }), ContainsSubstring("crossed is 0.5"));

    PointValues late = crossing_values();
    late["t_x"] = 19.9e-9;
    CHECK_THAT(error_of<JobError>([&] { headroom_from(result_of(late)); }), ContainsSubstring("past the half period"));

    PointValues whole_late = crossing_values();
    whole_late["whole_t_x"] = 19.8e-9;
    CHECK_THAT(error_of<JobError>([&] { headroom_from(result_of(whole_late)); }),
               ContainsSubstring("whole stage") && ContainsSubstring("past the half period"));

    PointValues early = crossing_values();
    early["start_level"] = 0.7;
    CHECK_THAT(error_of<JobError>([&] { headroom_from(result_of(early)); }), ContainsSubstring("already past Vm"));
}

TEST_CASE("a candidate device outside the kit's standard-cell types is refused by instance and model",
          "[headroom]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    MonitorCell lvt = candidate("nnmos", "headroom_lvt", "headroom_lvt_sky130.sp", {"X2"});
    CHECK_THAT(error_of<HeadroomError>([&] { headroom_job(kit, lvt, kept_setting()); }),
               ContainsSubstring("instance X0") && ContainsSubstring("sky130_fd_pr__nfet_01v8_lvt") &&
                   ContainsSubstring("headroom_lvt"));
}

TEST_CASE("a missing or garbled candidate netlist fails", "[headroom]") {
    Kit kit = load_kit("sg13g2", default_kits_dir());

    MonitorCell missing = candidate("nnmos", "headroom_missing", "headroom_missing.sp", {"XP_R"});
    CHECK_THAT(error_of<HeadroomError>([&] { headroom_job(kit, missing, kept_setting()); }),
               ContainsSubstring("cannot read SPICE file") && ContainsSubstring("headroom_missing.sp"));

    MonitorCell open = candidate("nnmos", "headroom_no_ends", "headroom_no_ends.sp", {"XP_R"});
    CHECK_THAT(error_of<HeadroomError>([&] { headroom_job(kit, open, kept_setting()); }),
               ContainsSubstring("headroom_no_ends.sp") && ContainsSubstring("has no .ends"));

    MonitorCell unparsed = candidate("nnmos", "headroom_unparsed", "headroom_unparsed.sp", {"XP_R"});
    CHECK_THAT(error_of<HeadroomError>([&] { headroom_job(kit, unparsed, kept_setting()); }),
               ContainsSubstring("headroom_unparsed.sp:4") && ContainsSubstring("XN_DN") &&
                   ContainsSubstring("has no model"));
}

TEST_CASE("a restorer that the netlist lacks or that is of the own type is refused", "[headroom]") {
    Kit kit = load_kit("sg13g2", default_kits_dir());

    MonitorCell absent = candidate("nnmos", "headroom_nnmos", "headroom_nnmos_sg13g2.sp", {"XP_GONE"});
    CHECK_THAT(error_of<HeadroomError>([&] { headroom_job(kit, absent, kept_setting()); }),
               ContainsSubstring("restorer XP_GONE is not an instance"));

    MonitorCell own = candidate("nnmos", "headroom_nnmos", "headroom_nnmos_sg13g2.sp", {"XN_UP"});
    CHECK_THAT(error_of<HeadroomError>([&] { headroom_job(kit, own, kept_setting()); }),
               ContainsSubstring("restorer XN_UP has model sg13_lv_nmos"));

    MonitorCell none = candidate("nnmos", "headroom_nnmos", "headroom_nnmos_sg13g2.sp", {});
    CHECK_THAT(error_of<HeadroomError>([&] { headroom_job(kit, none, kept_setting()); }),
               ContainsSubstring("names no restorer"));

    MonitorCell plain = small_nnmos();
    plain.candidate = "";
    CHECK_THAT(error_of<HeadroomError>([&] { headroom_job(kit, plain, kept_setting()); }),
               ContainsSubstring("no nnmos or ppmos candidate"));
}

TEST_CASE("the headroom deck shifts only the own type by +50 mV at the slow corner", "[headroom]") {
    Kit kit = load_kit("sg13g2", default_kits_dir());
    Job nnmos = headroom_job(kit, small_nnmos(), kept_setting());
    CHECK(nnmos.name == "sg13g2/ss/headroom_nnmos/default-5p/headroom");
    CHECK_THAT(nnmos.deck, ContainsSubstring(".param dvtn=0.05 dvtp=0\n"));
    CHECK_THAT(nnmos.deck, ContainsSubstring("mos_ss"));
    CHECK_THAT(nnmos.deck, ContainsSubstring(".temp 125"));
    CHECK_THAT(nnmos.deck, ContainsSubstring("Xs5 n4 n5 vdd 0 stripped_headroom_nnmos"));
    CHECK_THAT(nnmos.deck, ContainsSubstring("Xs4 n3 n4 vdd 0 whole_headroom_nnmos"));

    MonitorCell ppmos = candidate("ppmos", "headroom_ppmos", "headroom_ppmos_sg13g2.sp", {"XN_R"});
    CHECK_THAT(headroom_job(kit, ppmos, kept_setting()).deck, ContainsSubstring(".param dvtn=0 dvtp=0.05\n"));
}

TEST_CASE("the headroom of the small SG13G2 nnmos equals a hand-written deck's", "[headroom][ngspice]") {
    Kit kit = load_kit("sg13g2", default_kits_dir());
    Pool pool = scratch_pool(scratch_folder("headroom", "hand"));

    // The hand deck needs only the model path of this machine
    std::string deck = read_text(case_file("headroom_sg13g2_hand.sp"));
    const auto marker = deck.find("MODEL_LIB");
    REQUIRE(marker != std::string::npos);
    deck.replace(marker, 9, kit.model_lib.string());
    Job hand;
    hand.name = "sg13g2/ss/headroom_nnmos/hand";
    hand.deck = deck;
    hand.spiceinit = kit_spiceinit(kit);
    hand.measures = {"hand_vm", "hand_td", "hand_t_x", "hand_level", "hand_whole_level"};

    const auto results = pool.run({headroom_job(kit, small_nnmos(), kept_setting()), hand});
    const Headroom product = headroom_from(results.at(0));
    const PointValues written = results.at(1).values().at(0);
    const double hand_headroom = written.at("hand_level") - written.at("hand_vm");
    std::cout << fmt::format("headroom_nnmos: Vm {:.4f} V (hand {:.4f}), td {:.1f} ps (hand {:.1f}), level {:.4f} V "
                             "(hand {:.4f}), headroom {:.4f} V (hand {:.4f}), whole stage {:.4f} V (hand {:.4f})\n",
                             product.vm_v, written.at("hand_vm"), product.td_s * 1e12, written.at("hand_td") * 1e12,
                             product.level_v, written.at("hand_level"), product.headroom_v, hand_headroom,
                             product.whole_level_v, written.at("hand_whole_level"));

    REQUIRE_FALSE(product.miss);
    CHECK(std::abs(product.vm_v - written.at("hand_vm")) < 2e-3);
    CHECK(std::abs(product.td_s - written.at("hand_td")) < 0.05 * written.at("hand_td"));
    CHECK(std::abs(*product.crossing_s - written.at("hand_t_x")) < 5e-12);
    CHECK(std::abs(product.level_v - written.at("hand_level")) < 0.02);
    CHECK(std::abs(product.headroom_v - hand_headroom) < 0.02);
    CHECK(std::abs(product.whole_level_v - written.at("hand_whole_level")) < 0.02);
}

TEST_CASE("removing the pMOS restorer of an nnmos lowers the level its rising output reaches", "[headroom][ngspice]") {
    Kit kit = load_kit("sg13g2", default_kits_dir());
    const Headroom figures = simulated(kit, small_nnmos(), "sign-nnmos");
    std::cout << fmt::format("headroom_nnmos: level {:.4f} V without the restorer, {:.4f} V whole, Vm {:.4f} V\n",
                             figures.level_v, figures.whole_level_v, figures.vm_v);

    // A swapped edge would read the falling output, which the pMOS restorer only slows
    REQUIRE_FALSE(figures.miss);
    CHECK(figures.level_v > figures.vm_v);
    CHECK(figures.whole_level_v > figures.vm_v);
    CHECK(figures.level_v < figures.whole_level_v - 0.02);
    CHECK(figures.headroom_v < figures.whole_headroom_v);
}

TEST_CASE("removing the nMOS restorer of a ppmos raises the level its falling output reaches", "[headroom][ngspice]") {
    Kit kit = load_kit("sg13g2", default_kits_dir());
    MonitorCell ppmos = candidate("ppmos", "headroom_ppmos", "headroom_ppmos_sg13g2.sp", {"XN_R"});
    const Headroom figures = simulated(kit, ppmos, "sign-ppmos");
    std::cout << fmt::format("headroom_ppmos: level {:.4f} V without the restorer, {:.4f} V whole, Vm {:.4f} V\n",
                             figures.level_v, figures.whole_level_v, figures.vm_v);

    REQUIRE_FALSE(figures.miss);
    CHECK(figures.level_v < figures.vm_v);
    CHECK(figures.whole_level_v < figures.vm_v);
    CHECK(figures.level_v > figures.whole_level_v + 0.02);
    CHECK(figures.headroom_v < figures.whole_headroom_v);
}

TEST_CASE("an nMOS load that stops under Vm is a miss and never a headroom", "[headroom][ngspice]") {
    Kit kit = load_kit("sg13g2", default_kits_dir());
    MonitorCell naive = candidate("nnmos", "headroom_naive", "headroom_naive_sg13g2.sp", {"XP_R"});
    const Headroom figures = simulated(kit, naive, "miss");
    std::cout << fmt::format("headroom_naive: farthest level {:.4f} V, Vm {:.4f} V, whole stage {:.4f} V\n",
                             figures.level_v, figures.vm_v, figures.whole_level_v);

    CHECK(figures.miss);
    CHECK_FALSE(figures.crossing_s);
    CHECK(figures.headroom_v < 0);
    CHECK(figures.headroom_v == figures.level_v - figures.vm_v);
    CHECK_FALSE(meets_headroom(figures.headroom_v));
}

TEST_CASE("the headroom command reports every candidate of a kit and one line each", "[headroom][ngspice]") {
    // Copy the SG13G2 kit file with two test netlists as its only candidates
    const fs::path folder = scratch_folder("headroom", "command");
    fs::create_directories(folder / "kits");
    fs::create_directories(folder / "cells");
    for (const char* file : {"headroom_nnmos_sg13g2.sp", "headroom_naive_sg13g2.sp"})
        fs::copy_file(case_file(file), folder / "cells" / file);
    toml::table kit_file = toml::parse_file((default_kits_dir() / "sg13g2.toml").string());
    auto& cells = *kit_file["cell"].as_array();
    for (size_t k = cells.size(); k-- > 0;)
        if (cells[k].as_table()->contains("candidate")) cells.erase(cells.begin() + static_cast<long>(k));
    kit_file.erase("chosen");
    if (auto* library = kit_file["library"].as_array())
        for (size_t k = library->size(); k-- > 0;)
            if (auto name = (*library)[k].value<std::string>(); name == "nnmos" || name == "ppmos")
                library->erase(library->begin() + static_cast<long>(k));
    for (const auto& [name, subckt, file, topology] :
         {std::tuple{"test_pushpull", "headroom_nnmos", "headroom_nnmos_sg13g2.sp", "push-pull"},
          std::tuple{"test_naive", "headroom_naive", "headroom_naive_sg13g2.sp", "diode-connected loads"}})
        cells.push_back(toml::table{{"name", name},
                                    {"subckt", subckt},
                                    {"netlist", std::string("cells/") + file},
                                    {"area", 1.0},
                                    {"ring", "A"},
                                    {"output", "Y"},
                                    {"inputs", toml::array{"A"}},
                                    {"function", "!A"},
                                    {"inverting", true},
                                    {"ties", toml::table{}},
                                    {"candidate", "nnmos"},
                                    {"topology", topology},
                                    {"restorer", toml::array{"XP_R"}}});
    {
        std::ofstream out(folder / "kits" / "sg13g2.toml");
        out << kit_file << "\n";
    }

    std::ostringstream out;
    int status = 2;
    {
        KitsFolder kits(folder / "kits");
        status = headroom_command("sg13g2", 2, (folder / "cache").string(), (folder / "runs").string(), true,
                                  (folder / "headroom-sg13g2.md").string(), "headroom test", out);
    }
    std::cout << out.str();

    CHECK(status == 0);
    CHECK_THAT(out.str(), ContainsSubstring("headroom test_pushpull = 0.04"));
    CHECK_THAT(out.str(), ContainsSubstring("headroom test_naive = -0.3") && ContainsSubstring("miss"));
    const std::string report = read_text(folder / "headroom-sg13g2.md");
    CHECK_THAT(report, ContainsSubstring("headroom test (ngspice-"));
    CHECK_THAT(report, ContainsSubstring("| test_pushpull | nMOS | push-pull | 0.50"));
    CHECK_THAT(report, ContainsSubstring("never crosses Vm"));
    CHECK_THAT(report, ContainsSubstring("mos_ss") && ContainsSubstring("1.08 V") && ContainsSubstring("125 degC"));
}
