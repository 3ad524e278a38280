// Lookup tables and their interpolation
#pragma once

#include "table/error.hpp"

#include <vector>

namespace shiftlens {

// An NLDM table: values[i][j] at index_1[i] (input transition) and index_2[j] (output load)
struct Table2 {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;
};

// A TableError when an index has fewer than two points or does not strictly rise, or when
// values does not hold exactly one row a point of index_1 and one column a point of index_2
void check_table(const Table2& table);

// Bilinear interpolation inside the table, its bounds included. A point outside it is a
// TableError: nothing is extrapolated.
double interpolate(const Table2& table, double x1, double x2);

}  // namespace shiftlens
