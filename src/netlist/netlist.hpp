// SPICE subcircuit reader and gate-shift rewrite
#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace shiftlens {

struct NetlistError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Instance {
    std::string name;                 // X0, XN1, M3
    std::vector<std::string> nodes;
    std::string model;                // subcircuit or model name
    std::vector<std::string> params;  // key=value tokens, as written
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<std::string> header_params;  // key=value tokens on the .subckt line
    std::vector<Instance> instances;         // X and M lines
    std::vector<std::string> other_lines;    // any other element line, kept as written
};

// Reads every .subckt of a file, joining '+' continuation lines and dropping comments.
// Names keep the file's case; look-ups ignore case as SPICE does.
class SubcktLibrary {
public:
    static SubcktLibrary read(const std::filesystem::path& file);
    static SubcktLibrary parse(const std::string& text, const std::string& origin);

    bool has(const std::string& name) const;
    const Subckt& get(const std::string& name) const;  // NetlistError naming the file
    const std::string& origin() const { return origin_; }

private:
    std::string origin_;
    std::map<std::string, Subckt> subckts_;  // keyed by lower-case name
};

struct GateShiftCounts {
    int nmos = 0;
    int pmos = 0;
};

// Writes a copy of a subcircuit named new_name in which every transistor gate is fed through a
// DC source: an nMOS inner gate sits at V(gate) - {nmos_param}, a pMOS one at V(gate) + {pmos_param}.
// An instance whose model is neither listed as nMOS nor as pMOS is an error.
std::string write_gate_shift(const Subckt& cell, const std::string& new_name,
                             const std::vector<std::string>& nmos, const std::vector<std::string>& pmos,
                             const std::string& nmos_param = "dvtn", const std::string& pmos_param = "dvtp",
                             GateShiftCounts* counts = nullptr);

// A name as SPICE compares it
std::string lower_case(std::string text);

// A line without its leading and trailing blank space
std::string trim(const std::string& text);
// A line without its trailing '$' or ';' comment, which starts only at the line start or after blank
// space, because both characters can also appear inside node names and expressions
std::string strip_trailing_comment(const std::string& line);

// Writes a subcircuit back as SPICE text
std::string write_subckt(const Subckt& cell);

}  // namespace shiftlens
