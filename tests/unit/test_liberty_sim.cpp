// Liberty characterisation decks in ngspice
#include "deck/chain.hpp"
#include "kit/kit.hpp"
#include "liberty/arcs.hpp"
#include "logic/function.hpp"
#include "liberty/reader.hpp"
#include "pool/pool.hpp"
#include "synthetic.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fmt/format.h>

#include <cmath>
#include <iostream>
#include <limits>

using namespace shiftlens;
using namespace shiftlens::testing;
namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

fs::path scratch(const std::string& name) { return scratch_folder("liberty-sim", name); }

// Remove a scratch folder, and the process's folder once it is empty
void remove_scratch(const fs::path& folder) {
    fs::remove_all(folder);
    std::error_code ignored;
    fs::remove(folder.parent_path(), ignored);
}

Thresholds kit_thresholds(const Kit& kit) { return thresholds(read_liberty_header(kit.corner("tt").liberty)); }

std::string state_name(const std::map<std::string, bool>& inputs) {
    std::string named;
    for (const auto& [pin, high] : inputs) named += fmt::format("{}={} ", pin, high ? 1 : 0);
    return named;
}

// A DC sweep of A on the kit's sky130 inv_1, written apart from decks/arc.sp. ngspice's BSIM4
// gives only the intrinsic gate charge as qg, so the overlap charges are integrated from the
// overlap capacitances over the sweep. BSIM4 reports a pMOS charge in n-type polarity, so the
// sign of x1's qg is flipped.
Job sky130_gate_charge_job(const Kit& kit) {
    const Corner& corner = kit.corner("tt");
    const std::string nfet = "@m.xdut.x0.msky130_fd_pr__nfet_01v8";
    const std::string pfet = "@m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt";
    Job job;
    job.name = "sky130/inv_1/A/gate-charge";
    job.deck = fmt::format(
        "* gate charge of sky130_fd_sc_hd__inv_1 over a DC sweep of A\n"
        ".lib \"{model}\" {section}\n"
        ".temp {temp}\n"
        ".include \"{cells}\"\n"
        "Vdd vdd 0 {vdd}\n"
        "Va a 0 0\n"
        "Xdut a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\n"
        ".control\n"
        "save v(a) v(y) {n}[qg] {p}[qg] {n}[cgdo] {p}[cgdo] {n}[cgso] {p}[cgso] {n}[cgbo] {p}[cgbo]\n"
        "dc va 0 {vdd} 1m\n"
        "let last = length(v(a)) - 1\n"
        "let qn = {n}[qg]\n"
        "let qp = -{p}[qg]\n"
        "let intrinsic = qn[last] - qn[0] + qp[last] - qp[0]\n"
        "let drain_cap = {n}[cgdo] + {p}[cgdo]\n"
        "let source_cap = {n}[cgso] + {p}[cgso] + {n}[cgbo] + {p}[cgbo]\n"
        "let vgd = v(a) - v(y)\n"
        "let drain_steps = 0.5 * (drain_cap[1,last] + drain_cap[0,last-1]) * (vgd[1,last] - vgd[0,last-1])\n"
        "let source_steps = 0.5 * (source_cap[1,last] + source_cap[0,last-1]) * (v(a)[1,last] - v(a)[0,last-1])\n"
        "let overlap = mean(drain_steps) * last + mean(source_steps) * last\n"
        "let gate_charge = intrinsic + overlap\n"
        "let output_low_a = v(y)[0]\n"
        "let output_high_a = v(y)[last]\n"
        "echo @@point 0\n"
        "print gate_charge intrinsic overlap output_low_a output_high_a\n"
        "quit\n"
        ".endc\n"
        ".end\n",
        fmt::arg("model", kit.model_lib.string()), fmt::arg("section", corner.section), fmt::arg("temp", corner.temp),
        fmt::arg("cells", kit.cell_spice.string()), fmt::arg("vdd", corner.vdd), fmt::arg("n", nfet),
        fmt::arg("p", pfet));
    job.spiceinit = "set num_threads=1\n";
    for (const auto& line : kit.spiceinit) job.spiceinit += line + "\n";
    job.measures = {"gate_charge", "intrinsic", "overlap", "output_low_a", "output_high_a"};
    return job;
}

