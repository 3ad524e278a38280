// Ring decks: monitor cells closed through the enable stage
#include "deck/ring.hpp"

#include "deck/template.hpp"

#include <fmt/format.h>

#include <cmath>
#include <map>

namespace shiftlens {

namespace {

const double release_s = 100e-12;
const double release_edge_s = 50e-12;
// The lap estimate comes from the chain tables, which were within 0.3 % of full rings
const double stop_margin = 1.1;

}  // namespace

int ring_inversions(const Kit& kit, const MonitorCell& cell, int length) {
    return (cell.inverting ? length - 1 : 0) + (kit.cell(kit.enable).inverting ? 1 : 0);
}

void check_ring(const Kit& kit, const MonitorCell& cell, const RingShape& shape) {
    if (shape.length < 3)
        throw RingError(fmt::format("a ring of {} on {} needs a length of at least 3, not {}", cell.name, kit.name,
                                    shape.length));
    if (shape.settle < 1 || shape.measured < 1)
        throw RingError(fmt::format("a ring of {} on {} needs at least one settling and one measured period", cell.name,
                                    kit.name));
    int inversions = ring_inversions(kit, cell, shape.length);
    if (inversions % 2 == 0)
        throw RingError(fmt::format("a ring of length {} of {} on {} holds {} inversions ({} cells and the enable), "
                                    "an even count, so it would latch; an inverting cell needs an odd length",
                                    shape.length, cell.name, kit.name, inversions, shape.length - 1));
}

std::string ring_measures(const std::string& node, double half_vdd, const RingShape& shape) {
    // Rise k opens period k. Fall 1 is the release itself, so fall k + 1 opens period k.
    int first = shape.settle + 1;
    int last = shape.settle + shape.measured + 1;
    std::string half = fmt::format("{:g}", half_vdd);
    return fmt::format(".meas tran periods_rise trig v({0}) val={1} rise={2} targ v({0}) val={1} rise={3}\n"
                       ".meas tran periods_fall trig v({0}) val={1} fall={4} targ v({0}) val={1} fall={5}",
                       node, half, first, last, first + 1, last + 1);
}

double ring_lap_ps(const PointValues& values, const RingShape& shape) {
    return (values.at("periods_rise") + values.at("periods_fall")) / (4.0 * shape.measured) * 1e12;
}

double ring_stop_seconds(double lap_estimate_ps, const RingShape& shape) {
    if (!std::isfinite(lap_estimate_ps) || lap_estimate_ps <= 0)
        throw RingError(fmt::format("a lap estimate of {} ps cannot size a ring run", lap_estimate_ps));
    // the last measured fall comes about 2 (settle + measured + 1) laps after the release
    double laps = 2.0 * (shape.settle + shape.measured + 1) + 1.0;
    double stop = release_s + release_edge_s + laps * lap_estimate_ps * 1e-12 * stop_margin;
    return std::ceil(stop / 1e-10 - 1e-9) * 1e-10;
}

Job ring_job(const Kit& kit, const MonitorCell& cell, const std::string& corner_name, const ShiftPoint& point,
             const Tolerance& tol, const std::string& name, double lap_estimate_ps, const RingShape& shape) {
    check_ring(kit, cell, shape);
    const Corner& corner = kit.corner(corner_name);
    const MonitorCell& enable = kit.cell(kit.enable);
    const Subckt& original = cell_library(cell.spice).get(cell.subckt);
    const Subckt& enable_original = cell_library(enable.spice).get(enable.subckt);
    std::string shifted = "shifted_" + cell.name;
    std::string enable_shifted = "shifted_" + enable.name;
    std::string subckts = write_gate_shift(original, shifted, kit.nmos, kit.pmos);
    if (enable.name != cell.name) subckts += "\n" + write_gate_shift(enable_original, enable_shifted, kit.nmos, kit.pmos);

    // enable stage: n(N-1) on its ring pin, en on its tied pin
    int cells = shape.length - 1;
    std::string enable_line =
        stage_line(kit, enable, enable_original, "Xen", enable_shifted, "n" + std::to_string(cells), "n0",
                   {{enable.ties.begin()->first, "en"}});

    // monitor cells: n(k-1) drives cell k, whose output is n(k)
    std::string stages;
    for (int k = 1; k <= cells; ++k)
        stages += stage_line(kit, cell, original, "Xs" + std::to_string(k), shifted, "n" + std::to_string(k - 1),
                             "n" + std::to_string(k)) +
                  "\n";

    std::map<std::string, std::string> values = {
        {"CELL", cell.subckt},
        {"KIT", kit.name},
        {"CORNER", corner_name},
        {"LENGTH", std::to_string(shape.length)},
        {"MODELS", ".lib \"" + kit.model_lib.string() + "\" " + corner.section},
        {"TEMP", fmt::format("{:g}", corner.temp)},
        {"DVTN", fmt::format("{:.6g}", point.n_mv * 1e-3)},
        {"DVTP", fmt::format("{:.6g}", point.p_mv * 1e-3)},
        {"OPTIONS", tol.options.empty() ? "* ngspice's default tolerances" : tol.options},
        {"SUBCKT", subckts},
        {"VDD", fmt::format("{:g}", corner.vdd)},
        {"RELEASE", spice_seconds(release_s)},
        {"RELEASE_END", spice_seconds(release_s + release_edge_s)},
        {"ENABLE", enable_line},
        {"STAGES", stages},
        {"STEP", tol.step},
        {"STOP", spice_seconds(ring_stop_seconds(lap_estimate_ps, shape))},
        {"MEASURES", ring_measures("n0", corner.vdd / 2, shape)},
    };

    Job job;
    job.name = name;
    job.deck = render(load_template("ring.sp"), values, "decks/ring.sp");
    job.spiceinit = kit_spiceinit(kit);
    job.measures = {"periods_rise", "periods_fall"};
    job.points = 1;
    return job;
}

}  // namespace shiftlens
