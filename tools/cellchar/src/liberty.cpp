#include "liberty.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <sstream>

#include "error.hpp"

namespace cellchar {

namespace {

std::string join(const std::vector<double>& values) {
    std::string text;
    for (double v : values) text += (text.empty() ? "" : ", ") + format_number(v);
    return text;
}

std::string tag(const Library& library, const std::string& kind) {
    return "amvel_" + kind + "_" + std::to_string(library.slews.size()) + "x" + std::to_string(library.loads.size());
}

void table(std::ostringstream& out, const std::string& indent, const std::string& name, const std::string& templ,
           const Library& library, const std::vector<double>& values) {
    size_t loads = library.loads.size();
    if (values.size() != library.slews.size() * loads) throw Error("table " + name + " has the wrong size");
    out << indent << name << " (" << templ << ") {\n";
    out << indent << "  index_1 (\"" << join(library.slews) << "\");\n";
    out << indent << "  index_2 (\"" << join(library.loads) << "\");\n";
    out << indent << "  values ( \\\n";
    for (size_t s = 0; s < library.slews.size(); ++s) {
        std::vector<double> row(values.begin() + s * loads, values.begin() + (s + 1) * loads);
        out << indent << "    \"" << join(row) << "\"" << (s + 1 < library.slews.size() ? ", \\\n" : " \\\n");
    }
    out << indent << "  );\n";
    out << indent << "}\n";
}

std::string range(const std::vector<Corner>& corners, const std::string& expression) {
    double low = 0, high = 0;
    for (size_t k = 0; k < corners.size(); ++k) {
        double v = corners[k].voltage(expression);
        low = k ? std::min(low, v) : v;
        high = k ? std::max(high, v) : v;
    }
    return format_number(low) + ", " + format_number(high);
}

void attributes(std::ostringstream& out, const std::string& indent, const std::vector<Attribute>& list) {
    for (const auto& a : list) out << indent << a.name << " : " << a.value << ";\n";
}

void cell_group(std::ostringstream& out, const Library& library, const Corner& corner,
                const std::vector<Corner>& all_corners, const CellResult& result) {
    const Cell& cell = *result.cell;
    double mean = 0;
    for (const auto& l : result.leakage) mean += l.pw;
    mean /= static_cast<double>(result.leakage.size());

    out << "  cell (" << cell.name << ") {\n";
    out << "    area : " << format_number(result.area) << ";\n";
    attributes(out, "    ", cell.attributes);
    if (!cell.input_range.empty())
        out << "    input_voltage_range (" << range(all_corners, library.supply(cell.input_range).voltage) << ");\n";
    if (!cell.output_range.empty())
        out << "    output_voltage_range (" << range(all_corners, library.supply(cell.output_range).voltage) << ");\n";
    out << "    cell_leakage_power : " << format_number(mean) << ";\n";
    for (const auto& supply : library.supplies) {
        bool used = supply.ground || std::count(result.supplies.begin(), result.supplies.end(), supply.name);
        if (!used) continue;
        out << "    pg_pin (" << supply.name << ") {\n";
        out << "      pg_type : " << (supply.ground ? "primary_ground" : "primary_power") << ";\n";
        out << "      voltage_name : " << supply.name << ";\n";
        out << "    }\n";
    }
    for (const auto& l : result.leakage) {
        out << "    leakage_power () {\n";
        out << "      when : \"" << l.when << "\";\n";
        out << "      value : " << format_number(l.pw) << ";\n";
        out << "    }\n";
    }
    for (const auto& pin : cell.pins) {
        out << "    pin (" << pin.name << ") {\n";
        out << "      direction : " << pin.direction << ";\n";
        out << "      related_power_pin : " << pin.power << ";\n";
        out << "      related_ground_pin : " << pin.ground << ";\n";
        attributes(out, "      ", pin.attributes);
        if (pin.direction == "input") {
            auto [rise, fall] = result.capacitance.at(pin.name);
            out << "      capacitance : " << format_number((rise + fall) / 2) << ";\n";
            out << "      rise_capacitance : " << format_number(rise) << ";\n";
            out << "      fall_capacitance : " << format_number(fall) << ";\n";
            out << "      max_transition : " << format_number(library.slews.back()) << ";\n";
            out << "    }\n";
            continue;
        }
        out << "      function : \"" << pin.function << "\";\n";
        out << "      max_capacitance : " << format_number(library.loads.back()) << ";\n";
        for (const auto& arc : result.arcs) {
            if (arc.output != pin.name) continue;
            out << "      timing () {\n";
            out << "        related_pin : \"" << arc.pin << "\";\n";
            out << "        timing_sense : " << arc.sense << ";\n";
            out << "        timing_type : combinational;\n";
            if (arc.rise) {
                table(out, "        ", "cell_rise", tag(library, "delay"), library, arc.cell_rise);
                table(out, "        ", "rise_transition", tag(library, "delay"), library, arc.rise_transition);
            }
            if (arc.fall) {
                table(out, "        ", "cell_fall", tag(library, "delay"), library, arc.cell_fall);
                table(out, "        ", "fall_transition", tag(library, "delay"), library, arc.fall_transition);
            }
            out << "      }\n";
        }
        for (const auto& arc : result.arcs) {
            if (arc.output != pin.name) continue;
            for (const auto& supply : result.supplies) {
                out << "      internal_power () {\n";
                out << "        related_pin : \"" << arc.pin << "\";\n";
                out << "        related_pg_pin : " << supply << ";\n";
                if (arc.rise)
                    table(out, "        ", "rise_power", tag(library, "energy"), library, arc.rise_energy.at(supply));
                if (arc.fall)
                    table(out, "        ", "fall_power", tag(library, "energy"), library, arc.fall_energy.at(supply));
                out << "      }\n";
            }
        }
        out << "    }\n";
    }
    (void)corner;
    out << "  }\n";
}

}  // namespace

std::string format_number(double value) {
    if (!std::isfinite(value)) throw Error("a figure is not a finite number");
    if (value == 0) return "0";
    std::ostringstream out;
    out << std::setprecision(6) << value;
    return out.str();
}

std::string write_liberty(const Library& library, const Corner& corner, const std::vector<Corner>& all_corners,
                          const std::vector<CellResult>& cells, const std::string& command) {
    std::string name = library.name + "_" + corner.name;
    std::ostringstream out;
    out << "/* generated by: " << command << " */\n";
    out << "library (" << name << ") {\n";
    out << "  comment : \"" << corner.process << ", " << format_number(corner.vdd) << " V, "
        << format_number(corner.temp) << " C, extracted netlists\";\n";
    out << "  delay_model : table_lookup;\n";
    out << "  capacitive_load_unit (1, pf);\n";
    out << "  current_unit : \"1uA\";\n";
    out << "  leakage_power_unit : \"1pW\";\n";
    out << "  pulling_resistance_unit : \"1kohm\";\n";
    out << "  time_unit : \"1ns\";\n";
    out << "  voltage_unit : \"1V\";\n";
    out << "  default_max_transition : " << format_number(library.slews.back()) << ";\n";
    for (const char* edge : {"rise", "fall"}) {
        out << "  input_threshold_pct_" << edge << " : 50;\n";
        out << "  output_threshold_pct_" << edge << " : 50;\n";
        out << "  slew_lower_threshold_pct_" << edge << " : 20;\n";
        out << "  slew_upper_threshold_pct_" << edge << " : 80;\n";
    }
    out << "  slew_derate_from_library : 1;\n";
    out << "  nom_process : 1;\n";
    out << "  nom_temperature : " << format_number(corner.temp) << ";\n";
    out << "  nom_voltage : " << format_number(corner.vdd) << ";\n";
    for (const auto& supply : library.supplies)
        out << "  voltage_map (" << supply.name << ", " << format_number(corner.voltage(supply.voltage)) << ");\n";
    out << "  operating_conditions (" << corner.name << ") {\n";
    out << "    process : 1;\n";
    out << "    temperature : " << format_number(corner.temp) << ";\n";
    out << "    voltage : " << format_number(corner.vdd) << ";\n";
    out << "  }\n";
    out << "  default_operating_conditions : " << corner.name << ";\n";
    out << "  lu_table_template (" << tag(library, "delay") << ") {\n";
    out << "    variable_1 : input_net_transition;\n";
    out << "    variable_2 : total_output_net_capacitance;\n";
    out << "    index_1 (\"" << join(library.slews) << "\");\n";
    out << "    index_2 (\"" << join(library.loads) << "\");\n";
    out << "  }\n";
    out << "  power_lut_template (" << tag(library, "energy") << ") {\n";
    out << "    variable_1 : input_transition_time;\n";
    out << "    variable_2 : total_output_net_capacitance;\n";
    out << "    index_1 (\"" << join(library.slews) << "\");\n";
    out << "    index_2 (\"" << join(library.loads) << "\");\n";
    out << "  }\n";
    for (const auto& cell : cells) cell_group(out, library, corner, all_corners, cell);
    out << "}\n";
    return out.str();
}

}  // namespace cellchar
