// Fields of the committed CSV tables
#include "table/fields.hpp"

#include "table/error.hpp"

#include <fmt/format.h>

#include <cmath>
#include <sstream>

namespace shiftlens {

std::vector<std::string> split_fields(const std::string& line, char separator) {
    std::vector<std::string> fields;
    std::string field;
    std::istringstream in(line);
    while (std::getline(in, field, separator)) fields.push_back(field);
    if (!line.empty() && line.back() == separator) fields.push_back("");
    return fields;
}

std::string trimmed(const std::string& text) {
    auto first = text.find_first_not_of(" \t");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t") - first + 1);
}

double number_field(const std::string& text, const std::string& where) {
    size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size() || !std::isfinite(value))
        throw TableError(where + ": '" + text + "' is not a number");
    return value;
}

int whole_field(const std::string& text, const std::string& where) {
    size_t used = 0;
    int value = 0;
    try {
        value = std::stoi(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size()) throw TableError(where + ": '" + text + "' is not a whole number");
    return value;
}

void TableHeader::read(const std::string& line, const std::string& where, int number) {
    // the key: the text before the first colon. Where comments are kept, a line is one unless that
    // text is one word or a field's name.
    std::string rest = trimmed(line.substr(1));
    auto colon = rest.find(':');
    std::string name = colon == std::string::npos ? "" : trimmed(rest.substr(0, colon));
    bool deck = name == "deck" && decks;
    bool known = deck || fields.count(name);
    bool one_word = !name.empty() && name.find_first_of(" \t") == std::string::npos;
    if (!known && !one_word && comments) return;
    if (name.empty()) throw TableError(where + ": a header line is '# key: value'");
    if (!known) throw TableError(where + ": unknown header field '" + name + "'");
    rest = trimmed(rest.substr(colon + 1));

    // one deck and its key
    if (deck) {
        auto parts = split_fields(rest, ' ');
        if (parts.size() != 2 || parts[1].size() != 64)
            throw TableError(where + ": a deck line needs a name and a SHA-256 key");
        for (const auto& [seen, hash] : *decks)
            if (seen == parts[0]) throw TableError(where + ": the deck " + seen + " is named twice");
        decks->emplace_back(parts[0], parts[1]);
        deck_lines.push_back(number);
        return;
    }

    // one named field
    if (rest.empty() && !may_be_empty.count(name)) throw TableError(where + ": the " + name + " field is empty");
    if (lines.count(name)) throw TableError(fmt::format("{}: a second {} field, after line {}", where, name, lines[name]));
    *fields.at(name) = rest;
    lines[name] = number;
}

}  // namespace shiftlens
