// Pool size, runs in flight and start order
#include "pool/pool.hpp"

#include "synthetic.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <sched.h>

#include <cmath>
#include <fstream>
#include <iostream>
#include <limits>
#include <sstream>

using namespace shiftlens;
using namespace shiftlens::testing;
namespace fs = std::filesystem;
using Catch::Matchers::ContainsSubstring;

namespace {

fs::path scratch(const std::string& name) { return scratch_folder("pool", name); }

void write(const fs::path& file, const std::string& text) {
    fs::create_directories(file.parent_path());
    std::ofstream(file) << text;
}

// An RC step of a few hundred time points, whose delay is close to resistance x 1 pF x ln 2
Job rc_job(const std::string& name, int resistance_ohm, double cost = 0.0) {
    Job job;
    job.name = name;
    job.deck = "* rc " + name + "\nV1 a 0 PULSE(0 1 1n 0.1n 0.1n 5n 20n)\nR1 a b " + std::to_string(resistance_ohm) +
               "\nC1 b 0 1p\n.tran 10p 8n\n.meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1\n"
               ".control\necho @@point 0\nrun\nquit\n.endc\n.end\n";
    job.spiceinit = "set num_threads=1\n";
    job.measures = {"delay"};
    job.cost = cost;
    return job;
}

PoolOptions fresh_runs(const fs::path& folder, int jobs, std::ostream* progress = &std::cout) {
    PoolOptions options;
    options.jobs = jobs;
    options.cache_dir = folder / "cache";
    options.work_dir = folder / "runs";
    options.use_cache = false;
    options.progress = progress;
    return options;
}

// Names of the finished jobs in the order of the progress lines
std::vector<std::string> finish_order(const std::string& progress) {
    std::vector<std::string> names;
    std::istringstream lines(progress);
    for (std::string line; std::getline(lines, line);) {
        const auto open = line.rfind('(');
        const auto close = line.rfind(')');
        if (open != std::string::npos && close != std::string::npos && close > open)
            names.push_back(line.substr(open + 1, close - open - 1));
    }
    return names;
}

// Runs the jobs one at a time and returns the order in which they ran
std::vector<std::string> start_order(const std::string& folder_name, const std::vector<Job>& jobs) {
    std::ostringstream progress;
    Pool pool(fresh_runs(scratch(folder_name), 1, &progress));
    const auto results = pool.run(jobs);
    std::cout << progress.str();
    for (size_t k = 0; k < jobs.size(); ++k) {
        REQUIRE(results[k].ok);
        CHECK(results[k].name == jobs[k].name);
    }
    return finish_order(progress.str());
}

// Holds the calling thread to the first count CPUs of its mask, and gives the mask back after
class HeldToCores {
public:
    explicit HeldToCores(int count) {
        CPU_ZERO(&saved_);
        REQUIRE(sched_getaffinity(0, sizeof saved_, &saved_) == 0);
        cpu_set_t held;
        CPU_ZERO(&held);
        int taken = 0;
        for (int cpu = 0; cpu < CPU_SETSIZE && taken < count; ++cpu)
            if (CPU_ISSET(cpu, &saved_)) {
                CPU_SET(cpu, &held);
                ++taken;
            }
        REQUIRE(taken == count);
        REQUIRE(sched_setaffinity(0, sizeof held, &held) == 0);
    }
    ~HeldToCores() { sched_setaffinity(0, sizeof saved_, &saved_); }

private:
    cpu_set_t saved_;
};

// A fake /proc and /sys/fs/cgroup under root, for a process in the given cgroup
void fake_unified_tree(const fs::path& root, const std::string& group) {
    write(root / "proc/self/cgroup", "0::" + group + "\n");
    write(root / "proc/self/mountinfo",
          "24 1 8:1 / / rw,relatime shared:1 - ext4 /dev/sda1 rw\n"
          "32 24 0:27 / /sys/fs/cgroup rw,nosuid shared:9 - cgroup2 cgroup2 rw,nsdelegate\n");
    fs::create_directories(root / "sys/fs/cgroup" / fs::path(group).relative_path());
}

}  // namespace

TEST_CASE("cpu.max gives the CPUs of its quota and period, max none", "[pool]") {
    CHECK_FALSE(parse_cpu_max("max 100000\n").has_value());
    CHECK(parse_cpu_max("200000 100000\n") == 2.0);
    CHECK(parse_cpu_max("100000 200000\n") == 0.5);
    CHECK(parse_cpu_max("150000 100000") == 1.5);
}

