// Delay files, tables and the worst-error pick
#include "source_dir.hpp"
#include "study/delays.hpp"
#include "study/recovery.hpp"
#include "study/table.hpp"
#include "study/tolerance.hpp"
#include "scratch.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <fstream>
#include <limits>

using namespace shiftlens;
namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

fs::path write_case(const std::string& name, const std::string& text) {
    fs::path folder = testing::process_folder() / "delays";
    fs::create_directories(folder);
    fs::path file = folder / name;
    std::ofstream(file) << text;
    return file;
}

fs::path case_file(const std::string& name) { return source_dir() / "tests" / "cases" / name; }

}  // namespace

TEST_CASE("a delay file is read in ps or ns", "[delays]") {
    auto rows = read_delays(case_file("delays_two_dies.csv"));
    REQUIRE(rows.size() == 4);
    CHECK(rows[0].die == "die1");
    CHECK(rows[0].form == PathForm::Chain);
    CHECK(rows[0].stages == 160);
    CHECK(rows[0].delay_ps == Catch::Approx(8840.25));
    CHECK_THAT(rows[3].where, ContainsSubstring("delays_two_dies.csv:7"));
    CHECK(rows[3].setting == "default-2p");

    auto in_ns = read_delays(
        write_case("ns.csv", "# setting: default-2p\ndie,path,form,stages,delay_ns\nd,nand4_1,chain,160,8.84025\n"));
    CHECK(in_ns[0].delay_ps == Catch::Approx(8840.25));
}

TEST_CASE("a file of each form is read, and one without the form fails", "[delays][rings]") {
    auto rings = read_delays(case_file("delays_rings.csv"));
    REQUIRE(rings.size() == 2);
    CHECK(rings[0].form == PathForm::Ring);
    CHECK(rings[0].stages == 21);
    CHECK(rings[1].delay_ps == Catch::Approx(1812.8));
    CHECK(read_delays(case_file("delays_two_dies.csv"))[0].form == PathForm::Chain);
    CHECK_THROWS_WITH(read_delays(case_file("delays_no_form.csv")),
                      ContainsSubstring("delays_no_form.csv:3") && ContainsSubstring("form"));
    CHECK_THROWS_WITH(read_delays(write_case("ns_no_form.csv", "die,path,stages,delay_ns\nd,nand4_1,160,8.8\n")),
                      ContainsSubstring("form"));
    CHECK_THROWS_WITH(read_delays(write_case("odd_form.csv", "die,path,form,stages,delay_ps\nd,nand4_1,loop,21,5\n")),
                      ContainsSubstring("odd_form.csv:2") && ContainsSubstring("loop"));
}

TEST_CASE("a frequency gives a lap of 1/(2f), as a hand calculation does", "[delays][rings]") {
    // 400 MHz: a period of 2.5 ns, so a lap of 1250 ps; 1/f would read 2500 ps
    CHECK(lap_from_frequency_ps(400e6) == Catch::Approx(1250.0).epsilon(1e-12));
    auto rows = read_delays(case_file("frequencies_two_dies.csv"));
    REQUIRE(rows.size() == 4);
    CHECK(rows[0].form == PathForm::Ring);
    CHECK(rows[0].stages == 21);
    CHECK(rows[0].delay_ps == Catch::Approx(1250.0).epsilon(1e-12));
    // 275.5 MHz by hand: 1e6 / (2 * 275.5) ps
    CHECK(rows[1].delay_ps == Catch::Approx(1814.882032667877).epsilon(1e-12));

    // each unit, and a file written by the tool read back
    const std::string setting = "# setting: tight-1p\n";
    auto in_ghz = read_delays(write_case("ghz.csv", setting + "die,path,stages,frequency_ghz\nd,nand4_1,21,0.4\n"));
    auto in_khz = read_delays(write_case("khz.csv", setting + "die,path,stages,frequency_khz\nd,nand4_1,21,400000\n"));
    auto in_hz = read_delays(write_case("hz.csv", setting + "die,path,stages,frequency_hz\nd,nand4_1,21,4e8\n"));
    CHECK(in_ghz[0].delay_ps == Catch::Approx(1250.0).epsilon(1e-12));
    CHECK(in_khz[0].delay_ps == Catch::Approx(1250.0).epsilon(1e-12));
    CHECK(in_hz[0].delay_ps == Catch::Approx(1250.0).epsilon(1e-12));
    fs::path written = write_case("written.csv", "");
    write_frequencies(written, {{"d", "nor3_1", PathForm::Ring, 41, 3637.123456, "", "tight-1p"}}, "tight-1p", {"test"});
    auto back = read_delays(written);
    CHECK(back[0].stages == 41);
    CHECK(back[0].delay_ps == Catch::Approx(3637.123456).epsilon(1e-11));
    CHECK_THROWS(write_frequencies(written, {{"d", "nor3_1", PathForm::Chain, 40, 3637.0, "", "tight-1p"}}, "tight-1p",
                                   {"test"}));
}

