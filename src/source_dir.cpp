// The source tree's folder
#include "source_dir.hpp"

namespace shiftlens {

std::filesystem::path source_dir() { return SHIFTLENS_SOURCE_DIR; }

}  // namespace shiftlens
