// ngspice job pool and result cache
#include "pool/pool.hpp"

#include "pool/hash.hpp"

#include <ctime>
#include <fcntl.h>
#include <sched.h>
#include <spawn.h>
#include <sys/file.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <charconv>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iostream>
#include <mutex>
#include <nlohmann/json.hpp>
#include <regex>
#include <set>
#include <sstream>
#include <thread>

extern char** environ;

namespace shiftlens {

namespace fs = std::filesystem;

namespace {

std::string read_file(const fs::path& file) {
    std::ifstream in(file, std::ios::binary);
    std::ostringstream text;
    if (in) text << in.rdbuf();
    return text.str();
}

void write_file(const fs::path& file, const std::string& text) {
    std::ofstream out(file, std::ios::binary | std::ios::trunc);
    out << text;
    if (!out) throw JobError("cannot write " + file.string());
}

std::string tail(const std::string& log, int lines) {
    size_t position = log.size();
    int count = 0;
    while (position > 0) {
        size_t previous = log.rfind('\n', position - 1);
        if (previous == std::string::npos) return log;
        if (previous + 1 < position && ++count > lines) return log.substr(previous + 1);
        position = previous;
    }
    return log;
}


}  // namespace

FolderLock::FolderLock(const fs::path& folder) {
    fs::create_directories(folder);
    const fs::path file = folder / "pool.lock";
    descriptor_ = ::open(file.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
    if (descriptor_ < 0) throw JobError("cannot open " + file.string() + ": " + std::strerror(errno));
    if (::flock(descriptor_, LOCK_EX | LOCK_NB) != 0) {
        const int problem = errno;
        ::close(descriptor_);
        descriptor_ = -1;
        if (problem == EWOULDBLOCK)
            throw JobError("the run folder " + folder.string() +
                           " is in use by another run; give each run that goes on at once its own --work");
        throw JobError("cannot lock " + file.string() + ": " + std::strerror(problem));
    }
}

FolderLock::FolderLock(FolderLock&& other) noexcept : descriptor_(other.descriptor_) { other.descriptor_ = -1; }

FolderLock& FolderLock::operator=(FolderLock&& other) noexcept {
    if (this != &other) {
        if (descriptor_ >= 0) ::close(descriptor_);
        descriptor_ = other.descriptor_;
        other.descriptor_ = -1;
    }
    return *this;
}

FolderLock::~FolderLock() {
    if (descriptor_ >= 0) ::close(descriptor_);
}

int run_program(const std::vector<std::string>& arguments, const fs::path& folder, const fs::path& log,
                const std::vector<std::string>& environment_overrides) {
    std::vector<std::string> environment;
    for (char** entry = environ; *entry; ++entry) {
        std::string item(*entry);
        bool replaced = false;
        for (const auto& override_item : environment_overrides)
            if (item.compare(0, override_item.find('=') + 1, override_item, 0, override_item.find('=') + 1) == 0)
                replaced = true;
        if (!replaced) environment.push_back(item);
    }
    for (const auto& item : environment_overrides) environment.push_back(item);

    std::vector<char*> argv, envp;
    for (const auto& item : arguments) argv.push_back(const_cast<char*>(item.c_str()));
    argv.push_back(nullptr);
    for (const auto& item : environment) envp.push_back(const_cast<char*>(item.c_str()));
    envp.push_back(nullptr);

    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addchdir_np(&actions, folder.c_str());
    posix_spawn_file_actions_addopen(&actions, 1, log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_adddup2(&actions, 1, 2);
    posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);

    pid_t pid = 0;
    int failed = posix_spawnp(&pid, argv[0], &actions, nullptr, argv.data(), envp.data());
    posix_spawn_file_actions_destroy(&actions);
    if (failed != 0) return -1;
    int status = 0;
    while (waitpid(pid, &status, 0) < 0)
        if (errno != EINTR) return -1;
    if (WIFEXITED(status)) return WEXITSTATUS(status);
    return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

const std::vector<PointValues>& JobResult::values() const {
    if (!ok) throw JobError(error);
    return points;
}

bool parse_output(const Job& job, const std::string& log, std::vector<PointValues>& points, std::string& error) {
    static const std::regex marker(R"(^@@point\s+(\d+)\s*$)");
    static const std::regex measure(R"(^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$))");
    static const std::regex error_line(R"((^|\s)(error|fatal)\b)", std::regex::icase);
    static const std::regex ignored_line(
        R"(ignored!|can't find model|failed!|unknown (parameter|subckt|model)|timestep too small|simulation interrupted)",
        std::regex::icase);

    points.assign(static_cast<size_t>(job.points), {});
    int current = -1;
    std::istringstream lines(log);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::smatch match;
        if (std::regex_search(line, error_line) || std::regex_search(line, ignored_line)) {
            error = "line " + std::to_string(number) + " of the log: " + line;
            return false;
        }
        if (std::regex_match(line, match, marker)) {
            current = std::stoi(match[1]);
            if (current >= job.points) {
                error = "the log names point " + std::to_string(current) + " of " + std::to_string(job.points);
                return false;
            }
            continue;
        }
        if (current >= 0 && std::regex_search(line, match, measure)) {
            std::string name = match[1];
            for (auto& c : name) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
            for (const auto& wanted : job.measures)
                if (name == wanted) {
                    try {
                        points[static_cast<size_t>(current)][name] = std::stod(match[2]);
                    } catch (const std::exception&) {
                        error = "unreadable value for " + name + ": " + line;
                        return false;
                    }
                }
        }
    }
    for (size_t k = 0; k < points.size(); ++k)
        for (const auto& wanted : job.measures)
            if (!points[k].count(wanted)) {
                error = "measurement " + wanted + " is unset at point " + std::to_string(k);
                return false;
            }
    return true;
}

long count_time_points(const std::string& log) {
    static const std::regex rows(R"(No\. of Data Rows\s*:\s*(\d+))");
    long total = 0;
    for (auto match = std::sregex_iterator(log.begin(), log.end(), rows); match != std::sregex_iterator(); ++match)
        total += std::stol((*match)[1]);
    return total;
}

std::string ngspice_version(const std::string& ngspice) {
    // a folder of this call alone, removed on every way out
    std::string pattern = (fs::temp_directory_path() / "shift-lens-version-XXXXXX").string();
    if (!mkdtemp(pattern.data()))
        throw JobError("cannot make a folder for 'ngspice -v' in the temporary folder: " +
                       std::string(std::strerror(errno)));
    struct Removed {
        fs::path folder;
        ~Removed() {
            std::error_code ignored;
            fs::remove_all(folder, ignored);
        }
    } removed{pattern};
    const fs::path& folder = removed.folder;
    fs::path log = folder / "version.log";
    int status = run_program({ngspice, "-v"}, folder, log, {});
    std::string text = read_file(log);
    if (status != 0 || text.find("ngspice") == std::string::npos)
        throw JobError("cannot run '" + ngspice + " -v' (exit " + std::to_string(status) + "): " + tail(text, 5));
    return text;
}

fs::path resolve_program(const std::string& ngspice) {
    fs::path program = ngspice;
    if (!program.has_parent_path()) {
        const char* path = std::getenv("PATH");
        std::istringstream folders(path ? path : "");
        std::string folder;
        program.clear();
        while (std::getline(folders, folder, ':')) {
            fs::path candidate = fs::path(folder.empty() ? "." : folder) / ngspice;
            if (fs::is_regular_file(candidate) && access(candidate.c_str(), X_OK) == 0) {
                program = candidate;
                break;
            }
        }
        if (program.empty()) throw JobError("'" + ngspice + "' is not on PATH");
    }
    if (!fs::is_regular_file(program)) throw JobError("the simulator " + program.string() + " is not a file");
    return fs::weakly_canonical(program);
}

// The data folder compiled into the binary, which ngspice uses when $SPICE_LIB_DIR is unset
fs::path compiled_data_dir(const fs::path& program) {
    std::string binary = read_file(program);
    const std::string tail_text = "/share/ngspice";
    std::set<std::string> found;
    for (size_t at = binary.find(tail_text); at != std::string::npos; at = binary.find(tail_text, at + 1)) {
        size_t end = at + tail_text.size();
        if (end >= binary.size() || binary[end] != '\0') continue;
        size_t begin = at;
        while (begin > 0 && std::isprint(static_cast<unsigned char>(binary[begin - 1]))) --begin;
        std::string text = binary.substr(begin, end - begin);
        if (!text.empty() && text[0] == '/') found.insert(text);
    }
    if (found.size() != 1)
        throw JobError("cannot tell which data folder " + program.string() + " was built with (" +
                       std::to_string(found.size()) + " candidates); set SPICE_LIB_DIR");
    return *found.begin();
}

fs::path spinit_path(const fs::path& program) {
    fs::path scripts;
    if (const char* folder = std::getenv("SPICE_SCRIPTS"); folder && *folder)
        scripts = folder;
    else if (const char* library = std::getenv("SPICE_LIB_DIR"); library && *library)
        scripts = fs::path(library) / "scripts";
    else
        scripts = compiled_data_dir(program) / "scripts";
    fs::path spinit = scripts / "spinit";
    if (!fs::is_regular_file(spinit))
        throw JobError("ngspice would read its spinit from " + spinit.string() +
                       ", which is not a file, so its runs cannot be keyed");
    return spinit;
}

std::string simulator_fingerprint(const std::string& ngspice) {
    fs::path program = resolve_program(ngspice);
    fs::path spinit = spinit_path(program);
    std::string text = "binary " + program.string() + " " + sha256_file(program) + "\n";
    text += "spinit " + spinit.string() + " " + sha256_file(spinit) + "\n";

    // the code models and OSDI files that the spinit may load, whether or not its conditions hold
    std::istringstream lines(read_file(spinit));
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string keyword, name;
        if (!(words >> keyword >> name) || (keyword != "codemodel" && keyword != "osdi")) continue;
        if (name.size() >= 2 && (name.front() == '\'' || name.front() == '"')) name = name.substr(1, name.size() - 2);
        fs::path file = fs::path(name).is_absolute() ? fs::path(name) : spinit.parent_path() / name;
        text += keyword + " " + file.string() + " " +
                (fs::is_regular_file(file) ? sha256_file(file) : std::string("missing")) + "\n";
    }
    return text;
}

fs::path default_cache_dir() {
    if (const char* folder = std::getenv("SHIFTLENS_CACHE"); folder && *folder) return folder;
    return fs::path("build") / "cache";
}

namespace {

std::optional<long long> whole_number(const std::string& text) {
    long long value = 0;
    const char* end = text.data() + text.size();
    auto [stop, problem] = std::from_chars(text.data(), end, value);
    if (problem != std::errc() || stop != end) return std::nullopt;
    return value;
}

std::vector<std::string> words_of(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> words;
    for (std::string word; in >> word;) words.push_back(word);
    return words;
}

long long period_of(const std::string& word, const std::string& text) {
    auto period = whole_number(word);
    if (!period || *period <= 0) throw JobError("'" + text + "' has no period in microseconds");
    return *period;
}

// Undoes the octal escapes (\040 for a space) of a mountinfo field
std::string unescape_mount_field(const std::string& field) {
    std::string text;
    for (size_t k = 0; k < field.size(); ++k) {
        if (field[k] == '\\' && k + 3 < field.size() && std::isdigit(static_cast<unsigned char>(field[k + 1])) &&
            std::isdigit(static_cast<unsigned char>(field[k + 2])) && std::isdigit(static_cast<unsigned char>(field[k + 3]))) {
            text += static_cast<char>(std::stoi(field.substr(k + 1, 3), nullptr, 8));
            k += 3;
        } else {
            text += field[k];
        }
    }
    return text;
}

bool lists(const std::string& comma_list, const std::string& item) {
    std::istringstream in(comma_list);
    for (std::string entry; std::getline(in, entry, ',');)
        if (entry == item) return true;
    return false;
}

std::string trimmed(const std::string& text) {
    const auto begin = text.find_first_not_of(" \t\r\n");
    if (begin == std::string::npos) return "";
    return text.substr(begin, text.find_last_not_of(" \t\r\n") - begin + 1);
}

}  // namespace

std::optional<double> parse_cpu_max(const std::string& text) {
    const auto words = words_of(text);
    if (words.size() != 2) throw JobError("'" + trimmed(text) + "' is not a quota and a period");
    const long long period = period_of(words[1], trimmed(text));
    if (words[0] == "max") return std::nullopt;
    auto quota = whole_number(words[0]);
    if (!quota || *quota <= 0) throw JobError("'" + trimmed(text) + "' has neither max nor a quota in microseconds");
    return static_cast<double>(*quota) / static_cast<double>(period);
}

std::optional<double> parse_cfs_quota(const std::string& quota_text, const std::string& period_text) {
    const auto quota_words = words_of(quota_text);
    const auto period_words = words_of(period_text);
    if (quota_words.size() != 1) throw JobError("quota '" + trimmed(quota_text) + "' is not one number");
    if (period_words.size() != 1) throw JobError("period '" + trimmed(period_text) + "' is not one number");
    const long long period = period_of(period_words[0], period_words[0]);
    auto quota = whole_number(quota_words[0]);
    if (quota && *quota == -1) return std::nullopt;
    if (!quota || *quota <= 0) throw JobError("quota '" + quota_words[0] + "' is neither -1 nor microseconds");
    return static_cast<double>(*quota) / static_cast<double>(period);
}

std::optional<double> cgroup_cpu_quota(const fs::path& root) {
    const fs::path self = root / "proc" / "self";
    if (!fs::exists(self / "cgroup") || !fs::exists(self / "mountinfo")) return std::nullopt;

    // find the process's cgroup in the unified tree and in a v1 tree holding cpu
    std::string unified_path, cpu_path;
    std::istringstream groups(read_file(self / "cgroup"));
    for (std::string line; std::getline(groups, line);) {
        const auto first = line.find(':');
        const auto second = first == std::string::npos ? first : line.find(':', first + 1);
        if (second == std::string::npos) continue;
        const std::string controllers = line.substr(first + 1, second - first - 1);
        const std::string path = line.substr(second + 1);
        if (line.compare(0, first, "0") == 0 && controllers.empty())
            unified_path = path;
        else if (lists(controllers, "cpu"))
            cpu_path = path;
    }

    std::optional<double> least;
    auto keep = [&](std::optional<double> quota) {
        if (quota && (!least || *quota < *least)) least = quota;
    };
    auto read_quota = [&](const fs::path& folder, bool unified) {
        const fs::path file = folder / (unified ? "cpu.max" : "cpu.cfs_quota_us");
        if (!fs::exists(file)) return;
        try {
            if (unified) {
                keep(parse_cpu_max(read_file(file)));
            } else {
                const fs::path period = folder / "cpu.cfs_period_us";
                if (!fs::exists(period)) throw JobError(period.string() + " is missing");
                keep(parse_cfs_quota(read_file(file), read_file(period)));
            }
        } catch (const JobError& problem) {
            throw JobError("the CPU quota in " + file.string() + " cannot be read (" + problem.what() +
                           "), so the pool cannot size itself; give it a job count");
        }
    };

    // walk from each cgroup folder up to its mount, since a parent's quota binds as well
    std::istringstream mounts(read_file(self / "mountinfo"));
    for (std::string line; std::getline(mounts, line);) {
        const auto words = words_of(line);
        const auto separator = std::find(words.begin(), words.end(), "-");
        if (words.size() < 5 || std::distance(separator, words.end()) < 4) continue;
        const std::string type = *(separator + 1);
        const std::string options = *(separator + 3);
        const bool unified = type == "cgroup2";
        if (!unified && !(type == "cgroup" && lists(options, "cpu"))) continue;
        const std::string& path = unified ? unified_path : cpu_path;
        if (path.empty()) continue;

        const std::string mount_root = unescape_mount_field(words[3]);
        const fs::path mount_point = root / fs::path(unescape_mount_field(words[4])).relative_path();
        std::string inside = path;
        if (mount_root != "/") {
            if (path.compare(0, mount_root.size(), mount_root) == 0 &&
                (path.size() == mount_root.size() || path[mount_root.size()] == '/'))
                inside = path.substr(mount_root.size());
            else
                inside = "/";
        }
        // a cgroup outside the namespace's root reads as "/.."; only the mount's own quota is visible then
        fs::path top = mount_point.lexically_normal();
        if (!top.has_filename()) top = top.parent_path();
        fs::path folder = (top / fs::path(inside).relative_path()).lexically_normal();
        if (!folder.has_filename()) folder = folder.parent_path();
        const fs::path below = folder.lexically_relative(top);
        if (below.empty() || *below.begin() == "..") folder = top;
        for (;;) {
            read_quota(folder, unified);
            if (folder == top || folder.parent_path() == folder) break;
            folder = folder.parent_path();
        }
    }
    return least;
}

int affinity_cores() {
    for (int size = CPU_SETSIZE;; size *= 2) {
        cpu_set_t* set = CPU_ALLOC(size);
        if (!set) throw JobError("cannot hold a CPU set of " + std::to_string(size) + " CPUs");
        const size_t bytes = CPU_ALLOC_SIZE(size);
        CPU_ZERO_S(bytes, set);
        const int status = sched_getaffinity(0, bytes, set);
        const int problem = errno;
        const int count = status == 0 ? CPU_COUNT_S(bytes, set) : 0;
        CPU_FREE(set);
        if (status == 0) return count;
        if (problem != EINVAL || size >= (1 << 20))
            throw JobError(std::string("cannot read the CPU affinity: ") + std::strerror(problem));
    }
}

int usable_cores(int affinity, std::optional<double> quota) {
    int cores = affinity;
    if (quota) cores = static_cast<int>(std::min<double>(cores, std::floor(*quota)));
    return std::max(1, cores);
}

int available_cores() { return usable_cores(affinity_cores(), cgroup_cpu_quota()); }

Pool::Pool(PoolOptions options) : options_(std::move(options)) {
    if (options_.jobs <= 0) options_.jobs = available_cores();
    if (options_.cache_dir.empty()) options_.cache_dir = default_cache_dir();
    if (options_.work_dir.empty()) options_.work_dir = fs::path("build") / "runs";
    program_ = resolve_program(options_.ngspice);
    version_ = ngspice_version(program_.string()) + "\n" + simulator_fingerprint(program_.string());
}

std::string Pool::key(const Job& job) {
    FileHasher hasher;
    return cache_key(job.deck, job.spiceinit, version_, hasher);
}

fs::path Pool::entry(const std::string& key) const {
    return options_.cache_dir / key.substr(0, 2) / (key + ".json");
}

bool Pool::load_cached(const Job& job, const std::string& key, JobResult& result) const {
    fs::path file = entry(key);
    if (!fs::is_regular_file(file)) return false;

    // an entry that does not answer its job is an error, never a result and never a rerun
    auto refuse = [&](const std::string& why) {
        throw JobError("cache entry " + file.string() + " of deck " + job.name + " " + why);
    };
    nlohmann::json data;
    try {
        data = nlohmann::json::parse(read_file(file));
    } catch (const std::exception& problem) {
        refuse(std::string("is not JSON: ") + problem.what());
    }
    try {
        if (data.at("key").get<std::string>() != key) refuse("holds another key");
        result.points.clear();
        for (const auto& point : data.at("points")) result.points.push_back(point.get<PointValues>());
        result.seconds = data.at("seconds").get<double>();
        result.time_points = data.at("time_points").get<long>();
    } catch (const nlohmann::json::exception& problem) {
        refuse(std::string("lacks a field: ") + problem.what());
    }
    if (result.points.size() != static_cast<size_t>(job.points))
        refuse("holds " + std::to_string(result.points.size()) + " points, the job has " + std::to_string(job.points));
    for (size_t k = 0; k < result.points.size(); ++k) {
        for (const auto& wanted : job.measures)
            if (!result.points[k].count(wanted)) refuse("lacks " + wanted + " at point " + std::to_string(k));
        if (result.points[k].size() != job.measures.size())
            refuse("holds " + std::to_string(result.points[k].size()) + " measures at point " + std::to_string(k) +
                   ", the job has " + std::to_string(job.measures.size()));
    }
    return true;
}

void Pool::store(const JobResult& result) const {
    fs::path file = entry(result.key);
    fs::create_directories(file.parent_path());
    nlohmann::json data;
    data["key"] = result.key;
    data["name"] = result.name;
    data["points"] = result.points;
    data["seconds"] = result.seconds;
    data["time_points"] = result.time_points;
    // write under a temporary name and rename, so an interrupted run leaves no half entry
    fs::path temporary = file;
    temporary += ".tmp" + std::to_string(getpid()) + "-" +
                 std::to_string(std::hash<std::thread::id>()(std::this_thread::get_id()));
    write_file(temporary, data.dump(1));
    fs::rename(temporary, file);
}

JobResult Pool::run_one(const Job& job, const std::string& key, const fs::path& relative_folder) {
    const fs::path folder = fs::absolute(relative_folder);
    JobResult result;
    result.name = job.name;
    result.key = key;

    fs::remove_all(folder);
    fs::create_directories(folder);
    write_file(folder / "deck.sp", job.deck);
    write_file(folder / ".spiceinit", job.spiceinit);
    fs::path log = folder / "run.log";

    auto start = std::chrono::steady_clock::now();
    int status = run_program({program_.string(), "-b", "deck.sp"}, folder, log,
                       {"SPICE_USERINIT_DIR=" + folder.string(), "OMP_NUM_THREADS=1"});
    result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::string text = read_file(log);
    std::string why;
    if (status != 0)
        why = status < 0 ? "ngspice could not be started" : "ngspice exited with status " + std::to_string(status);
    else if (!parse_output(job, text, result.points, why))
        ;
    else {
        result.ok = true;
        result.time_points = count_time_points(text);
        return result;
    }

    // keep the failed log beside the run folders
    fs::path kept = options_.work_dir / "failed";
    fs::create_directories(kept);
    std::string base = job.name;
    for (auto& c : base)
        if (c == '/' || c == ' ') c = '_';
    if (fs::exists(log)) fs::copy_file(log, kept / (base + ".log"), fs::copy_options::overwrite_existing);
    fs::copy_file(folder / "deck.sp", kept / (base + ".sp"), fs::copy_options::overwrite_existing);
    result.error = "deck " + job.name + " failed: " + why + " (log kept as " + (kept / (base + ".log")).string() +
                   ")\n--- tail of its log ---\n" + tail(text, 12);
    result.points.clear();
    return result;
}

std::vector<JobResult> Pool::run(const std::vector<Job>& jobs) {
    for (const auto& job : jobs)
        if (!std::isfinite(job.cost) || job.cost < 0)
            throw JobError("deck " + job.name + " has the cost " + std::to_string(job.cost) +
                           ", which cannot order it among the runs");

    std::vector<JobResult> results(jobs.size());
    std::vector<std::string> keys(jobs.size());
    FileHasher hasher;
    for (size_t k = 0; k < jobs.size(); ++k) {
        try {
            keys[k] = cache_key(jobs[k].deck, jobs[k].spiceinit, version_, hasher);
        } catch (const CacheKeyError& problem) {
            results[k].name = jobs[k].name;
            results[k].error = "deck " + jobs[k].name + " cannot be keyed: " + problem.what();
        }
    }

    std::mutex lock;
    size_t done = 0, cached = 0, failed = 0;
    auto report = [&](const JobResult& result) {
        std::lock_guard<std::mutex> guard(lock);
        ++done;
        if (result.cached) ++cached;
        if (!result.ok) ++failed;
        if (options_.progress)
            *options_.progress << "pool: " << done << "/" << jobs.size() << " done, " << cached << " cached, " << failed
                               << " failed (" << result.name << (result.ok ? "" : ", FAILED") << ")" << std::endl;
    };

    // serve what the cache holds
    std::vector<size_t> queue;
    for (size_t k = 0; k < jobs.size(); ++k) {
        if (keys[k].empty()) {
            report(results[k]);
            continue;
        }
        results[k].name = jobs[k].name;
        results[k].key = keys[k];
        bool served = false;
        if (options_.use_cache) {
            try {
                served = load_cached(jobs[k], keys[k], results[k]);
            } catch (const JobError& problem) {
                results[k].error = problem.what();
                results[k].points.clear();
                report(results[k]);
                continue;
            }
        }
        if (served) {
            results[k].ok = true;
            results[k].cached = true;
            report(results[k]);
        } else {
            queue.push_back(k);
        }
    }

    // Hold the run folders for this pool alone: two processes in one folder would run their decks in
    // each other's worker folders and cache each other's results under their own keys
    FolderLock folder_lock;
    if (!queue.empty()) folder_lock = FolderLock(options_.work_dir);

    // start the costliest runs first, so that a long one does not end the batch alone
    std::stable_sort(queue.begin(), queue.end(), [&](size_t a, size_t b) { return jobs[a].cost > jobs[b].cost; });

    // run the rest, one run folder a worker
    int in_flight = 0;
    auto count_in_flight = [&](int step) {
        std::lock_guard<std::mutex> guard(lock);
        in_flight += step;
        most_in_flight_ = std::max(most_in_flight_, in_flight);
    };
    std::atomic<size_t> next{0};
    auto worker = [&](int index) {
        fs::path folder = options_.work_dir / ("worker-" + std::to_string(index));
        for (size_t slot = next++; slot < queue.size(); slot = next++) {
            size_t k = queue[slot];
            bool flying = false;
            try {
                count_in_flight(+1);
                flying = true;
                results[k] = run_one(jobs[k], keys[k], folder);
                count_in_flight(-1);
                flying = false;
                if (results[k].ok && options_.use_cache) store(results[k]);
            } catch (const std::exception& problem) {
                if (flying) count_in_flight(-1);
                results[k].ok = false;
                results[k].error = "deck " + jobs[k].name + " failed: " + problem.what();
            }
            report(results[k]);
        }
    };
    int count = std::min<int>(options_.jobs, static_cast<int>(queue.size()));
    std::vector<std::thread> workers;
    for (int index = 0; index < count; ++index) workers.emplace_back(worker, index);
    for (auto& thread : workers) thread.join();
    return results;
}

std::string run_name(const std::string& given, const Pool& pool, const std::string& default_name) {
    const std::time_t now = std::time(nullptr);
    char today[32];
    std::strftime(today, sizeof today, "%Y-%m-%d", std::gmtime(&now));
    const std::string& version = pool.version();
    const auto start = version.find("ngspice-");
    const std::string short_version =
        start == std::string::npos ? "ngspice" : version.substr(start, version.find_first_of(" \n", start) - start);
    return (given.empty() ? default_name + " of " + today : given) + " (" + short_version + ")";
}

}  // namespace shiftlens
