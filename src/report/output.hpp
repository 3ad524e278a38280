// Output files
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>

namespace shiftlens {

struct OutputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Writes the whole text or throws an OutputError naming the file; the folder must exist
void write_text(const std::filesystem::path& file, const std::string& text);

}  // namespace shiftlens
