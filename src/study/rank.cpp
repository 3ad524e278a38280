// Pair ranking command
#include "study/rank.hpp"

#include "kit/kit.hpp"
#include "report/output.hpp"
#include "study/scaling.hpp"
#include "study/table.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <optional>
#include <sstream>

namespace shiftlens {

namespace fs = std::filesystem;

const std::vector<std::string>& standard_rank_cells() {
    static const std::vector<std::string> cells = {"inv_1", "nand2_1", "nand4_1", "nor2_1", "nor3_1"};
    return cells;
}

namespace {

const std::vector<std::string> special_roles = {"nnmos", "ppmos"};

struct Candidate {
    MonitorCell cell;
    std::optional<DelayTable> table;  // none when not characterised
};

PathCell committed_cell(const fs::path& results, const Kit& kit, const std::string& corner, const MonitorCell& cell) {
    return {read_committed_table(results, kit.name, corner, cell.name), cell.inverting};
}

std::string format_condition(const PairRank& pair) {
    return pair.singular ? "singular" : fmt::format("{:.3f}", pair.scaled_condition);
}

std::string format_ratio(double ratio) { return std::isfinite(ratio) ? fmt::format("{:.3f}", ratio) : "infinite"; }

void write_lengths(std::ostream& out, const Scaling& scaling, const std::vector<PathCell>& cells,
                   const std::map<std::string, std::string>& roles) {
    out << "| cell | stage change (ps) | N | path change (ps) | error (%) | miss | cn/cp |\n";
    out << "|---|---|---|---|---|---|---|\n";
    for (size_t k = 0; k < scaling.cells.size(); ++k) {
        const ScaledCell& cell = scaling.cells[k];
        auto role = roles.find(cell.name);
        std::string name = role == roles.end() ? cell.name : fmt::format("{} ({})", cell.name, role->second);
        // Print an error that rounds to zero without its sign
        double error = std::round(cell.error_percent * 100.0) / 100.0 + 0.0;
        out << fmt::format("| {} | {:.3f} | {} | {:.2f} | {:+.2f} | {} | {} |\n", name, cell.stage_change_ps,
                           cell.length, cell.path_change_ps, error, cell.miss ? "miss" : "",
                           format_ratio(n_to_p_ratio(cells[k].table)));
    }
}

void write_pairs(std::ostream& out, const Ranking& ranking) {
    out << "| pair | N | condition at 160 stages each | scaled condition | rank |\n";
    out << "|---|---|---|---|---|\n";
    for (const auto& pair : ranking.pairs)
        out << fmt::format("| ({}, {}) | {}, {} | {:.3f} | {} | {} |\n", pair.first, pair.second, pair.first_length,
                           pair.second_length, pair.unscaled_condition, format_condition(pair),
                           pair.singular ? pair.message : std::to_string(pair.rank));
}

std::vector<Candidate> candidates_of(const Kit& kit, const fs::path& results, const std::string& corner,
                                     const std::string& role) {
    std::vector<Candidate> found;
    for (const auto& cell : kit.cells) {
        if (cell.candidate != role) continue;
        Candidate candidate{cell, std::nullopt};
        if (fs::exists(table_path(results, kit.name, corner, cell.name)))
            candidate.table = read_committed_table(results, kit.name, corner, cell.name);
        found.push_back(candidate);
    }
    return found;
}

void write_candidates(std::ostream& out, const Kit& kit, const fs::path& results, const std::string& corner,
                      const std::vector<PathCell>& standard) {
    out << "## Candidates\n\n";
    auto nnmos = candidates_of(kit, results, corner, "nnmos");
    auto ppmos = candidates_of(kit, results, corner, "ppmos");
    if (nnmos.empty() && ppmos.empty()) {
        out << "The kit names no nnmos or ppmos candidate.\n";
        return;
    }

    // List each candidate with its own-type to other-type sensitivity
    out << "The ratio is |cn|/|cp| of the stage gradient at the origin for an nnmos candidate and |cp|/|cn| for a "
           "ppmos candidate.\n\n";
    out << "| candidate | for | topology | own-to-other ratio |\n";
    out << "|---|---|---|---|\n";
    for (const auto* group : {&nnmos, &ppmos})
        for (const auto& candidate : *group)
            out << fmt::format("| {} | {} | {} | {} |\n", candidate.cell.name, candidate.cell.candidate,
                               candidate.cell.topology,
                               candidate.table ? format_ratio(own_to_other_ratio(*candidate.table, candidate.cell.candidate))
                                               : "not characterised");

    // Rank each pair of candidates within the five standard cells
    out << "\n";
    if (nnmos.empty() || ppmos.empty()) {
        out << fmt::format("The kit names no {} candidate, so no candidate pair is ranked.\n",
                           nnmos.empty() ? "nnmos" : "ppmos");
        return;
    }
    out << "Each pair is scaled and ranked in the set of the five standard cells and the two candidates.\n\n";
    out << "| nnmos | ppmos | N | scaled condition | rank | lowest of its set |\n";
    out << "|---|---|---|---|---|---|\n";
    for (const auto& first : nnmos)
        for (const auto& second : ppmos) {
            if (!first.table || !second.table) {
                std::string missing = !first.table ? first.cell.name : second.cell.name;
                if (!first.table && !second.table) missing += " and " + second.cell.name;
                out << fmt::format("| {} | {} | | not characterised ({}) | | |\n", first.cell.name, second.cell.name,
                                   missing);
                continue;
            }
            std::vector<PathCell> set = standard;
            set.push_back({*first.table, first.cell.inverting});
            set.push_back({*second.table, second.cell.inverting});
            Ranking ranking = rank_pairs(set);
            auto pair = std::find_if(ranking.pairs.begin(), ranking.pairs.end(), [&](const PairRank& item) {
                return item.first == first.cell.name && item.second == second.cell.name;
            });
            if (pair == ranking.pairs.end())
                throw std::logic_error(fmt::format("the ranking lacks ({}, {})", first.cell.name, second.cell.name));
            out << fmt::format("| {} | {} | {}, {} | {} | {} of {} | {} |\n", first.cell.name, second.cell.name,
                               pair->first_length, pair->second_length, format_condition(*pair),
                               pair->singular ? "singular" : std::to_string(pair->rank), ranking.pairs.size(),
                               pair->rank == 1 ? "yes" : "no");
        }
}

}  // namespace

RankOutput rank_kit(const Kit& kit, const std::string& corner, const fs::path& results) {
    kit.corner(corner);

    // Read the five standard cells, whose tables must all exist
    std::vector<PathCell> standard;
    for (const auto& name : standard_rank_cells()) standard.push_back(committed_cell(results, kit, corner, kit.cell(name)));

    // Add nnmos and ppmos where they are chosen
    std::vector<PathCell> set = standard;
    std::map<std::string, std::string> roles;
    std::vector<std::string> not_chosen;
    for (const auto& role : special_roles) {
        auto chosen = kit.chosen.find(role);
        if (chosen == kit.chosen.end()) {
            not_chosen.push_back(role);
            continue;
        }
        const MonitorCell& cell = kit.cell(chosen->second);
        set.push_back(committed_cell(results, kit, corner, cell));
        roles[cell.name] = role;
    }
    Ranking ranking = rank_pairs(set);

    // Write the report
    std::ostringstream report;
    report << "# Pair ranking on " << kit.name << "\n\n";
    report << fmt::format("Generated by `shift-lens rank --kit {} --corner {}` from the committed chain tables of {} "
                          "at {}.\n\n",
                          kit.name, corner, kit.name, corner);
    report << "Each path of a set is a chain of N - 1 stages of its cell, as in a ring of length N. N is chosen so "
              "that the path's largest delay change over the 25 sweep-grid points, taken from the simulated rows, "
              "comes nearest the change of the set's least sensitive cell at N = 161. N is odd for an inverting cell "
              "and never below 21, and a path more than 5 % off the target is a miss. Each row of the scaled S is "
              "N - 1 times the gradient of the cell's fitted stage surface at the origin, in ps per 40 mV. The "
              "unscaled condition number takes 160 stages of each cell, as the recovery gate does.\n\n";
    if (!not_chosen.empty())
        report << fmt::format("{} {} not chosen yet on {}, so the set holds {} cells.\n\n",
                              not_chosen.size() == 2 ? "nnmos and ppmos" : not_chosen.front(),
                              not_chosen.size() == 2 ? "are" : "is", kit.name, set.size());

    report << "| cell | run |\n|---|---|\n";
    for (const auto& cell : set) report << fmt::format("| {} | {} |\n", cell.table.cell, cell.table.run);

    report << "\n## Scaled lengths\n\n";
    report << fmt::format("The least sensitive cell is {}, and the target change is {:.2f} ps.\n\n",
                          ranking.scaling.least, ranking.scaling.target_ps);
    write_lengths(report, ranking.scaling, set, roles);

    report << "\n## Pairs\n\n";
    write_pairs(report, ranking);
    report << "\n";
    write_candidates(report, kit, results, corner, standard);

    // Collect the figures
    std::ostringstream figures;
    const PairRank& best = ranking.pairs.front();
    figures << fmt::format("best_pair = {},{}\n", best.first, best.second);
    figures << fmt::format("best_condition = {:.3f}\n", best.scaled_condition);
    for (const auto& cell : ranking.scaling.cells)
        if (cell.miss) figures << fmt::format("miss = {} {:+.2f}\n", cell.name, cell.error_percent);
    return {report.str(), figures.str()};
}

int rank_command(const std::string& kit_name, const std::string& corner, const fs::path& results,
                 const std::string& report_path, std::ostream& out) {
    RankOutput ranked = rank_kit(load_kit(kit_name, default_kits_dir()), corner, results);
    if (!report_path.empty()) write_text(report_path, ranked.report);
    out << ranked.report << "\n" << ranked.figures;
    return 0;
}

}  // namespace shiftlens
