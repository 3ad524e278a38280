// The wire gate: reduced models against ngspice on the reference ladder
#include "wire/gate.hpp"

#include <fmt/format.h>

#include <cmath>
#include <map>

namespace shiftlens {

namespace {

double error_pct(double model, double reference) { return (model / reference - 1) * 100; }

std::string wire_key(const Segment& segment) {
    return fmt::format("{}_{:g}x{:g}", segment.layer, segment.width_um, segment.length_um);
}

std::string ps(double seconds) { return fmt::format("{:.4f}", seconds * 1e12); }
std::string pct(double value) { return fmt::format("{:+.3f}", value); }

}  // namespace

double SegmentResult::ladder_delay_pct() const { return error_pct(simulated.ladder_delay, simulated.reference_delay); }
double SegmentResult::ladder_slew_pct() const { return error_pct(simulated.ladder_slew, simulated.reference_slew); }
double SegmentResult::delay_pct() const { return error_pct(moment.delay_seconds, simulated.reference_delay); }
double SegmentResult::slew_pct() const { return error_pct(moment.slew_seconds, simulated.reference_slew); }
double SegmentResult::pi_near_pct() const { return error_pct(simulated.pi_near, simulated.reference_near); }

void Worst::take(double error_pct, const std::string& name) {
    const double size = std::abs(error_pct);
    if (!std::isfinite(size)) throw std::runtime_error(fmt::format("{}: an error figure is not finite", name));
    if (!any || size > pct) {
        any = true;
        pct = size;
        where = name;
    }
}

GateFigures gate_figures(const std::vector<SegmentResult>& results) {
    GateFigures figures;
    for (const auto& result : results) {
        const std::string& name = result.segment.name;
        if (!result.ok) {
            ++figures.without_result;
            continue;
        }
        figures.ladder.take(result.ladder_delay_pct(), name);
        figures.ladder.take(result.ladder_slew_pct(), name);
        figures.delay.take(result.delay_pct(), name);
        figures.slew.take(result.slew_pct(), name);
        if (result.pi_is_load) figures.pi.take(result.pi_near_pct(), name);
    }
    return figures;
}

std::vector<SegmentResult> run_gate(const std::string& kit, const WireTech& tech, const SegmentFile& segments, Pool& pool) {
    // Compute each segment's models from its own R and C
    std::vector<SegmentResult> results;
    for (const auto& segment : segments.segments) {
        const WireLayer& layer = tech.layer(segment.layer);
        SegmentResult result;
        result.segment = segment;
        result.wire_ohm = segment.wire_ohm(layer);
        result.wire_farad = segment.wire_farad(layer);
        result.driven = DrivenWire{result.wire_ohm, result.wire_farad, segment.driver.ohm, segment.load_ff * 1e-15,
                                   segment.driver.ramp_seconds()};
        result.elmore = elmore_seconds(result.driven);
        result.d2m = d2m_seconds(result.driven);
        result.poles = moment_matched(result.driven);
        result.moment = ramp_response(result.poles, result.driven.ramp_seconds);
        result.pi = pi_model(result.driven);
        result.pi_is_load = pi_is_load(result.driven);
        results.push_back(result);
    }

    // Size each wire once, at a step with no driver and no load
    std::map<std::string, std::size_t> sizing_index;
    std::vector<Job> sizing;
    for (const auto& result : results) {
        const std::string key = wire_key(result.segment);
        if (sizing_index.count(key)) continue;
        sizing_index[key] = sizing.size();
        sizing.push_back(sizing_job(kit, key, result.wire_ohm, result.wire_farad));
    }
    const auto sized = pool.run(sizing);
    for (auto& result : results) {
        const JobResult& run = sized[sizing_index.at(wire_key(result.segment))];
        if (!run.ok) {
            result.error = "sizing run failed: " + run.error;
            continue;
        }
        try {
            const auto errors = section_errors(run.points.at(0));
            result.sections = least_sections(errors);
            if (result.sections == 0)
                result.error = fmt::format("no ladder of up to {} sections is within {} % of the reference", most_sections,
                                           sizing_limit_pct);
            else
                result.sizing = errors[static_cast<std::size_t>(result.sections - 1)];
        } catch (const JobError& error) {
            result.error = std::string("sizing run: ") + error.what();
        }
    }

    // Run each sized segment behind its driver
    std::vector<Job> jobs;
    std::vector<std::size_t> owners;
    for (std::size_t k = 0; k < results.size(); ++k) {
        if (results[k].sections == 0) continue;
        const auto& result = results[k];
        jobs.push_back(segment_job(kit, result.segment, result.wire_ohm, result.wire_farad, result.sections, result.pi));
        owners.push_back(k);
    }
    const auto runs = pool.run(jobs);
    for (std::size_t j = 0; j < runs.size(); ++j) {
        auto& result = results[owners[j]];
        if (!runs[j].ok) {
            result.error = "segment run failed: " + runs[j].error;
            continue;
        }
        try {
            result.simulated = segment_values(runs[j].points.at(0));
            result.ok = true;
        } catch (const JobError& error) {
            result.error = std::string("segment run: ") + error.what();
        }
    }
    return results;
}

std::string gate_lines(const GateFigures& figures) {
    std::string text;
    if (figures.ladder.any) text += fmt::format("ladder_error_pct = {:.6f}\n", figures.ladder.pct);
    if (figures.delay.any) text += fmt::format("delay_error_pct = {:.6f}\n", figures.delay.pct);
    if (figures.slew.any) text += fmt::format("slew_error_pct = {:.6f}\n", figures.slew.pct);
    if (figures.pi.any) text += fmt::format("pi_delay_error_pct = {:.6f}\n", figures.pi.pct);
    text += fmt::format("segments_without_result = {}\n", figures.without_result);
    return text;
}

std::string gate_report(const GateRun& run) {
    const WireTech& tech = *run.tech;
    const bool from_itf = !tech.itf.empty();
    std::string text = fmt::format("# Wire models on {}\n\n", run.kit);
    text += fmt::format("Run: {}, written by `shift-lens wires --kit {}` from the segments of `{}`.\n\n", run.run,
                        run.kit, run.segments_name);

    // Layers
    text += "Each segment's resistance and capacitance come from the kit's typical tech files, read where "
            "they lie under `$PDK_ROOT`. Per unit length, R is the sheet resistance over the width and C is "
            "CPERSQDIST times the width plus twice EDGECAPACITANCE.\n\n";
    text += fmt::format("Capacitance and minimum width: `{}`.\n", tech.tech_lef);
    if (from_itf)
        text += fmt::format("Sheet resistance: `{}` (RPSQ). The tech LEF's RPERSQ, the high-resistance values, is "
                            "given for comparison and not used.\n\n", tech.itf);
    else
        text += fmt::format("Sheet resistance: `{}` (RESISTANCE RPERSQ).\n\n", tech.tech_lef);
    text += from_itf ? "| layer | min width (um) | sheet (ohm/sq) | line | tech LEF RPERSQ (ohm/sq) | CPERSQDIST (pF/um2) | "
                       "line | EDGECAPACITANCE (pF/um) | line | R at min width (ohm/um) | C at min width (aF/um) |\n"
                       "|---|---|---|---|---|---|---|---|---|---|---|\n"
                     : "| layer | min width (um) | sheet (ohm/sq) | line | CPERSQDIST (pF/um2) | line | "
                       "EDGECAPACITANCE (pF/um) | line | R at min width (ohm/um) | C at min width (aF/um) |\n"
                       "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& layer : tech.layers) {
        text += fmt::format("| {} | {:g} | {:g} | {} ", layer.name, layer.min_width_um, layer.sheet_ohm, layer.sheet_from.line);
        if (from_itf) text += fmt::format("| {:g} ", layer.lef_sheet_ohm);
        text += fmt::format("| {:g} | {} | {:g} | {} | {:.5g} | {:.4g} |\n", layer.cpersq_pf_um2, layer.cpersq_from.line,
                            layer.edge_pf_um, layer.edge_from.line, layer.ohm_per_um(layer.min_width_um),
                            layer.pf_per_um(layer.min_width_um) * 1e6);
    }

