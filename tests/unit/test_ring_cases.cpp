// Ring edge cases: measurement edges, stop time, enable wiring, ring tables and ring estimates
#include "deck/ring.hpp"
#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "source_dir.hpp"
#include "study/delays.hpp"
#include "study/estimate.hpp"
#include "study/recovery.hpp"
#include "study/ring_gate.hpp"
#include "study/rings.hpp"
#include "synthetic.hpp"
#include "text_edit.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fmt/format.h>

#include <cmath>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <unistd.h>

using namespace shiftlens;
using namespace shiftlens::testing;
namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

fs::path scratch(const std::string& name) { return scratch_folder("ring-cases", name); }

// Port-to-net map of one instance line of a rendered deck
std::map<std::string, std::string> instance_nets(const std::string& deck, const std::string& instance,
                                                 const std::vector<std::string>& ports) {
    std::istringstream in(deck);
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;) tokens.push_back(word);
        if (tokens.empty() || tokens[0] != instance) continue;
        REQUIRE(tokens.size() == ports.size() + 2);
        std::map<std::string, std::string> nets;
        for (size_t k = 0; k < ports.size(); ++k) nets[ports[k]] = tokens[k + 1];
        return nets;
    }
    FAIL("no instance " << instance << " in the deck");
    return {};
}

std::string tie_net(Tie tie) { return tie == Tie::Vdd ? "vdd" : "0"; }

// The hand model of a synthetic ring: N - 1 monitor stages and the enable stage
double ring_model(double (*stage)(double, double), int length, double n, double p) {
    return (length - 1) * stage(n, p) + enable_stage(n, p);
}

// A zero-shift ring row whose periods give its lap over `measured` periods
RingRow ring_row(const std::string& cell, int length, double lap, int measured) {
    return {cell, length, 0, 0, 2 * measured * lap, 2 * measured * lap, lap};
}

// A finished ring run whose rising and falling spans differ but average to the lap
JobResult ring_result(double lap_ps, double skew_ps) {
    int measured = ring_shape(gate_ring_length).measured;
    JobResult result;
    result.ok = true;
    result.points = {{{"periods_rise", 2 * measured * (lap_ps + skew_ps) * 1e-12},
                      {"periods_fall", 2 * measured * (lap_ps - skew_ps) * 1e-12}}};
    return result;
}

// The gate's runs of a pair of one die: each cell at zero shift and at the die, and nor3_1's grid sample
std::vector<JobResult> done_with_grid_lap(double nand_zero, double nand_die, double nor_zero, double nor_die,
                                          double nor_grid) {
    return {ring_result(nand_zero, 0), ring_result(nand_die, 0), ring_result(nor_zero, 0), ring_result(nor_die, 0),
            ring_result(nor_grid, 0)};
}

}  // namespace

TEST_CASE("each period span opens at its documented edge when every lap differs", "[rings][ngspice]") {
    // laps of 257, 264, 271 ... ps after a release at 100 ps, so every span of edges has its own length
    std::vector<double> edges = {100};
    for (int k = 1; k <= 18; ++k) edges.push_back(edges.back() + 250 + 7 * k);
    std::string pwl = "0 1.8 95p 1.8 105p 0";
    for (size_t k = 1; k < edges.size(); ++k) {
        bool rising = k % 2 == 1;
        pwl += fmt::format(" {:g}p {} {:g}p {}", edges[k] - 5, rising ? 0 : 1.8, edges[k] + 5, rising ? 1.8 : 0);
    }

    // rise k is edge 2k - 1, fall 1 is the release and fall k is edge 2k - 2; period k opens at rise k
    // and holds fall k + 1
    auto rise = [&](int k) { return edges.at(2 * k - 1); };
    auto fall = [&](int k) { return edges.at(2 * k - 2); };

    fs::path folder = scratch("edges");
    PoolOptions options;
    options.jobs = 1;
    options.use_cache = false;
    options.work_dir = folder;
    Pool pool(options);
    for (const RingShape& shape : {RingShape{21, 1, 1}, RingShape{21, 1, 2}, RingShape{21, 2, 3}, RingShape{21, 3, 1}}) {
        std::cout << "measuring " << shape.settle << " settling and " << shape.measured << " measured periods\n";
        Job job;
        job.name = fmt::format("edges-{}-{}", shape.settle, shape.measured);
        job.deck = "* ring period spans on a made-up waveform\nVn0 n0 0 PWL(" + pwl + ")\nR0 n0 0 1k\n.tran 1p 6n\n" +
                   ring_measures("n0", 0.9, shape) + "\n.control\necho @@point 0\nrun\nquit\n.endc\n.end\n";
        job.spiceinit = "set num_threads=1\n";
        job.measures = {"periods_rise", "periods_fall"};
        auto values = pool.run({job}).at(0).values().at(0);

        int first = shape.settle + 1;
        int last = shape.settle + shape.measured + 1;
        double rise_ps = rise(last) - rise(first);
        double fall_ps = fall(last + 1) - fall(first + 1);
        CHECK(values.at("periods_rise") * 1e12 == Catch::Approx(rise_ps).margin(1e-3));
        CHECK(values.at("periods_fall") * 1e12 == Catch::Approx(fall_ps).margin(1e-3));
        CHECK(ring_lap_ps(values, shape) == Catch::Approx((rise_ps + fall_ps) / (4.0 * shape.measured)).margin(1e-3));
    }
    fs::remove_all(folder);
}

