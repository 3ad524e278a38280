// Deck templates with @NAME@ placeholders
#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>

namespace shiftlens {

struct TemplateError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Replaces every @NAME@ (upper-case letters, digits and underscores). A placeholder with no value,
// or a value that no placeholder uses, is a TemplateError naming it and the template.
std::string render(const std::string& text, const std::map<std::string, std::string>& values,
                   const std::string& origin = "template");

// Reads decks/NAME from the source tree, or from $SHIFTLENS_DECKS where set
std::string load_template(const std::string& name);
std::filesystem::path default_decks_dir();

}  // namespace shiftlens
