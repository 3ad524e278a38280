// Magic extraction of wired stages
#include "wire/extract.hpp"

#include "deck/chain.hpp"
#include "deck/template.hpp"
#include "netlist/netlist.hpp"
#include "pool/hash.hpp"
#include "report/output.hpp"
#include "source_dir.hpp"
#include "wire/decks.hpp"
#include "wire/ladder.hpp"
#include "wire/reader.hpp"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <mutex>
#include <numeric>
#include <set>
#include <sstream>
#include <thread>
#include <tuple>

#include <unistd.h>

namespace shiftlens {

namespace fs = std::filesystem;

namespace {

using StageReader = FileReader<StageError>;

// Positive lengths in um, none given twice
std::vector<double> lengths(const StageReader& reader, const toml::table& table, const std::string& key,
                            const std::string& where) {
    const auto* array = table[key].as_array();
    if (!array) reader.fail(where, fmt::format("missing key '{}', an array of lengths in um", key));
    std::vector<double> values;
    for (const auto& item : *array) {
        const auto value = item.value<double>();
        if (!value || !std::isfinite(*value) || !(*value > 0))
            reader.fail(where, fmt::format("key '{}' holds an entry that is not a positive length", key));
        if (std::find(values.begin(), values.end(), *value) != values.end())
            reader.fail(where, fmt::format("key '{}' gives {:g} um twice", key, *value));
        values.push_back(*value);
    }
    return values;
}

std::vector<std::string> tokens(const std::string& line) {
    std::vector<std::string> result;
    std::istringstream stream(line);
    std::string token;
    while (stream >> token) result.push_back(token);
    return result;
}

std::string read_file(const fs::path& file) {
    std::ifstream in(file, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string log_tail(const fs::path& log, int lines) {
    std::vector<std::string> kept;
    std::ifstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        kept.push_back(line);
        if (static_cast<int>(kept.size()) > lines) kept.erase(kept.begin());
    }
    std::string text;
    for (const auto& item : kept) text += "\n    " + item;
    return text;
}

// Node names as SPICE compares them: the parser keeps them in lower case
const std::string wire_label = "wire";

bool on_wire(const std::string& node) { return node == wire_label || node.rfind(wire_label + ".", 0) == 0; }

double error_pct(double model, double reference) { return (model / reference - 1) * 100; }

// A netlist line as the deck takes it: the stage's .subckt wrapper is dropped, so that its ports and
// the substrate Magic names inside it are the deck's own nodes
std::string deck_line(const std::string& line) {
    const std::string card = lower_case(trim(line).substr(0, trim(line).find_first_of(" \t")));
    if (card == ".subckt" || card == ".ends" || card == ".end") return "* " + line + "\n";
    return line + "\n";
}


// Union-find over node names
class Groups {
public:
    std::string root(const std::string& node) {
        auto found = parent_.find(node);
        if (found == parent_.end()) {
            parent_[node] = node;
            return node;
        }
        if (found->second == node) return node;
        const std::string top = root(found->second);
        parent_[node] = top;
        return top;
    }
    void join(const std::string& a, const std::string& b) { parent_[root(a)] = root(b); }

private:
    std::map<std::string, std::string> parent_;
};

}  // namespace

StageFile read_stage_file(const fs::path& file, const WireTech& tech, const Kit& kit) {
    if (!fs::is_regular_file(file)) throw StageError(fmt::format("{}: the stage file does not exist", file.string()));
    const toml::table root = StageReader::parse(file);
    const StageReader reader(file);
    reader.only_keys(root, {"kit", "magicrc", "magic_tech", "layouts", "driver", "receiver", "transition_ps",
                            "substrate", "layer"},
                     "top level");

    // Read the stage's cells and Magic's files
    StageFile result;
    result.file = file;
    result.kit = reader.string(root, "kit", "top level");
    if (result.kit != kit.name)
        reader.fail("top level", fmt::format("key 'kit' is {}, but the run is on kit {}", result.kit, kit.name));
    result.magicrc = reader.string(root, "magicrc", "top level");
    result.magic_tech = reader.string(root, "magic_tech", "top level");
    for (const auto* name : {&result.magicrc, &result.magic_tech})
        if (!fs::is_regular_file(kit.pdk_root / *name))
            reader.fail("top level", fmt::format("{} is not a file under {}", *name, kit.pdk_root.string()));
    result.driver = reader.string(root, "driver", "top level");
    result.receiver = reader.string(root, "receiver", "top level");
    for (const auto& name : {result.driver, result.receiver}) {
        try {
            kit.cell(name);
        } catch (const KitError&) {
            reader.fail("top level", fmt::format("{} is not a cell of the kit file", name));
        }
    }
    result.transition_ps = reader.positive(root, "transition_ps", "top level");
    if (root["substrate"]) result.substrate = reader.string(root, "substrate", "top level");
    if (root["layouts"]) {
        const auto* layouts = root["layouts"].as_array();
        if (!layouts) reader.fail("top level", "key 'layouts' must be an array of files under the PDK root");
        for (const auto& item : *layouts) {
            const auto name = item.value<std::string>();
            if (!name || !fs::is_regular_file(kit.pdk_root / *name))
                reader.fail("top level", "key 'layouts' names an entry that is not a file under the PDK root");
            result.layouts.push_back(*name);
        }
    }

    // Read the layers
    const auto* layers = root["layer"].as_array();
    if (!layers || layers->empty()) reader.fail("top level", "key 'layer' must be a non-empty array of tables ([[layer]])");
    std::set<std::string> seen;
    for (std::size_t index = 0; index < layers->size(); ++index) {
        const auto* table = (*layers)[index].as_table();
        std::string where = fmt::format("layer {}", index + 1);
        if (!table) reader.fail(where, "must be a table");
        reader.only_keys(*table, {"layer", "width_um", "fit_um", "unseen_um", "listed_um"}, where);
        StageLayer layer;
        layer.layer = reader.string(*table, "layer", where);
        where = "layer " + layer.layer;
        const WireLayer* known = nullptr;
        for (const auto& candidate : tech.layers)
            if (candidate.name == layer.layer) known = &candidate;
        if (!known) reader.fail(where, fmt::format("key 'layer' names {}, which is not a wire layer of the kit", layer.layer));
        layer.width_um = reader.positive(*table, "width_um", where);
        if (layer.width_um < known->min_width_um * (1 - 1e-9))
            reader.fail(where, fmt::format("key 'width_um' is {} um, under the minimum width {} um", layer.width_um,
                                           known->min_width_um));
        where = fmt::format("layer {} at {:g} um", layer.layer, layer.width_um);
        if (!seen.insert(where).second) reader.fail(where, "is given twice");
        layer.fit_um = lengths(reader, *table, "fit_um", where);
        layer.unseen_um = lengths(reader, *table, "unseen_um", where);
        if (layer.fit_um.size() < 2) reader.fail(where, "key 'fit_um' must give at least two lengths");
        if (layer.unseen_um.empty()) reader.fail(where, "key 'unseen_um' must give at least one length");
        if ((*table)["listed_um"]) layer.listed_um = lengths(reader, *table, "listed_um", where);
        auto in = [](const std::vector<double>& list, double length) {
            return std::find(list.begin(), list.end(), length) != list.end();
        };
        for (double length : layer.unseen_um) {
            if (in(layer.fit_um, length))
                reader.fail(where, fmt::format("{:g} um is both a fit length and an unseen length", length));
            if (in(layer.listed_um, length))
                reader.fail(where, fmt::format("{:g} um is both an unseen length and a listed one", length));
        }
        for (double length : layer.listed_um)
            if (in(layer.fit_um, length))
                reader.fail(where, fmt::format("{:g} um is both a fit length and a listed one", length));
        result.layers.push_back(layer);
    }
    return result;
}

std::vector<Stage> stages_of(const StageFile& file) {
    std::vector<Stage> stages;
    for (int use = 0; use < 3; ++use)
        for (const auto& layer : file.layers)
            for (double length : use == 0 ? layer.fit_um : use == 1 ? layer.unseen_um : layer.listed_um)
                stages.push_back(Stage{fmt::format("{}_w{:g}_{:g}", layer.layer, layer.width_um, length), layer.layer,
                                       layer.width_um, length, use == 0, use == 2});
    return stages;
}

bool spice_number(const std::string& token, double& value) {
    std::size_t used = 0;
    try {
        value = std::stod(token, &used);
    } catch (const std::exception&) {
        return false;
    }
    std::string suffix = lower_case(token.substr(used));
    static const std::map<std::string, double> scales = {{"", 1},     {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9},
                                                         {"u", 1e-6}, {"m", 1e-3},  {"k", 1e3},   {"meg", 1e6},
                                                         {"g", 1e9},  {"t", 1e12}};
    const auto found = scales.find(suffix);
    if (found == scales.end()) return false;
    value *= found->second;
    return std::isfinite(value);
}

StageNetlist parse_stage_netlist(const std::string& text, const std::string& stage) {
    StageNetlist netlist;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    bool opened = false, closed = false;
    auto fail = [&](const std::string& message) {
        throw StageError(fmt::format("stage {}: netlist line {}: {}", stage, number, message));
    };
    while (std::getline(lines, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        netlist.lines.push_back(line);
        const std::string body = trim(strip_trailing_comment(line));
        if (body.empty() || body[0] == '*') continue;
        if (body[0] == '.') {
            const auto parts = tokens(body);
            const std::string card = lower_case(parts[0]);
            if (card == ".end") continue;
            if (card == ".subckt" && !opened && netlist.devices.empty()) {
                opened = true;
                continue;
            }
            if (card == ".ends" && opened && !closed) {
                closed = true;
                continue;
            }
            fail("unexpected control line '" + body + "'");
        }
        if (closed) fail("an element after .ends: '" + body + "'");
        const auto parts = tokens(body);
        const char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(parts[0][0])));
        if (kind == 'X') {
            std::vector<std::string> positional;
            for (std::size_t k = 1; k < parts.size() && parts[k].find('=') == std::string::npos; ++k)
                positional.push_back(parts[k]);
            if (positional.size() != 5) fail("a device must have four terminals and a model: '" + body + "'");
            netlist.devices.push_back(StageDevice{parts[0],
                                                  {lower_case(positional[0]), lower_case(positional[1]),
                                                   lower_case(positional[2]), lower_case(positional[3])},
                                                  positional[4]});
        } else if (kind == 'R' || kind == 'C') {
            double value = 0;
            if (parts.size() != 4 || !spice_number(parts[3], value) || value < 0)
                fail("expected NAME NODE NODE VALUE: '" + body + "'");
            StageElement element{parts[0], lower_case(parts[1]), lower_case(parts[2]), value, number};
            (kind == 'R' ? netlist.resistors : netlist.capacitors).push_back(element);
        } else {
            fail("unexpected element '" + body + "'");
        }
    }
    if (opened && !closed) throw StageError(fmt::format("stage {}: the netlist's .subckt has no .ends", stage));
    if (netlist.devices.empty()) throw StageError(fmt::format("stage {}: the netlist holds no device", stage));
    return netlist;
}

StageWire stage_wire(const StageNetlist& netlist, const std::string& stage, const std::vector<std::string>& nmos) {
    StageWire wire;
    std::vector<const StageElement*> halves;
    for (const auto& resistor : netlist.resistors)
        if (resistor.a == wire_label || resistor.b == wire_label) halves.push_back(&resistor);
    if (halves.size() != 2)
        throw StageError(fmt::format("stage {}: the wire's label node WIRE has {} resistors, not 2", stage, halves.size()));
    for (const auto* half : halves) {
        if (half->a == half->b) throw StageError(fmt::format("stage {}: resistor {} has both ends on WIRE", stage, half->name));
        if (!(half->value > 0)) throw StageError(fmt::format("stage {}: resistor {} is not positive", stage, half->name));
        wire.ohm += half->value;
        wire.wire_lines.push_back(half->line);
    }
    for (const auto& capacitor : netlist.capacitors)
        if (capacitor.a == wire_label || capacitor.b == wire_label) {
            wire.farad += capacitor.value;
            wire.wire_lines.push_back(capacitor.line);
        }
    if (!(wire.farad > 0)) throw StageError(fmt::format("stage {}: the wire's label node WIRE has no capacitance", stage));

    // Group the nodes joined by every other resistor
    Groups groups;
    for (const auto& resistor : netlist.resistors)
        if (&resistor != halves[0] && &resistor != halves[1]) groups.join(resistor.a, resistor.b);
    const std::string far[2] = {halves[0]->a == wire_label ? halves[0]->b : halves[0]->a,
                                halves[1]->a == wire_label ? halves[1]->b : halves[1]->a};
    if (groups.root(far[0]) == groups.root(far[1]))
        throw StageError(fmt::format("stage {}: the ends of the wire, {} and {}, are joined apart from it", stage, far[0], far[1]));

    // Tell the ends apart by the devices joined to them
    bool drains[2] = {false, false}, gates[2] = {false, false};
    for (const auto& device : netlist.devices)
        for (int end = 0; end < 2; ++end) {
            const std::string group = groups.root(far[end]);
            if (groups.root(device.nodes[0]) == group || groups.root(device.nodes[2]) == group) drains[end] = true;
            if (groups.root(device.nodes[1]) == group) gates[end] = true;
        }
    int driver = -1;
    if (drains[0] && !gates[0] && gates[1] && !drains[1]) driver = 0;
    if (drains[1] && !gates[1] && gates[0] && !drains[0]) driver = 1;
    if (driver < 0)
        throw StageError(fmt::format("stage {}: the wire's ends {} and {} are not one driver's output and one receiver's "
                                     "input",
                                     stage, far[0], far[1]));
    wire.driver_end = far[driver];
    wire.receiver_end = far[1 - driver];

    // Measure at the receiver's first nMOS gate
    const std::string receiver_group = groups.root(wire.receiver_end);
    for (const auto& device : netlist.devices) {
        const bool is_nmos = std::any_of(nmos.begin(), nmos.end(),
                                         [&](const std::string& model) { return lower_case(model) == lower_case(device.model); });
        if (is_nmos && on_wire(device.nodes[1]) && groups.root(device.nodes[1]) == receiver_group) {
            wire.probe = device.nodes[1];
            break;
        }
    }
    if (wire.probe.empty()) throw StageError(fmt::format("stage {}: no nMOS of the kit has its gate on the wire", stage));
    return wire;
}

LineFit fit_line(const std::vector<double>& x, const std::vector<double>& y) {
    if (x.size() != y.size()) throw StageError("fit: the lengths and the values differ in number");
    std::set<double> distinct(x.begin(), x.end());
    if (distinct.size() < 2) throw StageError("fit: fewer than two distinct lengths");
    const double n = static_cast<double>(x.size());
    const double mean_x = std::accumulate(x.begin(), x.end(), 0.0) / n;
    const double mean_y = std::accumulate(y.begin(), y.end(), 0.0) / n;
    double sxx = 0, sxy = 0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        sxx += (x[k] - mean_x) * (x[k] - mean_x);
        sxy += (x[k] - mean_x) * (y[k] - mean_y);
    }
    LineFit fit;
    fit.slope = sxy / sxx;
    fit.intercept = mean_y - fit.slope * mean_x;
    for (std::size_t k = 0; k < x.size(); ++k)
        fit.worst_residual = std::max(fit.worst_residual, std::abs(y[k] - fit.slope * x[k] - fit.intercept));
    return fit;
}

