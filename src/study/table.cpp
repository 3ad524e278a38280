// Committed tables of simulated stage delays
#include "source_dir.hpp"
#include "study/table.hpp"
#include "table/fields.hpp"

#include <fmt/format.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <tuple>

namespace shiftlens {

namespace fs = std::filesystem;

namespace {

const char* columns = "kind,dvtn_mv,dvtp_mv,span_rise_ps,span_fall_ps,out_rise_ps,out_fall_ps,stage_ps";

bool same(double a, double b) { return std::abs(a - b) < 1e-9; }

}  // namespace

std::vector<double> fit_levels() { return {-50, -40, -20, 0, 20, 40, 50}; }

std::vector<ShiftPoint> fit_grid() {
    std::vector<ShiftPoint> points;
    for (double p : fit_levels())
        for (double n : fit_levels()) points.push_back({n, p});
    return points;
}

std::vector<ShiftPoint> sweep_grid() {
    std::vector<ShiftPoint> points;
    for (int p = -40; p <= 40; p += 20)
        for (int n = -40; n <= 40; n += 20) points.push_back({double(n), double(p)});
    return points;
}

std::vector<ShiftPoint> inner_offgrid_points() {
    return {{-30, 10}, {10, 30}, {30, -30}, {-10, -30}, {25, 15}, {-15, 25}, {35, 35}, {-35, -5}};
}

std::vector<ShiftPoint> edge_offgrid_points() { return {{45, 45}, {-45, -45}, {45, -45}, {-45, 45}}; }

std::vector<ShiftPoint> offgrid_points() {
    auto points = inner_offgrid_points();
    for (const auto& point : edge_offgrid_points()) points.push_back(point);
    return points;
}

std::vector<ShiftPoint> sample_points() {
    std::vector<ShiftPoint> points;
    for (int p = -40; p <= 40; p += 40)
        for (int n = -40; n <= 40; n += 40) points.push_back({double(n), double(p)});
    auto off = inner_offgrid_points();
    points.push_back(off[0]);
    points.push_back(off[1]);
    return points;
}

const TableRow& DelayTable::at(double n_mv, double p_mv) const {
    for (const auto& row : rows)
        if (same(row.n_mv, n_mv) && same(row.p_mv, p_mv)) return row;
    throw TableError(fmt::format("the table of {} on {} at {} has no point at dVtn {} mV, dVtp {} mV", cell, kit, corner,
                                 n_mv, p_mv));
}

bool DelayTable::has(double n_mv, double p_mv) const {
    for (const auto& row : rows)
        if (same(row.n_mv, n_mv) && same(row.p_mv, p_mv)) return true;
    return false;
}

Eigen::MatrixXd DelayTable::points(const std::string& kind) const {
    std::vector<const TableRow*> chosen;
    for (const auto& row : rows)
        if (row.kind == kind) chosen.push_back(&row);
    Eigen::MatrixXd out(chosen.size(), 2);
    for (size_t k = 0; k < chosen.size(); ++k) out.row(k) << chosen[k]->n_mv, chosen[k]->p_mv;
    return out;
}

Eigen::VectorXd DelayTable::stage_delays(const std::string& kind) const {
    std::vector<double> values;
    for (const auto& row : rows)
        if (row.kind == kind) values.push_back(row.stage_ps);
    return Eigen::Map<Eigen::VectorXd>(values.data(), static_cast<Eigen::Index>(values.size()));
}

Surface DelayTable::fit() const {
    for (const auto& point : fit_grid())
        if (!has(point.n_mv, point.p_mv))
            throw TableError(fmt::format("the table of {} on {} lacks the grid point ({}, {}) mV", cell, kit, point.n_mv,
                                         point.p_mv));
    Eigen::VectorXd half(2);
    half << half_range_mv, half_range_mv;
    return Surface::fit(points("grid"), stage_delays("grid"), half);
}

fs::path table_path(const fs::path& results, const std::string& kit, const std::string& corner,
                    const std::string& cell) {
    return results / kit / corner / (cell + ".csv");
}

fs::path default_results_dir() {
    if (const char* folder = std::getenv("SHIFTLENS_RESULTS"); folder && *folder) return folder;
    return source_dir() / "results";
}

namespace {

// Spans carry 4 decimals and stage_ps 6, so they may differ by 0.5e-4 / span + 0.5e-6 ps, plus 1e-9 ps of parse error
const double stage_rounding_ps = 0.5e-4 / ChainShape{}.span + 0.5e-6 + 1e-9;

bool among(const std::vector<ShiftPoint>& points, double n_mv, double p_mv) {
    for (const auto& point : points)
        if (same(point.n_mv, n_mv) && same(point.p_mv, p_mv)) return true;
    return false;
}

// A table with the line of each header field and row
struct ReadTable {
    DelayTable table;
    std::map<std::string, int> header_lines;
    std::vector<int> row_lines;
};

ReadTable read_lines(const fs::path& file) {
    std::ifstream in(file);
    if (!in) throw TableError("no delay table at " + file.string());
    ReadTable read;
    DelayTable& table = read.table;
    std::string line;
    int number_of_line = 0;
    bool header = false;
    TableHeader head;
    head.fields = {{"kit", &table.kit}, {"corner", &table.corner}, {"cell", &table.cell},
                   {"tolerance", &table.tolerance}, {"run", &table.run}};
    head.may_be_empty = {"tolerance"};
    head.decks = &table.decks;
    while (std::getline(in, line)) {
        ++number_of_line;
        std::string where = file.string() + ":" + std::to_string(number_of_line);
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.empty()) continue;
        if (line[0] == '#') {
            head.read(line, where, number_of_line);
            continue;
        }
        if (!header) {
            if (line != columns) throw TableError(where + ": expected the header " + std::string(columns));
            header = true;
            continue;
        }

        // read one row
        auto values = split_fields(line, ',');
        if (values.size() != 8) throw TableError(where + ": expected 8 fields, found " + std::to_string(values.size()));
        if (values[0].empty()) throw TableError(where + ": the kind is empty");
        if (values[0] != "grid" && values[0] != "offgrid")
            throw TableError(where + ": unknown kind '" + values[0] + "'");
        TableRow row;
        row.kind = values[0];
        row.n_mv = number_field(values[1], where);
        row.p_mv = number_field(values[2], where);
        row.span_rise_ps = number_field(values[3], where);
        row.span_fall_ps = number_field(values[4], where);
        row.out_rise_ps = number_field(values[5], where);
        row.out_fall_ps = number_field(values[6], where);
        row.stage_ps = number_field(values[7], where);
        if (row.stage_ps <= 0) throw TableError(where + ": a stage delay must be positive");

        // check the stage delay against its spans
        double from_spans = (row.span_rise_ps + row.span_fall_ps) / (2.0 * ChainShape{}.span);
        if (std::abs(row.stage_ps - from_spans) > stage_rounding_ps)
            throw TableError(fmt::format("{}: stage_ps {} differs from the {:.6f} ps of its spans by more than "
                                         "their rounding ({:.6f} ps)",
                                         where, values[7], from_spans, stage_rounding_ps));
        table.rows.push_back(row);
        read.row_lines.push_back(number_of_line);
    }
    read.header_lines = head.lines;
    if (!header) throw TableError(file.string() + " has no header line");
    if (table.rows.empty()) throw TableError(file.string() + " has no rows");
    if (table.kit.empty() || table.cell.empty() || table.corner.empty() || table.run.empty())
        throw TableError(file.string() + " does not name its kit, corner, cell and run");
    check_deck_names(file, table.decks, head.deck_lines, table.kit, table.corner, table.tolerance, table.cell);