TEST_CASE("the simulated time reaches past the last measured fall", "[rings]") {
    // the last measured fall comes 2 (settle + measured + 1) laps after the release, which ends at 150 ps
    for (double lap : {100.0, 1000.0, 20000.0})
        for (const RingShape& shape : {RingShape{21, 1, 1}, RingShape{21, 2, 4}, RingShape{161, 4, 8}}) {
            double last_fall_ps = 150 + 2.0 * (shape.settle + shape.measured + 1) * lap;
            double stop_ps = ring_stop_seconds(lap, shape) * 1e12;
            CHECK(stop_ps > last_fall_ps + lap);
            CHECK(stop_ps < 1.3 * (last_fall_ps + lap) + 100);
        }
}

TEST_CASE("the shortest ring is of length 3", "[rings]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    MonitorCell buffer;
    buffer.name = "buf_1";
    buffer.subckt = "sky130_fd_sc_hd__buf_1";
    buffer.ring_pin = "A";
    buffer.output_pin = "X";
    buffer.inverting = false;
    CHECK_NOTHROW(check_ring(kit, kit.cell("nand4_1"), {3, 1, 1}));
    CHECK_NOTHROW(check_ring(kit, buffer, {3, 1, 1}));
    CHECK_THROWS_WITH(check_ring(kit, buffer, {2, 1, 1}), ContainsSubstring("at least 3"));
}

TEST_CASE("on both kits the enable drives the tied pin and the monitor ties stay as in the kit file",
          "[rings]") {
    for (const char* name : {"sky130", "sg13g2"}) {
        std::cout << "rendering a 21-stage nor3_1 ring on " << name << "\n";
        Kit kit = load_kit(name, default_kits_dir());
        const MonitorCell& enable = kit.cell(kit.enable);
        const MonitorCell& nor = kit.cell("nor3_1");
        const SubcktLibrary& library = cell_library(kit.cell_spice);
        Job job = ring_job(kit, nor, "tt", {0, 0}, tolerance("default-2p"), "wiring", 1800, {21, 1, 1});

        // enable stage
        auto nets = instance_nets(job.deck, "Xen", library.get(enable.subckt).ports);
        CHECK(nets.at(enable.ring_pin) == "n20");
        CHECK(nets.at(enable.output_pin) == "n0");
        REQUIRE(enable.ties.size() == 1);
        CHECK(nets.at(enable.ties.begin()->first) == "en");
        for (const auto& [pin, tie] : kit.supplies) CHECK(nets.at(pin) == tie_net(tie));

        // monitor cells
        for (int k = 1; k <= 20; ++k) {
            auto stage = instance_nets(job.deck, "Xs" + std::to_string(k), library.get(nor.subckt).ports);
            CHECK(stage.at(nor.ring_pin) == "n" + std::to_string(k - 1));
            CHECK(stage.at(nor.output_pin) == "n" + std::to_string(k));
            for (const auto& [pin, tie] : nor.ties) CHECK(stage.at(pin) == tie_net(tie));
        }
        CHECK_THAT(job.deck, ContainsSubstring(".subckt shifted_" + enable.name));
        CHECK_THAT(job.deck, ContainsSubstring("Ven en 0 PWL(0 0 "));
    }
}

