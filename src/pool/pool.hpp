// ngspice job pool and result cache
#pragma once

#include <filesystem>
#include <iosfwd>
#include <map>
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
    int jobs = 0;                          // 0: the number of cores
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
// The simulator program as posix_spawnp finds it, canonical; a JobError when it is nowhere
std::filesystem::path resolve_program(const std::string& ngspice = "ngspice");
// The spinit that ngspice reads before every deck: $SPICE_SCRIPTS/spinit, else
// $SPICE_LIB_DIR/scripts/spinit, else the scripts folder of the data folder compiled into the
// program. A JobError when that file is missing.
std::filesystem::path spinit_path(const std::filesystem::path& program);
// Paths and SHA-256 of the program, its spinit and every code model and OSDI file the spinit names
std::string simulator_fingerprint(const std::string& ngspice = "ngspice");
std::filesystem::path default_cache_dir();

class Pool {
public:
    explicit Pool(PoolOptions options);

    // Runs every job, cached ones excepted, and returns the results in the jobs' order.
    // Failed jobs are returned with ok false; nothing failed is cached.
    std::vector<JobResult> run(const std::vector<Job>& jobs);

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
};

// Names a run by the given name, or by default_name and today's date, with the ngspice version the
// pool runs (as "run of 2026-12-20 (ngspice-45)")
std::string run_name(const std::string& given, const Pool& pool, const std::string& default_name = "run");

}  // namespace shiftlens
