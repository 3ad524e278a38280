// Pair ranking command
#include "study/rank.hpp"

#include "kit/kit.hpp"
#include "report/output.hpp"
#include "study/scaling.hpp"
#include "study/sweep.hpp"
#include "study/table.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <fstream>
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

// A figure in mV, or the words for an infinite or undefined one
std::string format_mv(double value, const std::string& infinite, const std::string& undefined) {
    if (std::isnan(value)) return undefined;
    if (!std::isfinite(value)) return infinite;
    return fmt::format("{:.2f}", value);
}

std::string csv_mv(double value) { return std::isfinite(value) ? fmt::format("{:.4f}", value) : ""; }

std::string pending_phrase(const PairSweep& pair) {
    if (pair.singular) return fmt::format("singular at N = {}, {}", pair.first_length, pair.second_length);
    if (std::isfinite(pair.worst_mv))
        return fmt::format("worst-case error {:.2f} mV at N = {}, {}", pair.worst_mv, pair.first_length,
                           pair.second_length);
    return fmt::format("no estimate at {} of {} points under the worst case at N = {}, {}", pair.worst_no_estimate,
                       pair.points.size(), pair.first_length, pair.second_length);
}

std::string no_estimate_cell(double value, int points) {
    return std::isfinite(value) ? fmt::format("{:.2f}", value) : fmt::format("no estimate at {} points", points);
}

std::string ratio_cell(const PairSweep& pair) {
    return fmt::format("{:.2f}, {:.2f}", pair.change_ratios.at(0), pair.change_ratios.at(1));
}

std::string spread_cell(const PairSweep& pair) {
    std::string low = format_mv(pair.percentile_low_mv, "no estimate", "");
    std::string high = format_mv(pair.percentile_high_mv, "no estimate", "");
    return low == high ? low : low + " to " + high;
}

void write_sweep_row(std::ostream& out, const PairSweep& pair) {
    if (pair.singular) {
        out << fmt::format("| {} | ({}, {}) | {}, {} | singular | | {} | | | | | | |\n", pair.rank, pair.first,
                           pair.second, pair.first_length, pair.second_length, pair.message);
        return;
    }
    out << fmt::format("| {} | ({}, {}) | {}, {} | {:.3f} | {} | {} | {} | {} | {} | {} | {} | {} |\n", pair.rank,
                       pair.first, pair.second, pair.first_length, pair.second_length, pair.condition,
                       ratio_cell(pair), no_estimate_cell(pair.worst_mv, pair.worst_no_estimate), pair.worst_misses,
                       no_estimate_cell(pair.equal_mv, pair.equal_no_estimate),
                       format_mv(pair.draw_mean_mv, "", fmt::format("none ({} without an estimate)", pair.draw_no_estimate)),
                       format_mv(pair.draw_percentile_mv, "no estimate", ""), spread_cell(pair),
                       pair.misses_low == pair.misses_high
                           ? std::to_string(pair.draw_misses)
                           : fmt::format("{} ({} to {})", pair.draw_misses, pair.misses_low, pair.misses_high));
}

const char* sweep_header =
    "| rank | pair | N | condition | change over target | worst case (mV) | worst-case misses of 25 | worst case "
    "at equal change (mV) | draw mean (mV) | draw 95th percentile (mV) | 95th percentile over five seeds (mV) | "
    "draw misses of 5000 (over five seeds) |\n"
    "|---|---|---|---|---|---|---|---|---|---|---|---|\n";

// Place of a pair by a figure, 1 for the least, with the count of other pairs that tie with it
std::string place(const std::vector<PairSweep>& pairs, const PairSweep& pair, double (*figure)(const PairSweep&)) {
    if (pair.singular) return "singular";
    int place = 1, tied = 0;
    for (const auto& other : pairs) {
        if (other.singular || &other == &pair) continue;
        if (figure(other) < figure(pair)) ++place;
        if (figure(other) == figure(pair)) ++tied;
    }
    return tied ? fmt::format("{}, tied with {} more", place, tied) : std::to_string(place);
}

double draw_misses_of(const PairSweep& pair) { return pair.draw_misses; }
double equal_extended_of(const PairSweep& pair) { return pair.equal_extended_mv; }

std::string format_correlation(double value) {
    return std::isnan(value) ? std::string("undefined") : fmt::format("{:.3f}", value);
}

