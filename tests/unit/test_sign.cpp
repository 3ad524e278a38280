// Sign convention of the injected threshold shifts
#include "deck/chain.hpp"
#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "scratch.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/generators/catch_generators.hpp>

#include <cmath>
#include <iostream>

using namespace shiftlens;
namespace fs = std::filesystem;

TEST_CASE("a positive dVtn slows the falling output edge, a positive dVtp the rising one", "[sign][ngspice]") {
    std::string kit_name = GENERATE(as<std::string>{}, "sky130", "sg13g2");
    Kit kit = load_kit(kit_name, default_kits_dir());
    const MonitorCell& inverter = kit.cell(kit.inverter);

    fs::path folder = testing::process_folder() / "sign" / kit_name;
    PoolOptions options;
    options.jobs = 1;
    options.use_cache = false;
    options.work_dir = folder;
    Pool pool(options);
    Job job = chain_job(kit, inverter, "tt", {{0, 0}, {40, 0}, {0, 40}}, tolerance("default-1p"), kit_name + "/sign");
    auto points = pool.run({job}).at(0).values();

    double fall = points[0].at("out_fall"), rise = points[0].at("out_rise");
    double fall_n = points[1].at("out_fall") - fall, rise_n = points[1].at("out_rise") - rise;
    double fall_p = points[2].at("out_fall") - fall, rise_p = points[2].at("out_rise") - rise;
    std::cout << kit_name << " inv_1: dVtn +40 mV moves fall " << fall_n * 1e12 << " ps, rise " << rise_n * 1e12
              << " ps; dVtp +40 mV moves fall " << fall_p * 1e12 << " ps, rise " << rise_p * 1e12 << " ps\n";

    CHECK(fall_n > 0);
    CHECK(std::abs(rise_n) < fall_n / 3);
    CHECK(rise_p > 0);
    CHECK(std::abs(fall_p) < rise_p / 3);
}

TEST_CASE("a chain whose span does not fit is refused", "[sign]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    ChainShape odd{8, 3, 3};
    CHECK_THROWS(chain_job(kit, kit.cell("nand4_1"), "tt", {{0, 0}}, tolerance("default-1p"), "odd", odd));
    ChainShape long_span{8, 3, 6};
    CHECK_THROWS(chain_job(kit, kit.cell("nand4_1"), "tt", {{0, 0}}, tolerance("default-1p"), "long", long_span));
    CHECK_THROWS(chain_job(kit, kit.cell("nand4_1"), "tt", {}, tolerance("default-1p"), "empty"));
    CHECK_THROWS(tolerance("nokit"));
}
