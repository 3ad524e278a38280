// Cache keys and failed runs
#include "pool/hash.hpp"
#include "pool/pool.hpp"

#include "synthetic.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <fstream>
#include <thread>
#include <unistd.h>

using namespace shiftlens;
using namespace shiftlens::testing;
namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

fs::path scratch(const std::string& name) { return scratch_folder("test", name); }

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

TEST_CASE("the spinit is found where ngspice looks for it, and a missing one fails", "[cache]") {
    fs::path folder = scratch("spinit");
    fs::create_directories(folder / "library" / "scripts");
    fs::create_directories(folder / "scripts");
    write(folder / "library" / "scripts" / "spinit", "set x11lineararcs\n");
    write(folder / "scripts" / "spinit", "set x11lineararcs\n");
    fs::path program = resolve_program();

    // the compiled-in folder, then $SPICE_LIB_DIR/scripts, then $SPICE_SCRIPTS over both
    unsetenv("SPICE_SCRIPTS");
    unsetenv("SPICE_LIB_DIR");
    fs::path installed = spinit_path(program);
    CHECK(installed.filename() == "spinit");
    CHECK(installed.parent_path().filename() == "scripts");
    setenv("SPICE_LIB_DIR", (folder / "library").c_str(), 1);
    CHECK(spinit_path(program) == folder / "library" / "scripts" / "spinit");
    setenv("SPICE_SCRIPTS", (folder / "scripts").c_str(), 1);
    CHECK(spinit_path(program) == folder / "scripts" / "spinit");
    unsetenv("SPICE_SCRIPTS");

    // a changed spinit changes the fingerprint, a missing one fails naming where it was sought
    std::string first = simulator_fingerprint();
    CHECK_THAT(first, ContainsSubstring((folder / "library" / "scripts" / "spinit").string()));
    write(folder / "library" / "scripts" / "spinit", "set x11lineararcs\nset ngbehavior=ps\n");
    CHECK(simulator_fingerprint() != first);
    fs::remove(folder / "library" / "scripts" / "spinit");
    CHECK_THROWS_WITH(simulator_fingerprint(), ContainsSubstring((folder / "library" / "scripts").string()));
    unsetenv("SPICE_LIB_DIR");
}

TEST_CASE("a spinit under SPICE_LIB_DIR that changes the transient gets its own cache entry", "[cache][ngspice]") {
    fs::path folder = scratch("spinit-runs");
    fs::create_directories(folder / "library" / "scripts");
    setenv("SPICE_LIB_DIR", (folder / "library").c_str(), 1);

    // the same deck under two spinits; the second forces a coarse step and moves the delay
    write(folder / "library" / "scripts" / "spinit", "set x11lineararcs\n");
    auto plain = Pool(options_in(folder)).run({rc_job("rc", rc_deck(""))});
    write(folder / "library" / "scripts" / "spinit", "set x11lineararcs\nset interp\noption method=gear maxord=1\n");
    auto changed = Pool(options_in(folder)).run({rc_job("rc", rc_deck(""))});
    unsetenv("SPICE_LIB_DIR");

    REQUIRE(plain[0].ok);
    REQUIRE(changed[0].ok);
    CHECK(plain[0].key != changed[0].key);
    CHECK_FALSE(changed[0].cached);
    CHECK(plain[0].values()[0].at("delay") != changed[0].values()[0].at("delay"));
}

TEST_CASE("the program itself is hashed, not only its version text", "[cache]") {
    fs::path folder = scratch("program");
    fs::path program = resolve_program();
    fs::copy_file(program, folder / "ngspice");
    std::string original = simulator_fingerprint((folder / "ngspice").string());
    CHECK_THAT(original, ContainsSubstring(sha256_file(program)));

    // one byte more, as another build of the same version would differ
    std::ofstream(folder / "ngspice", std::ios::app) << '\n';
    CHECK(simulator_fingerprint((folder / "ngspice").string()) != original);
}

TEST_CASE("a cache entry that does not answer its job is an error", "[cache][ngspice]") {
    fs::path folder = scratch("entry");
    Pool pool(options_in(folder));
    Job job = rc_job("rc", rc_deck(""));
    auto first = pool.run({job});
    REQUIRE(first[0].ok);
    fs::path entry = folder / "cache" / first[0].key.substr(0, 2) / (first[0].key + ".json");
    REQUIRE(fs::is_regular_file(entry));

    // the same deck asked for two points, or for a measure the entry lacks
    Job two = job;
    two.points = 2;
    auto counted = pool.run({two});
    CHECK_FALSE(counted[0].ok);
    CHECK_THAT(counted[0].error, ContainsSubstring("holds 1 points, the job has 2"));
    Job more = job;
    more.measures.push_back("slew");
    auto measured = pool.run({more});
    CHECK_FALSE(measured[0].ok);
    CHECK_THAT(measured[0].error, ContainsSubstring("lacks slew"));

    // a garbled entry
    write(entry, "{\"key\": \"");
    auto garbled = pool.run({job});
    CHECK_FALSE(garbled[0].ok);
    CHECK_THAT(garbled[0].error, ContainsSubstring(entry.string()));
}

TEST_CASE("time points are summed over a run's analyses", "[cache]") {
    CHECK(count_time_points("No. of Data Rows : 4366\nmore\nNo. of Data Rows : 34\n") == 4400);
    CHECK(count_time_points("no analysis ran\n") == 0);
}

TEST_CASE("the ngspice version probe removes its folder, run or failed", "[cache][ngspice]") {
    const fs::path folder = scratch("version-probe");
    const char* saved = std::getenv("TMPDIR");
    const std::string before = saved ? saved : "";
    setenv("TMPDIR", folder.c_str(), 1);
    std::string text, failure;
    try {
        text = ngspice_version();
        ngspice_version("false");
    } catch (const JobError& problem) {
        failure = problem.what();
    }
    // two probes at once each have a folder of their own
    std::vector<std::string> answers(4);
    std::vector<std::thread> probes;
    for (auto& answer : answers)
        probes.emplace_back([&answer] {
            try {
                answer = ngspice_version();
            } catch (const JobError& problem) {
                answer = problem.what();
            }
        });
    for (auto& probe : probes) probe.join();
    if (saved)
        setenv("TMPDIR", before.c_str(), 1);
    else
        unsetenv("TMPDIR");

    CHECK_THAT(text, ContainsSubstring("ngspice"));
    CHECK_THAT(failure, ContainsSubstring("cannot run 'false -v'"));
    for (const auto& answer : answers) CHECK(answer == text);
    CHECK(fs::is_empty(folder));
}