std::string sweep_report(const Kit& kit, const std::string& corner, const std::vector<PathCell>& set,
                         const Sweep& sweep, const std::vector<std::pair<std::string, std::string>>& gated) {
    std::ostringstream out;
    out << "# Sweep with tester error on " << kit.name << "\n\n";
    out << fmt::format("Generated by `shift-lens rank --kit {} --corner {}` from the committed chain tables of {} at "
                       "{}, with the draws' seed {}. The plots are drawn from the CSV files in `sweep/` by "
                       "`scripts/sweep-plots.sh {}`.\n\n",
                       kit.name, corner, kit.name, corner, sweep_seed, kit.name);
    out << "Each pair of the set is taken at the lengths that its stage-count scaling gives (the ranking report of "
           "the kit). A path of length N is a chain of N - 1 stages of its cell, and its delay at a grid point is N - 1 "
           "times the simulated stage delay at that point. Each of the 25 grid points (-40 to 40 mV in 20 mV steps) "
           "is estimated by the quadratic solve from its two path delays with a tester error added to each, as in "
           "section II-B of *On-die parameter extraction from path-delay measurements*. The worst case applies every "
           "sign combination of +/-31.25 ps, and the draws take 200 uniform errors in [-31.25, 31.25] ps a point, the "
           "same draws for every pair. A point's error is the larger of its two threshold errors. It misses when that "
           "error exceeds 10 mV or the solve gives no estimate, which includes an estimate outside the fitted range "
           "of +/-50 mV. The 95th percentile is the nearest rank, a draw without an estimate ranking above every "
           "error, and the mean is given only when every draw has an estimate. The spread of the 95th percentile "
           "over the seed and the next four is a score, not a gate.\n\n";
    out << "A path whose scaled length misses the target change (the ranking's misses, for instance at the floor of "
           "21 stages) carries more signal than the others. The worst case at equal change therefore multiplies each "
           "path's tester error by its change over the target, as if every path had the target change, and it is "
           "the figure that the plot and the rank correlation compare. Misses are judged at the scaled lengths.\n\n";

    out << "| cell | run |\n|---|---|\n";
    for (const auto& cell : set) out << fmt::format("| {} | {} |\n", cell.table.cell, cell.table.run);

    out << "\n## Pairs\n\n";
    out << sweep_header;
    for (const auto& pair : sweep.pairs) write_sweep_row(out, pair);

    // Sum up the misses
    size_t misses = 0;
    for (const auto& pair : sweep.pairs) misses += pair.miss() ? 1 : 0;
    out << fmt::format("\n{} of {} pairs miss the 10 mV bound at their scaled lengths.\n", misses, sweep.pairs.size());

    out << "\n## Condition number and error\n\n";
    out << fmt::format("![Worst-case error against condition number on {}](sweep/{}-condition.png)\n\n", kit.name,
                       kit.name);
    size_t correlated = 0;
    for (const auto& pair : sweep.pairs) correlated += pair.singular ? 0 : 1;
    out << fmt::format("Spearman's rank correlation between the condition number and the worst case at equal change "
                       "over the {} pairs that are not singular is {}. A worst case without an estimate ranks above "
                       "every error, more points without an estimate ranking higher, and ties share their average "
                       "rank. Counting the solve's converged estimates outside the fitted range instead, as the plot "
                       "does, it is {}. Those estimates extrapolate the fitted surfaces, and no simulation backs "
                       "them. Neither figure is gated.\n\n",
                       correlated, format_correlation(sweep.correlation),
                       format_correlation(sweep.extended_correlation));
    out << fmt::format("The reference found (nand4, nor3) and (nnmos, ppmos) the best pairs. Here they place as "
                       "follows of the {} pairs, 1 being the least error or the fewest misses.\n\n",
                       sweep.pairs.size());
    out << "| pair | rank by condition | place by draw misses | place by equal-change worst case counting estimates "
           "outside the range |\n|---|---|---|---|\n";
    for (const auto& pair : sweep.pairs)
        if (std::find_if(gated.begin(), gated.end(), [&](const auto& names) {
                return names.first == pair.first && names.second == pair.second;
            }) != gated.end())
            out << fmt::format("| ({}, {}) | {} | {} | {} |\n", pair.first, pair.second, pair.rank,
                               place(sweep.pairs, pair, draw_misses_of), place(sweep.pairs, pair, equal_extended_of));

    // Place the pairs of standard cells among themselves
    std::vector<const PairSweep*> standard;
    auto is_standard = [](const std::string& cell) {
        const auto& cells = standard_rank_cells();
        return std::find(cells.begin(), cells.end(), cell) != cells.end();
    };
    for (const auto& pair : sweep.pairs)
        if (!pair.singular && is_standard(pair.first) && is_standard(pair.second)) standard.push_back(&pair);
    if (!standard.empty()) {
        std::vector<double> counts;
        for (const auto* pair : standard) counts.push_back(pair->draw_misses);
        const PairSweep& least = *standard[least_index(counts)];
        out << fmt::format("\nAmong the {} pairs of the kit's standard cells alone, ({}, {}) has the fewest draw "
                           "misses, {} of {}.\n",
                           standard.size(), least.first, least.second, least.draw_misses, least.draws);
    }

    out << "\n## Gated pairs on longer paths\n\n";
    out << "The best-ranked pair, (nnmos, ppmos) and (nand4_1, nor3_1) are swept again with both stage counts (N - 1) "
           "multiplied by the factor that makes the longer one 160, the longest ring of the test chip, each length "
           "rounded to its cell's parity. Their change over the target grows by the same factor.\n\n";
    out << sweep_header;
    for (const auto& pair : sweep.longest) write_sweep_row(out, pair);

    out << "\n## Histograms\n\n";
    out << fmt::format("![Draw error histograms on {}](sweep/{}-histograms.png)\n\n", kit.name, kit.name);
    out << fmt::format("The bins of every pair are in `sweep/{}-histograms.csv`, and the pairs' figures in "
                       "`sweep/{}-pairs.csv`. Draws without an estimate are counted in the pairs file and not "
                       "binned.\n",
                       kit.name, kit.name);
    return out.str();
}

