// Wires command
#pragma once

#include "pool/pool.hpp"

#include <filesystem>
#include <iosfwd>
#include <string>

namespace shiftlens {

struct WiresRequest {
    std::string kit;
    PoolOptions pool;
    std::string run;                    // names the run (default: "wire gate run of DATE (ngspice-N)")
    std::filesystem::path segments;     // default: wires/KIT.toml
    std::filesystem::path output = "build/wires";  // written as OUTPUT/KIT/
};

// Reads the kit's tech files and segments, runs the wire gate, prints its figures, and writes the
// report, the segment table, both SPEF files and the Verilog netlist. Returns 1 when a segment has
// no result (then no SPEF is written), 0 otherwise; a bad input throws before anything is written.
int wires_command(const WiresRequest& request, std::ostream& out);

struct ExtractedRequest {
    std::string kit;
    PoolOptions pool;
    std::string run;                    // names the run (default: "extraction run of DATE (ngspice-N)")
    std::filesystem::path stages;       // default: wires/KIT.extracted.toml
    std::filesystem::path output = "build/extracted";  // written as OUTPUT/KIT/
    std::filesystem::path pending;      // held to the listed stages where given
    std::filesystem::path limits;       // default: signoff/KIT.extracted.limits.toml
};

// Draws and extracts the stage file's stages with Magic, fits each layer's per-unit figures, runs
// the unseen stages as extracted and with the fitted ladder, prints the figures, and writes the
// report and the table. Returns 1 when a stage has no result or the pending list, where given, does
// not hold exactly the listed stages that miss, 0 otherwise.
int extracted_command(const ExtractedRequest& request, std::ostream& out);

}  // namespace shiftlens
