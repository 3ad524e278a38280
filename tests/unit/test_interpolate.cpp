// Bilinear interpolation of NLDM tables
#include "liberty/interpolate.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <limits>

using namespace shiftlens;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

// values[i][j] = 1 + 2 i + 5 j + 3 i j + i^2, which is not a plane and has four unequal corners:
//   index_1 \ index_2   0.002  0.01  0.05
//   0.1                     1     6    11
//   0.3                     4    12    20
//   1.0                     9    20    31
Table2 sample_table() {
    Table2 table;
    table.index_1 = {0.1, 0.3, 1.0};
    table.index_2 = {0.002, 0.01, 0.05};
    for (int i = 0; i < 3; ++i) {
        table.values.emplace_back();
        for (int j = 0; j < 3; ++j) table.values.back().push_back(1 + 2 * i + 5 * j + 3 * i * j + i * i);
    }
    return table;
}

Catch::Approx near(double value) { return Catch::Approx(value).epsilon(1e-12); }

}  // namespace

TEST_CASE("interpolate blends the first cell of the table off both grids", "[interpolate]") {
    // x1 = 0.25: t = (0.25 - 0.1) / (0.3 - 0.1) = 0.75
    // x2 = 0.004: u = (0.004 - 0.002) / (0.01 - 0.002) = 0.25
    // 0.25*0.75*1 + 0.75*0.75*4 + 0.25*0.25*6 + 0.75*0.25*12 = 0.1875 + 2.25 + 0.375 + 2.25 = 5.0625
    CHECK(interpolate(sample_table(), 0.25, 0.004) == near(5.0625));
}

TEST_CASE("interpolate blends the last interval of each axis off both grids", "[interpolate]") {
    Table2 table = sample_table();

    // last in both: t = (0.65 - 0.3) / (1.0 - 0.3) = 0.5, u = (0.04 - 0.01) / (0.05 - 0.01) = 0.75
    // 0.5*0.25*12 + 0.5*0.25*20 + 0.5*0.75*20 + 0.5*0.75*31 = 1.5 + 2.5 + 7.5 + 11.625 = 23.125
    CHECK(interpolate(table, 0.65, 0.04) == near(23.125));

    // last in index_1, first in index_2: t = 0.5, u = 0.25
    // 0.5*0.75*4 + 0.5*0.75*9 + 0.5*0.25*12 + 0.5*0.25*20 = 1.5 + 3.375 + 1.5 + 2.5 = 8.875
    CHECK(interpolate(table, 0.65, 0.004) == near(8.875));

    // first in index_1, last in index_2: t = 0.75, u = 0.75
    // 0.25*0.25*6 + 0.75*0.25*12 + 0.25*0.75*11 + 0.75*0.75*20 = 0.375 + 2.25 + 2.0625 + 11.25 = 15.9375
    CHECK(interpolate(table, 0.25, 0.04) == near(15.9375));
}

TEST_CASE("interpolate on a grid line of one axis is linear in the other", "[interpolate]") {
    Table2 table = sample_table();

    // x1 = 0.3 on the grid, u = (0.03 - 0.01) / (0.05 - 0.01) = 0.5: 0.5*12 + 0.5*20 = 16
    CHECK(interpolate(table, 0.3, 0.03) == near(16.0));

    // x2 = 0.01 on the grid, t = (0.2 - 0.1) / (0.3 - 0.1) = 0.5: 0.5*6 + 0.5*12 = 9
    CHECK(interpolate(table, 0.2, 0.01) == near(9.0));
}

TEST_CASE("interpolate returns the table value at every grid point", "[interpolate]") {
    Table2 table = sample_table();
    for (size_t i = 0; i < 3; ++i)
        for (size_t j = 0; j < 3; ++j) {
            INFO("row " << i << ", column " << j);
            CHECK(interpolate(table, table.index_1[i], table.index_2[j]) == near(table.values[i][j]));
        }
}

TEST_CASE("interpolate returns the four corners of the table", "[interpolate]") {
    Table2 table = sample_table();
    CHECK(interpolate(table, 0.1, 0.002) == near(1.0));
    CHECK(interpolate(table, 0.1, 0.05) == near(11.0));
    CHECK(interpolate(table, 1.0, 0.002) == near(9.0));
    CHECK(interpolate(table, 1.0, 0.05) == near(31.0));
}

TEST_CASE("interpolate refuses a point just outside each side of the table", "[interpolate]") {
    Table2 table = sample_table();
    double below = -std::numeric_limits<double>::infinity(), above = std::numeric_limits<double>::infinity();

    CHECK_THROWS_MATCHES(interpolate(table, std::nextafter(0.1, below), 0.01), TableError,
                         MessageMatches(ContainsSubstring("index_1") && ContainsSubstring("0.1 to 1")));
    CHECK_THROWS_MATCHES(interpolate(table, std::nextafter(1.0, above), 0.01), TableError,
                         MessageMatches(ContainsSubstring("index_1")));
    CHECK_THROWS_MATCHES(interpolate(table, 0.3, std::nextafter(0.002, below)), TableError,
                         MessageMatches(ContainsSubstring("index_2") && ContainsSubstring("0.002 to 0.05")));
    CHECK_THROWS_MATCHES(interpolate(table, 0.3, std::nextafter(0.05, above)), TableError,
                         MessageMatches(ContainsSubstring("index_2")));
    CHECK_THROWS_AS(interpolate(table, std::nan(""), 0.01), TableError);
    CHECK_THROWS_AS(interpolate(table, 0.3, std::nan("")), TableError);
}

