// Cache keys and failed runs
#include "pool/hash.hpp"
#include "pool/pool.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fstream>
#include <unistd.h>

using namespace shiftlens;
namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

fs::path scratch(const std::string& name) {
    fs::path folder = fs::temp_directory_path() / ("shift-lens-test-" + std::to_string(getpid())) / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

void write(const fs::path& file, const std::string& text) { std::ofstream(file) << text; }

size_t files_in(const fs::path& folder) {
    if (!fs::exists(folder)) return 0;
    size_t count = 0;
    for (const auto& entry : fs::recursive_directory_iterator(folder)) count += entry.is_regular_file();
    return count;
}

std::string rc_deck(const std::string& extra, const std::string& target = "0.5") {
    return "* rc\nV1 a 0 PULSE(0 1 1n 0.1n 0.1n 5n 20n)\nR1 a b 1k\nC1 b 0 1p\n" + extra +
           ".tran 10p 10n\n.meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=" + target +
           " rise=1\n.control\necho @@point 0\nrun\nquit\n.endc\n.end\n";
}

Job rc_job(const std::string& name, const std::string& deck) {
    Job job;
    job.name = name;
    job.deck = deck;
    job.spiceinit = "set num_threads=1\n";
    job.measures = {"delay"};
    return job;
}

PoolOptions options_in(const fs::path& folder) {
    PoolOptions options;
    options.jobs = 2;
    options.cache_dir = folder / "cache";
    options.work_dir = folder / "runs";
    return options;
}

}  // namespace

TEST_CASE("the key follows nested include files", "[cache]") {
    fs::path folder = scratch("nested");
    write(folder / "models.lib", ".lib tt\n.include inner/params.spice\n.endl tt\n");
    fs::create_directories(folder / "inner");
    write(folder / "inner" / "params.spice", ".param vth0=0.4\n");
    std::string deck = "* deck\n.lib " + (folder / "models.lib").string() + " tt\n.end\n";

    FileHasher first;
    std::string before = cache_key(deck, "", "ngspice-45", first);
    auto set = included_files(deck, "", ".");
    REQUIRE(set.files.size() == 2);

    write(folder / "inner" / "params.spice", ".param vth0=0.41\n");
    FileHasher second;
    CHECK(cache_key(deck, "", "ngspice-45", second) != before);
}

TEST_CASE("the key follows the ngspice version and the osdi files", "[cache]") {
    fs::path folder = scratch("version");
    write(folder / "model.osdi", "binary one");
    std::string init = "osdi '" + (folder / "model.osdi").string() + "'\n";
    FileHasher hasher;
    std::string first = cache_key("* deck\n.end\n", init, "ngspice-45", hasher);
    CHECK(cache_key("* deck\n.end\n", init, "ngspice-46", hasher) != first);

    write(folder / "model.osdi", "binary two");
    FileHasher fresh;
    CHECK(cache_key("* deck\n.end\n", init, "ngspice-45", fresh) != first);
}

TEST_CASE("a deck naming a missing file cannot be keyed", "[cache]") {
    FileHasher hasher;
    CHECK_THROWS_WITH(cache_key("* deck\n.include /nonexistent/nokit.spice\n.end\n", "", "v", hasher),
                      ContainsSubstring("nokit.spice"));
}

TEST_CASE("a good run is cached and served again", "[cache][ngspice]") {
    fs::path folder = scratch("good");
    Pool pool(options_in(folder));
    auto first = pool.run({rc_job("rc", rc_deck(""))});
    REQUIRE(first[0].ok);
    CHECK_FALSE(first[0].cached);
    // the 50 % delay of a 1 kOhm, 1 pF RC driven by a 0.1 ns ramp is close to RC ln 2
    CHECK(first[0].values()[0].at("delay") > 0.6e-9);
    CHECK(first[0].values()[0].at("delay") < 0.75e-9);
    CHECK(files_in(folder / "cache") == 1);

    CHECK(first[0].time_points > 10);

    auto second = pool.run({rc_job("rc", rc_deck(""))});
    CHECK(second[0].cached);
    CHECK(second[0].time_points == first[0].time_points);
    CHECK(second[0].values()[0].at("delay") == first[0].values()[0].at("delay"));
}