TEST_CASE("a frequency that is not positive, or one without its unit, fails naming the line", "[delays][rings]") {
    CHECK_THROWS_WITH(read_delays(write_case("zero_f.csv", "die,path,stages,frequency_mhz\nd,a,21,400\nd,b,21,0\n")),
                      ContainsSubstring("zero_f.csv:3"));
    CHECK_THROWS_WITH(read_delays(write_case("minus_f.csv", "die,path,stages,frequency_mhz\nd,a,21,-400\n")),
                      ContainsSubstring("minus_f.csv:2"));
    CHECK_THROWS_WITH(read_delays(write_case("no_unit.csv", "die,path,stages,frequency\nd,a,21,400\n")),
                      ContainsSubstring("no_unit.csv:1") && ContainsSubstring("unit"));
    CHECK_THROWS_WITH(read_delays(write_case("bad_f.csv", "die,path,stages,frequency_mhz\nd,a,21,4O0\n")),
                      ContainsSubstring("bad_f.csv:2"));
}

TEST_CASE("a missing or garbled delay file fails", "[delays]") {
    const std::string header = "die,path,form,stages,delay_ps\n";
    CHECK_THROWS_WITH(read_delays("/nonexistent/nokit.csv"), ContainsSubstring("nokit.csv"));
    CHECK_THROWS_WITH(read_delays(case_file("delays_garbled.csv")), ContainsSubstring("delays_garbled.csv:4"));
    CHECK_THROWS(read_delays(write_case("header.csv", "die,path,delay\nd,nand4_1,100\n")));
    CHECK_THROWS_WITH(read_delays(write_case("empty.csv", header)), ContainsSubstring("no delays"));
    CHECK_THROWS_WITH(read_delays(write_case("negative.csv", header + "d,nand4_1,chain,160,-5\n")),
                      ContainsSubstring("negative.csv:2"));
    CHECK_THROWS_WITH(read_delays(write_case("twice.csv", header + "d,a,chain,1,5\nd,a,chain,1,6\n")),
                      ContainsSubstring("twice.csv:3"));
    CHECK_THROWS_WITH(read_delays(write_case("trailing.csv", header + "d,a,chain,1,5ps\n")),
                      ContainsSubstring("trailing.csv:2"));
    CHECK_THROWS_WITH(read_delays(write_case("short.csv", header + "d,a,1,5\n")), ContainsSubstring("short.csv:2"));
}