// A fall of A on SG13G2 nor3_1 with B and C low into 4.641 fF, written apart from decks/arc.sp,
// with source as the PWL of A and the run ending at stop
Job sg13g2_nor3_fall_job(const Kit& kit, const std::string& name, const std::string& source, double stop) {
    const Corner& corner = kit.corner("tt");
    Job job;
    job.name = name;
    job.deck = fmt::format(
        "* fall of A on sg13g2_nor3_1 with B and C low\n"
        ".lib \"{model}\" {section}\n"
        ".temp {temp}\n"
        ".include \"{cells}\"\n"
        "Vdd vdd 0 {vdd}\n"
        "Va a 0 {source}\n"
        "Xdut y a 0 0 vdd 0 sg13g2_nor3_1\n"
        "Cload y 0 4.641f\n"
        ".tran 0.1p {stop:.6g} 0 1p\n"
        ".meas tran delay trig v(a) val={half} fall=1 targ v(y) val={half} rise=1\n"
        ".meas tran final_level find v(y) at={end:.6g}\n"
        ".control\n"
        "echo @@point 0\n"
        "run\n"
        "quit\n"
        ".endc\n"
        ".end\n",
        fmt::arg("model", kit.model_lib.string()), fmt::arg("section", corner.section), fmt::arg("temp", corner.temp),
        fmt::arg("cells", kit.cell_spice.string()), fmt::arg("vdd", corner.vdd), fmt::arg("source", source),
        fmt::arg("stop", stop), fmt::arg("half", corner.vdd / 2), fmt::arg("end", stop - 1e-12));
    job.spiceinit = "set num_threads=1\n";
    for (const auto& file : kit.osdi) job.spiceinit += "osdi '" + file.string() + "'\n";
    for (const auto& line : kit.spiceinit) job.spiceinit += line + "\n";
    job.measures = {"delay", "final_level"};
    return job;
}

// Made-up measures of the two runs of one arc point, every value distinct
struct MadeUpRuns {
    PointValues rising;
    PointValues falling;
};

MadeUpRuns made_up_runs(double vdd, bool inverting) {
    MadeUpRuns runs;
    runs.rising = {
        {"delay", 23e-12},
        {"transition", 37e-12},
        {"supply", -5e-15},
        {"input", -2e-15 * vdd},
        {"settled_current", -2e-9},
        {"final_level", inverting ? 0.0 : vdd},
    };
    runs.falling = {
        {"delay", 31e-12},
        {"transition", 47e-12},
        {"supply", -7e-15},
        {"input", 3e-15 * vdd},
        {"settled_current", -3e-9},
        {"final_level", inverting ? vdd : 0.0},
    };
    return runs;
}

}  // namespace

