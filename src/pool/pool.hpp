// ngspice job pool and result cache
#pragma once

#include <filesystem>
#include <iosfwd>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace shiftlens {

struct JobError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One ngspice batch run. The deck's control block prints "@@point K" before each analysis,
// K counting from 0, and every point must set each measurement in measures.
struct Job {
    std::string name;       // names the deck in progress lines and failures
    std::string deck;
    std::string spiceinit;  // written beside the deck; the run reads no other
    std::vector<std::string> measures;
    int points = 1;
    double cost = 0.0;  // expected ngspice time in any unit shared by one run's jobs; larger starts first
};

using PointValues = std::map<std::string, double>;

struct JobResult {
    std::string name;
    std::string key;
    bool ok = false;
    bool cached = false;
    std::string error;  // names the deck and ends with the tail of its log
    std::vector<PointValues> points;
    double seconds = 0.0;  // ngspice's wall time, kept with a cached entry
    long time_points = 0;  // accepted time points of every analysis, a cost that does not vary

    // The values, or a JobError carrying the failure
    const std::vector<PointValues>& values() const;
};

struct PoolOptions {
    int jobs = 0;                          // 0: available_cores()
    std::filesystem::path cache_dir;       // empty: $SHIFTLENS_CACHE or build/cache
    std::filesystem::path work_dir;        // run folders, one a worker
    bool use_cache = true;
    std::string ngspice = "ngspice";
    std::ostream* progress = nullptr;      // one line a finished job
};

// Reads a run's output into one map a point. Sets error and returns false on a failed run:
// an error line, a measurement that failed or is missing, or fewer points than the job has.
bool parse_output(const Job& job, const std::string& log, std::vector<PointValues>& points, std::string& error);

// Sum of the "No. of Data Rows" lines of a run's log
long count_time_points(const std::string& log);

std::string ngspice_version(const std::string& ngspice = "ngspice");

// Runs a program in a folder with stdout and stderr in the log; returns its exit status, 128 plus
// the signal for a program that was killed, or -1 when it could not be started
int run_program(const std::vector<std::string>& arguments, const std::filesystem::path& folder,
                const std::filesystem::path& log, const std::vector<std::string>& environment_overrides = {});
// The simulator program as posix_spawnp finds it, canonical; a JobError when it is nowhere
std::filesystem::path resolve_program(const std::string& ngspice = "ngspice");
// The spinit that ngspice reads before every deck: $SPICE_SCRIPTS/spinit, else
// $SPICE_LIB_DIR/scripts/spinit, else the scripts folder of the data folder compiled into the
// program. A JobError when that file is missing.
std::filesystem::path spinit_path(const std::filesystem::path& program);
// Paths and SHA-256 of the program, its spinit and every code model and OSDI file the spinit names
std::string simulator_fingerprint(const std::string& ngspice = "ngspice");
std::filesystem::path default_cache_dir();

// CPUs granted by a cgroup v2 cpu.max ("max 100000" grants no limit, so nullopt). A JobError
// naming the text when it is not a quota and a period in microseconds.
std::optional<double> parse_cpu_max(const std::string& text);
// CPUs granted by cgroup v1 cpu.cfs_quota_us and cpu.cfs_period_us (a quota of -1 is no limit)
std::optional<double> parse_cfs_quota(const std::string& quota, const std::string& period);
// Least CPU quota over the cgroups that hold this process and their parents, read from the
// /proc and /sys/fs/cgroup below root; nullopt when none sets one. A missing quota file is no
// limit, a garbled one a JobError naming the file.
std::optional<double> cgroup_cpu_quota(const std::filesystem::path& root = "/");
// CPUs in the process's affinity mask
int affinity_cores();
// The affinity count, lowered to the whole CPUs of a quota, and at least 1. A fraction is dropped
// so that no ngspice run is throttled and its wall time stays a fair cost.
int usable_cores(int affinity, std::optional<double> quota);
// usable_cores of this process
int available_cores();

// An exclusive lock on a run folder (its file pool.lock), held from construction until destruction;
// a JobError naming the folder when another process holds it
class FolderLock {
public:
    FolderLock() = default;
    explicit FolderLock(const std::filesystem::path& folder);
    FolderLock(FolderLock&& other) noexcept;
    FolderLock& operator=(FolderLock&& other) noexcept;
    FolderLock(const FolderLock&) = delete;
    FolderLock& operator=(const FolderLock&) = delete;
    ~FolderLock();

private:
    int descriptor_ = -1;
};

class Pool {
public:
    explicit Pool(PoolOptions options);

    // Runs every job, cached ones excepted, and returns the results in the jobs' order. The runs
    // start in descending cost, jobs of equal cost in their given order. Failed jobs are returned
    // with ok false; nothing failed is cached. A cost that is negative or not finite is a JobError
    // before any deck runs.
    std::vector<JobResult> run(const std::vector<Job>& jobs);

    // Most ngspice runs this pool has had in flight at once, over all its run calls
    int most_in_flight() const { return most_in_flight_; }

    std::string key(const Job& job);
    const std::string& version() const { return version_; }
    const PoolOptions& options() const { return options_; }

private:
    JobResult run_one(const Job& job, const std::string& key, const std::filesystem::path& folder);
    // False when there is no entry; a JobError when the entry does not answer the job
    bool load_cached(const Job& job, const std::string& key, JobResult& result) const;
    void store(const JobResult& result) const;
    std::filesystem::path entry(const std::string& key) const;

    PoolOptions options_;
    std::filesystem::path program_;
    std::string version_;
    int most_in_flight_ = 0;
};

// Names a run by the given name, or by default_name and today's date, with the ngspice version the
// pool runs (as "run of 2026-12-20 (ngspice-45)")
std::string run_name(const std::string& given, const Pool& pool, const std::string& default_name = "run");

}  // namespace shiftlens
