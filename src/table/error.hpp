// Errors of tabulated values
#pragma once

#include <stdexcept>

namespace shiftlens {

// A table of values that is malformed, lacks a point or is asked for one outside it
struct TableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

}  // namespace shiftlens
