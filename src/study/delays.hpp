// Path delays of dies, as CSV, and ring frequencies
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace shiftlens {

struct DelayFileError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A chain of N identical monitor stages, or a ring of length N: N - 1 monitor cells and the enable
enum class PathForm { Chain, Ring };
std::string form_name(PathForm form);  // chain, ring

struct PathDelay {
    std::string die;
    std::string path;  // the monitor cell's short name
    PathForm form = PathForm::Chain;
    int stages = 0;    // chain stages, or the ring's length with its enable
    double delay_ps = 0.0;
    std::string where;  // file:line it was read from
    std::string setting;  // the simulator setting the die ran at, from its file's header
};

// Reads die,path,form,stages,delay_ps (or delay_ns), or ring frequencies as
// die,path,stages,frequency_hz (khz, mhz, ghz), whose delay is the lap 1/(2f). The header line
// "# setting: NAME" gives every row the simulator setting its dies ran at; other lines starting
// with # are comments. A missing file, a header without the form or the unit, a short line, an
// unknown form, an unreadable or non-positive number, a die that gives one path twice, an unknown
// "# key:" or a second setting is a DelayFileError naming the file and line, and a file without
// its setting one naming the file.
std::vector<PathDelay> read_delays(const std::filesystem::path& file);

// The setting a die file names when its delays were measured on silicon
constexpr const char* measured_setting = "silicon";

// The lap of a ring in ps from its frequency in Hz: half the period
double lap_from_frequency_ps(double frequency_hz);

// Both write the simulator setting of the dies as the header line "# setting: NAME"; a
// DelayFileError for an empty setting
void write_delays(const std::filesystem::path& file, const std::vector<PathDelay>& delays, const std::string& setting,
                  const std::vector<std::string>& comments);
// Ring frequencies in MHz from the laps of ring paths; a DelayFileError for a chain path
void write_frequencies(const std::filesystem::path& file, const std::vector<PathDelay>& rings,
                       const std::string& setting, const std::vector<std::string>& comments);

}  // namespace shiftlens
