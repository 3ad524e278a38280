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

// The header of a table: "# key: value" lines filling named fields, and "# deck: NAME KEY" lines.
// A line's key is the text before its first colon. Where comments are kept, a line whose text
// before the colon is neither one word nor a field's name (names may have more words) is a
// comment. Every table reads its header through this reader, so that each refuses a key it does
// not have.
struct TableHeader {
    std::map<std::string, std::string*> fields;  // by name without the colon
    std::set<std::string> may_be_empty;
    std::map<std::string, int> lines;            // line of each field read
    std::vector<std::pair<std::string, std::string>>* decks = nullptr;  // deck lines are keys when set
    std::vector<int> deck_lines;                 // line of each deck read
    bool comments = true;                        // a "#" line without a key is a comment, or refused

    // Reads one "#" line. A TableError naming where it stands for an unknown key, an empty field, a
    // field given twice, a deck line without a name and a SHA-256 key or naming a deck twice, and a
    // line without a key when comments is false.
    void read(const std::string& line, const std::string& where, int number);
};

}  // namespace shiftlens
