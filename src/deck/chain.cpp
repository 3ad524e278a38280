// Chain decks at injected threshold shifts
#include "deck/chain.hpp"

#include "deck/template.hpp"
#include "netlist/netlist.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <map>
#include <memory>
#include <mutex>

namespace shiftlens {

std::string spice_seconds(double value) { return fmt::format("{:.6g}", value); }

const SubcktLibrary& cell_library(const std::filesystem::path& file) {
    static std::mutex lock;
    static std::map<std::string, std::unique_ptr<SubcktLibrary>> libraries;
    std::lock_guard<std::mutex> guard(lock);
    auto& entry = libraries[file.string()];
    if (!entry) entry = std::make_unique<SubcktLibrary>(SubcktLibrary::read(file));
    return *entry;
}

std::string stage_line(const Kit& kit, const MonitorCell& cell, const Subckt& original, const std::string& instance,
                       const std::string& subckt, const std::string& input, const std::string& output,
                       const std::map<std::string, std::string>& overrides) {
    auto upper = [](std::string text) {
        for (auto& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
        return text;
    };
    auto node = [&](const std::string& port) -> std::string {
        for (const auto& [pin, net] : overrides)
            if (upper(pin) == upper(port)) return net;
        if (upper(port) == upper(cell.ring_pin)) return input;
        if (upper(port) == upper(cell.output_pin)) return output;
        for (const auto& [pin, tie] : cell.ties)
            if (upper(pin) == upper(port)) return tie == Tie::Vdd ? "vdd" : "0";
        for (const auto& [pin, tie] : kit.supplies)
            if (upper(pin) == upper(port)) return tie == Tie::Vdd ? "vdd" : "0";
        throw KitError("pin " + port + " of " + cell.subckt + " on kit " + kit.name +
                       " is neither the ring pin, the output, a tied input nor a supply");
    };
    std::string line = instance;
    for (const auto& port : original.ports) line += " " + node(port);
    return line + " " + subckt;
}

Tolerance tolerance(const std::string& name) {
    auto dash = name.rfind('-');
    std::string solver = dash == std::string::npos ? name : name.substr(0, dash);
    std::string step = dash == std::string::npos ? "" : name.substr(dash + 1);
    const std::vector<std::string> steps = {"1p", "2p", "5p"};
    if (std::find(steps.begin(), steps.end(), step) != steps.end()) {
        if (solver == "default") return {name, "", step};
        if (solver == "tight") return {name, ".option reltol=1e-5 vntol=1e-7 abstol=1e-14", step};
    }
    throw std::invalid_argument("unknown tolerance setting '" + name +
                                "' (default or tight, then the maximum step 1p, 2p or 5p, as default-2p)");
}

std::vector<std::string> tolerance_names() {
    return {"default-1p", "default-2p", "default-5p", "tight-1p", "tight-2p", "tight-5p"};
}

Tolerance reference_tolerance() { return tolerance("tight-1p"); }

std::string kit_spiceinit(const Kit& kit) {
    std::string text = "* shift-lens run on " + kit.name + "\nset num_threads=1\n";
    for (const auto& file : kit.osdi) text += "osdi '" + file.string() + "'\n";
    for (const auto& line : kit.spiceinit) text += line + "\n";
    return text;
}

Job chain_job(const Kit& kit, const MonitorCell& cell, const std::string& corner_name,
              const std::vector<ShiftPoint>& points, const Tolerance& tol, const std::string& name,
              const ChainShape& shape) {
    if (points.empty()) throw std::invalid_argument("chain deck " + name + " has no points");
    if (shape.span % 2 != 0 || shape.first < 1 || shape.first + shape.span > shape.stages)
        throw std::invalid_argument("chain deck " + name + " has a span that does not fit its stages");
    const Corner& corner = kit.corner(corner_name);
    const Subckt& original = cell_library(cell.spice).get(cell.subckt);
    std::string shifted = "shifted_" + cell.name;
    std::string subckt = write_gate_shift(original, shifted, kit.nmos, kit.pmos);

    // stages: n(k-1) drives stage k, whose output is n(k)
    std::string stages;
    for (int k = 1; k <= shape.stages; ++k)
        stages += stage_line(kit, cell, original, "Xs" + std::to_string(k), shifted, "n" + std::to_string(k - 1),
                             "n" + std::to_string(k)) +
                  "\n";

    // one analysis a point; an even span keeps the edge's sense for any cell
    std::string control;
    for (size_t k = 0; k < points.size(); ++k) {
        control += fmt::format("alterparam dvtn = {:.6g}\nalterparam dvtp = {:.6g}\nreset\necho @@point {}\nrun\n",
                               points[k].n_mv * 1e-3, points[k].p_mv * 1e-3, k);
    }

    const double width = 2e-9;
    std::map<std::string, std::string> values = {
        {"CELL", cell.subckt},
        {"KIT", kit.name},
        {"CORNER", corner_name},
        {"MODELS", ".lib \"" + kit.model_lib.string() + "\" " + corner.section},
        {"TEMP", fmt::format("{:g}", corner.temp)},
        {"OPTIONS", tol.options.empty() ? "* ngspice's default tolerances" : tol.options},
        {"SUBCKT", subckt},
        {"VDD", fmt::format("{:g}", corner.vdd)},
        {"HALF", fmt::format("{:g}", corner.vdd / 2)},
        {"START", spice_seconds(100e-12)},
        {"EDGE", spice_seconds(50e-12)},
        {"WIDTH", spice_seconds(width)},
        {"PERIOD", spice_seconds(2 * width + 100e-12)},
        {"STAGES", stages},
        {"SPAN", std::to_string(shape.span)},
        {"FROM", "n" + std::to_string(shape.first - 1)},
        {"TO", "n" + std::to_string(shape.first - 1 + shape.span)},
        {"TO_RISE", "rise"},
        {"TO_FALL", "fall"},
        {"NEXT", "n" + std::to_string(shape.first)},
        {"IN_FOR_RISE", cell.inverting ? "fall" : "rise"},
        {"IN_FOR_FALL", cell.inverting ? "rise" : "fall"},
        {"POINTS", control},
        {"STEP", tol.step},
        {"STOP", spice_seconds(2 * (2 * width + 100e-12))},
    };

    Job job;
    job.name = name;
    job.deck = render(load_template("chain.sp"), values, "decks/chain.sp");
    job.spiceinit = kit_spiceinit(kit);
    job.measures = {"span_rise", "span_fall", "out_rise", "out_fall"};
    job.points = static_cast<int>(points.size());
    return job;
}

double stage_delay_ps(const PointValues& values, const ChainShape& shape) {
    return (values.at("span_rise") + values.at("span_fall")) / (2.0 * shape.span) * 1e12;
}

}  // namespace shiftlens