std::string magic_version(const std::string& magic) {
    const fs::path folder = fs::absolute(fs::temp_directory_path() / fmt::format("shift-lens-magic-{}", ::getpid()));
    fs::create_directories(folder);
    const fs::path log = folder / "version.log";
    const int status = run_program({magic, "-dnull", "-noconsole", "--version"}, folder, log);
    const std::string text = trim(read_file(log));
    fs::remove_all(folder);
    if (status != 0 || text.empty())
        throw StageError(fmt::format("'{} --version' failed with status {}; is Magic installed?", magic, status));
    return text.substr(0, text.find('\n'));
}

fs::path default_magic_dir() {
    const char* given = std::getenv("SHIFTLENS_MAGIC");
    if (given && *given) return given;
    return source_dir() / "magic";
}

std::string stage_cache_key(const MagicSetup& setup, const std::string& parameters, const std::string& version) {
    // Hash every file of the magicrc's folder, which holds the tech file and all it includes
    const Kit& kit = *setup.kit;
    const StageFile& file = *setup.file;
    std::vector<fs::path> inputs = {setup.magic_dir / (kit.name + ".tcl"), setup.magic_dir / "stage.tcl",
                                    kit.pdk_root / file.magic_tech};
    const fs::path tech_folder = (kit.pdk_root / file.magicrc).parent_path();
    std::vector<fs::path> folder;
    for (const auto& entry : fs::directory_iterator(tech_folder))
        if (entry.is_regular_file()) folder.push_back(entry.path());
    std::sort(folder.begin(), folder.end());
    inputs.insert(inputs.end(), folder.begin(), folder.end());
    for (const auto& layout : file.layouts) inputs.push_back(kit.pdk_root / layout);

    static FileHasher hasher;
    static std::mutex hasher_lock;
    std::string identity = parameters + "\nmagic: " + version + "\n";
    const std::lock_guard<std::mutex> hold(hasher_lock);
    for (const auto& input : inputs) identity += input.filename().string() + " " + hasher.hash(input) + "\n";
    return sha256_hex(identity);
}

