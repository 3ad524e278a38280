// Liberty command
#include "liberty/command.hpp"

#include "kit/kit.hpp"
#include "liberty/arc_table.hpp"
#include "liberty/library.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "report/output.hpp"

#include <fmt/format.h>

#include <chrono>
#include <iostream>
#include <sstream>

namespace shiftlens {

namespace fs = std::filesystem;

namespace {

std::string cost_line(const std::string& kit, const LibraryCost& cost, bool per_point) {
    const double overhead = cost.ngspice_seconds > 0 ? cost.wall_seconds * cost.jobs / cost.ngspice_seconds : 0.0;
    return fmt::format("cost: kit={} decks={} cached={} runs={} jobs={} per_point={} wall_s={:.1f} ngspice_s={:.1f} "
                       "overhead={:.3f} in_flight={}\n",
                       kit, cost.decks, cost.cached, cost.runs, cost.jobs, per_point ? 1 : 0, cost.wall_seconds,
                       cost.ngspice_seconds, overhead, cost.most_in_flight);
}

// Compares the sample decks that a table names with the present ones, a line for each that differs
std::vector<std::string> stale_decks(const ArcTable& table, const std::vector<Job>& jobs, Pool& pool) {
    std::vector<std::string> lines;
    for (const auto& job : jobs) {
        const std::string key = pool.key(job);
        std::string committed;
        for (const auto& [name, recorded] : table.decks)
            if (name == job.name) committed = recorded;
        if (committed != key)
            lines.push_back(fmt::format("FAIL: the arc table of {} was made by other decks: {} is {} now, {} in the table",
                                        table.cell, job.name, key.substr(0, 12),
                                        committed.empty() ? "not named" : committed.substr(0, 12)));
    }
    if (table.decks.size() != jobs.size())
        lines.push_back(fmt::format("FAIL: the arc table of {} names {} sample decks, the sample has {}", table.cell,
                                    table.decks.size(), jobs.size()));
    return lines;
}

std::string value_text(double value, const std::string& unit) { return fmt::format("{:.7g} {}", value, unit); }

// Where a sample value lies: a pin and its grid point, or a leakage state
std::string place(const SampleValue& value) {
    if (value.quantity == "leakage_power" || value.quantity == "output_level") return "state " + value.pin;
    return fmt::format("pin {} at ({:.6g}, {:.6g})", value.pin, value.transition, value.load);
}

}  // namespace

int liberty_command(const LibertyRequest& request, std::ostream& out) {
    Kit kit = load_kit(request.kit, default_kits_dir());
    Pool pool(request.pool);
    if (request.sample && !request.from_tables) throw LibertyError("--sample needs --from-tables");

    // Take the kit file's cells unless a comma-separated list is given
    std::vector<std::string> cells;
    if (request.cells.empty()) {
        cells = kit.library;
    } else {
        std::istringstream list(request.cells);
        std::string item;
        while (std::getline(list, item, ','))
            if (!item.empty()) cells.push_back(item);
    }

    // Characterise, or read the committed tables
    LibraryCost cost;
    std::vector<ArcTable> tables;
    if (request.from_tables) {
        for (const auto& cell : cells) tables.push_back(read_arc_table(request.results, kit, request.corner, cell));
    } else {
        LibraryOptions options;
        options.per_point = request.per_point;
        tables = characterise_tables(kit, request.corner, cells, pool, run_name(request.run, pool), options, &cost);
        const fs::path folder = request.tables.empty() ? request.output : request.tables;
        for (const auto& table : tables) write_arc_table(folder, table);
    }
    const LibraryModel library = library_from_tables(kit, request.corner, tables);

    // Write the library
    const fs::path file = library_path(request.output, kit.name, request.corner);
    fs::create_directories(file.parent_path());
    write_text(file, write_liberty(library));
    for (const auto& cell : library.cells)
        if (kit.cell(cell.short_name).own)
            write_text(file.parent_path() / (cell.name + ".v"), write_verilog_model(cell, library.header.time_unit));

    // Read the written header back and hold it to the kit's (design review R3)
    const auto mismatches = header_mismatches(read_liberty_header(file), library.header);
    if (!mismatches.empty()) {
        for (const auto& line : mismatches) std::cerr << "shift-lens: " << file.string() << ": " << line << "\n";
        throw LibertyError(fmt::format("the header of {} differs from the kit's in {} attribute(s)", file.string(),
                                       mismatches.size()));
    }

    // Summarise the grids
    std::ostringstream summary;
    summary << fmt::format("# Liberty characterisation of {} at {}\n\n", kit.name, request.corner);
    if (request.from_tables)
        summary << fmt::format("Written to {} from the arc tables in {} of run \"{}\".\n\n", file.string(),
                               (request.results / kit.name / request.corner / "liberty").string(), library.run);
    else
        summary << fmt::format("Run \"{}\", written to {}.\n\n", library.run, file.string());
    summary << "| cell | grid | rounds | midpoints simulated | midpoints still missing |\n|---|---|---|---|---|\n";
    for (const auto& cell : library.cells)
        summary << fmt::format("| {} | {} x {} | {} | {} | {} |\n", cell.short_name, cell.transitions.size(),
                               cell.loads.size(), cell.rounds, cell.test_points, cell.missing);
    for (const auto& cell : library.left_out)
        summary << fmt::format("| {} (left out) | {} x {} | {} | {} | {} |\n", cell.short_name, cell.transitions.size(),
                               cell.loads.size(), cell.rounds, cell.test_points, cell.missing);
    if (!request.from_tables) summary << "\n" << cost_line(kit.name, cost, request.per_point);

    // List every cell left out with each midpoint that still misses, where this run judged them
    for (const auto& cell : library.left_out)
        summary << fmt::format("- {} left out: {} midpoints still miss on its {} x {} grid after {} rounds\n",
                               cell.short_name, cell.missing, cell.transitions.size(), cell.loads.size(), cell.rounds);
    for (const auto& cell : library.left_out)
        for (const auto& miss : cell.misses)
            summary << fmt::format("- {} pin {} {} at ({:g}, {:g}): simulated {:.5g}, interpolated {:.5g}\n",
                                   cell.short_name, miss.pin, miss.table, miss.transition, miss.load, miss.simulated,
                                   miss.interpolated);
    out << summary.str();
    if (!request.report.empty()) write_text(request.report, summary.str());
    if (!request.from_tables) return 0;

    // Hold each table to the present decks of its sample
    int status = 0;
    std::vector<Job> jobs;
    std::vector<size_t> first;
    for (const auto& table : tables) {
        const auto own = sample_jobs(kit, request.corner, table);
        for (const auto& line : stale_decks(table, own, pool)) {
            out << line << "\n";
            status = 1;
        }
        first.push_back(jobs.size());
        jobs.insert(jobs.end(), own.begin(), own.end());
    }
    first.push_back(jobs.size());
    if (!request.sample) return status;

    // Simulate every table's sample again in one batch
    const auto started = std::chrono::steady_clock::now();
    const auto results = pool.run(jobs);
    LibraryCost spent;
    spent.jobs = pool.options().jobs;
    spent.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    spent.most_in_flight = pool.most_in_flight();
    for (size_t k = 0; k < jobs.size(); ++k) count_deck(spent, jobs[k], results[k]);
    for (const auto& result : results)
        if (!result.ok) throw JobError(result.error);

    // Compare every value, and list each that misses
    int values = 0;
    int missed = 0;
    std::vector<SampleValue> every;
    for (size_t t = 0; t < tables.size(); ++t) {
        const std::vector<JobResult> own(results.begin() + first[t], results.begin() + first[t + 1]);
        const auto compared = compare_sample(kit, request.corner, tables[t], own);
        const SampleValue* worst = worst_value(compared);
        out << fmt::format("sample: {} {}: {} values, the worst {:.2g} % off ({} of {})\n", kit.name, tables[t].cell,
                           compared.size(), 100 * worst->relative(), worst->quantity, place(*worst));
        for (const auto& value : compared) {
            ++values;
            if (value.error() <= 1) continue;
            ++missed;
            out << fmt::format("FAIL: a fresh arc value of {} {} misses its table: {} {} against {} committed ({:.3f} %, "
                               "bound {:g} %)\n",
                               value.cell, place(value), value.quantity, value_text(value.fresh, value.unit),
                               value_text(value.committed, value.unit), 100 * value.relative(), 100 * sample_relative);
        }
        every.insert(every.end(), compared.begin(), compared.end());
    }
    const SampleValue* worst = worst_value(every);
    out << cost_line(kit.name, spent, false);
    out << fmt::format("liberty_sample: kit={} cells={} decks={} values={} misses={} worst_pct={:.2g} worst=\"{} {} {}\"\n",
                       kit.name, tables.size(), jobs.size(), values, missed, worst ? 100 * worst->relative() : 0.0,
                       worst ? worst->cell : "-", worst ? worst->quantity : "-", worst ? place(*worst) : "-");
    return missed > 0 ? 1 : status;
}

}  // namespace shiftlens