    // check that each row is a known point, given once
    for (size_t k = 0; k < table.rows.size(); ++k) {
        const TableRow& row = table.rows[k];
        std::string where = file.string() + ":" + std::to_string(read.row_lines[k]);
        bool grid = row.kind == "grid";
        if (!among(grid ? fit_grid() : offgrid_points(), row.n_mv, row.p_mv))
            throw TableError(fmt::format("{}: ({:g}, {:g}) mV is not a point of the {}", where, row.n_mv, row.p_mv,
                                         grid ? "fit grid" : "off-grid set"));
        for (size_t j = 0; j < k; ++j)
            if (same(table.rows[j].n_mv, row.n_mv) && same(table.rows[j].p_mv, row.p_mv))
                throw TableError(fmt::format("{}: the point ({:g}, {:g}) mV is given twice, first on line {}", where,
                                             row.n_mv, row.p_mv, read.row_lines[j]));
    }

    // check that no point is missing
    for (const auto& [points, name] : {std::make_pair(fit_grid(), "grid"), std::make_pair(offgrid_points(), "off-grid")})
        for (const auto& point : points)
            if (!table.has(point.n_mv, point.p_mv))
                throw TableError(fmt::format("{} lacks the {} point ({:g}, {:g}) mV", file.string(), name,
                                             point.n_mv, point.p_mv));
    return read;
}

}  // namespace

