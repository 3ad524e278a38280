// Study commands
#include "study/commands.hpp"

#include "deck/chain.hpp"
#include "kit/kit.hpp"
#include "report/output.hpp"
#include "source_dir.hpp"
#include "study/characterise.hpp"
#include "study/delays.hpp"
#include "study/estimate.hpp"
#include "table/fields.hpp"
#include "study/recovery.hpp"
#include "study/recovery_gate.hpp"
#include "study/ring_estimates.hpp"
#include "study/rings.hpp"
#include "study/table.hpp"
#include "study/tolerance.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <iostream>
#include <set>
#include <sstream>

namespace shiftlens {

namespace fs = std::filesystem;

namespace {

// The pair the tolerance and ring studies work on
std::vector<std::string> first_pair() { return gated_pairs().front(); }

DelayTable read_committed(const fs::path& results, const Kit& kit, const std::string& corner, const std::string& cell) {
    const std::string& name = kit.cell(cell).name;
    return read_committed_table(results, kit.name, corner, name);
}

}  // namespace

std::vector<std::string> split_list(const std::string& text, char separator) {
    std::vector<std::string> items;
    std::istringstream in(text);
    std::string item;
    while (std::getline(in, item, separator))
        if (!item.empty()) items.push_back(item);
    return items;
}

int characterise_command(const CommonOptions& common, const std::string& cells_text, std::string tolerance_name,
                         const std::string& run, std::ostream& out) {
    Kit kit = load_kit(common.kit, default_kits_dir());
    if (tolerance_name.empty()) tolerance_name = read_settings(default_results_dir(), kit.name).tolerance;
    Pool pool(common.pool);
    auto cells = cells_text.empty() ? first_pair() : split_list(cells_text);
    auto tables = characterise(kit, cells, common.corner, tolerance(tolerance_name), run_name(run, pool), pool);
    for (const auto& table : tables) {
        fs::path file = table_path(common.results, kit.name, common.corner, table.cell);
        write_table(file, table);
        out << fmt::format("{}: {} points, zero-shift stage delay {:.4f} ps, off-grid residual {:.4f} ps, "
                           "written to {}\n",
                           table.cell, table.rows.size(), table.at(0, 0).stage_ps, offgrid_residual_ps(table, 1),
                           file.string());
    }
    return 0;
}

int chip_command(const CommonOptions& common, const std::string& cells_text, double dvtn, double dvtp, int stages,
                 const std::string& die, const std::string& output, std::string tolerance_name,
                 const std::string& form_text, bool frequencies, std::ostream& out) {
    Kit kit = load_kit(common.kit, default_kits_dir());
    fs::path results = common.results;
    if (form_text != "chain" && form_text != "ring")
        throw std::invalid_argument("the path form is chain or ring, not '" + form_text + "'");
    PathForm form = form_text == "ring" ? PathForm::Ring : PathForm::Chain;

    // A ring die stands in for silicon, so it runs at the reference setting like the zero-shift
    // rings it is read against; a chain die runs at the setting of its tables.
    if (tolerance_name.empty())
        tolerance_name = form == PathForm::Ring ? reference_tolerance().name
                                                : read_settings(default_results_dir(), kit.name).tolerance;
    if (frequencies && form != PathForm::Ring) throw std::invalid_argument("only rings have frequencies: add --form ring");
    if (stages == 0) stages = form == PathForm::Ring ? gate_ring_length : path_stages;
    Pool pool(common.pool);
    auto cells = cells_text.empty() ? first_pair() : split_list(cells_text);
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
        delays.push_back({die, kit.cell(cells[k]).name, form, stages, delay, "", tolerance_name});
    }
    std::vector<std::string> comments = {
        fmt::format("simulated die on {} at {}: dVtn {:g} mV, dVtp {:g} mV, {} paths of {}", kit.name, common.corner,
                    dvtn, dvtp, form_text, stages),
        "written by shift-lens chip"};
    if (frequencies)
        write_frequencies(output, delays, tolerance_name, comments);
    else
        write_delays(output, delays, tolerance_name, comments);
    out << "wrote " << output << "\n";
    return 0;
}

