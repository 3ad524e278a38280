// Segment files of wire segments and their drivers
#include "wire/segments.hpp"

#include "source_dir.hpp"
#include "wire/reader.hpp"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <cmath>
#include <cstdlib>
#include <map>
#include <regex>
#include <set>

namespace shiftlens {

namespace fs = std::filesystem;

namespace {

using SegmentReader = FileReader<SegmentError>;

bool is_identifier(const std::string& name) {
    static const std::regex identifier(R"([A-Za-z_][A-Za-z0-9_]*)");
    return std::regex_match(name, identifier);
}

}  // namespace

double Segment::wire_ohm(const WireLayer& layer) const { return layer.ohm_per_um(width_um) * length_um; }

double Segment::wire_farad(const WireLayer& layer) const { return layer.pf_per_um(width_um) * length_um * 1e-12; }

SegmentFile read_segments(const fs::path& file, const WireTech& tech) {
    if (!fs::is_regular_file(file)) throw SegmentError(fmt::format("{}: the segment file does not exist", file.string()));

    // Parse the file
    const toml::table root = SegmentReader::parse(file);
    const SegmentReader reader(file);
    reader.only_keys(root, {"kit", "drivers", "segment"}, "top level");

    SegmentFile result;
    result.file = file;
    result.kit = reader.string(root, "kit", "top level");

    // Read the drivers
    const auto* drivers = root["drivers"].as_table();
    if (!drivers) reader.fail("top level", "key 'drivers' must be a table of named drivers");
    std::map<std::string, WireDriver> by_name;
    for (const auto& [key, node] : *drivers) {
        const std::string name(key.str());
        const std::string where = "driver " + name;
        const auto* table = node.as_table();
        if (!table) reader.fail(where, "must be a table of resistance_ohm and transition_ps");
        reader.only_keys(*table, {"resistance_ohm", "transition_ps"}, where);
        WireDriver driver{name, reader.positive(*table, "resistance_ohm", where),
                          reader.positive(*table, "transition_ps", where)};
        by_name[name] = driver;
        result.drivers.push_back(driver);
    }
    if (result.drivers.empty()) reader.fail("top level", "key 'drivers' names no driver");

    // Read the segments
    const auto* segments = root["segment"].as_array();
    if (!segments || segments->empty()) reader.fail("top level", "key 'segment' must be a non-empty array of tables ([[segment]])");
    std::set<std::string> names;
    for (std::size_t index = 0; index < segments->size(); ++index) {
        const auto* table = (*segments)[index].as_table();
        std::string where = fmt::format("segment {}", index + 1);
        if (!table) reader.fail(where, "must be a table");
        Segment segment;
        segment.name = reader.string(*table, "name", where);
        where = "segment " + segment.name;
        if (!is_identifier(segment.name)) reader.fail(where, "key 'name' must be a net name of letters, digits and underscores");
        if (!names.insert(segment.name).second) reader.fail(where, "key 'name' is given to two segments");
        reader.only_keys(*table, {"name", "layer", "width_um", "length_um", "driver", "load_ff"}, where);

        segment.layer = reader.string(*table, "layer", where);
        const WireLayer* layer = nullptr;
        for (const auto& candidate : tech.layers)
            if (candidate.name == segment.layer) layer = &candidate;
        if (!layer) reader.fail(where, fmt::format("key 'layer' names {}, which is not a wire layer of the kit", segment.layer));

        segment.width_um = layer->min_width_um;
        if ((*table)["width_um"]) {
            segment.width_um = reader.positive(*table, "width_um", where);
            // Allow the last digit of a width written as the minimum
            if (segment.width_um < layer->min_width_um * (1 - 1e-9))
                reader.fail(where, fmt::format("key 'width_um' is {} um, under the minimum width {} um of {}",
                                               segment.width_um, layer->min_width_um, layer->name));
        }
        segment.length_um = reader.positive(*table, "length_um", where);

        const std::string driver = reader.string(*table, "driver", where);
        const auto found = by_name.find(driver);
        if (found == by_name.end()) reader.fail(where, fmt::format("key 'driver' names {}, which is not in [drivers]", driver));
        segment.driver = found->second;

        segment.load_ff = reader.number(*table, "load_ff", where);
        if (segment.load_ff < 0) reader.fail(where, fmt::format("key 'load_ff' must not be negative, not {}", segment.load_ff));
        result.segments.push_back(segment);
    }
    return result;
}

fs::path default_wires_dir() {
    const char* given = std::getenv("SHIFTLENS_WIRES");
    if (given && *given) return given;
    return source_dir() / "wires";
}

}  // namespace shiftlens