TEST_CASE("every cell of both kits gives its function's levels at DC and a wrong function fails naming the state",
          "[liberty][ngspice]") {
    fs::path folder = scratch("function");
    Pool pool = scratch_pool(folder);

    // Build one leakage deck a cell
    std::vector<Kit> kits = {load_kit("sky130", default_kits_dir()), load_kit("sg13g2", default_kits_dir())};
    std::vector<Job> jobs;
    std::vector<std::pair<const Kit*, const MonitorCell*>> owners;
    for (const auto& kit : kits)
        for (const auto& cell : kit.cells) {
            jobs.push_back(leakage_job(kit, cell, "tt", fmt::format("{}/tt/{}/leakage", kit.name, cell.name)));
            owners.emplace_back(&kit, &cell);
        }
    REQUIRE(jobs.size() == kits[0].cells.size() + kits[1].cells.size());
    REQUIRE(jobs.size() >= 10);
    const auto results = pool.run(jobs);

    // Check every state against the kit file's function
    for (size_t k = 0; k < jobs.size(); ++k) {
        const Kit& kit = *owners[k].first;
        const MonitorCell& cell = *owners[k].second;
        const double vdd = kit.corner("tt").vdd;
        INFO(jobs[k].name);
        const auto states = leakage_states(results[k].values(), cell, vdd, jobs[k].name);
        const auto vectors = input_vectors(cell.inputs);
        const BoolFunction function = BoolFunction::parse(cell.function);
        REQUIRE(states.size() == vectors.size());
        REQUIRE(vectors.size() == (size_t{1} << cell.inputs.size()));
        double worst = 0;
        for (size_t s = 0; s < states.size(); ++s) {
            INFO(state_name(vectors[s]));
            CHECK(states[s].inputs == vectors[s]);
            CHECK(states[s].expected == function.eval(vectors[s]));
            const double rail = function.eval(vectors[s]) ? vdd : 0.0;
            CHECK(std::abs(states[s].output_level - rail) < 0.1 * vdd);
            CHECK(states[s].power > 0);
            worst = std::max(worst, std::abs(states[s].output_level - rail));
        }
        std::cout << fmt::format("{}: {} states, every output within {:.3g} mV of its rail\n", jobs[k].name,
                                 states.size(), worst * 1e3);
    }

    // Give nand2_1 functions that disagree with it from the first, third and last state on
    size_t nand = 0;
    while (nand < jobs.size() && jobs[nand].name != "sky130/tt/nand2_1/leakage") ++nand;
    REQUIRE(nand < jobs.size());
    const auto& values = results[nand].values();
    const double vdd = kits[0].corner("tt").vdd;
    for (const auto& [wrong, state] : {std::pair{"A&B", "A=0 B=0 "}, std::pair{"!A", "A=1 B=0 "}, std::pair{"1", "A=1 B=1 "}}) {
        MonitorCell cell = *owners[nand].second;
        cell.function = wrong;
        CHECK_THROWS_AS(leakage_states(values, cell, vdd, jobs[nand].name), ArcError);
        CHECK_THROWS_WITH(leakage_states(values, cell, vdd, jobs[nand].name),
                          ContainsSubstring(jobs[nand].name) && ContainsSubstring(std::string("with ") + state) &&
                              ContainsSubstring(wrong));
    }

    // Move one output to just inside and just past 10 % of the swing from each rail
    const MonitorCell& nand2 = *owners[nand].second;
    auto moved = [&](size_t state, double level) {
        auto copy = values;
        copy[state]["output_level"] = level;
        return copy;
    };
    CHECK_NOTHROW(leakage_states(moved(0, 0.91 * vdd), nand2, vdd, "high-inside"));
    CHECK_THROWS_WITH(leakage_states(moved(0, 0.89 * vdd), nand2, vdd, "high-past"),
                      ContainsSubstring("high-past") && ContainsSubstring("A=0 B=0"));
    CHECK_NOTHROW(leakage_states(moved(3, 0.09 * vdd), nand2, vdd, "low-inside"));
    CHECK_THROWS_WITH(leakage_states(moved(3, 0.11 * vdd), nand2, vdd, "low-past"),
                      ContainsSubstring("low-past") && ContainsSubstring("A=1 B=1"));

    // Drop a state, and a level
    auto short_values = values;
    short_values.pop_back();
    CHECK_THROWS_AS(leakage_states(short_values, nand2, vdd, "short"), ArcError);
    auto missing = values;
    missing[2].erase("output_level");
    CHECK_THROWS(leakage_states(missing, nand2, vdd, "missing"));
    remove_scratch(folder);
}

TEST_CASE("the pin capacitance of sky130 inv_1 matches its gate charge over a DC sweep", "[liberty][ngspice]") {
    fs::path folder = scratch("capacitance");
    Pool pool = scratch_pool(folder);
    Kit kit = load_kit("sky130", default_kits_dir());
    const MonitorCell& inverter = kit.cell("inv_1");
    const double vdd = kit.corner("tt").vdd;
    const Thresholds levels = kit_thresholds(kit);
    const ArcPoint point{0.1e-9, 5e-15};

    // Run the characteriser's arc deck and the separate sweep
    const std::string name = "sky130/tt/inv_1/A/capacitance";
    const auto results = pool.run({arc_job(kit, inverter, "A", "tt", levels, {point}, name), sky130_gate_charge_job(kit)});
    const auto& runs = results[0].values();
    const ArcValues arc = arc_values(runs.at(0), runs.at(1), inverter, "A", vdd, levels, point, name, 0);
    const PointValues& sweep = results[1].values().at(0);

    // Check the sweep's end states: A=0 gives Y=vdd, A=vdd gives Y=0
    CHECK(sweep.at("output_low_a") > 0.99 * vdd);
    CHECK(std::abs(sweep.at("output_high_a")) < 0.01 * vdd);

    // C = (Q(A=vdd) - Q(A=0)) / vdd
    const double swept = sweep.at("gate_charge") / vdd;
    std::cout << fmt::format("sky130 inv_1 A: rise_capacitance {:.4f} fF, fall_capacitance {:.4f} fF, DC gate charge "
                             "{:.4f} fF (intrinsic {:.4f} fF, overlap {:.4f} fF)\n",
                             arc.rise_capacitance * 1e15, arc.fall_capacitance * 1e15, swept * 1e15,
                             sweep.at("intrinsic") / vdd * 1e15, sweep.at("overlap") / vdd * 1e15);
    CHECK(swept > 1e-15);
    CHECK(swept < 5e-15);
    CHECK(arc.rise_capacitance == Catch::Approx(swept).epsilon(0.10));
    CHECK(arc.fall_capacitance == Catch::Approx(swept).epsilon(0.10));
    remove_scratch(folder);
}

