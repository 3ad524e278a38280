// Shift estimates of dies from their path delays
#include "study/estimate.hpp"

#include "study/recovery.hpp"
#include "study/rings.hpp"
#include "study/table.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <map>
#include <optional>
#include <sstream>

namespace shiftlens {

Typical typical_from_name(const std::string& name) {
    if (name == "simulated") return Typical::Simulated;
    if (name == "die-average") return Typical::DieAverage;
    throw std::invalid_argument("the zero-shift delay is 'simulated' or 'die-average', not '" + name + "'");
}

namespace {

// A DelayFileError unless every die of the path ran at the setting of its td_typ. A die measured
// on silicon is read only against td_typ at the reference setting, which stands in for silicon.
void check_setting(const std::vector<const PathDelay*>& rows, const std::string& setting, const std::string& source) {
    const std::string named = setting.empty() ? "no named setting" : setting;
    for (const PathDelay* row : rows) {
        if (row->setting.empty())
            throw DelayFileError(fmt::format("{}: die {} names no simulator setting, so it cannot be read against {}, "
                                             "which is at {}",
                                             row->where, row->die, source, named));
        if (row->setting == measured_setting && setting == reference_tolerance().name) continue;
        if (row->setting != setting)
            throw DelayFileError(fmt::format("{}: die {} ran at the setting {}, but its td_typ, {}, is at {}: read it "
                                             "against a td_typ of its own setting",
                                             row->where, row->die, row->setting, source, named));
    }
}

}  // namespace

EstimateSet estimate_dies(const Kit& kit, const std::string& corner, const std::filesystem::path& results,
                          const std::vector<PathDelay>& delays, Typical typical, const SolveOptions& options) {
    EstimateSet set;
    set.typical = typical;

    // dies and paths in the file's order
    std::vector<std::string> dies;
    std::map<std::string, std::map<std::string, PathDelay>> by_die;
    for (const auto& row : delays) {
        if (!by_die.count(row.die)) dies.push_back(row.die);
        if (std::find(set.paths.begin(), set.paths.end(), row.path) == set.paths.end()) set.paths.push_back(row.path);
        by_die[row.die][row.path] = row;
    }
    for (const auto& die : dies)
        for (const auto& path : set.paths)
            if (!by_die[die].count(path)) throw DelayFileError("die " + die + " lacks path " + path);
    if (typical == Typical::DieAverage && dies.size() < 2)
        throw DelayFileError("a die average needs more than one die: with one, every shift would read zero");

    std::vector<PathModel> models;
    Eigen::VectorXd typical_ps(set.paths.size());
    std::optional<RingTable> rings;
    std::optional<RingTable> grid;
    std::optional<DelayTable> enable;
    for (size_t k = 0; k < set.paths.size(); ++k) {
        const std::string& path = set.paths[k];
        const PathDelay& first = by_die[dies.front()][path];
        const std::string& cell = kit.cell(path).name;
        DelayTable table = read_committed_table(results, kit.name, corner, cell);
        double sum = 0;
        std::vector<const PathDelay*> rows;
        for (const auto& die : dies) {
            const PathDelay& row = by_die[die][path];
            rows.push_back(&row);
            if (row.stages != first.stages || row.form != first.form)
                throw DelayFileError(row.where + ": path " + path + " is a " + form_name(row.form) + " of " +
                                     std::to_string(row.stages) + " here but a " + form_name(first.form) + " of " +
                                     std::to_string(first.stages) + " at " + first.where);
            sum += row.delay_ps;
        }
        std::string source;
        std::string source_of_surface = "surface from the chain table";
        if (first.form == PathForm::Chain) {
            models.push_back(path_model(table, first.stages));
            if (typical == Typical::Simulated)
                check_setting(rows, table.tolerance,
                              "the chain table " + table_path(results, kit.name, corner, cell).string());
            typical_ps(k) = first.stages * table.at(0, 0).stage_ps;
            source = fmt::format("{} chain stages at zero shift, {:.6f} ps, from {} (run {})", first.stages,
                                 typical_ps(k), table_path(results, kit.name, corner, cell).string(), table.run);
        } else {
            try {
                check_ring(kit, kit.cell(path), ring_shape(first.stages));
            } catch (const RingError& problem) {
                throw DelayFileError(first.where + ": " + problem.what());
            }
            if (!enable) enable = read_committed_table(results, kit.name, corner, kit.cell(kit.enable).name);
            if (!grid) grid = read_ring_grid(ring_grid_path(results, kit.name, corner), kit, corner);
            models.push_back({cell, ring_model_surface(*grid, table, *enable, first.stages)});
            source_of_surface =
                grid->has(cell, first.stages)
                    ? fmt::format("surface from the ring grid {} (run {})",
                                  ring_grid_path(results, kit.name, corner).string(), grid->run)
                    : std::string("surface from the chain tables");
            if (typical == Typical::Simulated) {
                if (!rings) rings = read_ring_table(ring_table_path(results, kit.name, corner), kit, corner);
                if (!rings->has(cell, first.stages))
                    throw DelayFileError(fmt::format("{}: no zero-shift ring of {} at length {} in {}", first.where,
                                                     cell, first.stages,
                                                     ring_table_path(results, kit.name, corner).string()));
                check_setting(rows, rings->tolerance,
                              "the zero-shift rings of " + ring_table_path(results, kit.name, corner).string());
                if (grid->has(cell, first.stages) &&
                    grid->at(cell, first.stages).lap_ps != rings->at(cell, first.stages).lap_ps)
                    throw TableError(fmt::format("the ring grid's zero-shift lap of {} at length {}, {:.6f} ps, is not "
                                                 "the ring table's {:.6f} ps: both must come from the same decks",
                                                 cell, first.stages, grid->at(cell, first.stages).lap_ps,
                                                 rings->at(cell, first.stages).lap_ps));
                typical_ps(k) = rings->at(cell, first.stages).lap_ps;
                source = fmt::format("the zero-shift ring of length {}, {:.6f} ps, from {} (run {})", first.stages,
                                     typical_ps(k), ring_table_path(results, kit.name, corner).string(), rings->run);
            }
        }
        if (typical == Typical::DieAverage) {
            typical_ps(k) = sum / dies.size();
            source = fmt::format("the average of {} dies, {:.6f} ps", dies.size(), typical_ps(k));
        }
        set.typical_sources.push_back(
            fmt::format("{} ({} of {}): {}; {}", path, form_name(first.form), first.stages, source, source_of_surface));
    }

    for (const auto& die : dies) {
        Eigen::VectorXd measured(set.paths.size());
        for (size_t k = 0; k < set.paths.size(); ++k) measured(k) = by_die[die][set.paths[k]].delay_ps;
        DieEstimate result{die, solve_shifts(models, measured, typical_ps, options)};
        if (!result.estimate.ok) ++set.missing;
        set.dies.push_back(result);
    }
    return set;
}

std::string estimate_csv(const EstimateSet& set, const std::string& header_comment) {
    std::ostringstream out;
    out << "# " << header_comment << "\n";
    for (const auto& source : set.typical_sources) out << "# zero-shift delay of " << source << "\n";
    if (set.typical == Typical::DieAverage)
        out << "# relative shifts: each die against the average of these dies, whose own shift is not known\n";
    out << "die,dvtn_mv,dvtp_mv,first_order_dvtn_mv,first_order_dvtp_mv,iterations,condition";
    for (const auto& path : set.paths) out << ",residual_" << path << "_ps";
    out << ",status\n";
    auto field = [](const Eigen::VectorXd& values, Eigen::Index index, bool shown) {
        return shown && values.size() > index ? fmt::format("{:.4f}", values(index)) : std::string();
    };
    for (const auto& die : set.dies) {
        const Estimate& e = die.estimate;
        out << die.die << "," << field(e.shift, 0, e.ok) << "," << field(e.shift, 1, e.ok) << ","
            << field(e.first_order, 0, true) << "," << field(e.first_order, 1, true) << "," << e.iterations << ","
            << fmt::format("{:.4f}", e.condition);
        for (size_t k = 0; k < set.paths.size(); ++k) out << "," << field(e.residual, static_cast<Eigen::Index>(k), true);
        std::string status = e.ok ? "ok" : "no estimate: " + e.reason;
        std::replace(status.begin(), status.end(), ',', ';');
        out << "," << status << "\n";
    }
    return out.str();
}

}  // namespace shiftlens
