// Full rings: zero-shift laps, ring decks by name, and the ring against the chain model
#include "study/rings.hpp"

#include "study/characterise.hpp"
#include "table/fields.hpp"
#include "study/recovery.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <fstream>
#include <map>
#include <sstream>
#include <tuple>

namespace shiftlens {

namespace fs = std::filesystem;

namespace {

const char* ring_columns = "cell,length,dvtn_mv,dvtp_mv,periods_rise_ps,periods_fall_ps,lap_ps";

// Periods carry 4 decimals and the lap 6
double lap_rounding_ps(int measured) { return 2 * 0.5e-4 / (4.0 * measured) + 0.5e-6 + 1e-9; }

}  // namespace

RingShape ring_shape(int length) { return {length, ring_settle_periods, ring_measured_periods}; }

std::vector<int> ring_lengths(bool gated) {
    if (gated) return {21, 41, 81, 161};
    return {21, 41, 81};
}

ShiftPoint ring_gate_point() { return {30, -20}; }

bool RingTable::has(const std::string& cell, int length) const {
    for (const auto& row : rows)
        if (row.cell == cell && row.length == length) return true;
    return false;
}

const RingRow& RingTable::at(const std::string& cell, int length) const {
    if (const RingRow* row = find(cell, length, {0, 0})) return *row;
    throw TableError(fmt::format("the ring table of {} at {} has no zero-shift ring of {} at length {}", kit, corner,
                                 cell, length));
}

const RingRow* RingTable::find(const std::string& cell, int length, const ShiftPoint& point) const {
    for (const auto& row : rows)
        if (row.cell == cell && row.length == length && row.n_mv == point.n_mv && row.p_mv == point.p_mv) return &row;
    return nullptr;
}

fs::path ring_table_path(const fs::path& results, const std::string& kit, const std::string& corner) {
    return results / kit / corner / "rings.csv";
}

std::vector<double> ring_grid_levels() { return {-50, -25, 0, 25, 50}; }

std::vector<ShiftPoint> ring_grid_points() {
    std::vector<ShiftPoint> points;
    for (double p : ring_grid_levels())
        for (double n : ring_grid_levels()) points.push_back({n, p});
    return points;
}

fs::path ring_grid_path(const fs::path& results, const std::string& kit, const std::string& corner) {
    return results / kit / corner / "ring-grid.csv";
}

namespace {

struct ReadRings {
    RingTable table;
    std::vector<int> row_lines;
};

bool on_ring_grid(const RingRow& row) {
    for (const auto& point : ring_grid_points())
        if (row.n_mv == point.n_mv && row.p_mv == point.p_mv) return true;
    return false;
}

// Zero-shift rings alone, or the ring grid's points
ReadRings read_rings(const fs::path& file, const std::string& kit, const std::string& corner, bool grid) {
    std::ifstream in(file);
    if (!in) throw TableError(std::string(grid ? "no ring grid at " : "no ring table at ") + file.string());
    RingTable table;
    std::string settle, measured;
    TableHeader head;
    head.fields = {{"kit", &table.kit}, {"corner", &table.corner}, {"tolerance", &table.tolerance},
                   {"run", &table.run}, {"settle", &settle}, {"measured", &measured}};
    head.decks = &table.decks;
    std::map<std::string, int>& header_lines = head.lines;
    std::vector<int> row_lines;
    bool header = false;
    std::string line;
    int number_of_line = 0;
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
            if (line != ring_columns) throw TableError(where + ": expected the header " + std::string(ring_columns));
            for (const char* name : {"kit", "corner", "tolerance", "run", "settle", "measured"})
                if (!header_lines.count(name)) throw TableError(where + ": the " + std::string(name) + " field is missing");
            table.settle = whole_field(settle, file.string() + ":" + std::to_string(header_lines["settle"]));
            table.measured = whole_field(measured, file.string() + ":" + std::to_string(header_lines["measured"]));
            if (table.settle < 1 || table.measured < 1)
                throw TableError(file.string() + ": settle and measured must be at least one period");
            header = true;
            continue;
        }

