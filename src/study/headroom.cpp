// Transient headroom of nnmos and ppmos candidates
#include "study/headroom.hpp"

#include "deck/template.hpp"
#include "netlist/netlist.hpp"
#include "report/output.hpp"
#include "source_dir.hpp"
#include "study/characterise.hpp"
#include "study/table.hpp"

#include <fmt/format.h>
#include <fmt/ranges.h>

#include <algorithm>
#include <cmath>
#include <ctime>
#include <map>
#include <iostream>
#include <set>
#include <sstream>

namespace shiftlens {

namespace fs = std::filesystem;

namespace {

const double start_s = 100e-12;
const double edge_s = 50e-12;
const char* const sweep_step = "1m";

bool is_nnmos(const MonitorCell& candidate) { return own_type(candidate) == "nmos"; }

std::string where(const Kit& kit, const MonitorCell& candidate) {
    return fmt::format("candidate {} on kit {}", candidate.name, kit.name);
}

// Reads the candidate's own netlist afresh, so an edited file is never served from a cache
Subckt candidate_subckt(const Kit& kit, const MonitorCell& candidate) {
    if (candidate.spice.empty()) throw HeadroomError(where(kit, candidate) + " names no netlist");
    try {
        return SubcktLibrary::read(candidate.spice).get(candidate.subckt);
    } catch (const NetlistError& error) {
        throw HeadroomError(fmt::format("{}: {}", where(kit, candidate), error.what()));
    }
}

// The kit loader's own-cell rules, for a candidate that may not come from a kit file
void check_devices(const Kit& kit, const MonitorCell& candidate, const Subckt& cell) {
    try {
        check_own_cell(kit, candidate, cell);
    } catch (const KitError& error) {
        throw HeadroomError(fmt::format("{}: {}", where(kit, candidate), error.what()));
    }
}

// Removes the restoring devices, which check_devices has found in the netlist
Subckt without_restorer(const MonitorCell& candidate, const Subckt& cell) {
    std::set<std::string> removed;
    for (const auto& name : candidate.restorer) removed.insert(lower_case(name));
    Subckt stripped = cell;
    stripped.instances.clear();
    for (const auto& instance : cell.instances)
        if (removed.count(lower_case(instance.name)) == 0) stripped.instances.push_back(instance);
    return stripped;
}

std::string node(int index) { return "n" + std::to_string(index); }


double shift_mv(const MonitorCell& candidate, const std::string& type) {
    return own_type(candidate) == type ? headroom_shift_mv : 0.0;
}

}  // namespace

bool meets_headroom(double headroom_v) { return headroom_v >= headroom_limit_v; }

std::string own_type(const MonitorCell& candidate) {
    if (candidate.candidate == "nnmos") return "nmos";
    if (candidate.candidate == "ppmos") return "pmos";
    throw HeadroomError(fmt::format("cell {} is no nnmos or ppmos candidate (candidate = '{}')", candidate.name,
                                    candidate.candidate));
}

Job headroom_job(const Kit& kit, const MonitorCell& candidate, const Tolerance& tol, const HeadroomShape& shape) {
    const bool nnmos = is_nnmos(candidate);
    if (shape.stages < 5 || shape.measured < 4 || shape.measured >= shape.stages || !(shape.width_s > 0))
        throw HeadroomError(fmt::format("{}: a headroom chain of {} stages cannot measure stage {}; it needs at "
                                        "least 5 stages, three whole ones before the measured one and one after it",
                                        where(kit, candidate), shape.stages, shape.measured));
    const Corner& corner = kit.corner(headroom_corner);

    // Read the netlist and write both shifted copies
    const Subckt original = candidate_subckt(kit, candidate);
    check_devices(kit, candidate, original);
    const Subckt stripped = without_restorer(candidate, original);
    const std::string whole_name = "whole_" + candidate.name;
    const std::string stripped_name = "stripped_" + candidate.name;
    std::string whole_text, stripped_text;
    try {
        whole_text = write_gate_shift(original, whole_name, kit.nmos, kit.pmos);
        stripped_text = write_gate_shift(stripped, stripped_name, kit.nmos, kit.pmos);
    } catch (const NetlistError& error) {
        throw HeadroomError(fmt::format("{}: {}", where(kit, candidate), error.what()));
    }

    // Chain: n(k-1) drives stage k
    std::string stages;
    for (int k = 1; k <= shape.stages; ++k)
        stages += stage_line(kit, candidate, original, "Xs" + std::to_string(k),
                             k == shape.measured ? stripped_name : whole_name, node(k - 1), node(k)) +
                  "\n";

    const double half_period = shape.width_s + edge_s;
    const double period = 2 * half_period;
    const double dvtn_mv = shift_mv(candidate, "nmos");
    const double dvtp_mv = shift_mv(candidate, "pmos");
    const int m = shape.measured;
    std::map<std::string, std::string> values = {
        {"CELL", candidate.subckt},
        {"CANDIDATE", candidate.candidate},
        {"KIT", kit.name},
        {"CORNER", headroom_corner},
        {"DVTN_MV", fmt::format("{:g}", dvtn_mv)},
        {"DVTP_MV", fmt::format("{:g}", dvtp_mv)},
        {"MODELS", ".lib \"" + kit.model_lib.string() + "\" " + corner.section},
        {"TEMP", fmt::format("{:g}", corner.temp)},
        {"DVTN", fmt::format("{:g}", dvtn_mv * 1e-3)},
        {"DVTP", fmt::format("{:g}", dvtp_mv * 1e-3)},
        {"OPTIONS", tol.options.empty() ? "* ngspice's default tolerances" : tol.options},
        {"RESTORER", fmt::format("{}", fmt::join(candidate.restorer, " "))},
        {"WHOLE", whole_text},
        {"STRIPPED", stripped_text},
        {"VDD", fmt::format("{:g}", corner.vdd)},
        {"START", spice_seconds(start_s)},
        {"EDGE", spice_seconds(edge_s)},
        {"WIDTH", spice_seconds(shape.width_s)},
        {"PERIOD", spice_seconds(period)},
        {"SWEPT", stage_line(kit, candidate, original, "Xswept", whole_name, "sweep", "swept")},
        {"MEASURED", std::to_string(m)},
        {"STAGES", stages},
        {"SWEEP_STEP", sweep_step},
        {"STEP", tol.step},
        {"STOP", spice_seconds(start_s + 2.5 * period)},
        {"SENSE", nnmos ? "1" : "-1"},
        {"DELAY_IN", node(m - 2)},
        {"DELAY_OUT", node(m - 1)},
        {"HALF", fmt::format("{:g}", corner.vdd / 2)},
        {"WHOLE_IN", node(m - 3)},
        {"WHOLE_OUT", node(m - 2)},
        {"LAUNCH", nnmos ? "fall" : "rise"},
        {"OWN", nnmos ? "rise" : "fall"},
        {"RETURN", nnmos ? "rise" : "fall"},
        {"MEASURED_IN", node(m - 1)},
        {"MEASURED_OUT", node(m)},
        {"EXTREME", nnmos ? "max" : "min"},
    };

    Job job;
    job.name = fmt::format("{}/{}/{}/{}/headroom", kit.name, headroom_corner, candidate.name, tol.name);
    job.deck = render(load_template("headroom.sp"), values, "decks/headroom.sp");
    job.spiceinit = kit_spiceinit(kit);
    job.measures = {"sense", "vm",      "td_rise", "td_fall", "t_launch",  "t_end",     "start_level",
                    "reach", "crossed", "t_x",     "level",   "whole_end", "whole_t_x", "whole_level"};
    return job;
}

Headroom headroom_from(const JobResult& result) {
    const auto& points = result.values();
    auto fail = [&](const std::string& message) -> JobError {
        return JobError(fmt::format("deck {}: {}", result.name, message));
    };
    if (points.size() != 1) throw fail(fmt::format("{} points where the headroom deck has one", points.size()));
    const PointValues& values = points.front();
    auto value = [&](const std::string& name) {
        const auto found = values.find(name);
        if (found == values.end()) throw fail("measurement " + name + " is unset");
        if (!std::isfinite(found->second)) throw fail(fmt::format("measurement {} is {}", name, found->second));
        return found->second;
    };

    // Read the flags
    const double sense = value("sense");
    const double crossed = value("crossed");
    if (sense != 1 && sense != -1) throw fail(fmt::format("sense is {}, neither 1 nor -1", sense));
    if (crossed != 1 && crossed != 0) throw fail(fmt::format("crossed is {}, neither 1 nor 0", crossed));

    // Check the delay and the half period
    Headroom figures;
    figures.deck = result.name;
    figures.vm_v = value("vm");
    figures.td_rise_s = value("td_rise");
    figures.td_fall_s = value("td_fall");
    if (!(figures.vm_v > 0)) throw fail(fmt::format("the switching point is {} V", figures.vm_v));
    if (!(figures.td_rise_s > 0 && figures.td_fall_s > 0))
        throw fail(fmt::format("a stage delay is not positive (rise {} s, fall {} s)", figures.td_rise_s,
                               figures.td_fall_s));
    figures.td_s = (figures.td_rise_s + figures.td_fall_s) / 2;
    const double launch = value("t_launch");
    const double end = value("t_end");
    if (!(end > launch)) throw fail("the half period ends before it starts");
    if (sense * (value("start_level") - figures.vm_v) >= 0)
        throw fail("the measured output was already past Vm when its input launched the edge");

    // Take the level after one stage delay, or the farthest level of a miss
    const double reach = value("reach");
    if (crossed == 1) {
        const double crossing = value("t_x");
        if (!(crossing >= launch && crossing <= end)) throw fail("the crossing lies outside the half period");
        if (crossing + figures.td_s > end)
            throw fail("t_x + td lies past the half period, so the input has turned before the level is read");
        figures.crossing_s = crossing;
        figures.level_v = value("level");
    } else {
        if (sense * (reach - figures.vm_v) > 0) throw fail("the output passed Vm but the deck reports no crossing");
        figures.miss = true;
        figures.level_v = reach;
    }
    figures.headroom_v = sense * (figures.level_v - figures.vm_v);
    if (value("whole_t_x") + figures.td_s > value("whole_end"))
        throw fail("on the whole stage, t_x + td lies past the half period");
    figures.whole_level_v = value("whole_level");
    figures.whole_headroom_v = sense * (figures.whole_level_v - figures.vm_v);
    return figures;
}

std::string headroom_report(const Kit& kit, const std::vector<HeadroomRow>& rows, const Tolerance& tol,
                            const HeadroomShape& shape, const std::string& run) {
    const Corner& corner = kit.corner(headroom_corner);
    std::ostringstream text;
    text << fmt::format("# Headroom of the nnmos and ppmos candidates on {}\n\n", kit.name);
    text << fmt::format("Generated by `shift-lens headroom --kit {}` in the run \"{}\".\n\n", kit.name, run);
    text << "Each candidate drives a chain of its own stages from a ramp, with its own-type threshold raised by "
            "50 mV. One stage has its restoring devices removed, so its own-type edge (the rising output of an "
            "nnmos, the falling output of a ppmos) is carried by the own-type devices alone. The headroom is how "
            "far that output has passed the whole candidate's DC switching point Vm one stage delay td after it "
            "crossed Vm, and a candidate needs "
         << fmt::format("{:g} V", headroom_limit_v) << ".\n\n";

    text << "| candidate | own type | topology | Vm (V) | td (ps) | level at t_x + td (V) | headroom (V) | meets "
         << fmt::format("{:g} V", headroom_limit_v) << " | whole stage's headroom (V) |\n";
    text << "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& row : rows) {
        if (!row.failure.empty()) {
            text << fmt::format("| {} | {} | {} | run failed: {} |  |  |  |  |  |\n", row.candidate, row.own,
                                row.topology, row.failure);
            continue;
        }
        const Headroom& h = row.figures;
        const std::string level =
            h.miss ? fmt::format("never crosses Vm, farthest {:.4f}", h.level_v) : fmt::format("{:.4f}", h.level_v);
        text << fmt::format("| {} | {} | {} | {:.4f} | {:.1f} | {} | {:+.4f}{} | {} | {:+.4f} |\n", row.candidate,
                            row.own, row.topology, h.vm_v, h.td_s * 1e12, level, h.headroom_v, h.miss ? " (miss)" : "",
                            meets_headroom(h.headroom_v) ? "yes" : "no", h.whole_headroom_v);
    }

