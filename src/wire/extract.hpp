// Magic extraction of wired stages
#pragma once

#include "kit/kit.hpp"
#include "pool/pool.hpp"
#include "wire/gate.hpp"
#include "wire/tech.hpp"

#include <filesystem>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace shiftlens {

struct StageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One layer and width of a stage file, with the lengths of the fit and of the comparison
struct StageLayer {
    std::string layer;
    double width_um = 0.0;
    std::vector<double> fit_um;
    std::vector<double> unseen_um;
    std::vector<double> listed_um;  // unseen lengths that miss, run and reported but left out of the figures
};

struct StageFile {
    std::filesystem::path file;
    std::string kit;
    std::string magicrc;     // relative to the PDK root
    std::string magic_tech;  // relative to the PDK root
    std::vector<std::string> layouts;  // the cells' layout files, relative to the PDK root, in the cache key
    std::string driver;      // short names of the kit file's cells
    std::string receiver;
    double transition_ps = 0.0;  // 20-80 % of the driver's input ramp
    std::string substrate;       // the substrate node Magic writes, tied to ground; may be empty
    std::vector<StageLayer> layers;
};

// Reads a stage file against the kit's layers and cells. An unknown layer or cell, a width under
// the layer's minimum, a length or transition that is not positive, fewer than two fit lengths, a
// length given twice in a list or in two lists, and a key that is missing or unknown is a
// StageError naming the file, the layer and the key.
StageFile read_stage_file(const std::filesystem::path& file, const WireTech& tech, const Kit& kit);

// One drawn stage
struct Stage {
    std::string name;  // LAYER_wWIDTH_LENGTH
    std::string layer;
    double width_um = 0.0;
    double length_um = 0.0;
    bool fit = false;     // a fit length, else an unseen one
    bool listed = false;  // an unseen length that stands in the pending list, out of the figures

    std::string use() const { return fit ? "fit" : listed ? "listed" : "unseen"; }
};
std::vector<Stage> stages_of(const StageFile& file);

// Elements of Magic's netlist of a stage, without a subcircuit wrapper
struct StageDevice {
    std::string name;
    std::vector<std::string> nodes;  // drain, gate, source, bulk
    std::string model;
};
struct StageElement {
    std::string name;
    std::string a, b;
    double value = 0.0;  // ohm or farad
    int line = 0;        // in the netlist's text, from 1
};
struct StageNetlist {
    std::vector<std::string> lines;
    std::vector<StageDevice> devices;
    std::vector<StageElement> resistors;
    std::vector<StageElement> capacitors;
};

// Reads Magic's netlist, with or without one .subckt wrapper. An element line that is not a
// 4-terminal subcircuit call, a resistor or a capacitor with a number, another control line, or a
// file without devices, is a StageError naming the stage and line.
StageNetlist parse_stage_netlist(const std::string& text, const std::string& stage);

// A SPICE number with an optional scale suffix (f p n u m k meg g t); false when it is not one
bool spice_number(const std::string& token, double& value);

// The wire in a stage's netlist. The wire's label node WIRE, at the wire's midpoint, carries the
// net's whole capacitance, and its two resistors are the two halves of the drawn wire with the vias
// and the pins' own paths to the nodes where the cells' devices join.
struct StageWire {
    double ohm = 0.0;    // the two resistors at WIRE
    double farad = 0.0;  // every capacitor at WIRE
    std::string driver_end;    // the far node of the resistor on the drivers' side
    std::string receiver_end;
    std::string probe;         // the receiver's nMOS gate, where delay and slew are measured
    std::vector<int> wire_lines;  // lines of the resistors and capacitors at WIRE, from 1
};

// A StageError naming the stage when WIRE has not exactly two resistors, when the far ends cannot be
// told apart by the devices joined to them, or when no nMOS of the kit has its gate on the wire
StageWire stage_wire(const StageNetlist& netlist, const std::string& stage, const std::vector<std::string>& nmos);

// A straight line by least squares, and the largest residual against the points
struct LineFit {
    double slope = 0.0;
    double intercept = 0.0;
    double worst_residual = 0.0;  // absolute
};
// A StageError for fewer than two distinct abscissae or sizes that differ
LineFit fit_line(const std::vector<double>& x, const std::vector<double>& y);

// Magic's run of one stage
struct Extraction {
    Stage stage;
    bool ok = false;
    bool cached = false;
    std::string error;
    std::string netlist;     // the text Magic wrote
    std::string key;         // its cache entry, magic/KEY.spice
    double seconds = 0.0;    // Magic's wall time, kept with a cached entry
    StageNetlist parsed;
    StageWire wire;
};

struct MagicSetup {
    const Kit* kit = nullptr;
    const StageFile* file = nullptr;
    std::filesystem::path magic_dir;  // the Tcl of the source tree
    std::filesystem::path work_dir;   // a run folder a stage
    std::filesystem::path cache_dir;  // entries under CACHE/magic/
    bool use_cache = true;
    std::string magic = "magic";
};

std::string magic_version(const std::string& magic = "magic");

// The cache key of a stage: its parameters, Magic's version, the project's Tcl, every file of the
// kit's Magic folder and the cells' layouts
std::string stage_cache_key(const MagicSetup& setup, const std::string& parameters, const std::string& version);

