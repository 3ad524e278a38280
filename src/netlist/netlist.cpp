// SPICE subcircuit reader
#include "netlist/netlist.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <fstream>
#include <optional>
#include <set>
#include <sstream>

namespace shiftlens {

std::string lower_case(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

// A '$' or ';' starts a comment only at the line start or after blank space, because both
// characters can also appear inside node names and expressions.
std::string strip_trailing_comment(const std::string& line) {
    for (std::size_t i = 0; i < line.size(); ++i) {
        if (line[i] != '$' && line[i] != ';') continue;
        if (i == 0 || line[i - 1] == ' ' || line[i - 1] == '\t') return line.substr(0, i);
    }
    return line;
}

namespace {

// Splits on blank space and joins "key = value" written with spaces into one token
std::vector<std::string> tokenize(const std::string& line) {
    std::vector<std::string> raw;
    std::istringstream stream(line);
    for (std::string token; stream >> token;) raw.push_back(token);

    std::vector<std::string> tokens;
    for (const auto& token : raw) {
        if (!tokens.empty() && (token.front() == '=' || tokens.back().back() == '='))
            tokens.back() += token;
        else
            tokens.push_back(token);
    }
    return tokens;
}

bool is_param(const std::string& token) {
    return token.find('=') != std::string::npos;
}

struct LogicalLine {
    std::string text;
    int number = 0;  // first physical line
};

// Joins continuation lines and drops comment lines
std::vector<LogicalLine> logical_lines(const std::string& text) {
    std::vector<LogicalLine> lines;
    std::istringstream stream(text);
    std::string physical;
    int number = 0;
    while (std::getline(stream, physical)) {
        ++number;
        if (!physical.empty() && physical.back() == '\r') physical.pop_back();
        const std::string body = trim(physical);
        if (body.empty() || body.front() == '*') continue;

        const std::string content = trim(strip_trailing_comment(body));
        if (body.front() == '+') {
            if (lines.empty()) {
                lines.push_back({trim(content.substr(1)), number});
            } else {
                lines.back().text += " " + trim(content.substr(1));
            }
            continue;
        }
        if (content.empty()) continue;
        lines.push_back({content, number});
    }
    return lines;
}

Instance parse_instance(const std::vector<std::string>& tokens, const std::string& origin, int line) {
    if (tokens.size() < 2)
        throw NetlistError(fmt::format("{}:{}: instance '{}' has no model", origin, line, tokens.front()));

    Instance instance;
    instance.name = tokens.front();
    std::size_t first_param = tokens.size();
    for (std::size_t i = 1; i < tokens.size(); ++i) {
        if (is_param(tokens[i])) {
            first_param = i;
            break;
        }
    }
    if (first_param < 2)
        throw NetlistError(fmt::format("{}:{}: instance '{}' has no model", origin, line, instance.name));

    instance.model = tokens[first_param - 1];
    instance.nodes.assign(tokens.begin() + 1, tokens.begin() + static_cast<long>(first_param) - 1);
    instance.params.assign(tokens.begin() + static_cast<long>(first_param), tokens.end());
    return instance;
}

std::string join(const std::vector<std::string>& parts) {
    std::string text;
    for (const auto& part : parts) {
        if (!text.empty()) text += ' ';
        text += part;
    }
    return text;
}

bool listed(const std::string& model, const std::vector<std::string>& names) {
    const std::string key = lower_case(model);
    return std::any_of(names.begin(), names.end(), [&](const std::string& name) { return lower_case(name) == key; });
}

}  // namespace

SubcktLibrary SubcktLibrary::read(const std::filesystem::path& file) {
    std::ifstream stream(file, std::ios::binary);
    if (!stream) throw NetlistError(fmt::format("cannot read SPICE file {}", file.string()));
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    return parse(buffer.str(), file.string());
}

SubcktLibrary SubcktLibrary::parse(const std::string& text, const std::string& origin) {
    SubcktLibrary library;
    library.origin_ = origin;

    std::optional<Subckt> open;
    int open_line = 0;
    std::map<std::string, int> defined_at;

    for (const auto& line : logical_lines(text)) {
        const auto tokens = tokenize(line.text);
        if (tokens.empty()) continue;
        const std::string keyword = lower_case(tokens.front());

        // Start a subcircuit
        if (keyword == ".subckt") {
            if (open)
                throw NetlistError(fmt::format("{}:{}: .subckt inside .subckt {} opened at line {}", origin,
                                               line.number, open->name, open_line));
            if (tokens.size() < 2 || is_param(tokens[1]))
                throw NetlistError(fmt::format("{}:{}: .subckt without a name", origin, line.number));

            open = Subckt{};
            open->name = tokens[1];
            open_line = line.number;
            bool in_params = false;
            for (std::size_t i = 2; i < tokens.size(); ++i) {
                if (lower_case(tokens[i]) == "params:") {
                    in_params = true;
                } else if (in_params || is_param(tokens[i])) {
                    in_params = true;
                    open->header_params.push_back(tokens[i]);
                } else {
                    open->ports.push_back(tokens[i]);
                }
            }
            continue;
        }

        // Close it
        if (keyword == ".ends") {
            if (!open) throw NetlistError(fmt::format("{}:{}: .ends without .subckt", origin, line.number));
            const std::string key = lower_case(open->name);
            const auto earlier = defined_at.find(key);
            if (earlier != defined_at.end())
                throw NetlistError(fmt::format("{}:{}: subcircuit {} is already defined at line {}", origin,
                                               open_line, open->name, earlier->second));
            defined_at[key] = open_line;
            library.subckts_[key] = std::move(*open);
            open.reset();
            continue;
        }

        // Skip lines outside every subcircuit
        if (!open) continue;

        const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(tokens.front().front())));
        if (kind == 'x' || kind == 'm')
            open->instances.push_back(parse_instance(tokens, origin, line.number));
        else
            open->other_lines.push_back(line.text);
    }

