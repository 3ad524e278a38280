// shift-lens command line
#include "liberty/command.hpp"
#include "pool/pool.hpp"
#include "source_dir.hpp"
#include "study/commands.hpp"
#include "study/headroom.hpp"
#include "study/rank.hpp"
#include "study/recovery_gate.hpp"
#include "study/table.hpp"
#include "wire/command.hpp"

#include <CLI/CLI.hpp>

#include <iostream>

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
    command->add_option("--jobs", common.jobs, "ngspice runs at once (default: the CPUs this process may use)");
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

fs::path results_dir(const Common& common) {
    return common.results.empty() ? default_results_dir() : fs::path(common.results);
}

CommonOptions common_options(const Common& common) {
    CommonOptions options;
    options.kit = common.kit;
    options.corner = common.corner;
    options.results = results_dir(common);
    options.pool = make_pool_options(common);
    return options;
}

RecoveryOptions recovery_options(const Common& common, bool sample, bool gate, const std::string& output) {
    RecoveryOptions options;
    options.kit = common.kit;
    options.corner = common.corner;
    options.results = results_dir(common);
    options.work = common.work;
    options.pool = make_pool_options(common);
    options.sample = sample;
    options.gate = gate;
    options.output = output;
    return options;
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
    chip->add_option("--tolerance", tolerance_name, "a setting of the tolerance study, as default-2p (default: the study's choice for a chain, the reference setting for a ring)");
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
    std::string long_cells;
    rings->add_option("--long-cells", long_cells, "cells that also get the 161-stage ring (default: the gated pairs' cells)");
    rings->add_option("--tolerance", tolerance_name, "a setting of the tolerance study (default: the reference setting, or the study's choice with --study)");
    rings->add_option("--run", run, "names the run in the table and report");
    rings->add_option("-o,--output", output, "ring table (default: results/KIT/CORNER/rings.csv)");
    rings->add_option("--report", report, "report (default: reports/rings-KIT.md, or ring-study-KIT.md)");
    bool study = false;
    rings->add_flag("--study", study, "compare settling and measured periods on the gated pair's 21-stage rings");
    bool grid = false;
    rings->add_flag("--grid", grid, "simulate the rings of --cells over the ring grid and write the ring grid (default length 21)");

    std::string points = "30,-20";
    auto ring_estimates =
        app.add_subcommand("ring-estimates", "simulate rings at known shifts and estimate them with the zero-shift rings");
    add_common(ring_estimates, common);
    ring_estimates->add_option("--cells", cells, "comma-separated cells of the die's rings")->required();
    ring_estimates->add_option("--lengths", lengths, "comma-separated ring lengths")->required();
    ring_estimates->add_option("--points", points, "shifts as DVTN,DVTP in mV, separated by ;")->capture_default_str();
    ring_estimates->add_option("--run", run, "names the run in the table and report");
    ring_estimates->add_option("-o,--output", output, "table (default: results/KIT/CORNER/ring-estimates.csv)");
    ring_estimates->add_option("--report", report, "report (default: reports/ring-estimates-KIT.md)");
    bool append = false;
    ring_estimates->add_flag("--append", append, "add the dies to the table's rows instead of replacing them");

    bool per_point = false;
    bool from_tables = false;
    bool liberty_sample = false;
    std::string tables_folder;
    auto liberty = app.add_subcommand("liberty", "characterise the kit's monitor library and write it as Liberty");
    add_common(liberty, common);
    liberty->add_option("--cells", cells, "comma-separated cells (default: every cell of the kit file)");
    liberty->add_option("--run", run, "names the run in the library's first line");
    liberty->add_option("-o,--output", output, "folder of libraries, as FOLDER/KIT/CORNER/ (default: build/lib)");
    liberty->add_option("--report", report, "also write the grid and cost summary here");
    liberty->add_flag("--per-point", per_point, "run one ngspice process a point, as a per-point characteriser does");
    liberty->add_option("--tables", tables_folder,
                        "folder of the arc tables a characterisation writes, as FOLDER/KIT/CORNER/liberty/ (default: the output folder)");
    liberty->add_flag("--from-tables", from_tables,
                      "write the library from the arc tables in --results instead of characterising, and compare their sample decks' keys");
    liberty->add_flag("--sample", liberty_sample,
                      "with --from-tables, simulate each table's sample again and compare every value");

    auto rank = app.add_subcommand("rank", "scale the paths' stage counts and rank every pair by condition number");
    add_common(rank, common);
    rank->add_option("--report", report, "report (default: reports/rank-KIT.md)");
    std::string sweep_folder, pending;
    rank->add_option("--sweep", sweep_folder, "folder of the sweep report sweep-KIT.md and its sweep/ data (default: reports/)");
    rank->add_option("--pending", pending, "exit 1 unless this pending list holds a row for exactly the pairs that miss the sweep's bound");

    auto headroom = app.add_subcommand("headroom", "measure each nnmos and ppmos candidate's headroom within the edge");
    add_common(headroom, common);
    headroom->add_option("--run", run, "names the run in the report");
    headroom->add_option("--report", report, "report (default: reports/headroom-KIT.md)");

    auto tables = app.add_subcommand("tables", "render the decks of the committed tables and compare their keys");
    add_common(tables, common);

    std::string segments;
    auto wires = app.add_subcommand("wires", "run the wire gate and write the wire report, SPEF and netlist");
    add_common(wires, common);
    wires->add_option("--segments", segments, "segment file (default: wires/KIT.toml)");
    wires->add_option("--run", run, "names the run in the report and SPEF");
    wires->add_option("-o,--output", output, "folder of the outputs, as FOLDER/KIT/ (default: build/wires)");

    std::string stage_file;
    auto extracted = app.add_subcommand("extracted", "extract wired stages with Magic, fit the per-unit figures and compare the stages at unseen lengths");
    add_common(extracted, common);
    extracted->add_option("--stages", stage_file, "stage file (default: wires/KIT.extracted.toml)");
    extracted->add_option("--run", run, "names the run in the report");
    extracted->add_option("-o,--output", output, "folder of the outputs, as FOLDER/KIT/ (default: build/extracted)");
    std::string extracted_pending, extracted_limits;
    extracted->add_option("--pending", extracted_pending, "exit 1 unless this pending list holds a row for exactly the listed stages that miss");
    extracted->add_option("--limits", extracted_limits, "limits of the listed stages (default: signoff/KIT.extracted.limits.toml)");

    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& problem) {
        return app.exit(problem);
    }

    try {
        if (*characterise) return characterise_command(common_options(common), cells, tolerance_name, run, std::cout);
        if (*chip)
            return chip_command(common_options(common), cells, dvtn, dvtp, stages, die, output, tolerance_name, form,
                                frequencies, std::cout);
        if (*estimate)
            return estimate_command(common_options(common), input, typical, output, max_iterations, std::cout);
        if (*tolerance_study) return tolerance_command(common_options(common), run, std::cout);
        if (*recovery) return recovery_command(recovery_options(common, sample, gate, output), std::cout);
        if (*rings)
            return rings_command(common_options(common), cells, lengths, long_cells, tolerance_name, run, output, report, study,
                                 grid, std::cout);
        if (*ring_estimates)
            return ring_estimates_command(common_options(common), cells, lengths, points, run, output, report, append,
                                          std::cout);
        if (*tables) return tables_command(common_options(common), std::cout);
        if (*liberty) {
            LibertyRequest request;
            request.kit = common.kit;
            request.corner = common.corner;
            request.pool = make_pool_options(common);
            request.cells = cells;
            request.run = run;
            if (!output.empty()) request.output = output;
            request.tables = tables_folder;
            request.results = results_dir(common);
            request.report = report;
            request.per_point = per_point;
            request.from_tables = from_tables;
            request.sample = liberty_sample;
            return liberty_command(request, std::cout);
        }
        if (*wires) {
            WiresRequest request;
            request.kit = common.kit;
            request.pool = make_pool_options(common);
            request.run = run;
            request.segments = segments;
            if (!output.empty()) request.output = output;
            return wires_command(request, std::cout);
        }
        if (*extracted) {
            ExtractedRequest request;
            request.kit = common.kit;
            request.pool = make_pool_options(common);
            request.run = run;
            request.stages = stage_file;
            request.pending = extracted_pending;
            request.limits = extracted_limits;
            if (!output.empty()) request.output = output;
            return extracted_command(request, std::cout);
        }
        if (*rank)
            return rank_command(
                common.kit, common.corner, results_dir(common),
                {report.empty() ? (source_dir() / "reports" / ("rank-" + common.kit + ".md")).string() : report,
                 sweep_folder.empty() ? source_dir() / "reports" : std::filesystem::path(sweep_folder), pending},
                std::cout);
        if (*headroom)
            return headroom_command(common.kit, common.jobs, common.cache, common.work, !common.no_cache,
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
