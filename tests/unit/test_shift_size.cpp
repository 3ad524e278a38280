// Size of the injected threshold shifts
#include "deck/chain.hpp"
#include "kit/kit.hpp"
#include "netlist/netlist.hpp"
#include "pool/pool.hpp"
#include "scratch.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/generators/catch_generators.hpp>

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>

using namespace shiftlens;
namespace fs = std::filesystem;

namespace {

struct Setting {
    std::string name;
    double value = 0.0;
    long line = 0;  // index among the control lines
};

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// Lines between .control and .endc, trimmed, or a runtime_error when the deck has no control block
std::vector<std::string> control_lines(const std::string& deck) {
    std::istringstream stream(deck);
    std::vector<std::string> lines;
    bool inside = false, closed = false;
    for (std::string line; std::getline(stream, line);) {
        const auto first = line.find_first_not_of(" \t\r");
        const auto last = line.find_last_not_of(" \t\r");
        line = first == std::string::npos ? "" : line.substr(first, last - first + 1);
        if (lower(line) == ".control") {
            inside = true;
        } else if (lower(line) == ".endc") {
            closed = inside;
            break;
        } else if (inside && !line.empty()) {
            lines.push_back(line);
        }
    }
    if (!closed) throw std::runtime_error("the deck has no complete .control block");
    return lines;
}

// Every alterparam line in order. A line that starts with alterparam but does not read as
// "alterparam NAME = NUMBER" is an error, never skipped.
std::vector<Setting> alterparams(const std::vector<std::string>& lines) {
    static const std::regex form(R"(^alterparam\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$)", std::regex::icase);
    std::vector<Setting> settings;
    for (std::size_t index = 0; index < lines.size(); ++index) {
        const std::string& line = lines[index];
        if (lower(line).rfind("alterparam", 0) != 0) continue;
        std::smatch match;
        if (!std::regex_match(line, match, form)) throw std::runtime_error("unreadable control line: " + line);
        const std::string number = match[2];
        std::size_t used = 0;
        double value = 0.0;
        try {
            value = std::stod(number, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != number.size() || !std::isfinite(value))
            throw std::runtime_error("unreadable value in control line: " + line);
        settings.push_back({lower(match[1]), value, static_cast<long>(index)});
    }
    return settings;
}

long index_of(const std::vector<std::string>& lines, const std::string& wanted) {
    const auto found = std::find(lines.begin(), lines.end(), wanted);
    return found == lines.end() ? -1 : static_cast<long>(found - lines.begin());
}

}  // namespace

TEST_CASE("shift size: the control-block reader refuses a missing block and garbled alterparam lines",
          "[shift-size]") {
    CHECK_THROWS(control_lines("* no control block\n.end\n"));
    CHECK_THROWS(control_lines(".control\nalterparam dvtn = 0.04\n"));
    CHECK_THROWS(alterparams({"alterparam dvtn = 0.04x"}));
    CHECK_THROWS(alterparams({"alterparam dvtn ="}));
    CHECK_THROWS(alterparams({"alterparam dvtn 0.04"}));
    CHECK_THROWS(alterparams({"alterparam dvtn = {0.04}"}));

    const auto settings = alterparams(control_lines(".control\n  alterparam dvtp = -2e-2\nreset\n.endc\n"));
    REQUIRE(settings.size() == 1);
    CHECK(settings[0].name == "dvtp");
    CHECK(settings[0].value == -0.02);
}

TEST_CASE("shift size: a chain deck at (40, -20) mV sets dvtn to 0.04 V, then dvtp to -0.02 V, before its run",
          "[shift-size]") {
    Kit kit = load_kit("sky130", default_kits_dir());
    ShiftPoint point;
    point.n_mv = 40;
    point.p_mv = -20;
    Job job = chain_job(kit, kit.cell("nand4_1"), "tt", {point}, tolerance("default-1p"), "sky130/shift-size");
    REQUIRE(job.points == 1);
    INFO(job.deck);

    // the parameters that alterparam changes
    CHECK(job.deck.find("\n.param dvtn=0 dvtp=0\n") != std::string::npos);

    // read the point's settings
    const auto lines = control_lines(job.deck);
    const auto settings = alterparams(lines);
    std::cout << "shift size: the chain deck at (40, -20) mV sets";
    for (const auto& setting : settings) std::cout << " " << setting.name << " = " << setting.value << " V";
    std::cout << "\n";
    REQUIRE(settings.size() == 2);
    CHECK(settings[0].name == "dvtn");
    CHECK(settings[0].value == 0.04);
    CHECK(settings[1].name == "dvtp");
    CHECK(settings[1].value == -0.02);

    // check the settings come before the reset and the analysis
    const long reset = index_of(lines, "reset");
    const long marker = index_of(lines, "echo @@point 0");
    const long run = index_of(lines, "run");
    REQUIRE(reset >= 0);
    REQUIRE(marker >= 0);
    REQUIRE(run >= 0);
    CHECK(settings[0].line == reset - 2);
    CHECK(settings[1].line == reset - 1);
    CHECK(reset < marker);
    CHECK(marker < run);
}

TEST_CASE("shift size: at dVtn = 20 mV and dVtp = -30 mV an inv_1 operating point puts the inner nMOS gate "
          "20 mV below its gate and the inner pMOS gate 30 mV below its gate",
          "[shift-size][ngspice]") {
    std::string kit_name = GENERATE(as<std::string>{}, "sky130", "sg13g2");
    Kit kit = load_kit(kit_name, default_kits_dir());
    const MonitorCell& inverter = kit.cell(kit.inverter);
    const Corner& corner = kit.corner("tt");

    // rewrite the cell and read the rewrite back
    const auto library = SubcktLibrary::read(kit.cell_spice);
    const Subckt& original = library.get(inverter.subckt);
    const std::string shifted_name = "shifted_" + inverter.name;
    GateShiftCounts counts;
    const std::string subckt = write_gate_shift(original, shifted_name, kit.nmos, kit.pmos, "dvtn", "dvtp", &counts);
    INFO(subckt);
    REQUIRE(counts.nmos == 1);
    REQUIRE(counts.pmos == 1);
    const auto reread = SubcktLibrary::parse(subckt, "rewrite of " + inverter.subckt);
    const Subckt& shifted = reread.get(shifted_name);

    // connect the ports
    std::map<std::string, std::string> nets;
    std::string instance = "Xcell";
    for (const auto& port : shifted.ports) {
        std::string net;
        if (lower(port) == lower(inverter.ring_pin)) net = "in";
        if (lower(port) == lower(inverter.output_pin)) net = "out";
        for (const auto& [pin, tie] : kit.supplies)
            if (lower(pin) == lower(port)) net = tie == Tie::Vdd ? "vdd" : "0";
        REQUIRE_FALSE(net.empty());
        nets[lower(port)] = net;
        instance += " " + net;
    }
    instance += " " + shifted_name;
    auto top_node = [&](const std::string& node) {
        const auto port = nets.find(lower(node));
        return port != nets.end() ? port->second : "xcell." + lower(node);
    };

    // find each transistor's inner gate and the gate its source hangs from
    std::map<std::string, std::string> gate_of_inner;
    for (const auto& line : shifted.other_lines) {
        std::istringstream words(line);
        std::string name, inner, gate;
        if (words >> name >> inner >> gate && std::toupper(static_cast<unsigned char>(name.front())) == 'V')
            gate_of_inner[lower(inner)] = gate;
    }
    auto listed = [](const std::string& model, const std::vector<std::string>& names) {
        return std::any_of(names.begin(), names.end(),
                           [&](const std::string& name) { return lower(name) == lower(model); });
    };
    std::string n_gate, n_inner, p_gate, p_inner;
    for (const auto& transistor : shifted.instances) {
        REQUIRE(transistor.nodes.size() >= 2);
        const std::string inner = transistor.nodes[1];
        const auto source = gate_of_inner.find(lower(inner));
        REQUIRE(source != gate_of_inner.end());
        if (listed(transistor.model, kit.nmos)) {
            n_gate = top_node(source->second);
            n_inner = top_node(inner);
        } else if (listed(transistor.model, kit.pmos)) {
            p_gate = top_node(source->second);
            p_inner = top_node(inner);
        }
    }
    REQUIRE_FALSE(n_inner.empty());
    REQUIRE_FALSE(p_inner.empty());
    REQUIRE(n_inner != n_gate);
    REQUIRE(p_inner != p_gate);

    // write the deck
    const double input = 0.4 * corner.vdd;
    std::string deck = "* shift-lens gate shift of " + inverter.subckt + " on " + kit.name + " at tt\n";
    deck += ".lib \"" + kit.model_lib.string() + "\" " + corner.section + "\n";
    deck += fmt::format(".temp {:g}\n", corner.temp);
    deck += ".param dvtn=0 dvtp=0\n\n" + subckt + "\n";
    deck += fmt::format("Vdd vdd 0 {:g}\nVin in 0 {:g}\n", corner.vdd, input);
    deck += instance + "\n\n";
    deck += ".control\nalterparam dvtn = 0.02\nalterparam dvtp = -0.03\nreset\necho @@point 0\nop\n";
    deck += fmt::format("let n_gate_drop = v({}) - v({})\n", n_gate, n_inner);
    deck += fmt::format("let p_gate_rise = v({}) - v({})\n", p_inner, p_gate);
    deck += "print n_gate_drop p_gate_rise\nquit\n.endc\n.end\n";

    Job job;
    job.name = kit_name + "/shift-size";
    job.deck = deck;
    job.spiceinit = kit_spiceinit(kit);
    job.measures = {"n_gate_drop", "p_gate_rise"};
    job.points = 1;

    // run it without the cache
    fs::path folder = testing::process_folder() / "shift-size" / kit_name;
    PoolOptions options;
    options.jobs = 1;
    options.use_cache = false;
    options.cache_dir = folder / "cache";
    options.work_dir = folder;
    Pool pool(options);
    std::cout << "shift size: " << kit_name << " " << inverter.subckt << " operating point with its input at "
              << input << " V\n";
    const auto result = pool.run({job}).at(0);
    INFO(result.error);
    REQUIRE(result.ok);
    const auto& values = result.values().at(0);

    const double n_drop = values.at("n_gate_drop"), p_rise = values.at("p_gate_rise");
    std::cout << "shift size: " << kit_name << " V(" << n_gate << ") - V(" << n_inner << ") = " << n_drop * 1e3
              << " mV, V(" << p_inner << ") - V(" << p_gate << ") = " << p_rise * 1e3 << " mV\n";
    const double n_error = std::abs(n_drop - 0.020), p_error = std::abs(p_rise + 0.030);
    CHECK(n_error < 1e-6);
    CHECK(p_error < 1e-6);
}
