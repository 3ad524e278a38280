// Output files
#include "report/output.hpp"

#include <fstream>

namespace shiftlens {

void write_text(const std::filesystem::path& file, const std::string& text) {
    std::ofstream out(file, std::ios::binary | std::ios::trunc);
    if (!out) throw OutputError("cannot open " + file.string() + " for writing");
    out << text;
    out.close();
    if (!out) throw OutputError("cannot write " + file.string());
}

}  // namespace shiftlens
