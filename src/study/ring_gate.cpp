// Recovery of a die simulated as full rings and entered as frequencies
#include "study/ring_gate.hpp"

#include "study/recovery.hpp"

#include <fmt/format.h>

#include <cmath>
#include <limits>

namespace shiftlens {

namespace fs = std::filesystem;

std::vector<Job> ring_gate_jobs(const Kit& kit, const fs::path& results, const std::string& corner,
                                const std::vector<std::string>& pair, const Tolerance& tolerance) {
    std::vector<Job> jobs;
    for (const auto& cell : pair)
        for (const auto& point : {ShiftPoint{0, 0}, ring_gate_point()})
            jobs.push_back(ring_deck(kit, results, corner, cell, tolerance, gate_ring_length, point,
                                     ring_shape(gate_ring_length)));
    return jobs;
}

RingGate ring_gate(const Kit& kit, const fs::path& results, const std::string& corner,
                   const std::vector<std::string>& pair, const Tolerance& tolerance,
                   const std::vector<JobResult>& done, const fs::path& frequency_file) {
    if (done.size() != 2 * pair.size()) throw std::invalid_argument("the ring gate needs two runs a cell");
    RingGate gate;
    gate.truth = ring_gate_point();
    RingTable rings = read_ring_table(ring_table_path(results, kit.name, corner), kit, corner);
    auto problems = ring_setting_mismatches(tolerance.name, rings);
    if (!problems.empty())
        throw TableError("the ring gate of " + kit.name + " runs at " + tolerance.name + ", but " + problems.front());

    // laps, and the ring pair's S
    std::vector<PathModel> models = ring_models(kit, results, corner, pair, gate_ring_length);
    std::vector<PathDelay> die;
    for (size_t c = 0; c < pair.size(); ++c) {
        const std::string& cell = models[c].name;
        gate.cells.push_back(cell);
        gate.committed_ps.push_back(rings.at(cell, gate_ring_length).lap_ps);
        gate.fresh_ps.push_back(ring_lap_ps(done[2 * c].values().at(0), ring_shape(gate_ring_length)));
        gate.shifted_ps.push_back(ring_lap_ps(done[2 * c + 1].values().at(0), ring_shape(gate_ring_length)));
        die.push_back(
            {"ring-gate", cell, PathForm::Ring, gate_ring_length, gate.shifted_ps.back(), "", tolerance.name});
    }
    for (size_t c = 0; c < pair.size(); ++c)
        die.push_back(
            {"zero-shift", models[c].name, PathForm::Ring, gate_ring_length, gate.fresh_ps[c], "", tolerance.name});
    Eigen::MatrixXd s = sensitivity(models, Eigen::VectorXd::Zero(2));
    gate.condition = condition_number(s);
    gate.s_norm = infinity_norm(s);
    std::vector<double> differences;
    for (size_t c = 0; c < pair.size(); ++c)
        differences.push_back(
            difference_in_mv(gate.fresh_ps[c] - gate.committed_ps[c], gate.condition, gate.s_norm, 1));
    gate.fresh_mv = differences[worst_index(differences)];

    // enter the die as frequencies, as a tester reports it
    write_frequencies(frequency_file, die, tolerance.name,
                      {fmt::format("dies of the ring gate on {} at {}, rings of length {}: ring-gate at dVtn "
                                   "{:g} mV, dVtp {:g} mV, and zero-shift at no shift",
                                   kit.name, corner, gate_ring_length, gate.truth.n_mv, gate.truth.p_mv),
                       "written by shift-lens recovery"});
    gate.estimate = estimate_dies(kit, corner, results, read_delays(frequency_file), Typical::Simulated,
                                  default_solve_options());
    const Estimate& estimate = gate.estimate.dies.at(0).estimate;
    gate.ok = estimate.ok;
    gate.error_mv = estimate.ok ? std::max(std::abs(estimate.shift(0) - gate.truth.n_mv),
                                           std::abs(estimate.shift(1) - gate.truth.p_mv))
                                : std::numeric_limits<double>::infinity();

    // the fresh zero-shift rings, read as a die, must read zero
    const Estimate& zero = gate.estimate.dies.at(1).estimate;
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
