// Study commands
#pragma once

#include "pool/pool.hpp"

#include <filesystem>
#include <iosfwd>
#include <string>
#include <vector>

namespace shiftlens {

// The options every study command shares, with their defaults already applied
struct CommonOptions {
    std::string kit;
    std::string corner = "tt";
    std::filesystem::path results;  // folder of delay tables
    PoolOptions pool;
};

// The items of a list, empty ones dropped
std::vector<std::string> split_list(const std::string& text, char separator = ',');

// Each command prints its lines to out and returns the exit status. A failure throws.

int characterise_command(const CommonOptions& common, const std::string& cells_text, std::string tolerance_name,
                         const std::string& run, std::ostream& out);

int chip_command(const CommonOptions& common, const std::string& cells_text, double dvtn, double dvtp, int stages,
                 const std::string& die, const std::string& output, std::string tolerance_name,
                 const std::string& form_text, bool frequencies, std::ostream& out);

int estimate_command(const CommonOptions& common, const std::string& input, const std::string& typical_mode,
                     const std::string& output, int max_iterations, std::ostream& out);

int tolerance_command(const CommonOptions& common, const std::string& run, std::ostream& out);

int rings_command(const CommonOptions& common, const std::string& cells_text, const std::string& lengths_text,
                  const std::string& long_cells_text, std::string tolerance_name, const std::string& run, std::string output, std::string report,
                  bool study, bool grid, std::ostream& out);

int ring_estimates_command(const CommonOptions& common, const std::string& cells_text,
                           const std::string& lengths_text, const std::string& points_text, const std::string& run,
                           std::string output, std::string report, bool append, std::ostream& out);

int tables_command(const CommonOptions& common, std::ostream& out);

}  // namespace shiftlens