TEST_CASE("a kit whose enable cell cannot gate a ring is refused", "[rings][kit]") {
    std::string original = read_text(default_kits_dir() / "sky130.toml");
    const std::string enable_ties = "subckt = \"sky130_fd_sc_hd__nand2_1\"\nring = \"A\"\noutput = \"Y\"\n"
                                    "inputs = [\"A\", \"B\"]\nfunction = \"!(A&B)\"\n"
                                    "inverting = true\nties = { B = \"vdd\" }";
    REQUIRE(original.find(enable_ties) != std::string::npos);
    auto load_with = [&](const std::string& label, const std::string& text) {
        fs::path folder = scratch("kit-" + label);
        std::ofstream(folder / "sky130.toml") << text;
        // the own cells' netlists lie beside the kits folder, as cells/ beside kits/
        const fs::path cells = folder.parent_path() / "cells";
        if (!fs::exists(cells)) fs::create_directory_symlink(source_dir() / "cells", cells);
        return load_kit("sky130", folder);
    };

    CHECK_NOTHROW(load_with("same", original));
    // Each variant keeps its function consistent with its ties and sense, so only the enable rule is broken
    const std::string tied_low = replaced(replaced(enable_ties, "\"vdd\"", "\"gnd\""), "!(A&B)", "!(A&!B)");
    CHECK_THROWS_WITH(load_with("gnd", replaced(original, enable_ties, tied_low)),
                      ContainsSubstring("enable cell nand2_1"));
    const std::string buffer = replaced(replaced(enable_ties, "inverting = true", "inverting = false"), "!(A&B)", "A&B");
    CHECK_THROWS_WITH(load_with("buffer", replaced(original, enable_ties, buffer)),
                      ContainsSubstring("enable cell nand2_1"));
    CHECK_THROWS_WITH(load_with("three", replaced(original, "enable = \"nand2_1\"", "enable = \"nand4_1\"")),
                      ContainsSubstring("enable cell nand4_1"));
    CHECK_THROWS_WITH(load_with("none", replaced(original, "enable = \"nand2_1\"", "enable = \"inv_1\"")),
                      ContainsSubstring("enable cell inv_1"));
}

TEST_CASE("a ring table of another corner, without a field or with a field twice fails naming the line",
          "[rings][tables]") {
    const std::string table = "# rings\n# kit: sky130\n# corner: tt\n# tolerance: default-2p\n# settle: 1\n"
                              "# measured: 2\n# run: made-up rings\n"
                              "cell,length,dvtn_mv,dvtp_mv,periods_rise_ps,periods_fall_ps,lap_ps\n"
                              "nand4_1,21,0,0,4000.0000,4000.0000,1000.000000\n";
    auto file = [&](const std::string& name, const std::string& text) {
        fs::path path = scratch("table") / name;
        std::ofstream(path) << text;
        return path;
    };

    CHECK(read_ring_table(file("good.csv", table), "sky130", "tt").at("nand4_1", 21).lap_ps == 1000.0);
    CHECK_THROWS_WITH(read_ring_table(file("corner.csv", table), "sky130", "ff"),
                      ContainsSubstring("corner.csv:3") && ContainsSubstring("ff"));
    CHECK_THROWS_WITH(read_ring_table(file("run.csv", replaced(table, "# run: made-up rings\n", "")), "sky130", "tt"),
                      ContainsSubstring("run field is missing"));
    CHECK_THROWS_WITH(
        read_ring_table(file("kit2.csv", replaced(table, "# corner: tt\n", "# corner: tt\n# kit: sky130\n")), "sky130",
                        "tt"),
        ContainsSubstring("kit2.csv:4") && ContainsSubstring("second kit field"));
    CHECK_THROWS_WITH(read_ring_table(file("zero.csv", replaced(table, "# measured: 2", "# measured: 0")), "sky130", "tt"),
                      ContainsSubstring("at least one period"));
    CHECK_THROWS_WITH(read_ring_table(file("empty.csv", replaced(table, "# tolerance: default-2p", "# tolerance:")),
                                      "sky130", "tt"),
                      ContainsSubstring("empty.csv:4"));
}

TEST_CASE("a lap within its periods' rounding is read and one just past it fails", "[rings][tables]") {
    // two measured periods at 4 decimals and a lap at 6: up to 1.3e-5 ps apart
    auto table = [](const std::string& lap) {
        return "# kit: sky130\n# corner: tt\n# tolerance: default-2p\n# settle: 1\n# measured: 2\n# run: made-up\n"
               "cell,length,dvtn_mv,dvtp_mv,periods_rise_ps,periods_fall_ps,lap_ps\n"
               "nor3_1,21,0,0,4000.0000,4000.0000," +
               lap + "\n";
    };
    fs::path folder = scratch("rounding");
    for (const auto& [name, lap, good] : {std::make_tuple("up.csv", "1000.000013", true),
                                          std::make_tuple("down.csv", "999.999987", true),
                                          std::make_tuple("over.csv", "1000.000014", false),
                                          std::make_tuple("under.csv", "999.999986", false)}) {
        std::ofstream(folder / name) << table(lap);
        if (good)
            CHECK_NOTHROW(read_ring_table(folder / name, "sky130", "tt"));
        else
            CHECK_THROWS_WITH(read_ring_table(folder / name, "sky130", "tt"), ContainsSubstring(std::string(name) + ":8"));
    }
}