TEST_CASE("a row of no stages or of a delay that is not finite is refused, naming its line", "[delays]") {
    const std::string header = "die,path,form,stages,delay_ps\n";
    const std::string good = "d,nand4_1,chain,1,8840.25\n";
    CHECK(read_delays(write_case("one_stage.csv", header + good + "# setting: default-2p\n"))[0].stages == 1);
    for (const std::string row : {"d,nor3_1,chain,0,8840.25", "d,nor3_1,chain,-1,8840.25", "d,nor3_1,chain,160,nan",
                                  "d,nor3_1,chain,160,inf", "d,nor3_1,ring,21,NAN", "d,nor3_1,ring,21,infinity"}) {
        INFO("row " << row);
        CHECK_THROWS_WITH(read_delays(write_case("bad_row.csv", header + good + row + "\n")),
                          ContainsSubstring("bad_row.csv:3") && ContainsSubstring("must be positive"));
    }

    // the same in a frequency file, whose lap would be 0 or not a number
    const std::string frequencies = "die,path,stages,frequency_mhz\nd,nand4_1,21,440\n";
    for (const std::string row : {"d,nor3_1,0,275.5", "d,nor3_1,21,inf", "d,nor3_1,21,nan"}) {
        INFO("row " << row);
        CHECK_THROWS_WITH(read_delays(write_case("bad_frequency.csv", frequencies + row + "\n")),
                          ContainsSubstring("bad_frequency.csv:3") && ContainsSubstring("must be positive"));
    }
}

TEST_CASE("a die file names its setting, and one without it or with a misspelt key is refused", "[delays]") {
    // chip's header: a comment with a colon, the setting, and the columns
    const std::vector<PathDelay> die = {{"d", "nand4_1", PathForm::Chain, 160, 8840.25, "", "default-2p"},
                                        {"d", "nor3_1", PathForm::Chain, 160, 12000.5, "", "default-2p"}};
    fs::path written = write_case("setting.csv", "");
    write_delays(written, die, "default-2p", {"simulated die on sky130 at tt: dVtn 20 mV", "written by hand"});
    auto back = read_delays(written);
    REQUIRE(back.size() == 2);
    CHECK(back[1].setting == "default-2p");
    CHECK(read_delays(case_file("delays_rings.csv"))[0].setting == "tight-1p");
    CHECK(read_delays(case_file("frequencies_two_dies.csv"))[3].setting == "tight-1p");
    CHECK_THROWS_WITH(write_delays(written, die, "", {"case"}), ContainsSubstring("no simulator setting"));
    CHECK_THROWS_WITH(write_frequencies(written, {{"d", "nand4_1", PathForm::Ring, 21, 1000, "", ""}}, "", {"case"}),
                      ContainsSubstring("no simulator setting"));

    // a file without the key, naming the file
    const std::string rows = "die,path,form,stages,delay_ps\nd,nand4_1,chain,160,8840.25\n";
    CHECK_THROWS_WITH(read_delays(write_case("no_setting.csv", "# a die of no named setting\n" + rows)),
                      ContainsSubstring("no_setting.csv names no simulator setting"));

    // a misspelt, unknown, empty or second key, naming its line
    for (const auto& [header, message] : std::vector<std::pair<std::string, std::string>>{
             {"# settin: default-2p\n", ":1: unknown header field 'settin'"},
             {"# setting: default-2p\n# runn: chip run\n", ":2: unknown header field 'runn'"},
             {"# setting: default-2p\n# tolerance: default-2p\n", ":2: unknown header field 'tolerance'"},
             {"# setting:\n", ":1: the setting field is empty"},
             {"# setting: default-2p\n# setting: tight-1p\n", ":2: a second setting field, after line 1"}}) {
        INFO("header " << header);
        CHECK_THROWS_WITH(read_delays(write_case("keys.csv", header + rows)), ContainsSubstring("keys.csv" + message));
    }
}

TEST_CASE("a garbled delay table fails", "[delays]") {
    CHECK_THROWS_WITH(read_table("/nonexistent/nokit/tt/nand4_1.csv"), ContainsSubstring("nokit"));
    CHECK_THROWS_WITH(read_table(case_file("table_garbled.csv")), ContainsSubstring("table_garbled.csv:9"));
}