// Writes the stage's run.tcl, runs Magic in batch mode from the kit's magicrc and reads the netlist.
// A crash, a missing or empty netlist, an unreadable line or a wire without its resistors leaves the
// stage without a result, with the reason. Nothing is retried.
Extraction extract_stage(const MagicSetup& setup, const Stage& stage, const std::string& version);

// The magic/ folder of the source tree, or $SHIFTLENS_MAGIC where set
std::filesystem::path default_magic_dir();

// Per-unit figures of one layer and width, from its fit stages
struct LayerFit {
    StageLayer layer;
    bool ok = false;
    std::string error;
    LineFit ohm;    // ohm against um
    LineFit farad;  // farad against um
    double tech_ohm_per_um = 0.0;
    double tech_farad_per_um = 0.0;
};
LayerFit fit_layer(const StageLayer& layer, const std::vector<Extraction>& extractions, const WireTech& tech);

// The reduced stage's wire: the fitted line at the stage's length
double fitted_ohm(const LayerFit& fit, double length_um);
double fitted_farad(const LayerFit& fit, double length_um);

// One stage's circuits in a deck: Magic's netlist as written, the same with the wire's resistors and
// capacitors replaced by a ladder of the fitted figures, and the like
struct StageDeck {
    const Extraction* extraction = nullptr;
    std::vector<std::pair<std::string, std::string>> circuits;  // name and netlist
    double farad = 0.0;  // the largest capacitance of its circuits, which sizes the window
};

// One deck of stages side by side, each circuit wrapped with the input, the receiver's input, the
// labelled supplies and the substrate as ports. Its measurements end in _CIRCUIT_K for the stage's
// index K. A StageError names a stage whose netlist lacks its input or output, or holds a node
// without a DC path to the input, a supply or the substrate.
Job stages_job(const Kit& kit, const StageFile& file, const std::vector<StageDeck>& stages, const std::string& name);
// Magic's netlist as the deck takes it, its .subckt wrapper commented out
std::string deck_netlist(const StageNetlist& netlist);
std::string reduced_netlist(const Extraction& extraction, double wire_ohm, double wire_farad, int sections);

struct StageTimes {
    double fall_delay = 0.0, rise_delay = 0.0;  // receiver input's edge, from the driver input's 50 %
    double fall_slew = 0.0, rise_slew = 0.0;    // receiver input's 20-80 %
};
StageTimes stage_times(const PointValues& values, const std::string& circuit);

struct Comparison {
    Extraction extraction;
    bool ok = false;
    std::string error;
    int sections = 0;
    double wire_ohm = 0.0, wire_farad = 0.0;  // the ladder's
    StageTimes extracted, reduced;
    StageTimes distributed;  // Magic's netlist with its wire spread over distributed_sections
    std::string fit_miss;    // the fitted R or C against the extracted one past fit_limit_pct, else empty

    double fit_ohm_pct() const;    // the ladder's R against the two resistors at the label
    double fit_farad_pct() const;  // the ladder's C against the capacitors at the label

    double fall_delay_pct() const;
    double rise_delay_pct() const;
    double fall_slew_pct() const;
    double rise_slew_pct() const;
    double fall_lumping_pct() const;  // Magic's one-section wire against its distributed line
    double rise_lumping_pct() const;
};

// The ladder of a stage's own extracted R and C that shows the lumping of Magic's netlist
constexpr int distributed_sections = 64;
// The fitted R and C at an unseen length against the extracted ones, within the written ladder's own
// bound in the wire gate
constexpr double fit_limit_pct = 1.0;


struct ExtractedFigures {
    Worst delay, slew;
    int without_result = 0;  // stages of the fit and of the comparison
};

struct ExtractedRun {
    std::string kit;
    std::string run;
    std::string stage_file_name;
    std::string magic_version;
    const StageFile* file = nullptr;
    const WireTech* tech = nullptr;
    std::vector<Extraction> extractions;  // every stage, fit ones first
    std::vector<LayerFit> fits;
    std::vector<Comparison> comparisons;
};

ExtractedFigures extracted_figures(const ExtractedRun& run);
// The figures as the bench prints them, named as the extracted rows' figures without the bench's name
std::string extracted_lines(const ExtractedFigures& figures);
std::string extracted_report(const ExtractedRun& run, const ExtractedFigures& figures);
std::string extracted_csv(const ExtractedRun& run);

// The largest delay and slew errors of the specification's extracted rows (figures
// extracted.delay_error_pct and extracted.slew_error_pct); a StageError when the file or a row is missing
struct ExtractedLimits {
    double delay_pct = 0.0;
    double slew_pct = 0.0;
};
ExtractedLimits read_extracted_limits(const std::filesystem::path& file);

// What differs between the listed stages and the pending list's rows plan:magic:KIT:STAGE: a listed
// stage without its row, a row of no listed stage, and a listed stage that meets both limits
std::vector<std::string> listed_mismatches(const ExtractedRun& run, const std::string& pending_text,
                                           const ExtractedLimits& limits);

// Extracts every stage, fits each layer and runs the comparisons
ExtractedRun run_extracted(const Kit& kit, const WireTech& tech, const StageFile& file, const MagicSetup& setup,
                           Pool& pool);

}  // namespace shiftlens
