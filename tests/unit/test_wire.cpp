// Segment files, ladder sizing, the wire decks and the gate's worst-of picks
#include "source_dir.hpp"
#include "wire/decks.hpp"
#include "wire/gate.hpp"
#include "wire/segments.hpp"

#include "scratch.hpp"
#include "wire_tech_fixture.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fmt/format.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>

using namespace shiftlens;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

const fs::path cases = source_dir() / "tests" / "cases";

WireTech small_tech() { return testing::sky130_small_tech(); }

std::string segment_error(const std::string& name) {
    try {
        read_segments(cases / name, small_tech());
    } catch (const SegmentError& error) {
        return error.what();
    }
    FAIL(name << " was read but must fail");
    return "";
}

std::vector<SectionErrors> errors_of(std::initializer_list<std::array<double, 2>> values) {
    std::vector<SectionErrors> errors;
    int n = 0;
    for (const auto& entry : values) errors.push_back(SectionErrors{++n, entry[0], entry[1]});
    return errors;
}

}  // namespace

TEST_CASE("a segment file reads with the layer's minimum width as default", "[wire]") {
    const SegmentFile file = read_segments(cases / "wires_small.toml", small_tech());
    REQUIRE(file.segments.size() == 2);
    CHECK(file.kit == "sky130");
    CHECK(file.segments[0].width_um == 0.14);
    CHECK(file.segments[0].driver.ohm == 100);
    CHECK(file.segments[0].driver.ramp_seconds() == Approx(10e-12 / 0.6));
    CHECK(file.segments[1].width_um == 0.56);
    CHECK(file.segments[1].load_ff == 0);

    // R and C of 50 um of met1 at its minimum width
    const auto tech = small_tech();
    CHECK(file.segments[0].wire_ohm(tech.layers[0]) == Approx(0.125 * 50 / 0.14).epsilon(1e-12));
    CHECK(file.segments[0].wire_farad(tech.layers[0]) ==
          Approx((25.7784e-6 * 0.14 + 2 * 40.567e-6) * 50 * 1e-12).epsilon(1e-12));
    CHECK(read_segments(cases / "wires_at_minimum.toml", small_tech()).segments[0].width_um == 0.14);
}

TEST_CASE("the wire report names the segment file it was given", "[wire]") {
    const WireTech tech = small_tech();
    const SegmentFile file = read_segments(cases / "wires_small.toml", tech);
    GateRun run;
    run.kit = "sky130";
    run.run = "test run";
    run.tech = &tech;
    run.segments = &file;
    run.segments_name = "tests/cases/wires_small.toml";
    const std::string report = gate_report(run);
    CHECK_THAT(report, ContainsSubstring("from the segments of `tests/cases/wires_small.toml`"));
    CHECK_THAT(report, !ContainsSubstring("wires/sky130.toml"));
}

TEST_CASE("a bad segment file fails naming the file, the segment and the key", "[wire]") {
    CHECK_THAT(segment_error("wires_unknown_layer.toml"),
               ContainsSubstring("wires_unknown_layer.toml") && ContainsSubstring("segment met1_short") &&
                   ContainsSubstring("'layer' names nokit1"));
    CHECK_THAT(segment_error("wires_narrow.toml"), ContainsSubstring("segment met1_short") &&
                                                       ContainsSubstring("'width_um' is 0.13 um, under the minimum width 0.14"));
    CHECK_THAT(segment_error("wires_zero_length.toml"),
               ContainsSubstring("segment met1_short") && ContainsSubstring("'length_um' must be positive"));
    CHECK_THAT(segment_error("wires_missing_load.toml"),
               ContainsSubstring("segment met1_short") && ContainsSubstring("missing key 'load_ff'"));
    CHECK_THAT(segment_error("wires_unknown_key.toml"),
               ContainsSubstring("segment met1_short") && ContainsSubstring("unknown key 'spacing_um'"));
    CHECK_THAT(segment_error("wires_unknown_driver.toml"),
               ContainsSubstring("segment met1_short") && ContainsSubstring("'driver' names nokit_driver"));
    CHECK_THAT(segment_error("wires_twice.toml"), ContainsSubstring("segment met1_short") &&
                                                      ContainsSubstring("given to two segments"));
    CHECK_THAT(segment_error("wires_bad_name.toml"), ContainsSubstring("segment met1.short") &&
                                                         ContainsSubstring("'name' must be a net name"));
    CHECK_THAT(segment_error("wires_garbled_length.toml"),
               ContainsSubstring("segment met1_short") && ContainsSubstring("'length_um' must be a number"));
    CHECK_THAT(segment_error("wires_garbled.toml"), ContainsSubstring("wires_garbled.toml:"));
    CHECK_THAT(segment_error("wires_nokit_missing.toml"),
               ContainsSubstring("wires_nokit_missing.toml") && ContainsSubstring("does not exist"));
}