Extraction extract_stage(const MagicSetup& setup, const Stage& stage, const std::string& version) {
    const Kit& kit = *setup.kit;
    const StageFile& file = *setup.file;
    Extraction result;
    result.stage = stage;
    try {
        // Write the stage's parameters
        const MonitorCell& driver = kit.cell(file.driver);
        const MonitorCell& receiver = kit.cell(file.receiver);
        const std::string parameters = fmt::format(
            "set stage(name) {}\nset stage(length) {:.6g}\nset stage(layer) {}\nset stage(width) {:.6g}\n"
            "set stage(driver) {}\nset stage(receiver) {}\nset stage(output) stage.spice\n",
            stage.name, stage.length_um, stage.layer, stage.width_um, driver.subckt, receiver.subckt);
        const fs::path kit_tcl = setup.magic_dir / (kit.name + ".tcl");
        const fs::path stage_tcl = setup.magic_dir / "stage.tcl";
        for (const auto& tcl : {kit_tcl, stage_tcl})
            if (!fs::is_regular_file(tcl)) throw StageError(fmt::format("missing {}", tcl.string()));

        // Look the stage up in the cache
        result.key = stage_cache_key(setup, parameters, version);
        const fs::path entry = setup.cache_dir / "magic" / (result.key + ".spice");
        if (setup.use_cache && fs::is_regular_file(entry)) {
            result.netlist = read_file(entry);
            result.cached = true;
        } else {
            // Run Magic in the stage's own folder
            const fs::path folder = fs::absolute(setup.work_dir / stage.name);
            fs::remove_all(folder);
            fs::create_directories(folder);
            write_text(folder / "run.tcl", parameters + fmt::format("source {{{}}}\nsource {{{}}}\n", kit_tcl.string(),
                                                                    stage_tcl.string()));
            // Name a program given by its path absolutely, because it starts in the run folder
            const std::string program =
                setup.magic.find('/') == std::string::npos ? setup.magic : fs::absolute(setup.magic).string();
            const auto start = std::chrono::steady_clock::now();
            const int status =
                run_program({program, "-dnull", "-noconsole", "-rcfile", (kit.pdk_root / file.magicrc).string(),
                             "run.tcl"},
                            folder, folder / "magic.log", {"PDK_ROOT=" + kit.pdk_root.string()});
            result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            if (status < 0) throw StageError(fmt::format("{} could not be started", setup.magic));
            if (status != 0)
                throw StageError(fmt::format("Magic {} (status {}); the end of {}:{}",
                                             status > 128 ? fmt::format("crashed on signal {}", status - 128) : "failed",
                                             status, (folder / "magic.log").string(), log_tail(folder / "magic.log", 6)));
            if (!fs::is_regular_file(folder / "stage.spice"))
                throw StageError(fmt::format("Magic wrote no stage.spice in {}", folder.string()));
            result.netlist = read_file(folder / "stage.spice");
            if (trim(result.netlist).empty()) throw StageError(fmt::format("Magic wrote an empty stage.spice in {}", folder.string()));
        }

        // Read the netlist before it is kept
        result.parsed = parse_stage_netlist(result.netlist, stage.name);
        result.wire = stage_wire(result.parsed, stage.name, kit.nmos);
        if (!result.cached && setup.use_cache) {
            // Write the entry whole before it takes its name, so that no reader finds half of it
            fs::create_directories(entry.parent_path());
            const fs::path part = entry.string() + fmt::format(".part-{}-{}", ::getpid(),
                                                               std::hash<std::thread::id>{}(std::this_thread::get_id()));
            write_text(part, result.netlist);
            fs::rename(part, entry);
        }
        result.ok = true;
    } catch (const std::exception& error) {
        result.ok = false;
        const std::string message = error.what();
        result.error = message.rfind("stage " + stage.name, 0) == 0 ? message : "stage " + stage.name + ": " + message;
    }
    return result;
}