TEST_CASE("td_typ is the zero-shift ring of the path's own length, and each form keeps its own",
          "[rings][estimate]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = synthetic_results("ring-case-lengths");

    // rows of two lengths a cell, in both orders, with unequal offsets from the chain model
    std::map<std::pair<std::string, int>, double> offset = {
        {{"nand4_1", 21}, 3.0}, {{"nand4_1", 41}, 7.0}, {{"nor3_1", 21}, -5.0}, {{"nor3_1", 41}, -2.0}};
    RingTable rings = read_ring_table(ring_table_path(results, "sky130", "tt"), "sky130", "tt");
    rings.rows = {ring_row("nand4_1", 41, ring_model(nand_stage, 41, 0, 0) + offset[{"nand4_1", 41}], rings.measured),
                  ring_row("nand4_1", 21, ring_model(nand_stage, 21, 0, 0) + offset[{"nand4_1", 21}], rings.measured),
                  ring_row("nor3_1", 21, ring_model(nor_stage, 21, 0, 0) + offset[{"nor3_1", 21}], rings.measured),
                  ring_row("nor3_1", 41, ring_model(nor_stage, 41, 0, 0) + offset[{"nor3_1", 41}], rings.measured)};
    write_ring_table(ring_table_path(results, "sky130", "tt"), rings);

    for (int length : {21, 41}) {
        std::cout << "estimating rings of length " << length << "\n";
        std::vector<PathDelay> die = {
            {"d", "nand4_1", PathForm::Ring, length, ring_model(nand_stage, length, 25, -15) + offset[{"nand4_1", length}], "",
             synthetic_ring_setting},
            {"d", "nor3_1", PathForm::Ring, length, ring_model(nor_stage, length, 25, -15) + offset[{"nor3_1", length}], "",
             synthetic_ring_setting}};
        auto set = estimate_dies(kit, "tt", results, die, Typical::Simulated, default_solve_options());
        REQUIRE(set.dies.at(0).estimate.ok);
        CHECK(set.dies[0].estimate.shift(0) == Catch::Approx(25).margin(1e-6));
        CHECK(set.dies[0].estimate.shift(1) == Catch::Approx(-15).margin(1e-6));
    }

    // a ring of nand4_1 beside a chain of nor3_1 on the same die, each at the setting of its td_typ
    std::vector<PathDelay> mixed = {
        {"m", "nand4_1", PathForm::Ring, 21, ring_model(nand_stage, 21, -10, 30) + offset[{"nand4_1", 21}], "",
         synthetic_ring_setting},
        {"m", "nor3_1", PathForm::Chain, 160, 160 * nor_stage(-10, 30), "", synthetic_chain_setting}};
    auto set = estimate_dies(kit, "tt", results, mixed, Typical::Simulated, default_solve_options());
    REQUIRE(set.dies.at(0).estimate.ok);
    CHECK(set.dies[0].estimate.shift(0) == Catch::Approx(-10).margin(1e-6));
    CHECK(set.dies[0].estimate.shift(1) == Catch::Approx(30).margin(1e-6));
    CHECK_THAT(set.typical_sources.at(0), ContainsSubstring("zero-shift ring of length 21"));
    CHECK_THAT(set.typical_sources.at(1), ContainsSubstring("160 chain stages"));
}

TEST_CASE("a die average of rings uses the ring model and needs no ring table", "[rings][estimate]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = synthetic_results("ring-case-average");
    fs::remove(ring_table_path(results, "sky130", "tt"));

    auto dies = ring_die_at("a", 25, -15);
    for (const auto& row : ring_die_at("b", -5, 10)) dies.push_back(row);
    auto set = estimate_dies(kit, "tt", results, dies, Typical::DieAverage, default_solve_options());
    REQUIRE(set.missing == 0);

    // each estimate x solves model(x) - model(0) = delay - average, with the ring model by hand
    for (size_t d = 0; d < 2; ++d) {
        const Eigen::VectorXd& x = set.dies[d].estimate.shift;
        double nand_average = (dies[0].delay_ps + dies[2].delay_ps) / 2;
        double nor_average = (dies[1].delay_ps + dies[3].delay_ps) / 2;
        CHECK(ring_model(nand_stage, 21, x(0), x(1)) - ring_model(nand_stage, 21, 0, 0) ==
              Catch::Approx(dies[2 * d].delay_ps - nand_average).margin(1e-5));
        CHECK(ring_model(nor_stage, 21, x(0), x(1)) - ring_model(nor_stage, 21, 0, 0) ==
              Catch::Approx(dies[2 * d + 1].delay_ps - nor_average).margin(1e-5));
    }
    CHECK_THAT(set.typical_sources.at(0), ContainsSubstring("average of 2 dies"));

    // the absolute estimate of the same rings needs the table, and names it
    CHECK_THROWS_WITH(estimate_dies(kit, "tt", results, dies, Typical::Simulated, default_solve_options()),
                      ContainsSubstring("rings.csv"));
}

