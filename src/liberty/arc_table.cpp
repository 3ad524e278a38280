// Committed tables of simulated arc values
#include "liberty/arc_table.hpp"

#include "liberty/library.hpp"
#include "logic/function.hpp"
#include "netlist/netlist.hpp"
#include "table/error.hpp"
#include "table/fields.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace shiftlens {

namespace fs = std::filesystem;

namespace {

const char* arc_columns =
    "pin,transition,load,cell_rise_s,cell_fall_s,rise_transition_s,fall_transition_s,rise_energy_j,fall_energy_j,"
    "rise_capacitance_f,fall_capacitance_f";
const char* leakage_columns = "state,power_w,output_v";

// The ArcValues fields in column order, with their names and units
struct Quantity {
    const char* name;
    const char* unit;
    double ArcValues::*member;
};
const std::vector<Quantity> quantities = {
    {"cell_rise", "s", &ArcValues::cell_rise},
    {"cell_fall", "s", &ArcValues::cell_fall},
    {"rise_transition", "s", &ArcValues::rise_transition},
    {"fall_transition", "s", &ArcValues::fall_transition},
    {"rise_energy", "J", &ArcValues::rise_energy},
    {"fall_energy", "J", &ArcValues::fall_energy},
    {"rise_capacitance", "F", &ArcValues::rise_capacitance},
    {"fall_capacitance", "F", &ArcValues::fall_capacitance},
};

// An input state as the leakage table names it (A=0 B=1)
std::string state_text(const std::map<std::string, bool>& state) {
    std::string text;
    for (const auto& [pin, high] : state) text += fmt::format("{}{}={}", text.empty() ? "" : " ", pin, high ? 1 : 0);
    return text;
}

std::vector<double> axis(const std::vector<ArcRow>& rows, double ArcRow::*member) {
    std::set<double> values;
    for (const auto& row : rows) values.insert(row.*member);
    return {values.begin(), values.end()};
}

// Reads the comment and column lines of a table file and hands each data line to row
template <typename Row>
void read_file(const fs::path& file, const char* columns, TableHeader& head, Row row) {
    std::ifstream in(file);
    if (!in) throw TableError("cannot read the arc table " + file.string());
    std::string line;
    int number = 0;
    bool header = false;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = file.string() + ":" + std::to_string(number);
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.empty()) continue;
        if (line[0] == '#') {
            head.read(line, where, number);
            continue;
        }
        if (!header) {
            if (line != columns) throw TableError(where + ": expected the header " + std::string(columns));
            header = true;
            continue;
        }
        row(split_fields(line, ','), where, number);
    }
    if (!header) throw TableError(file.string() + " has no header line");
}

}  // namespace

std::string written_value(double value) { return fmt::format("{:.7g}", value); }

double as_written(double value) { return std::stod(written_value(value)); }

std::vector<double> ArcTable::transitions() const { return axis(rows, &ArcRow::transition); }

std::vector<double> ArcTable::loads() const { return axis(rows, &ArcRow::load); }

const ArcRow& ArcTable::at(const std::string& pin, double transition, double load) const {
    for (const auto& row : rows)
        if (row.pin == pin && row.transition == transition && row.load == load) return row;
    throw TableError(fmt::format("the arc table of {} on {} at {} has no point of pin {} at ({}, {})", cell, kit,
                                 corner, pin, transition, load));
}

fs::path arc_table_path(const fs::path& results, const std::string& kit, const std::string& corner,
                        const std::string& cell) {
    return results / kit / corner / "liberty" / (cell + ".csv");
}

fs::path leakage_table_path(const fs::path& results, const std::string& kit, const std::string& corner,
                            const std::string& cell) {
    return results / kit / corner / "liberty" / (cell + "-leakage.csv");
}

