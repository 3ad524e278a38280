// The wire gate: reduced models against ngspice on the reference ladder
#pragma once

#include "pool/pool.hpp"
#include "wire/decks.hpp"
#include "wire/reduce.hpp"
#include "wire/segments.hpp"
#include "wire/tech.hpp"

#include <string>
#include <vector>

namespace shiftlens {

struct SegmentResult {
    Segment segment;
    double wire_ohm = 0.0;
    double wire_farad = 0.0;
    DrivenWire driven;

    // Models from the segment's own R and C
    double elmore = 0.0;
    double d2m = 0.0;
    PoleModel poles;
    FarEnd moment;
    PiModel pi;
    bool pi_is_load = false;

    // ngspice: the sizing of the segment's wire and its own run
    int sections = 0;
    SectionErrors sizing;     // the chosen count's errors at the sizing step
    bool ok = false;
    std::string error;        // why there is no result
    SegmentValues simulated;

    double ladder_delay_pct() const;
    double ladder_slew_pct() const;
    double delay_pct() const;   // moment-matched against the reference ladder
    double slew_pct() const;
    double pi_near_pct() const; // driver's output into the pi against into the reference ladder
};

// The largest absolute error of a row and the segment that gave it; the first of equal ones is kept
struct Worst {
    bool any = false;
    double pct = 0.0;  // absolute
    std::string where;  // the segment or stage, and its edge where it has one

    void take(double error_pct, const std::string& name);
};

struct GateFigures {
    Worst ladder, delay, slew, pi;
    int without_result = 0;
};

GateFigures gate_figures(const std::vector<SegmentResult>& results);

// Sizes each wire of the file once, runs every segment and computes its models. A failed run or a
// missing measurement leaves that segment without a result, with its reason.
std::vector<SegmentResult> run_gate(const std::string& kit, const WireTech& tech, const SegmentFile& segments, Pool& pool);

// The figures as the bench prints them ("name = value" lines; a row with no segment prints nothing)
std::string gate_lines(const GateFigures& figures);

struct GateRun {
    std::string kit;
    std::string run;
    const WireTech* tech = nullptr;
    const SegmentFile* segments = nullptr;
    std::string segments_name;  // the segment file as the report names it
    std::vector<SegmentResult> results;
};
std::string gate_report(const GateRun& run);
std::string gate_csv(const GateRun& run);

}  // namespace shiftlens
