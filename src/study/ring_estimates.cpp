// Rings longer than the gate's, simulated at a shift and estimated
#include "study/ring_estimates.hpp"

#include "study/estimate.hpp"
#include "table/fields.hpp"
#include "study/recovery.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>

namespace shiftlens {

namespace fs = std::filesystem;

namespace {

const char* const estimate_columns = "cells,length,dvtn_mv,dvtp_mv,estimate_dvtn_mv,estimate_dvtp_mv,error_mv";

std::string joined(const std::vector<std::string>& cells, const std::string& separator) {
    std::string text;
    for (const auto& cell : cells) text += (text.empty() ? "" : separator) + cell;
    return text;
}

double larger_error(const ShiftPoint& truth, const ShiftPoint& estimate) {
    return std::max(std::abs(estimate.n_mv - truth.n_mv), std::abs(estimate.p_mv - truth.p_mv));
}

}  // namespace

fs::path ring_estimates_path(const fs::path& results, const std::string& kit, const std::string& corner) {
    return results / kit / corner / "ring-estimates.csv";
}

RingEstimateTable read_ring_estimates(const fs::path& file, const std::string& kit, const std::string& corner) {
    std::ifstream in(file);
    if (!in) throw TableError("cannot read " + file.string());
    RingEstimateTable table;
    std::string generator;
    TableHeader header;
    header.fields = {{"generator", &generator}, {"kit", &table.kit}, {"corner", &table.corner},
                     {"tolerance", &table.tolerance}, {"run", &table.run}, {"rings run", &table.rings_run}};
    header.decks = &table.decks;
    header.comments = false;

    // header fields, then one row a die
    std::string line;
    int number = 0;
    bool columns = false;
    std::set<std::string> seen;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = fmt::format("{}:{}", file.string(), number);
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.empty()) continue;
        if (line[0] == '#') {
            if (columns) throw TableError(where + ": a header line after the column names");
            header.read(line, where, number);
            continue;
        }
        if (!columns) {
            if (line != estimate_columns)
                throw TableError(where + ": the columns must be " + std::string(estimate_columns));
            columns = true;
            continue;
        }
        auto parts = split_fields(line, ',');
        if (parts.size() != 7) throw TableError(where + ": a row needs 7 fields");
        RingEstimateRow row;
        row.cells = split_fields(parts[0], '+');
        if (row.cells.size() < 2 || std::any_of(row.cells.begin(), row.cells.end(), [](const auto& c) { return c.empty(); }))
            throw TableError(where + ": the cells are two or more names joined by +");
        row.length = whole_field(parts[1], where);
        if (row.length < 3) throw TableError(fmt::format("{}: a ring of length {} cannot oscillate", where, row.length));
        row.truth = {number_field(parts[2], where), number_field(parts[3], where)};
        if (parts[4] == "none" && parts[5] == "none" && parts[6] == "none") {
            row.ok = false;
            row.error_mv = std::numeric_limits<double>::infinity();
        } else {
            row.ok = true;
            row.estimate = {number_field(parts[4], where), number_field(parts[5], where)};
            row.error_mv = number_field(parts[6], where);
            if (std::abs(row.error_mv - larger_error(row.truth, row.estimate)) > 1.5e-6)
                throw TableError(fmt::format("{}: an error of {} mV, but the estimate is {} mV off", where, parts[6],
                                             larger_error(row.truth, row.estimate)));
        }
        const std::string id = fmt::format("{},{},{:g},{:g}", parts[0], row.length, row.truth.n_mv, row.truth.p_mv);
        if (!seen.insert(id).second) throw TableError(where + ": the row " + id + " is given twice");
        table.rows.push_back(row);
    }

    // every field, of this kit and corner
    for (const char* name : {"kit", "corner", "tolerance", "run", "rings run"})
        if (!header.lines.count(name)) throw TableError(file.string() + ": no " + name + " field");
    if (!columns) throw TableError(file.string() + ": no column names");
    if (table.kit != kit)
        throw TableError(fmt::format("{}:{}: the table is of kit {}, not {}", file.string(), header.lines["kit"],
                                     table.kit, kit));
    if (table.corner != corner)
        throw TableError(fmt::format("{}:{}: the table is of corner {}, not {}", file.string(), header.lines["corner"],
                                     table.corner, corner));
    return table;
}