        // read one row
        auto values = split_fields(line, ',');
        if (values.size() != 7) throw TableError(where + ": expected 7 fields, found " + std::to_string(values.size()));
        if (values[0].empty()) throw TableError(where + ": the cell is empty");
        RingRow row;
        row.cell = values[0];
        row.length = whole_field(values[1], where);
        row.n_mv = number_field(values[2], where);
        row.p_mv = number_field(values[3], where);
        row.periods_rise_ps = number_field(values[4], where);
        row.periods_fall_ps = number_field(values[5], where);
        row.lap_ps = number_field(values[6], where);
        if (row.length < 3) throw TableError(where + ": a ring needs a length of at least 3");
        if (!grid && (row.n_mv != 0 || row.p_mv != 0))
            throw TableError(where + ": the ring table holds zero-shift rings only");
        if (grid && !on_ring_grid(row))
            throw TableError(fmt::format("{}: ({:g}, {:g}) mV is not a point of the ring grid", where, row.n_mv,
                                         row.p_mv));
        if (row.lap_ps <= 0) throw TableError(where + ": a lap must be positive");
        double from_periods = (row.periods_rise_ps + row.periods_fall_ps) / (4.0 * table.measured);
        if (std::abs(row.lap_ps - from_periods) > lap_rounding_ps(table.measured))
            throw TableError(fmt::format("{}: lap_ps {} differs from the {:.6f} ps of its periods by more than their "
                                         "rounding",
                                         where, values[6], from_periods));
        for (size_t k = 0; k < table.rows.size(); ++k)
            if (table.rows[k].cell == row.cell && table.rows[k].length == row.length &&
                table.rows[k].n_mv == row.n_mv && table.rows[k].p_mv == row.p_mv)
                throw TableError(fmt::format("{}: the ring of {} at length {} and ({:g}, {:g}) mV is given twice, "
                                             "first on line {}",
                                             where, row.cell, row.length, row.n_mv, row.p_mv, row_lines[k]));
        table.rows.push_back(row);
        row_lines.push_back(number_of_line);
    }
    if (!header) throw TableError(file.string() + " has no header line");
    if (table.rows.empty()) throw TableError(file.string() + " has no rows");
    for (const auto& [name, expected, found] :
         {std::make_tuple("kit", kit, table.kit), std::make_tuple("corner", corner, table.corner)})
        if (found != expected)
            throw TableError(fmt::format("{}:{}: expected a ring table of {} {}, but the file says {}", file.string(),
                                         header_lines.at(name), name, expected, found));
    check_deck_names(file, table.decks, head.deck_lines, table.kit, table.corner, table.tolerance);
    if (grid)
        for (const auto& row : table.rows)
            for (const auto& point : ring_grid_points())
                if (!table.find(row.cell, row.length, point))
                    throw TableError(fmt::format("{}: the ring grid of {} at length {} lacks ({:g}, {:g}) mV",
                                                 file.string(), row.cell, row.length, point.n_mv, point.p_mv));
    return {table, row_lines};
}

// Also refuses a row of a cell the kit lacks, or of a length whose ring would latch
RingTable read_checked(const fs::path& file, const Kit& kit, const std::string& corner, bool grid) {
    ReadRings read = read_rings(file, kit.name, corner, grid);
    for (size_t k = 0; k < read.table.rows.size(); ++k) {
        const RingRow& row = read.table.rows[k];
        std::string where = file.string() + ":" + std::to_string(read.row_lines[k]);
        try {
            check_ring(kit, kit.cell(row.cell), ring_shape(row.length));
        } catch (const std::exception& problem) {
            throw TableError(where + ": " + problem.what());
        }
    }
    return read.table;
}

void write_rings(const fs::path& file, const RingTable& table, const std::string& title) {
    fs::create_directories(file.parent_path());
    std::ofstream out(file, std::ios::trunc);
    out << "# " << title << "\n";
    out << "# kit: " << table.kit << "\n# corner: " << table.corner << "\n# tolerance: " << table.tolerance << "\n";
    out << "# settle: " << table.settle << "\n# measured: " << table.measured << "\n# run: " << table.run << "\n";
    for (const auto& [name, key] : table.decks) out << "# deck: " << name << " " << key << "\n";
    out << ring_columns << "\n";
    for (const auto& row : table.rows)
        out << fmt::format("{},{},{:g},{:g},{:.4f},{:.4f},{:.6f}\n", row.cell, row.length, row.n_mv, row.p_mv,
                           row.periods_rise_ps, row.periods_fall_ps, row.lap_ps);
    if (!out) throw TableError("cannot write " + file.string());
}

}  // namespace