LayerFit fit_layer(const StageLayer& layer, const std::vector<Extraction>& extractions, const WireTech& tech) {
    LayerFit fit;
    fit.layer = layer;
    const WireLayer& known = tech.layer(layer.layer);
    fit.tech_ohm_per_um = known.ohm_per_um(layer.width_um);
    fit.tech_farad_per_um = known.pf_per_um(layer.width_um) * 1e-12;
    std::vector<double> lengths, ohms, farads;
    for (double length : layer.fit_um) {
        const Extraction* found = nullptr;
        for (const auto& extraction : extractions)
            if (extraction.stage.fit && extraction.stage.layer == layer.layer && extraction.stage.width_um == layer.width_um &&
                extraction.stage.length_um == length)
                found = &extraction;
        if (!found || !found->ok) {
            fit.error = fmt::format("the fit stage at {:g} um has no extraction", length);
            return fit;
        }
        lengths.push_back(length);
        ohms.push_back(found->wire.ohm);
        farads.push_back(found->wire.farad);
    }
    fit.ohm = fit_line(lengths, ohms);
    fit.farad = fit_line(lengths, farads);
    fit.ok = true;
    return fit;
}

double fitted_ohm(const LayerFit& fit, double length_um) { return fit.ohm.slope * length_um + fit.ohm.intercept; }
double fitted_farad(const LayerFit& fit, double length_um) { return fit.farad.slope * length_um + fit.farad.intercept; }

std::string deck_netlist(const StageNetlist& netlist) {
    std::string text;
    for (const auto& line : netlist.lines) text += deck_line(line);
    return text;
}

std::string reduced_netlist(const Extraction& extraction, double wire_ohm, double wire_farad, int sections) {
    const std::set<int> removed(extraction.wire.wire_lines.begin(), extraction.wire.wire_lines.end());
    std::string text;
    for (std::size_t k = 0; k < extraction.parsed.lines.size(); ++k) {
        const int number = static_cast<int>(k) + 1;
        if (removed.count(number)) {
            text += "* replaced by the ladder: " + extraction.parsed.lines[k] + "\n";
            continue;
        }
        text += deck_line(extraction.parsed.lines[k]);
    }

    // Write the ladder from the driver's end to the receiver's
    const Ladder written = ladder(wire_ohm, wire_farad, sections);
    auto node = [&](int k) {
        if (k == 0) return extraction.wire.driver_end;
        if (k == written.sections) return extraction.wire.receiver_end;
        return fmt::format("wire_ladder_{}", k);
    };
    // Hold the rest of the netlist off the wire's label, which the ladder replaces
    for (const auto& device : extraction.parsed.devices)
        for (const auto& node : device.nodes)
            if (node == wire_label)
                throw StageError(fmt::format("stage {}: device {} is on the wire's label node", extraction.stage.name, device.name));
    for (const auto* elements : {&extraction.parsed.resistors, &extraction.parsed.capacitors})
        for (const auto& element : *elements)
            if ((element.a == wire_label || element.b == wire_label) && !removed.count(element.line))
                throw StageError(fmt::format("stage {}: {} stays on the wire's label node", extraction.stage.name, element.name));

    text += fmt::format("* ladder of {} sections, {:.6g} ohm and {:.6g} F\n", sections, wire_ohm, wire_farad);
    for (int k = 0; k < written.sections; ++k)
        text += fmt::format("Rladder_{} {} {} {:.9g}\n", k, node(k), node(k + 1), written.section_ohm);
    for (int k = 0; k <= written.sections; ++k)
        text += fmt::format("Cladder_{} {} 0 {:.9g}\n", k, node(k), written.node_farad(k));
    return text;
}