void write_arc_table(const fs::path& results, const ArcTable& table) {
    const fs::path arcs = arc_table_path(results, table.kit, table.corner, table.cell);
    const fs::path leakage = leakage_table_path(results, table.kit, table.corner, table.cell);
    fs::create_directories(arcs.parent_path());
    auto head = [&](std::ostream& out, const char* what) {
        out << "# " << what << ", written by shift-lens liberty\n";
        out << "# kit: " << table.kit << "\n# corner: " << table.corner << "\n# cell: " << table.cell << "\n";
        out << "# run: " << table.run << "\n";
    };

    // Arc values of the final grid, with the refinement's outcome
    std::ofstream out(arcs, std::ios::trunc);
    head(out, "Simulated arc values of the final grid from ngspice arc decks");
    out << "# library: " << (table.written ? "written" : "left out") << "\n";
    out << "# rounds: " << table.rounds << "\n# midpoints: " << table.test_points << "\n";
    out << "# missing: " << table.misses << "\n";
    for (const auto& [name, key] : table.decks) out << "# deck: " << name << " " << key << "\n";
    out << arc_columns << "\n";
    for (const auto& row : table.rows) {
        out << fmt::format("{},{},{}", row.pin, row.transition, row.load);
        for (const auto& quantity : quantities) out << "," << written_value(row.values.*quantity.member);
        out << "\n";
    }
    if (!out) throw TableError("cannot write " + arcs.string());

    // Leakage of every input state
    std::ofstream states(leakage, std::ios::trunc);
    head(states, "Leakage of every input state from an ngspice operating-point deck at a gmin of 1e-15 S");
    states << leakage_columns << "\n";
    for (const auto& state : table.leakage)
        states << state_text(state.inputs) << "," << written_value(state.power) << ","
               << written_value(state.output_level) << "\n";
    if (!states) throw TableError("cannot write " + leakage.string());
}