TEST_CASE("the least ladder is the first within 0.5 % on delay and slew", "[wire]") {
    // Just past the limit on the slew, then just within it
    CHECK(least_sections(errors_of({{-8.5, 22.6}, {-0.04, 0.501}, {-0.03, 0.499}})) == 3);
    CHECK(least_sections(errors_of({{-8.5, 22.6}, {-0.04, 0.499}, {-0.03, 0.401}})) == 2);

    // Just past on the delay, either sign
    CHECK(least_sections(errors_of({{-0.501, 0.1}, {0.501, 0.1}, {0.499, 0.1}})) == 3);
    CHECK(least_sections(errors_of({{-0.499, 0.1}, {0.501, 0.1}})) == 1);

    // A later count within the limit does not displace an earlier one, in either order of entries
    auto errors = errors_of({{0.6, 0.6}, {0.2, 0.2}, {0.1, 0.1}});
    CHECK(least_sections(errors) == 2);
    std::reverse(errors.begin(), errors.end());
    CHECK(least_sections(errors) == 2);

    // None within
    CHECK(least_sections(errors_of({{0.6, 0.1}, {0.1, 0.6}})) == 0);
}

TEST_CASE("sizing values that are missing or not positive fail by name", "[wire]") {
    PointValues values;
    for (int n = 1; n <= most_sections; ++n) {
        values[fmt::format("delay_{}", n)] = 1e-10;
        values[fmt::format("slew_{}", n)] = 2e-10;
    }
    values["delay_1000"] = 1e-10;
    values["slew_1000"] = 2e-10;
    CHECK(section_errors(values).size() == static_cast<std::size_t>(most_sections));

    auto missing = values;
    missing.erase("slew_7");
    CHECK_THROWS_WITH(section_errors(missing), ContainsSubstring("slew_7 is missing"));
    auto zero = values;
    zero["delay_1000"] = 0;
    CHECK_THROWS_WITH(section_errors(zero), ContainsSubstring("delay_1000 is 0"));
    auto nan = values;
    nan["delay_3"] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS_WITH(section_errors(nan), ContainsSubstring("delay_3"));
}

TEST_CASE("a pi ladder's Elmore time is the distributed line's at every count", "[wire]") {
    const double wire_ohm = 1785.714, wire_farad = 169.486e-15, driver = 300, load = 7e-15;
    const double closed = driver * (wire_farad + load) + wire_ohm * (wire_farad / 2 + load);
    for (int n : {1, 2, 8, 1000}) CHECK(ladder_elmore(ladder(wire_ohm, wire_farad, n), driver, load) == Approx(closed).epsilon(1e-12));

    // The window holds the ramp and six Elmore times; the step is the finer of its thousandth and a
    // hundredth of the Elmore time
    const DeckWindow window = deck_window(1e-10, 2e-11);
    CHECK(window.stop == Approx(6.2e-10));
    CHECK(window.step == Approx(6.2e-13));
    const DeckWindow ramp_led = deck_window(1e-12, 1.6667e-11);
    CHECK(ramp_led.stop == Approx(2.2667e-11));
    CHECK(ramp_led.step == Approx(1e-14));
}

TEST_CASE("the gate keeps the largest error of each row and its segment", "[wire]") {
    Worst worst;
    CHECK_FALSE(worst.any);
    worst.take(-1.5, "first");
    worst.take(0.9, "second");
    CHECK(worst.pct == 1.5);
    CHECK(worst.where == "first");

    Worst other;
    other.take(0.9, "second");
    other.take(-1.5, "first");
    CHECK(other.pct == 1.5);
    CHECK(other.where == "first");

    Worst equal;
    equal.take(1.0, "first");
    equal.take(-1.0, "second");
    CHECK(equal.where == "first");
    CHECK_THROWS_WITH(equal.take(std::nan(""), "third"), ContainsSubstring("third: an error figure is not finite"));
}

