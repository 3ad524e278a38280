// Recovery gate over the gated pairs
#include "study/recovery_gate.hpp"

#include "kit/kit.hpp"
#include "report/output.hpp"
#include "study/characterise.hpp"
#include "study/recovery.hpp"
#include "study/ring_gate.hpp"
#include "study/rings.hpp"
#include "study/table.hpp"
#include "study/tolerance.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cstdlib>
#include <iostream>
#include <optional>
#include <set>

namespace shiftlens {

namespace fs = std::filesystem;

namespace {

// The CI sample's cell of the first pair on each kit
std::string sample_cell(const std::string& kit) { return kit == "sg13g2" ? "nor3_1" : "nand4_1"; }

// Points at which both cells of every later pair are simulated afresh
std::vector<ShiftPoint> pair_sample_points() { return {{0, 0}, offgrid_points().at(2)}; }

struct GatedPair {
    std::vector<std::string> cells;  // short names of the tables
    std::vector<DelayTable> tables;
    double bound = 0.0;              // recovery-noise bound of the pair, mV
    std::vector<Chip> chips;
    std::vector<size_t> fresh_cells;  // tables simulated afresh at the pair's sample points
    std::vector<ShiftPoint> points;
    std::vector<std::vector<double>> fresh;  // one list a fresh cell, one value a point
    std::vector<ShiftPoint> ring_points;     // shifts of the ring gate's dies
    size_t ring_runs = 0;                    // decks of its ring gate
    std::optional<RingGate> ring;
    Recovery recovery;
    std::vector<FreshPoint> compared;

