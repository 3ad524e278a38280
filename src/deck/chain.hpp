// Chain decks at injected threshold shifts
#pragma once

#include "kit/kit.hpp"
#include "netlist/netlist.hpp"
#include "pool/pool.hpp"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace shiftlens {

struct ShiftPoint {
    double n_mv = 0.0;  // dVtn
    double p_mv = 0.0;  // dVtp
};

// ngspice settings that the tolerance study compares: the solver tolerances and the largest
// time step of the transient
struct Tolerance {
    std::string name;     // TOLERANCES-STEP, as default-1p
    std::string options;  // an .option line, empty for ngspice's defaults
    std::string step;     // maximum time step, as 1p
};
Tolerance tolerance(const std::string& name);  // default-1p, tight-5p and the like
std::vector<std::string> tolerance_names();
// The finest setting of the study (tight-1p). Zero-shift rings, whose laps are absolute delays
// held against measured ones, and the dies that stand in for silicon run at it.
Tolerance reference_tolerance();

// A chain of identical stages. The measured span runs from the input of stage `first`
// over `span` stages; the stages before it shape the input slew and the ones after it load it.
struct ChainShape {
    int stages = 8;
    int first = 3;
    int span = 4;
};

// The kit's cell file, read once a process
const SubcktLibrary& cell_library(const std::filesystem::path& file);

// One instance of a cell: the ring pin on input, the output pin on output, and the ties and
// supplies as the kit gives them, except for pins named in overrides
std::string stage_line(const Kit& kit, const MonitorCell& cell, const Subckt& original, const std::string& instance,
                       const std::string& subckt, const std::string& input, const std::string& output,
                       const std::map<std::string, std::string>& overrides = {});

// A time in seconds as a deck writes it
std::string spice_seconds(double value);

// The .spiceinit of every run on a kit: one thread, and the kit's OSDI files loaded the way its
// own .spiceinit loads them
std::string kit_spiceinit(const Kit& kit);

// One deck sweeping the points in one ngspice process by alterparam and reset
Job chain_job(const Kit& kit, const MonitorCell& cell, const std::string& corner,
              const std::vector<ShiftPoint>& points, const Tolerance& tolerance, const std::string& name,
              const ChainShape& shape = {});

// Stage delay in ps from one point's measurements: the mean of the rising and falling spans
// over the span's stage count
double stage_delay_ps(const PointValues& values, const ChainShape& shape = {});

}  // namespace shiftlens