void check_deck_names(const fs::path& file, const std::vector<std::pair<std::string, std::string>>& decks,
                      const std::vector<int>& deck_lines, const std::string& kit, const std::string& corner,
                      const std::string& setting, const std::string& cell) {
    if (deck_lines.size() != decks.size())
        throw TableError(fmt::format("{}: {} decks but {} deck lines", file.string(), decks.size(), deck_lines.size()));
    for (size_t k = 0; k < decks.size(); ++k) {
        const std::string& name = decks[k].first;
        std::string where = file.string() + ":" + std::to_string(deck_lines[k]);
        auto parts = split_fields(name, '/');
        bool empty_part = false;
        for (const auto& part : parts) empty_part = empty_part || part.empty();
        if (parts.size() != 5 || empty_part)
            throw TableError(where + ": the deck name " + name + " is not KIT/CORNER/CELL/SETTING/NAME");

        // compare it with the header
        std::vector<std::tuple<const char*, std::string, std::string>> fields = {
            {"kit", kit, parts[0]}, {"corner", corner, parts[1]}};
        if (!setting.empty()) fields.emplace_back("setting", setting, parts[3]);
        if (!cell.empty()) fields.emplace_back("cell", cell, parts[2]);
        for (const auto& [field, expected, found] : fields)
            if (found != expected)
                throw TableError(fmt::format("{}: the deck {} is of {} {}, but the table is of {} {}", where, name,
                                             field, found, field, expected));
    }
}

DelayTable read_table(const fs::path& file) { return read_lines(file).table; }

DelayTable read_table(const fs::path& file, const std::string& kit, const std::string& corner,
                      const std::string& cell) {
    ReadTable read = read_lines(file);

    // compare the header with the expected table
    for (const auto& [name, expected, found] : {std::make_tuple("kit", kit, read.table.kit),
                                                std::make_tuple("corner", corner, read.table.corner),
                                                std::make_tuple("cell", cell, read.table.cell)})
        if (found != expected)
            throw TableError(fmt::format("{}:{}: expected a table of {} {}, but the file says {}", file.string(),
                                         read.header_lines.at(name), name, expected, found));
    return read.table;
}

DelayTable read_committed_table(const fs::path& results, const std::string& kit, const std::string& corner,
                                const std::string& cell) {
    return read_table(table_path(results, kit, corner, cell), kit, corner, cell);
}

void write_table(const fs::path& file, const DelayTable& table) {
    fs::create_directories(file.parent_path());
    std::ofstream out(file, std::ios::trunc);
    out << "# Stage delays from ngspice chain decks, written by shift-lens characterise\n";
    out << "# kit: " << table.kit << "\n# corner: " << table.corner << "\n# cell: " << table.cell << "\n";
    out << "# tolerance: " << table.tolerance << "\n# run: " << table.run << "\n";
    for (const auto& [name, key] : table.decks) out << "# deck: " << name << " " << key << "\n";
    out << columns << "\n";
    for (const auto& row : table.rows)
        out << fmt::format("{},{:g},{:g},{:.4f},{:.4f},{:.4f},{:.4f},{:.6f}\n", row.kind, row.n_mv, row.p_mv,
                           row.span_rise_ps, row.span_fall_ps, row.out_rise_ps, row.out_fall_ps, row.stage_ps);
    if (!out) throw TableError("cannot write " + file.string());
}

}  // namespace shiftlens