std::string sweep_pairs_csv(const Kit& kit, const Sweep& sweep) {
    std::ostringstream out;
    out << fmt::format("# Sweep with tester error on {}, written by shift-lens rank, seed {}\n", kit.name, sweep_seed);
    out << "pair,first,second,first_length,second_length,condition,rank,worst_estimated_mv,worst_no_estimate,"
           "worst_misses,draw_mean_mv,draw_p95_mv,draw_misses,draw_no_estimate,draws,equal_no_estimate,"
           "equal_extended_mv\n";
    for (const auto& pair : sweep.pairs) {
        if (pair.singular) continue;
        out << fmt::format("{},{},{},{},{},{:.4f},{},{},{},{},{},{},{},{},{},{},{}\n", pair.name(), pair.first,
                           pair.second, pair.first_length, pair.second_length, pair.condition, pair.rank,
                           csv_mv(pair.worst_estimated_mv), pair.worst_no_estimate, pair.worst_misses,
                           csv_mv(pair.draw_mean_mv), csv_mv(pair.draw_percentile_mv), pair.draw_misses,
                           pair.draw_no_estimate, pair.draws, pair.equal_no_estimate, csv_mv(pair.equal_extended_mv));
    }
    return out.str();
}

std::string sweep_histograms_csv(const Kit& kit, const Sweep& sweep) {
    std::ostringstream out;
    out << fmt::format("# Draw error histograms of the sweep with tester error on {}, written by shift-lens rank, "
                       "seed {}\n",
                       kit.name, sweep_seed);
    out << "pair,bin_low_mv,bin_high_mv,count\n";
    for (const auto& pair : sweep.pairs) {
        if (pair.singular) continue;
        const Histogram& bins = pair.histogram;
        for (size_t k = 0; k < bins.counts.size(); ++k)
            out << fmt::format("{},{:g},{:g},{}\n", pair.name(), double(k) * bins.width_mv,
                               double(k + 1) * bins.width_mv, bins.counts[k]);
    }
    return out.str();
}

}  // namespace

RankOutput rank_kit(const Kit& kit, const std::string& corner, const fs::path& results, int draws) {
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
    // Gate the best pair, nnmos with ppmos and the reference's first pair
    std::vector<std::pair<std::string, std::string>> gated;
    auto add_gated = [&](const std::string& first, const std::string& second) {
        for (const auto& names : gated)
            if ((names.first == first && names.second == second) || (names.first == second && names.second == first))
                return;
        gated.emplace_back(first, second);
    };
    {
        Ranking ranked = rank_pairs(set);
        add_gated(ranked.pairs.front().first, ranked.pairs.front().second);
    }
    if (roles.size() == 2) {
        const std::string& nnmos = kit.chosen.at("nnmos");
        const std::string& ppmos = kit.chosen.at("ppmos");
        add_gated(kit.cell(nnmos).name, kit.cell(ppmos).name);
    }
    add_gated("nand4_1", "nor3_1");
    Sweep sweep = sweep_set(set, gated, sweep_seed, draws);
    const Ranking& ranking = sweep.ranking;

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

    // Collect the sweep's figures and misses
    RankOutput output{report.str(), "", sweep_report(kit, corner, set, sweep, gated), sweep_pairs_csv(kit, sweep),
                      sweep_histograms_csv(kit, sweep), {}, {}};
    for (const auto& [name, value] : {std::make_pair("sweep_correlation", sweep.correlation),
                                      std::make_pair("sweep_extended_correlation", sweep.extended_correlation)})
        figures << fmt::format("{} = {}\n", name,
                               std::isnan(value) ? std::string("undefined") : fmt::format("{:.3f}", value));
    for (const auto& pair : sweep.pairs)
        if (pair.miss()) {
            output.sweep_misses.push_back(pair.name());
            output.pending_phrases.push_back(pending_phrase(pair));
            figures << fmt::format("sweep_miss = {} {}\n", pair.name(), pending_phrase(pair));
        }
    for (const auto& pair : sweep.longest)
        figures << fmt::format("sweep_longest = {} {}{}\n", pair.name(), pending_phrase(pair),
                               pair.miss() ? " (miss)" : "");
    output.figures = figures.str();
    return output;
}