ArcTable read_arc_table(const fs::path& results, const Kit& kit, const std::string& corner, const std::string& cell_name) {
    const MonitorCell& cell = kit.cell(cell_name);
    ArcTable table;

    // Header of the arc file
    const fs::path arcs = arc_table_path(results, kit.name, corner, cell_name);
    std::string library, rounds, midpoints, missing;
    TableHeader head;
    head.fields = {{"kit", &table.kit},     {"corner", &table.corner},       {"cell", &table.cell},
                   {"run", &table.run},     {"library", &library},           {"rounds", &rounds},
                   {"midpoints", &midpoints}, {"missing", &missing}};
    head.decks = &table.decks;
    std::vector<int> row_lines;
    const std::set<std::string> pins(cell.inputs.begin(), cell.inputs.end());
    read_file(arcs, arc_columns, head, [&](const std::vector<std::string>& fields, const std::string& where, int number) {
        if (fields.size() != 3 + quantities.size())
            throw TableError(fmt::format("{}: expected {} fields, found {}", where, 3 + quantities.size(), fields.size()));
        ArcRow row;
        row.pin = fields[0];
        if (!pins.count(row.pin)) throw TableError(fmt::format("{}: {} has no input pin '{}'", where, cell.subckt, row.pin));
        row.transition = number_field(fields[1], where);
        row.load = number_field(fields[2], where);
        if (!(row.transition > 0) || !(row.load > 0))
            throw TableError(where + ": a grid point's transition and load must be positive");
        for (size_t k = 0; k < quantities.size(); ++k) row.values.*quantities[k].member = number_field(fields[3 + k], where);
        table.rows.push_back(row);
        row_lines.push_back(number);
    });

    // Compare the header with the cell looked for
    for (const auto& [name, value] : head.fields)
        if (value->empty()) throw TableError(fmt::format("{} does not give its {}", arcs.string(), name));
    for (const auto& [name, expected, found] : {std::make_tuple("kit", kit.name, table.kit),
                                                std::make_tuple("corner", corner, table.corner),
                                                std::make_tuple("cell", cell_name, table.cell)})
        if (found != expected)
            throw TableError(fmt::format("{}:{}: expected a table of {} {}, but the file says {}", arcs.string(),
                                         head.lines.at(name), name, expected, found));
    if (library != "written" && library != "left out")
        throw TableError(fmt::format("{}:{}: library is '{}', not 'written' or 'left out'", arcs.string(),
                                     head.lines.at("library"), library));
    table.written = library == "written";
    auto count = [&](const std::string& text, const char* name) {
        const int value = whole_field(text, fmt::format("{}:{}", arcs.string(), head.lines.at(name)));
        if (value < 0) throw TableError(fmt::format("{}:{}: {} is negative", arcs.string(), head.lines.at(name), name));
        return value;
    };
    table.rounds = count(rounds, "rounds");
    table.test_points = count(midpoints, "midpoints");
    table.misses = count(missing, "missing");
    if (table.written && table.misses > 0)
        throw TableError(fmt::format("{}: a cell written to the library has {} midpoints missing", arcs.string(),
                                     table.misses));
    if (!table.written && table.misses == 0)
        throw TableError(fmt::format("{}: a cell left out of the library has no midpoint missing", arcs.string()));

    // Every deck is one of this cell's, by KIT/CORNER/CELL/NAME
    for (size_t k = 0; k < table.decks.size(); ++k) {
        const auto parts = split_fields(table.decks[k].first, '/');
        if (parts.size() < 4 || parts[0] != kit.name || parts[1] != corner || parts[2] != cell.name)
            throw TableError(fmt::format("{}:{}: the deck {} is not a deck of {} on {} at {}", arcs.string(),
                                         head.deck_lines.at(k), table.decks[k].first, cell.name, kit.name, corner));
    }

    // Every pin at every point of the grid, once
    if (table.rows.empty()) throw TableError(arcs.string() + " has no rows");
    std::map<std::tuple<std::string, double, double>, int> seen;
    for (size_t k = 0; k < table.rows.size(); ++k) {
        const ArcRow& row = table.rows[k];
        const auto [first, added] = seen.emplace(std::make_tuple(row.pin, row.transition, row.load), row_lines[k]);
        if (!added)
            throw TableError(fmt::format("{}:{}: pin {} at ({}, {}) is given twice, first on line {}", arcs.string(),
                                         row_lines[k], row.pin, row.transition, row.load, first->second));
    }
    const auto transitions = table.transitions();
    const auto loads = table.loads();
    if (transitions.size() < 2 || loads.size() < 2)
        throw TableError(fmt::format("{}: a grid of {} x {} points", arcs.string(), transitions.size(), loads.size()));
    for (const auto& pin : cell.inputs)
        for (double transition : transitions)
            for (double load : loads)
                if (!seen.count({pin, transition, load}))
                    throw TableError(fmt::format("{} lacks pin {} at the grid point ({}, {})", arcs.string(), pin,
                                                 transition, load));

    // Leakage states
    const fs::path leakage = leakage_table_path(results, kit.name, corner, cell_name);
    ArcTable leakage_head;
    TableHeader states_head;
    states_head.fields = {{"kit", &leakage_head.kit}, {"corner", &leakage_head.corner}, {"cell", &leakage_head.cell},
                          {"run", &leakage_head.run}};
    std::map<std::string, LeakageState> read_states;
    std::map<std::string, std::string> state_lines;
    read_file(leakage, leakage_columns, states_head,
              [&](const std::vector<std::string>& fields, const std::string& where, int) {
                  if (fields.size() != 3) throw TableError(fmt::format("{}: expected 3 fields, found {}", where, fields.size()));
                  if (read_states.count(fields[0]))
                      throw TableError(fmt::format("{}: the state {} is given twice, first at {}", where, fields[0],
                                                   state_lines[fields[0]]));
                  LeakageState state;
                  state.power = number_field(fields[1], where);
                  state.output_level = number_field(fields[2], where);
                  read_states[fields[0]] = state;
                  state_lines[fields[0]] = where;
              });
    for (const auto& [name, expected, found] :
         {std::make_tuple("kit", table.kit, leakage_head.kit), std::make_tuple("corner", table.corner, leakage_head.corner),
          std::make_tuple("cell", table.cell, leakage_head.cell), std::make_tuple("run", table.run, leakage_head.run)})
        if (found != expected)
            throw TableError(fmt::format("{}: its {} is '{}', but its arc table's is '{}'", leakage.string(), name, found,
                                         expected));
    const BoolFunction function = BoolFunction::parse(cell.function);
    for (const auto& inputs : input_vectors(cell.inputs)) {
        const std::string name = state_text(inputs);
        const auto found = read_states.find(name);
        if (found == read_states.end()) throw TableError(fmt::format("{} lacks the state {}", leakage.string(), name));
        LeakageState state = found->second;
        state.inputs = inputs;
        state.expected = function.eval(inputs);
        table.leakage.push_back(state);
        read_states.erase(found);
    }
    if (!read_states.empty())
        throw TableError(fmt::format("{}: the state {} is not a state of {}", state_lines[read_states.begin()->first],
                                     read_states.begin()->first, cell.subckt));
    return table;
}