TEST_CASE("a segment without a result is counted and leaves the rows", "[wire]") {
    auto result = [](const std::string& name, double moment_delay, bool pi_is_load, bool ok) {
        SegmentResult entry;
        entry.segment.name = name;
        entry.ok = ok;
        entry.pi_is_load = pi_is_load;
        entry.moment = FarEnd{moment_delay, 2e-10};
        entry.simulated = SegmentValues{1e-10, 2e-10, 1e-10, 2e-10, 1e-11, 1.02e-11};
        return entry;
    };
    const auto figures = gate_figures({result("a", 1.01e-10, true, true), result("b", 0.97e-10, false, true),
                                       result("c", 2e-10, true, false)});
    CHECK(figures.without_result == 1);
    CHECK(figures.delay.pct == Approx(3.0));
    CHECK(figures.delay.where == "b");
    CHECK(figures.pi.pct == Approx(2.0));
    CHECK(figures.pi.where == "a");
    CHECK_THAT(gate_lines(figures), ContainsSubstring("delay_error_pct = 3.0") &&
                                        ContainsSubstring("segments_without_result = 1"));

    // A row with no segment prints no figure, so that signoff finds it missing
    const auto none = gate_figures({result("c", 2e-10, true, false)});
    CHECK_THAT(gate_lines(none), !ContainsSubstring("delay_error_pct") && ContainsSubstring("segments_without_result = 1"));
}

TEST_CASE("2 mm of 0.14 um met1 on sky130 takes more than one section", "[wire][ngspice]") {
    PoolOptions options;
    options.jobs = 1;
    options.use_cache = false;
    options.work_dir = testing::scratch_folder("wire", "sizing");
    Pool pool(options);
    const auto tech = small_tech();
    const double wire_ohm = tech.layers[0].ohm_per_um(0.14) * 2000;
    const double wire_farad = tech.layers[0].pf_per_um(0.14) * 2000 * 1e-12;
    const auto runs = pool.run({sizing_job("sky130", "met1_0.14x2000", wire_ohm, wire_farad)});
    REQUIRE(runs[0].ok);
    const auto errors = section_errors(runs[0].points[0]);

    // One section is 8.5 % fast and its slew 22.6 % slow, as a matrix solution of the ladders gives
    CHECK(errors[0].delay_pct == Approx(-8.50).margin(0.02));
    CHECK(errors[0].slew_pct == Approx(22.60).margin(0.05));
    const int sections = least_sections(errors);
    CHECK(sections > 1);
    CHECK(sections == 8);

    // Seven sections miss by their slew (+0.518 % by the matrices) and eight pass (+0.396 %)
    CHECK(errors[6].slew_pct == Approx(0.518).margin(0.005));
    CHECK(errors[7].slew_pct == Approx(0.396).margin(0.005));
}

TEST_CASE("a pi with its capacitances swapped or lumped misses the pi row at the domain's edge", "[wire][ngspice]") {
    // 559 um of sky130 met1 (499.1 ohm) behind 500 ohm, the last segment of the gate inside the domain
    PoolOptions options;
    options.jobs = 2;
    options.use_cache = false;
    options.work_dir = testing::scratch_folder("wire", "pi");
    Pool pool(options);
    const auto tech = small_tech();
    Segment segment;
    segment.name = "met1_min_559_middle";
    segment.layer = "met1";
    segment.width_um = 0.14;
    segment.length_um = 559;
    segment.driver = WireDriver{"middle", 500, 30};
    segment.load_ff = 2;
    const double wire_ohm = segment.wire_ohm(tech.layers[0]);
    const double wire_farad = segment.wire_farad(tech.layers[0]);
    const DrivenWire driven{wire_ohm, wire_farad, 500, 2e-15, segment.driver.ramp_seconds()};
    REQUIRE(pi_is_load(driven));

    const PiModel right = pi_model(driven);
    const PiModel swapped{right.far_farad, right.ohm, right.near_farad};
    const PiModel lumped{right.near_farad + right.far_farad, right.ohm, 1e-21};
    const auto runs = pool.run({segment_job("sky130", segment, wire_ohm, wire_farad, 8, right),
                                segment_job("sky130", segment, wire_ohm, wire_farad, 8, swapped),
                                segment_job("sky130", segment, wire_ohm, wire_farad, 8, lumped)});
    for (const auto& run : runs) REQUIRE(run.ok);
    auto pi_error = [](const JobResult& run) {
        const SegmentValues values = segment_values(run.points[0]);
        return std::abs(values.pi_near / values.reference_near - 1) * 100;
    };
    CHECK(pi_error(runs[0]) < 3.0);
    CHECK(pi_error(runs[1]) > 3.0);
    CHECK(pi_error(runs[2]) > 3.0);
}