RingTable read_ring_table(const fs::path& file, const std::string& kit, const std::string& corner) {
    return read_rings(file, kit, corner, false).table;
}

RingTable read_ring_table(const fs::path& file, const Kit& kit, const std::string& corner) {
    return read_checked(file, kit, corner, false);
}

RingTable read_ring_grid(const fs::path& file, const Kit& kit, const std::string& corner) {
    return read_checked(file, kit, corner, true);
}

void write_ring_table(const fs::path& file, const RingTable& table) {
    write_rings(file, table, "Laps of zero-shift rings from ngspice ring decks, written by shift-lens rings");
}

void write_ring_grid(const fs::path& file, const RingTable& grid) {
    write_rings(file, grid, "Laps of rings over the ring grid from ngspice ring decks, written by shift-lens rings --grid");
}

namespace {

// The grid's shifts of a cell and length, one row a point, and their laps
struct GridLaps {
    Eigen::MatrixXd at;
    Eigen::VectorXd laps;
};

GridLaps grid_laps(const RingTable& grid, const std::string& cell, int length) {
    const auto points = ring_grid_points();
    GridLaps found{Eigen::MatrixXd(points.size(), 2), Eigen::VectorXd(points.size())};
    for (size_t k = 0; k < points.size(); ++k) {
        const RingRow* row = grid.find(cell, length, points[k]);
        if (!row)
            throw TableError(fmt::format("the ring grid of {} holds no ring of {} at length {} and ({:g}, {:g}) mV",
                                         grid.kit, cell, length, points[k].n_mv, points[k].p_mv));
        found.at.row(static_cast<Eigen::Index>(k)) << points[k].n_mv, points[k].p_mv;
        found.laps(static_cast<Eigen::Index>(k)) = row->lap_ps;
    }
    return found;
}

}  // namespace

Surface ring_grid_surface(const RingTable& grid, const std::string& cell, int length) {
    const GridLaps found = grid_laps(grid, cell, length);
    Eigen::VectorXd half(2);
    half << half_range_mv, half_range_mv;
    return Surface::fit(found.at, found.laps, half);
}

Surface ring_surface(const DelayTable& cell, const DelayTable& enable, int length) {
    return cell.fit().scaled(length - 1).plus(enable.fit());
}

Surface ring_model_surface(const RingTable& grid, const DelayTable& cell, const DelayTable& enable, int length) {
    if (grid.has(cell.cell, length)) return ring_grid_surface(grid, cell.cell, length);
    return ring_surface(cell, enable, length);
}

std::vector<PathModel> ring_models(const Kit& kit, const fs::path& results, const std::string& corner,
                                   const std::vector<std::string>& cells, int length) {
    DelayTable enable = read_committed_table(results, kit.name, corner, kit.cell(kit.enable).name);
    RingTable grid = read_ring_grid(ring_grid_path(results, kit.name, corner), kit, corner);
    std::vector<PathModel> models;
    for (const auto& cell : cells) {
        const std::string& name = kit.cell(cell).name;
        models.push_back(
            {name, ring_model_surface(grid, read_committed_table(results, kit.name, corner, name), enable, length)});
    }
    return models;
}

std::string ring_deck_name(const std::string& kit, const std::string& corner, const std::string& cell,
                           const std::string& tolerance, int length, const ShiftPoint& point) {
    return fmt::format("{}/{}/{}/{}/ring{}-n{:g}-p{:g}", kit, corner, cell, tolerance, length, point.n_mv, point.p_mv);
}

Job ring_deck(const Kit& kit, const fs::path& results, const std::string& corner, const std::string& cell,
              const Tolerance& tolerance, int length, const ShiftPoint& point, const RingShape& shape) {
    const MonitorCell& monitor = kit.cell(cell);
    Surface surface = ring_surface(read_committed_table(results, kit.name, corner, monitor.name),
                                   read_committed_table(results, kit.name, corner, kit.enable), length);
    Eigen::VectorXd at(2);
    at << point.n_mv, point.p_mv;
    RingShape sized = shape;
    sized.length = length;
    std::string name = ring_deck_name(kit.name, corner, monitor.name, tolerance.name, length, point);
    if (shape.settle != ring_settle_periods || shape.measured != ring_measured_periods)
        name += fmt::format("-s{}m{}", shape.settle, shape.measured);
    return ring_job(kit, monitor, corner, point, tolerance, name, surface.value(at), sized);
}

