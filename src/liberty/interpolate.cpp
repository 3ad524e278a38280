// Lookup tables and their interpolation
#include "liberty/interpolate.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <utility>

namespace shiftlens {

namespace {

void check_index(const std::vector<double>& index, const char* name) {
    if (index.size() < 2) throw TableError(fmt::format("{} needs at least 2 points and has {}", name, index.size()));
    for (size_t k = 0; k < index.size(); ++k)
        if (!std::isfinite(index[k])) throw TableError(fmt::format("{} point {} is {}", name, k + 1, index[k]));
    for (size_t k = 1; k < index.size(); ++k)
        if (!(index[k] > index[k - 1]))
            throw TableError(fmt::format("{} does not rise strictly: point {} is {} after {}", name, k + 1, index[k],
                                         index[k - 1]));
}

// The interval of index that holds x, with the fraction of the way across it
std::pair<size_t, double> locate(const std::vector<double>& index, double x, const char* name) {
    if (!(x >= index.front() && x <= index.back()))
        throw TableError(fmt::format("the point {} on {} lies outside its span of {} to {}", x, name, index.front(),
                                     index.back()));
    size_t upper = std::upper_bound(index.begin(), index.end(), x) - index.begin();
    size_t lower = std::min(upper, index.size() - 1) - 1;
    return {lower, (x - index[lower]) / (index[lower + 1] - index[lower])};
}

}  // namespace

void check_table(const Table2& table) {
    check_index(table.index_1, "index_1");
    check_index(table.index_2, "index_2");

    if (table.values.size() != table.index_1.size())
        throw TableError(fmt::format("values has {} rows for the {} points of index_1", table.values.size(),
                                     table.index_1.size()));
    for (size_t i = 0; i < table.values.size(); ++i) {
        const auto& row = table.values[i];
        if (row.size() != table.index_2.size())
            throw TableError(fmt::format("row {} of values has {} columns for the {} points of index_2", i + 1,
                                         row.size(), table.index_2.size()));
        for (size_t j = 0; j < row.size(); ++j)
            if (!std::isfinite(row[j]))
                throw TableError(fmt::format("values row {} column {} is {}", i + 1, j + 1, row[j]));
    }
}

double interpolate(const Table2& table, double x1, double x2) {
    check_table(table);
    auto [i, t] = locate(table.index_1, x1, "index_1");
    auto [j, u] = locate(table.index_2, x2, "index_2");

    // Blend the four corners of the cell that holds the point
    const auto& values = table.values;
    return (1 - t) * (1 - u) * values[i][j] + t * (1 - u) * values[i + 1][j] + (1 - t) * u * values[i][j + 1] +
           t * u * values[i + 1][j + 1];
}

}  // namespace shiftlens