TEST_CASE("a dVtn shift moves the falling output of sky130 nand4_1 and a dVtp shift the rising one",
          "[liberty][ngspice]") {
    fs::path folder = scratch("sense");
    Pool pool = scratch_pool(folder);
    Kit kit = load_kit("sky130", default_kits_dir());
    const MonitorCell& nand = kit.cell("nand4_1");
    const double vdd = kit.corner("tt").vdd;
    const Thresholds levels = kit_thresholds(kit);
    const ArcPoint point{0.1e-9, 5e-15};

    // Characterise pin A at zero shift, dVtn = +40 mV and dVtp = +40 mV
    const std::vector<ShiftPoint> shifts = {{0, 0}, {40, 0}, {0, 40}};
    std::vector<Job> jobs;
    for (const auto& shift : shifts)
        jobs.push_back(arc_job(kit, nand, "A", "tt", levels, {point},
                               fmt::format("sky130/tt/nand4_1/A/n{:g}-p{:g}", shift.n_mv, shift.p_mv), shift));
    const auto results = pool.run(jobs);
    std::vector<ArcValues> arcs;
    for (size_t k = 0; k < jobs.size(); ++k) {
        const auto& runs = results[k].values();
        arcs.push_back(arc_values(runs.at(0), runs.at(1), nand, "A", vdd, levels, point, jobs[k].name, 0));
    }

    // Take each shift's moves against zero shift
    struct Moves {
        double cell_rise, cell_fall, rise_transition, fall_transition;
    };
    auto moves = [&](const ArcValues& shifted) {
        return Moves{shifted.cell_rise - arcs[0].cell_rise, shifted.cell_fall - arcs[0].cell_fall,
                     shifted.rise_transition - arcs[0].rise_transition, shifted.fall_transition - arcs[0].fall_transition};
    };
    const Moves n = moves(arcs[1]);
    const Moves p = moves(arcs[2]);
    std::cout << fmt::format("sky130 nand4_1 A at zero shift: cell_rise {:.3f} ps, cell_fall {:.3f} ps, rise_transition "
                             "{:.3f} ps, fall_transition {:.3f} ps\n",
                             arcs[0].cell_rise * 1e12, arcs[0].cell_fall * 1e12, arcs[0].rise_transition * 1e12,
                             arcs[0].fall_transition * 1e12);
    for (const auto& [label, move] : {std::pair{"dVtn +40 mV", n}, std::pair{"dVtp +40 mV", p}})
        std::cout << fmt::format("  {} moves cell_rise {:+.3f} ps, cell_fall {:+.3f} ps, rise_transition {:+.3f} ps, "
                                 "fall_transition {:+.3f} ps\n",
                                 label, move.cell_rise * 1e12, move.cell_fall * 1e12, move.rise_transition * 1e12,
                                 move.fall_transition * 1e12);

    // The nMOS shift slows the pull-down, the pMOS shift the pull-up
    CHECK(n.cell_fall > 0);
    CHECK(n.cell_fall > 3 * std::abs(n.cell_rise));
    CHECK(n.fall_transition > 0);
    CHECK(n.fall_transition > 3 * std::abs(n.rise_transition));
    CHECK(p.cell_rise > 0);
    CHECK(p.cell_rise > 3 * std::abs(p.cell_fall));
    CHECK(p.rise_transition > 0);
    CHECK(p.rise_transition > 3 * std::abs(p.fall_transition));
    remove_scratch(folder);
}