TEST_CASE("a garbled cpu.max is an error naming its text, never no limit", "[pool]") {
    for (const std::string text : {"", "\n", "max", "max\n", "200000", "max 100000 7", "200000 100000 7", "abc 100000",
                                   "2e5 100000", "0 100000", "-1 100000", "200000 0", "200000 max", "1.5 1",
                                   "max 100000x"}) {
        INFO("cpu.max: '" << text << "'");
        CHECK_THROWS_AS(parse_cpu_max(text), JobError);
    }
    CHECK_THROWS_WITH(parse_cpu_max("lots 100000\n"), ContainsSubstring("'lots 100000'"));
}

TEST_CASE("cgroup v1 files give the CPUs of their quota, -1 none", "[pool]") {
    CHECK_FALSE(parse_cfs_quota("-1\n", "100000\n").has_value());
    CHECK(parse_cfs_quota("300000\n", "100000\n") == 3.0);
    CHECK(parse_cfs_quota("50000\n", "100000\n") == 0.5);
    CHECK(parse_cfs_quota("150000", "100000") == 1.5);

    for (const auto& [quota, period] : std::vector<std::pair<std::string, std::string>>{
             {"", "100000"}, {"-2", "100000"}, {"0", "100000"}, {"max", "100000"}, {"1.5e5", "100000"},
             {"150000", ""}, {"150000", "0"}, {"150000", "-100000"}, {"150000 1", "100000"}, {"-1", "x"}}) {
        INFO("quota '" << quota << "', period '" << period << "'");
        CHECK_THROWS_AS(parse_cfs_quota(quota, period), JobError);
    }
}

TEST_CASE("the pool size is the lesser of the affinity and the whole CPUs of the quota", "[pool]") {
    // unequal counts in both orders
    CHECK(usable_cores(8, 2.0) == 2);
    CHECK(usable_cores(2, 8.0) == 2);
    CHECK(usable_cores(3, parse_cpu_max("500000 100000")) == 3);
    CHECK(usable_cores(5, parse_cpu_max("300000 100000")) == 3);

    // no quota leaves the affinity
    CHECK(usable_cores(8, std::nullopt) == 8);
    CHECK(usable_cores(8, parse_cpu_max("max 100000")) == 8);
    CHECK(usable_cores(8, parse_cfs_quota("-1", "100000")) == 8);

    // a fraction of a CPU is dropped, but one run always goes
    CHECK(usable_cores(8, parse_cpu_max("150000 100000")) == 1);
    CHECK(usable_cores(8, 1.999) == 1);
    CHECK(usable_cores(8, 2.0) == 2);
    CHECK(usable_cores(2, 2.0) == 2);
    CHECK(usable_cores(2, 2.001) == 2);
    CHECK(usable_cores(8, 0.5) == 1);
    CHECK(usable_cores(1, 0.01) == 1);
}

TEST_CASE("the least quota of a cgroup and its parents binds", "[pool]") {
    const std::string group = "/user.slice/job.scope";

    SECTION("the parent's quota is the smaller") {
        const fs::path root = scratch("cgroup-parent");
        fake_unified_tree(root, group);
        write(root / "sys/fs/cgroup/user.slice/cpu.max", "300000 100000\n");
        write(root / "sys/fs/cgroup/user.slice/job.scope/cpu.max", "max 100000\n");
        CHECK(cgroup_cpu_quota(root) == 3.0);
    }
    SECTION("the cgroup's own quota is the smaller") {
        const fs::path root = scratch("cgroup-own");
        fake_unified_tree(root, group);
        write(root / "sys/fs/cgroup/user.slice/cpu.max", "500000 100000\n");
        write(root / "sys/fs/cgroup/user.slice/job.scope/cpu.max", "150000 100000\n");
        CHECK(cgroup_cpu_quota(root) == 1.5);
    }
    SECTION("a cgroup outside the namespace's root sees only the mount's own quota") {
        const fs::path root = scratch("cgroup-outside");
        fake_unified_tree(root, "/");
        write(root / "proc/self/cgroup", "0::/../sibling\n");
        write(root / "sys/fs/cgroup/cpu.max", "200000 100000\n");
        write(root / "sys/fs/sibling/cpu.max", "100000 100000\n");
        CHECK(cgroup_cpu_quota(root) == 2.0);
    }
    SECTION("no cpu.max anywhere is no quota") {
        const fs::path root = scratch("cgroup-none");
        fake_unified_tree(root, group);
        CHECK_FALSE(cgroup_cpu_quota(root).has_value());
    }
    SECTION("no /proc files is no quota") {
        CHECK_FALSE(cgroup_cpu_quota(scratch("cgroup-no-proc")).has_value());
    }
    SECTION("a garbled cpu.max fails naming the file") {
        const fs::path root = scratch("cgroup-garbled");
        fake_unified_tree(root, group);
        write(root / "sys/fs/cgroup/user.slice/cpu.max", "max\n");
        CHECK_THROWS_WITH(cgroup_cpu_quota(root),
                          ContainsSubstring((root / "sys/fs/cgroup/user.slice/cpu.max").string()));
    }
}