    std::vector<std::string> misses;
    for (const auto& row : rows)
        if (row.failure.empty() && !meets_headroom(row.figures.headroom_v))
            misses.push_back(fmt::format("{} ({:+.4f} V)", row.candidate, row.figures.headroom_v));
    text << "\n";
    if (misses.empty())
        text << "Every candidate meets the headroom.\n";
    else
        text << fmt::format("Candidates under {:g} V: {}.\n", headroom_limit_v, fmt::join(misses, ", "));

    text << "\n## Conditions\n\n";
    text << "| setting | value |\n|---|---|\n";
    text << fmt::format("| corner | {} (model section {}) |\n", headroom_corner, corner.section);
    text << fmt::format("| supply | {:g} V |\n", corner.vdd);
    text << fmt::format("| temperature | {:g} degC |\n", corner.temp);
    text << fmt::format("| own-type shift | +{:g} mV (dVtn for nnmos, dVtp for ppmos, the other 0) |\n",
                        headroom_shift_mv);
    text << fmt::format("| chain | {} stages, stage {} without its restorer, td from stage {} |\n", shape.stages,
                        shape.measured, shape.measured - 1);
    text << fmt::format("| input | {:g} ps edges, {:g} ns half period at the ramp |\n", edge_s * 1e12,
                        (shape.width_s + edge_s) * 1e9);
    text << fmt::format("| simulator setting | {} |\n", tol.name);