    // Figures
    const GateFigures figures = gate_figures(run.results);
    auto row = [](const char* name, const Worst& worst) {
        return worst.any ? fmt::format("| {} | {:.3f} | {} |\n", name, worst.pct, worst.where)
                         : fmt::format("| {} | no segment | |\n", name);
    };
    text += "\n## Figures\n\nThe reference is ngspice on the 1000-section ladder of the same segment behind the "
            "same driver into the same load. Signoff holds these figures to `signoff/" + run.kit +
            ".wires.limits.toml`.\n\n| figure | largest error (%) | segment |\n|---|---|---|\n";
    text += row("written ladder, far-end delay and slew", figures.ladder);
    text += row("moment-matched far-end delay", figures.delay);
    text += row("moment-matched far-end slew", figures.slew);
    text += row("delay at the driver's output into the pi, where the pi is the load", figures.pi);
    text += fmt::format("\nSegments without a result: {}.\n", figures.without_result);
    for (const auto& result : run.results)
        if (!result.ok) text += fmt::format("- {}: {}\n", result.segment.name, result.error);

    // Segments
    text += "\n## Segments\n\nN is the least section count whose far-end delay and slew at a step with no driver "
            "and no load are within 0.5 % of the 1000-section ladder's (its errors there are given). The order is "
            "that of the moment-matched model (2 poles, or 1 where a pole was not real and negative). The load is "
            "what a driver of the segment sees: the pi where the wire's resistance is at most the driver's, else "
            "the written ladder.\n\n"
            "| segment | layer | width (um) | length (um) | R (ohm) | C (fF) | driver (ohm, ps) | load (fF) | N | "
            "N's delay, slew error at the step (%) | order | load |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& result : run.results) {
        const Segment& segment = result.segment;
        text += fmt::format("| {} | {} | {:g} | {:g} | {:.2f} | {:.3f} | {:g}, {:g} | {:g} | {} | {} | {} | {} |\n",
                            segment.name, segment.layer, segment.width_um, segment.length_um, result.wire_ohm,
                            result.wire_farad * 1e15, segment.driver.ohm, segment.driver.transition_ps, segment.load_ff,
                            result.sections ? std::to_string(result.sections) : "none",
                            result.sections ? pct(result.sizing.delay_pct) + ", " + pct(result.sizing.slew_pct) : "",
                            result.poles.order, result.pi_is_load ? "pi" : "ladder");
    }

    // Far end
    text += "\n## Far end\n\nDelays run from the source ramp's 50 % point to the far end's 50 % point; slews are "
            "20-80 %. Elmore and D2M are step-input metrics, given beside the ramp-input delay for comparison and "
            "not gated. Errors are against the 1000-section ladder.\n\n"
            "| segment | ngspice delay (ps) | Elmore (ps) | D2M (ps) | moment-matched (ps) | error (%) | "
            "ngspice slew (ps) | moment-matched (ps) | error (%) | written ladder delay, slew error (%) |\n"
            "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& result : run.results) {
        if (!result.ok) continue;
        text += fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {} | {}, {} |\n", result.segment.name,
                            ps(result.simulated.reference_delay), ps(result.elmore), ps(result.d2m),
                            ps(result.moment.delay_seconds), pct(result.delay_pct()), ps(result.simulated.reference_slew),
                            ps(result.moment.slew_seconds), pct(result.slew_pct()), pct(result.ladder_delay_pct()),
                            pct(result.ladder_slew_pct()));
    }

    // Driver's output
    text += "\n## Driver's output\n\nThe 50 % delay at the driver's output into the O'Brien-Savarino pi and into the "
            "1000-section ladder. Only segments whose pi is the load are gated; the others are given to show "
            "why the pi is not their load.\n\n"
            "| segment | wire / driver resistance | pi near (fF) | pi R (ohm) | pi far (fF) | ladder (ps) | pi (ps) | error (%) | gated |\n"
            "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& result : run.results) {
        if (!result.ok) continue;
        text += fmt::format("| {} | {:.4g} | {:.4f} | {:.3f} | {:.4f} | {} | {} | {} | {} |\n", result.segment.name,
                            result.wire_ohm / result.segment.driver.ohm, result.pi.near_farad * 1e15, result.pi.ohm,
                            result.pi.far_farad * 1e15, ps(result.simulated.reference_near), ps(result.simulated.pi_near),
                            pct(result.pi_near_pct()), result.pi_is_load ? "yes" : "no");
    }
    return text;
}

