// shift-lens command line
#include "deck/chain.hpp"
#include "kit/kit.hpp"
#include "liberty/library.hpp"
#include "liberty/writer.hpp"
#include "pool/pool.hpp"
#include "source_dir.hpp"
#include "study/characterise.hpp"
#include "study/delays.hpp"
#include "study/estimate.hpp"
#include "study/fields.hpp"
#include "study/recovery.hpp"
#include "study/headroom.hpp"
#include "study/rank.hpp"
#include "study/recovery_gate.hpp"
#include "study/ring_gate.hpp"
#include "study/rings.hpp"
#include "study/table.hpp"
#include "study/tolerance.hpp"
#include "report/output.hpp"

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include <ctime>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

using namespace shiftlens;
namespace fs = std::filesystem;

namespace {

struct Common {
    std::string kit;
    std::string corner = "tt";
    int jobs = 0;
    std::string results;
    std::string cache;
    bool no_cache = false;
    std::string work = "build/runs";
};

void add_common(CLI::App* command, Common& common, bool needs_kit = true) {
    auto kit = command->add_option("--kit", common.kit, "kit name (kits/NAME.toml)");
    if (needs_kit) kit->required();
    command->add_option("--corner", common.corner, "corner")->capture_default_str();
    command->add_option("--jobs", common.jobs, "ngspice runs at once (default: the number of cores)");
    command->add_option("--results", common.results, "folder of delay tables (default: the source tree's results/)");
    command->add_option("--cache", common.cache, "cache folder (default: $SHIFTLENS_CACHE or build/cache)");
    command->add_flag("--no-cache", common.no_cache, "run every deck again and store nothing");
    command->add_option("--work", common.work, "run folders")->capture_default_str();
}

PoolOptions make_pool_options(const Common& common) {
    PoolOptions options;
    options.jobs = common.jobs;
    options.cache_dir = common.cache;
    options.work_dir = common.work;
    options.use_cache = !common.no_cache;
    options.progress = &std::cerr;
    return options;
}

Pool make_pool(const Common& common) { return Pool(make_pool_options(common)); }

fs::path results_dir(const Common& common) {
    return common.results.empty() ? default_results_dir() : fs::path(common.results);
}

std::vector<std::string> split_list(const std::string& text) {
    std::vector<std::string> items;
    std::istringstream in(text);
    std::string item;
    while (std::getline(in, item, ','))
        if (!item.empty()) items.push_back(item);
    return items;
}


// The pair the tolerance and ring studies work on
const std::vector<std::string> first_pair = gated_pairs().front();

DelayTable read_committed(const fs::path& results, const Kit& kit, const std::string& corner, const std::string& cell) {
    const std::string& name = kit.cell(cell).name;
    return read_committed_table(results, kit.name, corner, name);
}

int characterise_command(const Common& common, const std::string& cells_text, std::string tolerance_name,
                         const std::string& run) {
    Kit kit = load_kit(common.kit, default_kits_dir());
    if (tolerance_name.empty()) tolerance_name = read_settings(default_results_dir(), kit.name).tolerance;
    Pool pool = make_pool(common);
    auto cells = cells_text.empty() ? first_pair : split_list(cells_text);
    auto tables = characterise(kit, cells, common.corner, tolerance(tolerance_name), run_name(run, pool), pool);
    for (const auto& table : tables) {
        fs::path file = table_path(results_dir(common), kit.name, common.corner, table.cell);
        write_table(file, table);
        Surface surface = table.fit();
        std::cout << fmt::format("{}: {} points, zero-shift stage delay {:.4f} ps, off-grid residual {:.4f} ps, "
                                 "written to {}\n",
                                 table.cell, table.rows.size(), table.at(0, 0).stage_ps, offgrid_residual_ps(table, 1),
                                 file.string());
    }
    return 0;
}

int chip_command(const Common& common, const std::string& cells_text, double dvtn, double dvtp, int stages,
                 const std::string& die, const std::string& output, std::string tolerance_name,
                 const std::string& form_text, bool frequencies) {
    Kit kit = load_kit(common.kit, default_kits_dir());
    fs::path results = results_dir(common);
    if (tolerance_name.empty()) tolerance_name = read_settings(default_results_dir(), kit.name).tolerance;
    if (form_text != "chain" && form_text != "ring")
        throw std::invalid_argument("the path form is chain or ring, not '" + form_text + "'");
    PathForm form = form_text == "ring" ? PathForm::Ring : PathForm::Chain;
    if (frequencies && form != PathForm::Ring) throw std::invalid_argument("only rings have frequencies: add --form ring");
    if (stages == 0) stages = form == PathForm::Ring ? gate_ring_length : path_stages;
    Pool pool = make_pool(common);
    auto cells = cells_text.empty() ? first_pair : split_list(cells_text);
    std::vector<Job> jobs;
    for (const auto& name : cells) {
        if (form == PathForm::Ring) {
            jobs.push_back(ring_deck(kit, results, common.corner, name, tolerance(tolerance_name), stages,
                                     {dvtn, dvtp}, ring_shape(stages)));
            continue;
        }
        std::string deck = fmt::format("{}/{}/{}/{}/chip-n{:g}-p{:g}", kit.name, common.corner, name, tolerance_name,
                                       dvtn, dvtp);
        jobs.push_back(chain_job(kit, kit.cell(name), common.corner, {{dvtn, dvtp}}, tolerance(tolerance_name), deck));
    }
    auto done = pool.run(jobs);
    std::vector<PathDelay> delays;
    for (size_t k = 0; k < cells.size(); ++k) {
        const PointValues& values = done[k].values().at(0);
        double delay = form == PathForm::Ring ? ring_lap_ps(values, ring_shape(stages))
                                              : stages * stage_delay_ps(values);
        delays.push_back({die, kit.cell(cells[k]).name, form, stages, delay, ""});
    }
    std::vector<std::string> comments = {
        fmt::format("simulated die on {} at {}: dVtn {:g} mV, dVtp {:g} mV, tolerance {}, {} paths of {}", kit.name,
                    common.corner, dvtn, dvtp, tolerance_name, form_text, stages),
        "written by shift-lens chip"};
    if (frequencies)
        write_frequencies(output, delays, comments);
    else
        write_delays(output, delays, comments);
    std::cout << "wrote " << output << "\n";
    return 0;
}

int estimate_command(const Common& common, const std::string& input, const std::string& typical_mode,
                     const std::string& output, int max_iterations) {
    Kit kit = load_kit(common.kit, default_kits_dir());
    SolveOptions options = default_solve_options();
    options.max_iterations = max_iterations;
    EstimateSet set = estimate_dies(kit, common.corner, results_dir(common), read_delays(input),
                                    typical_from_name(typical_mode), options);
    std::string text = estimate_csv(set, "shift-lens estimate on " + kit.name + " at " + common.corner + " from " + input);
    if (output.empty())
        std::cout << text;
    else
        write_text(output, text);
    if (set.missing) std::cerr << set.missing << " of " << set.dies.size() << " dies have no estimate\n";
    return set.missing ? 1 : 0;
}

int tolerance_command(const Common& common, const std::string& run) {
    Kit kit = load_kit(common.kit, default_kits_dir());
    Pool pool = make_pool(common);
    std::string name = run_name(run, pool);
    std::vector<ToleranceFigures> rows;
    std::vector<std::vector<DelayTable>> all;
    for (const auto& setting : tolerance_names()) {
        double seconds = 0;
        long time_points = 0;
        auto simulated =
            characterise(kit, first_pair, common.corner, tolerance(setting), name, pool, &seconds, &time_points);

        // judge the tables as they are written, so that the gate's recomputed bound matches exactly
        fs::path written = fs::path(common.work) / "tolerance" / setting;
        std::vector<DelayTable> tables;
        for (const auto& table : simulated) {
            write_table(table_path(written, kit.name, common.corner, table.cell), table);
            tables.push_back(read_committed(written, kit, common.corner, table.cell));
        }
        rows.push_back(tolerance_figures(tables, time_points, seconds));
        all.push_back(tables);
        std::cerr << fmt::format("{}: condition {:.3f}, bound {:.4f} mV, {} time points, {:.0f} s\n", setting,
                                 rows.back().condition, rows.back().bound_mv, time_points, seconds);
    }
    size_t chosen = cheapest_within(rows);
    fs::path results = results_dir(common);
    for (const auto& table : all[chosen]) write_table(table_path(results, kit.name, common.corner, table.cell), table);
    write_settings(results, kit.name, {rows[chosen].tolerance, rows[chosen].bound_mv, name});
    fs::path report = source_dir() / "reports" / ("tolerance-" + kit.name + ".md");
    fs::create_directories(report.parent_path());
    std::string text = tolerance_report(kit.name, rows, chosen, name, pool.options().jobs);
    write_text(report, text);
    std::cout << text;
    return 0;
}

int recovery_command(const Common& common, bool sample, bool gate, const std::string& output) {
    RecoveryOptions options;
    options.kit = common.kit;
    options.corner = common.corner;
    options.results = results_dir(common);
    options.work = common.work;
    options.pool = make_pool_options(common);
    options.sample = sample;
    options.gate = gate;
    options.output = output;
    return shiftlens::recovery_command(options, std::cout);
}

int rings_command(const Common& common, const std::string& cells_text, const std::string& lengths_text,
                  std::string tolerance_name, const std::string& run, std::string output, std::string report,
                  bool study) {
    Kit kit = load_kit(common.kit, default_kits_dir());
    fs::path results = results_dir(common);
    KitSettings settings = read_settings(default_results_dir(), kit.name);
    if (tolerance_name.empty()) tolerance_name = settings.tolerance;
    Pool pool = make_pool(common);

    if (study) {
        RingStudy found = ring_study(kit, results, common.corner, first_pair, tolerance(tolerance_name),
                                     settings.noise_bound_mv, pool);
        std::string text = ring_study_report(kit.name, found, run_name(run, pool), pool.options().jobs);
        if (report.empty()) report = (source_dir() / "reports" / ("ring-study-" + kit.name + ".md")).string();
        write_text(report, text);
        std::cout << text;
        if (found.chosen >= found.rows.size()) return 1;
        const RingShape& kept = found.rows[found.chosen].shape;
        if (kept.settle != ring_settle_periods || kept.measured != ring_measured_periods) {
            std::cerr << "shift-lens: the study keeps " << kept.settle << " settling and " << kept.measured
                      << " measured periods, but the ring decks use other counts\n";
            return 1;
        }
        return 0;
    }
    std::set<std::string> gated_cells;
    for (const auto& pair : gated_pairs())
        for (const auto& name : pair)
            if ((name != "nnmos" && name != "ppmos") || kit.chosen.count(name)) gated_cells.insert(kit.cell(name).name);
    std::vector<std::string> cells;
    for (const auto& name : kit.library) cells.push_back(kit.cell(name).name);
    for (const auto& name : gated_cells)
        if (std::find(cells.begin(), cells.end(), name) == cells.end()) cells.push_back(name);
    if (!cells_text.empty()) cells = split_list(cells_text);

    // every length for the gated pairs' cells, 161 excepted for the others
    std::vector<std::pair<std::string, int>> rings;
    for (const auto& cell : cells) {
        bool gated = gated_cells.count(kit.cell(cell).name) != 0;
        std::vector<int> lengths = ring_lengths(gated);
        if (!lengths_text.empty()) {
            lengths.clear();
            for (const auto& item : split_list(lengths_text)) lengths.push_back(whole_field(item, "--lengths"));
        }
        for (int length : lengths) rings.emplace_back(cell, length);
    }

    std::vector<RingCost> costs;
    RingTable table = simulate_rings(kit, results, common.corner, rings, tolerance(tolerance_name),
                                     run_name(run, pool), pool, &costs);
    if (output.empty()) {
        // a part of the rings would drop the other rows of the committed table
        if (!cells_text.empty() || !lengths_text.empty())
            throw std::invalid_argument("--cells and --lengths write only some rings: name the table with -o");
        output = ring_table_path(results, kit.name, common.corner).string();
    }
    write_ring_table(output, table);
    RingTable written = read_ring_table(output, kit, common.corner);
    std::string text = ring_report(kit.name, written, ring_figures(written, results, kit.enable), costs,
                                   pool.options().jobs);
    if (report.empty()) report = (source_dir() / "reports" / ("rings-" + kit.name + ".md")).string();
    write_text(report, text);
    std::cout << text;
    return 0;
}

int tables_command(const Common& common) {
    Kit kit = load_kit(common.kit, default_kits_dir());
    Pool pool = make_pool(common);
    fs::path results = results_dir(common);
    KitSettings settings = read_settings(results, kit.name);
    int stale = 0;
    std::vector<DelayTable> chains;
    for (const auto& cell : committed_cells(results, kit.name, common.corner)) {
        chains.push_back(read_committed(results, kit, common.corner, cell));
        for (const auto& check : check_table_decks(kit, chains.back(), pool)) {
            std::cout << (check.same() ? "same  " : "STALE ") << check.deck << "\n";
            if (!check.same()) ++stale;
        }
    }
    RingTable rings = read_ring_table(ring_table_path(results, kit.name, common.corner), kit, common.corner);
    for (const auto& check : check_ring_decks(kit, results, rings, pool)) {
        std::cout << (check.same() ? "same  " : "STALE ") << check.deck << "\n";
        if (!check.same()) ++stale;
    }
    for (const auto& line : setting_mismatches(settings, chains, rings)) {
        std::cout << "STALE " << line << "\n";
        ++stale;
    }
    if (stale) std::cout << stale << " decks or tables differ from the ones that made the committed tables\n";
    return stale ? 1 : 0;
}

int liberty_command(const Common& common, const std::string& cells_text, const std::string& run,
                    const std::string& output, const std::string& report, bool per_point) {
    Kit kit = load_kit(common.kit, default_kits_dir());
    Pool pool = make_pool(common);
    std::vector<std::string> cells;
    if (cells_text.empty())
        cells = kit.library;
    else
        cells = split_list(cells_text);
    LibraryOptions options;
    options.per_point = per_point;
    LibraryCost cost;
    const LibraryModel library =
        characterise_library(kit, common.corner, cells, pool, run_name(run, pool), options, &cost);

    // Write the library
    const fs::path file = library_path(output.empty() ? fs::path("build/lib") : fs::path(output), kit.name, common.corner);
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
    summary << fmt::format("# Liberty characterisation of {} at {}\n\n", kit.name, common.corner);
    summary << fmt::format("Run \"{}\", written to {}.\n\n", library.run, file.string());
    summary << "| cell | grid | rounds | midpoints simulated | midpoints still missing |\n|---|---|---|---|---|\n";
    for (const auto& cell : library.cells)
        summary << fmt::format("| {} | {} x {} | {} | {} | {} |\n", cell.short_name, cell.transitions.size(),
                               cell.loads.size(), cell.rounds, cell.test_points, cell.misses.size());
    const double overhead = cost.ngspice_seconds > 0 ? cost.wall_seconds * cost.jobs / cost.ngspice_seconds : 0.0;
    summary << fmt::format("\ncost: kit={} decks={} cached={} runs={} jobs={} per_point={} wall_s={:.1f} "
                           "ngspice_s={:.1f} overhead={:.3f}\n",
                           kit.name, cost.decks, cost.cached, cost.runs, cost.jobs, per_point ? 1 : 0,
                           cost.wall_seconds, cost.ngspice_seconds, overhead);
    for (const auto& cell : library.cells)
        for (const auto& miss : cell.misses)
            summary << fmt::format("- {} pin {} {} at ({:g}, {:g}): simulated {:.5g}, interpolated {:.5g}\n",
                                   cell.short_name, miss.pin, miss.table, miss.transition, miss.load, miss.simulated,
                                   miss.interpolated);
    std::cout << summary.str();
    if (!report.empty()) write_text(report, summary.str());
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    CLI::App app{"shift-lens: threshold shifts of a die from path delays"};
    app.require_subcommand(1);
    Common common;

    std::string cells, tolerance_name, run, output, die = "die1", input, typical = "simulated";
    double dvtn = 0, dvtp = 0;
    int stages = 0, max_iterations = 50;
    bool sample = false;
    bool gate = false;

    auto characterise = app.add_subcommand("characterise", "simulate the grid and off-grid points and write delay tables");
    add_common(characterise, common);
    characterise->add_option("--cells", cells, "comma-separated cells (default: nand4_1,nor3_1)");
    characterise->add_option("--tolerance", tolerance_name, "a setting of the tolerance study, as default-2p (default: the study's choice)");
    characterise->add_option("--run", run, "names the run in the tables");

    auto chip = app.add_subcommand("chip", "simulate a die at given shifts and write its path delays");
    add_common(chip, common);
    chip->add_option("--cells", cells, "comma-separated cells (default: nand4_1,nor3_1)");
    chip->add_option("--dvtn", dvtn, "nMOS threshold shift, mV")->required();
    chip->add_option("--dvtp", dvtp, "pMOS threshold shift, mV")->required();
    chip->add_option("--stages", stages, "chain stages, or the ring's length with its enable (default: 160, or 21 "
                                         "for a ring)");
    std::string form = "chain";
    bool frequencies = false;
    chip->add_option("--form", form, "chain or ring")->capture_default_str();
    chip->add_flag("--frequencies", frequencies, "write ring frequencies instead of laps");
    chip->add_option("--die", die, "die name")->capture_default_str();
    chip->add_option("--tolerance", tolerance_name, "a setting of the tolerance study, as default-2p (default: the study's choice)");
    chip->add_option("-o,--output", output, "CSV of path delays")->required();

    auto estimate = app.add_subcommand("estimate", "estimate each die's shifts from its path delays");
    add_common(estimate, common);
    estimate->add_option("delays", input, "CSV of path delays with their form, or of ring frequencies")->required();
    estimate->add_option("--typical", typical,
                         "zero-shift delay: simulated (a ring's from its zero-shift ring, a chain's from its chain table) "
                         "or die-average (shifts relative to the dies' mean)")
        ->capture_default_str();
    estimate->add_option("--iterations", max_iterations, "Levenberg-Marquardt iteration count")->capture_default_str();
    estimate->add_option("-o,--output", output, "CSV of estimates (default: standard output)");

    auto tolerance_study = app.add_subcommand("tolerance", "choose ngspice tolerances by the recovery-noise bound");
    add_common(tolerance_study, common);
    tolerance_study->add_option("--run", run, "names the run in the tables and report");

    auto recovery = app.add_subcommand("recovery", "noise-free recovery gate on the committed tables");
    add_common(recovery, common);
    recovery->add_flag("--sample", sample, "simulate the CI sample afresh and compare it with the tables");
    recovery->add_flag("--gate", gate, "exit 1 when the gate fails (benches leave the verdict to signoff)");
    recovery->add_option("-o,--output", output, "also write the per-point lines here");

    std::string lengths, report;
    auto rings = app.add_subcommand("rings", "simulate zero-shift rings and write the ring table and report");
    add_common(rings, common);
    rings->add_option("--cells", cells, "comma-separated cells (default: the library's cells and the gated pairs')");
    rings->add_option("--lengths", lengths, "comma-separated ring lengths (default: 21,41,81, and 161 for the gated pairs' cells)");
    rings->add_option("--tolerance", tolerance_name, "a setting of the tolerance study (default: the study's choice)");
    rings->add_option("--run", run, "names the run in the table and report");
    rings->add_option("-o,--output", output, "ring table (default: results/KIT/CORNER/rings.csv)");
    rings->add_option("--report", report, "report (default: reports/rings-KIT.md, or ring-study-KIT.md)");
    bool study = false;
    rings->add_flag("--study", study, "compare settling and measured periods on the gated pair's 21-stage rings");

    bool per_point = false;
    auto liberty = app.add_subcommand("liberty", "characterise the kit's monitor library and write it as Liberty");
    add_common(liberty, common);
    liberty->add_option("--cells", cells, "comma-separated cells (default: every cell of the kit file)");
    liberty->add_option("--run", run, "names the run in the library's first line");
    liberty->add_option("-o,--output", output, "folder of libraries, as FOLDER/KIT/CORNER/ (default: build/lib)");
    liberty->add_option("--report", report, "also write the grid and cost summary here");
    liberty->add_flag("--per-point", per_point, "run one ngspice process a point, as a per-point characteriser does");

    auto rank = app.add_subcommand("rank", "scale the paths' stage counts and rank every pair by condition number");
    add_common(rank, common);
    rank->add_option("--report", report, "report (default: reports/rank-KIT.md)");

    auto headroom = app.add_subcommand("headroom", "measure each nnmos and ppmos candidate's headroom within the edge");
    add_common(headroom, common);
    headroom->add_option("--run", run, "names the run in the report");
    headroom->add_option("--report", report, "report (default: reports/headroom-KIT.md)");

    auto tables = app.add_subcommand("tables", "render the decks of the committed tables and compare their keys");
    add_common(tables, common);

    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& problem) {
        return app.exit(problem);
    }

    try {
        if (*characterise) return characterise_command(common, cells, tolerance_name, run);
        if (*chip) return chip_command(common, cells, dvtn, dvtp, stages, die, output, tolerance_name, form, frequencies);
        if (*estimate) return estimate_command(common, input, typical, output, max_iterations);
        if (*tolerance_study) return tolerance_command(common, run);
        if (*recovery) return recovery_command(common, sample, gate, output);
        if (*rings) return rings_command(common, cells, lengths, tolerance_name, run, output, report, study);
        if (*tables) return tables_command(common);
        if (*liberty) return liberty_command(common, cells, run, output, report, per_point);
        if (*rank)
            return rank_command(common.kit, common.corner, results_dir(common),
                                report.empty() ? (source_dir() / "reports" / ("rank-" + common.kit + ".md")).string()
                                               : report,
                                std::cout);
        if (*headroom)
            return headroom_command(common.kit, common.jobs, common.cache, common.work,
                                    report.empty()
                                        ? (source_dir() / "reports" / ("headroom-" + common.kit + ".md")).string()
                                        : report,
                                    run, std::cout);
    } catch (const std::exception& problem) {
        std::cerr << "shift-lens: " << problem.what() << "\n";
        return 2;
    }
    return 2;
}