int estimate_command(const CommonOptions& common, const std::string& input, const std::string& typical_mode,
                     const std::string& output, int max_iterations, std::ostream& out) {
    Kit kit = load_kit(common.kit, default_kits_dir());
    SolveOptions options = default_solve_options();
    options.max_iterations = max_iterations;
    const auto delays = read_delays(input);

    // Refuse ring lengths whose estimate at a known shift missed
    if (std::any_of(delays.begin(), delays.end(), [](const PathDelay& row) { return row.form == PathForm::Ring; }))
        check_ring_lengths(read_ring_estimates(ring_estimates_path(common.results, kit.name, common.corner),
                                               kit.name, common.corner),
                           delays, recovery_limit_mv);

    EstimateSet set = estimate_dies(kit, common.corner, common.results, delays,
                                    typical_from_name(typical_mode), options);
    std::string text = estimate_csv(set, "shift-lens estimate on " + kit.name + " at " + common.corner + " from " + input);
    if (output.empty())
        out << text;
    else
        write_text(output, text);
    if (set.missing) std::cerr << set.missing << " of " << set.dies.size() << " dies have no estimate\n";
    return set.missing ? 1 : 0;
}

int tolerance_command(const CommonOptions& common, const std::string& run, std::ostream& out) {
    Kit kit = load_kit(common.kit, default_kits_dir());
    Pool pool(common.pool);
    std::string name = run_name(run, pool);
    std::vector<ToleranceFigures> rows;
    std::vector<std::vector<DelayTable>> all;
    for (const auto& setting : tolerance_names()) {
        RunCost cost;
        auto simulated = characterise(kit, first_pair(), common.corner, tolerance(setting), name, pool, &cost);

        // judge the tables as they are written, so that the gate's recomputed bound matches exactly
        fs::path written = common.pool.work_dir / "tolerance" / setting;
        std::vector<DelayTable> tables;
        for (const auto& table : simulated) {
            write_table(table_path(written, kit.name, common.corner, table.cell), table);
            tables.push_back(read_committed(written, kit, common.corner, table.cell));
        }
        rows.push_back(tolerance_figures(tables, cost.time_points, cost.seconds));
        rows.back().decks = cost.decks;
        rows.back().cached_decks = cost.cached;
        all.push_back(tables);
        std::cerr << fmt::format("{}: condition {:.3f}, bound {:.4f} mV, {} time points, {:.0f} s, {} of {} decks "
                                 "from the cache\n",
                                 setting, rows.back().condition, rows.back().bound_mv, cost.time_points, cost.seconds,
                                 cost.cached, cost.decks);
    }
    size_t chosen = cheapest_within(rows);
    fs::path results = common.results;
    for (const auto& table : all[chosen]) write_table(table_path(results, kit.name, common.corner, table.cell), table);
    write_settings(results, kit.name, {rows[chosen].tolerance, rows[chosen].bound_mv, name});
    fs::path report = source_dir() / "reports" / ("tolerance-" + kit.name + ".md");
    fs::create_directories(report.parent_path());
    std::string text = tolerance_report(kit.name, rows, chosen, name, pool.options().jobs);
    write_text(report, text);
    out << text;
    return 0;
}

namespace {

// Rings of some cells over the ring grid, at the zero-shift rings' setting and from the same decks
int ring_grid_command(const Kit& kit, const CommonOptions& common, const std::string& cells_text,
                      const std::string& lengths_text, const std::string& tolerance_name, const std::string& run,
                      std::string output, std::string report, Pool& pool, std::ostream& out) {
    if (cells_text.empty()) throw std::invalid_argument("--grid needs --cells");
    if (tolerance_name != reference_tolerance().name)
        throw std::invalid_argument("the ring grid runs at " + reference_tolerance().name + ", as the zero-shift rings do");
    const fs::path& results = common.results;
    std::vector<int> lengths = {gate_ring_length};
    if (!lengths_text.empty()) {
        lengths.clear();
        for (const auto& item : split_list(lengths_text)) lengths.push_back(whole_field(item, "--lengths"));
    }
    std::vector<std::pair<std::string, int>> rings;
    for (const auto& cell : split_list(cells_text))
        for (int length : lengths) rings.emplace_back(kit.cell(cell).name, length);

    std::vector<RingCost> costs;
    RingTable simulated = simulate_rings(kit, results, common.corner, rings, tolerance(tolerance_name),
                                         run_name(run, pool), pool, &costs, ring_grid_points());
    if (output.empty()) output = ring_grid_path(results, kit.name, common.corner).string();
    write_ring_grid(output, simulated);
    RingTable written = read_ring_grid(output, kit, common.corner);

    // the grid's zero-shift rings are the ring table's decks
    RingTable zero = read_ring_table(ring_table_path(results, kit.name, common.corner), kit, common.corner);
    for (const auto& [cell, length] : rings)
        if (zero.has(cell, length) && zero.at(cell, length).lap_ps != written.at(cell, length).lap_ps)
            throw TableError(fmt::format("the zero-shift ring of {} at length {} is {:.6f} ps in the grid but {:.6f} ps "
                                         "in the ring table",
                                         cell, length, written.at(cell, length).lap_ps, zero.at(cell, length).lap_ps));

    std::string text = ring_grid_report(kit.name, written, ring_grid_figures(written, results, kit.enable), costs,
                                        pool.options().jobs);
    if (report.empty()) report = (source_dir() / "reports" / ("ring-grid-" + kit.name + ".md")).string();
    write_text(report, text);
    out << text;
    return 0;
}

}  // namespace