TEST_CASE("the ring gate takes its figures from the frequency file and the table", "[rings][gate]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = synthetic_results("ring-case-gate");
    ShiftPoint truth = ring_gate_point();
    double committed_nand = ring_model(nand_stage, 21, 0, 0) + ring_offset("nand4_1");
    double committed_nor = ring_model(nor_stage, 21, 0, 0) + ring_offset("nor3_1");
    double shifted_nand = ring_model(nand_stage, 21, truth.n_mv, truth.p_mv) + ring_offset("nand4_1");
    double shifted_nor = ring_model(nor_stage, 21, truth.n_mv, truth.p_mv) + ring_offset("nor3_1");

    // ||G^-1||inf of the rings' per-mV gradient at zero: a lap difference d reads as that times d
    Eigen::Matrix2d gradient;
    gradient << 20 * 0.05 + 0.04, 20 * 0.03 + 0.045, 20 * 0.02 + 0.04, 20 * 0.07 + 0.045;
    double mv_per_ps = gradient.inverse().cwiseAbs().rowwise().sum().maxCoeff();

    // the nor3_1 ring of the synthetic ring grid at its sample point
    const ShiftPoint sample = ring_grid_sample().at(0);
    const double grid_nor = synthetic_nor_ring(sample.n_mv, sample.p_mv);

    // unequal fresh differences of both signs, in both orders
    for (const auto& [nand_delta, nor_delta] : {std::make_pair(0.01, -0.03), std::make_pair(-0.03, 0.01)}) {
        std::cout << "ring gate with fresh differences " << nand_delta << " and " << nor_delta << " ps\n";
        std::vector<JobResult> done = {ring_result(committed_nand + nand_delta, 0.4), ring_result(shifted_nand, -0.2),
                                       ring_result(committed_nor + nor_delta, -0.3), ring_result(shifted_nor, 0.5),
                                       ring_result(grid_nor + 0.02, 0.1)};
        fs::path frequencies = scratch("gate") / "frequencies.csv";
        RingGate gate =
            ring_gate(kit, results, "tt", {"nand4_1", "nor3_1"}, tolerance("tight-1p"), {truth}, done, frequencies);

        CHECK(gate.committed_ps.at(0) == Catch::Approx(committed_nand).margin(1e-6));
        CHECK(gate.committed_ps.at(1) == Catch::Approx(committed_nor).margin(1e-6));
        CHECK(gate.fresh_ps.at(0) == Catch::Approx(committed_nand + nand_delta).margin(1e-9));
        CHECK(gate.shifted_ps.at(0).at(1) == Catch::Approx(shifted_nor).margin(1e-9));
        CHECK(gate.fresh_mv == Catch::Approx(mv_per_ps * 0.03).epsilon(1e-6));
        REQUIRE(gate.grid_fresh.size() == 1);
        CHECK(gate.grid_fresh[0].cell == "nor3_1");
        CHECK(gate.grid_fresh[0].committed_ps == Catch::Approx(grid_nor).margin(1e-6));
        CHECK(gate.grid_fresh[0].fresh_ps == Catch::Approx(grid_nor + 0.02).margin(1e-9));
        REQUIRE(gate.ok);
        CHECK(gate.error_mv < 1e-6);

        // the fresh zero-shift rings read as a die at G^-1 times their differences, to first order
        Eigen::Vector2d zero = gradient.inverse() * Eigen::Vector2d(nand_delta, nor_delta);
        REQUIRE(gate.zero_ok);
        CHECK(gate.estimate.dies.at(1).die == "zero-shift");
        CHECK(gate.estimate.dies.at(1).estimate.shift(0) == Catch::Approx(zero(0)).epsilon(2e-3));
        CHECK(gate.estimate.dies.at(1).estimate.shift(1) == Catch::Approx(zero(1)).epsilon(2e-3));
        CHECK(gate.zero_mv == Catch::Approx(zero.cwiseAbs().maxCoeff()).epsilon(2e-3));

        // the die went through a file of frequencies in MHz: a nand4_1 lap of 20 * 50.99 + 35.34 + 3 =
        // 1058.14 ps is 1e6 / 2116.28 = 472.527265 MHz
        CHECK(shifted_nand == Catch::Approx(1058.14).margin(1e-9));
        auto rows = read_delays(frequencies);
        REQUIRE(rows.size() == 4);
        CHECK_THAT(read_text(frequencies), ContainsSubstring("die,path,stages,frequency_mhz\n"));
        CHECK_THAT(read_text(frequencies), ContainsSubstring(",nand4_1,21,472.52726"));
        CHECK(rows[0].delay_ps == Catch::Approx(shifted_nand).epsilon(1e-11));
    }

    // a pair whose shifted rings read as zero shift fails on its error
    std::vector<JobResult> unshifted =
        done_with_grid_lap(committed_nand, committed_nand, committed_nor, committed_nor, grid_nor);
    RingGate flat = ring_gate(kit, results, "tt", {"nand4_1", "nor3_1"}, tolerance("tight-1p"), {truth}, unshifted,
                              scratch("gate") / "flat.csv");
    CHECK(flat.fresh_mv == Catch::Approx(0).margin(1e-9));
    CHECK(flat.zero_mv == Catch::Approx(0).margin(1e-6));
    CHECK_FALSE(ring_gate_passes(flat, 1.0));

    // a grid sample off its committed lap is the largest fresh difference, read through S
    std::vector<JobResult> off_grid = done_with_grid_lap(committed_nand, shifted_nand, committed_nor, shifted_nor,
                                                         grid_nor + 0.05);
    RingGate drifted = ring_gate(kit, results, "tt", {"nand4_1", "nor3_1"}, tolerance("tight-1p"), {truth}, off_grid,
                                 scratch("gate") / "drifted.csv");
    CHECK(drifted.fresh_mv == Catch::Approx(mv_per_ps * 0.05).epsilon(1e-6));
    CHECK_FALSE(ring_gate_passes(drifted, mv_per_ps * 0.05 * (1 - 1e-3)));
    CHECK(ring_gate_passes(drifted, mv_per_ps * 0.05 * (1 + 1e-3)));

    // a run that failed fails the gate's call
    std::vector<JobResult> failed = done_with_grid_lap(committed_nand, 0, committed_nor, shifted_nor, grid_nor);
    failed[1] = JobResult{};
    failed[1].error = "deck ring21 failed";
    CHECK_THROWS(ring_gate(kit, results, "tt", {"nand4_1", "nor3_1"}, tolerance("tight-1p"), {truth}, failed,
                           scratch("gate") / "failed.csv"));

    // runs that do not match the dies' count
    CHECK_THROWS_AS(ring_gate(kit, results, "tt", {"nand4_1", "nor3_1"}, tolerance("tight-1p"), {truth, {-40, 40}},
                              unshifted, scratch("gate") / "count.csv"),
                    std::invalid_argument);

    // a ring table made at another setting than the gate's runs
    CHECK_THROWS_AS(ring_gate(kit, results, "tt", {"nand4_1", "nor3_1"}, tolerance("default-2p"), {truth}, unshifted,
                              scratch("gate") / "setting.csv"),
                    TableError);
}

