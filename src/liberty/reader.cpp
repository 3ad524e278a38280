// Liberty and LEF reader
#include "liberty/reader.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <array>
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstring>
#include <fstream>
#include <map>
#include <optional>
#include <string_view>
#include <vector>

namespace shiftlens {

namespace fs = std::filesystem;

namespace {

template <typename Error>
std::string read_text(const fs::path& file) {
    std::ifstream stream(file, std::ios::binary);
    if (!stream || !fs::is_regular_file(file)) throw Error(fmt::format("{}: cannot be opened", file.string()));
    stream.seekg(0, std::ios::end);
    const auto size = static_cast<std::size_t>(stream.tellg());
    stream.seekg(0, std::ios::beg);
    std::string text(size, '\0');
    if (!stream.read(text.data(), static_cast<std::streamsize>(size)))
        throw Error(fmt::format("{}: cannot be read", file.string()));
    return text;
}

bool is_space(char c) {
    return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v';
}

// Read the whole text as one number. A leading plus is stripped first, because from_chars
// does not take it.
std::optional<double> parse_number(std::string_view text) {
    while (!text.empty() && is_space(text.front())) text.remove_prefix(1);
    while (!text.empty() && is_space(text.back())) text.remove_suffix(1);
    if (!text.empty() && text.front() == '+') text.remove_prefix(1);
    if (text.empty() || text.front() == '+') return std::nullopt;
    double value = 0;
    const auto [end, status] = std::from_chars(text.data(), text.data() + text.size(), value);
    if (status != std::errc() || end != text.data() + text.size() || !std::isfinite(value)) return std::nullopt;
    return value;
}

// Liberty tokens

enum class Kind { Word, String, Open, Close, Begin, End, Colon, Semicolon, Comma, EndOfFile };

struct Token {
    Kind kind = Kind::EndOfFile;
    std::string_view text;  // a string's text is without its quotes
    int line = 0;
};

std::string describe(const Token& token) {
    switch (token.kind) {
    case Kind::Word: return fmt::format("'{}'", token.text);
    case Kind::String: return fmt::format("\"{}\"", token.text);
    case Kind::EndOfFile: return "the end of the file";
    default: return fmt::format("'{}'", token.text);
    }
}

class Lexer {
public:
    Lexer(const fs::path& file, std::string_view text) : file_(file), text_(text) {}

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw LibertyError(fmt::format("{}:{}: {}", file_.string(), line, message));
    }

    Token next() {
        skip_blank();
        Token token;
        token.line = line_;
        if (position_ >= text_.size()) return token;

        const char c = text_[position_];
        const auto single = [&](Kind kind) {
            token.kind = kind;
            token.text = text_.substr(position_++, 1);
            return token;
        };
        switch (c) {
        case '(': return single(Kind::Open);
        case ')': return single(Kind::Close);
        case '{': return single(Kind::Begin);
        case '}': return single(Kind::End);
        case ':': return single(Kind::Colon);
        case ';': return single(Kind::Semicolon);
        case ',': return single(Kind::Comma);
        case '"': return quoted(token);
        case '\\': fail_backslash();
        default: break;
        }

        const std::size_t start = position_;
        while (position_ < text_.size()) {
            const char d = text_[position_];
            if (is_space(d) || std::strchr("(){}:;,\"\\", d) != nullptr) break;
            if (d == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') break;
            ++position_;
        }
        token.kind = Kind::Word;
        token.text = text_.substr(start, position_ - start);
        return token;
    }

private:
    // Name what follows a backslash that skip_blank did not take as a line continuation
    [[noreturn]] void fail_backslash() const {
        const auto after = text_.find_first_not_of(" \t\r", position_ + 1);
        if (after == std::string_view::npos) fail(line_, "a backslash at the end of the file, with no line after it");
        fail(line_, fmt::format("a backslash before '{}', which does not end the line", text_[after]));
    }

    // Skip whitespace, comments and line continuations
    void skip_blank() {
        while (position_ < text_.size()) {
            const char c = text_[position_];
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (is_space(c)) {
                ++position_;
            } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') {
                const int start = line_;
                const auto close = text_.find("*/", position_ + 2);
                if (close == std::string_view::npos) fail(start, "a comment that is never closed");
                line_ += static_cast<int>(std::count(text_.begin() + static_cast<std::ptrdiff_t>(position_),
                                                     text_.begin() + static_cast<std::ptrdiff_t>(close), '\n'));
                position_ = close + 2;
            } else if (c == '\\') {
                std::size_t after = position_ + 1;
                while (after < text_.size() && (text_[after] == ' ' || text_[after] == '\t' || text_[after] == '\r'))
                    ++after;
                if (after >= text_.size() || text_[after] != '\n') return;
                position_ = after;
            } else {
                return;
            }
        }
    }

