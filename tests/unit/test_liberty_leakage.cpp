// Leakage of the monitor cells against a separately written operating point
#include "deck/chain.hpp"
#include "kit/kit.hpp"
#include "liberty/arcs.hpp"
#include "logic/function.hpp"
#include "pool/pool.hpp"
#include "synthetic.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fmt/format.h>

#include <cmath>
#include <iostream>

using namespace shiftlens;
using namespace shiftlens::testing;
namespace fs = std::filesystem;

namespace {

// One operating point a state, each source's power printed on its own, with every port of the
// kit's subcircuit wired by name: inputs to their own sources, supplies to the supply, the
// output open. Written apart from decks/leakage.sp and from stage_line.
Job reference_job(const Kit& kit, const MonitorCell& cell) {
    const Corner& corner = kit.corner("tt");
    const Subckt& subckt = cell_library(cell.spice).get(cell.subckt);
    std::string ports;
    for (const auto& port : subckt.ports) {
        if (kit.supplies.count(port)) ports += kit.supplies.at(port) == Tie::Vdd ? " supply" : " 0";
        else if (port == cell.output_pin) ports += " y";
        else ports += " pin_" + port;
    }
    std::string deck = fmt::format("* leakage of {} by source\n.lib \"{}\" {}\n.temp {:g}\n.option gmin=1e-15\n"
                                   ".include \"{}\"\nVsupply supply 0 {:g}\n",
                                   cell.subckt, kit.model_lib.string(), corner.section, corner.temp,
                                   kit.cell_spice.string(), corner.vdd);
    for (const auto& pin : cell.inputs) deck += fmt::format("Vpin_{0} pin_{0} 0 0\n", pin);
    deck += "Xcell" + ports + " " + cell.subckt + "\n.control\n";
    const auto states = input_vectors(cell.inputs);
    for (size_t k = 0; k < states.size(); ++k) {
        for (const auto& [pin, high] : states[k])
            deck += fmt::format("alter vpin_{} dc = {:g}\n", pin, high ? corner.vdd : 0.0);
        deck += fmt::format("echo @@point {}\nop\nlet total_power = -vsupply#branch * {:g}", k, corner.vdd);
        for (const auto& [pin, high] : states[k])
            deck += fmt::format(" - vpin_{}#branch * {:g}", pin, high ? corner.vdd : 0.0);
        deck += "\nprint total_power\n";
    }
    deck += "quit\n.endc\n.end\n";

    Job job;
    job.name = kit.name + "/" + cell.name + "/leakage-reference";
    job.deck = deck;
    job.spiceinit = kit_spiceinit(kit);
    job.measures = {"total_power"};
    job.points = static_cast<int>(states.size());
    return job;
}

void compare_states(const std::string& kit_name, const std::string& cell_name) {
    const Kit kit = load_kit(kit_name, default_kits_dir());
    const MonitorCell& cell = kit.cell(cell_name);
    Pool pool = scratch_pool(scratch_folder("liberty-leakage", kit_name + "-" + cell_name));
    const auto results = pool.run({leakage_job(kit, cell, "tt", kit.name + "/" + cell.name + "/leakage"),
                                   reference_job(kit, cell)});
    const auto states = leakage_states(results[0].values(), cell, kit.corner("tt").vdd, results[0].name);
    const auto& reference = results[1].values();
    REQUIRE(states.size() == reference.size());
    for (size_t k = 0; k < states.size(); ++k) {
        const double theirs = reference[k].at("total_power");
        std::cout << fmt::format("{} {} state {}: characteriser {:.4g} W, reference {:.4g} W\n", kit.name, cell.name, k,
                                 states[k].power, theirs);
        INFO("state " << k);
        CHECK(theirs > 0);
        CHECK(std::abs(states[k].power - theirs) <= 0.01 * theirs);
    }
}

}  // namespace

TEST_CASE("leakage of every SG13G2 nor3_1 state, gate current of the high inputs included, matches a separate "
          "operating point within 1 %",
          "[liberty][ngspice]") {
    compare_states("sg13g2", "nor3_1");
}

TEST_CASE("leakage of every sky130 nand2_1 state matches a separate operating point within 1 %",
          "[liberty][ngspice]") {
    compare_states("sky130", "nand2_1");
}
