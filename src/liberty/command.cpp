// Liberty command
#include "liberty/command.hpp"

#include "kit/kit.hpp"
#include "liberty/library.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "report/output.hpp"

#include <fmt/format.h>

#include <iostream>
#include <sstream>

namespace shiftlens {

namespace fs = std::filesystem;

int liberty_command(const std::string& kit_name, const std::string& corner, const PoolOptions& pool_options,
                    const std::string& cells_text, const std::string& run, const std::string& output,
                    const std::string& report, bool per_point, std::ostream& out) {
    Kit kit = load_kit(kit_name, default_kits_dir());
    Pool pool(pool_options);

    // Take the kit file's cells unless a comma-separated list is given
    std::vector<std::string> cells;
    if (cells_text.empty()) {
        cells = kit.library;
    } else {
        std::istringstream list(cells_text);
        std::string item;
        while (std::getline(list, item, ','))
            if (!item.empty()) cells.push_back(item);
    }
    LibraryOptions options;
    options.per_point = per_point;
    LibraryCost cost;
    const LibraryModel library =
        characterise_library(kit, corner, cells, pool, run_name(run, pool), options, &cost);

    // Write the library
    const fs::path file = library_path(output.empty() ? fs::path("build/lib") : fs::path(output), kit.name, corner);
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

    // Summarise the grids and the cost
    std::ostringstream summary;
    summary << fmt::format("# Liberty characterisation of {} at {}\n\n", kit.name, corner);
    summary << fmt::format("Run \"{}\", written to {}.\n\n", library.run, file.string());
    summary << "| cell | grid | rounds | midpoints simulated | midpoints still missing |\n|---|---|---|---|---|\n";
    for (const auto& cell : library.cells)
        summary << fmt::format("| {} | {} x {} | {} | {} | {} |\n", cell.short_name, cell.transitions.size(),
                               cell.loads.size(), cell.rounds, cell.test_points, cell.misses.size());
    for (const auto& cell : library.left_out)
        summary << fmt::format("| {} (left out) | {} x {} | {} | {} | {} |\n", cell.short_name, cell.transitions.size(),
                               cell.loads.size(), cell.rounds, cell.test_points, cell.misses.size());
    const double overhead = cost.ngspice_seconds > 0 ? cost.wall_seconds * cost.jobs / cost.ngspice_seconds : 0.0;
    summary << fmt::format("\ncost: kit={} decks={} cached={} runs={} jobs={} per_point={} wall_s={:.1f} "
                           "ngspice_s={:.1f} overhead={:.3f} in_flight={}\n",
                           kit.name, cost.decks, cost.cached, cost.runs, cost.jobs, per_point ? 1 : 0,
                           cost.wall_seconds, cost.ngspice_seconds, overhead, cost.most_in_flight);

    // List every cell left out with each midpoint that still misses
    for (const auto& cell : library.left_out)
        summary << fmt::format("- {} left out: {} midpoints still miss on its {} x {} grid after {} rounds\n",
                               cell.short_name, cell.misses.size(), cell.transitions.size(), cell.loads.size(),
                               cell.rounds);
    for (const auto& cell : library.left_out)
        for (const auto& miss : cell.misses)
            summary << fmt::format("- {} pin {} {} at ({:g}, {:g}): simulated {:.5g}, interpolated {:.5g}\n",
                                   cell.short_name, miss.pin, miss.table, miss.transition, miss.load, miss.simulated,
                                   miss.interpolated);
    out << summary.str();
    if (!report.empty()) write_text(report, summary.str());
    return 0;
}

}  // namespace shiftlens