TEST_CASE("a cgroup v1 cpu tree is read at the process's group below the mount's root", "[pool]") {
    const fs::path root = scratch("cgroup-v1");
    write(root / "proc/self/cgroup", "5:memory:/docker/abc\n4:cpu,cpuacct:/docker/abc\n0::/\n");
    write(root / "proc/self/mountinfo",
          "32 24 0:27 / /sys/fs/cgroup ro,nosuid - tmpfs tmpfs ro,mode=755\n"
          "33 32 0:28 /docker/abc /sys/fs/cgroup/cpu,cpuacct ro,nosuid master:11 - cgroup cgroup rw,cpu,cpuacct\n"
          "34 32 0:29 /docker/abc /sys/fs/cgroup/memory ro,nosuid master:12 - cgroup cgroup rw,memory\n");
    write(root / "sys/fs/cgroup/cpu,cpuacct/cpu.cfs_quota_us", "250000\n");
    write(root / "sys/fs/cgroup/cpu,cpuacct/cpu.cfs_period_us", "100000\n");
    CHECK(cgroup_cpu_quota(root) == 2.5);

    write(root / "sys/fs/cgroup/cpu,cpuacct/cpu.cfs_quota_us", "-1\n");
    CHECK_FALSE(cgroup_cpu_quota(root).has_value());

    fs::remove(root / "sys/fs/cgroup/cpu,cpuacct/cpu.cfs_period_us");
    CHECK_THROWS_WITH(cgroup_cpu_quota(root), ContainsSubstring("cpu.cfs_period_us is missing"));
}

TEST_CASE("this machine's cgroups and affinity can be read", "[pool]") {
    const auto quota = cgroup_cpu_quota();
    const int affinity = affinity_cores();
    std::cout << "pool: affinity " << affinity << " CPUs, cgroup quota "
              << (quota ? std::to_string(*quota) + " CPUs" : std::string("none")) << ", available "
              << available_cores() << "\n";
    CHECK(affinity >= 1);
    CHECK(available_cores() == usable_cores(affinity, quota));
}

TEST_CASE("the pool sizes itself by the thread's affinity, not the machine's cores", "[pool][ngspice]") {
    const int machine = affinity_cores();
    {
        HeldToCores held(1);
        CHECK(affinity_cores() == 1);
        Pool pool(fresh_runs(scratch("affinity-one"), 0));
        CHECK(pool.options().jobs == 1);
    }
    if (machine >= 2 && usable_cores(2, cgroup_cpu_quota()) == 2) {
        HeldToCores held(2);
        CHECK(affinity_cores() == 2);
        Pool pool(fresh_runs(scratch("affinity-two"), 0));
        CHECK(pool.options().jobs == 2);
    }
    CHECK(affinity_cores() == machine);

    // a count that is given is kept
    Pool given(fresh_runs(scratch("affinity-given"), machine + 3));
    CHECK(given.options().jobs == machine + 3);
}

TEST_CASE("the pool never has more runs in flight than its jobs", "[pool][ngspice]") {
    std::vector<Job> jobs;
    for (int k = 0; k < 6; ++k) jobs.push_back(rc_job("rc" + std::to_string(k), 1000 + 100 * k));

    Pool single(fresh_runs(scratch("in-flight-one"), 1));
    CHECK(single.most_in_flight() == 0);
    for (const auto& result : single.run(jobs)) CHECK(result.ok);
    CHECK(single.most_in_flight() == 1);

    Pool pair(fresh_runs(scratch("in-flight-two"), 2));
    for (const auto& result : pair.run(jobs)) CHECK(result.ok);
    std::cout << "pool: jobs 2, most runs in flight " << pair.most_in_flight() << "\n";
    CHECK(pair.most_in_flight() >= 1);
    CHECK(pair.most_in_flight() <= 2);

    // runs served by the cache are not in flight
    PoolOptions cached = fresh_runs(scratch("in-flight-cached"), 2);
    cached.use_cache = true;
    Pool filling(cached);
    for (const auto& result : filling.run(jobs)) CHECK(result.ok);
    Pool reading(cached);
    for (const auto& result : reading.run(jobs)) CHECK(result.cached);
    CHECK(reading.most_in_flight() == 0);
}