    Token quoted(Token& token) {
        const std::size_t start = ++position_;
        while (position_ < text_.size() && text_[position_] != '"') {
            if (text_[position_] == '\n') ++line_;
            if (text_[position_] == '\\' && position_ + 1 < text_.size()) {
                ++position_;
                if (text_[position_] == '\n') ++line_;
            }
            ++position_;
        }
        if (position_ >= text_.size()) fail(token.line, "a string that is never closed");
        token.kind = Kind::String;
        token.text = text_.substr(start, position_ - start);
        ++position_;
        return token;
    }

    const fs::path& file_;
    std::string_view text_;
    std::size_t position_ = 0;
    int line_ = 1;
};

// Liberty statements, read one level at a time

enum class Form { Simple, Complex, Group, End };

struct Statement {
    Form form = Form::End;
    std::string_view name;
    std::vector<Token> values;  // a simple attribute's value, or the arguments in parentheses
    int line = 0;
};

class Parser {
public:
    Parser(const fs::path& file, std::string_view text) : lexer_(file, text) {}

    [[noreturn]] void fail(int line, const std::string& message) const { lexer_.fail(line, message); }

    // The next statement at the present level. End stands for the closing brace, or for the
    // end of the file outside every group.
    Statement next() {
        Token token = lexer_.next();
        while (token.kind == Kind::Semicolon) token = lexer_.next();

        Statement statement;
        statement.line = token.line;
        if (token.kind == Kind::End) {
            if (open_.empty()) fail(token.line, "a closing brace without a group");
            const int opened = open_.back().second;
            open_.pop_back();
            if (open_.empty()) expect_end(opened);
            return statement;
        }
        if (token.kind == Kind::EndOfFile) {
            if (!open_.empty())
                fail(token.line, fmt::format("the file ends inside the {} group of line {}", open_.back().first,
                                             open_.back().second));
            return statement;
        }
        if (token.kind != Kind::Word) fail(token.line, fmt::format("an attribute or group name was expected, not {}",
                                                                   describe(token)));
        statement.name = token.text;

        const Token after = lexer_.next();
        if (after.kind == Kind::Colon) {
            statement.form = Form::Simple;
            for (Token value = lexer_.next(); value.kind != Kind::Semicolon; value = lexer_.next()) {
                if (value.kind != Kind::Word && value.kind != Kind::String)
                    fail(value.line, fmt::format("{} of line {} should end with ';', not {}", statement.name,
                                                statement.line, describe(value)));
                statement.values.push_back(value);
            }
            if (statement.values.empty()) fail(statement.line, fmt::format("{} has no value", statement.name));
            return statement;
        }
        if (after.kind != Kind::Open)
            fail(after.line, fmt::format("{} should be followed by ':' or '(', not {}", statement.name, describe(after)));

        for (Token argument = lexer_.next(); argument.kind != Kind::Close; argument = lexer_.next()) {
            if (argument.kind == Kind::Comma) continue;
            if (argument.kind != Kind::Word && argument.kind != Kind::String)
                fail(argument.line, fmt::format("the arguments of {} should end with ')', not {}", statement.name,
                                                describe(argument)));
            statement.values.push_back(argument);
        }
        const Token close = lexer_.next();
        if (close.kind == Kind::Semicolon) {
            statement.form = Form::Complex;
        } else if (close.kind == Kind::Begin) {
            statement.form = Form::Group;
            open_.emplace_back(std::string(statement.name), statement.line);
        } else {
            fail(close.line, fmt::format("{} (...) should be followed by ';' or '{{', not {}", statement.name,
                                         describe(close)));
        }
        return statement;
    }

    // Require the end of the file after the library group, where only blanks and comments may follow
    void expect_end(int library_line) {
        const Token rest = lexer_.next();
        if (rest.kind != Kind::EndOfFile)
            fail(rest.line, fmt::format("{} follows the library group of line {}, which must end the file",
                                        describe(rest), library_line));
    }

