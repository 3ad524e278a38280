// Liberty writer
#include "liberty/writer.hpp"

#include "logic/function.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <sstream>

namespace shiftlens {

namespace {

std::string number(double value) { return fmt::format("{:.7g}", value); }

std::string unit_text(const LibertyUnit& unit) { return fmt::format("{:g}{}", unit.scale, unit.unit); }

std::string index_line(const std::vector<double>& values) {
    std::string text;
    for (size_t k = 0; k < values.size(); ++k) text += (k ? ", " : "") + number(values[k]);
    return text;
}

void write_table(std::ostringstream& out, const std::string& kind, const std::string& templ, const Table2& table,
                 const std::string& indent) {
    out << indent << kind << " (" << templ << ") {\n";
    out << indent << "  index_1 (\"" << index_line(table.index_1) << "\");\n";
    out << indent << "  index_2 (\"" << index_line(table.index_2) << "\");\n";
    out << indent << "  values ( \\\n";
    for (size_t i = 0; i < table.values.size(); ++i)
        out << indent << "    \"" << index_line(table.values[i]) << "\"" << (i + 1 < table.values.size() ? ", \\\n" : " \\\n");
    out << indent << "  );\n";
    out << indent << "}\n";
}

}  // namespace

std::vector<std::string> header_mismatches(const LibertyHeader& written, const LibertyHeader& kit) {
    std::vector<std::string> lines;
    auto number_pair = [&](const char* name, double ours, double theirs) {
        if (ours != theirs) lines.push_back(fmt::format("{}: written {:g}, kit {:g}", name, ours, theirs));
    };
    auto unit_pair = [&](const char* name, const LibertyUnit& ours, const LibertyUnit& theirs) {
        if (ours.scale != theirs.scale || ours.unit != theirs.unit)
            lines.push_back(fmt::format("{}: written {}, kit {}", name, unit_text(ours), unit_text(theirs)));
    };
    number_pair("input_threshold_pct_rise", written.input_threshold_pct_rise, kit.input_threshold_pct_rise);
    number_pair("input_threshold_pct_fall", written.input_threshold_pct_fall, kit.input_threshold_pct_fall);
    number_pair("output_threshold_pct_rise", written.output_threshold_pct_rise, kit.output_threshold_pct_rise);
    number_pair("output_threshold_pct_fall", written.output_threshold_pct_fall, kit.output_threshold_pct_fall);
    number_pair("slew_lower_threshold_pct_rise", written.slew_lower_threshold_pct_rise, kit.slew_lower_threshold_pct_rise);
    number_pair("slew_lower_threshold_pct_fall", written.slew_lower_threshold_pct_fall, kit.slew_lower_threshold_pct_fall);
    number_pair("slew_upper_threshold_pct_rise", written.slew_upper_threshold_pct_rise, kit.slew_upper_threshold_pct_rise);
    number_pair("slew_upper_threshold_pct_fall", written.slew_upper_threshold_pct_fall, kit.slew_upper_threshold_pct_fall);
    number_pair("slew_derate_from_library", written.slew_derate_from_library, kit.slew_derate_from_library);
    unit_pair("time_unit", written.time_unit, kit.time_unit);
    unit_pair("voltage_unit", written.voltage_unit, kit.voltage_unit);
    unit_pair("capacitive_load_unit", written.capacitive_load_unit, kit.capacitive_load_unit);
    unit_pair("leakage_power_unit", written.leakage_power_unit, kit.leakage_power_unit);
    unit_pair("current_unit", written.current_unit, kit.current_unit);
    unit_pair("pulling_resistance_unit", written.pulling_resistance_unit, kit.pulling_resistance_unit);
    return lines;
}

std::string state_condition(const std::map<std::string, bool>& state, const std::vector<std::string>& order) {
    std::string text;
    for (const auto& pin : order) {
        const auto found = state.find(pin);
        if (found == state.end()) continue;
        text += (text.empty() ? "" : "&") + std::string(found->second ? "" : "!") + pin;
    }
    return text;
}

std::filesystem::path library_path(const std::filesystem::path& folder, const std::string& kit,
                                   const std::string& corner) {
    return folder / kit / corner / fmt::format("shift_lens_{}_{}.lib", kit, corner);
}

std::string write_liberty(const LibraryModel& library) {
    const LibertyHeader& header = library.header;
    std::ostringstream out;
    out << "/* Written by shift-lens liberty from run \"" << library.run << "\"; do not edit */\n";
    out << "library (" << library.name << ") {\n";

    // Units and measurement conditions, as the kit's own library declares them
    out << "  comment : \"monitor cells of " << library.kit << " at " << library.corner << ", characterised in ngspice on "
        << "the kit's cell netlists; thresholds and units from " << header.library << "\";\n";
    out << "  delay_model : table_lookup;\n";
    out << "  time_unit : \"" << unit_text(header.time_unit) << "\";\n";
    out << "  voltage_unit : \"" << unit_text(header.voltage_unit) << "\";\n";
    out << "  current_unit : \"" << unit_text(header.current_unit) << "\";\n";
    out << "  leakage_power_unit : \"" << unit_text(header.leakage_power_unit) << "\";\n";
    out << "  pulling_resistance_unit : \"" << unit_text(header.pulling_resistance_unit) << "\";\n";
    out << "  capacitive_load_unit (" << fmt::format("{:g}", header.capacitive_load_unit.scale) << ", "
        << header.capacitive_load_unit.unit << ");\n";
    out << "  input_threshold_pct_rise : " << number(header.input_threshold_pct_rise) << ";\n";
    out << "  input_threshold_pct_fall : " << number(header.input_threshold_pct_fall) << ";\n";
    out << "  output_threshold_pct_rise : " << number(header.output_threshold_pct_rise) << ";\n";
    out << "  output_threshold_pct_fall : " << number(header.output_threshold_pct_fall) << ";\n";
    out << "  slew_lower_threshold_pct_rise : " << number(header.slew_lower_threshold_pct_rise) << ";\n";
    out << "  slew_lower_threshold_pct_fall : " << number(header.slew_lower_threshold_pct_fall) << ";\n";
    out << "  slew_upper_threshold_pct_rise : " << number(header.slew_upper_threshold_pct_rise) << ";\n";
    out << "  slew_upper_threshold_pct_fall : " << number(header.slew_upper_threshold_pct_fall) << ";\n";
    out << "  slew_derate_from_library : " << number(header.slew_derate_from_library) << ";\n";
    out << "  nom_process : 1;\n";
    out << "  nom_voltage : " << number(library.vdd) << ";\n";
    out << "  nom_temperature : " << number(library.temp) << ";\n";
    out << "  default_cell_leakage_power : 0;\n";
    out << "  default_fanout_load : 1;\n";
    out << "  default_inout_pin_cap : 0;\n";
    out << "  default_input_pin_cap : 0;\n";
    out << "  default_output_pin_cap : 0;\n";
    out << "  operating_conditions (" << library.corner << ") {\n";
    out << "    process : 1;\n";
    out << "    voltage : " << number(library.vdd) << ";\n";
    out << "    temperature : " << number(library.temp) << ";\n";
    out << "  }\n";
    out << "  default_operating_conditions : " << library.corner << ";\n";

    // One template pair a cell, on its own grid
    for (const auto& cell : library.cells) {
        for (const char* group : {"lu_table_template", "power_lut_template"}) {
            const bool delay = std::string(group) == "lu_table_template";
            out << "  " << group << " (" << (delay ? "delay_" : "energy_") << cell.short_name << ") {\n";
            out << "    variable_1 : input_net_transition;\n";
            out << "    variable_2 : total_output_net_capacitance;\n";
            out << "    index_1 (\"" << index_line(cell.transitions) << "\");\n";
            out << "    index_2 (\"" << index_line(cell.loads) << "\");\n";
            out << "  }\n";
        }
    }

    const double leakage_scale = unit_scale(header.leakage_power_unit, "power");
    for (const auto& cell : library.cells) {
        out << "  cell (" << cell.name << ") {\n";
        out << "    area : " << number(cell.area) << ";\n";

        // Leakage of every input state, and their mean
        std::vector<std::string> inputs;
        for (const auto& pin : cell.pins) inputs.push_back(pin.name);
        if (cell.leakage.empty()) throw LibertyError("cell " + cell.name + " has no leakage states to write");
        double total = 0;
        for (const auto& state : cell.leakage) total += state.power;
        out << "    cell_leakage_power : " << number(total / static_cast<double>(cell.leakage.size()) / leakage_scale)
            << ";\n";
        for (const auto& state : cell.leakage) {
            out << "    leakage_power () {\n";
            out << "      when : \"" << state_condition(state.inputs, inputs) << "\";\n";
            out << "      value : " << number(state.power / leakage_scale) << ";\n";
            out << "    }\n";
        }

        // Inputs
        for (const auto& pin : cell.pins) {
            out << "    pin (" << pin.name << ") {\n";
            out << "      direction : input;\n";
            out << "      capacitance : " << number(0.5 * (pin.rise_capacitance + pin.fall_capacitance)) << ";\n";
            out << "      rise_capacitance : " << number(pin.rise_capacitance) << ";\n";
            out << "      fall_capacitance : " << number(pin.fall_capacitance) << ";\n";
            out << "      max_transition : " << number(cell.transitions.back()) << ";\n";
            out << "    }\n";
        }

        // Output with an arc and an energy group for every input
        out << "    pin (" << cell.output << ") {\n";
        out << "      direction : output;\n";
        out << "      function : \"" << cell.function << "\";\n";
        out << "      max_capacitance : " << number(cell.loads.back()) << ";\n";
        const std::string delay = "delay_" + cell.short_name;
        const std::string energy = "energy_" + cell.short_name;
        for (const auto& arc : cell.arcs) {
            out << "      timing () {\n";
            out << "        related_pin : \"" << arc.pin << "\";\n";
            out << "        timing_sense : " << sense_name(arc.sense) << ";\n";
            out << "        timing_type : combinational;\n";
            write_table(out, "cell_rise", delay, arc.cell_rise, "        ");
            write_table(out, "rise_transition", delay, arc.rise_transition, "        ");
            write_table(out, "cell_fall", delay, arc.cell_fall, "        ");
            write_table(out, "fall_transition", delay, arc.fall_transition, "        ");
            out << "      }\n";
            out << "      internal_power () {\n";
            out << "        related_pin : \"" << arc.pin << "\";\n";
            write_table(out, "rise_power", energy, arc.rise_power, "        ");
            write_table(out, "fall_power", energy, arc.fall_power, "        ");
            out << "      }\n";
        }
        out << "    }\n";
        out << "  }\n";
    }
    out << "}\n";
    return out.str();
}

}  // namespace shiftlens