TEST_CASE("the rise energy of sky130 inv_1 into 0.1 pF is the supply's energy less the load's CV2",
          "[liberty][ngspice]") {
    fs::path folder = scratch("energy");
    Pool pool = scratch_pool(folder);
    Kit kit = load_kit("sky130", default_kits_dir());
    const MonitorCell& inverter = kit.cell("inv_1");
    const double vdd = kit.corner("tt").vdd;
    const Thresholds levels = kit_thresholds(kit);
    const ArcPoint point{0.1e-9, 0.1e-12};

    const std::string name = "sky130/tt/inv_1/A/energy";
    const auto results = pool.run({arc_job(kit, inverter, "A", "tt", levels, {point}, name)});
    const auto& runs = results[0].values();
    const ArcValues arc = arc_values(runs.at(0), runs.at(1), inverter, "A", vdd, levels, point, name, 0);

    // The output rises in run 1, where A falls. The supply gives the load C*vdd of charge, so it
    // draws C*vdd^2 = 0.1 pF * (1.8 V)^2 = 324 fJ, plus the cell's own share.
    const PointValues& rise_run = runs.at(1);
    const double load_energy = point.load * vdd * vdd;
    const double drawn = -vdd * rise_run.at("supply");
    const ArcTiming timing = arc_timing(levels, point);
    const double leakage = -vdd * rise_run.at("settled_current") * (timing.ramp_fall + timing.settle);
    std::cout << fmt::format("sky130 inv_1 into 0.1 pF: C*vdd^2 {:.3f} fJ, drawn over the rise {:.3f} fJ, leakage "
                             "{:.4f} fJ, rise_energy {:.3f} fJ, fall_energy {:.3f} fJ\n",
                             load_energy * 1e15, drawn * 1e15, leakage * 1e15, arc.rise_energy * 1e15,
                             arc.fall_energy * 1e15);
    CHECK(load_energy == Catch::Approx(324e-15).epsilon(1e-9));

    // rise_energy is the drawn energy less the leakage and C*vdd^2, small and positive
    CHECK(arc.rise_energy > 0);
    CHECK(arc.rise_energy < 0.05 * load_energy);
    CHECK(drawn == Catch::Approx(load_energy + arc.rise_energy).epsilon(0.03));
    CHECK(drawn == Catch::Approx(load_energy).epsilon(0.05));

    // The falling output charges no load, so its energy is small against C*vdd^2 of either sign
    CHECK(std::abs(arc.fall_energy) < 0.05 * load_energy);
    remove_scratch(folder);
}

TEST_CASE("an arc deck that cannot run fails naming the deck", "[liberty][ngspice]") {
    fs::path folder = scratch("failed");
    Pool pool = scratch_pool(folder);
    const Kit kit = load_kit("sky130", default_kits_dir());
    const MonitorCell& inverter = kit.cell("inv_1");
    const Thresholds levels = kit_thresholds(kit);
    const ArcPoint point{0.1e-9, 5e-15};

    // A model section that the model library lacks, and a model library that is missing
    Kit no_section = kit;
    no_section.corners.at("tt").section = "nokit";
    Kit no_models = kit;
    no_models.model_lib = folder / "nokit.lib.spice";
    const auto results = pool.run({arc_job(no_section, inverter, "A", "tt", levels, {point}, "sky130/tt/inv_1/A/nokit-section"),
                                   arc_job(no_models, inverter, "A", "tt", levels, {point}, "sky130/tt/inv_1/A/nokit-models")});

    // ngspice ran and stopped: the deck and the tail of its log
    CHECK_FALSE(results[0].ok);
    CHECK_THAT(results[0].error, ContainsSubstring("deck sky130/tt/inv_1/A/nokit-section failed") &&
                                     ContainsSubstring("tail of its log") &&
                                     ContainsSubstring("section definition nokit not found"));
    CHECK_THROWS_AS(results[0].values(), JobError);
    CHECK_THROWS_WITH(results[0].values(), ContainsSubstring("nokit-section"));

    // ngspice never ran: the deck and the missing file
    CHECK_FALSE(results[1].ok);
    CHECK_THAT(results[1].error,
               ContainsSubstring("deck sky130/tt/inv_1/A/nokit-models") && ContainsSubstring("nokit.lib.spice"));
    CHECK_THROWS_AS(results[1].values(), JobError);
    CHECK(results[1].points.empty());

    // Nothing failed is cached
    CHECK((!fs::exists(folder / "cache") || fs::is_empty(folder / "cache")));

    // A garbled point is refused before any deck is written
    const double nan = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS_WITH(arc_job(kit, inverter, "A", "tt", levels, {{nan, 5e-15}}, "sky130/tt/inv_1/A/garbled"),
                      ContainsSubstring("garbled"));
    CHECK_THROWS_AS(arc_job(kit, inverter, "A", "tt", levels, {{0.1e-9, nan}}, "garbled-load"), ArcError);
    CHECK_THROWS_AS(arc_job(kit, inverter, "A", "tt", levels, {{0.1e-9, -5e-15}}, "negative-load"), ArcError);
    remove_scratch(folder);
}

