// Choice of ngspice tolerances by the recovery-noise bound
#include "study/tolerance.hpp"

#include "report/output.hpp"
#include "study/recovery.hpp"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <sstream>

namespace shiftlens {

namespace fs = std::filesystem;

ToleranceFigures tolerance_figures(const std::vector<DelayTable>& pair, long time_points, double seconds) {
    if (pair.size() < 2) throw TableError("the tolerance study needs a pair of tables");
    std::vector<PathModel> paths;
    ToleranceFigures row;
    row.tolerance = pair.front().tolerance;
    for (const auto& table : pair) {
        paths.push_back(path_model(table));
        double residual = offgrid_residual_ps(table);
        row.edge_residual_ps = std::max(row.edge_residual_ps, edge_residual_ps(table));
        if (row.residual_cell.empty() || residual > row.residual_ps) {
            row.residual_ps = residual;
            row.residual_cell = table.cell;
        }
    }
    Eigen::MatrixXd s = sensitivity(paths, Eigen::VectorXd::Zero(2));
    row.condition = condition_number(s);
    row.s_norm = infinity_norm(s);
    row.bound_mv = noise_bound_mv(row.condition, row.residual_ps, row.s_norm);
    row.time_points = time_points;
    row.seconds = seconds;
    return row;
}

size_t cheapest_within(const std::vector<ToleranceFigures>& rows, double limit_mv) {
    size_t chosen = rows.size();
    for (size_t k = 0; k < rows.size(); ++k) {
        if (!(rows[k].bound_mv < limit_mv)) continue;
        if (chosen == rows.size() || rows[k].time_points < rows[chosen].time_points) chosen = k;
    }
    if (chosen == rows.size())
        throw TableError(fmt::format("no tolerance setting keeps the recovery-noise bound under {} mV", limit_mv));
    return chosen;
}

double checked_noise_bound(const KitSettings& settings, const std::vector<DelayTable>& pair) {
    if (!std::isfinite(settings.noise_bound_mv) || settings.noise_bound_mv <= 0)
        throw TableError(fmt::format("the noise bound of {} mV is not finite and positive", settings.noise_bound_mv));
    double bound = tolerance_figures(pair, 0, 0.0).bound_mv;

    // the settings file keeps 17 significant digits, so only rounding separates the two
    if (std::abs(bound - settings.noise_bound_mv) > 1e-9 * bound)
        throw TableError(fmt::format("the settings give a noise bound of {:.9f} mV, but the committed tables of {} "
                                     "give {:.9f} mV",
                                     settings.noise_bound_mv, pair.front().kit, bound));
    return bound;
}

void write_settings(const fs::path& results, const std::string& kit, const KitSettings& settings) {
    fs::path file = results / "settings.toml";
    toml::table data;
    if (fs::exists(file)) data = toml::parse_file(file.string());
    data.insert_or_assign(kit, toml::table{{"tolerance", settings.tolerance},
                                           {"noise_bound_mv", settings.noise_bound_mv},
                                           {"run", settings.run}});
    fs::create_directories(results);
    std::ostringstream text;
    text << "# Tolerance settings chosen by shift-lens tolerance, with the measured recovery-noise bound\n";
    text << data << "\n";
    write_text(file, text.str());
}

std::string tolerance_report(const std::string& kit, const std::vector<ToleranceFigures>& rows, size_t chosen,
                             const std::string& run, int jobs) {
    std::ostringstream out;
    out << "# Tolerance study on " << kit << "\n\n";
    out << "Written by `shift-lens tolerance --kit " << kit << "` in run " << run << ".\n\n";
    out << "The pair is (nand4_1, nor3_1) at the typical corner, as chain paths of " << path_stages
        << " stages. Each setting is a set of solver tolerances (default: ngspice's own; tight: reltol 1e-5, "
           "vntol 1e-7, abstol 1e-14) and the largest time step of the transient. The bound is the condition "
           "number of S times the largest off-grid fit residual of the two paths, divided by the infinity norm of "
           "S and scaled by the 40 mV half-range. The off-grid points include the four edge points at 45 mV, whose "
           "largest residual is also given alone. The setting used is the cheapest one whose bound is under "
        << noise_limit_mv
        << " mV, counting cost in the time points that ngspice accepted over all the pair's decks, and keeping the "
           "setting listed first where the counts are equal. The ngspice wall time of the same decks is given for "
           "reference. The decks that this run simulated ran "
        << jobs
        << " at a time. A deck read from the cache counts the time points and wall time of the run that simulated "
           "it, under that run's load, so the times of decks simulated in different runs are not comparable.\n\n";
    out << "| setting | condition number | norm of S (ps) | off-grid residual (ps) | larger residual | edge residual (ps) "
           "| bound (mV) | time points | ngspice time (s) | decks from the cache |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& row : rows)
        out << fmt::format("| {} | {:.3f} | {:.3f} | {:.4f} | {} | {:.4f} | {:.4f} | {} | {:.0f} | {} of {} |\n",
                           row.tolerance, row.condition, row.s_norm, row.residual_ps, row.residual_cell,
                           row.edge_residual_ps, row.bound_mv, row.time_points, row.seconds, row.cached_decks,
                           row.decks);
    out << "\nChosen: " << rows[chosen].tolerance << ".\n";
    return out.str();
}

}  // namespace shiftlens
