// Fields of the committed CSV tables
#pragma once

#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace shiftlens {

// The fields between separators; a trailing separator gives a last empty field
std::vector<std::string> split_fields(const std::string& line, char separator);
std::string trimmed(const std::string& text);

// The whole text as a finite number, or a TableError naming where it stands
double number_field(const std::string& text, const std::string& where);
int whole_field(const std::string& text, const std::string& where);

// The header of a table: "# key: value" lines filling named fields, and "# deck: NAME KEY" lines
struct TableHeader {
    std::map<std::string, std::string*> fields;  // by name without the colon
    std::set<std::string> may_be_empty;
    std::map<std::string, int> lines;            // line of each field read
    std::vector<std::pair<std::string, std::string>>* decks = nullptr;

    // Reads one comment line. A TableError for an empty field, a field given twice, or a deck
    // line without a name and a SHA-256 key, or naming a deck twice.
    void read(const std::string& line, const std::string& where, int number);
};

}  // namespace shiftlens