int rings_command(const CommonOptions& common, const std::string& cells_text, const std::string& lengths_text,
                  const std::string& long_cells_text, std::string tolerance_name, const std::string& run, std::string output, std::string report,
                  bool study, bool grid, std::ostream& out) {
    Kit kit = load_kit(common.kit, default_kits_dir());
    fs::path results = common.results;
    KitSettings settings = read_settings(default_results_dir(), kit.name);
    if (tolerance_name.empty()) tolerance_name = study ? settings.tolerance : reference_tolerance().name;
    Pool pool(common.pool);

    if (study) {
        RingStudy found = ring_study(kit, results, common.corner, first_pair(), tolerance(tolerance_name),
                                     settings.noise_bound_mv, pool);
        std::string text = ring_study_report(kit.name, found, run_name(run, pool), pool.options().jobs);
        if (report.empty()) report = (source_dir() / "reports" / ("ring-study-" + kit.name + ".md")).string();
        write_text(report, text);
        out << text;
        if (found.chosen >= found.rows.size()) return 1;
        const RingShape& kept = found.rows[found.chosen].shape;
        if (kept.settle != ring_settle_periods || kept.measured != ring_measured_periods) {
            std::cerr << "shift-lens: the study keeps " << kept.settle << " settling and " << kept.measured
                      << " measured periods, but the ring decks use other counts\n";
            return 1;
        }
        return 0;
    }
    if (grid) return ring_grid_command(kit, common, cells_text, lengths_text, tolerance_name, run, output, report, pool, out);
    std::set<std::string> gated_cells;
    for (const auto& pair : gated_pairs())
        for (const auto& name : pair)
            if ((name != "nnmos" && name != "ppmos") || kit.chosen.count(name)) gated_cells.insert(kit.cell(name).name);
    std::vector<std::string> cells;
    for (const auto& name : kit.library) cells.push_back(kit.cell(name).name);
    for (const auto& name : gated_cells)
        if (std::find(cells.begin(), cells.end(), name) == cells.end()) cells.push_back(name);
    if (!cells_text.empty()) cells = split_list(cells_text);
    if (!long_cells_text.empty()) {
        gated_cells.clear();
        for (const auto& name : split_list(long_cells_text)) gated_cells.insert(kit.cell(name).name);
    }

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
        if (!cells_text.empty() || !lengths_text.empty() || !long_cells_text.empty())
            throw std::invalid_argument("--cells and --lengths write only some rings: name the table with -o");
        output = ring_table_path(results, kit.name, common.corner).string();
    }
    write_ring_table(output, table);
    RingTable written = read_ring_table(output, kit, common.corner);
    std::string text = ring_report(kit.name, written, ring_figures(written, results, kit.enable), costs,
                                   pool.options().jobs);
    if (report.empty()) report = (source_dir() / "reports" / ("rings-" + kit.name + ".md")).string();
    write_text(report, text);
    out << text;
    return 0;
}