TEST_CASE("the rise delay of SG13G2 nor3_1 A from the arc deck is that of a fall from DC, not of a recent toggle",
          "[liberty][ngspice]") {
    fs::path folder = scratch("from-dc");
    Pool pool = scratch_pool(folder);
    Kit kit = load_kit("sg13g2", default_kits_dir());
    const MonitorCell& nor = kit.cell("nor3_1");
    const double vdd = kit.corner("tt").vdd;
    const Thresholds levels = kit_thresholds(kit);
    REQUIRE(levels.input_fall == 0.5);
    REQUIRE(levels.output_rise == 0.5);
    REQUIRE(levels.slew_lower_fall == 0.2);
    REQUIRE(levels.slew_upper_fall == 0.8);
    const ArcPoint point{0.4207e-9, 4.641e-15};

    // Hold A high from DC, or raise it at 2 ns and drop it again at 4.35 ns, over the same ramp
    const double ramp = 0.4207e-9 / 0.6;
    const std::string from_dc = fmt::format("PWL(0 {0} 0.2n {0} {1:.6g} 0)", vdd, 0.2e-9 + ramp);
    const std::string toggled =
        fmt::format("PWL(0 0 2n 0 {1:.6g} {0} 4.35n {0} {2:.6g} 0)", vdd, 2e-9 + ramp, 4.35e-9 + ramp);
    const std::string name = "sg13g2/tt/nor3_1/A/from-dc";
    const auto results = pool.run({arc_job(kit, nor, "A", "tt", levels, {point}, name),
                                   sg13g2_nor3_fall_job(kit, "sg13g2/nor3_1/A/fall-from-dc", from_dc, 2.2e-9 + ramp),
                                   sg13g2_nor3_fall_job(kit, "sg13g2/nor3_1/A/fall-after-toggle", toggled,
                                                        6.35e-9 + ramp)});
    const auto& runs = results[0].values();
    const ArcValues arc = arc_values(runs.at(0), runs.at(1), nor, "A", vdd, levels, point, name, 0);
    const PointValues& reference = results[1].values().at(0);
    const PointValues& after_toggle = results[2].values().at(0);

    // Check that both separate runs end with the output high
    CHECK(reference.at("final_level") > 0.99 * vdd);
    CHECK(after_toggle.at("final_level") > 0.99 * vdd);

    const double dc_delay = reference.at("delay");
    const double toggled_delay = after_toggle.at("delay");
    std::cout << fmt::format("sg13g2 nor3_1 A at 0.4207 ns and 4.641 fF: cell_rise {:.2f} ps from the arc deck, "
                             "{:.2f} ps from DC, {:.2f} ps after a toggle 2.35 ns before\n",
                             arc.cell_rise * 1e12, dc_delay * 1e12, toggled_delay * 1e12);

    // Check that the arc deck matches the fall from DC and that the toggled fall is too fast to pass for it
    CHECK(arc.cell_rise == Catch::Approx(dc_delay).epsilon(0.01));
    CHECK(toggled_delay < 0.97 * dc_delay);
    CHECK(std::abs(arc.cell_rise - toggled_delay) > 0.02 * dc_delay);
    remove_scratch(folder);
}