    std::string label() const { return fmt::format("({}, {})", cells.at(0), cells.at(1)); }
};

std::string estimate_line(const std::string& kind, const ShiftPoint& truth, const Estimate& estimate, double error_mv) {
    std::string line = fmt::format("{:8} ({:6.1f}, {:6.1f}) mV: ", kind, truth.n_mv, truth.p_mv);
    if (estimate.ok)
        return line + fmt::format("estimate ({:9.4f}, {:9.4f}) mV, error {:.4f} mV, {} iterations", estimate.shift(0),
                                  estimate.shift(1), error_mv, estimate.iterations);
    return line + "no estimate: " + estimate.reason;
}

// Shifts of each gated pair's ring dies, in the order of gated_pairs(): (30, -20) mV, and for the boost
// pair also the sweep corners where the chain model of its rings had read farthest off
std::vector<std::vector<ShiftPoint>> ring_gate_points() {
    return {{ring_gate_point()}, {ring_gate_point(), {-40, 40}, {40, -40}}};
}

}  // namespace

std::vector<std::vector<std::string>> gated_pairs() { return {{"nand4_1", "nor3_1"}, {"nnmos", "ppmos"}}; }

int recovery_command(const RecoveryOptions& options, std::ostream& out) {
    Kit kit = load_kit(options.kit, default_kits_dir());
    if (const char* corner = std::getenv("SIGNOFF_CORNER"); corner && std::string(corner) != options.corner)
        throw std::invalid_argument(std::string("the recovery bench runs at ") + options.corner + ", not at " + corner);
    if (options.gate && !options.sample)
        throw std::invalid_argument("the gate needs --sample: it holds the fresh runs and the ring gate");
    const fs::path& results = options.results;
    KitSettings settings = read_settings(results, kit.name);
    Tolerance setting = tolerance(settings.tolerance);

    // Read each pair's tables and its noise bound. The first pair's bound is the one the tolerance
    // study chose the setting by; a later pair's is measured on its own tables at that setting.
    std::vector<GatedPair> pairs;
    for (const auto& names : gated_pairs()) {
        GatedPair pair;
        pair.ring_points = ring_gate_points().at(pairs.size());
        for (const auto& name : names) {
            pair.cells.push_back(kit.cell(name).name);
            pair.tables.push_back(read_committed_table(results, kit.name, options.corner, pair.cells.back()));
        }
        pair.bound = pairs.empty() ? checked_noise_bound(settings, pair.tables)
                                   : tolerance_figures(pair.tables, 0, 0.0).bound_mv;
        pair.chips = table_chips(pair.tables);
        if (pairs.empty()) {
            const std::string cell = sample_cell(kit.name);
            pair.fresh_cells = {cell == pair.cells[0] ? size_t{0} : size_t{1}};
            pair.points = sample_points();
        } else {
            pair.fresh_cells = {0, 1};
            pair.points = pair_sample_points();
        }
        pairs.push_back(std::move(pair));
    }

    // Simulate the samples, the zero-shift point of every other committed table, and each pair's ring gate
    std::vector<DelayTable> others;
    std::vector<double> others_fresh;
    std::vector<JobResult> ring_done;
    if (options.sample) {
        std::vector<Job> jobs;
        std::set<std::string> sampled;
        for (size_t p = 0; p < pairs.size(); ++p)
            for (size_t index : pairs[p].fresh_cells) {
                const MonitorCell& cell = kit.cell(pairs[p].cells[index]);
                jobs.push_back(p == 0 ? sample_job(kit, cell, options.corner, setting)
                                      : points_job(kit, cell, options.corner, setting, pairs[p].points, "pair-sample"));
                sampled.insert(cell.name);
            }
        const size_t sample_jobs = jobs.size();
        for (const auto& name : committed_cells(results, kit.name, options.corner)) {
            if (sampled.count(name)) continue;
            others.push_back(read_committed_table(results, kit.name, options.corner, name));
            jobs.push_back(zero_job(kit, kit.cell(name), options.corner, setting));
        }
        const size_t chain_jobs = jobs.size();
        for (auto& pair : pairs) {
            auto ring_jobs =
                ring_gate_jobs(kit, results, options.corner, pair.cells, reference_tolerance(), pair.ring_points);
            pair.ring_runs = ring_jobs.size();
            for (auto& job : ring_jobs) jobs.push_back(std::move(job));
        }
        PoolOptions pool_options = options.pool;
        Pool pool(pool_options);
        auto done = pool.run(jobs);

        // Sort the results back to their pairs
        size_t next = 0;
        for (auto& pair : pairs)
            for (size_t k = 0; k < pair.fresh_cells.size(); ++k) pair.fresh.push_back(sample_stage_delays(done.at(next++)));
        for (size_t k = sample_jobs; k < chain_jobs; ++k) others_fresh.push_back(sample_stage_delays(done.at(k)).at(0));
        ring_done.assign(done.begin() + static_cast<long>(chain_jobs), done.end());

        // Each sample point is a chip whose fresh cells read their fresh values
        for (auto& pair : pairs)
            for (size_t k = 0; k < pair.points.size(); ++k) {
                Chip chip{pair.points[k], "sample", {}};
                for (size_t t = 0; t < pair.tables.size(); ++t) {
                    const auto fresh = std::find(pair.fresh_cells.begin(), pair.fresh_cells.end(), t);
                    chip.stage_ps.push_back(
                        fresh != pair.fresh_cells.end()
                            ? pair.fresh[static_cast<size_t>(fresh - pair.fresh_cells.begin())].at(k)
                            : pair.tables[t].at(pair.points[k].n_mv, pair.points[k].p_mv).stage_ps);
                }
                pair.chips.push_back(chip);
            }
    }

    // Solve every chip, and hold each fresh value to its committed one through its pair's S
    for (auto& pair : pairs) {
        pair.recovery = recover(pair.tables, pair.chips);
        for (size_t f = 0; f < pair.fresh.size(); ++f)
            for (size_t k = 0; k < pair.points.size(); ++k)
                pair.compared.push_back(
                    compare_fresh(pair.tables[pair.fresh_cells[f]], pair.points[k], pair.fresh[f][k], pair.recovery));
    }
    for (size_t k = 0; k < others.size(); ++k)
        pairs.front().compared.push_back(compare_fresh(others[k], {0, 0}, others_fresh[k], pairs.front().recovery));

    // Report a fresh chain value off its table before the rings, whose runs may fail on the same fault
    bool chains_fresh = true;
    for (const auto& pair : pairs)
        for (const auto& point : pair.compared)
            if (!(point.mv <= pair.bound)) {
                chains_fresh = false;
                out << fmt::format("FAIL: a fresh value of {} at ({:g}, {:g}) mV differs from its committed one by "
                                   "{:.4f} mV through {}, over its noise bound of {:.4f} mV\n",
                                   point.cell, point.point.n_mv, point.point.p_mv, point.mv, pair.label(), pair.bound);
                out.flush();
            }

    // Each pair's ring gate
    if (options.sample) {
        fs::create_directories(options.work);
        size_t next = 0;
        for (size_t p = 0; p < pairs.size(); ++p) {
            auto& pair = pairs[p];
            const size_t count = pair.ring_runs;
            std::vector<JobResult> runs(ring_done.begin() + static_cast<long>(next),
                                        ring_done.begin() + static_cast<long>(next + count));
            next += count;
            pair.ring = ring_gate(kit, results, options.corner, pair.cells, reference_tolerance(), pair.ring_points,
                                  runs, options.work / fmt::format("ring-gate-{}-{}.csv", kit.name, p + 1));
        }
    }

    // Print every pair's points
    std::string lines;
    for (const auto& pair : pairs) {
        for (const auto& point : pair.compared)
            out << fmt::format("fresh {} at ({:g}, {:g}) mV: {:.6f} ps, committed {:.6f} ps, {:.4f} mV through {}\n",
                               point.cell, point.point.n_mv, point.point.p_mv, point.fresh_ps, point.committed_ps,
                               point.mv, pair.label());
        lines += fmt::format("pair {}\n", pair.label());
        for (const auto& point : pair.recovery.points)
            lines += estimate_line(point.chip.kind, point.chip.truth, point.estimate, point.error_mv) + "\n";
        if (pair.ring) {
            for (size_t c = 0; c < pair.ring->cells.size(); ++c)
                out << fmt::format("fresh {} ring of {} at (0, 0) mV: {:.6f} ps, committed {:.6f} ps\n",
                                   pair.ring->cells[c], gate_ring_length, pair.ring->fresh_ps[c],
                                   pair.ring->committed_ps[c]);
            for (const auto& lap : pair.ring->grid_fresh)
                out << fmt::format("fresh {} ring of {} at ({:g}, {:g}) mV: {:.6f} ps, committed in the ring grid "
                                   "{:.6f} ps\n",
                                   lap.cell, gate_ring_length, lap.point.n_mv, lap.point.p_mv, lap.fresh_ps,
                                   lap.committed_ps);
            for (size_t k = 0; k < pair.ring->truths.size(); ++k)
                lines += estimate_line("rings", pair.ring->truths[k], pair.ring->die(k), pair.ring->errors_mv[k]) +
                         "\n";
        }
    }
    out << lines;
    if (!options.output.empty()) write_text(options.output, lines);

    // Summarise each pair
    bool pass = true;
    double worst_fresh_mv = 0.0;
    int without = 0;
    size_t fresh_count = 0;
    std::optional<double> worst_mv;
    for (const auto& pair : pairs) {
        const Recovery& recovery = pair.recovery;
        out << fmt::format("recovery on {}: pair {}, {}-stage chain paths, setting {}, tables of {}; condition {:.4f}, "
                           "noise bound {:.4f} mV\n",
                           kit.name, pair.label(), path_stages, settings.tolerance, pair.tables[0].run,
                           recovery.condition, pair.bound);
        without += recovery.failed;
        if (pair.ring)
            for (size_t k = 0; k < pair.ring->truths.size(); ++k) without += pair.ring->die(k).ok ? 0 : 1;
        if (recovery.worst_estimated) {
            const auto& worst = recovery.points[*recovery.worst_estimated];
            worst_mv = worst_mv ? std::max(*worst_mv, worst.error_mv) : worst.error_mv;
            out << fmt::format("worst chain estimate of {} at ({:g}, {:g}) mV ({}): {:.4f} mV\n", pair.label(),
                               worst.chip.truth.n_mv, worst.chip.truth.p_mv, worst.chip.kind, worst.error_mv);
        }
        double fresh_mv = 0.0;
        if (options.sample) {
            fresh_mv = std::max(largest_difference_mv(pair.compared), pair.ring->fresh_mv);
            fresh_count += pair.compared.size() + pair.ring->cells.size() + pair.ring->grid_fresh.size();
            worst_fresh_mv = std::max(worst_fresh_mv, fresh_mv);
        }
        pass = recovery_passes(recovery, fresh_mv, pair.bound) && pass;
        if (pair.ring) {
            const RingGate& ring = *pair.ring;
            std::string shifts;
            for (const auto& truth : ring.truths)
                shifts += fmt::format("{}({:g}, {:g})", shifts.empty() ? "" : ", ", truth.n_mv, truth.p_mv);
            out << fmt::format("ring gate of {}: rings of length {} at {} mV and setting {} entered as frequencies, "
                               "td_typ from the zero-shift rings; ring S condition {:.4f}, largest error {:.4f} mV\n",
                               pair.label(), gate_ring_length, shifts, reference_tolerance().name, ring.condition,
                               ring.error_mv);
            for (size_t k = 0; k < ring.truths.size(); ++k) {
                if (!ring.die(k).ok)
                    out << fmt::format("FAIL: the ring gate's die of {} at ({:g}, {:g}) mV has no estimate\n",
                                       pair.label(), ring.truths[k].n_mv, ring.truths[k].p_mv);
                else if (ring.errors_mv[k] > recovery_limit_mv)
                    out << fmt::format("FAIL: the ring gate's die of {} at ({:g}, {:g}) mV reads {:.4f} mV off, over "
                                       "{:g} mV\n",
                                       pair.label(), ring.truths[k].n_mv, ring.truths[k].p_mv, ring.errors_mv[k],
                                       recovery_limit_mv);
                if (ring.die(k).ok) worst_mv = worst_mv ? std::max(*worst_mv, ring.errors_mv[k]) : ring.errors_mv[k];
            }
            out << fmt::format("zero-shift die of {}: its fresh {}-stage rings at {} read ({}) mV, {:.4f} mV off "
                               "zero against the noise bound of {:.4f} mV\n",
                               pair.label(), gate_ring_length, reference_tolerance().name,
                               ring.zero_ok ? fmt::format("{:.4f}, {:.4f}", ring.zero_die().shift(0),
                                                          ring.zero_die().shift(1))
                                            : std::string("no estimate"),
                               ring.zero_mv, pair.bound);
            if (!(ring.zero_mv <= pair.bound))
                out << fmt::format("FAIL: the zero-shift die of {} reads {:.4f} mV off zero, over the noise bound of "
                                   "{:.4f} mV\n",
                                   pair.label(), ring.zero_mv, pair.bound);
            if (ring.fresh_mv > pair.bound)
                out << fmt::format("FAIL: a fresh ring of {} differs from its committed lap by {:.4f} mV, over the "
                                   "noise bound of {:.4f} mV\n",
                                   pair.label(), ring.fresh_mv, pair.bound);
            pass = ring_gate_passes(ring, pair.bound) && pass;
        }
    }
    if (options.sample) {
        RingTable rings = read_ring_table(ring_table_path(results, kit.name, options.corner), kit, options.corner);
        RingTable grid = read_ring_grid(ring_grid_path(results, kit.name, options.corner), kit, options.corner);
        out << fmt::format("rings: the {}-stage zero-shift rows of the gated pairs were simulated afresh here; the "
                           "other rows of the ring table were not, and come from the full run \"{}\"\n",
                           gate_ring_length, rings.run);
        out << fmt::format("ring grid: its zero-shift rows and the sample printed above were simulated afresh here; "
                           "its other rows were not, and come from the run \"{}\"\n",
                           grid.run);
    }

    // Figures, the first pair's under their first names
    const GatedPair& first = pairs.front();
    out << fmt::format("condition_number = {:.4f}\n", first.recovery.condition);
    out << fmt::format("noise_bound_mv = {:.6f}\n", first.bound);
    for (size_t p = 1; p < pairs.size(); ++p) {
        out << fmt::format("condition_number_{}_{} = {:.4f}\n", gated_pairs()[p][0], gated_pairs()[p][1],
                           pairs[p].recovery.condition);
        out << fmt::format("noise_bound_mv_{}_{} = {:.6f}\n", gated_pairs()[p][0], gated_pairs()[p][1], pairs[p].bound);
    }
    for (size_t p = 0; p < pairs.size() && options.sample; ++p)
        out << fmt::format("ring_error_mv_{}_{} = {:.6f}\nring_zero_mv_{}_{} = {:.6f}\n", pairs[p].cells[0],
                           pairs[p].cells[1], pairs[p].ring->error_mv, pairs[p].cells[0], pairs[p].cells[1],
                           pairs[p].ring->zero_mv);
    out << fmt::format("points_without_estimate = {}\n", without);
    if (options.sample) {
        out << fmt::format("fresh_points = {}\n", fresh_count);
        out << fmt::format("fresh_difference_mv = {:.6f}\n", worst_fresh_mv);
    }
    if (worst_mv)
        out << fmt::format("max_error_mv = {:.6f}\n", *worst_mv);
    else
        out << "no point has an estimate, so there is no largest error\n";
    pass = pass && chains_fresh;
    out << (pass ? "recovery gate: PASS\n" : "recovery gate: FAIL\n");
    return pass || !options.gate ? 0 : 1;
}

}  // namespace shiftlens
