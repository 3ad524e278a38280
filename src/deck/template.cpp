// Deck templates
#include "source_dir.hpp"
#include "deck/template.hpp"

#include <fmt/format.h>

#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <vector>

namespace shiftlens {

namespace {

bool is_placeholder(const std::string& name) {
    if (name.empty() || name.front() < 'A' || name.front() > 'Z') return false;
    for (const char c : name) {
        const bool allowed = (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_';
        if (!allowed) return false;
    }
    return true;
}

std::string join(const std::set<std::string>& names) {
    std::string text;
    for (const auto& name : names) text += (text.empty() ? "" : ", ") + name;
    return text;
}

}  // namespace

std::string render(const std::string& text, const std::map<std::string, std::string>& values,
                   const std::string& origin) {
    std::string output;
    output.reserve(text.size());
    std::set<std::string> used;
    std::set<std::string> missing;

    // Substitute every @NAME@ and copy the rest
    std::size_t position = 0;
    while (position < text.size()) {
        const auto open = text.find('@', position);
        if (open == std::string::npos) {
            output.append(text, position, std::string::npos);
            break;
        }
        output.append(text, position, open - position);

        const auto close = text.find('@', open + 1);
        const std::string name = close == std::string::npos ? "" : text.substr(open + 1, close - open - 1);
        if (!is_placeholder(name)) {
            output += '@';
            position = open + 1;
            continue;
        }

        const auto value = values.find(name);
        if (value == values.end()) {
            missing.insert(name);
        } else {
            output += value->second;
            used.insert(name);
        }
        position = close + 1;
    }

    // Check both directions
    if (!missing.empty())
        throw TemplateError(fmt::format("{}: no value for placeholder {}", origin, join(missing)));
    std::set<std::string> unused;
    for (const auto& [name, value] : values)
        if (used.count(name) == 0) unused.insert(name);
    if (!unused.empty())
        throw TemplateError(fmt::format("{}: value {} is given but no placeholder uses it", origin, join(unused)));
    return output;
}

std::string load_template(const std::string& name) {
    const auto path = default_decks_dir() / name;
    std::ifstream stream(path, std::ios::binary);
    if (!std::filesystem::is_regular_file(path) || !stream)
        throw TemplateError(fmt::format("deck template {} not found at {}", name, path.string()));
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    return buffer.str();
}

std::filesystem::path default_decks_dir() {
    const char* configured = std::getenv("SHIFTLENS_DECKS");
    if (configured && *configured) return configured;
    return source_dir() / "decks";
}

}  // namespace shiftlens
