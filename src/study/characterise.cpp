// Characterisation of monitor cells over the shift grid
#include "study/characterise.hpp"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

namespace shiftlens {

namespace fs = std::filesystem;

namespace {

std::string deck_name(const Kit& kit, const MonitorCell& cell, const std::string& corner, const Tolerance& tolerance,
                      const std::string& chunk) {
    return kit.name + "/" + corner + "/" + cell.name + "/" + tolerance.name + "/" + chunk;
}

std::vector<std::string> grid_chunks() {
    std::vector<std::string> chunks;
    for (double p : fit_levels()) chunks.push_back(fmt::format("grid-p{:g}", p));
    return chunks;
}

}  // namespace

std::vector<ShiftPoint> chunk_points(const std::string& chunk) {
    if (chunk == "offgrid") return inner_offgrid_points();
    if (chunk == "edge") return edge_offgrid_points();
    if (chunk == "sample") return sample_points();
    if (chunk == "zero") return {{0, 0}};
    if (chunk.rfind("grid-p", 0) == 0) {
        double p = std::stod(chunk.substr(6));
        std::vector<ShiftPoint> points;
        for (const auto& point : fit_grid())
            if (point.p_mv == p) points.push_back(point);
        if (!points.empty()) return points;
    }
    throw std::invalid_argument("unknown deck chunk '" + chunk + "'");
}

std::vector<Job> table_jobs(const Kit& kit, const MonitorCell& cell, const std::string& corner,
                            const Tolerance& tolerance) {
    std::vector<Job> jobs;
    auto chunks = grid_chunks();
    chunks.push_back("offgrid");
    chunks.push_back("edge");
    for (const auto& chunk : chunks)
        jobs.push_back(chain_job(kit, cell, corner, chunk_points(chunk), tolerance,
                                 deck_name(kit, cell, corner, tolerance, chunk)));
    return jobs;
}

Job job_by_name(const Kit& kit, const std::string& name) {
    std::vector<std::string> parts;
    std::istringstream in(name);
    std::string part;
    while (std::getline(in, part, '/')) parts.push_back(part);
    if (parts.size() != 5 || parts[0] != kit.name) throw std::invalid_argument("deck name '" + name + "' is not of kit " + kit.name);
    const MonitorCell& cell = kit.cell(parts[2]);
    return chain_job(kit, cell, parts[1], chunk_points(parts[4]), tolerance(parts[3]), name);
}

std::vector<DelayTable> characterise(const Kit& kit, const std::vector<std::string>& cells, const std::string& corner,
                                     const Tolerance& tolerance, const std::string& run, Pool& pool,
                                     RunCost* cost) {
    std::vector<Job> jobs;
    std::vector<size_t> first;
    for (const auto& name : cells) {
        first.push_back(jobs.size());
        for (auto& job : table_jobs(kit, kit.cell(name), corner, tolerance)) jobs.push_back(std::move(job));
    }
    auto results = pool.run(jobs);
    if (cost)
        for (const auto& result : results) {
            cost->seconds += result.seconds;
            cost->time_points += result.time_points;
            cost->decks += 1;
            cost->cached += result.cached ? 1 : 0;
        }

    std::vector<DelayTable> tables;
    std::string failures;
    for (size_t c = 0; c < cells.size(); ++c) {
        const MonitorCell& cell = kit.cell(cells[c]);
        DelayTable table;
        table.kit = kit.name;
        table.corner = corner;
        table.cell = cell.name;
        table.tolerance = tolerance.name;
        table.run = run;
        size_t end = c + 1 < cells.size() ? first[c + 1] : jobs.size();
        bool failed = false;
        for (size_t k = first[c]; k < end; ++k) {
            const JobResult& result = results[k];
            if (!result.ok) {
                failures += result.error + "\n";
                failed = true;
                continue;
            }
            table.decks.emplace_back(jobs[k].name, result.key);
            std::string chunk = jobs[k].name.substr(jobs[k].name.rfind('/') + 1);
            auto points = chunk_points(chunk);
            for (size_t i = 0; i < points.size(); ++i) {
                const auto& values = result.points[i];
                TableRow row;
                row.kind = chunk == "offgrid" || chunk == "edge" ? "offgrid" : "grid";
                row.n_mv = points[i].n_mv;
                row.p_mv = points[i].p_mv;
                row.span_rise_ps = values.at("span_rise") * 1e12;
                row.span_fall_ps = values.at("span_fall") * 1e12;
                row.out_rise_ps = values.at("out_rise") * 1e12;
                row.out_fall_ps = values.at("out_fall") * 1e12;
                row.stage_ps = stage_delay_ps(values);
                table.rows.push_back(row);
            }
        }
        if (!failed) tables.push_back(std::move(table));
    }
    if (!failures.empty()) throw JobError("characterisation of " + kit.name + " failed:\n" + failures);
    return tables;
}

Job sample_job(const Kit& kit, const MonitorCell& cell, const std::string& corner, const Tolerance& tolerance) {
    return chain_job(kit, cell, corner, sample_points(), tolerance, deck_name(kit, cell, corner, tolerance, "sample"));
}

Job points_job(const Kit& kit, const MonitorCell& cell, const std::string& corner, const Tolerance& tolerance,
               const std::vector<ShiftPoint>& points, const std::string& label) {
    return chain_job(kit, cell, corner, points, tolerance, deck_name(kit, cell, corner, tolerance, label));
}

Job zero_job(const Kit& kit, const MonitorCell& cell, const std::string& corner, const Tolerance& tolerance) {
    return chain_job(kit, cell, corner, {{0, 0}}, tolerance, deck_name(kit, cell, corner, tolerance, "zero"));
}

std::vector<double> sample_stage_delays(const JobResult& result) {
    std::vector<double> delays;
    for (const auto& values : result.values()) delays.push_back(stage_delay_ps(values));
    return delays;
}

std::vector<TableCheck> check_table_decks(const Kit& kit, const DelayTable& table, Pool& pool) {
    if (table.decks.empty()) throw TableError("the table of " + table.cell + " on " + kit.name + " names no deck");
    std::vector<TableCheck> checks;
    for (const auto& [name, key] : table.decks) checks.push_back({name, key, pool.key(job_by_name(kit, name))});
    // every deck that makes the table must be named in it
    auto expected = table_jobs(kit, kit.cell(table.cell), table.corner, tolerance(table.tolerance));
    for (const auto& job : expected) {
        bool named = false;
        for (const auto& [name, key] : table.decks) named = named || name == job.name;
        if (!named) checks.push_back({job.name, "(not recorded)", pool.key(job)});
    }
    return checks;
}

std::vector<std::string> committed_cells(const fs::path& results, const std::string& kit, const std::string& corner) {
    fs::path folder = results / kit / corner;
    if (!fs::is_directory(folder)) throw TableError("no committed tables in " + folder.string());
    // the ring tables beside them
    const std::set<std::string> rings = {"rings", "ring-grid", "ring-estimates"};
    std::vector<std::string> cells;
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.is_regular_file() && entry.path().extension() == ".csv" && !rings.count(entry.path().stem()))
            cells.push_back(entry.path().stem().string());
    if (cells.empty()) throw TableError("no committed tables in " + folder.string());
    std::sort(cells.begin(), cells.end());
    return cells;
}

KitSettings read_settings(const fs::path& results, const std::string& kit) {
    fs::path file = results / "settings.toml";
    toml::table data;
    try {
        data = toml::parse_file(file.string());
    } catch (const toml::parse_error& problem) {
        throw TableError("cannot read " + file.string() + ": " + std::string(problem.description()));
    }
    auto section = data[kit];
    auto tolerance_name = section["tolerance"].value<std::string>();
    auto bound = section["noise_bound_mv"].value<double>();
    auto run = section["run"].value<std::string>();
    if (!tolerance_name || !bound || !run)
        throw TableError(file.string() + " lacks tolerance, noise_bound_mv or run for kit " + kit);
    if (!std::isfinite(*bound) || *bound <= 0)
        throw TableError(fmt::format("{} gives kit {} a noise bound of {} mV, which is not finite and positive",
                                     file.string(), kit, *bound));
    return {*tolerance_name, *bound, *run};
}

}  // namespace shiftlens
