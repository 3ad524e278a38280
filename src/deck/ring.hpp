// Ring decks: monitor cells closed through the enable stage
#pragma once

#include "deck/chain.hpp"

#include <stdexcept>
#include <string>

namespace shiftlens {

struct RingError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A ring of length N holds N - 1 monitor cells and the enable stage. The period is measured over
// `measured` periods after `settle` periods, counted from the first rising edge at the enable
// stage's output.
struct RingShape {
    int length = 21;
    int settle = 1;
    int measured = 2;
};

// Inversions around the ring: one a monitor cell that inverts, and the enable
int ring_inversions(const Kit& kit, const MonitorCell& cell, int length);
// A RingError naming the cell, the length and the inversion count when the ring would latch, or
// when its length or counts are too small
void check_ring(const Kit& kit, const MonitorCell& cell, const RingShape& shape);

// Measurement lines of the periods at a node (periods_rise, periods_fall, each over `measured`
// periods), and the lap in ps from their values: half the mean period
std::string ring_measures(const std::string& node, double half_vdd, const RingShape& shape);
double ring_lap_ps(const PointValues& values, const RingShape& shape);

// Simulated time that holds the release, the settling and measured periods and a margin, from an
// estimate of the lap; rounded up to 0.1 ns so that a small change in the estimate keeps the deck
double ring_stop_seconds(double lap_estimate_ps, const RingShape& shape);

// One ring at one shift point. lap_estimate_ps sets only the simulated time.
Job ring_job(const Kit& kit, const MonitorCell& cell, const std::string& corner, const ShiftPoint& point,
             const Tolerance& tolerance, const std::string& name, double lap_estimate_ps, const RingShape& shape);

}  // namespace shiftlens
