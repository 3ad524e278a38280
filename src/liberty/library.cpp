// Characterisation of a monitor library
#include "liberty/library.hpp"

#include "liberty/arc_table.hpp"

#include "deck/chain.hpp"
#include "netlist/netlist.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <condition_variable>
#include <deque>
#include <exception>
#include <functional>
#include <map>
#include <memory>
#include <mutex>
#include <ostream>
#include <set>
#include <stdexcept>
#include <thread>

namespace shiftlens {

namespace {

using GridPoint = std::pair<double, double>;  // transition, load in library units

const std::vector<std::string> timing_tables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

// A piece's runs take at least this many model loads, so splitting adds at most 5 % to a deck
const double loads_a_piece = 20;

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

struct CellState;

// One ngspice run of a cell's round: points of one arc, or the cell's DC states
struct Deck {
    CellState* state = nullptr;
    std::string pin;  // empty for the leakage deck
    std::vector<GridPoint> points;
    Job job;
    int round = 0;
    long order = 0;  // when it was issued
};

// One cell's grid and every point simulated for it
struct CellState {
    const MonitorCell* cell = nullptr;
    std::vector<double> transitions;
    std::vector<double> loads;
    std::map<GridPoint, std::map<std::string, ArcValues>> simulated;
    std::vector<LeakageState> leakage;
    int rounds = 0;
    std::vector<GridMiss> misses;
    int devices = 0;
    double load_seconds = 0;                      // its leakage deck's time, nearly all of it the model load
    std::map<std::string, double> run_seconds;    // a run's time by pin, from the pin's last round
    int outstanding = 0;                          // decks of the round still to finish
    std::vector<std::pair<const Deck*, JobResult>> finished;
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

// What the library measures by, in its own units
struct Measure {
    const Kit* kit = nullptr;
    std::string corner_name;
    const Corner* corner = nullptr;
    Thresholds levels;
    double time_scale = 1;
    double load_scale = 1;
    double absolute = 0;  // the midpoint bound in time units
};

// Judges every midpoint of a cell against bilinear interpolation of its grid, keeping the misses
// and the worst error of each interval that missed
void judge(CellState& state, const Measure& measure, const LibraryOptions& options, std::map<int, double>& split_x,
           std::map<int, double>& split_y) {
    auto mark = [](std::map<int, double>& splits, int interval, double miss) {
        splits[interval] = std::max(splits[interval], miss);
    };
    state.misses.clear();
    for (const auto& pin : state.cell->inputs)
        for (const auto& table_name : timing_tables) {
            const Table2 table = grid_table(state, pin, [&](const ArcValues& values) {
                return timing_value(values, table_name) / measure.time_scale;
            });
            auto compared = [&](const GridPoint& point) {
                return std::pair{timing_value(state.simulated.at(point).at(pin), table_name) / measure.time_scale,
                                 interpolate(table, point.first, point.second)};
            };
            auto error = [&](const GridPoint& point) {
                const auto [simulated, interpolated] = compared(point);
                return std::abs(interpolated - simulated) /
                       std::max(options.miss_relative * std::abs(simulated), measure.absolute);
            };
            for (const auto& point : test_points(state)) {
                const auto [simulated, interpolated] = compared(point);
                if (!misses(simulated, interpolated, options.miss_relative, measure.absolute)) continue;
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
}

// Runs every cell's rounds on the pool's count of workers. A cell's next round is issued as soon
// as its own round ends, so no cell waits for another's. Each worker runs one deck at a time
// through a pool of its own, because a pool's run returns only when its whole batch is done.
class Refinement {
public:
    Refinement(const Measure& measure, const LibraryOptions& options, const Pool& pool, LibraryCost& spent)
        : measure_(measure), options_(options), progress_(pool.options().progress), spent_(spent) {
        // Give each worker its own run folder, and report progress here rather than per worker
        for (int k = 0; k < pool.options().jobs; ++k) {
            PoolOptions lane = pool.options();
            lane.jobs = 1;
            lane.work_dir = pool.options().work_dir / fmt::format("lane-{}", k);
            lane.progress = nullptr;
            lanes_.push_back(std::make_unique<Pool>(lane));
        }
    }

    void run(std::vector<CellState>& states) {
        for (auto& state : states) issue(state, 1);
        std::vector<std::thread> workers;
        for (auto& lane : lanes_) workers.emplace_back([this, &lane] { work(*lane); });
        for (auto& worker : workers) worker.join();
        spent_.most_in_flight = most_overlapping(spans_);
        if (failure_) std::rethrow_exception(failure_);
    }

private:
    void say(const std::string& line) {
        if (progress_) *progress_ << "library: " << line << std::endl;
    }

    void work(Pool& lane) {
        std::unique_lock<std::mutex> guard(lock_);
        for (;;) {
            changed_.wait(guard, [&] { return failure_ || !ready_.empty() || running_ == 0; });
            if (failure_ || ready_.empty()) break;

            // Take the earliest round's costliest deck
            auto next = std::min_element(ready_.begin(), ready_.end(), [](const Deck* a, const Deck* b) {
                if (a->round != b->round || a->job.cost != b->job.cost)
                    return starts_before(a->round, a->job.cost, b->round, b->job.cost);
                return a->order < b->order;
            });
            Deck* deck = *next;
            ready_.erase(next);
            ++running_;
            guard.unlock();

            JobResult result;
            std::exception_ptr problem;
            const auto started = std::chrono::steady_clock::now();
            try {
                result = lane.run({deck->job}).front();
            } catch (...) {
                problem = std::current_exception();
            }
            const auto ended = std::chrono::steady_clock::now();

            guard.lock();
            --running_;
            // a deck read from the cache started no run
            if (!problem && !result.cached)
                spans_.emplace_back(std::chrono::duration<double>(started - origin_).count(),
                                    std::chrono::duration<double>(ended - origin_).count());
            try {
                if (problem) std::rethrow_exception(problem);
                account(*deck, result);
                if (!result.ok) throw JobError(result.error);
                CellState& state = *deck->state;
                state.finished.emplace_back(deck, std::move(result));
                if (--state.outstanding == 0) finish_round(state);
            } catch (...) {
                if (!failure_) failure_ = std::current_exception();
            }
            changed_.notify_all();
        }
        changed_.notify_all();
    }

    void account(const Deck& deck, const JobResult& result) {
        count_deck(spent_, deck.job, result);
        failed_ += result.ok ? 0 : 1;
        say(fmt::format("{}/{} decks done, {} cached, {} failed ({}{})", spent_.decks, issued_, spent_.cached, failed_,
                        result.name, result.ok ? "" : ", FAILED"));
    }

    Deck& add(CellState& state, const std::string& pin, std::vector<GridPoint> points, Job job) {
        decks_.push_back({&state, pin, std::move(points), std::move(job), state.rounds, issued_++});
        return decks_.back();
    }

    Job arc_deck(const CellState& state, const std::string& pin, const std::vector<GridPoint>& points,
                 const std::string& name) const {
        std::vector<ArcPoint> arc_points;
        for (const auto& [transition, load] : points)
            arc_points.push_back({transition * measure_.time_scale, load * measure_.load_scale});
        return arc_job(*measure_.kit, *state.cell, pin, measure_.corner_name, measure_.levels, arc_points, name);
    }

    // Issues a cell's decks of a round: every grid point and midpoint not yet simulated
    void issue(CellState& state, int round) {
        state.rounds = round;
        std::vector<GridPoint> wanted;
        std::set<GridPoint> seen;
        for (const auto& point : grid_points(state))
            if (!state.simulated.count(point) && seen.insert(point).second) wanted.push_back(point);
        for (const auto& point : test_points(state))
            if (!state.simulated.count(point) && seen.insert(point).second) wanted.push_back(point);

        // Cost each deck by its runs. The first round has no measured time, so its decks rank by
        // runs times the cell's devices, as a run's time grows with them; they are never split,
        // because every cell's first decks start together and fill the pool. Later rounds take
        // each pin's time a run from its last round and the model load from the cell's leakage
        // deck, both as ngspice measured them (a cached deck keeps the time of the run that made
        // it, so a rerun from the cache splits the same way and finds every piece).
        const Kit& kit = *measure_.kit;
        const int runs = 2 * static_cast<int>(wanted.size());
        std::vector<Deck*> added;
        auto base = [&](const std::string& pin) {
            return fmt::format("{}/{}/{}/{}/round{}", kit.name, measure_.corner_name, state.cell->name, pin, round);
        };
        if (wanted.empty()) throw std::logic_error(fmt::format("round {} of {} has no new points", round, state.cell->name));
        if (options_.per_point || round == 1) {
            for (const auto& pin : state.cell->inputs) {
                const double load = round == 1 ? 0.0 : state.load_seconds;
                const double run = round == 1 ? state.devices : state.run_seconds.at(pin);
                if (options_.per_point)
                    for (size_t k = 0; k < wanted.size(); ++k) {
                        Job job = arc_deck(state, pin, {wanted[k]}, fmt::format("{}/point{}", base(pin), k));
                        job.cost = deck_cost(1, load, run);
                        added.push_back(&add(state, pin, {wanted[k]}, std::move(job)));
                    }
                else {
                    Job job = arc_deck(state, pin, wanted, base(pin));
                    job.cost = deck_cost(static_cast<int>(wanted.size()), load, run);
                    added.push_back(&add(state, pin, wanted, std::move(job)));
                }
            }
        } else {
            // Split a deck that would take longer than its share of the round, the round's time
            // over the workers, so that a cell's last round does not run on one worker alone
            double round_seconds = 0;
            for (const auto& pin : state.cell->inputs)
                round_seconds += state.load_seconds + runs * state.run_seconds.at(pin);
            const double share = round_seconds / static_cast<double>(lanes_.size());
            for (const auto& pin : state.cell->inputs) {
                const int pieces = deck_pieces(runs * state.run_seconds.at(pin), state.load_seconds, share,
                                               static_cast<int>(wanted.size()));
                int part = 0;
                for (const auto& [first, last] : piece_ranges(static_cast<int>(wanted.size()), pieces)) {
                    std::vector<GridPoint> points(wanted.begin() + first, wanted.begin() + last);
                    const std::string name =
                        pieces == 1 ? base(pin) : fmt::format("{}/part{}of{}", base(pin), ++part, pieces);
                    Job job = arc_deck(state, pin, points, name);
                    job.cost = deck_cost(last - first, state.load_seconds, state.run_seconds.at(pin));
                    added.push_back(&add(state, pin, std::move(points), std::move(job)));
                }
            }
        }
        if (round == 1) {
            Job job = leakage_job(kit, *state.cell, measure_.corner_name,
                                  fmt::format("{}/{}/{}/leakage", kit.name, measure_.corner_name, state.cell->name));
            job.cost = leakage_cost(job.points, state.devices);
            added.push_back(&add(state, "", {}, std::move(job)));
        }
        state.outstanding = static_cast<int>(added.size());
        ready_.insert(ready_.end(), added.begin(), added.end());
    }

    // Takes a cell's finished round, and ends the cell or issues its next round
    void finish_round(CellState& state) {
        const Corner& corner = *measure_.corner;

        // Take the DC states first, because each arc run must settle at the level of the state it ends in
        for (const auto& [deck, result] : state.finished)
            if (deck->pin.empty()) {
                state.leakage = leakage_states(result.values(), *state.cell, corner.vdd, result.name);
                state.load_seconds = result.seconds;
            }

        // Store every point, and time each pin's runs
        struct Timing {
            double seconds = 0;
            int decks = 0;
            int runs = 0;
        };
        std::map<std::string, Timing> timings;
        for (const auto& [deck, result] : state.finished) {
            if (deck->pin.empty()) continue;
            const auto& values = result.values();
            const auto [high_end, low_end] = arc_end_levels(state.leakage, *state.cell, deck->pin);
            for (size_t p = 0; p < deck->points.size(); ++p) {
                const GridPoint& grid_point = deck->points[p];
                const ArcPoint point{grid_point.first * measure_.time_scale, grid_point.second * measure_.load_scale};
                state.simulated[grid_point][deck->pin] =
                    arc_values(values[2 * p], values[2 * p + 1], *state.cell, deck->pin, corner.vdd, measure_.levels,
                               point, result.name, static_cast<int>(p), high_end, low_end);
            }
            Timing& timing = timings[deck->pin];
            timing.seconds += result.seconds;
            timing.decks += 1;
            timing.runs += deck->job.points;
        }
        for (const auto& [pin, timing] : timings)
            state.run_seconds[pin] = seconds_a_run(timing.seconds, timing.decks, timing.runs, state.load_seconds);
        state.finished.clear();

        // Grow each axis by the intervals that missed, the worst first while it has room
        std::map<int, double> split_x;  // interval, its worst midpoint error
        std::map<int, double> split_y;
        judge(state, measure_, options_, split_x, split_y);
        const std::string grid = fmt::format("{} x {}", state.transitions.size(), state.loads.size());
        if (state.misses.empty()) {
            say(fmt::format("{} done after {} rounds on a {} grid", state.cell->name, state.rounds, grid));
            return;
        }
        std::vector<double> transitions = grown_axis(state.transitions, split_x, options_.max_points);
        std::vector<double> loads = grown_axis(state.loads, split_y, options_.max_points);
        if ((transitions == state.transitions && loads == state.loads) || state.rounds == options_.max_rounds) {
            say(fmt::format("{} still misses at {} midpoints of its {} grid after {} rounds, so it is left out",
                            state.cell->name, state.misses.size(), grid, state.rounds));
            return;
        }
        state.transitions = transitions;
        state.loads = loads;
        issue(state, state.rounds + 1);
    }

    const Measure& measure_;
    const LibraryOptions& options_;
    std::ostream* progress_;
    LibraryCost& spent_;
    std::vector<std::unique_ptr<Pool>> lanes_;

    std::mutex lock_;
    std::condition_variable changed_;
    std::deque<Deck> decks_;     // every deck issued, never moved
    std::vector<Deck*> ready_;
    long issued_ = 0;
    int running_ = 0;
    const std::chrono::steady_clock::time_point origin_ = std::chrono::steady_clock::now();
    std::vector<std::pair<double, double>> spans_;  // start and end of every deck that ran ngspice
    int failed_ = 0;
    std::exception_ptr failure_;
};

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

std::vector<double> grown_axis(const std::vector<double>& axis, const std::map<int, double>& misses, int max_points) {
    for (const auto& [interval, miss] : misses)
        if (interval < 0 || interval + 1 >= static_cast<int>(axis.size()))
            throw std::invalid_argument(fmt::format("interval {} lies outside an axis of {} points", interval, axis.size()));
    std::vector<double> grown = axis;
    for (int i : worst_splits(misses, max_points - static_cast<int>(axis.size())))
        grown.push_back(0.5 * (axis[i] + axis[i + 1]));
    std::sort(grown.begin(), grown.end());
    return grown;
}

void leave_out_missing(LibraryModel& library) {
    std::vector<CellModel> kept;
    for (auto& cell : library.cells)
        (cell.misses.empty() && cell.missing == 0 ? kept : library.left_out).push_back(std::move(cell));
    library.cells = std::move(kept);
}

double seconds_a_run(double seconds, int decks, int runs, double load_seconds) {
    if (!(seconds >= 0) || !(load_seconds >= 0) || !std::isfinite(seconds) || !std::isfinite(load_seconds) ||
        decks < 1 || runs < 1)
        throw std::invalid_argument(fmt::format("no time a run from {} s over {} decks of {} runs with a {} s load",
                                                seconds, decks, runs, load_seconds));
    return std::max(0.0, seconds - decks * load_seconds) / runs;
}

int deck_pieces(double runs_seconds, double load_seconds, double share_seconds, int points) {
    if (!(runs_seconds >= 0) || !(load_seconds >= 0) || !(share_seconds > 0) || !std::isfinite(runs_seconds) ||
        !std::isfinite(load_seconds) || !std::isfinite(share_seconds) || points < 1)
        throw std::invalid_argument(fmt::format("no split of {} points whose runs take {} s with a {} s load into "
                                                "shares of {} s",
                                                points, runs_seconds, load_seconds, share_seconds));
    // Allow for rounding, so that a deck of exactly eight shares makes eight pieces and not nine
    const double wanted = std::ceil((load_seconds + runs_seconds) / share_seconds * (1 - 1e-12));
    const double affordable = load_seconds > 0 ? std::floor(runs_seconds / (loads_a_piece * load_seconds)) : points;
    return static_cast<int>(std::max(1.0, std::min({wanted, affordable, static_cast<double>(points)})));
}

std::vector<std::pair<int, int>> piece_ranges(int points, int pieces) {
    if (points < 1 || pieces < 1 || pieces > points)
        throw std::invalid_argument(fmt::format("no {} pieces of {} points", pieces, points));
    std::vector<std::pair<int, int>> ranges;
    int first = 0;
    for (int k = 0; k < pieces; ++k) {
        const int size = points / pieces + (k < points % pieces ? 1 : 0);
        ranges.emplace_back(first, first + size);
        first += size;
    }
    return ranges;
}

bool centre_splits_transition(double low_load_edge, double high_load_edge, double low_transition_edge,
                              double high_transition_edge) {
    for (double error : {low_load_edge, high_load_edge, low_transition_edge, high_transition_edge})
        if (std::isnan(error)) throw std::invalid_argument("an edge midpoint has no error to compare");
    return std::max(low_load_edge, high_load_edge) >= std::max(low_transition_edge, high_transition_edge);
}

double deck_cost(int points, double load_seconds, double run_seconds) {
    if (points < 1 || !(load_seconds >= 0) || !(run_seconds >= 0) || !std::isfinite(load_seconds) ||
        !std::isfinite(run_seconds))
        throw std::invalid_argument(fmt::format("no cost of a deck of {} points with a {} load and {} a run", points,
                                                load_seconds, run_seconds));
    return load_seconds + 2 * points * run_seconds;
}

double leakage_cost(int states, int devices) {
    if (states < 1 || devices < 1)
        throw std::invalid_argument(fmt::format("no cost of a leakage deck of {} states and {} devices", states, devices));
    return static_cast<double>(states) * devices;
}

void count_deck(LibraryCost& cost, const Job& job, const JobResult& result) {
    cost.decks += 1;
    cost.runs += job.points;
    cost.cached += result.cached ? 1 : 0;
    cost.ngspice_seconds += result.cached ? 0.0 : result.seconds;
}

int most_overlapping(std::vector<std::pair<double, double>> spans) {
    for (const auto& [start, end] : spans)
        if (!(end >= start)) throw std::invalid_argument(fmt::format("a span from {} s to {} s", start, end));
    std::vector<std::pair<double, int>> edges;
    for (const auto& [start, end] : spans) {
        edges.emplace_back(start, +1);
        edges.emplace_back(end, -1);
    }
    // an end before a start at the same time, so that spans that only touch do not overlap
    std::sort(edges.begin(), edges.end());
    int open = 0;
    int most = 0;
    for (const auto& [time, step] : edges) {
        open += step;
        most = std::max(most, open);
    }
    return most;
}

bool starts_before(int round_a, double cost_a, int round_b, double cost_b) {
    return round_a < round_b || (round_a == round_b && cost_a > cost_b);
}

namespace {

ArcValues values_as_written(ArcValues values) {
    for (double* value : {&values.cell_rise, &values.cell_fall, &values.rise_transition, &values.fall_transition,
                          &values.rise_energy, &values.fall_energy, &values.rise_capacitance, &values.fall_capacitance})
        *value = as_written(*value);
    return values;
}

}  // namespace

std::vector<ArcTable> characterise_tables(const Kit& kit, const std::string& corner_name,
                                          const std::vector<std::string>& cells, Pool& pool, const std::string& run,
                                          const LibraryOptions& options, LibraryCost* cost) {
    const Corner& corner = kit.corner(corner_name);
    const LibertyHeader header = read_liberty_header(corner.liberty);
    Measure measure;
    measure.kit = &kit;
    measure.corner_name = corner_name;
    measure.corner = &corner;
    measure.levels = thresholds(header);
    measure.time_scale = unit_scale(header.time_unit, "time");
    measure.load_scale = unit_scale(header.capacitive_load_unit, "capacitance");
    measure.absolute = options.miss_absolute_s / measure.time_scale;

    // Start each cell's grid over the span of the kit's own tables
    std::vector<CellState> states;
    for (const auto& name : cells) {
        CellState state;
        state.cell = &kit.cell(name);
        state.devices = static_cast<int>(cell_library(state.cell->spice).get(state.cell->subckt).instances.size());
        // an own cell has no table in the kit's Liberty, so it takes the span of the kit's inverter
        const std::string& spanned = state.cell->own ? kit.cell(kit.inverter).subckt : state.cell->subckt;
        IndexSpan span = read_index_span(corner.liberty, spanned);
        if (state.cell->load_max_ff > 0) {
            span.load_max = state.cell->load_max_ff * 1e-15 / measure.load_scale;
            if (!(span.load_max > span.load_min))
                throw LibertyError(fmt::format("the largest load of {} lies below the smallest of {}", state.cell->name,
                                               spanned));
        }
        state.transitions = log_grid(span.transition_min, span.transition_max, options.grid_points);
        state.loads = log_grid(span.load_min, span.load_max, options.grid_points);
        states.push_back(std::move(state));
    }

    // Refine every cell's grid
    auto started = std::chrono::steady_clock::now();
    LibraryCost spent;
    spent.jobs = pool.options().jobs;  // the pool resolves 0 to the cores
    Refinement(measure, options, pool, spent).run(states);

    // Keep each cell's final grid, its states and the keys of its sample's decks
    std::vector<ArcTable> tables;
    for (auto& state : states) {
        const MonitorCell& cell = *state.cell;
        ArcTable table;
        table.kit = kit.name;
        table.corner = corner_name;
        table.cell = cell.name;
        table.run = run;
        table.rounds = state.rounds;
        table.test_points = static_cast<int>(state.simulated.size()) -
                            static_cast<int>(state.transitions.size() * state.loads.size());
        table.misses = static_cast<int>(state.misses.size());
        table.written = state.misses.empty();
        table.missed = state.misses;
        for (const auto& pin : cell.inputs)
            for (double transition : state.transitions)
                for (double load : state.loads)
                    table.rows.push_back(
                        {pin, transition, load, values_as_written(state.simulated.at({transition, load}).at(pin))});
        for (auto leakage : state.leakage) {
            leakage.power = as_written(leakage.power);
            leakage.output_level = as_written(leakage.output_level);
            table.leakage.push_back(leakage);
        }
        for (const auto& job : sample_jobs(kit, corner_name, table)) table.decks.emplace_back(job.name, pool.key(job));
        tables.push_back(std::move(table));
    }

    spent.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    if (cost) *cost = spent;
    return tables;
}

LibraryModel library_from_tables(const Kit& kit, const std::string& corner_name, const std::vector<ArcTable>& tables) {
    const Corner& corner = kit.corner(corner_name);
    LibraryModel library;
    library.kit = kit.name;
    library.corner = corner_name;
    library.vdd = corner.vdd;
    library.temp = corner.temp;
    library.header = read_liberty_header(corner.liberty);
    library.name = fmt::format("shift_lens_{}_{}", kit.name, corner_name);
    const double time_scale = unit_scale(library.header.time_unit, "time");
    const double load_scale = unit_scale(library.header.capacitive_load_unit, "capacitance");
    const double volt_scale = unit_scale(library.header.voltage_unit, "voltage");
    const double energy_scale = load_scale * volt_scale * volt_scale;

    // Name every run that the tables come from, once each
    for (const auto& table : tables) {
        if (table.kit != kit.name || table.corner != corner_name)
            throw TableError(fmt::format("the arc table of {} is of {} at {}, not of {} at {}", table.cell, table.kit,
                                         table.corner, kit.name, corner_name));
        if (library.run.find(table.run) == std::string::npos)
            library.run += (library.run.empty() ? "" : "; ") + table.run;
    }

    for (const auto& table : tables) {
        const MonitorCell& cell = kit.cell(table.cell);
        CellModel model;
        model.name = cell.subckt;
        model.short_name = cell.name;
        model.function = cell.function;
        model.output = cell.output_pin;
        model.area = cell.own ? cell.area : read_macro_area(kit.cell_lef, cell.subckt);
        model.transitions = table.transitions();
        model.loads = table.loads();
        model.leakage = table.leakage;
        model.rounds = table.rounds;
        model.test_points = table.test_points;
        model.missing = table.misses;
        model.misses = table.missed;
        const BoolFunction function = BoolFunction::parse(cell.function);
        for (const auto& pin : cell.inputs) {
            auto grid_table = [&](const std::function<double(const ArcValues&)>& value) {
                Table2 grid;
                grid.index_1 = model.transitions;
                grid.index_2 = model.loads;
                for (double transition : model.transitions) {
                    std::vector<double> row;
                    for (double load : model.loads) row.push_back(value(table.at(pin, transition, load).values));
                    grid.values.push_back(row);
                }
                return grid;
            };
            ArcModel arc;
            arc.pin = pin;
            arc.sense = timing_sense(function, cell.inputs, pin);
            auto in_time = [&](double ArcValues::*member) {
                return grid_table([&](const ArcValues& values) { return values.*member / time_scale; });
            };
            arc.cell_rise = in_time(&ArcValues::cell_rise);
            arc.cell_fall = in_time(&ArcValues::cell_fall);
            arc.rise_transition = in_time(&ArcValues::rise_transition);
            arc.fall_transition = in_time(&ArcValues::fall_transition);
            arc.rise_power = grid_table([&](const ArcValues& values) { return values.rise_energy / energy_scale; });
            arc.fall_power = grid_table([&](const ArcValues& values) { return values.fall_energy / energy_scale; });
            model.arcs.push_back(arc);

            // Take the pin's capacitance as the median over the grid: charge over a full swing
            // does not depend on the load or the ramp once the output has settled
            std::vector<double> rising;
            std::vector<double> falling;
            for (double transition : model.transitions)
                for (double load : model.loads) {
                    rising.push_back(table.at(pin, transition, load).values.rise_capacitance / load_scale);
                    falling.push_back(table.at(pin, transition, load).values.fall_capacitance / load_scale);
                }
            model.pins.push_back({pin, median(rising), median(falling)});
        }
        library.cells.push_back(std::move(model));
    }

    // Leave out every cell whose grid still misses, since its tables do not hold to the bound
    leave_out_missing(library);
    return library;
}

LibraryModel characterise_library(const Kit& kit, const std::string& corner, const std::vector<std::string>& cells,
                                  Pool& pool, const std::string& run, const LibraryOptions& options, LibraryCost* cost) {
    return library_from_tables(kit, corner, characterise_tables(kit, corner, cells, pool, run, options, cost));
}

}  // namespace shiftlens