Job ring_deck_by_name(const Kit& kit, const fs::path& results, const std::string& name, const RingShape& shape) {
    std::vector<std::string> parts = split_fields(name, '/');
    int length = 0;
    double n = 0, p = 0;
    char tail = 0;
    if (parts.size() != 5 || parts[0] != kit.name ||
        std::sscanf(parts[4].c_str(), "ring%d-n%lf-p%lf%c", &length, &n, &p, &tail) != 3)
        throw std::invalid_argument("deck name '" + name + "' is not a ring deck of kit " + kit.name);
    return ring_deck(kit, results, parts[1], parts[2], tolerance(parts[3]), length, {n, p}, shape);
}

RingTable simulate_rings(const Kit& kit, const fs::path& results, const std::string& corner,
                         const std::vector<std::pair<std::string, int>>& rings, const Tolerance& tolerance,
                         const std::string& run, Pool& pool, std::vector<RingCost>* costs,
                         const std::vector<ShiftPoint>& points) {
    // the longest rings first, so that they do not finish last on one core
    auto lengths = rings;
    std::stable_sort(lengths.begin(), lengths.end(), [](const auto& a, const auto& b) { return a.second > b.second; });
    std::vector<std::pair<std::string, int>> order;
    std::vector<ShiftPoint> shifts;
    std::vector<Job> jobs;
    for (const auto& [cell, length] : lengths)
        for (const auto& point : points) {
            order.emplace_back(cell, length);
            shifts.push_back(point);
            jobs.push_back(ring_deck(kit, results, corner, cell, tolerance, length, point, ring_shape(length)));
        }
    auto done = pool.run(jobs);

    RingTable table;
    table.kit = kit.name;
    table.corner = corner;
    table.tolerance = tolerance.name;
    table.run = run;
    table.settle = ring_settle_periods;
    table.measured = ring_measured_periods;
    std::string failures;
    for (size_t k = 0; k < done.size(); ++k) {
        if (costs)
            costs->push_back({kit.cell(order[k].first).name, order[k].second, done[k].seconds, done[k].time_points});
        if (!done[k].ok) {
            failures += done[k].error + "\n";
            continue;
        }
        const auto& values = done[k].points.at(0);
        RingRow row;
        row.cell = kit.cell(order[k].first).name;
        row.length = order[k].second;
        row.n_mv = shifts[k].n_mv;
        row.p_mv = shifts[k].p_mv;
        row.periods_rise_ps = values.at("periods_rise") * 1e12;
        row.periods_fall_ps = values.at("periods_fall") * 1e12;
        row.lap_ps = ring_lap_ps(values, ring_shape(row.length));
        table.rows.push_back(row);
        table.decks.emplace_back(jobs[k].name, done[k].key);
    }
    if (!failures.empty()) throw JobError("rings of " + kit.name + " failed:\n" + failures);

    // rows by cell, length, dVtp and dVtn
    std::vector<size_t> index(table.rows.size());
    for (size_t k = 0; k < index.size(); ++k) index[k] = k;
    std::sort(index.begin(), index.end(), [&](size_t a, size_t b) {
        const RingRow& x = table.rows[a];
        const RingRow& y = table.rows[b];
        return std::make_tuple(x.cell, x.length, x.p_mv, x.n_mv) < std::make_tuple(y.cell, y.length, y.p_mv, y.n_mv);
    });
    RingTable sorted = table;
    for (size_t k = 0; k < index.size(); ++k) {
        sorted.rows[k] = table.rows[index[k]];
        sorted.decks[k] = table.decks[index[k]];
    }
    return sorted;
}

std::vector<RingFigure> ring_figures(const RingTable& rings, const fs::path& results, const std::string& enable) {
    std::vector<RingFigure> figures;
    DelayTable enable_table = read_committed_table(results, rings.kit, rings.corner, enable);
    std::map<std::string, DelayTable> cells;
    for (const auto& row : rings.rows) {
        if (!cells.count(row.cell)) cells[row.cell] = read_committed_table(results, rings.kit, rings.corner, row.cell);
        double model = (row.length - 1) * cells[row.cell].at(0, 0).stage_ps + enable_table.at(0, 0).stage_ps;
        figures.push_back({row.cell, row.length, row.lap_ps, model});
    }
    return figures;
}

