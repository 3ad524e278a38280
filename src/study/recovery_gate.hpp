// Recovery gate over the gated pairs
#pragma once

#include "pool/pool.hpp"

#include <filesystem>
#include <iosfwd>
#include <string>
#include <vector>

namespace shiftlens {

// The pairs that the recovery gate holds on every kit: the reference's standard-cell pair and its own
// pair, nnmos and ppmos by the candidates the kit keeps
std::vector<std::vector<std::string>> gated_pairs();

struct RecoveryOptions {
    std::string kit;
    std::string corner = "tt";
    std::filesystem::path results;
    std::filesystem::path work;
    PoolOptions pool;
    bool sample = false;
    bool gate = false;
    std::string output;
};

// Runs the gate and prints its lines and figures to out; returns the exit status
int recovery_command(const RecoveryOptions& options, std::ostream& out);

}  // namespace shiftlens
