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
    std::istringstream words(line.substr(1));
    std::string key, rest;
    words >> key;
    std::getline(words, rest);
    rest = trimmed(rest);
    if (key.empty() || key.back() != ':') return;
    std::string name = key.substr(0, key.size() - 1);

    // one deck and its key
    if (name == "deck" && decks) {
        auto deck = split_fields(rest, ' ');
        if (deck.size() != 2 || deck[1].size() != 64)
            throw TableError(where + ": a deck line needs a name and a SHA-256 key");
        for (const auto& [known, hash] : *decks)
            if (known == deck[0]) throw TableError(where + ": the deck " + known + " is named twice");
        decks->emplace_back(deck[0], deck[1]);
        return;
    }

    // one named field
    auto field = fields.find(name);
    if (field == fields.end()) return;
    if (rest.empty() && !may_be_empty.count(name)) throw TableError(where + ": the " + name + " field is empty");
    if (lines.count(name)) throw TableError(fmt::format("{}: a second {} field, after line {}", where, name, lines[name]));
    *field->second = rest;
    lines[name] = number;
}

}  // namespace shiftlens