std::string ring_report(const std::string& kit, const RingTable& rings, const std::vector<RingFigure>& figures,
                        const std::vector<RingCost>& costs, int jobs) {
    std::ostringstream out;
    out << "# Zero-shift rings on " << kit << "\n\n";
    out << "Generated by `shift-lens rings --kit " << kit << "` from the run \"" << rings.run << "\" at " << rings.corner
        << ", setting " << rings.tolerance << ", with " << rings.settle << " settling and " << rings.measured
        << " measured period" << (rings.measured == 1 ? "" : "s") << " a ring.\n\n";
    out << "Each ring of length N holds N - 1 monitor cells and the kit's nand2_1 as the enable stage. Its lap is half "
           "the ring period. The chain model is N - 1 zero-shift stage delays of the cell's chain table plus one of "
           "the nand2_1 chain table. The chain tables run at the kit's kept setting, so where the ring's setting "
           "differs, the difference also holds the kept step's bias.\n\n";
    std::string cost_header = costs.empty() ? "" : " ngspice time (s) | time points |";
    out << "| cell | length | ring lap (ps) | chain model (ps) | ring - model (ps) | ring - model (%) |" << cost_header
        << "\n";
    out << "|---|---|---|---|---|---|" << (costs.empty() ? "" : "---|---|") << "\n";
    for (const auto& figure : figures) {
        out << fmt::format("| {} | {} | {:.3f} | {:.3f} | {:+.3f} | {:+.3f} |", figure.cell, figure.length,
                           figure.ring_ps, figure.model_ps, figure.difference_ps(), figure.percent());
        if (!costs.empty()) {
            auto cost = std::find_if(costs.begin(), costs.end(), [&](const RingCost& item) {
                return item.cell == figure.cell && item.length == figure.length;
            });
            if (cost == costs.end())
                throw TableError(fmt::format("no cost of the ring of {} at length {}", figure.cell, figure.length));
            out << fmt::format(" {:.0f} | {} |", cost->seconds, cost->time_points);
        }
        out << "\n";
    }
    if (!costs.empty())
        out << "\nEach ring ran on one thread, with " << jobs << " runs at once. A cached run keeps the time of the "
               "run that made it.\n";
    return out.str();
}

std::vector<RingGridFigure> ring_grid_figures(const RingTable& grid, const fs::path& results, const std::string& enable) {
    DelayTable enable_table = read_committed_table(results, grid.kit, grid.corner, enable);
    std::vector<RingGridFigure> figures;
    const Eigen::VectorXd zero = Eigen::VectorXd::Zero(2);
    for (const auto& row : grid.rows) {
        if (row.n_mv != 0 || row.p_mv != 0) continue;
        RingGridFigure figure;
        figure.cell = row.cell;
        figure.length = row.length;
        const Surface surface = ring_grid_surface(grid, row.cell, row.length);
        const GridLaps found = grid_laps(grid, row.cell, row.length);
        figure.grid_residual_ps = surface.max_residual(found.at, found.laps);
        figure.origin_residual_ps = surface.value(zero) - row.lap_ps;
        figure.ring_gradient = surface.gradient(zero);
        const DelayTable cell = read_committed_table(results, grid.kit, grid.corner, row.cell);
        figure.chain_gradient = ring_surface(cell, enable_table, row.length).gradient(zero);
        figures.push_back(figure);
    }
    return figures;
}