std::vector<std::string> arc_table_cells(const fs::path& results, const std::string& kit, const std::string& corner) {
    const fs::path folder = results / kit / corner / "liberty";
    if (!fs::is_directory(folder)) throw TableError("no arc tables in " + folder.string());
    std::vector<std::string> cells;
    for (const auto& entry : fs::directory_iterator(folder)) {
        const std::string stem = entry.path().stem().string();
        if (entry.is_regular_file() && entry.path().extension() == ".csv" &&
            !(stem.size() > 8 && stem.compare(stem.size() - 8, 8, "-leakage") == 0))
            cells.push_back(stem);
    }
    if (cells.empty()) throw TableError("no arc tables in " + folder.string());
    std::sort(cells.begin(), cells.end());
    return cells;
}

std::vector<std::pair<double, double>> arc_sample_points(const ArcTable& table) {
    const auto transitions = table.transitions();
    const auto loads = table.loads();
    if (transitions.empty() || loads.empty()) throw TableError("the arc table of " + table.cell + " has no grid");
    return {{transitions.front(), loads.front()},
            {transitions[transitions.size() / 2], loads[loads.size() / 2]},
            {transitions.back(), loads.back()}};
}

namespace {

struct Scales {
    Thresholds levels;
    double time = 1;
    double load = 1;
};

Scales scales(const Kit& kit, const std::string& corner) {
    const LibertyHeader header = read_liberty_header(kit.corner(corner).liberty);
    return {thresholds(header), unit_scale(header.time_unit, "time"), unit_scale(header.capacitive_load_unit, "capacitance")};
}

std::string sample_name(const Kit& kit, const std::string& corner, const MonitorCell& cell, const std::string& pin) {
    return fmt::format("{}/{}/{}/{}/sample", kit.name, corner, cell.name, pin);
}

}  // namespace

std::vector<Job> sample_jobs(const Kit& kit, const std::string& corner, const ArcTable& table) {
    const MonitorCell& cell = kit.cell(table.cell);
    const Scales scale = scales(kit, corner);
    std::vector<ArcPoint> points;
    for (const auto& [transition, load] : arc_sample_points(table))
        points.push_back({transition * scale.time, load * scale.load});
    std::vector<Job> jobs;
    for (const auto& pin : cell.inputs)
        jobs.push_back(arc_job(kit, cell, pin, corner, scale.levels, points, sample_name(kit, corner, cell, pin)));
    jobs.push_back(leakage_job(kit, cell, corner, fmt::format("{}/{}/{}/leakage", kit.name, corner, cell.name)));
    return jobs;
}