namespace {

// The ports of a stage's circuits and what they connect to, after the DC-path check
struct StagePorts {
    std::string ports;        // of the subcircuit: the input, the probe, supplies and substrate
    std::string connections;  // of its instance, after the input and the probe
};

StagePorts stage_ports(const Kit& kit, const StageFile& file, const Extraction& extraction) {
    // Take the labelled supplies and the substrate as ports
    const StageNetlist& netlist = extraction.parsed;
    std::set<std::string> nodes;
    for (const auto& device : netlist.devices) nodes.insert(device.nodes.begin(), device.nodes.end());
    for (const auto& element : netlist.resistors) nodes.insert({element.a, element.b});
    for (const auto& element : netlist.capacitors) nodes.insert({element.a, element.b});
    for (const char* port : {"in", "out"})
        if (!nodes.count(port)) throw StageError(fmt::format("stage {}: the netlist has no node {}", extraction.stage.name, port));
    StagePorts result{"in " + extraction.wire.probe, ""};
    std::set<std::string> tied = {"in"};
    for (const auto& [pin, tie] : kit.supplies)
        for (const char* side : {"_d", "_r"}) {
            const std::string name = lower_case(pin) + side;
            if (!nodes.count(name)) continue;
            result.ports += " " + name;
            result.connections += tie == Tie::Vdd ? " vdd" : " 0";
            tied.insert(name);
        }
    const std::string substrate = lower_case(file.substrate);
    if (!substrate.empty() && nodes.count(substrate)) {
        result.ports += " " + substrate;
        result.connections += " 0";
        tied.insert(substrate);
    }

    // Every node needs a DC path to a tied one through resistors and channels
    Groups groups;
    for (const auto& element : netlist.resistors) groups.join(element.a, element.b);
    for (const auto& device : netlist.devices) groups.join(device.nodes[0], device.nodes[2]);
    std::set<std::string> reached;
    for (const auto& node : tied) reached.insert(groups.root(node));
    for (const auto& node : nodes)
        if (node != "0" && !reached.count(groups.root(node)))
            throw StageError(fmt::format("stage {}: node {} has no DC path to the input, a supply or the substrate",
                                         extraction.stage.name, node));
    return result;
}

}  // namespace

Job stages_job(const Kit& kit, const StageFile& file, const std::vector<StageDeck>& stages, const std::string& name) {
    const Corner& corner = kit.corner("tt");
    const std::string vdd = fmt::format("{:g}", corner.vdd);

    // Wrap each circuit of each stage and measure at its receiver's input
    std::string text, measures;
    std::vector<std::string> names;
    double farad = 0;
    for (std::size_t k = 0; k < stages.size(); ++k) {
        const StagePorts ports = stage_ports(kit, file, *stages[k].extraction);
        text += fmt::format("* stage {}\n", stages[k].extraction->stage.name);
        for (const auto& [circuit, circuit_text] : stages[k].circuits) {
            const std::string suffix = fmt::format("{}_{}", circuit, k);
            text += fmt::format(".subckt stage_{0} {1}\n{2}.ends\nX{0} in probe_{0}{3} stage_{0}\n\n", suffix, ports.ports,
                                circuit_text, ports.connections);
            measures += fmt::format(
                ".meas tran fall_delay_{0} trig v(in) val={{{1}/2}} rise=1 targ v(probe_{0}) val={{{1}/2}} fall=1\n"
                ".meas tran rise_delay_{0} trig v(in) val={{{1}/2}} fall=1 targ v(probe_{0}) val={{{1}/2}} rise=1\n"
                ".meas tran fall_slew_{0} trig v(probe_{0}) val={{0.8*{1}}} fall=1 targ v(probe_{0}) val={{0.2*{1}}} fall=1\n"
                ".meas tran rise_slew_{0} trig v(probe_{0}) val={{0.2*{1}}} rise=1 targ v(probe_{0}) val={{0.8*{1}}} rise=1\n",
                suffix, vdd);
            for (const char* measure : {"fall_delay_", "rise_delay_", "fall_slew_", "rise_slew_"}) names.push_back(measure + suffix);
        }
        farad = std::max(farad, stages[k].farad);
    }

    // Size the window by the largest capacitance behind a weak driver
    const double ramp = file.transition_ps * 1e-12 / 0.6;
    const double settle = std::max(2e-9, 4 * 20e3 * farad);
    const double first = 100e-12;
    const double second = first + ramp + settle;
    const double stop = second + ramp + settle;
    const double step = stop / 8000;

    std::map<std::string, std::string> values = {
        {"NAME", name},
        {"KIT", kit.name},
        {"MODELS", ".lib \"" + kit.model_lib.string() + "\" " + corner.section},
        {"TEMP", fmt::format("{:g}", corner.temp)},
        {"CIRCUITS", text},
        {"VDD", vdd},
        {"FIRST", fmt::format("{:.6g}", first)},
        {"SECOND", fmt::format("{:.6g}", second)},
        {"RAMP", fmt::format("{:.6g}", ramp)},
        {"STOP", fmt::format("{:.6g}", stop)},
        {"STEP", fmt::format("{:.6g}", step)},
        {"MEASURES", measures},
    };
    Job job;
    job.name = name;
    job.deck = render(load_template("stage.sp"), values, "decks/stage.sp");
    job.spiceinit = kit_spiceinit(kit);
    job.measures = names;
    job.cost = stop / step * static_cast<double>(names.size());
    return job;
}

StageTimes stage_times(const PointValues& values, const std::string& circuit) {
    auto positive = [&](const std::string& name) {
        const auto found = values.find(name + circuit);
        if (found == values.end()) throw JobError("measurement " + name + circuit + " is missing");
        if (!(found->second > 0) || !std::isfinite(found->second))
            throw JobError(fmt::format("measurement {}{} is {}, not a positive time", name, circuit, found->second));
        return found->second;
    };
    return StageTimes{positive("fall_delay_"), positive("rise_delay_"), positive("fall_slew_"), positive("rise_slew_")};
}

double Comparison::fit_ohm_pct() const { return error_pct(wire_ohm, extraction.wire.ohm); }
double Comparison::fit_farad_pct() const { return error_pct(wire_farad, extraction.wire.farad); }
double Comparison::fall_lumping_pct() const { return error_pct(extracted.fall_delay, distributed.fall_delay); }
double Comparison::rise_lumping_pct() const { return error_pct(extracted.rise_delay, distributed.rise_delay); }
double Comparison::fall_delay_pct() const { return error_pct(reduced.fall_delay, extracted.fall_delay); }
double Comparison::rise_delay_pct() const { return error_pct(reduced.rise_delay, extracted.rise_delay); }
double Comparison::fall_slew_pct() const { return error_pct(reduced.fall_slew, extracted.fall_slew); }
double Comparison::rise_slew_pct() const { return error_pct(reduced.rise_slew, extracted.rise_slew); }