namespace shiftlens {

std::string write_verilog_model(const CellModel& cell, const LibertyUnit& time_unit) {
    std::vector<std::string> inputs;
    for (const auto& pin : cell.pins) inputs.push_back(pin.name);
    const BoolFunction function = BoolFunction::parse(cell.function);

    // Sum of the minterms of the truth table, so the model holds exactly the function the kit file gives
    std::vector<std::string> terms;
    const auto vectors = input_vectors(inputs);
    for (const auto& vector : vectors) {
        if (!function.eval(vector)) continue;
        std::string term;
        for (const auto& pin : inputs) term += (term.empty() ? "" : " & ") + std::string(vector.at(pin) ? "" : "~") + pin;
        terms.push_back(inputs.size() > 1 ? "(" + term + ")" : term);
    }
    std::string expression;
    if (terms.empty())
        expression = "1'b0";
    else if (terms.size() == vectors.size())
        expression = "1'b1";
    else
        for (const auto& term : terms) expression += (expression.empty() ? "" : " | ") + term;

    std::ostringstream out;
    out << fmt::format("// {}: functional model of {}, written by shift-lens liberty beside its library\n", cell.name,
                       cell.short_name);
    out << "// Each path delay is its Liberty table's first entry (the shortest transition, the smallest load),\n";
    out << "// to four digits, so that a rebuilt model equals the committed one.\n";
    out << fmt::format("`timescale {:g}{} / 1ps\n", time_unit.scale, time_unit.unit);
    out << "module " << cell.name << " (";
    for (const auto& pin : inputs) out << pin << ", ";
    out << cell.output << ");\n";
    for (const auto& pin : inputs) out << "  input " << pin << ";\n";
    out << "  output " << cell.output << ";\n";
    out << "  assign " << cell.output << " = " << expression << ";\n";
    if (!cell.arcs.empty()) {
        out << "  specify\n";
        for (const auto& arc : cell.arcs) {
            const double rise = arc.cell_rise.values.at(0).at(0);
            const double fall = arc.cell_fall.values.at(0).at(0);
            if (!(rise > 0 && fall > 0))
                throw std::invalid_argument(fmt::format("the first delay entries of {} from {} are not positive", cell.name,
                                                        arc.pin));
            out << fmt::format("    ({} => {}) = ({:.4g}, {:.4g});\n", arc.pin, cell.output, rise, fall);
        }
        out << "  endspecify\n";
    }
    out << "endmodule\n";
    return out.str();
}

}  // namespace shiftlens
