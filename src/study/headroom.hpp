// Transient headroom of nnmos and ppmos candidates
#pragma once

#include "deck/chain.hpp"
#include "kit/kit.hpp"
#include "pool/pool.hpp"

#include <iosfwd>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace shiftlens {

struct HeadroomError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The own-type device must carry its edge this far past the next stage's switching point
constexpr double headroom_limit_v = 0.2;
// The own-type threshold shift of the run, the edge of the fitted range
constexpr double headroom_shift_mv = 50.0;
constexpr const char* headroom_corner = "ss";

// Keeps a headroom of at least headroom_limit_v
bool meets_headroom(double headroom_v);

// The chain of the headroom deck. The stage delay comes from stage measured - 1 and the whole
// reference from stage measured - 2, so every one of them is driven by a whole stage.
struct HeadroomShape {
    int stages = 7;
    int measured = 5;
    double width_s = 10e-9;  // flat top and bottom of the input pulse, so a half period is this plus one edge
};

// The candidate's own type: nmos for nnmos, pmos for ppmos; a HeadroomError for any other cell
std::string own_type(const MonitorCell& candidate);

// A deck named KIT/ss/CELL/TOLERANCE/headroom at the slow corner and the own-type shift. A
// missing or unreadable netlist, a device outside the kit's standard-cell types, and a restorer
// that the netlist lacks or that is of the own type are HeadroomErrors naming them.
Job headroom_job(const Kit& kit, const MonitorCell& candidate, const Tolerance& tolerance,
                 const HeadroomShape& shape = {});

struct Headroom {
    std::string deck;
    double vm_v = 0.0;                 // the whole candidate's DC switching point
    double td_s = 0.0;                 // the whole candidate's stage delay, mean of rise and fall
    double td_rise_s = 0.0;
    double td_fall_s = 0.0;
    std::optional<double> crossing_s;  // t_x, when the measured output crosses Vm; none on a miss
    double level_v = 0.0;              // V(out, t_x + td), or the farthest level reached on a miss
    double headroom_v = 0.0;           // past Vm in the edge's direction; negative on a miss
    bool miss = false;
    double whole_level_v = 0.0;        // the same level on a whole stage of the measured sense
    double whole_headroom_v = 0.0;
};

// A failed run, an unset measurement or values that contradict each other are JobErrors naming
// the deck
Headroom headroom_from(const JobResult& result);

// Runs every candidate of the kit and writes reports/headroom-KIT.md (or report_path), a failed
// run listed as such. Prints one line a candidate and returns 1 when a run failed; a kit without
// candidates and a netlist that cannot be rendered are HeadroomErrors before anything runs.
int headroom_command(const std::string& kit_name, int jobs, const std::string& cache, const std::string& work,
                     bool use_cache, const std::string& report_path, const std::string& run, std::ostream& out);

struct HeadroomRow {
    std::string candidate;
    std::string own;       // nMOS or pMOS
    std::string topology;
    Headroom figures;
    std::string failure;  // the first line of a failed run's error, else empty
};

std::string headroom_report(const Kit& kit, const std::vector<HeadroomRow>& rows, const Tolerance& tolerance,
                            const HeadroomShape& shape, const std::string& run);

}  // namespace shiftlens