TEST_CASE("the worst error is picked whichever comes first", "[delays]") {
    CHECK(worst_index({0.5, 1.25}) == 1);
    CHECK(worst_index({1.25, 0.5}) == 0);
    CHECK(worst_index({0.5, std::numeric_limits<double>::infinity(), 1.0}) == 1);
    CHECK_THROWS(worst_index({0.5, std::nan("")}));
    CHECK_THROWS(worst_index({}));
}

TEST_CASE("the cheapest tolerance under the bound is chosen", "[delays]") {
    // the count of time points decides, not the wall time
    ToleranceFigures loose{"default-1p", 3, 10, 0.1, "nand4_1", 0.99, 1000, 400.0};
    ToleranceFigures tight{"tight-1p", 3, 10, 0.01, "nor3_1", 0.1, 3000, 300.0};
    CHECK(cheapest_within({loose, tight}) == 0);
    CHECK(cheapest_within({tight, loose}) == 1);

    // equal counts keep the setting listed first
    ToleranceFigures same = tight;
    same.time_points = loose.time_points;
    CHECK(cheapest_within({loose, same}) == 0);
    CHECK(cheapest_within({same, loose}) == 0);

    // just past the limit the cheaper setting is refused
    loose.bound_mv = 1.0;
    CHECK(cheapest_within({loose, tight}) == 1);
    tight.bound_mv = 1.01;
    CHECK_THROWS(cheapest_within({loose, tight}));
}

TEST_CASE("the noise bound matches a hand calculation", "[delays]") {
    // cond 4, residual 0.05 ps, ||S|| 200 ps per 40 mV: 4 * 0.05 / 200 * 40 mV = 0.04 mV
    CHECK(noise_bound_mv(4.0, 0.05, 200.0) == Catch::Approx(0.04));
    // 0.001 ps a stage over 160 stages is 0.16 ps a path: 4 * 0.16 / 200 * 40 = 0.128 mV
    CHECK(difference_in_mv(-0.001, 4.0, 200.0, 160) == Catch::Approx(0.128));
}

TEST_CASE("the recovery gate fails just past each of its limits", "[delays]") {
    Recovery recovery;
    recovery.points.resize(2);
    recovery.worst_mv = 1.99;
    CHECK(recovery_passes(recovery, 0.0, 0.5));

    recovery.worst_mv = 2.01;
    CHECK_FALSE(recovery_passes(recovery, 0.0, 0.5));

    recovery.worst_mv = 1.0;
    CHECK(recovery_passes(recovery, 0.49, 0.5));
    CHECK_FALSE(recovery_passes(recovery, 0.51, 0.5));

    recovery.failed = 1;
    CHECK_FALSE(recovery_passes(recovery, 0.0, 0.5));
    CHECK_FALSE(recovery_passes(Recovery{}, 0.0, 0.5));
}

TEST_CASE("each committed stage delay agrees with its own stage's edges", "[delays][tables]") {
    // The stage delay comes from two four-stage spans; the mean of the first measured stage's
    // rising and falling output delays is a second measurement of it. A halved or doubled span
    // count, or a lost edge, moves the two apart by far more than 10 %.
    for (const std::string kit : {"sky130", "sg13g2"})
        for (const std::string cell : {"nand4_1", "nor3_1"}) {
            DelayTable table = read_table(table_path(default_results_dir(), kit, "tt", cell), kit, "tt", cell);
            for (const auto& row : table.rows) {
                double edges = (row.out_rise_ps + row.out_fall_ps) / 2;
                CHECK(std::abs(row.stage_ps - edges) < 0.1 * row.stage_ps);

                // both spans hold two rising and two falling edges of a settled chain, so they
                // agree; the first pulse after the operating point differed by 3 % on nor3_1
                CHECK(std::abs(row.span_rise_ps - row.span_fall_ps) < 0.005 * row.span_rise_ps);
            }
        }
}