ExtractedFigures extracted_figures(const ExtractedRun& run) {
    ExtractedFigures figures;
    for (const auto& extraction : run.extractions)
        if (extraction.stage.fit && !extraction.ok) ++figures.without_result;
    for (const auto& comparison : run.comparisons) {
        const std::string& name = comparison.extraction.stage.name;
        if (!comparison.ok) {
            ++figures.without_result;
            continue;
        }
        if (comparison.extraction.stage.listed) continue;
        figures.delay.take(comparison.fall_delay_pct(), name + " fall");
        figures.delay.take(comparison.rise_delay_pct(), name + " rise");
        figures.slew.take(comparison.fall_slew_pct(), name + " fall");
        figures.slew.take(comparison.rise_slew_pct(), name + " rise");
    }
    return figures;
}

std::string extracted_lines(const ExtractedFigures& figures) {
    std::string text;
    if (figures.delay.any) text += fmt::format("delay_error_pct = {:.4f}\n", figures.delay.pct);
    if (figures.slew.any) text += fmt::format("slew_error_pct = {:.4f}\n", figures.slew.pct);
    text += fmt::format("stages_without_result = {}\n", figures.without_result);
    return text;
}

ExtractedRun run_extracted(const Kit& kit, const WireTech& tech, const StageFile& file, const MagicSetup& setup,
                           Pool& pool) {
    ExtractedRun run;
    run.kit = kit.name;
    run.file = &file;
    run.tech = &tech;
    run.magic_version = magic_version(setup.magic);

    // Extract every stage, as many at once as the pool runs decks, in run folders of this run alone
    const auto stages = stages_of(file);
    const FolderLock magic_folders(setup.work_dir);
    run.extractions.resize(stages.size());
    const int workers = std::min<int>(static_cast<int>(stages.size()),
                                      std::max(1, pool.options().jobs > 0 ? pool.options().jobs : available_cores()));
    std::atomic<std::size_t> next{0};
    std::vector<std::thread> threads;
    for (int worker = 0; worker < workers; ++worker)
        threads.emplace_back([&] {
            for (std::size_t k = next++; k < stages.size(); k = next++)
                run.extractions[k] = extract_stage(setup, stages[k], run.magic_version);
        });
    for (auto& thread : threads) thread.join();

    // Fit each layer
    for (const auto& layer : file.layers) {
        try {
            run.fits.push_back(fit_layer(layer, run.extractions, tech));
        } catch (const std::exception& error) {
            LayerFit failed;
            failed.layer = layer;
            failed.error = error.what();
            run.fits.push_back(failed);
        }
    }

    // Size the ladders of the unseen stages
    std::vector<Job> sizing;
    std::vector<std::size_t> sizing_of;
    for (const auto& extraction : run.extractions) {
        if (extraction.stage.fit) continue;
        Comparison comparison;
        comparison.extraction = extraction;
        const LayerFit* fit = nullptr;
        for (const auto& candidate : run.fits)
            if (candidate.layer.layer == extraction.stage.layer && candidate.layer.width_um == extraction.stage.width_um)
                fit = &candidate;
        if (!extraction.ok) {
            comparison.error = extraction.error;
        } else if (!fit || !fit->ok) {
            comparison.error = fmt::format("stage {}: its layer has no fit ({})", extraction.stage.name, fit ? fit->error : "none");
        } else {
            comparison.wire_ohm = fitted_ohm(*fit, extraction.stage.length_um);
            comparison.wire_farad = fitted_farad(*fit, extraction.stage.length_um);
            if (!(comparison.wire_ohm > 0) || !(comparison.wire_farad > 0))
                comparison.error = fmt::format("stage {}: the fitted wire is not positive", extraction.stage.name);
            else if (std::abs(comparison.fit_ohm_pct()) > fit_limit_pct || std::abs(comparison.fit_farad_pct()) > fit_limit_pct)
                comparison.fit_miss = fmt::format(
                    "stage {}: the fitted wire ({:.2f} ohm, {:.3f} fF) misses the extracted one ({:.2f} ohm, {:.3f} fF) by "
                    "{:+.3f} % and {:+.3f} %, past {:g} %",
                    extraction.stage.name, comparison.wire_ohm, comparison.wire_farad * 1e15, extraction.wire.ohm,
                    extraction.wire.farad * 1e15, comparison.fit_ohm_pct(), comparison.fit_farad_pct(), fit_limit_pct);
        }
        comparison.ok = comparison.error.empty();
        if (comparison.ok) {
            sizing_of.push_back(run.comparisons.size());
            sizing.push_back(sizing_job(kit.name, extraction.stage.name, comparison.wire_ohm, comparison.wire_farad));
        }
        run.comparisons.push_back(comparison);
    }
    const auto sized = pool.run(sizing);
    for (std::size_t k = 0; k < sized.size(); ++k) {
        Comparison& comparison = run.comparisons[sizing_of[k]];
        try {
            comparison.sections = least_sections(section_errors(sized[k].values().at(0)));
            if (comparison.sections == 0) throw JobError("no ladder of up to 40 sections meets the sizing limit");
        } catch (const std::exception& error) {
            comparison.ok = false;
            comparison.error = fmt::format("stage {}: sizing: {}", comparison.extraction.stage.name, error.what());
        }
    }

    // Run every unseen stage as extracted, with the fitted ladder and with its own wire spread, in one
    // deck, because loading the kit's models costs more than a stage's run
    std::vector<StageDeck> decks;
    std::vector<std::size_t> deck_of;
    for (std::size_t k = 0; k < run.comparisons.size(); ++k) {
        Comparison& comparison = run.comparisons[k];
        if (!comparison.ok) continue;
        try {
            const Extraction& extraction = comparison.extraction;

            // Size the window by the largest capacitance of the circuits, as the ladder writer gave it
            double largest_farad = extraction.wire.farad;
            for (const auto& [ohm, farad, sections] :
                 {std::tuple{comparison.wire_ohm, comparison.wire_farad, comparison.sections},
                  std::tuple{extraction.wire.ohm, extraction.wire.farad, distributed_sections}}) {
                const Ladder written = ladder(ohm, farad, sections);
                double total = 0;
                for (int node = 0; node <= written.sections; ++node) total += written.node_farad(node);
                largest_farad = std::max(largest_farad, total);
            }
            StageDeck deck{&extraction,
                           {{"extracted", deck_netlist(extraction.parsed)},
                            {"reduced", reduced_netlist(extraction, comparison.wire_ohm, comparison.wire_farad, comparison.sections)},
                            {"distributed",
                             reduced_netlist(extraction, extraction.wire.ohm, extraction.wire.farad, distributed_sections)}},
                           largest_farad};
            // Check the stage's ports alone, so that a faulty stage leaves the others their deck
            stage_ports(kit, file, extraction);
            decks.push_back(deck);
            deck_of.push_back(k);
        } catch (const std::exception& error) {
            comparison.ok = false;
            comparison.error = error.what();
        }
    }
    if (decks.empty()) return run;
    const auto results = pool.run({stages_job(kit, file, decks, fmt::format("{} unseen stages", kit.name))});
    for (std::size_t k = 0; k < deck_of.size(); ++k) {
        Comparison& comparison = run.comparisons[deck_of[k]];
        try {
            const auto& values = results[0].values().at(0);
            comparison.extracted = stage_times(values, fmt::format("extracted_{}", k));
            comparison.reduced = stage_times(values, fmt::format("reduced_{}", k));
            comparison.distributed = stage_times(values, fmt::format("distributed_{}", k));
        } catch (const std::exception& error) {
            comparison.ok = false;
            comparison.error = fmt::format("stage {}: {}", comparison.extraction.stage.name, error.what());
        }
    }
    return run;
}