// Registered on its own under taskset -c 0; it fails anywhere else
TEST_CASE("under one core the pool runs one deck at a time", "[.][one-core][ngspice]") {
    INFO("run this case under taskset -c 0");
    REQUIRE(affinity_cores() == 1);
    std::vector<Job> jobs;
    for (int k = 0; k < 4; ++k) jobs.push_back(rc_job("rc" + std::to_string(k), 1000 + 100 * k));
    Pool pool(fresh_runs(scratch("one-core"), 0));
    for (const auto& result : pool.run(jobs)) CHECK(result.ok);
    std::cout << "pool: jobs " << pool.options().jobs << ", most runs in flight " << pool.most_in_flight() << "\n";
    CHECK(pool.options().jobs == 1);
    CHECK(pool.most_in_flight() == 1);
}

TEST_CASE("the costliest runs start first and results keep the jobs' order", "[pool][ngspice]") {
    // unequal costs in both orders
    CHECK(start_order("order-rising", {rc_job("cheap", 1000, 1.0), rc_job("dear", 2000, 2.0)}) ==
          std::vector<std::string>{"dear", "cheap"});
    CHECK(start_order("order-falling", {rc_job("dear", 2000, 2.0), rc_job("cheap", 1000, 1.0)}) ==
          std::vector<std::string>{"dear", "cheap"});

    // equal costs keep the given order, zero costs among them
    CHECK(start_order("order-mixed", {rc_job("a", 1000), rc_job("b", 1100, 5.0), rc_job("c", 1200), rc_job("d", 1300, 0.5),
                                      rc_job("e", 1400, 5.0), rc_job("f", 1500)}) ==
          std::vector<std::string>{"b", "e", "d", "a", "c", "f"});
    CHECK(start_order("order-zero", {rc_job("z1", 1000), rc_job("z2", 1100), rc_job("z3", 1200)}) ==
          std::vector<std::string>{"z1", "z2", "z3"});

    // each result answers its own deck: the delay grows with R by close to 1 pF x ln 2 a kOhm
    Pool pool(fresh_runs(scratch("order-values"), 2));
    const auto results = pool.run({rc_job("r1k", 1000, 1.0), rc_job("r3k", 3000, 3.0), rc_job("r2k", 2000, 2.0)});
    REQUIRE(results.size() == 3);
    CHECK(results[0].name == "r1k");
    CHECK(results[1].name == "r3k");
    CHECK(results[2].name == "r2k");
    const double per_kilohm = 1e-12 * 1000 * std::log(2.0);
    for (const auto& [index, kilohms] : {std::pair{0, 1}, {1, 3}, {2, 2}}) {
        const double delay = results[index].values()[0].at("delay");
        INFO(results[index].name << ": " << delay);
        CHECK(delay > 0.9 * kilohms * per_kilohm);
        CHECK(delay < 1.1 * kilohms * per_kilohm);
    }
}

TEST_CASE("the cost does not enter the cache key", "[pool][ngspice]") {
    Pool pool(fresh_runs(scratch("cost-key"), 1));
    CHECK(pool.key(rc_job("rc", 1000, 0.0)) == pool.key(rc_job("rc", 1000, 7.5)));
    CHECK(pool.key(rc_job("rc", 1000)) != pool.key(rc_job("rc", 1100)));
}

TEST_CASE("a cost that is negative or not finite fails before any deck runs", "[pool][ngspice]") {
    const fs::path folder = scratch("bad-cost");
    Pool pool(fresh_runs(folder, 1));
    for (const double cost : {-1e-12, -1.0, std::numeric_limits<double>::quiet_NaN(),
                              std::numeric_limits<double>::infinity()}) {
        INFO("cost " << cost);
        CHECK_THROWS_WITH(pool.run({rc_job("good", 1000), rc_job("priced", 1100, cost)}),
                          ContainsSubstring("deck priced"));
    }
    CHECK_FALSE(fs::exists(folder / "runs"));
    CHECK(pool.most_in_flight() == 0);

    // a zero cost is the least allowed
    CHECK(pool.run({rc_job("free", 1000, 0.0)})[0].ok);
}

TEST_CASE("a run folder held by another run is refused, and free again when that run ends", "[pool][ngspice]") {
    const PoolOptions options = fresh_runs(scratch("folder-lock"), 1);
    {
        const FolderLock held(options.work_dir);
        CHECK_THROWS_WITH(FolderLock(options.work_dir), ContainsSubstring("is in use by another run"));
        Pool pool(options);
        CHECK_THROWS_WITH(pool.run({rc_job("rc-locked", 1000)}), ContainsSubstring(options.work_dir.string()));
    }
    Pool pool(options);
    for (const auto& result : pool.run({rc_job("rc-free", 1000)})) CHECK(result.ok);
    CHECK_NOTHROW(FolderLock(options.work_dir));
}
