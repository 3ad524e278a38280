// Path delays of dies, as CSV, and ring frequencies
#include "study/delays.hpp"

#include "table/fields.hpp"
#include "table/error.hpp"

#include <fmt/format.h>

#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace shiftlens {

namespace fs = std::filesystem;

namespace {

// Header of each file kind, and the factor from its unit to ps or to Hz
struct Layout {
    bool frequency = false;
    double scale = 0.0;
};

const std::map<std::string, Layout>& layouts() {
    static const std::map<std::string, Layout> known = {
        {"die,path,form,stages,delay_ps", {false, 1.0}},      {"die,path,form,stages,delay_ns", {false, 1000.0}},
        {"die,path,stages,frequency_hz", {true, 1.0}},         {"die,path,stages,frequency_khz", {true, 1e3}},
        {"die,path,stages,frequency_mhz", {true, 1e6}},        {"die,path,stages,frequency_ghz", {true, 1e9}},
    };
    return known;
}

std::vector<std::string> split(const std::string& line) {
    std::vector<std::string> fields;
    std::string field;
    std::istringstream words(line);
    while (std::getline(words, field, ',')) fields.push_back(field);
    if (!line.empty() && line.back() == ',') fields.push_back("");
    return fields;
}

}  // namespace

std::string form_name(PathForm form) { return form == PathForm::Chain ? "chain" : "ring"; }

double lap_from_frequency_ps(double frequency_hz) { return 1e12 / (2.0 * frequency_hz); }

std::vector<PathDelay> read_delays(const fs::path& file) {
    std::ifstream in(file);
    if (!in) throw DelayFileError("no delay file at " + file.string());
    std::vector<PathDelay> delays;
    std::set<std::pair<std::string, std::string>> seen;
    const Layout* layout = nullptr;
    std::string setting;
    TableHeader head;
    head.fields = {{"setting", &setting}};
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string where = file.string() + ":" + std::to_string(number);
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.empty()) continue;
        if (line[0] == '#') {
            try {
                head.read(line, where, number);
            } catch (const TableError& problem) {
                throw DelayFileError(problem.what());
            }
            continue;
        }

        // read the header
        if (!layout) {
            auto found = layouts().find(line);
            if (found != layouts().end()) {
                layout = &found->second;
                continue;
            }
            if (line == "die,path,stages,delay_ps" || line == "die,path,stages,delay_ns")
                throw DelayFileError(where + ": the header names no path form. A chain of N stages and a ring of "
                                             "length N have different zero-shift delays, so add the column form "
                                             "(chain or ring): die,path,form,stages,delay_ps");
            if (line.rfind("die,path,stages,frequency", 0) == 0)
                throw DelayFileError(where + ": the frequency column needs its unit, written as frequency_hz, "
                                             "frequency_khz, frequency_mhz or frequency_ghz");
            throw DelayFileError(where + ": expected the header die,path,form,stages,delay_ps (or delay_ns), or "
                                         "die,path,stages,frequency_mhz (or _hz, _khz, _ghz)");
        }

        // read one row
        auto fields = split(line);
        size_t expected = layout->frequency ? 4 : 5;
        if (fields.size() != expected || fields[0].empty() || fields[1].empty())
            throw DelayFileError(where + (layout->frequency ? ": expected die,path,stages,frequency"
                                                            : ": expected die,path,form,stages,delay"));
        PathDelay row;
        row.die = fields[0];
        row.path = fields[1];
        row.where = where;
        size_t next = 2;
        if (layout->frequency) {
            row.form = PathForm::Ring;
        } else {
            const std::string& form = fields[next++];
            if (form == "chain") row.form = PathForm::Chain;
            else if (form == "ring") row.form = PathForm::Ring;
            else throw DelayFileError(where + ": the form is chain or ring, not '" + form + "'");
        }
        double value = 0.0;
        size_t used = 0;
        try {
            row.stages = std::stoi(fields[next], &used);
            if (used != fields[next].size()) throw std::invalid_argument("trailing");
            value = std::stod(fields[next + 1], &used);
            if (used != fields[next + 1].size()) throw std::invalid_argument("trailing");
        } catch (const std::exception&) {
            throw DelayFileError(where + ": unreadable stage count or " +
                                 (layout->frequency ? "frequency" : "delay") + " in '" + line + "'");
        }
        if (row.stages <= 0 || !std::isfinite(value) || value <= 0)
            throw DelayFileError(where + ": the stage count and the " + (layout->frequency ? "frequency" : "delay") +
                                 " must be positive");
        row.delay_ps = layout->frequency ? lap_from_frequency_ps(value * layout->scale) : value * layout->scale;
        if (!seen.insert({row.die, row.path}).second)
            throw DelayFileError(where + ": die " + row.die + " gives path " + row.path + " twice");
        delays.push_back(row);
    }
    if (!layout) throw DelayFileError(file.string() + " has no header line");
    if (delays.empty()) throw DelayFileError(file.string() + " holds no delays");
    if (setting.empty())
        throw DelayFileError(file.string() + " names no simulator setting: a line '# setting: NAME' says which "
                                             "setting its dies ran at, so that they are read against a td_typ of the "
                                             "same setting");
    for (auto& row : delays) row.setting = setting;
    return delays;
}

namespace {

std::ofstream open_die_file(const fs::path& file, const std::string& setting, const std::vector<std::string>& comments) {
    if (setting.empty()) throw DelayFileError("the dies of " + file.string() + " name no simulator setting");
    std::ofstream out(file, std::ios::trunc);
    for (const auto& comment : comments) out << "# " << comment << "\n";
    out << "# setting: " << setting << "\n";
    return out;
}

}  // namespace

void write_delays(const fs::path& file, const std::vector<PathDelay>& delays, const std::string& setting,
                  const std::vector<std::string>& comments) {
    std::ofstream out = open_die_file(file, setting, comments);
    out << "die,path,form,stages,delay_ps\n";
    for (const auto& row : delays)
        out << fmt::format("{},{},{},{},{:.6f}\n", row.die, row.path, form_name(row.form), row.stages, row.delay_ps);
    if (!out) throw DelayFileError("cannot write " + file.string());
}

void write_frequencies(const fs::path& file, const std::vector<PathDelay>& rings, const std::string& setting,
                       const std::vector<std::string>& comments) {
    std::ofstream out = open_die_file(file, setting, comments);
    out << "die,path,stages,frequency_mhz\n";
    for (const auto& row : rings) {
        if (row.form != PathForm::Ring)
            throw DelayFileError("path " + row.path + " of die " + row.die + " is a chain, which has no frequency");
        if (!std::isfinite(row.delay_ps) || row.delay_ps <= 0)
            throw DelayFileError(fmt::format("path {} of die {} has a lap of {} ps, which gives no frequency", row.path,
                                             row.die, row.delay_ps));
        out << fmt::format("{},{},{},{:.12g}\n", row.die, row.path, row.stages, 1e12 / (2.0 * row.delay_ps) / 1e6);
    }
    if (!out) throw DelayFileError("cannot write " + file.string());
}

}  // namespace shiftlens
