// A pool run killed midway and run again
#include "pool/pool.hpp"
#include "scratch.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <nlohmann/json.hpp>

#include <signal.h>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <chrono>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <thread>

using namespace shiftlens;
using namespace shiftlens::testing;
namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

fs::path scratch(const std::string& name) { return scratch_folder("resume", name); }

void write(const fs::path& file, const std::string& text) {
    fs::create_directories(file.parent_path());
    std::ofstream(file, std::ios::binary) << text;
}

std::string read(const fs::path& file) {
    std::ifstream in(file, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// An RC step with no device models. A gated deck first leaves the mark started-NAME in folder and
// then waits for folder/gate before its analysis, so that a run can be caught with it in flight.
Job rc_job(const std::string& name, int resistance_ohm, double cost, const fs::path& gate_folder = {}) {
    Job job;
    job.name = name;
    job.deck = "* rc " + name + "\nV1 a 0 PULSE(0 1 1n 0.1n 0.1n 5n 20n)\nR1 a b " + std::to_string(resistance_ohm) +
               "\nC1 b 0 1p\n.tran 10p 8n\n.meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1\n"
               ".control\n";
    if (!gate_folder.empty())
        job.deck += "shell sh " + (gate_folder / "wait.sh").string() + " " + gate_folder.string() + " " + name + "\n";
    job.deck += "echo @@point 0\nrun\nquit\n.endc\n.end\n";
    job.spiceinit = "set num_threads=1\n";
    job.measures = {"delay"};
    job.cost = cost;
    return job;
}

void write_gate_script(const fs::path& folder) {
    write(folder / "wait.sh", "touch \"$1/started-$2\"\nwhile [ ! -e \"$1/gate\" ]; do sleep 0.01; done\n");
}

PoolOptions cached_runs(const fs::path& folder, const std::string& cache = "cache") {
    PoolOptions options;
    options.jobs = 2;
    options.cache_dir = folder / cache;
    options.work_dir = folder / "runs";
    options.use_cache = true;
    return options;
}

// Names of the files in a folder tree whose names end in suffix; files that vanish meanwhile are skipped
std::set<std::string> files_ending(const fs::path& folder, const std::string& suffix) {
    std::set<std::string> names;
    std::error_code problem;
    for (fs::recursive_directory_iterator at(folder, problem), end; !problem && at != end; at.increment(problem)) {
        const std::string name = at->path().filename().string();
        if (name.size() >= suffix.size() && name.compare(name.size() - suffix.size(), suffix.size(), suffix) == 0)
            names.insert(name);
    }
    return names;
}

size_t marks(const fs::path& folder) {
    size_t count = 0;
    for (const auto& entry : fs::directory_iterator(folder))
        count += entry.path().filename().string().rfind("started-", 0) == 0;
    return count;
}

// A child process in a group of its own, with everything it starts. The test process is made their
// subreaper, so that on leaving scope the whole group is killed and reaped: no ngspice of the
// killed run outlives the test or writes into its folders afterwards.
class ChildGroup {
public:
    ChildGroup() {
        REQUIRE(prctl(PR_GET_CHILD_SUBREAPER, &was_subreaper_) == 0);
        REQUIRE(prctl(PR_SET_CHILD_SUBREAPER, 1) == 0);
    }
    ~ChildGroup() {
        kill_and_reap();
        prctl(PR_SET_CHILD_SUBREAPER, was_subreaper_);
    }

    // Runs body in a forked child that leaves with _exit, never returning into the test
    template <typename Body>
    void start(Body body) {
        std::cout.flush();
        std::cerr.flush();
        pid_ = fork();
        REQUIRE(pid_ >= 0);
        if (pid_ == 0) {
            setpgid(0, 0);
            try {
                body();
            } catch (...) {
            }
            _exit(0);
        }
        setpgid(pid_, pid_);
    }

    // True while the child runs
    bool running() {
        int status = 0;
        return pid_ > 0 && waitpid(pid_, &status, WNOHANG) == 0;
    }

    // SIGKILL to the child's group, then waits for each process of it
    void kill_and_reap() {
        if (pid_ <= 0) return;
        kill(-pid_, SIGKILL);
        int status = 0;
        while (waitpid(-pid_, &status, 0) > 0 || errno == EINTR) {
        }
        pid_ = -1;
    }

private:
    pid_t pid_ = -1;
    int was_subreaper_ = 0;
};

}  // namespace

TEST_CASE("a pool run killed midway keeps what it finished, and a rerun equals an uninterrupted run",
          "[pool][cache][ngspice]") {
    const fs::path folder = scratch("killed");
    write_gate_script(folder);

    // three quick decks start first; the three gated ones wait for the gate, so the kill comes with
    // exactly three entries written, two decks in flight and one not started
    std::vector<Job> jobs;
    for (int k = 0; k < 3; ++k) jobs.push_back(rc_job("quick" + std::to_string(k), 1000 + 200 * k, 2.0));
    for (int k = 0; k < 3; ++k) jobs.push_back(rc_job("gated" + std::to_string(k), 1100 + 200 * k, 1.0, folder));
    const size_t quick = 3;

    Pool killed_pool(cached_runs(folder));
    std::vector<std::string> keys;
    for (const auto& job : jobs) keys.push_back(killed_pool.key(job));
    const fs::path cache = killed_pool.options().cache_dir;
    auto entry = [&](size_t k) { return cache / keys[k].substr(0, 2) / (keys[k] + ".json"); };

    {
        ChildGroup child;
        child.start([&] { killed_pool.run(jobs); });
        const auto deadline = std::chrono::steady_clock::now() + std::chrono::seconds(120);
        bool caught = false, running = true, late = false;
        while (!caught && running && !late) {
            caught = files_ending(cache, ".json").size() >= quick && marks(folder) >= 2;
            running = child.running();
            late = std::chrono::steady_clock::now() > deadline;
            if (!caught) std::this_thread::sleep_for(std::chrono::milliseconds(5));
        }
        child.kill_and_reap();
        INFO("entries " << files_ending(cache, ".json").size() << ", gated decks started " << marks(folder));
        REQUIRE(running);
        REQUIRE(caught);
    }

    // the killed run left the quick decks' entries whole, and nothing else
    std::set<std::string> expected;
    for (size_t k = 0; k < quick; ++k) expected.insert(keys[k] + ".json");
    CHECK(files_ending(cache, ".json") == expected);
    for (size_t k = 0; k < quick; ++k) {
        INFO(entry(k).string());
        CHECK(nlohmann::json::parse(read(entry(k))).at("key") == keys[k]);
    }
    CHECK(marks(folder) == 2);

    // plant what a run killed while storing would leave: a half-written temporary entry, and a whole
    // one killed before its rename, each with a delay that no run gives
    nlohmann::json planted;
    planted["key"] = keys[3];
    planted["name"] = jobs[3].name;
    planted["points"] = std::vector<PointValues>{{{"delay", 1.0}}};
    planted["seconds"] = 0.0;
    planted["time_points"] = 1;
    const std::string whole = planted.dump(1);
    const fs::path half_file = entry(3).string() + ".tmp999999-1";
    write(half_file, whole.substr(0, whole.size() / 2));
    auto renamed = nlohmann::json::parse(whole);
    renamed["key"] = keys[4];
    const fs::path unrenamed_file = entry(4).string() + ".tmp999999-2";
    write(unrenamed_file, renamed.dump(1));

    // the rerun serves the finished decks from the cache and runs the rest
    write(folder / "gate", "");
    Pool resumed_pool(cached_runs(folder));
    const auto resumed = resumed_pool.run(jobs);

    // an uninterrupted run of the same decks in a fresh cache
    Pool fresh_pool(cached_runs(folder, "fresh-cache"));
    const auto fresh = fresh_pool.run(jobs);

    REQUIRE(resumed.size() == jobs.size());
    REQUIRE(fresh.size() == jobs.size());
    for (size_t k = 0; k < jobs.size(); ++k) {
        INFO(jobs[k].name << ": " << resumed[k].error << fresh[k].error);
        REQUIRE(resumed[k].ok);
        REQUIRE(fresh[k].ok);
        CHECK(resumed[k].cached == (k < quick));
        CHECK_FALSE(fresh[k].cached);
        CHECK(resumed[k].name == fresh[k].name);
        CHECK(resumed[k].key == fresh[k].key);
        CHECK(resumed[k].points == fresh[k].points);
        CHECK(resumed[k].time_points == fresh[k].time_points);
        CHECK(resumed[k].values()[0].at("delay") < 1e-8);
    }
    std::cout << "resume: " << quick << " decks served from the cache, " << jobs.size() - quick << " run again\n";

    // the rerun wrote the missing entries and left the planted files as they were
    CHECK(files_ending(cache, ".json").size() == jobs.size());
    CHECK(read(half_file) == whole.substr(0, whole.size() / 2));
    CHECK(read(unrenamed_file) == renamed.dump(1));
}

TEST_CASE("a truncated cache entry is refused naming the file, never taken as a result or run again",
          "[pool][cache][ngspice]") {
    const fs::path folder = scratch("truncated");
    const Job job = rc_job("rc", 1000, 0.0);
    Pool writer(cached_runs(folder));
    const auto first = writer.run({job});
    REQUIRE(first[0].ok);
    REQUIRE_FALSE(first[0].cached);
    const fs::path entry = writer.options().cache_dir / first[0].key.substr(0, 2) / (first[0].key + ".json");
    const std::string text = read(entry);
    REQUIRE(text.size() > 20);

    // every cut of the entry, the empty file among them
    Pool reader(cached_runs(folder));
    size_t refused = 0;
    for (size_t length = 0; length < text.size(); ++length) {
        write(entry, text.substr(0, length));
        const auto result = reader.run({job}).at(0);
        INFO("entry cut to " << length << " of " << text.size() << " bytes");
        CHECK_FALSE(result.ok);
        CHECK_FALSE(result.cached);
        CHECK(result.points.empty());
        CHECK_THAT(result.error, ContainsSubstring(entry.string()) && ContainsSubstring("is not JSON"));
        CHECK(read(entry) == text.substr(0, length));
        refused += !result.ok;
    }
    CHECK(refused == text.size());
    CHECK(reader.most_in_flight() == 0);

    // the whole entry is served again
    write(entry, text);
    const auto again = reader.run({job});
    REQUIRE(again[0].ok);
    CHECK(again[0].cached);
    CHECK(again[0].points == first[0].points);
    CHECK(reader.most_in_flight() == 0);
}