std::string ring_grid_report(const std::string& kit, const RingTable& grid, const std::vector<RingGridFigure>& figures,
                             const std::vector<RingCost>& costs, int jobs) {
    std::ostringstream out;
    out << "# Ring grid on " << kit << "\n\n";
    out << "Generated by `shift-lens rings --grid --kit " << kit << "` from the run \"" << grid.run << "\" at "
        << grid.corner << ", setting " << grid.tolerance << ", with " << grid.settle << " settling and " << grid.measured
        << " measured period" << (grid.measured == 1 ? "" : "s") << " a ring.\n\n";
    out << "Each ring is simulated whole, with its enable stage and every gate shifted, at the 25 points of the ring "
           "grid (-50, -25, 0, 25 and 50 mV in each threshold). The quadratic fitted over its laps is the ring's "
           "surface in every estimate of that cell and length. The gradients are those of that surface and of the "
           "chain model ((N - 1) chain stages plus the enable stage) at zero shift, in ps per 40 mV, and the last "
           "two columns give how much larger the chain model's are.\n\n";
    out << "| cell | length | largest grid residual (ps) | fit at zero less the zero-shift lap (ps) | ring dVtn "
           "(ps) | chain dVtn (ps) | ring dVtp (ps) | chain dVtp (ps) | chain over ring, dVtn (%) | chain over ring, "
           "dVtp (%) |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& figure : figures)
        out << fmt::format("| {} | {} | {:.4f} | {:+.4f} | {:.3f} | {:.3f} | {:.3f} | {:.3f} | {:+.2f} | {:+.2f} |\n",
                           figure.cell, figure.length, figure.grid_residual_ps, figure.origin_residual_ps,
                           figure.ring_gradient(0), figure.chain_gradient(0), figure.ring_gradient(1),
                           figure.chain_gradient(1), figure.percent(0), figure.percent(1));
    if (!costs.empty()) {
        std::map<std::pair<std::string, int>, std::pair<double, int>> spent;
        for (const auto& cost : costs) {
            auto& item = spent[{cost.cell, cost.length}];
            item.first += cost.seconds;
            item.second += 1;
        }
        out << "\n| cell | length | rings | ngspice time (s) |\n|---|---|---|---|\n";
        for (const auto& [ring, item] : spent)
            out << fmt::format("| {} | {} | {} | {:.0f} |\n", ring.first, ring.second, item.second, item.first);
        out << "\nEach ring ran on one thread, with " << jobs << " runs at once. A cached run keeps the time of the run "
               "that made it.\n";
    }
    return out.str();
}

double through_s(const RingStudyRow& a, const RingStudyRow& b, double condition, double s_norm) {
    if (a.zero_ps.empty() || a.zero_ps.size() != b.zero_ps.size())
        throw TableError(fmt::format("zero-shift laps of {} and {} cells cannot be compared", a.zero_ps.size(),
                                     b.zero_ps.size()));
    if (!std::isfinite(condition) || condition < 1 || !std::isfinite(s_norm) || s_norm <= 0)
        throw TableError(fmt::format("no lap difference reads through S of condition {} and norm {} ps", condition,
                                     s_norm));
    double largest = 0.0;
    for (size_t c = 0; c < a.zero_ps.size(); ++c) {
        if (!std::isfinite(a.zero_ps[c]) || !std::isfinite(b.zero_ps[c]))
            throw TableError(fmt::format("a zero-shift lap of {} ps against {} ps", a.zero_ps[c], b.zero_ps[c]));
        largest = std::max(largest, condition * std::abs(a.zero_ps[c] - b.zero_ps[c]) / s_norm * half_range_mv);
    }
    return largest;
}

std::vector<RingShape> study_shapes() { return {{21, 1, 1}, {21, 1, 2}, {21, 2, 2}, {21, 2, 4}, {21, 4, 8}}; }

size_t cheapest_ring_shape(const std::vector<RingStudyRow>& rows, size_t reference, double bound_mv) {
    for (size_t k = 0; k < rows.size(); ++k)
        if (k != reference && rows[k].ok && rows[k].zero_mv <= bound_mv && rows[k].estimate_mv <= bound_mv) return k;
    throw TableError(fmt::format("no ring shape holds the noise bound of {:.4f} mV", bound_mv));
}