double sample_floor(const std::string& quantity) {
    static const std::map<std::string, double> floors = {
        {"cell_rise", 1e-15},         {"cell_fall", 1e-15},        {"rise_transition", 1e-15},
        {"fall_transition", 1e-15},   {"rise_energy", 1e-19},      {"fall_energy", 1e-19},
        {"rise_capacitance", 1e-19},  {"fall_capacitance", 1e-19}, {"leakage_power", 1e-17},
        {"output_level", 1e-4}};
    const auto found = floors.find(quantity);
    if (found == floors.end()) throw std::invalid_argument("no sample floor for the quantity " + quantity);
    return found->second;
}

double SampleValue::relative() const {
    const double difference = std::abs(fresh - committed);
    if (difference == 0) return 0;
    return committed == 0 ? HUGE_VAL : difference / std::abs(committed);
}

double SampleValue::error() const {
    if (!std::isfinite(fresh) || !std::isfinite(committed)) return HUGE_VAL;
    return std::abs(fresh - committed) / std::max(sample_relative * std::abs(committed), sample_floor(quantity));
}

std::vector<SampleValue> compare_sample(const Kit& kit, const std::string& corner, const ArcTable& table,
                                        const std::vector<JobResult>& results) {
    const MonitorCell& cell = kit.cell(table.cell);
    const Scales scale = scales(kit, corner);
    const double vdd = kit.corner(corner).vdd;
    if (results.size() != cell.inputs.size() + 1)
        throw TableError(fmt::format("the sample of {} gave {} decks, not {}", cell.subckt, results.size(),
                                     cell.inputs.size() + 1));
    std::vector<SampleValue> compared;

    // Leakage states, whose output levels end each arc run
    const JobResult& leakage_result = results.back();
    const auto states = leakage_states(leakage_result.values(), cell, vdd, leakage_result.name);
    if (states.size() != table.leakage.size())
        throw TableError(fmt::format("the sample of {} gave {} states, the table holds {}", cell.subckt, states.size(),
                                     table.leakage.size()));
    for (size_t k = 0; k < states.size(); ++k) {
        if (states[k].inputs != table.leakage[k].inputs)
            throw TableError(fmt::format("the sample of {} gave its states in another order than the table", cell.subckt));
        const std::string name = state_text(states[k].inputs);
        compared.push_back({table.cell, name, 0, 0, "leakage_power", "W", table.leakage[k].power, states[k].power});
        compared.push_back(
            {table.cell, name, 0, 0, "output_level", "V", table.leakage[k].output_level, states[k].output_level});
    }

    // Every value of every sample point on every pin
    const auto points = arc_sample_points(table);
    for (size_t p = 0; p < cell.inputs.size(); ++p) {
        const std::string& pin = cell.inputs[p];
        const JobResult& result = results[p];
        const auto& values = result.values();
        if (values.size() != 2 * points.size())
            throw TableError(fmt::format("deck {} gave {} runs, not {}", result.name, values.size(), 2 * points.size()));
        const auto [high_end, low_end] = arc_end_levels(states, cell, pin);
        for (size_t k = 0; k < points.size(); ++k) {
            const auto [transition, load] = points[k];
            const ArcPoint point{transition * scale.time, load * scale.load};
            const ArcValues fresh = arc_values(values[2 * k], values[2 * k + 1], cell, pin, vdd, scale.levels, point,
                                               result.name, static_cast<int>(k), high_end, low_end);
            const ArcRow& row = table.at(pin, transition, load);
            for (const auto& quantity : quantities)
                compared.push_back({table.cell, pin, transition, load, quantity.name, quantity.unit,
                                    row.values.*quantity.member, fresh.*quantity.member});
        }
    }
    return compared;
}

const SampleValue* worst_value(const std::vector<SampleValue>& values) {
    const SampleValue* worst = nullptr;
    for (const auto& value : values)
        if (!worst || value.error() > worst->error()) worst = &value;
    return worst;
}

}  // namespace shiftlens
