#include "desc.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "error.hpp"

namespace cellchar {

namespace {

toml::table parse_toml(const std::string& path) {
    std::string text = read_text(path);
    try {
        return toml::parse(text, path);
    } catch (const toml::parse_error& e) {
        std::ostringstream message;
        message << path << ":" << e.source().begin.line << ": " << e.description();
        throw Error(message.str());
    }
}

std::string where(const std::string& path, const std::string& key) { return path + ": " + key; }

std::string need_string(const toml::table& table, const std::string& key, const std::string& path) {
    auto value = table[key].value<std::string>();
    if (!value || value->empty()) throw Error(where(path, "needs a text '" + key + "'"));
    return *value;
}

std::string maybe_string(const toml::table& table, const std::string& key, const std::string& path) {
    if (!table.contains(key)) return "";
    auto value = table[key].value<std::string>();
    if (!value) throw Error(where(path, "'" + key + "' must be text"));
    return *value;
}

double need_number(const toml::table& table, const std::string& key, const std::string& path) {
    auto value = table[key].value<double>();
    if (!value) throw Error(where(path, "needs a number '" + key + "'"));
    return *value;
}

std::vector<double> need_numbers(const toml::table& table, const std::string& key, const std::string& path) {
    auto array = table[key].as_array();
    if (!array || array->empty()) throw Error(where(path, "needs a list of numbers '" + key + "'"));
    std::vector<double> values;
    for (const auto& item : *array) {
        auto value = item.value<double>();
        if (!value) throw Error(where(path, "'" + key + "' holds a value that is not a number"));
        values.push_back(*value);
    }
    for (size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1])) throw Error(where(path, "'" + key + "' must rise strictly"));
    if (!(values.front() > 0)) throw Error(where(path, "'" + key + "' must be positive"));
    return values;
}

std::vector<std::string> need_strings(const toml::table& table, const std::string& key, const std::string& path) {
    auto array = table[key].as_array();
    if (!array || array->empty()) throw Error(where(path, "needs a list of text '" + key + "'"));
    std::vector<std::string> values;
    for (const auto& item : *array) {
        auto value = item.value<std::string>();
        if (!value) throw Error(where(path, "'" + key + "' holds a value that is not text"));
        values.push_back(*value);
    }
    return values;
}

std::vector<const toml::table*> entries(const toml::table& table, const std::string& key, const std::string& path) {
    auto array = table[key].as_array();
    if (!array || array->empty()) throw Error(where(path, "has no [[" + key + "]]"));
    std::vector<const toml::table*> found;
    for (const auto& node : *array) {
        auto entry = node.as_table();
        if (!entry) throw Error(where(path, "a [[" + key + "]] is not a table"));
        found.push_back(entry);
    }
    return found;
}

