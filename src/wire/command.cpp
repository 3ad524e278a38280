// Wires command
#include "wire/command.hpp"

#include "kit/kit.hpp"
#include "report/output.hpp"
#include "source_dir.hpp"
#include "wire/extract.hpp"
#include "wire/gate.hpp"
#include "wire/spef.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <fstream>
#include <iterator>
#include <ostream>

namespace shiftlens {

namespace fs = std::filesystem;

int wires_command(const WiresRequest& request, std::ostream& out) {
    // Read every input before anything runs
    const Kit kit = load_kit(request.kit, default_kits_dir());
    const WireTech tech = read_tech(tech_files(kit));
    const fs::path segment_file = request.segments.empty() ? default_wires_dir() / (kit.name + ".toml") : request.segments;
    const SegmentFile segments = read_segments(segment_file, tech);
    if (segments.kit != kit.name)
        throw SegmentError(fmt::format("{}: top level: key 'kit' is {}, but the run is on kit {}", segment_file.string(),
                                       segments.kit, kit.name));
    const MonitorCell& inverter = kit.cell(kit.inverter);

    // Run the gate
    Pool pool(request.pool);
    GateRun run;
    run.kit = kit.name;
    run.run = run_name(request.run, pool, "wire gate run");
    run.tech = &tech;
    run.segments = &segments;
    run.segments_name = request.segments.empty() ? fmt::format("wires/{}.toml", kit.name) : request.segments.string();
    run.results = run_gate(kit.name, tech, segments, pool);
    const GateFigures figures = gate_figures(run.results);
    out << gate_lines(figures);
    out << fmt::format("wires: {} segments of {}, {} without a result, most sections {}, in_flight={}\n",
                       run.results.size(), segment_file.filename().string(), figures.without_result,
                       [&] {
                           int most = 0;
                           for (const auto& result : run.results) most = std::max(most, result.sections);
                           return most;
                       }(),
                       pool.most_in_flight());

    // Write the report and the table
    const fs::path folder = request.output / kit.name;
    fs::create_directories(folder);
    write_text(folder / fmt::format("wires-{}.md", kit.name), gate_report(run));
    write_text(folder / fmt::format("wires-{}.csv", kit.name), gate_csv(run));
    if (figures.without_result > 0) {
        for (const auto& result : run.results)
            if (!result.ok) out << fmt::format("FAIL: segment {}: {}\n", result.segment.name, result.error);
        return 1;
    }

    // Write the SPEF of the written ladders and of the pi models, and their netlist
    SpefDesign design;
    design.module = fmt::format("wires_{}", kit.name);
    design.cell = inverter.subckt;
    design.input_pin = inverter.ring_pin;
    design.output_pin = inverter.output_pin;
    design.header = {fmt::format("Wire segments of {} on {}, written by shift-lens wires", run.segments_name, kit.name),
                     fmt::format("run: {}", run.run)};
    for (const auto& result : run.results) {
        DrivenWire bare = result.driven;
        bare.load_farad = 0;
        design.nets.push_back(SpefNet{result.segment.name, ladder(result.wire_ohm, result.wire_farad, result.sections),
                                      pi_model(bare)});
    }
    write_text(folder / fmt::format("wires_{}_ladder.spef", kit.name), write_spef_ladder(design));
    write_text(folder / fmt::format("wires_{}_pi.spef", kit.name), write_spef_pi(design));
    write_text(folder / fmt::format("wires_{}.v", kit.name), write_verilog(design));
    out << fmt::format("wires: wrote the report, table, SPEF and netlist into {}\n", folder.string());
    return 0;
}

int extracted_command(const ExtractedRequest& request, std::ostream& out) {
    // Read every input before anything runs
    const Kit kit = load_kit(request.kit, default_kits_dir());
    const WireTech tech = read_tech(tech_files(kit));
    const fs::path stage_file = request.stages.empty() ? default_wires_dir() / (kit.name + ".extracted.toml") : request.stages;
    const StageFile stages = read_stage_file(stage_file, tech, kit);
    std::string pending;
    ExtractedLimits limits;
    if (!request.pending.empty()) {
        std::ifstream in(request.pending);
        if (!in) throw StageError("cannot read the pending list " + request.pending.string());
        pending.assign(std::istreambuf_iterator<char>(in), {});
        limits = read_extracted_limits(request.limits.empty()
                                           ? source_dir() / "signoff" / (kit.name + ".extracted.limits.toml")
                                           : request.limits);
    }

    // Extract, fit and compare
    Pool pool(request.pool);
    MagicSetup setup;
    setup.kit = &kit;
    setup.file = &stages;
    setup.magic_dir = default_magic_dir();
    setup.work_dir = request.pool.work_dir / "magic";
    setup.cache_dir = request.pool.cache_dir.empty() ? default_cache_dir() : request.pool.cache_dir;
    setup.use_cache = request.pool.use_cache;
    ExtractedRun run = run_extracted(kit, tech, stages, setup, pool);
    run.run = run_name(request.run, pool, "extraction run");
    run.stage_file_name = request.stages.empty() ? fmt::format("wires/{}.extracted.toml", kit.name) : request.stages.string();
    const ExtractedFigures figures = extracted_figures(run);
    out << extracted_lines(figures);
    int extracted = 0, cached = 0;
    double seconds = 0;
    for (const auto& extraction : run.extractions) {
        if (extraction.cached) ++cached;
        else if (extraction.ok) ++extracted;
        seconds += extraction.seconds;
    }
    out << fmt::format("extracted: {} stages of {} ({} run by Magic, {:.1f} s in all, {} from the cache), {} compared, {} "
                       "without a result\n",
                       run.extractions.size(), stage_file.filename().string(), extracted, seconds, cached,
                       run.comparisons.size(), figures.without_result);

    // Write the report and the table
    const fs::path folder = request.output / kit.name;
    fs::create_directories(folder);
    write_text(folder / fmt::format("extraction-{}.md", kit.name), extracted_report(run, figures));
    write_text(folder / fmt::format("extraction-{}.csv", kit.name), extracted_csv(run));
    Worst fit_ohm, fit_farad;
    for (const auto& comparison : run.comparisons)
        if (comparison.ok) {
            fit_ohm.take(comparison.fit_ohm_pct(), comparison.extraction.stage.name);
            fit_farad.take(comparison.fit_farad_pct(), comparison.extraction.stage.name);
        }
    if (fit_ohm.any)
        out << fmt::format("fit: at the unseen lengths R within {:.3f} % ({}) and C within {:.3f} % ({}) of the extracted wire\n",
                           fit_ohm.pct, fit_ohm.where, fit_farad.pct, fit_farad.where);
    for (const auto& comparison : run.comparisons)
        if (comparison.ok && comparison.extraction.stage.listed)
            out << fmt::format("listed: {} delay {:+.3f} % fall, {:+.3f} % rise; slew {:+.3f} % fall, {:+.3f} % rise\n",
                               comparison.extraction.stage.name, comparison.fall_delay_pct(), comparison.rise_delay_pct(),
                               comparison.fall_slew_pct(), comparison.rise_slew_pct());
    out << fmt::format("extracted: wrote the report and the table into {}\n", folder.string());
    int status = 0;
    if (!request.pending.empty()) {
        const auto mismatches = listed_mismatches(run, pending, limits);
        for (const auto& mismatch : mismatches) out << "pending: " << mismatch << "\n";
        out << fmt::format("pending: {} listed stages, {} mismatches with {}\n",
                           std::count_if(run.comparisons.begin(), run.comparisons.end(),
                                         [](const Comparison& comparison) { return comparison.extraction.stage.listed; }),
                           mismatches.size(), request.pending.string());
        if (!mismatches.empty()) status = 1;
    }
    for (const auto& extraction : run.extractions)
        if (!extraction.ok) {
            out << fmt::format("FAIL: {}\n", extraction.error);
            status = 1;
        }
    for (const auto& comparison : run.comparisons) {
        if (!comparison.ok && comparison.extraction.ok) {
            out << fmt::format("FAIL: {}\n", comparison.error);
            status = 1;
        }
        if (!comparison.fit_miss.empty()) {
            out << fmt::format("FAIL: {}\n", comparison.fit_miss);
            status = 1;
        }
    }
    return status;
}

}  // namespace shiftlens