TEST_CASE("a deck with a syntax error is not cached and its dependents fail", "[cache][ngspice]") {
    fs::path folder = scratch("syntax");
    Pool pool(options_in(folder));
    auto results = pool.run({rc_job("broken-rc", rc_deck("R2 b c d e f\n"))});
    CHECK_FALSE(results[0].ok);
    CHECK(files_in(folder / "cache") == 0);
    CHECK_THROWS_WITH(results[0].values(), ContainsSubstring("broken-rc") && ContainsSubstring("tail of its log"));
}

TEST_CASE("a measurement that never triggers is not cached", "[cache][ngspice]") {
    fs::path folder = scratch("untriggered");
    Pool pool(options_in(folder));
    auto results = pool.run({rc_job("rc-never", rc_deck("", "5"))});
    CHECK_FALSE(results[0].ok);
    CHECK(files_in(folder / "cache") == 0);
    CHECK_THROWS_WITH(results[0].values(), ContainsSubstring("rc-never"));
}

TEST_CASE("the output parser needs every point and measurement", "[cache]") {
    Job job = rc_job("parse", "");
    job.points = 2;
    std::vector<PointValues> points;
    std::string error;

    CHECK(parse_output(job, "@@point 0\ndelay = 1.5e-10 targ=1 trig=0\n@@point 1\ndelay = 1.6e-10\n", points, error));
    CHECK(points[1].at("delay") == 1.6e-10);

    CHECK_FALSE(parse_output(job, "@@point 0\ndelay = 1.5e-10\n", points, error));
    CHECK_THAT(error, ContainsSubstring("point 1"));

    CHECK_FALSE(parse_output(job, "@@point 0\ndelay = 1.5e-10\n@@point 1\nError: measure delay failed\n", points, error));
    CHECK_FALSE(parse_output(job, "@@point 0\ndelay = 1.5e-10\n@@point 3\ndelay = 1\n", points, error));

    // an analysis cut short fails its deck even where its measurements were printed
    CHECK_FALSE(parse_output(job,
                             "@@point 0\ndelay = 1.5e-10\n@@point 1\ndelay = 1.6e-10\n"
                             "doAnalyses: TRAN:  Timestep too small; time = 4.2e-09\n",
                             points, error));
    CHECK_THAT(error, ContainsSubstring("Timestep too small"));
}

TEST_CASE("a missing simulator fails before any deck runs", "[cache]") {
    PoolOptions options = options_in(scratch("missing"));
    options.ngspice = "nokit-ngspice";
    CHECK_THROWS_WITH(Pool(options), ContainsSubstring("nokit-ngspice"));
}

TEST_CASE("the simulator's spinit is part of its fingerprint", "[cache]") {
    fs::path folder = scratch("spinit");
    write(folder / "spinit", "set x11lineararcs\n");
    setenv("SPICE_SCRIPTS", folder.c_str(), 1);
    std::string first = spinit_fingerprint();
    write(folder / "spinit", "set x11lineararcs\nunset osdi_enabled\n");
    std::string second = spinit_fingerprint();
    fs::remove(folder / "spinit");
    std::string missing = spinit_fingerprint();
    unsetenv("SPICE_SCRIPTS");

    CHECK_THAT(first, ContainsSubstring((folder / "spinit").string()));
    CHECK(first != second);
    CHECK_THAT(missing, ContainsSubstring("not found"));
}

TEST_CASE("time points are summed over a run's analyses", "[cache]") {
    CHECK(count_time_points("No. of Data Rows : 4366\nmore\nNo. of Data Rows : 34\n") == 4400);
    CHECK(count_time_points("no analysis ran\n") == 0);
}
