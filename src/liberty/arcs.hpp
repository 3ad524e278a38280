// Arc, pin capacitance, energy and leakage decks
#pragma once

#include "deck/chain.hpp"
#include "kit/kit.hpp"
#include "liberty/reader.hpp"
#include "pool/pool.hpp"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace shiftlens {

struct ArcError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One table point, in seconds and farads
struct ArcPoint {
    double transition = 0;  // the input's transition as the library measures it
    double load = 0;
};

// What one point of an arc deck gives, in seconds, joules and farads. Energies are drawn from
// the supply over the output edge, less the leakage and, for a rising output, less the load's CV2.
struct ArcValues {
    double cell_rise = 0;
    double cell_fall = 0;
    double rise_transition = 0;
    double fall_transition = 0;
    double rise_energy = 0;
    double fall_energy = 0;
    double rise_capacitance = 0;  // charge into the pin over its rising edge, over the swing
    double fall_capacitance = 0;
};

// The library's measurement conditions: every threshold as a share of the supply, and the
// derate, all from the kit's Liberty header
struct Thresholds {
    double input_rise = 0.5;
    double input_fall = 0.5;
    double output_rise = 0.5;
    double output_fall = 0.5;
    double slew_lower_rise = 0.2;
    double slew_upper_rise = 0.8;
    double slew_lower_fall = 0.2;
    double slew_upper_fall = 0.8;
    double slew_derate = 1.0;
};
// A LibertyError when a threshold lies outside 0 to 100 %, a lower one is not below its upper
// one, or the derate is not positive
Thresholds thresholds(const LibertyHeader& header);

// The states of the other inputs under which the output follows pin, from the cell's function.
// An ArcError when there is none, or more than one (no such cell is characterised yet).
std::map<std::string, bool> side_state(const MonitorCell& cell, const std::string& pin);

// The seconds a ramp takes over the full swing when the library measures transition between
// its slew thresholds and scales it by the derate
double full_ramp_seconds(double transition, double lower, double upper, double derate);

// One deck sweeping points of one arc in one ngspice process, two runs a point. With a shift,
// the cell's devices are gate-shifted by it, as in the chain decks.
Job arc_job(const Kit& kit, const MonitorCell& cell, const std::string& pin, const std::string& corner,
            const Thresholds& levels, const std::vector<ArcPoint>& points, const std::string& name,
            const std::optional<ShiftPoint>& shift = std::nullopt);

// The input ramps of a point and the time the output is given to settle after each
struct ArcTiming {
    double ramp_rise = 0;
    double ramp_fall = 0;
    double settle = 0;
};
// settle_factor stretches the settling time for a cell whose last part of an edge is slow
ArcTiming arc_timing(const Thresholds& levels, const ArcPoint& point, double settle_factor = 1.0);

// The values of one point from its two runs, the input rising and the input falling, each from
// DC (runs 2 index and 2 index + 1 of its deck). An ArcError naming the deck, point and run when
// a measurement is missing or the output did not settle within 1 % of its rail.
ArcValues arc_values(const PointValues& rising_input, const PointValues& falling_input, const MonitorCell& cell,
                     const std::string& pin, double vdd, const Thresholds& levels, const ArcPoint& point,
                     const std::string& deck, int index);
// The same, with each run's output held to the cell's own DC level of the state it ends in
// (rising_end for the rising-input run), not to a rail: a ratioed cell settles short of its rail
ArcValues arc_values(const PointValues& rising_input, const PointValues& falling_input, const MonitorCell& cell,
                     const std::string& pin, double vdd, const Thresholds& levels, const ArcPoint& point,
                     const std::string& deck, int index, double rising_end, double falling_end);


// One deck holding every input state of a cell at DC
Job leakage_job(const Kit& kit, const MonitorCell& cell, const std::string& corner, const std::string& name);

// Leakage is taken at a gmin of 1e-15 S, from every source: the supply, and each input held
// high, whose gate current the SG13G2 devices draw
struct LeakageState {
    std::map<std::string, bool> inputs;
    double power = 0;         // W
    double output_level = 0;  // V
    bool expected = false;    // the output by the function
};

// The output's DC level in each state that an arc of pin ends in: first with pin high, then low.
// A std::invalid_argument when the states lack one.
std::pair<double, double> arc_end_levels(const std::vector<LeakageState>& states, const MonitorCell& cell,
                                         const std::string& pin);

// The states in input_vectors order. An ArcError naming the cell and the state when an output
// level is not within 10 % of the swing of the rail that the function gives.
std::vector<LeakageState> leakage_states(const std::vector<PointValues>& values, const MonitorCell& cell,
                                         double vdd, const std::string& deck);

}  // namespace shiftlens