int ring_estimates_command(const CommonOptions& common, const std::string& cells_text,
                           const std::string& lengths_text, const std::string& points_text, const std::string& run,
                           std::string output, std::string report, bool append, std::ostream& out) {
    Kit kit = load_kit(common.kit, default_kits_dir());
    fs::path results = common.results;
    Pool pool(common.pool);
    const auto cells = split_list(cells_text);
    std::vector<int> lengths;
    for (const auto& item : split_list(lengths_text)) lengths.push_back(whole_field(item, "--lengths"));
    std::vector<ShiftPoint> points;
    for (const auto& item : split_list(points_text, ';')) {
        const auto pair = split_list(item);
        if (pair.size() != 2) throw std::invalid_argument("a point is DVTN,DVTP in mV, not '" + item + "'");
        points.push_back({number_field(pair[0], "--points"), number_field(pair[1], "--points")});
    }

    std::vector<RingCost> costs;
    const auto table =
        simulate_ring_estimates(kit, results, common.corner, cells, lengths, points, run_name(run, pool), pool, &costs);
    if (output.empty()) output = ring_estimates_path(results, kit.name, common.corner).string();
    const RingEstimateTable written =
        append ? appended(read_ring_estimates(output, kit.name, common.corner), table) : table;
    write_ring_estimates(output, written);
    read_ring_estimates(output, kit.name, common.corner);
    const RingTable grid = read_ring_grid(ring_grid_path(results, kit.name, common.corner), kit, common.corner);
    const std::string text = ring_estimates_report(written, grid, costs, pool.options().jobs, recovery_limit_mv);
    if (report.empty()) report = (source_dir() / "reports" / ("ring-estimates-" + kit.name + ".md")).string();
    write_text(report, text);
    out << text;
    return 0;
}

int tables_command(const CommonOptions& common, std::ostream& out) {
    Kit kit = load_kit(common.kit, default_kits_dir());
    Pool pool(common.pool);
    fs::path results = common.results;
    KitSettings settings = read_settings(results, kit.name);
    int stale = 0;
    std::vector<DelayTable> chains;
    for (const auto& cell : committed_cells(results, kit.name, common.corner)) {
        chains.push_back(read_committed(results, kit, common.corner, cell));
        for (const auto& check : check_table_decks(kit, chains.back(), pool)) {
            out << (check.same() ? "same  " : "STALE ") << check.deck << "\n";
            if (!check.same()) ++stale;
        }
    }
    RingTable rings = read_ring_table(ring_table_path(results, kit.name, common.corner), kit, common.corner);
    for (const auto& check : check_ring_decks(kit, results, rings, pool)) {
        out << (check.same() ? "same  " : "STALE ") << check.deck << "\n";
        if (!check.same()) ++stale;
    }
    for (const auto& line : setting_mismatches(settings, chains, rings)) {
        out << "STALE " << line << "\n";
        ++stale;
    }

    // Rings over the ring grid, at the zero-shift rings' setting and counts
    const fs::path grid_file = ring_grid_path(results, kit.name, common.corner);
    RingTable grid = read_ring_grid(grid_file, kit, common.corner);
    for (const auto& check : check_ring_decks(kit, results, grid, pool)) {
        out << (check.same() ? "same  " : "STALE ") << check.deck << "\n";
        if (!check.same()) ++stale;
    }
    for (const auto& line : ring_setting_mismatches(rings.tolerance, grid)) {
        out << "STALE " << grid_file.string() << ": " << line << "\n";
        ++stale;
    }

    // Rings at a shift, read against the zero-shift rings of the same run
    const fs::path estimates_file = ring_estimates_path(results, kit.name, common.corner);
    RingEstimateTable estimates = read_ring_estimates(estimates_file, kit.name, common.corner);
    if (estimates.decks.empty()) throw TableError(estimates_file.string() + " names no deck");
    for (const auto& [name, key] : estimates.decks) {
        const bool same = pool.key(ring_deck_by_name(kit, results, name, ring_shape(gate_ring_length))) == key;
        out << (same ? "same  " : "STALE ") << name << "\n";
        if (!same) ++stale;
    }
    for (const auto& line : ring_estimate_mismatches(estimates, rings)) {
        out << "STALE " << estimates_file.string() << ": " << line << "\n";
        ++stale;
    }
    if (stale) out << stale << " decks or tables differ from the ones that made the committed tables\n";
    return stale ? 1 : 0;
}

}  // namespace shiftlens
