// The source tree's folder
#pragma once

#include <filesystem>

namespace shiftlens {

// Only source_dir.cpp sees the path, so that a copy of the tree recompiles one file.
std::filesystem::path source_dir();

}  // namespace shiftlens