    text << "\n## Definition\n\n";
    text << "Vm is the input level at which the whole candidate's output equals its input on a DC sweep, and td is "
            "the mean of the rising and falling 50 % delays of the whole stage before the measured one, both in "
            "the same run. On the measured stage's own-type edge of the second input pulse, t_x is the time its "
            "output crosses Vm, and the headroom is V(out, t_x + td) - Vm for an nnmos candidate and "
            "Vm - V(out, t_x + td) for a ppmos one. The half period runs from the input's crossing of Vm that "
            "launches the edge to its return through Vm, and an output that never crosses Vm within it is a miss, "
            "reported as its farthest level less Vm. The last column gives the same figure for a whole "
            "stage of the same sense, two stages before the measured one.\n";
    return text.str();
}

int headroom_command(const std::string& kit_name, int jobs, const std::string& cache, const std::string& work,
                     bool use_cache, const std::string& report_path, const std::string& run, std::ostream& out) {
    const Kit kit = load_kit(kit_name, default_kits_dir());
    std::vector<const MonitorCell*> candidates;
    for (const auto& cell : kit.cells)
        if (!cell.candidate.empty()) candidates.push_back(&cell);
    if (candidates.empty()) throw HeadroomError(fmt::format("kit {} lists no nnmos or ppmos candidate", kit.name));
    const Tolerance tol = tolerance(read_settings(default_results_dir(), kit.name).tolerance);
    const HeadroomShape shape;

    // Render every deck first, so a bad netlist fails before anything runs
    std::vector<Job> decks;
    for (const auto* candidate : candidates) decks.push_back(headroom_job(kit, *candidate, tol, shape));

    PoolOptions options;
    options.jobs = jobs;
    options.cache_dir = cache;
    options.use_cache = use_cache;
    options.work_dir = work.empty() ? fs::path("build/runs") : fs::path(work);
    options.progress = &std::cerr;
    Pool pool(options);
    const std::string name = run_name(run, pool, "headroom run");
    const auto results = pool.run(decks);

    // Read each run; a failed one is printed, listed in the report and fails the command
    std::vector<HeadroomRow> rows;
    std::vector<std::string> failures;
    for (size_t k = 0; k < candidates.size(); ++k) {
        const MonitorCell& candidate = *candidates[k];
        HeadroomRow row{candidate.name, is_nnmos(candidate) ? "nMOS" : "pMOS", candidate.topology, {}, {}};
        try {
            row.figures = headroom_from(results[k]);
            out << fmt::format("headroom {} = {:.4f} V{}\n", candidate.name, row.figures.headroom_v,
                               row.figures.miss ? " (miss: never crosses Vm, farthest level less Vm)" : "");
        } catch (const JobError& error) {
            const std::string message = error.what();
            out << fmt::format("headroom {} failed: {}\n", candidate.name, message);
            row.failure = message.substr(0, message.find('\n'));
            failures.push_back(candidate.name);
        }
        rows.push_back(row);
    }

    const fs::path report =
        report_path.empty() ? source_dir() / "reports" / ("headroom-" + kit.name + ".md") : fs::path(report_path);
    write_text(report, headroom_report(kit, rows, tol, shape, name));
    out << "report written to " << report.string() << "\n";
    if (!failures.empty()) {
        out << fmt::format("the runs of {} failed\n", fmt::join(failures, ", "));
        return 1;
    }
    return 0;
}

}  // namespace shiftlens
