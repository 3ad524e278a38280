// Recovery of a die simulated as full rings and entered as frequencies
#include "study/ring_gate.hpp"

#include "study/recovery.hpp"

#include <fmt/format.h>

#include <cmath>
#include <limits>

namespace shiftlens {

namespace fs = std::filesystem;

std::vector<ShiftPoint> ring_grid_sample() { return {{50, -50}}; }

namespace {

// The grid points of a cell's ring that the gate simulates afresh; none where the grid lacks it
std::vector<ShiftPoint> grid_sample_of(const RingTable& grid, const std::string& cell) {
    return grid.has(cell, gate_ring_length) ? ring_grid_sample() : std::vector<ShiftPoint>{};
}

}  // namespace

std::vector<Job> ring_gate_jobs(const Kit& kit, const fs::path& results, const std::string& corner,
                                const std::vector<std::string>& pair, const Tolerance& tolerance,
                                const std::vector<ShiftPoint>& points) {
    const RingTable grid = read_ring_grid(ring_grid_path(results, kit.name, corner), kit, corner);
    std::vector<Job> jobs;
    for (const auto& cell : pair) {
        std::vector<ShiftPoint> shifts = {{0, 0}};
        shifts.insert(shifts.end(), points.begin(), points.end());
        for (const auto& point : grid_sample_of(grid, kit.cell(cell).name)) shifts.push_back(point);
        for (const auto& point : shifts)
            jobs.push_back(ring_deck(kit, results, corner, cell, tolerance, gate_ring_length, point,
                                     ring_shape(gate_ring_length)));
    }
    return jobs;
}

RingGate ring_gate(const Kit& kit, const fs::path& results, const std::string& corner,
                   const std::vector<std::string>& pair, const Tolerance& tolerance,
                   const std::vector<ShiftPoint>& points, const std::vector<JobResult>& done,
                   const fs::path& frequency_file) {
    if (points.empty()) throw std::invalid_argument("the ring gate needs at least one shifted die");
    RingGate gate;
    gate.truths = points;
    RingTable rings = read_ring_table(ring_table_path(results, kit.name, corner), kit, corner);
    const RingTable grid = read_ring_grid(ring_grid_path(results, kit.name, corner), kit, corner);
    auto problems = ring_setting_mismatches(tolerance.name, rings);
    if (problems.empty()) problems = ring_setting_mismatches(tolerance.name, grid);
    if (!problems.empty())
        throw TableError("the ring gate of " + kit.name + " runs at " + tolerance.name + ", but " + problems.front());

    // each cell's runs: zero shift, the dies' shifts, then its grid sample
    std::vector<size_t> first_run;
    size_t runs = 0;
    for (const auto& cell : pair) {
        first_run.push_back(runs);
        runs += 1 + points.size() + grid_sample_of(grid, kit.cell(cell).name).size();
    }
    if (done.size() != runs)
        throw std::invalid_argument(fmt::format("the ring gate of {} cells and {} dies needs {} runs, not {}",
                                                pair.size(), points.size(), runs, done.size()));

    // laps, and the ring pair's S
    std::vector<PathModel> models = ring_models(kit, results, corner, pair, gate_ring_length);
    gate.shifted_ps.assign(points.size(), {});
    for (size_t c = 0; c < pair.size(); ++c) {
        gate.cells.push_back(models[c].name);
        gate.committed_ps.push_back(rings.at(models[c].name, gate_ring_length).lap_ps);
        const size_t first = first_run[c];
        gate.fresh_ps.push_back(ring_lap_ps(done[first].values().at(0), ring_shape(gate_ring_length)));
        for (size_t k = 0; k < points.size(); ++k)
            gate.shifted_ps[k].push_back(
                ring_lap_ps(done[first + 1 + k].values().at(0), ring_shape(gate_ring_length)));
        const auto sample = grid_sample_of(grid, models[c].name);
        for (size_t k = 0; k < sample.size(); ++k)
            gate.grid_fresh.push_back(
                {models[c].name, sample[k],
                 ring_lap_ps(done[first + 1 + points.size() + k].values().at(0), ring_shape(gate_ring_length)),
                 grid.find(models[c].name, gate_ring_length, sample[k])->lap_ps});
    }
    std::vector<PathDelay> dies;
    for (size_t k = 0; k < points.size(); ++k)
        for (size_t c = 0; c < pair.size(); ++c)
            dies.push_back({fmt::format("ring-gate-{}", k + 1), gate.cells[c], PathForm::Ring, gate_ring_length,
                            gate.shifted_ps[k][c], "", tolerance.name});
    for (size_t c = 0; c < pair.size(); ++c)
        dies.push_back(
            {"zero-shift", gate.cells[c], PathForm::Ring, gate_ring_length, gate.fresh_ps[c], "", tolerance.name});
    Eigen::MatrixXd s = sensitivity(models, Eigen::VectorXd::Zero(2));
    gate.condition = condition_number(s);
    gate.s_norm = infinity_norm(s);
    std::vector<double> differences;
    for (size_t c = 0; c < pair.size(); ++c)
        differences.push_back(
            difference_in_mv(gate.fresh_ps[c] - gate.committed_ps[c], gate.condition, gate.s_norm, 1));
    for (const auto& lap : gate.grid_fresh)
        differences.push_back(difference_in_mv(lap.fresh_ps - lap.committed_ps, gate.condition, gate.s_norm, 1));
    gate.fresh_mv = differences[worst_index(differences)];

    // enter the dies as frequencies, as a tester reports them
    std::string shifts;
    for (size_t k = 0; k < points.size(); ++k)
        shifts += fmt::format("ring-gate-{} at dVtn {:g} mV, dVtp {:g} mV, ", k + 1, points[k].n_mv, points[k].p_mv);
    write_frequencies(frequency_file, dies, tolerance.name,
                      {fmt::format("dies of the ring gate on {} at {}, rings of length {}: {}and zero-shift at no "
                                   "shift",
                                   kit.name, corner, gate_ring_length, shifts),
                       "written by shift-lens recovery"});
    gate.estimate = estimate_dies(kit, corner, results, read_delays(frequency_file), Typical::Simulated,
                                  default_solve_options());
    gate.ok = true;
    for (size_t k = 0; k < points.size(); ++k) {
        const Estimate& estimate = gate.die(k);
        gate.ok = gate.ok && estimate.ok;
        gate.errors_mv.push_back(estimate.ok ? std::max(std::abs(estimate.shift(0) - points[k].n_mv),
                                                        std::abs(estimate.shift(1) - points[k].p_mv))
                                             : std::numeric_limits<double>::infinity());
    }
    gate.error_mv = gate.errors_mv[worst_index(gate.errors_mv)];

    // the fresh zero-shift rings, read as a die, must read zero
    const Estimate& zero = gate.zero_die();
    gate.zero_ok = zero.ok;
    gate.zero_mv = zero.ok ? std::max(std::abs(zero.shift(0)), std::abs(zero.shift(1)))
                           : std::numeric_limits<double>::infinity();
    return gate;
}

bool ring_gate_passes(const RingGate& gate, double noise_bound_mv) {
    return gate.ok && gate.error_mv <= recovery_limit_mv && gate.fresh_mv <= noise_bound_mv && gate.zero_ok &&
           gate.zero_mv <= noise_bound_mv;
}

}  // namespace shiftlens
