// Characterisation of a monitor library
#include "liberty/library.hpp"

#include "netlist/netlist.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <map>
#include <functional>
#include <set>

namespace shiftlens {

namespace {

using GridPoint = std::pair<double, double>;  // transition, load in library units

const std::vector<std::string> timing_tables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

double timing_value(const ArcValues& values, const std::string& table) {
    if (table == "cell_rise") return values.cell_rise;
    if (table == "cell_fall") return values.cell_fall;
    if (table == "rise_transition") return values.rise_transition;
    return values.fall_transition;
}

double median(std::vector<double> values) {
    std::sort(values.begin(), values.end());
    const size_t half = values.size() / 2;
    return values.size() % 2 ? values[half] : 0.5 * (values[half - 1] + values[half]);
}

// One cell's grid and every point simulated for it
struct CellState {
    const MonitorCell* cell = nullptr;
    std::vector<double> transitions;
    std::vector<double> loads;
    std::map<GridPoint, std::map<std::string, ArcValues>> simulated;
    std::vector<LeakageState> leakage;
    bool refining = true;
    int rounds = 0;
    std::vector<GridMiss> misses;
};

std::vector<GridPoint> grid_points(const CellState& state) {
    std::vector<GridPoint> points;
    for (double transition : state.transitions)
        for (double load : state.loads) points.emplace_back(transition, load);
    return points;
}

// Midpoints of every interval along each axis on the grid lines, and the centre of every grid cell
std::vector<GridPoint> test_points(const CellState& state) {
    const auto& x = state.transitions;
    const auto& y = state.loads;
    std::vector<GridPoint> points;
    for (size_t i = 0; i + 1 < x.size(); ++i)
        for (double load : y) points.emplace_back(0.5 * (x[i] + x[i + 1]), load);
    for (double transition : x)
        for (size_t j = 0; j + 1 < y.size(); ++j) points.emplace_back(transition, 0.5 * (y[j] + y[j + 1]));
    for (size_t i = 0; i + 1 < x.size(); ++i)
        for (size_t j = 0; j + 1 < y.size(); ++j) points.emplace_back(0.5 * (x[i] + x[i + 1]), 0.5 * (y[j] + y[j + 1]));
    return points;
}

Table2 grid_table(const CellState& state, const std::string& pin,
                  const std::function<double(const ArcValues&)>& value) {
    Table2 table;
    table.index_1 = state.transitions;
    table.index_2 = state.loads;
    for (double transition : state.transitions) {
        std::vector<double> row;
        for (double load : state.loads) row.push_back(value(state.simulated.at({transition, load}).at(pin)));
        table.values.push_back(row);
    }
    return table;
}

// Interval of a grid that a midpoint splits, or -1 when the value is on the grid
int interval_of(const std::vector<double>& axis, double value) {
    for (size_t i = 0; i + 1 < axis.size(); ++i)
        if (value > axis[i] && value < axis[i + 1]) return static_cast<int>(i);
    return -1;
}

}  // namespace

double unit_scale(const LibertyUnit& unit, const std::string& quantity) {
    static const std::map<std::string, std::string> bases = {{"time", "s"},    {"capacitance", "f"}, {"power", "w"},
                                                             {"voltage", "v"}, {"current", "a"},     {"resistance", "ohm"}};
    static const std::map<std::string, double> prefixes = {{"", 1.0},   {"k", 1e3},   {"m", 1e-3}, {"u", 1e-6},
                                                           {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
    const auto base = bases.find(quantity);
    const std::string text = lower_case(unit.unit);
    if (base != bases.end() && text.size() >= base->second.size() &&
        text.compare(text.size() - base->second.size(), base->second.size(), base->second) == 0) {
        const auto prefix = prefixes.find(text.substr(0, text.size() - base->second.size()));
        if (prefix != prefixes.end() && unit.scale > 0) return unit.scale * prefix->second;
    }
    throw LibertyError(fmt::format("the {} unit {}{} is not one the characteriser knows", quantity, unit.scale, unit.unit));
}

std::vector<int> worst_splits(const std::map<int, double>& misses, int room) {
    std::vector<std::pair<int, double>> ranked(misses.begin(), misses.end());
    for (const auto& [interval, miss] : ranked)
        if (std::isnan(miss)) throw std::invalid_argument(fmt::format("interval {} has no error to rank", interval));
    std::stable_sort(ranked.begin(), ranked.end(), [](const auto& a, const auto& b) { return a.second > b.second; });
    std::vector<int> kept;
    for (size_t k = 0; k < ranked.size() && static_cast<int>(k) < room; ++k) kept.push_back(ranked[k].first);
    std::sort(kept.begin(), kept.end());
    return kept;
}

std::vector<double> log_grid(double low, double high, int count) {
    if (!(low > 0) || !(high > low) || count < 2)
        throw TableError(fmt::format("no grid of {} points from {} to {}", count, low, high));
    std::vector<double> grid;
    for (int k = 0; k < count; ++k) {
        double value = low * std::pow(high / low, static_cast<double>(k) / (count - 1));
        grid.push_back(std::stod(fmt::format("{:.6g}", value)));
    }
    grid.front() = low;
    grid.back() = high;
    return grid;
}

bool misses(double simulated, double interpolated, double relative, double absolute) {
    const double error = std::abs(interpolated - simulated);
    return error > relative * std::abs(simulated) && error > absolute;
}

LibraryModel characterise_library(const Kit& kit, const std::string& corner_name, const std::vector<std::string>& cells,
                                  Pool& pool, const std::string& run, const LibraryOptions& options, LibraryCost* cost) {
    const Corner& corner = kit.corner(corner_name);
    LibraryModel library;
    library.kit = kit.name;
    library.corner = corner_name;
    library.vdd = corner.vdd;
    library.temp = corner.temp;
    library.header = read_liberty_header(corner.liberty);
    library.run = run;
    library.name = fmt::format("shift_lens_{}_{}", kit.name, corner_name);
    const Thresholds levels = thresholds(library.header);
    const double time_scale = unit_scale(library.header.time_unit, "time");
    const double load_scale = unit_scale(library.header.capacitive_load_unit, "capacitance");
    const double volt_scale = unit_scale(library.header.voltage_unit, "voltage");
    const double energy_scale = load_scale * volt_scale * volt_scale;
    const double absolute = options.miss_absolute_s / time_scale;

    // Start each cell's grid over the span of the kit's own tables
    std::vector<CellState> states;
    for (const auto& name : cells) {
        CellState state;
        state.cell = &kit.cell(name);
        // an own cell has no table in the kit's Liberty, so it takes the span of the kit's inverter
        const std::string& spanned = state.cell->own ? kit.cell(kit.inverter).subckt : state.cell->subckt;
        IndexSpan span = read_index_span(corner.liberty, spanned);
        if (state.cell->load_max_ff > 0) {
            span.load_max = state.cell->load_max_ff * 1e-15 / load_scale;
            if (!(span.load_max > span.load_min))
                throw LibertyError(fmt::format("the largest load of {} lies below the smallest of {}", state.cell->name,
                                               spanned));
        }
        state.transitions = log_grid(span.transition_min, span.transition_max, options.grid_points);
        state.loads = log_grid(span.load_min, span.load_max, options.grid_points);
        states.push_back(std::move(state));
    }

    auto started = std::chrono::steady_clock::now();
    LibraryCost spent;
    spent.jobs = pool.options().jobs;  // the pool resolves 0 to the cores

    for (int round = 1; round <= options.max_rounds; ++round) {
        // Collect the decks of every cell still refining
        struct Pending {
            CellState* state;
            std::string pin;  // empty for the leakage deck
            std::vector<GridPoint> points;
        };
        std::vector<Job> jobs;
        std::vector<Pending> pending;
        for (auto& state : states) {
            if (!state.refining) continue;
            state.rounds = round;
            std::vector<GridPoint> wanted;
            std::set<GridPoint> seen;
            for (const auto& point : grid_points(state))
                if (!state.simulated.count(point) && seen.insert(point).second) wanted.push_back(point);
            for (const auto& point : test_points(state))
                if (!state.simulated.count(point) && seen.insert(point).second) wanted.push_back(point);
            for (const auto& pin : state.cell->inputs) {
                auto deck = [&](const std::vector<GridPoint>& points, const std::string& name) {
                    std::vector<ArcPoint> arc_points;
                    for (const auto& [transition, load] : points)
                        arc_points.push_back({transition * time_scale, load * load_scale});
                    jobs.push_back(arc_job(kit, *state.cell, pin, corner_name, levels, arc_points, name));
                    pending.push_back({&state, pin, points});
                };
                const std::string base = fmt::format("{}/{}/{}/{}/round{}", kit.name, corner_name, state.cell->name, pin, round);
                if (options.per_point)
                    for (size_t k = 0; k < wanted.size(); ++k) deck({wanted[k]}, fmt::format("{}/point{}", base, k));
                else if (!wanted.empty())
                    deck(wanted, base);
            }
            if (round == 1) {
                jobs.push_back(leakage_job(kit, *state.cell, corner_name,
                                           fmt::format("{}/{}/{}/leakage", kit.name, corner_name, state.cell->name)));
                pending.push_back({&state, "", {}});
            }
        }
        if (jobs.empty()) break;

        // Start the largest decks first, so the pool's workers finish a round together
        std::vector<size_t> order(jobs.size());
        for (size_t k = 0; k < order.size(); ++k) order[k] = k;
        std::stable_sort(order.begin(), order.end(),
                         [&](size_t a, size_t b) { return jobs[a].points > jobs[b].points; });
        std::vector<Job> sorted_jobs;
        std::vector<Pending> sorted_pending;
        for (size_t k : order) {
            sorted_jobs.push_back(std::move(jobs[k]));
            sorted_pending.push_back(pending[k]);
        }
        jobs = std::move(sorted_jobs);
        pending = std::move(sorted_pending);

        // Run them, failing on the first failed deck. The DC states come first, because each arc run
        // must settle at the level of the state it ends in.
        const auto results = pool.run(jobs);
        for (size_t k = 0; k < results.size(); ++k) {
            const auto& result = results[k];
            spent.decks += 1;
            spent.runs += jobs[k].points;
            spent.ngspice_seconds += result.cached ? 0.0 : result.seconds;
            spent.cached += result.cached ? 1 : 0;
            if (pending[k].pin.empty())
                pending[k].state->leakage =
                    leakage_states(result.values(), *pending[k].state->cell, corner.vdd, result.name);
        }
        for (size_t k = 0; k < results.size(); ++k) {
            const auto& values = results[k].values();
            Pending& entry = pending[k];
            if (entry.pin.empty()) continue;
            const auto [high_end, low_end] = arc_end_levels(entry.state->leakage, *entry.state->cell, entry.pin);
            for (size_t p = 0; p < entry.points.size(); ++p) {
                const ArcPoint point{entry.points[p].first * time_scale, entry.points[p].second * load_scale};
                entry.state->simulated[entry.points[p]][entry.pin] =
                    arc_values(values[2 * p], values[2 * p + 1], *entry.state->cell, entry.pin, corner.vdd, levels,
                               point, results[k].name, static_cast<int>(p), high_end, low_end);
            }
        }

        // Judge each midpoint against bilinear interpolation of its grid
        for (auto& state : states) {
            if (!state.refining) continue;
            std::map<int, double> split_x;  // interval, its worst midpoint error
            std::map<int, double> split_y;
            auto mark = [](std::map<int, double>& splits, int interval, double miss) {
                splits[interval] = std::max(splits[interval], miss);
            };
            state.misses.clear();
            for (const auto& pin : state.cell->inputs)
                for (const auto& table_name : timing_tables) {
                    const Table2 table = grid_table(state, pin, [&](const ArcValues& values) {
                        return timing_value(values, table_name) / time_scale;
                    });
                    auto compared = [&](const GridPoint& point) {
                        return std::pair{timing_value(state.simulated.at(point).at(pin), table_name) / time_scale,
                                         interpolate(table, point.first, point.second)};
                    };
                    auto error = [&](const GridPoint& point) {
                        const auto [simulated, interpolated] = compared(point);
                        return std::abs(interpolated - simulated) /
                               std::max(options.miss_relative * std::abs(simulated), absolute);
                    };
                    for (const auto& point : test_points(state)) {
                        const auto [simulated, interpolated] = compared(point);
                        if (!misses(simulated, interpolated, options.miss_relative, absolute)) continue;
                        state.misses.push_back({pin, table_name, point.first, point.second, simulated, interpolated});
                        const int i = interval_of(state.transitions, point.first);
                        const int j = interval_of(state.loads, point.second);
                        const double miss = error(point);
                        if (i >= 0 && j < 0) mark(split_x, i, miss);
                        else if (j >= 0 && i < 0) mark(split_y, j, miss);
                        else {
                            // a cell centre: split the axis whose edge midpoints miss by more
                            const double along_x = std::max(error({point.first, state.loads[j]}),
                                                             error({point.first, state.loads[j + 1]}));
                            const double along_y = std::max(error({state.transitions[i], point.second}),
                                                            error({state.transitions[i + 1], point.second}));
                            if (along_x >= along_y) mark(split_x, i, miss);
                            else mark(split_y, j, miss);
                        }
                    }
                }
            if (state.misses.empty()) {
                state.refining = false;
                continue;
            }
            // Split the intervals that missed, the worst first while the axis has room
            const std::vector<int> kept_x = worst_splits(split_x, options.max_points - static_cast<int>(state.transitions.size()));
            const std::vector<int> kept_y = worst_splits(split_y, options.max_points - static_cast<int>(state.loads.size()));
            if ((kept_x.empty() && kept_y.empty()) || round == options.max_rounds) {
                state.refining = false;
                continue;
            }
            std::vector<double> transitions = state.transitions;
            for (int i : kept_x) transitions.push_back(0.5 * (state.transitions[i] + state.transitions[i + 1]));
            std::sort(transitions.begin(), transitions.end());
            std::vector<double> loads = state.loads;
            for (int j : kept_y) loads.push_back(0.5 * (state.loads[j] + state.loads[j + 1]));
            std::sort(loads.begin(), loads.end());
            state.transitions = transitions;
            state.loads = loads;
        }
    }

    // Assemble the cells from the final grids
    for (auto& state : states) {
        const MonitorCell& cell = *state.cell;
        CellModel model;
        model.name = cell.subckt;
        model.short_name = cell.name;
        model.function = cell.function;
        model.output = cell.output_pin;
        model.area = cell.own ? cell.area : read_macro_area(kit.cell_lef, cell.subckt);
        model.transitions = state.transitions;
        model.loads = state.loads;
        model.leakage = state.leakage;
        model.rounds = state.rounds;
        model.misses = state.misses;
        model.test_points = static_cast<int>(state.simulated.size()) -
                            static_cast<int>(state.transitions.size() * state.loads.size());
        const BoolFunction function = BoolFunction::parse(cell.function);
        for (const auto& pin : cell.inputs) {
            ArcModel arc;
            arc.pin = pin;
            arc.sense = timing_sense(function, cell.inputs, pin);
            auto in_time = [&](double ArcValues::*member) {
                return grid_table(state, pin, [&](const ArcValues& values) { return values.*member / time_scale; });
            };
            arc.cell_rise = in_time(&ArcValues::cell_rise);
            arc.cell_fall = in_time(&ArcValues::cell_fall);
            arc.rise_transition = in_time(&ArcValues::rise_transition);
            arc.fall_transition = in_time(&ArcValues::fall_transition);
            arc.rise_power =
                grid_table(state, pin, [&](const ArcValues& values) { return values.rise_energy / energy_scale; });
            arc.fall_power =
                grid_table(state, pin, [&](const ArcValues& values) { return values.fall_energy / energy_scale; });
            model.arcs.push_back(arc);

            // Take the pin's capacitance as the median over the grid: charge over a full swing
            // does not depend on the load or the ramp once the output has settled
            std::vector<double> rising;
            std::vector<double> falling;
            for (const auto& point : grid_points(state)) {
                rising.push_back(state.simulated.at(point).at(pin).rise_capacitance / load_scale);
                falling.push_back(state.simulated.at(point).at(pin).fall_capacitance / load_scale);
            }
            model.pins.push_back({pin, median(rising), median(falling)});
        }
        library.cells.push_back(std::move(model));
    }

    spent.wall_seconds =
        std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    if (cost) *cost = spent;
    return library;
}

}  // namespace shiftlens
