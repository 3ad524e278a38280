// Arc, pin capacitance, energy and leakage decks
#include "liberty/arcs.hpp"

#include "deck/template.hpp"
#include "logic/function.hpp"
#include "netlist/netlist.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <tuple>

namespace shiftlens {

namespace {

const double first_edge_s = 50e-12;
// The output settles within its run for the kits' slowest tables (SG13G2 nor3_1 at 0.3 pF rises
// with a 20-80 % time near 3.8 ns, about 2.7 ns a time constant)
const double settle_base_s = 0.5e-9;
const double settle_per_farad = 80e-9 / 1e-12;
// Each run's largest time step is its length over this count
const double steps_a_run = 200;
// ngspice's default gmin of 1e-12 S puts about 2 pW a node in the supply current, more than a
// sky130 cell's own leakage in some states
const double leakage_gmin = 1e-15;

std::string volts(double value) { return fmt::format("{:.6g}", value); }

// The subcircuit as the kit gives it, or gate-shifted
std::string cell_subckt(const Kit& kit, const MonitorCell& cell, const std::optional<ShiftPoint>& shift,
                        std::string& instance_of) {
    const Subckt& original = cell_library(cell.spice).get(cell.subckt);
    if (!shift) {
        instance_of = original.name;
        return write_subckt(original);
    }
    instance_of = "shifted_" + cell.name;
    return write_gate_shift(original, instance_of, kit.nmos, kit.pmos);
}

std::map<std::string, std::string> common_values(const Kit& kit, const MonitorCell& cell, const std::string& corner_name,
                                                 const Corner& corner) {
    return {
        {"CELL", cell.subckt},
        {"KIT", kit.name},
        {"CORNER", corner_name},
        {"MODELS", ".lib \"" + kit.model_lib.string() + "\" " + corner.section},
        {"TEMP", fmt::format("{:g}", corner.temp)},
        {"VDD", fmt::format("{:g}", corner.vdd)},
    };
}

}  // namespace

Thresholds thresholds(const LibertyHeader& header) {
    auto share = [&](double percent, const char* attribute) {
        if (!(percent > 0 && percent < 100))
            throw LibertyError(fmt::format("library {}: {} is {} %, outside 0 to 100 %", header.library, attribute,
                                           percent));
        return percent / 100.0;
    };
    Thresholds levels;
    levels.input_rise = share(header.input_threshold_pct_rise, "input_threshold_pct_rise");
    levels.input_fall = share(header.input_threshold_pct_fall, "input_threshold_pct_fall");
    levels.output_rise = share(header.output_threshold_pct_rise, "output_threshold_pct_rise");
    levels.output_fall = share(header.output_threshold_pct_fall, "output_threshold_pct_fall");
    levels.slew_lower_rise = share(header.slew_lower_threshold_pct_rise, "slew_lower_threshold_pct_rise");
    levels.slew_upper_rise = share(header.slew_upper_threshold_pct_rise, "slew_upper_threshold_pct_rise");
    levels.slew_lower_fall = share(header.slew_lower_threshold_pct_fall, "slew_lower_threshold_pct_fall");
    levels.slew_upper_fall = share(header.slew_upper_threshold_pct_fall, "slew_upper_threshold_pct_fall");
    if (levels.slew_lower_rise >= levels.slew_upper_rise || levels.slew_lower_fall >= levels.slew_upper_fall)
        throw LibertyError(fmt::format("library {}: a lower slew threshold is not below its upper one (rise {} to {} %, "
                                       "fall {} to {} %)",
                                       header.library, header.slew_lower_threshold_pct_rise,
                                       header.slew_upper_threshold_pct_rise, header.slew_lower_threshold_pct_fall,
                                       header.slew_upper_threshold_pct_fall));
    if (!(header.slew_derate_from_library > 0))
        throw LibertyError(fmt::format("library {}: slew_derate_from_library is {}, not positive", header.library,
                                       header.slew_derate_from_library));
    levels.slew_derate = header.slew_derate_from_library;
    return levels;
}

std::map<std::string, bool> side_state(const MonitorCell& cell, const std::string& pin) {
    const auto states = sensitizing_states(BoolFunction::parse(cell.function), cell.inputs, pin);
    if (states.size() != 1)
        throw ArcError(fmt::format("pin {} of {} has {} side states under function {}; only cells with exactly one "
                                   "are characterised",
                                   pin, cell.subckt, states.size(), cell.function));
    return states.front();
}

double full_ramp_seconds(double transition, double lower, double upper, double derate) {
    if (!(transition > 0) || !(upper > lower) || !(derate > 0))
        throw ArcError(fmt::format("no ramp for a transition of {} s between {} and {} with derate {}", transition,
                                   lower, upper, derate));
    return transition / derate / (upper - lower);
}

ArcTiming arc_timing(const Thresholds& levels, const ArcPoint& point, double settle_factor) {
    ArcTiming timing;
    timing.ramp_rise =
        full_ramp_seconds(point.transition, levels.slew_lower_rise, levels.slew_upper_rise, levels.slew_derate);
    timing.ramp_fall =
        full_ramp_seconds(point.transition, levels.slew_lower_fall, levels.slew_upper_fall, levels.slew_derate);
    timing.settle = std::max(timing.ramp_rise, timing.ramp_fall) +
                    settle_factor * (settle_base_s + settle_per_farad * point.load);
    return timing;
}

Job arc_job(const Kit& kit, const MonitorCell& cell, const std::string& pin, const std::string& corner_name,
            const Thresholds& levels, const std::vector<ArcPoint>& points, const std::string& name,
            const std::optional<ShiftPoint>& shift) {
    if (points.empty()) throw ArcError("arc deck " + name + " has no points");
    const Corner& corner = kit.corner(corner_name);
    const double vdd = corner.vdd;
    const Sense sense = timing_sense(BoolFunction::parse(cell.function), cell.inputs, pin);
    if (sense == Sense::Non) throw ArcError(fmt::format("pin {} of {} is not unate", pin, cell.subckt));
    const bool inverting = sense == Sense::Negative;

    // cell: the pin on the ramp, every other input at its side level
    std::string instance_of;
    const std::string subckt = cell_subckt(kit, cell, shift, instance_of);
    std::map<std::string, std::string> overrides;
    for (const auto& [input, high] : side_state(cell, pin)) overrides[input] = high ? "vdd" : "0";
    overrides[pin] = "pin";
    const Subckt& original = cell_library(cell.spice).get(cell.subckt);
    const std::string dut = stage_line(kit, cell, original, "Xdut", instance_of, "pin", "out", overrides);

    // the output's transition runs from the first slew threshold it crosses to the second
    auto slew_levels = [&](bool output_rises) {
        return output_rises ? std::pair{levels.slew_lower_rise, levels.slew_upper_rise}
                            : std::pair{levels.slew_upper_fall, levels.slew_lower_fall};
    };

    // two runs a point, each from DC: the input rising, then the input falling
    std::string control;
    for (size_t k = 0; k < points.size(); ++k) {
        const ArcPoint& point = points[k];
        if (!(point.transition > 0) || !(point.load > 0))
            throw ArcError(fmt::format("arc deck {} has a point at {} s and {} F", name, point.transition, point.load));
        const ArcTiming timing = arc_timing(levels, point, cell.settle_factor);
        for (const bool input_rises : {true, false}) {
            const bool output_rises = input_rises != inverting;
            const double ramp = input_rises ? timing.ramp_rise : timing.ramp_fall;
            const auto [slew_start, slew_end] = slew_levels(output_rises);
            control += fmt::format(
                "alterparam from_level = {}\nalterparam to_level = {}\nalterparam ramp = {}\nalterparam load = {:.6g}\n"
                "alterparam settle = {}\nalterparam tmax = {}\nalterparam input_level = {}\n"
                "alterparam output_level = {}\nalterparam slew_start = {}\nalterparam slew_end = {}\n"
                "reset\necho @@point {}\nrun\n",
                volts(input_rises ? 0.0 : vdd), volts(input_rises ? vdd : 0.0), spice_seconds(ramp), point.load,
                spice_seconds(timing.settle), spice_seconds((first_edge_s + ramp + timing.settle) / steps_a_run),
                volts(vdd * (input_rises ? levels.input_rise : levels.input_fall)),
                volts(vdd * (output_rises ? levels.output_rise : levels.output_fall)), volts(vdd * slew_start),
                volts(vdd * slew_end), 2 * k + (input_rises ? 0 : 1));
        }
    }

    auto values = common_values(kit, cell, corner_name, corner);
    values.insert({
        {"PIN", pin},
        {"OUTPUT", cell.output_pin},
        {"DVTN", volts(shift ? shift->n_mv * 1e-3 : 0.0)},
        {"DVTP", volts(shift ? shift->p_mv * 1e-3 : 0.0)},
        {"HALF", volts(vdd / 2)},
        {"OPTIONS", "* ngspice's default tolerances"},
        {"SUBCKT", subckt},
        {"T1", spice_seconds(first_edge_s)},
        {"DUT", dut},
        {"POINTS", control},
    });

    Job job;
    job.name = name;
    job.deck = render(load_template("arc.sp"), values, "decks/arc.sp");
    job.spiceinit = kit_spiceinit(kit);
    job.measures = {"delay", "transition", "supply", "input", "settled_current", "final_level"};
    job.points = static_cast<int>(2 * points.size());
    return job;
}

ArcValues arc_values(const PointValues& rising_input, const PointValues& falling_input, const MonitorCell& cell,
                     const std::string& pin, double vdd, const Thresholds& levels, const ArcPoint& point,
                     const std::string& deck, int index) {
    const bool inverting = timing_sense(BoolFunction::parse(cell.function), cell.inputs, pin) == Sense::Negative;
    return arc_values(rising_input, falling_input, cell, pin, vdd, levels, point, deck, index, inverting ? 0.0 : vdd,
                      inverting ? vdd : 0.0);
}

std::pair<double, double> arc_end_levels(const std::vector<LeakageState>& states, const MonitorCell& cell,
                                         const std::string& pin) {
    std::map<std::string, bool> high = side_state(cell, pin);
    std::map<std::string, bool> low = high;
    high[pin] = true;
    low[pin] = false;
    auto level = [&](const std::map<std::string, bool>& wanted) {
        for (const auto& state : states)
            if (state.inputs == wanted) return state.output_level;
        throw std::invalid_argument(fmt::format("the DC states of {} lack the end state of an arc of pin {}",
                                                cell.subckt, pin));
    };
    return {level(high), level(low)};
}

ArcValues arc_values(const PointValues& rising_input, const PointValues& falling_input, const MonitorCell& cell,
                     const std::string& pin, double vdd, const Thresholds& levels, const ArcPoint& point,
                     const std::string& deck, int index, double rising_end, double falling_end) {
    const bool inverting = timing_sense(BoolFunction::parse(cell.function), cell.inputs, pin) == Sense::Negative;
    const ArcTiming timing = arc_timing(levels, point, cell.settle_factor);
    auto measure = [&](const PointValues& run, const char* name, int number) {
        const auto found = run.find(name);
        if (found == run.end())
            throw ArcError(fmt::format("deck {} point {} run {}: no measurement {}", deck, index, number, name));
        if (!std::isfinite(found->second))
            throw ArcError(fmt::format("deck {} point {} run {}: measurement {} is {}", deck, index, number, name,
                                       found->second));
        return found->second;
    };

    // Check that each run's output settled at its end state's level
    const int rising_run = 2 * index;
    const int falling_run = 2 * index + 1;
    for (const auto& [run, number, level] : {std::tuple{&rising_input, rising_run, rising_end},
                                             std::tuple{&falling_input, falling_run, falling_end}}) {
        const double reached = measure(*run, "final_level", number);
        if (!(std::abs(reached - level) <= 0.01 * vdd))
            throw ArcError(fmt::format("deck {} point {} run {}: the output of {} reached {} V by the end of the "
                                       "run, not within 1 % of the swing of {} V",
                                       deck, index, number, cell.subckt, reached, level));
    }

    // Take each run's supply energy, less its leakage at the settled current, less CV2 where the
    // output rises
    const double load_energy = point.load * vdd * vdd;
    auto run_energy = [&](const PointValues& run, int number, double window, bool output_rises) {
        const double drawn = -vdd * measure(run, "supply", number);
        const double leakage = -vdd * measure(run, "settled_current", number) * window;
        return drawn - leakage - (output_rises ? load_energy : 0.0);
    };
    const double rising_energy = run_energy(rising_input, rising_run, timing.ramp_rise + timing.settle, !inverting);
    const double falling_energy = run_energy(falling_input, falling_run, timing.ramp_fall + timing.settle, inverting);

    // The input's rise gives the output's rise for a positive unate arc, its fall otherwise
    const PointValues& for_rise = inverting ? falling_input : rising_input;
    const PointValues& for_fall = inverting ? rising_input : falling_input;
    const int rise_run = inverting ? falling_run : rising_run;
    const int fall_run = inverting ? rising_run : falling_run;
    ArcValues result;
    result.cell_rise = measure(for_rise, "delay", rise_run);
    result.cell_fall = measure(for_fall, "delay", fall_run);
    result.rise_transition = measure(for_rise, "transition", rise_run);
    result.fall_transition = measure(for_fall, "transition", fall_run);
    result.rise_energy = inverting ? falling_energy : rising_energy;
    result.fall_energy = inverting ? rising_energy : falling_energy;
    result.rise_capacitance = -measure(rising_input, "input", rising_run) / vdd;
    result.fall_capacitance = measure(falling_input, "input", falling_run) / vdd;
    return result;
}

Job leakage_job(const Kit& kit, const MonitorCell& cell, const std::string& corner_name, const std::string& name) {
    const Corner& corner = kit.corner(corner_name);
    const Subckt& original = cell_library(cell.spice).get(cell.subckt);

    // each input on its own source, scaled by its level parameter
    std::string levels;
    std::string inputs;
    std::map<std::string, std::string> overrides;
    for (const auto& pin : cell.inputs) {
        const std::string node = "in_" + lower_case(pin);
        levels += fmt::format("level_{}=0 ", lower_case(pin));
        inputs += fmt::format("V{} {} 0 {{level_{}*{:g}}}\n", node, node, lower_case(pin), corner.vdd);
        overrides[pin] = node;
    }
    const std::string dut =
        stage_line(kit, cell, original, "Xdut", original.name, overrides.at(cell.ring_pin), "out", overrides);

    // one operating point a state
    std::string control;
    const auto states = input_vectors(cell.inputs);
    for (size_t k = 0; k < states.size(); ++k) {
        for (const auto& [pin, high] : states[k]) control += fmt::format("alterparam level_{} = {}\n", lower_case(pin), high ? 1 : 0);
        control += fmt::format("reset\necho @@point {}\nop\nlet supply_current = -vdd#branch\n", k);
        for (const auto& pin : cell.inputs)
            control += fmt::format("let input_current_{0} = -vin_{0}#branch\n", lower_case(pin));
        control += "let output_level = v(out)\nprint supply_current";
        for (const auto& pin : cell.inputs) control += " input_current_" + lower_case(pin);
        control += " output_level\n";
    }

    auto values = common_values(kit, cell, corner_name, corner);
    values.insert({
        {"LEVELS", levels},
        {"OPTIONS", fmt::format(".option gmin={:g}", leakage_gmin)},
        {"SUBCKT", write_subckt(original)},
        {"INPUTS", inputs},
        {"DUT", dut},
        {"POINTS", control},
    });

    Job job;
    job.name = name;
    job.deck = render(load_template("leakage.sp"), values, "decks/leakage.sp");
    job.spiceinit = kit_spiceinit(kit);
    job.measures = {"supply_current", "output_level"};
    for (const auto& pin : cell.inputs) job.measures.push_back("input_current_" + lower_case(pin));
    job.points = static_cast<int>(states.size());
    return job;
}

std::vector<LeakageState> leakage_states(const std::vector<PointValues>& values, const MonitorCell& cell, double vdd,
                                         const std::string& deck) {
    const BoolFunction function = BoolFunction::parse(cell.function);
    const auto states = input_vectors(cell.inputs);
    if (values.size() != states.size())
        throw ArcError(fmt::format("deck {} gave {} states of {}, not {}", deck, values.size(), cell.subckt,
                                   states.size()));
    std::vector<LeakageState> result;
    for (size_t k = 0; k < states.size(); ++k) {
        LeakageState state;
        state.inputs = states[k];
        state.power = vdd * values[k].at("supply_current");
        for (const auto& [pin, high] : states[k])
            if (high) state.power += vdd * values[k].at("input_current_" + lower_case(pin));
        state.output_level = values[k].at("output_level");
        state.expected = function.eval(states[k]);
        const double rail = state.expected ? vdd : 0.0;
        if (!(std::abs(state.output_level - rail) <= 0.1 * vdd)) {
            std::string named;
            for (const auto& [pin, high] : states[k]) named += fmt::format("{}={} ", pin, high ? 1 : 0);
            throw ArcError(fmt::format("deck {}: with {}the output of {} sits at {:.4g} V, but its function {} gives "
                                       "{}",
                                       deck, named, cell.subckt, state.output_level, cell.function,
                                       state.expected ? 1 : 0));
        }
        result.push_back(state);
    }
    return result;
}

}  // namespace shiftlens