TEST_CASE("the ring gate's error is its worst die's, whichever comes first", "[rings][gate]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = synthetic_results("ring-case-gate-dies");
    const std::vector<ShiftPoint> truths = {{-40, 40}, {40, -40}};
    auto lap = [](double (*stage)(double, double), const std::string& cell, const ShiftPoint& at) {
        return ring_model(stage, 21, at.n_mv, at.p_mv) + ring_offset(cell);
    };

    // each die read at a point 1 mV or 3 mV off its truth in dVtn, in both orders
    for (const auto& [first_off, second_off] : {std::make_pair(1.0, 3.0), std::make_pair(3.0, 1.0)}) {
        std::cout << "ring gate with dies " << first_off << " and " << second_off << " mV off\n";
        const std::vector<ShiftPoint> read = {{truths[0].n_mv + first_off, truths[0].p_mv},
                                              {truths[1].n_mv + second_off, truths[1].p_mv}};
        std::vector<JobResult> done;
        for (const auto& [stage, cell] : {std::make_pair(&nand_stage, std::string("nand4_1")),
                                          std::make_pair(&nor_stage, std::string("nor3_1"))}) {
            done.push_back(ring_result(lap(stage, cell, {0, 0}), 0.1));
            for (const auto& point : read) done.push_back(ring_result(lap(stage, cell, point), -0.2));
        }
        const ShiftPoint sample = ring_grid_sample().at(0);
        done.push_back(ring_result(synthetic_nor_ring(sample.n_mv, sample.p_mv), 0));
        RingGate gate = ring_gate(kit, results, "tt", {"nand4_1", "nor3_1"}, tolerance("tight-1p"), truths, done,
                                  scratch("gate-dies") / "frequencies.csv");

        REQUIRE(gate.ok);
        REQUIRE(gate.errors_mv.size() == 2);
        CHECK(gate.errors_mv[0] == Catch::Approx(first_off).margin(1e-5));
        CHECK(gate.errors_mv[1] == Catch::Approx(second_off).margin(1e-5));
        CHECK(gate.error_mv == Catch::Approx(3.0).margin(1e-5));
        CHECK(gate.estimate.dies.at(2).die == "zero-shift");
        CHECK(gate.zero_mv < 1e-6);
        CHECK_FALSE(ring_gate_passes(gate, 1.0));
    }
}