std::string extracted_report(const ExtractedRun& run, const ExtractedFigures& figures) {
    const StageFile& file = *run.file;
    std::string text = fmt::format("# Wired stages on {} against Magic's extraction\n\n", run.kit);
    text += fmt::format("Run: {}, written by `shift-lens extracted --kit {}` from the stages of `{}`.\n\n", run.run, run.kit,
                        run.stage_file_name);
    text += fmt::format(
        "Each stage has {} as its driver and {} as its receiver, with a straight wire between them, drawn by `magic/stage.tcl` and `magic/{}.tcl` and "
        "extracted with resistance by Magic {} from `{}` with the tech file `{}`. "
        "Magic's extresist puts the net's whole capacitance on the node of the wire's one label, which sits at the "
        "wire's midpoint, so the extracted wire is a T of its two halves. The per-unit figures are fitted by least "
        "squares over the fit lengths, and the tech-file figures come from `{}`{}.\n\n",
        file.driver, file.receiver, run.kit, run.magic_version, file.magicrc, file.magic_tech, run.tech->tech_lef, run.tech->itf.empty() ? "" : fmt::format(" (capacitance) and `{}` (sheet resistance)", run.tech->itf));

    // Figures
    text += "| figure | value | where |\n|---|---|---|\n";
    text += fmt::format("| largest 50 % delay error | {} | {} |\n", figures.delay.any ? fmt::format("{:.3f} %", figures.delay.pct) : "none",
                        figures.delay.where);
    text += fmt::format("| largest 20-80 % slew error | {} | {} |\n", figures.slew.any ? fmt::format("{:.3f} %", figures.slew.pct) : "none",
                        figures.slew.where);
    text += fmt::format("| stages without a result | {} | |\n\n", figures.without_result);

    // Fits
    text += "## Per-unit figures\n\n";
    text += "| layer | width (um) | fit lengths (um) | R fitted (ohm/um) | R tech file (ohm/um) | ratio | R at zero length (ohm) "
            "| C fitted (aF/um) | C tech file (aF/um) | ratio | C at zero length (fF) |\n";
    text += "|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& fit : run.fits) {
        std::string lengths;
        for (double length : fit.layer.fit_um) lengths += (lengths.empty() ? "" : ", ") + fmt::format("{:g}", length);
        if (!fit.ok) {
            text += fmt::format("| {} | {:g} | {} | no fit: {} | | | | | | | |\n", fit.layer.layer, fit.layer.width_um, lengths, fit.error);
            continue;
        }
        text += fmt::format("| {} | {:g} | {} | {:.4f} | {:.4f} | {:.3f} | {:.1f} | {:.2f} | {:.2f} | {:.3f} | {:.3f} |\n",
                            fit.layer.layer, fit.layer.width_um, lengths, fit.ohm.slope, fit.tech_ohm_per_um,
                            fit.ohm.slope / fit.tech_ohm_per_um, fit.ohm.intercept, fit.farad.slope * 1e18,
                            fit.tech_farad_per_um * 1e18, fit.farad.slope / fit.tech_farad_per_um, fit.farad.intercept * 1e15);
    }

    // Extractions
    text += "\n## Extracted wires\n\nThe resistance is the two resistors at the wire's label, with the vias and the pins' "
            "paths to the nodes where the cells' devices join. The capacitance is every capacitor at the label. Magic "
            "writes each stage's netlist as `stage.spice` in the stage's run folder (`WORK/magic/STAGE/`), and the cache "
            "keeps it as `magic/KEY.spice`, whose key begins as given.\n\n";
    text += "| stage | use | R (ohm) | C (fF) | netlist |\n|---|---|---|---|---|\n";
    for (const auto& extraction : run.extractions) {
        if (!extraction.ok) {
            text += fmt::format("| {} | {} | no result: {} | | |\n", extraction.stage.name, extraction.stage.use(),
                                extraction.error);
            continue;
        }
        text += fmt::format("| {} | {} | {:.2f} | {:.3f} | {} |\n", extraction.stage.name, extraction.stage.use(),
                            extraction.wire.ohm, extraction.wire.farad * 1e15, extraction.key.substr(0, 12));
    }

    // Comparisons
    text += "\n## Stages at unseen lengths\n\nDelay runs from the driver's input at 50 % to the receiver's nMOS gate at 50 %, "
            "and slew is that gate's 20-80 % time. The edge named is the receiver input's. Errors are the reduced stage's "
            "against the extracted one. A listed stage misses a limit, is left out of the figures and stands in "
            "`signoff/pending` with its error.\n\n";
    text += "| stage | use | edge | sections | delay extracted (ps) | delay reduced (ps) | error | slew extracted (ps) | slew reduced (ps) | error |\n";
    text += "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& comparison : run.comparisons) {
        const std::string& name = comparison.extraction.stage.name;
        if (!comparison.ok) {
            text += fmt::format("| {} | {} | | | no result: {} | | | | | |\n", name, comparison.extraction.stage.use(),
                                comparison.error);
            continue;
        }
        text += fmt::format("| {} | {} | fall | {} | {:.2f} | {:.2f} | {:+.3f} % | {:.2f} | {:.2f} | {:+.3f} % |\n", name,
                            comparison.extraction.stage.use(), comparison.sections, comparison.extracted.fall_delay * 1e12, comparison.reduced.fall_delay * 1e12,
                            comparison.fall_delay_pct(), comparison.extracted.fall_slew * 1e12,
                            comparison.reduced.fall_slew * 1e12, comparison.fall_slew_pct());
        text += fmt::format("| {} | {} | rise | {} | {:.2f} | {:.2f} | {:+.3f} % | {:.2f} | {:.2f} | {:+.3f} % |\n", name,
                            comparison.extraction.stage.use(), comparison.sections, comparison.extracted.rise_delay * 1e12, comparison.reduced.rise_delay * 1e12,
                            comparison.rise_delay_pct(), comparison.extracted.rise_slew * 1e12,
                            comparison.reduced.rise_slew * 1e12, comparison.rise_slew_pct());
    }

    // The fit at the unseen lengths, and the lumping of Magic's wire
    text += fmt::format("\n## The fit and Magic's lumping at unseen lengths\n\nThe fitted R and C at each unseen length "
                        "must meet the extracted ones within {:g} %. Magic's wire is then set against the same R and C "
                        "spread over a ladder of {} sections in the same deck, which shows how much of each error "
                        "above comes from the lumping of Magic's netlist.\n\n",
                        fit_limit_pct, distributed_sections);
    text += "| stage | use | R fitted (ohm) | R extracted (ohm) | error | C fitted (fF) | C extracted (fF) | error "
            "| fall delay, Magic against its ladder | rise delay, Magic against its ladder |\n";
    text += "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& comparison : run.comparisons) {
        if (!comparison.ok) continue;
        const auto& extraction = comparison.extraction;
        text += fmt::format("| {} | {} | {:.2f} | {:.2f} | {:+.3f} % | {:.3f} | {:.3f} | {:+.3f} % | {:+.3f} % | {:+.3f} % |\n",
                            extraction.stage.name, extraction.stage.use(), comparison.wire_ohm, extraction.wire.ohm,
                            comparison.fit_ohm_pct(), comparison.wire_farad * 1e15, extraction.wire.farad * 1e15,
                            comparison.fit_farad_pct(), comparison.fall_lumping_pct(), comparison.rise_lumping_pct());
    }
    return text;
}