    // Skip the body of the group that next() has just opened
    void skip_group() {
        const auto [name, line] = open_.back();
        int depth = 1;
        while (depth > 0) {
            const Token token = lexer_.next();
            if (token.kind == Kind::Begin) ++depth;
            if (token.kind == Kind::End) --depth;
            if (token.kind == Kind::EndOfFile)
                fail(token.line, fmt::format("the file ends inside the {} group of line {}", name, line));
        }
        open_.pop_back();
    }

    // Open the library group that begins the file
    Statement open_library() {
        const Statement library = next();
        if (library.form != Form::Group || library.name != "library")
            fail(library.line, "the file does not begin with a library group");
        if (library.values.size() != 1) fail(library.line, "the library group should have exactly one name");
        return library;
    }

private:
    Lexer lexer_;
    std::vector<std::pair<std::string, int>> open_;
};

// Header attributes

constexpr std::array<const char*, 9> number_names = {
    "input_threshold_pct_rise",      "input_threshold_pct_fall",      "output_threshold_pct_rise",
    "output_threshold_pct_fall",     "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
};
constexpr std::array<const char*, 3> nominal_names = {"nom_voltage", "nom_temperature", "nom_process"};
constexpr std::array<const char*, 5> unit_names = {"time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                                                   "pulling_resistance_unit"};

bool is_header_attribute(std::string_view name) {
    const auto in = [&](const auto& names) {
        return std::any_of(names.begin(), names.end(), [&](const char* item) { return name == item; });
    };
    return in(number_names) || in(nominal_names) || in(unit_names) || name == "capacitive_load_unit";
}

bool is_unit_symbol(std::string_view symbol) {
    return !symbol.empty() && std::all_of(symbol.begin(), symbol.end(), [](char c) {
        return std::isalpha(static_cast<unsigned char>(c)) != 0;
    });
}

class HeaderReader {
public:
    explicit HeaderReader(std::map<std::string_view, Statement> found) : found_(std::move(found)) {}

    const std::vector<std::string>& errors() const { return errors_; }

    std::optional<double> number(const char* name) {
        const Statement* statement = simple(name);
        if (!statement) return std::nullopt;
        const auto value = parse_number(statement->values.front().text);
        if (!value) add(statement->line, fmt::format("{} is '{}', not a number", name, statement->values.front().text));
        return value;
    }

    // A number that must lie above low (or at it, when low_included) and at or below high
    double bounded(const char* name, double low, bool low_included, double high) {
        const auto value = number(name);
        if (!value) return 0;
        if (*value < low || (*value == low && !low_included) || *value > high)
            add(found_.at(name).line, fmt::format("{} is {}, outside {} {} to {}", name, *value, low,
                                                  low_included ? "(included)" : "(excluded)", high));
        return *value;
    }

    LibertyUnit unit(const char* name) {
        const Statement* statement = simple(name);
        if (!statement) return {};
        const std::string_view text = statement->values.front().text;
        std::size_t split = 0;
        while (split < text.size() && std::strchr("0123456789.+-", text[split]) != nullptr) ++split;
        const auto scale = parse_number(text.substr(0, split));
        const std::string_view symbol = text.substr(split);
        if (!scale || *scale <= 0 || !is_unit_symbol(symbol)) {
            add(statement->line, fmt::format("{} is '{}', not a scale and a unit such as 1ns", name, text));
            return {};
        }
        return {*scale, std::string(symbol)};
    }

    // capacitive_load_unit (1,pf) is the one complex attribute of the header
    LibertyUnit load_unit() {
        const char* name = "capacitive_load_unit";
        const auto entry = found_.find(name);
        if (entry == found_.end()) {
            missing(name);
            return {};
        }
        const Statement& statement = entry->second;
        const bool pair = statement.form == Form::Complex && statement.values.size() == 2;
        const auto scale = pair ? parse_number(statement.values[0].text) : std::nullopt;
        if (!scale || *scale <= 0 || !is_unit_symbol(statement.values[1].text)) {
            add(statement.line, fmt::format("{} should give a scale and a unit, such as {} (1, pf)", name, name));
            return {};
        }
        return {*scale, std::string(statement.values[1].text)};
    }

private:
    void add(int line, const std::string& message) { errors_.push_back(fmt::format("line {}: {}", line, message)); }

    void missing(const char* name) { errors_.push_back(fmt::format("{} is missing from the library header", name)); }

    const Statement* simple(const char* name) {
        const auto entry = found_.find(name);
        if (entry == found_.end()) {
            missing(name);
            return nullptr;
        }
        if (entry->second.form != Form::Simple || entry->second.values.size() != 1) {
            add(entry->second.line, fmt::format("{} should read '{} : value ;'", name, name));
            return nullptr;
        }
        return &entry->second;
    }

    std::map<std::string_view, Statement> found_;
    std::vector<std::string> errors_;
};

// Index spans

struct Template {
    std::array<std::string, 3> variables;
    std::array<std::optional<Statement>, 3> indices;
};

constexpr std::array<const char*, 4> table_names = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

bool is_delay_table(std::string_view name) {
    return std::any_of(table_names.begin(), table_names.end(), [&](const char* item) { return name == item; });
}

// The span quantity of a template variable: 0 for the transition, 1 for the load
std::optional<int> quantity_of(std::string_view variable) {
    if (variable == "input_net_transition") return 0;
    if (variable == "total_output_net_capacitance") return 1;
    return std::nullopt;
}

class SpanReader {
public:
    SpanReader(const fs::path& file, std::string_view text, std::string cell)
        : file_(file), parser_(file, text), cell_(std::move(cell)) {}

    IndexSpan read() {
        parser_.open_library();
        bool found = false;
        for (Statement statement = parser_.next(); statement.form != Form::End; statement = parser_.next()) {
            if (statement.form != Form::Group) continue;
            if (statement.name == "lu_table_template" && statement.values.size() == 1) {
                templates_[std::string(statement.values[0].text)] = read_template();
            } else if (statement.name == "cell" && statement.values.size() == 1 &&
                       statement.values[0].text == cell_) {
                walk(false);
                found = true;
                break;
            } else {
                parser_.skip_group();
            }
        }
        if (!found) throw LibertyError(fmt::format("{}: cell {} is not in the library", file_.string(), cell_));

        for (std::size_t kind = 0; kind < table_names.size(); ++kind) {
            if (seen_[kind] == 0)
                throw LibertyError(
                    fmt::format("{}: cell {} has no {} table in a timing group", file_.string(), cell_, table_names[kind]));
        }
        return span_;
    }

private:
    Template read_template() {
        Template result;
        for (Statement statement = parser_.next(); statement.form != Form::End; statement = parser_.next()) {
            if (statement.form == Form::Group) {
                parser_.skip_group();
                continue;
            }
            for (int slot = 0; slot < 3; ++slot) {
                const std::string number = std::to_string(slot + 1);
                if (statement.name == "variable_" + number && statement.form == Form::Simple)
                    result.variables[static_cast<std::size_t>(slot)] = std::string(statement.values.front().text);
                if (statement.name == "index_" + number && statement.form == Form::Complex)
                    result.indices[static_cast<std::size_t>(slot)] = statement;
            }
        }
        return result;
    }

    // Descend through pins, buses and bundles to the timing groups
    void walk(bool in_timing) {
        for (Statement statement = parser_.next(); statement.form != Form::End; statement = parser_.next()) {
            if (statement.form != Form::Group) continue;
            if (in_timing && is_delay_table(statement.name)) {
                read_table(statement);
            } else if (!in_timing && statement.name == "timing") {
                walk(true);
            } else if (!in_timing && (statement.name == "pin" || statement.name == "bus" || statement.name == "bundle")) {
                walk(false);
            } else {
                parser_.skip_group();
            }
        }
    }

    void read_table(const Statement& table) {
        const auto where = fmt::format("cell {}, {} of line {}", cell_, table.name, table.line);
        if (table.values.size() != 1) parser_.fail(table.line, fmt::format("{}: names no template", where));
        const std::string template_name(table.values[0].text);

        std::array<std::optional<Statement>, 2> own;
        for (Statement statement = parser_.next(); statement.form != Form::End; statement = parser_.next()) {
            if (statement.form == Form::Group) {
                parser_.skip_group();
                continue;
            }
            if (statement.name == "index_1") own[0] = statement;
            if (statement.name == "index_2") own[1] = statement;
        }

        const auto entry = templates_.find(template_name);
        if (entry == templates_.end())
            parser_.fail(table.line,
                         fmt::format("{}: template {} is not an lu_table_template of the header", where, template_name));
        const Template& pattern = entry->second;

        // Match each index to its variable, because a template may put the load first
        const auto first = quantity_of(pattern.variables[0]);
        const auto second = quantity_of(pattern.variables[1]);
        if (!first || !second || *first == *second || !pattern.variables[2].empty())
            parser_.fail(table.line, fmt::format("{}: the variables of template {} are not exactly input_net_transition "
                                                 "and total_output_net_capacitance",
                                                 where, template_name));

        for (std::size_t slot = 0; slot < 2; ++slot) {
            const auto& index = own[slot] ? own[slot] : pattern.indices[slot];
            if (!index)
                parser_.fail(table.line, fmt::format("{}: neither the table nor its template {} gives index_{}", where,
                                                     template_name, slot + 1));
            const auto values = read_index(*index, where);
            const auto [least, greatest] = std::minmax_element(values.begin(), values.end());
            const bool transition = (slot == 0 ? *first : *second) == 0;
            double& low = transition ? span_.transition_min : span_.load_min;
            double& high = transition ? span_.transition_max : span_.load_max;
            if (tables_ == 0 || *least < low) low = *least;
            if (tables_ == 0 || *greatest > high) high = *greatest;
        }
        ++tables_;
        const auto kind = std::find_if(table_names.begin(), table_names.end(),
                                       [&](const char* item) { return table.name == item; });
        ++seen_[static_cast<std::size_t>(kind - table_names.begin())];
    }

    std::vector<double> read_index(const Statement& index, const std::string& where) const {
        std::vector<double> values;
        for (const Token& argument : index.values) {
            std::string_view text = argument.text;
            while (!text.empty()) {
                const auto end = text.find_first_of(", \t\r\n\\");
                const std::string_view item = text.substr(0, end);
                if (!item.empty()) {
                    const auto value = parse_number(item);
                    if (!value)
                        parser_.fail(index.line, fmt::format("{}: {} holds '{}', not a number", where, index.name, item));
                    values.push_back(*value);
                }
                if (end == std::string_view::npos) break;
                text.remove_prefix(end + 1);
            }
        }
        if (values.empty()) parser_.fail(index.line, fmt::format("{}: {} is empty", where, index.name));
        return values;
    }

    const fs::path& file_;
    Parser parser_;
    std::string cell_;
    std::map<std::string, Template> templates_;
    IndexSpan span_;
    int tables_ = 0;
    std::array<int, 4> seen_{};
};

// LEF tokens, split at whitespace, with quoted strings kept whole and comments from '#'

class LefLexer {
public:
    explicit LefLexer(std::string_view text) : text_(text) {}

    int line() const { return line_; }

    std::optional<std::string_view> next() {
        while (position_ < text_.size()) {
            const char c = text_[position_];
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (is_space(c)) {
                ++position_;
            } else if (c == '#') {
                while (position_ < text_.size() && text_[position_] != '\n') ++position_;
            } else {
                break;
            }
        }
        if (position_ >= text_.size()) return std::nullopt;

        const std::size_t start = position_;
        if (text_[position_] == '"') {
            const auto close = text_.find('"', position_ + 1);
            position_ = close == std::string_view::npos ? text_.size() : close + 1;
            line_ += static_cast<int>(std::count(text_.begin() + static_cast<std::ptrdiff_t>(start),
                                                 text_.begin() + static_cast<std::ptrdiff_t>(position_), '\n'));
        } else {
            while (position_ < text_.size() && !is_space(text_[position_])) ++position_;
        }
        return text_.substr(start, position_ - start);
    }

private:
    std::string_view text_;
    std::size_t position_ = 0;
    int line_ = 1;
};

[[noreturn]] void fail_macro(const fs::path& lef, int line, const std::string& macro, const std::string& message) {
    throw LefError(fmt::format("{}:{}: macro {}: {}", lef.string(), line, macro, message));
}

}  // namespace

LibertyHeader read_liberty_header(const fs::path& file) {
    const std::string text = read_text<LibertyError>(file);
    Parser parser(file, text);
    const Statement library = parser.open_library();

    // Collect library-level attributes up to the first cell
    std::map<std::string_view, Statement> found;
    std::vector<std::string> duplicates;
    for (Statement statement = parser.next(); statement.form != Form::End; statement = parser.next()) {
        if (statement.form == Form::Group) {
            if (statement.name == "cell") break;
            parser.skip_group();
            continue;
        }
        if (!is_header_attribute(statement.name)) continue;
        const auto [entry, added] = found.emplace(statement.name, statement);
        if (!added)
            duplicates.push_back(fmt::format("line {}: {} is given again after line {}", statement.line,
                                             statement.name, entry->second.line));
    }

    // Convert every attribute and report every fault at once
    HeaderReader reader(std::move(found));
    LibertyHeader header;
    header.library = std::string(library.values[0].text);
    header.input_threshold_pct_rise = reader.bounded("input_threshold_pct_rise", 0, true, 100);
    header.input_threshold_pct_fall = reader.bounded("input_threshold_pct_fall", 0, true, 100);
    header.output_threshold_pct_rise = reader.bounded("output_threshold_pct_rise", 0, true, 100);
    header.output_threshold_pct_fall = reader.bounded("output_threshold_pct_fall", 0, true, 100);
    header.slew_lower_threshold_pct_rise = reader.bounded("slew_lower_threshold_pct_rise", 0, true, 100);
    header.slew_lower_threshold_pct_fall = reader.bounded("slew_lower_threshold_pct_fall", 0, true, 100);
    header.slew_upper_threshold_pct_rise = reader.bounded("slew_upper_threshold_pct_rise", 0, true, 100);
    header.slew_upper_threshold_pct_fall = reader.bounded("slew_upper_threshold_pct_fall", 0, true, 100);

    // Liberty allows a slew derate above 0 and up to 1
    header.slew_derate_from_library = reader.bounded("slew_derate_from_library", 0, false, 1);

    header.time_unit = reader.unit("time_unit");
    header.voltage_unit = reader.unit("voltage_unit");
    header.current_unit = reader.unit("current_unit");
    header.capacitive_load_unit = reader.load_unit();
    header.leakage_power_unit = reader.unit("leakage_power_unit");
    header.pulling_resistance_unit = reader.unit("pulling_resistance_unit");
    header.nom_voltage = reader.number("nom_voltage").value_or(0);
    header.nom_temperature = reader.number("nom_temperature").value_or(0);
    header.nom_process = reader.number("nom_process").value_or(0);

    std::vector<std::string> errors = duplicates;
    errors.insert(errors.end(), reader.errors().begin(), reader.errors().end());
    if (!errors.empty()) {
        std::string message = fmt::format("{}: the library header cannot be read:", file.string());
        for (const auto& error : errors) message += "\n  " + error;
        throw LibertyError(message);
    }
    return header;
}

IndexSpan read_index_span(const fs::path& file, const std::string& cell) {
    const std::string text = read_text<LibertyError>(file);
    SpanReader reader(file, text, cell);
    return reader.read();
}

double read_macro_area(const fs::path& lef, const std::string& macro) {
    const std::string text = read_text<LefError>(lef);
    LefLexer lexer(text);

    // Find the macro, passing over the property definitions that also use the word MACRO
    bool in_properties = false;
    bool found = false;
    std::string_view previous;
    for (auto token = lexer.next(); token; token = lexer.next()) {
        if (*token == "PROPERTYDEFINITIONS") in_properties = previous != "END";
        if (!in_properties && previous == "MACRO" && *token == macro) {
            found = true;
            break;
        }
        previous = *token;
    }
    if (!found) throw LefError(fmt::format("{}: macro {} is not in the LEF", lef.string(), macro));
    const int start = lexer.line();

    // Read its SIZE up to END and the macro's name
    std::optional<double> area;
    previous = {};
    for (auto token = lexer.next(); token; token = lexer.next()) {
        if (previous == "END" && *token == macro) {
            if (!area) fail_macro(lef, start, macro, "the macro has no SIZE");
            return *area;
        }
        if (*token == "MACRO") fail_macro(lef, lexer.line(), macro, "MACRO begins before the macro's END");
        if (*token == "SIZE") {
            const int line = lexer.line();
            if (area) fail_macro(lef, line, macro, "a second SIZE");
            std::array<std::string_view, 4> words;
            for (auto& word : words) word = lexer.next().value_or("");
            const auto width = parse_number(words[0]);
            const auto height = parse_number(words[2]);
            if (!width || !height || words[1] != "BY" || words[3] != ";" || *width <= 0 || *height <= 0)
                fail_macro(lef, line, macro,
                           fmt::format("SIZE {} {} {} {} is not 'SIZE width BY height ;' with positive sizes", words[0],
                                       words[1], words[2], words[3]));
            area = *width * *height;
        }
        previous = *token;
    }
    fail_macro(lef, lexer.line(), macro, "the file ends before END " + macro);
}

}  // namespace shiftlens