RingStudy ring_study(const Kit& kit, const fs::path& results, const std::string& corner,
                     const std::vector<std::string>& pair, const Tolerance& kept, double bound_mv, Pool& pool) {
    RingStudy study;
    study.bound_mv = bound_mv;
    const ShiftPoint gate = ring_gate_point();
    std::vector<std::pair<RingShape, Tolerance>> settings;
    for (const auto& shape : study_shapes()) settings.emplace_back(shape, kept);
    settings.emplace_back(study_shapes().back(), reference_tolerance());
    study.reference = settings.size() - 1;

    // decks: for each setting, each cell at zero and at the gate's shift
    std::vector<Job> jobs;
    for (const auto& [shape, setting] : settings)
        for (const auto& cell : pair)
            for (const auto& point : {ShiftPoint{0, 0}, gate})
                jobs.push_back(ring_deck(kit, results, corner, cell, setting, gate_ring_length, point, shape));
    auto done = pool.run(jobs);
    std::string failures;
    for (const auto& result : done)
        if (!result.ok) failures += result.error + "\n";
    if (!failures.empty()) throw JobError("the ring study of " + kit.name + " failed:\n" + failures);

    // the pair's ring surfaces
    std::vector<PathModel> models = ring_models(kit, results, corner, pair, gate_ring_length);
    for (const auto& model : models) study.cells.push_back(model.name);
    Eigen::MatrixXd s = sensitivity(models, Eigen::VectorXd::Zero(2));
    study.condition = condition_number(s);
    study.s_norm = infinity_norm(s);

    size_t next = 0;
    for (const auto& [shape, setting] : settings) {
        RingStudyRow row;
        row.shape = shape;
        row.tolerance = setting.name;
        Eigen::VectorXd typical(pair.size()), measured(pair.size());
        for (size_t c = 0; c < pair.size(); ++c) {
            for (int p = 0; p < 2; ++p) {
                const JobResult& result = done[next++];
                row.time_points += result.time_points;
                row.seconds += result.seconds;
                (p == 0 ? row.zero_ps : row.gate_ps).push_back(ring_lap_ps(result.points.at(0), shape));
            }
            typical(c) = row.zero_ps[c];
            measured(c) = row.gate_ps[c];
        }
        Estimate estimate = solve_shifts(models, measured, typical, default_solve_options());
        row.ok = estimate.ok;
        if (estimate.ok) {
            row.estimate = estimate.shift;
            row.error_mv = std::max(std::abs(estimate.shift(0) - gate.n_mv), std::abs(estimate.shift(1) - gate.p_mv));
        }
        study.rows.push_back(row);
    }

    // Zero-shift laps against the longest run at the same setting, which is the periods' share,
    // and estimates against the reference. The step's own bias is the longest kept run's laps
    // against the reference's; it is common to every ring of a setting.
    const RingStudyRow& reference = study.rows[study.reference];
    const RingStudyRow& longest = study.rows[study.reference - 1];
    if (!reference.ok) throw TableError("the reference ring run of " + kit.name + " gave no estimate");
    for (size_t k = 0; k < study.rows.size(); ++k) {
        RingStudyRow& row = study.rows[k];
        row.zero_mv = k == study.reference ? 0.0 : through_s(row, longest, study.condition, study.s_norm);
        row.estimate_mv = row.ok ? (row.estimate - reference.estimate).cwiseAbs().maxCoeff()
                                 : std::numeric_limits<double>::infinity();
    }
    study.step_bias_mv = through_s(longest, reference, study.condition, study.s_norm);
    try {
        study.chosen = cheapest_ring_shape(study.rows, study.reference, bound_mv);
    } catch (const TableError&) {
        study.chosen = study.rows.size();
    }
    return study;
}