    if (open)
        throw NetlistError(
            fmt::format("{}:{}: .subckt {} has no .ends", origin, open_line, open->name));
    return library;
}

bool SubcktLibrary::has(const std::string& name) const {
    return subckts_.count(lower_case(name)) != 0;
}

const Subckt& SubcktLibrary::get(const std::string& name) const {
    const auto found = subckts_.find(lower_case(name));
    if (found == subckts_.end())
        throw NetlistError(fmt::format("subcircuit {} not found in {}", name, origin_));
    return found->second;
}

std::string write_gate_shift(const Subckt& cell, const std::string& new_name, const std::vector<std::string>& nmos,
                             const std::vector<std::string>& pmos, const std::string& nmos_param,
                             const std::string& pmos_param, GateShiftCounts* counts) {
    // Collect every name already in use
    std::set<std::string> nodes;
    std::set<std::string> elements;
    for (const auto& port : cell.ports) nodes.insert(lower_case(port));
    for (const auto& instance : cell.instances) {
        elements.insert(lower_case(instance.name));
        for (const auto& node : instance.nodes) nodes.insert(lower_case(node));
    }
    for (const auto& line : cell.other_lines) {
        const auto tokens = tokenize(line);
        if (tokens.empty()) continue;
        elements.insert(lower_case(tokens.front()));
        for (std::size_t i = 1; i < tokens.size(); ++i) nodes.insert(lower_case(tokens[i]));
    }
    auto fresh = [](std::set<std::string>& taken, const std::string& wanted) {
        std::string name = wanted;
        for (int suffix = 1; taken.count(lower_case(name)) != 0; ++suffix) name = fmt::format("{}_{}", wanted, suffix);
        taken.insert(lower_case(name));
        return name;
    };

    // Move each gate behind its source
    GateShiftCounts found;
    std::vector<Instance> instances = cell.instances;
    std::vector<std::string> sources;
    for (auto& instance : instances) {
        const bool is_nmos = listed(instance.model, nmos);
        const bool is_pmos = listed(instance.model, pmos);
        if (!is_nmos && !is_pmos)
            throw NetlistError(fmt::format("instance {} of {} has model {}, which is listed neither as nMOS nor as pMOS",
                                           instance.name, cell.name, instance.model));
        if (instance.nodes.size() < 2)
            throw NetlistError(fmt::format("transistor {} of {} has no gate node", instance.name, cell.name));

        const std::string gate = instance.nodes[1];
        const std::string inner = fresh(nodes, fmt::format("{}__sh_{}", gate, instance.name));
        const std::string source = fresh(elements, fmt::format("V{}_sh", instance.name));
        const std::string shift = is_nmos ? fmt::format("{{-{}}}", nmos_param) : fmt::format("{{{}}}", pmos_param);
        sources.push_back(fmt::format("{} {} {} {}", source, inner, gate, shift));
        instance.nodes[1] = inner;
        ++(is_nmos ? found.nmos : found.pmos);
    }
    if (found.nmos + found.pmos == 0)
        throw NetlistError(fmt::format("subcircuit {} contains no transistor", cell.name));
    if (counts) *counts = found;

    // Write the copy
    Subckt shifted = cell;
    shifted.name = new_name;
    shifted.instances = std::move(instances);
    shifted.other_lines.insert(shifted.other_lines.begin(), sources.begin(), sources.end());
    return write_subckt(shifted);
}

std::string write_subckt(const Subckt& cell) {
    std::string text = ".subckt " + cell.name;
    if (!cell.ports.empty()) text += " " + join(cell.ports);
    if (!cell.header_params.empty()) text += " " + join(cell.header_params);
    text += '\n';

    for (const auto& instance : cell.instances) {
        text += instance.name;
        if (!instance.nodes.empty()) text += " " + join(instance.nodes);
        text += " " + instance.model;
        if (!instance.params.empty()) text += " " + join(instance.params);
        text += '\n';
    }
    for (const auto& line : cell.other_lines) text += line + '\n';
    text += ".ends " + cell.name + '\n';
    return text;
}

}  // namespace shiftlens