TEST_CASE("frequencies are written to 12 digits over six decades", "[rings][delays]") {
    fs::path file = scratch("frequencies") / "f.csv";
    std::vector<PathDelay> rings = {{"d", "nand4_1", PathForm::Ring, 3, 43.210987, "", "tight-1p"},
                                    {"d", "nor3_1", PathForm::Ring, 161, 14425.123457, "", "tight-1p"},
                                    {"e", "nand4_1", PathForm::Ring, 21, 1234567.891234, "", "tight-1p"}};
    write_frequencies(file, rings, "tight-1p", {"case"});
    auto back = read_delays(file);
    REQUIRE(back.size() == 3);
    for (size_t k = 0; k < 3; ++k) {
        CHECK(back[k].form == PathForm::Ring);
        CHECK(back[k].stages == rings[k].stages);
        CHECK(back[k].delay_ps == Catch::Approx(rings[k].delay_ps).epsilon(1e-11));
        CHECK(back[k].setting == "tight-1p");
    }
}

TEST_CASE("a ring deck is rendered again from its name alone", "[rings][tables]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = synthetic_results("ring-case-names");
    std::string name = ring_deck_name("sky130", "tt", "nor3_1", "default-2p", 21, {30, -20});
    CHECK(name == "sky130/tt/nor3_1/default-2p/ring21-n30-p-20");
    Job job = ring_deck(kit, results, "tt", "nor3_1", tolerance("default-2p"), 21, {30, -20}, ring_shape(21));
    Job again = ring_deck_by_name(kit, results, name, ring_shape(21));
    CHECK(again.name == job.name);
    CHECK(again.deck == job.deck);

    CHECK_THROWS(ring_deck_by_name(kit, results, "sg13g2/tt/nor3_1/default-2p/ring21-n30-p-20", ring_shape(21)));
    CHECK_THROWS(ring_deck_by_name(kit, results, name + "x", ring_shape(21)));
    CHECK_THROWS(ring_deck_by_name(kit, results, "sky130/tt/nor3_1/default-2p/chip-n30-p-20", ring_shape(21)));
    CHECK_THROWS_AS(ring_deck_by_name(kit, results, "sky130/tt/nor3_1/default-2p/ring20-n0-p0", ring_shape(20)),
                    RingError);
}

TEST_CASE("a ring table whose header and keys both carry other period counts is stale", "[rings][tables]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = synthetic_results("ring-case-counts");
    PoolOptions options;
    options.jobs = 1;
    options.cache_dir = scratch("counts-cache");
    options.work_dir = scratch("counts-runs");
    Pool pool(options);

    // the table that a build of 2 more settling and 3 more measured periods would write
    RingShape other{21, ring_settle_periods + 2, ring_measured_periods + 3};
    RingTable table = read_ring_table(ring_table_path(results, "sky130", "tt"), "sky130", "tt");
    table.settle = other.settle;
    table.measured = other.measured;
    for (auto& row : table.rows) {
        row.periods_rise_ps = row.periods_fall_ps = 2 * other.measured * row.lap_ps;
        Job job = ring_deck(kit, results, "tt", row.cell, tolerance(table.tolerance), row.length, {0, 0}, other);
        table.decks.emplace_back(ring_deck_name("sky130", "tt", row.cell, table.tolerance, row.length, {0, 0}),
                                 pool.key(job));
    }
    int stale = 0;
    for (const auto& check : check_ring_decks(kit, results, table, pool)) stale += check.same() ? 0 : 1;
    CHECK(stale == 2);
}

TEST_CASE("a ring table row of a length that cannot oscillate fails naming the line", "[rings][tables]") {
    auto table = [](const std::string& row) {
        return "# kit: sky130\n# corner: tt\n# tolerance: default-2p\n# settle: 1\n# measured: 1\n# run: case\n"
               "cell,length,dvtn_mv,dvtp_mv,periods_rise_ps,periods_fall_ps,lap_ps\n" + row + "\n";
    };
    fs::path folder = scratch("parity-table");
    std::ofstream(folder / "even.csv") << table("nand4_1,20,0,0,2000.0000,2000.0000,1000.000000");
    std::ofstream(folder / "zero.csv") << table("nand4_1,0,0,0,2000.0000,2000.0000,1000.000000");
    std::ofstream(folder / "negative.csv") << table("nand4_1,-21,0,0,2000.0000,2000.0000,1000.000000");
    Kit kit = load_kit("sky130", default_kits_dir());
    CHECK_NOTHROW(read_ring_table(folder / "even.csv", "sky130", "tt"));
    CHECK_THROWS_WITH(read_ring_table(folder / "even.csv", kit, "tt"),
                      ContainsSubstring("even.csv:8") && ContainsSubstring("inversions"));
    CHECK_THROWS_WITH(read_ring_table(folder / "zero.csv", "sky130", "tt"), ContainsSubstring("zero.csv:8"));
    CHECK_THROWS_WITH(read_ring_table(folder / "negative.csv", "sky130", "tt"), ContainsSubstring("negative.csv:8"));
}