std::string ring_study_report(const std::string& kit, const RingStudy& study, const std::string& run, int jobs) {
    std::ostringstream out;
    const ShiftPoint gate = ring_gate_point();
    out << "# Ring periods on " << kit << "\n\n";
    out << "Generated by `shift-lens rings --study --kit " << kit << "` in the run \"" << run << "\", with " << jobs
        << " runs at once.\n\n";
    out << fmt::format("Each row simulates the {}-stage rings of {} and {} at zero shift and at ({:g}, {:g}) mV, "
                       "measures the period over the measured periods after the settling ones, and estimates the "
                       "shifted pair with the row's own zero-shift rings as td_typ. Lap differences are taken "
                       "through the ring pair's S (condition number {:.3f}, ||S||inf {:.3f} ps): a lap difference d "
                       "reads as cond * d / ||S|| * 40 mV. The zero-shift laps of each row are compared with the "
                       "row of the most periods at the same setting, and its estimate with the reference's (the "
                       "most periods at tight-1p). The kept row is the cheapest whose two differences are within "
                       "the noise bound of {:.4f} mV.\n\n",
                       gate_ring_length, study.cells.at(0), study.cells.at(1), gate.n_mv, gate.p_mv, study.condition,
                       study.s_norm, study.bound_mv);
    out << fmt::format("The time step's own bias, the zero-shift laps of the most periods at {} against the "
                       "reference's, reads {:.4f} mV through S. It is common to the zero-shift and the shifted "
                       "rings of a setting, so it cancels in a die simulated at that setting and moves the gate's "
                       "estimate by the figure in the last column. It does not cancel for a die measured on "
                       "silicon.\n\n",
                       study.rows.at(study.reference - 1).tolerance, study.step_bias_mv);
    out << "| settle | measured | setting | zero-shift laps (ps) | estimate (mV) | error (mV) | zero-shift laps "
           "against the most periods (mV) | estimate against the reference (mV) | time points | ngspice time (s) |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|\n";
    for (size_t k = 0; k < study.rows.size(); ++k) {
        const auto& row = study.rows[k];
        std::string mark = k == study.chosen ? " (kept)" : k == study.reference ? " (reference)" : "";
        std::string estimate = row.ok ? fmt::format("({:.3f}, {:.3f})", row.estimate(0), row.estimate(1)) : "none";
        out << fmt::format("| {} | {} | {}{} | {:.3f}, {:.3f} | {} | {:.4f} | {:.4f} | {:.4f} | {} | {:.0f} |\n",
                           row.shape.settle, row.shape.measured, row.tolerance, mark, row.zero_ps.at(0),
                           row.zero_ps.at(1), estimate, row.ok ? row.error_mv : std::nan(""), row.zero_mv,
                           row.estimate_mv, row.time_points, row.seconds);
    }
    if (study.chosen >= study.rows.size())
        out << fmt::format("\nNo row at the kept setting holds the noise bound of {:.4f} mV.\n", study.bound_mv);
    out << fmt::format("\nThe ring decks of this build use {} settling and {} measured period{}.\n", ring_settle_periods,
                       ring_measured_periods, ring_measured_periods == 1 ? "" : "s");
    return out.str();
}

std::vector<std::string> setting_mismatches(const KitSettings& settings, const std::vector<DelayTable>& chains,
                                            const RingTable& rings) {
    std::vector<std::string> lines;
    for (const auto& table : chains)
        if (table.tolerance != settings.tolerance)
            lines.push_back(fmt::format("the chain table of {} was made at {}, but the kit's setting is {}", table.cell,
                                        table.tolerance, settings.tolerance));
    for (auto& line : ring_setting_mismatches(reference_tolerance().name, rings)) lines.push_back(std::move(line));
    return lines;
}

std::vector<std::string> ring_setting_mismatches(const std::string& setting, const RingTable& rings) {
    std::vector<std::string> lines;
    if (rings.tolerance != setting)
        lines.push_back(fmt::format("the ring table was made at {}, but its rings run at {}", rings.tolerance,
                                    setting));
    if (rings.settle != ring_settle_periods || rings.measured != ring_measured_periods)
        lines.push_back(fmt::format("the ring table counts {} settling and {} measured periods, but the ring decks "
                                    "use {} and {}",
                                    rings.settle, rings.measured, ring_settle_periods, ring_measured_periods));
    return lines;
}

std::vector<RingCheck> check_ring_decks(const Kit& kit, const fs::path& results, const RingTable& table, Pool& pool) {
    if (table.decks.empty()) throw TableError("the ring table of " + kit.name + " names no deck");
    // the present build's counts, so that a table of other counts is stale
    RingShape shape = ring_shape(gate_ring_length);
    std::vector<RingCheck> checks;
    for (const auto& [name, key] : table.decks) checks.push_back({name, key, pool.key(ring_deck_by_name(kit, results, name, shape))});
    // every row's deck must be named
    for (const auto& row : table.rows) {
        std::string name =
            ring_deck_name(kit.name, table.corner, row.cell, table.tolerance, row.length, {row.n_mv, row.p_mv});
        bool named = false;
        for (const auto& [deck, key] : table.decks) named = named || deck == name;
        if (!named)
            checks.push_back({name, "(not recorded)",
                              pool.key(ring_deck(kit, results, table.corner, row.cell, tolerance(table.tolerance),
                                                 row.length, {row.n_mv, row.p_mv}, shape))});
    }
    return checks;
}

}  // namespace shiftlens