std::string gate_csv(const GateRun& run) {
    std::string text = fmt::format("# Wire gate of {}, written by shift-lens wires\n# run: {}\n", run.kit, run.run);
    text += "segment,layer,width_um,length_um,wire_ohm,wire_ff,driver_ohm,transition_ps,load_ff,sections,order,load,"
            "elmore_ps,d2m_ps,reference_delay_ps,moment_delay_ps,delay_error_pct,reference_slew_ps,moment_slew_ps,"
            "slew_error_pct,ladder_delay_error_pct,ladder_slew_error_pct,reference_near_ps,pi_near_ps,pi_near_error_pct\n";
    for (const auto& result : run.results) {
        const Segment& segment = result.segment;
        text += fmt::format("{},{},{:g},{:g},{:.6g},{:.6g},{:g},{:g},{:g},{},{},{},{:.6g},{:.6g},", segment.name,
                            segment.layer, segment.width_um, segment.length_um, result.wire_ohm, result.wire_farad * 1e15,
                            segment.driver.ohm, segment.driver.transition_ps, segment.load_ff, result.sections,
                            result.poles.order, result.pi_is_load ? "pi" : "ladder", result.elmore * 1e12,
                            result.d2m * 1e12);
        if (result.ok)
            text += fmt::format("{:.6g},{:.6g},{:.4f},{:.6g},{:.6g},{:.4f},{:.4f},{:.4f},{:.6g},{:.6g},{:.4f}\n",
                                result.simulated.reference_delay * 1e12, result.moment.delay_seconds * 1e12,
                                result.delay_pct(), result.simulated.reference_slew * 1e12,
                                result.moment.slew_seconds * 1e12, result.slew_pct(), result.ladder_delay_pct(),
                                result.ladder_slew_pct(), result.simulated.reference_near * 1e12,
                                result.simulated.pi_near * 1e12, result.pi_near_pct());
        else
            text += ",,,,,,,,,,\n";
    }
    return text;
}

}  // namespace shiftlens