TEST_CASE("arc_values takes every table from its own measure", "[liberty]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    const double vdd = 1.8;

    // 20-80 % on the rise and 10-90 % on the fall, so each run has its own window
    Thresholds levels{};
    levels.slew_lower_fall = 0.1;
    levels.slew_upper_fall = 0.9;
    const ArcPoint point{0.1e-9, 10e-15};
    const ArcTiming timing = arc_timing(levels, point);
    REQUIRE(timing.ramp_rise != timing.ramp_fall);
    const double load_energy = point.load * vdd * vdd;
    const double rising_window = timing.ramp_rise + timing.settle;
    const double falling_window = timing.ramp_fall + timing.settle;

    // An inverting cell: the output falls in the rising-input run and rises in the falling-input one
    const MonitorCell& inverter = kit.cell("inv_1");
    const MadeUpRuns inverting_runs = made_up_runs(vdd, true);
    const ArcValues inverted =
        arc_values(inverting_runs.rising, inverting_runs.falling, inverter, "A", vdd, levels, point, "made-up", 0);
    CHECK(inverted.cell_rise == 31e-12);
    CHECK(inverted.cell_fall == 23e-12);
    CHECK(inverted.rise_transition == 47e-12);
    CHECK(inverted.fall_transition == 37e-12);
    CHECK(inverted.rise_capacitance == Catch::Approx(2e-15).epsilon(1e-12));
    CHECK(inverted.fall_capacitance == Catch::Approx(3e-15).epsilon(1e-12));
    CHECK(inverted.rise_energy ==
          Catch::Approx(vdd * 7e-15 - vdd * 3e-9 * falling_window - load_energy).epsilon(1e-9));
    CHECK(inverted.fall_energy == Catch::Approx(vdd * 5e-15 - vdd * 2e-9 * rising_window).epsilon(1e-9));

    // A buffer: the output rises in the rising-input run
    MonitorCell buffer;
    buffer.name = "buf_1";
    buffer.subckt = "sky130_fd_sc_hd__buf_1";
    buffer.ring_pin = "A";
    buffer.output_pin = "X";
    buffer.inverting = false;
    buffer.inputs = {"A"};
    buffer.function = "A";
    const MadeUpRuns buffer_runs = made_up_runs(vdd, false);
    const ArcValues buffered =
        arc_values(buffer_runs.rising, buffer_runs.falling, buffer, "A", vdd, levels, point, "made-up", 0);
    CHECK(buffered.cell_rise == 23e-12);
    CHECK(buffered.cell_fall == 31e-12);
    CHECK(buffered.rise_transition == 37e-12);
    CHECK(buffered.fall_transition == 47e-12);
    CHECK(buffered.rise_energy == Catch::Approx(vdd * 5e-15 - vdd * 2e-9 * rising_window - load_energy).epsilon(1e-9));
    CHECK(buffered.fall_energy == Catch::Approx(vdd * 7e-15 - vdd * 3e-9 * falling_window).epsilon(1e-9));
    CHECK(buffered.rise_capacitance == Catch::Approx(2e-15).epsilon(1e-12));
    CHECK(buffered.fall_capacitance == Catch::Approx(3e-15).epsilon(1e-12));

    // An end level just inside and just past 1 % of the swing from its rail, in each run
    auto ending = [&](bool rising, double level) {
        MadeUpRuns runs = made_up_runs(vdd, true);
        (rising ? runs.rising : runs.falling)["final_level"] = level;
        return runs;
    };
    auto evaluate = [&](const MadeUpRuns& runs, const std::string& deck, int index) {
        return arc_values(runs.rising, runs.falling, inverter, "A", vdd, levels, point, deck, index);
    };
    CHECK_NOTHROW(evaluate(ending(true, 0.009 * vdd), "inside", 0));
    CHECK_THROWS_WITH(evaluate(ending(true, 0.011 * vdd), "past", 4), ContainsSubstring("deck past point 4 run 8:"));
    CHECK_NOTHROW(evaluate(ending(false, 0.991 * vdd), "inside", 0));
    CHECK_THROWS_WITH(evaluate(ending(false, 0.989 * vdd), "past", 4), ContainsSubstring("deck past point 4 run 9:"));

    // A missing measure
    MadeUpRuns missing = made_up_runs(vdd, true);
    missing.falling.erase("input");
    CHECK_THROWS_WITH(evaluate(missing, "missing", 0), ContainsSubstring("run 1: no measurement input"));
}