namespace {

// The phrase stands in the text, not followed by a digit or a decimal point that would change its figure
bool states(const std::string& text, const std::string& phrase) {
    for (size_t at = text.find(phrase); at != std::string::npos; at = text.find(phrase, at + 1)) {
        size_t after = at + phrase.size();
        bool number_goes_on = after < text.size() && (std::isdigit(static_cast<unsigned char>(text[after])) ||
                                                      (text[after] == '.' && after + 1 < text.size() &&
                                                       std::isdigit(static_cast<unsigned char>(text[after + 1]))));
        if (!number_goes_on) return true;
    }
    return false;
}

}  // namespace

std::vector<std::string> sweep_pending_mismatches(const std::string& kit, const RankOutput& ranked,
                                                  const fs::path& pending) {
    std::ifstream in(pending);
    if (!in) throw TableError("cannot read the pending list " + pending.string());

    // Read the rows of this kit's sweep
    const std::string prefix = "plan:sweep:" + kit + ":";
    std::map<std::string, std::string> rows;
    std::vector<std::string> found;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] == '#' || line.rfind(prefix, 0) != 0) continue;
        std::istringstream words(line);
        std::string key;
        words >> key;
        std::string reason;
        std::getline(words, reason);
        reason.erase(0, reason.find_first_not_of(" \t"));
        if (reason.empty())
            throw TableError(fmt::format("{}:{}: the row {} gives no reason", pending.string(), number, key));
        std::string pair = key.substr(prefix.size());
        if (rows.count(pair))
            throw TableError(fmt::format("{}:{}: the row {} is given twice", pending.string(), number, key));
        rows[pair] = reason;
        found.push_back(pair);
    }

    // Compare them with the misses
    std::vector<std::string> mismatches;
    for (size_t k = 0; k < ranked.sweep_misses.size(); ++k) {
        const std::string& pair = ranked.sweep_misses[k];
        auto row = rows.find(pair);
        if (row == rows.end())
            mismatches.push_back(fmt::format("{} misses the sweep's bound ({}) but has no row {}{}", pair,
                                             ranked.pending_phrases[k], prefix, pair));
        else if (!states(row->second, ranked.pending_phrases[k]))
            mismatches.push_back(fmt::format("the row {}{} does not state '{}'", prefix, pair, ranked.pending_phrases[k]));
    }
    for (const auto& pair : found)
        if (std::find(ranked.sweep_misses.begin(), ranked.sweep_misses.end(), pair) == ranked.sweep_misses.end())
            mismatches.push_back(fmt::format("the row {}{} stands for a pair that does not miss", prefix, pair));
    return mismatches;
}

int rank_command(const std::string& kit_name, const std::string& corner, const fs::path& results,
                 const RankFiles& files, std::ostream& out) {
    RankOutput ranked = rank_kit(load_kit(kit_name, default_kits_dir()), corner, results, files.draws);
    if (!files.report.empty()) write_text(files.report, ranked.report);
    if (!files.sweep.empty()) {
        fs::create_directories(files.sweep / "sweep");
        write_text(files.sweep / ("sweep-" + kit_name + ".md"), ranked.sweep_report);
        write_text(files.sweep / "sweep" / (kit_name + "-pairs.csv"), ranked.sweep_pairs);
        write_text(files.sweep / "sweep" / (kit_name + "-histograms.csv"), ranked.sweep_histograms);
    }
    out << ranked.report << "\n" << ranked.figures;
    if (files.pending.empty()) return 0;

    // Hold the pending list to the sweep's misses
    auto mismatches = sweep_pending_mismatches(kit_name, ranked, files.pending);
    for (const auto& mismatch : mismatches) out << "pending: " << mismatch << "\n";
    out << fmt::format("pending: {} sweep misses, {} mismatches with {}\n", ranked.sweep_misses.size(),
                       mismatches.size(), files.pending.string());
    return mismatches.empty() ? 0 : 1;
}

}  // namespace shiftlens