void write_ring_estimates(const fs::path& file, const RingEstimateTable& table) {
    fs::create_directories(file.parent_path());
    std::ofstream out(file, std::ios::trunc);
    out << "# generator: shift-lens ring-estimates, rings at a shift estimated with the zero-shift rings as td_typ\n";
    out << "# kit: " << table.kit << "\n# corner: " << table.corner << "\n# tolerance: " << table.tolerance << "\n";
    out << "# run: " << table.run << "\n# rings run: " << table.rings_run << "\n";
    for (const auto& [name, key] : table.decks) out << "# deck: " << name << " " << key << "\n";
    out << estimate_columns << "\n";
    for (const auto& row : table.rows) {
        out << fmt::format("{},{},{:g},{:g},", joined(row.cells, "+"), row.length, row.truth.n_mv, row.truth.p_mv);
        if (row.ok)
            out << fmt::format("{:.6f},{:.6f},{:.6f}\n", row.estimate.n_mv, row.estimate.p_mv,
                               larger_error(row.truth, {std::round(row.estimate.n_mv * 1e6) / 1e6,
                                                        std::round(row.estimate.p_mv * 1e6) / 1e6}));
        else
            out << "none,none,none\n";
    }
    if (!out) throw TableError("cannot write " + file.string());
}

std::vector<std::string> ring_estimate_mismatches(const RingEstimateTable& estimates, const RingTable& rings) {
    std::vector<std::string> lines;
    if (estimates.tolerance != rings.tolerance)
        lines.push_back(fmt::format("its rings ran at {}, but the zero-shift rings at {}", estimates.tolerance,
                                    rings.tolerance));
    if (estimates.rings_run != rings.run)
        lines.push_back(fmt::format("it reads the zero-shift rings of the run \"{}\", but the ring table is of \"{}\"",
                                    estimates.rings_run, rings.run));
    return lines;
}

std::optional<RingEstimateRow> refusing_row(const RingEstimateTable& table, int length, double limit_mv) {
    std::optional<RingEstimateRow> worst;
    for (const auto& row : table.rows) {
        if (row.length > length || row.error_mv <= limit_mv) continue;
        if (!worst || row.error_mv > worst->error_mv) worst = row;
    }
    return worst;
}

void check_ring_lengths(const RingEstimateTable& table, const std::vector<PathDelay>& delays, double limit_mv) {
    for (const auto& delay : delays) {
        if (delay.form != PathForm::Ring) continue;
        const auto row = refusing_row(table, delay.stages, limit_mv);
        if (!row) continue;
        throw DelayFileError(fmt::format(
            "{}: rings of length {} are refused, because the ({}) rings of length {} at ({:g}, {:g}) mV read {} off, "
            "over {:g} mV, in the run \"{}\"",
            delay.where, delay.stages, joined(row->cells, ", "), row->length, row->truth.n_mv, row->truth.p_mv,
            row->ok ? fmt::format("{:.4f} mV", row->error_mv) : std::string("no estimate, so infinitely"), limit_mv,
            table.run));
    }
}

RingEstimateTable simulate_ring_estimates(const Kit& kit, const fs::path& results, const std::string& corner,
                                          const std::vector<std::string>& cells, const std::vector<int>& lengths,
                                          const std::vector<ShiftPoint>& points, const std::string& run, Pool& pool,
                                          std::vector<RingCost>* costs) {
    const Tolerance setting = reference_tolerance();
    RingTable rings = read_ring_table(ring_table_path(results, kit.name, corner), kit, corner);
    const auto problems = ring_setting_mismatches(setting.name, rings);
    if (!problems.empty()) throw TableError("rings at a shift run at " + setting.name + ", but " + problems.front());

    // the longest rings first
    std::vector<int> order = lengths;
    std::stable_sort(order.begin(), order.end(), std::greater<int>());
    std::vector<Job> jobs;
    for (int length : order)
        for (const auto& point : points)
            for (const auto& cell : cells)
                jobs.push_back(ring_deck(kit, results, corner, cell, setting, length, point, ring_shape(length)));
    auto done = pool.run(jobs);
    std::string failures;
    for (const auto& result : done)
        if (!result.ok) failures += result.error + "\n";
    if (!failures.empty()) throw JobError("rings at a shift of " + kit.name + " failed:\n" + failures);

    RingEstimateTable table;
    table.kit = kit.name;
    table.corner = corner;
    table.tolerance = setting.name;
    table.run = run;
    table.rings_run = rings.run;

    // each length and point is a die
    size_t next = 0;
    for (int length : order)
        for (const auto& point : points) {
            RingEstimateRow row;
            row.length = length;
            row.truth = point;
            std::vector<PathDelay> die;
            for (const auto& cell : cells) {
                const JobResult& result = done.at(next);
                const std::string& name = kit.cell(cell).name;
                if (costs) costs->push_back({name, length, result.seconds, result.time_points});
                table.decks.emplace_back(jobs.at(next).name, result.key);
                die.push_back({"die", cell, PathForm::Ring, length,
                               ring_lap_ps(result.points.at(0), ring_shape(length)), jobs.at(next).name,
                               setting.name});
                row.cells.push_back(name);
                ++next;
            }
            const auto set = estimate_dies(kit, corner, results, die, Typical::Simulated, default_solve_options());
            const Estimate& estimate = set.dies.at(0).estimate;
            row.ok = estimate.ok;
            if (row.ok) {
                row.estimate = {estimate.shift(0), estimate.shift(1)};
                row.error_mv = larger_error(row.truth, row.estimate);
            } else {
                row.error_mv = std::numeric_limits<double>::infinity();
            }
            table.rows.push_back(row);
        }
    return table;
}