std::string extracted_csv(const ExtractedRun& run) {
    std::string text = fmt::format("# Wired stages of {} against Magic's extraction, written by shift-lens extracted\n# run: {}\n",
                                   run.kit, run.run);
    text += "stage,layer,width_um,length_um,use,wire_ohm,wire_ff,ladder_ohm,ladder_ff,sections,"
            "fall_delay_extracted_ps,fall_delay_reduced_ps,rise_delay_extracted_ps,rise_delay_reduced_ps,"
            "fall_slew_extracted_ps,fall_slew_reduced_ps,rise_slew_extracted_ps,rise_slew_reduced_ps\n";
    for (const auto& extraction : run.extractions) {
        const Stage& stage = extraction.stage;
        std::string row = fmt::format("{},{},{:g},{:g},{}", stage.name, stage.layer, stage.width_um, stage.length_um,
                                      stage.use());
        row += extraction.ok ? fmt::format(",{:.4f},{:.5f}", extraction.wire.ohm, extraction.wire.farad * 1e15) : ",,";
        const Comparison* comparison = nullptr;
        for (const auto& candidate : run.comparisons)
            if (candidate.extraction.stage.name == stage.name) comparison = &candidate;
        if (comparison && comparison->ok) {
            const auto& a = comparison->extracted;
            const auto& b = comparison->reduced;
            row += fmt::format(",{:.4f},{:.5f},{},{:.4f},{:.4f},{:.4f},{:.4f},{:.4f},{:.4f},{:.4f},{:.4f}", comparison->wire_ohm,
                               comparison->wire_farad * 1e15, comparison->sections, a.fall_delay * 1e12, b.fall_delay * 1e12,
                               a.rise_delay * 1e12, b.rise_delay * 1e12, a.fall_slew * 1e12, b.fall_slew * 1e12,
                               a.rise_slew * 1e12, b.rise_slew * 1e12);
        } else {
            row += ",,,,,,,,,,,";
        }
        text += row + "\n";
    }
    return text;
}

ExtractedLimits read_extracted_limits(const fs::path& file) {
    toml::table root;
    try {
        root = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw StageError(fmt::format("{}: {}", file.string(), error.description()));
    }
    double delay = -1, slew = -1;
    if (const auto* specs = root["spec"].as_array())
        for (const auto& node : *specs) {
            const auto* spec = node.as_table();
            if (!spec) continue;
            const auto figure = (*spec)["figure"].value<std::string>();
            const auto max = (*spec)["max"].value<double>();
            if (figure && max && *figure == "extracted.delay_error_pct") delay = *max;
            if (figure && max && *figure == "extracted.slew_error_pct") slew = *max;
        }
    if (delay < 0 || slew < 0)
        throw StageError(fmt::format("{}: no [[spec]] with a max for extracted.delay_error_pct and extracted.slew_error_pct",
                                     file.string()));
    return ExtractedLimits{delay, slew};
}

std::vector<std::string> listed_mismatches(const ExtractedRun& run, const std::string& pending_text,
                                           const ExtractedLimits& limits) {
    // Collect the rows of this kit's listed stages
    const std::string prefix = "plan:magic:" + run.kit + ":";
    std::set<std::string> rows;
    std::istringstream lines(pending_text);
    std::string line;
    while (std::getline(lines, line)) {
        const auto parts = tokens(line);
        if (!parts.empty() && parts[0].rfind(prefix, 0) == 0) rows.insert(parts[0].substr(prefix.size()));
    }

    std::vector<std::string> mismatches;
    std::set<std::string> listed;
    for (const auto& comparison : run.comparisons) {
        const Stage& stage = comparison.extraction.stage;
        if (!stage.listed) continue;
        listed.insert(stage.name);
        if (!rows.count(stage.name)) mismatches.push_back(fmt::format("the listed stage {} has no row {}{}", stage.name, prefix, stage.name));
        if (!comparison.ok) continue;
        const double delay = std::max(std::abs(comparison.fall_delay_pct()), std::abs(comparison.rise_delay_pct()));
        const double slew = std::max(std::abs(comparison.fall_slew_pct()), std::abs(comparison.rise_slew_pct()));
        if (delay <= limits.delay_pct && slew <= limits.slew_pct)
            mismatches.push_back(fmt::format("the listed stage {} meets both limits (delay {:.3f} %, slew {:.3f} %); move it "
                                             "back to unseen_um and remove its row",
                                             stage.name, delay, slew));
    }
    for (const auto& row : rows)
        if (!listed.count(row)) mismatches.push_back(fmt::format("the row {}{} names no listed stage", prefix, row));
    return mismatches;
}

}  // namespace shiftlens
