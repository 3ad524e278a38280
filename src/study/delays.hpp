// Path delays of dies, as CSV
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace shiftlens {

struct DelayFileError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct PathDelay {
    std::string die;
    std::string path;  // the monitor cell's short name
    int stages = 0;    // monitor cells in the path
    double delay_ps = 0.0;
};

// Reads die,path,stages,delay_ps (or delay_ns). Lines starting with # are comments.
// A missing file, another header, a short line, an unreadable or non-positive number,
// or a die that gives one path twice is a DelayFileError naming the file and line.
std::vector<PathDelay> read_delays(const std::filesystem::path& file);
void write_delays(const std::filesystem::path& file, const std::vector<PathDelay>& delays,
                  const std::vector<std::string>& comments);

}  // namespace shiftlens
