// Path delays of dies, as CSV
#include "study/delays.hpp"

#include <fmt/format.h>

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace shiftlens {

namespace fs = std::filesystem;

std::vector<PathDelay> read_delays(const fs::path& file) {
    std::ifstream in(file);
    if (!in) throw DelayFileError("no delay file at " + file.string());
    std::vector<PathDelay> delays;
    std::set<std::pair<std::string, std::string>> seen;
    double scale = 0.0;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string where = file.string() + ":" + std::to_string(number);
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.empty() || line[0] == '#') continue;
        if (scale == 0.0) {
            if (line == "die,path,stages,delay_ps") scale = 1.0;
            else if (line == "die,path,stages,delay_ns") scale = 1000.0;
            else throw DelayFileError(where + ": expected the header die,path,stages,delay_ps (or delay_ns)");
            continue;
        }
        std::vector<std::string> fields;
        std::string field;
        std::istringstream words(line);
        while (std::getline(words, field, ',')) fields.push_back(field);
        if (fields.size() != 4 || fields[0].empty() || fields[1].empty())
            throw DelayFileError(where + ": expected die,path,stages,delay");
        PathDelay row;
        row.die = fields[0];
        row.path = fields[1];
        size_t used = 0;
        try {
            row.stages = std::stoi(fields[2], &used);
            if (used != fields[2].size()) throw std::invalid_argument("trailing");
            row.delay_ps = std::stod(fields[3], &used) * scale;
            if (used != fields[3].size()) throw std::invalid_argument("trailing");
        } catch (const std::exception&) {
            throw DelayFileError(where + ": unreadable stage count or delay in '" + line + "'");
        }
        if (row.stages <= 0 || !std::isfinite(row.delay_ps) || row.delay_ps <= 0)
            throw DelayFileError(where + ": stage count and delay must be positive");
        if (!seen.insert({row.die, row.path}).second)
            throw DelayFileError(where + ": die " + row.die + " gives path " + row.path + " twice");
        delays.push_back(row);
    }
    if (scale == 0.0) throw DelayFileError(file.string() + " has no header line");
    if (delays.empty()) throw DelayFileError(file.string() + " holds no delays");
    return delays;
}

void write_delays(const fs::path& file, const std::vector<PathDelay>& delays, const std::vector<std::string>& comments) {
    if (file.has_parent_path()) fs::create_directories(file.parent_path());
    std::ofstream out(file, std::ios::trunc);
    for (const auto& comment : comments) out << "# " << comment << "\n";
    out << "die,path,stages,delay_ps\n";
    for (const auto& row : delays) out << fmt::format("{},{},{},{:.6f}\n", row.die, row.path, row.stages, row.delay_ps);
    if (!out) throw DelayFileError("cannot write " + file.string());
}

}  // namespace shiftlens