TEST_CASE("a die average of rings that would latch fails naming the line", "[rings][estimate]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    fs::path results = synthetic_results("ring-case-latch");
    fs::path even = scratch("latch") / "even.csv";
    std::ofstream(even) << "# setting: tight-1p\ndie,path,form,stages,delay_ps\na,nand4_1,ring,20,1000\na,nor3_1,ring,20,1600\n"
                           "b,nand4_1,ring,20,1001\nb,nor3_1,ring,20,1602\n";
    CHECK_THROWS_WITH(estimate_dies(kit, "tt", results, read_delays(even), Typical::DieAverage, default_solve_options()),
                      ContainsSubstring("even.csv:3"));
    fs::path one = scratch("latch") / "one.csv";
    std::ofstream(one) << "# setting: tight-1p\ndie,path,form,stages,delay_ps\na,nand4_1,ring,1,100\na,nor3_1,ring,1,100\n"
                          "b,nand4_1,ring,1,101\nb,nor3_1,ring,1,102\n";
    CHECK_THROWS_WITH(estimate_dies(kit, "tt", results, read_delays(one), Typical::DieAverage, default_solve_options()),
                      ContainsSubstring("one.csv:3"));
}

TEST_CASE("a lap that is not positive is not written as a frequency", "[rings][delays]") {
    fs::path file = scratch("nonpositive") / "f.csv";
    for (double lap : {0.0, -5.0, std::nan("")})
        CHECK_THROWS(write_frequencies(file, {{"d", "nand4_1", PathForm::Ring, 21, lap, "", "tight-1p"}}, "tight-1p",
                                       {"case"}));
}

TEST_CASE("a table made at another setting or with other period counts is named", "[rings][tables]") {
    fs::path results = synthetic_results("ring-case-setting");
    RingTable rings = read_ring_table(ring_table_path(results, "sky130", "tt"), "sky130", "tt");
    std::vector<DelayTable> chains = {synthetic("nand4_1", nand_stage), synthetic("nor3_1", nor_stage)};
    KitSettings settings{"default-1p", 0.5, "made-up"};
    CHECK(setting_mismatches(settings, chains, rings).empty());

    // one chain table of another setting, in either place
    for (size_t k = 0; k < chains.size(); ++k) {
        auto changed = chains;
        changed[k].tolerance = "default-2p";
        auto lines = setting_mismatches(settings, changed, rings);
        REQUIRE(lines.size() == 1);
        CHECK_THAT(lines[0], ContainsSubstring(changed[k].cell) && ContainsSubstring("default-2p"));
    }

    // the ring table's setting, which is the reference and not the kit's, and its counts
    RingTable other = rings;
    other.tolerance = settings.tolerance;
    CHECK(setting_mismatches(settings, chains, other).size() == 1);
    CHECK_THAT(setting_mismatches(settings, chains, other).at(0), ContainsSubstring("tight-1p"));
    CHECK(ring_setting_mismatches("tight-1p", rings).empty());
    CHECK(ring_setting_mismatches("default-1p", rings).size() == 1);
    other = rings;
    other.measured = ring_measured_periods + 1;
    CHECK_THAT(setting_mismatches(settings, chains, other).at(0), ContainsSubstring("measured"));
    other = rings;
    other.settle = ring_settle_periods + 1;
    CHECK(setting_mismatches(settings, chains, other).size() == 1);
}

TEST_CASE("the ring gate's zero-shift die fails just past the noise bound", "[rings][gate]") {
    RingGate gate;
    gate.ok = true;
    gate.error_mv = 1.0;
    gate.fresh_mv = 0.1;
    gate.zero_ok = true;
    gate.zero_mv = 0.5;
    CHECK(ring_gate_passes(gate, 0.5));
    gate.zero_mv = 0.5 + 1e-6;
    CHECK_FALSE(ring_gate_passes(gate, 0.5));
    gate.zero_mv = 0.1;
    gate.zero_ok = false;
    CHECK_FALSE(ring_gate_passes(gate, 0.5));
}