TEST_CASE("interpolate reads x1 on index_1 and x2 on index_2", "[interpolate]") {
    // Give both axes the same points, so that a point and its mirror both lie inside the table
    Table2 table = sample_table();
    table.index_2 = table.index_1;

    // x1 = 0.2 (t = 0.5, first interval), x2 = 0.65 (u = 0.5, last interval): (6 + 12 + 11 + 20) / 4 = 12.25
    CHECK(interpolate(table, 0.2, 0.65) == near(12.25));
    // x1 = 0.65 (t = 0.5, last interval), x2 = 0.2 (u = 0.5, first interval): (4 + 9 + 12 + 20) / 4 = 11.25
    CHECK(interpolate(table, 0.65, 0.2) == near(11.25));
}

TEST_CASE("check_table refuses a missing row, a missing column and a ragged row", "[interpolate]") {
    CHECK_NOTHROW(check_table(sample_table()));

    Table2 missing_row = sample_table();
    missing_row.values.pop_back();
    CHECK_THROWS_MATCHES(check_table(missing_row), TableError, MessageMatches(ContainsSubstring("2 rows")));
    CHECK_THROWS_AS(interpolate(missing_row, 0.2, 0.004), TableError);

    Table2 extra_row = sample_table();
    extra_row.values.push_back({1, 2, 3});
    CHECK_THROWS_MATCHES(check_table(extra_row), TableError, MessageMatches(ContainsSubstring("4 rows")));

    Table2 missing_column = sample_table();
    for (auto& row : missing_column.values) row.pop_back();
    CHECK_THROWS_MATCHES(check_table(missing_column), TableError, MessageMatches(ContainsSubstring("row 1")));
    CHECK_THROWS_AS(interpolate(missing_column, 0.2, 0.004), TableError);

    Table2 ragged = sample_table();
    ragged.values[1].pop_back();
    CHECK_THROWS_MATCHES(check_table(ragged), TableError,
                         MessageMatches(ContainsSubstring("row 2") && ContainsSubstring("2 columns")));
    CHECK_THROWS_AS(interpolate(ragged, 0.2, 0.004), TableError);

    Table2 long_row = sample_table();
    long_row.values[2].push_back(40);
    CHECK_THROWS_MATCHES(check_table(long_row), TableError,
                         MessageMatches(ContainsSubstring("row 3") && ContainsSubstring("4 columns")));
}

TEST_CASE("check_table refuses an index of fewer than two points or not strictly rising", "[interpolate]") {
    Table2 flat = sample_table();
    flat.index_1 = {0.1, 0.3, 0.3};
    CHECK_THROWS_MATCHES(check_table(flat), TableError,
                         MessageMatches(ContainsSubstring("index_1") && ContainsSubstring("point 3")));
    CHECK_THROWS_AS(interpolate(flat, 0.2, 0.004), TableError);

    Table2 falling = sample_table();
    falling.index_2 = {0.002, 0.05, 0.01};
    CHECK_THROWS_MATCHES(check_table(falling), TableError,
                         MessageMatches(ContainsSubstring("index_2") && ContainsSubstring("point 3")));
    CHECK_THROWS_AS(interpolate(falling, 0.2, 0.004), TableError);

    Table2 single = sample_table();
    single.index_1 = {0.1};
    single.values.resize(1);
    CHECK_THROWS_MATCHES(check_table(single), TableError,
                         MessageMatches(ContainsSubstring("index_1") && ContainsSubstring("has 1")));

    Table2 empty = sample_table();
    empty.index_2 = {};
    for (auto& row : empty.values) row.clear();
    CHECK_THROWS_MATCHES(check_table(empty), TableError,
                         MessageMatches(ContainsSubstring("index_2") && ContainsSubstring("has 0")));

    // two points are the least an index may hold
    Table2 two = sample_table();
    two.index_1 = {0.1, 0.3};
    two.values.pop_back();
    CHECK_NOTHROW(check_table(two));
    CHECK(interpolate(two, 0.3, 0.05) == near(20.0));
}

TEST_CASE("check_table refuses an index point or value that is not finite", "[interpolate]") {
    Table2 nan_value = sample_table();
    nan_value.values[1][2] = std::nan("");
    CHECK_THROWS_MATCHES(check_table(nan_value), TableError,
                         MessageMatches(ContainsSubstring("row 2 column 3")));

    Table2 infinite_index = sample_table();
    infinite_index.index_2[2] = std::numeric_limits<double>::infinity();
    CHECK_THROWS_MATCHES(check_table(infinite_index), TableError,
                         MessageMatches(ContainsSubstring("index_2 point 3")));
}
