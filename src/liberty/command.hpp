// Liberty command
#pragma once

#include "pool/pool.hpp"

#include <filesystem>
#include <iosfwd>
#include <string>

namespace shiftlens {

struct LibertyRequest {
    std::string kit;
    std::string corner = "tt";
    PoolOptions pool;
    std::string cells;   // comma-separated; empty for every cell of the kit's library
    std::string run;     // names a characterisation run
    std::filesystem::path output = "build/lib";  // libraries, as OUTPUT/KIT/CORNER/
    std::filesystem::path tables;   // where a characterisation writes its arc tables (empty: output)
    std::filesystem::path results;  // where from_tables reads them, as RESULTS/KIT/CORNER/liberty/
    std::string report;  // also written here unless empty
    bool per_point = false;
    bool from_tables = false;  // write the library from committed tables instead of characterising
    bool sample = false;       // with from_tables, simulate each table's sample again and compare
};

// Characterises the cells at the corner, or reads their committed tables, and writes the library
// and the Verilog models of the own cells written to it. Prints the grid and cost summary. From
// tables, it also compares each table's sample decks with the present ones by cache key and, with
// sample, every value of a fresh simulation of the sample with the table's. Returns 1 when a key
// or a sample value misses, 0 otherwise; a failure throws.
int liberty_command(const LibertyRequest& request, std::ostream& out);

}  // namespace shiftlens