RingEstimateTable appended(const RingEstimateTable& table, const RingEstimateTable& added) {
    for (const auto& [name, expected, found] :
         {std::make_tuple("kit", table.kit, added.kit), std::make_tuple("corner", table.corner, added.corner),
          std::make_tuple("setting", table.tolerance, added.tolerance),
          std::make_tuple("zero-shift rings' run", table.rings_run, added.rings_run)})
        if (found != expected)
            throw TableError(fmt::format("dies of {} {} cannot join a table of {} {}", name, found, name, expected));
    RingEstimateTable joined_table = table;
    if (added.run != table.run) joined_table.run = table.run + "; " + added.run;
    for (const auto& row : added.rows) {
        for (const auto& held : table.rows)
            if (held.cells == row.cells && held.length == row.length && held.truth.n_mv == row.truth.n_mv &&
                held.truth.p_mv == row.truth.p_mv)
                throw TableError(fmt::format("the table holds the ({}) rings of length {} at ({:g}, {:g}) mV already",
                                             joined(row.cells, ", "), row.length, row.truth.n_mv, row.truth.p_mv));
        joined_table.rows.push_back(row);
    }
    for (const auto& deck : added.decks) {
        auto held = std::find_if(table.decks.begin(), table.decks.end(),
                                 [&](const auto& item) { return item.first == deck.first; });
        if (held == table.decks.end())
            joined_table.decks.push_back(deck);
        else if (held->second != deck.second)
            throw TableError(fmt::format("the deck {} has the key {} in the table but {} in the added run", deck.first,
                                         held->second, deck.second));
    }
    return joined_table;
}

std::string ring_estimates_report(const RingEstimateTable& table, const RingTable& grid,
                                  const std::vector<RingCost>& costs, int jobs, double limit_mv) {
    std::ostringstream out;
    out << fmt::format("# Rings at a shift on {}\n\n", table.kit);
    out << fmt::format("Generated by `shift-lens ring-estimates --kit {}` in the run \"{}\" (ngspice runs at {}, one "
                       "thread each, {} at once).\n\n",
                       table.kit, table.run, table.tolerance, jobs);
    out << fmt::format(
        "Each row is a die of full rings of one length at a known shift, simulated at the reference setting and "
        "estimated with the committed zero-shift rings of the run \"{}\" as td_typ. A ring's surface is the "
        "quadratic fitted over its own laps where the ring grid holds its cell and length, and (N - 1) chain stages "
        "plus the enable stage otherwise. The chain decks hold each input level for 2 ns, while a ring holds it for "
        "half a period. A row whose larger threshold error exceeds {:g} mV refuses its length and every longer one in "
        "`shift-lens estimate`.\n\n",
        table.rings_run, limit_mv);
    out << "The last column says whether every ring of the die has a ring grid that holds the die's shift, so that "
           "the die reads its fit's residual and not a shift that the fit never saw.\n\n";
    out << "| cells | length | dVtn, dVtp (mV) | estimate (mV) | error (mV) | verdict | point of the ring grid |\n"
           "|---|---|---|---|---|---|---|\n";
    for (const auto& row : table.rows) {
        bool fitted = true;
        for (const auto& cell : row.cells) fitted = fitted && grid.find(cell, row.length, row.truth) != nullptr;
        out << fmt::format("| {} | {} | {:g}, {:g} | {} | {} | {} | {} |\n", joined(row.cells, ", "), row.length,
                           row.truth.n_mv, row.truth.p_mv,
                           row.ok ? fmt::format("{:.4f}, {:.4f}", row.estimate.n_mv, row.estimate.p_mv)
                                  : std::string("none"),
                           row.ok ? fmt::format("{:.4f}", row.error_mv) : std::string("none"),
                           row.error_mv <= limit_mv ? "within" : "refused", fitted ? "yes" : "no");
    }
    if (!costs.empty()) {
        out << "\n| cell | length | ngspice time (s) | time points |\n|---|---|---|---|\n";
        for (const auto& cost : costs)
            out << fmt::format("| {} | {} | {:.0f} | {} |\n", cost.cell, cost.length, cost.seconds, cost.time_points);
        out << "\nA cached run keeps the time of the run that made it.\n";
    }
    return out.str();
}

}  // namespace shiftlens