bool is_word(const std::string& text) {
    if (text.empty() || std::isdigit(static_cast<unsigned char>(text[0]))) return false;
    return std::all_of(text.begin(), text.end(),
                       [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

std::vector<Attribute> attributes(const toml::table& table, const std::string& key, const std::string& path) {
    std::vector<Attribute> found;
    if (!table.contains(key)) return found;
    auto group = table[key].as_table();
    if (!group) throw Error(where(path, "'" + key + "' must be a table"));
    for (const auto& [name, node] : *group) {
        Attribute attribute;
        attribute.name = std::string(name.str());
        if (auto flag = node.value_exact<bool>()) {
            attribute.value = *flag ? "true" : "false";
        } else if (auto text = node.value_exact<std::string>()) {
            attribute.value = is_word(*text) ? *text : "\"" + *text + "\"";
        } else if (auto number = node.value<double>()) {
            std::ostringstream out;
            out << *number;
            attribute.value = out.str();
        } else {
            throw Error(where(path, "attribute " + attribute.name + " is neither text, number nor boolean"));
        }
        found.push_back(attribute);
    }
    return found;
}

}  // namespace

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string read_text(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path + ": cannot be read");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

double Corner::voltage(const std::string& expression) const {
    if (expression == "vdd") return vdd;
    auto it = params.find(expression);
    if (it != params.end()) return it->second;
    try {
        size_t used = 0;
        double value = std::stod(expression, &used);
        if (used == expression.size()) return value;
    } catch (const std::exception&) {
    }
    throw Error("corner " + name + " gives no voltage '" + expression + "'");
}

const Supply& Library::supply(const std::string& wanted) const {
    for (const auto& s : supplies)
        if (s.name == wanted) return s;
    throw Error("library " + name + " has no supply " + wanted);
}

const Pin& Cell::pin(const std::string& wanted) const {
    for (const auto& p : pins)
        if (p.name == wanted) return p;
    throw Error("cell " + name + " has no pin " + wanted);
}

std::vector<std::string> Cell::inputs() const {
    std::vector<std::string> found;
    for (const auto& p : pins)
        if (p.direction == "input") found.push_back(p.name);
    return found;
}

std::vector<std::string> Cell::outputs() const {
    std::vector<std::string> found;
    for (const auto& p : pins)
        if (p.direction == "output") found.push_back(p.name);
    return found;
}

std::vector<Corner> load_corners(const std::string& path) {
    auto table = parse_toml(path);
    std::vector<Corner> corners;
    std::set<std::string> names;
    for (const auto* entry : entries(table, "corner", path)) {
        Corner corner;
        corner.name = need_string(*entry, "name", path);
        corner.process = need_string(*entry, "process", path);
        corner.vdd = need_number(*entry, "vdd", path);
        corner.temp = need_number(*entry, "temp", path);
        if (auto params = (*entry)["params"].as_table()) {
            for (const auto& [key, value] : *params) {
                auto number = value.value<double>();
                if (!number) throw Error(where(path, "corner " + corner.name + " parameter is not a number"));
                corner.params[std::string(key.str())] = *number;
            }
        }
        if (!names.insert(corner.name).second) throw Error(where(path, "corner " + corner.name + " twice"));
        corners.push_back(corner);
    }
    return corners;
}

Library load_library(const std::string& path) {
    auto table = parse_toml(path);
    Library library;
    library.name = need_string(table, "name", path);
    library.slews = need_numbers(table, "slews", path);
    library.loads = need_numbers(table, "loads", path);
    library.reference_slew = need_number(table, "reference_slew", path);
    library.reference_load = need_number(table, "reference_load", path);
    library.settle = need_number(table, "settle", path);
    library.window_ns = need_number(table, "window_ns", path);
    library.quiet_ua = need_number(table, "quiet_ua", path);
    library.energy_step_ps = need_number(table, "energy_step_ps", path);
    library.edge_share = need_number(table, "edge_share", path);
    library.min_step_ps = need_number(table, "min_step_ps", path);
    library.max_step_ps = need_number(table, "max_step_ps", path);
    library.options = need_string(table, "options", path);
    if (!(library.settle > 0 && library.settle < 0.5)) throw Error(where(path, "settle must lie between 0 and 0.5"));
    if (!(library.quiet_ua > 0)) throw Error(where(path, "quiet_ua must be positive"));
    if (!(library.window_ns > 0)) throw Error(where(path, "window_ns must be positive"));
    if (!(library.min_step_ps > 0 && library.min_step_ps <= library.max_step_ps))
        throw Error(where(path, "min_step_ps must be positive and at most max_step_ps"));
    if (!(library.energy_step_ps > 0)) throw Error(where(path, "energy_step_ps must be positive"));
    if (!(library.edge_share > 0 && library.edge_share <= 0.5))
        throw Error(where(path, "edge_share must lie above 0 and at most 0.5"));
    auto in_index = [](const std::vector<double>& index, double value) {
        return std::find(index.begin(), index.end(), value) != index.end();
    };
    if (!in_index(library.slews, library.reference_slew) || !in_index(library.loads, library.reference_load))
        throw Error(where(path, "the reference slew and load must be index points"));

    for (const auto* entry : entries(table, "supply", path)) {
        Supply supply;
        supply.name = need_string(*entry, "name", path);
        supply.voltage = need_string(*entry, "voltage", path);
        supply.ground = (*entry)["ground"].value_or(false);
        library.supplies.push_back(supply);
    }

    auto models = table["models"].as_table();
    if (!models) throw Error(where(path, "has no [models]"));
    library.model_lines = need_strings(*models, "lines", path);
    library.osdi = need_strings(*models, "osdi", path);
    auto diode = (*models)["diode"].as_table();
    if (!diode) throw Error(where(path, "[models] has no diode table"));
    for (const auto& [process, section] : *diode) {
        auto text = section.value<std::string>();
        if (!text) throw Error(where(path, "[models] diode entries must be text"));
        library.diode[std::string(process.str())] = *text;
    }
    return library;
}

Cell load_cell(const std::string& path, const Library& library) {
    auto table = parse_toml(path);
    Cell cell;
    cell.name = need_string(table, "cell", path);
    cell.legal = maybe_string(table, "legal", path);
    cell.input_range = maybe_string(table, "input_voltage_range", path);
    cell.output_range = maybe_string(table, "output_voltage_range", path);
    cell.attributes = attributes(table, "attributes", path);

    std::set<std::string> names;
    for (const auto* entry : entries(table, "pin", path)) {
        Pin pin;
        pin.name = need_string(*entry, "name", path);
        pin.direction = need_string(*entry, "direction", path);
        pin.power = need_string(*entry, "power", path);
        pin.ground = need_string(*entry, "ground", path);
        pin.function = maybe_string(*entry, "function", path);
        pin.attributes = attributes(*entry, "attributes", path);
        if (pin.direction != "input" && pin.direction != "output")
            throw Error(where(path, "pin " + pin.name + ": direction must be input or output"));
        if (pin.direction == "output" && pin.function.empty())
            throw Error(where(path, "output " + pin.name + " needs a function"));
        if (library.supply(pin.power).ground || !library.supply(pin.ground).ground)
            throw Error(where(path, "pin " + pin.name + ": power must be a supply and ground a ground"));
        if (!names.insert(pin.name).second) throw Error(where(path, "pin " + pin.name + " twice"));
        cell.pins.push_back(pin);
    }
    if (cell.outputs().empty() || cell.inputs().empty()) throw Error(where(path, "needs an input and an output"));

    std::set<std::string> inputs;
    for (const auto& name : cell.inputs()) inputs.insert(name);
    auto check_names = [&](const Expr& expr, const std::string& what) {
        for (const auto& name : expr.names())
            if (!inputs.count(name)) throw Error(where(path, what + " names " + name + ", which is no input"));
    };
    for (const auto& pin : cell.pins)
        if (!pin.function.empty()) check_names(Expr::parse(pin.function), "function of " + pin.name);
    if (!cell.legal.empty()) check_names(Expr::parse(cell.legal), "legal");

    if (table.contains("groups")) {
        auto groups = table["groups"].as_array();
        if (!groups) throw Error(where(path, "groups must be a list of pin lists"));
        std::set<std::string> grouped;
        for (const auto& node : *groups) {
            auto group = node.as_array();
            if (!group || group->size() < 2) throw Error(where(path, "each group needs two pins or more"));
            std::vector<std::string> members;
            for (const auto& item : *group) {
                auto name = item.value<std::string>();
                if (!name || !inputs.count(*name)) throw Error(where(path, "a group names no input"));
                if (!grouped.insert(*name).second) throw Error(where(path, *name + " is in two groups"));
                members.push_back(*name);
            }
            cell.groups.push_back(members);
        }
    }
    for (const auto& range : {cell.input_range, cell.output_range})
        if (!range.empty()) library.supply(range);
    return cell;
}

std::vector<std::string> subckt_ports(const std::string& path, const std::string& cell) {
    std::istringstream in(read_text(path));
    std::string line;
    std::vector<std::string> ports;
    bool inside = false;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first;
        if (!(words >> first)) {
            if (inside) break;
            continue;
        }
        if (inside) {
            if (first != "+") break;
        } else {
            std::string name;
            if (lower(first) != ".subckt" || !(words >> name) || name != cell) continue;
            inside = true;
        }
        std::string word;
        while (words >> word) {
            if (word.find('=') != std::string::npos) break;
            ports.push_back(word);
        }
    }
    if (!inside) throw Error(path + ": no .subckt " + cell);
    if (ports.empty()) throw Error(path + ": .subckt " + cell + " has no ports");
    return ports;
}

std::pair<double, double> lef_size(const std::string& path, const std::string& cell) {
    std::istringstream in(read_text(path));
    std::string word;
    bool inside = false;
    while (in >> word) {
        if (word == "MACRO") {
            std::string name;
            in >> name;
            inside = name == cell;
        } else if (inside && word == "SIZE") {
            double width = 0, height = 0;
            std::string by;
            if (!(in >> width >> by >> height) || by != "BY" || !(width > 0) || !(height > 0))
                throw Error(path + ": garbled SIZE of " + cell);
            return {width, height};
        }
    }
    throw Error(path + ": no SIZE for MACRO " + cell);
}

}  // namespace cellchar
