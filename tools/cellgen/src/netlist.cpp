#include "netlist.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <sstream>

namespace cellgen {

namespace {

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
    return s;
}

std::vector<std::string> split(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    std::string word;
    while (in >> word) words.push_back(word);
    return words;
}

bool model_kind(const std::string& model, DeviceKind& kind) {
    static const std::map<std::string, DeviceKind> kinds = {{"sg13_lv_nmos", DeviceKind::LvN},
                                                            {"sg13_lv_pmos", DeviceKind::LvP},
                                                            {"sg13_hv_nmos", DeviceKind::HvN},
                                                            {"sg13_hv_pmos", DeviceKind::HvP}};
    auto it = kinds.find(model);
    if (it == kinds.end()) return false;
    kind = it->second;
    return true;
}

}  // namespace

bool is_p(DeviceKind kind) { return kind == DeviceKind::LvP || kind == DeviceKind::HvP; }
bool is_hv(DeviceKind kind) { return kind == DeviceKind::HvN || kind == DeviceKind::HvP; }

const Device& Subckt::device(const std::string& wanted) const {
    for (const auto& d : devices)
        if (d.name == wanted) return d;
    throw Error("schematic of " + name + " has no device " + wanted);
}

namespace {

struct Body {
    std::vector<std::string> ports;
    std::map<std::string, std::string> defaults;  // parameters of the .subckt line, name=value
    std::vector<std::pair<std::string, std::vector<std::string>>> lines;  // where, words
};

using Params = std::map<std::string, std::string>;

// a value, or {name} for a parameter of the enclosing subcircuit; no other expression is read
std::string resolve(const std::string& value, const Params& params, const std::string& where) {
    if (value.find_first_of("{}") == std::string::npos) return value;
    if (value.size() < 3 || value.front() != '{' || value.back() != '}' ||
        value.find_first_of("{}", 1) != value.size() - 1)
        throw Error(where + ": only a plain {name} is read, not '" + value + "'");
    auto it = params.find(lower(value.substr(1, value.size() - 2)));
    if (it == params.end()) throw Error(where + ": no parameter " + value);
    return it->second;
}

bool split_parameter(const std::string& word, std::string& key, std::string& value) {
    auto eq = word.find('=');
    if (eq == std::string::npos) return false;
    key = lower(word.substr(0, eq));
    value = word.substr(eq + 1);
    return true;
}

Device read_device(const std::vector<std::string>& words, const std::string& where, const Params& params) {
    if (words.size() < 6) throw Error(where + ": device needs drain gate source bulk model");
    Device device;
    device.name = words[0];
    device.drain = words[1];
    device.gate = words[2];
    device.source = words[3];
    device.bulk = words[4];
    device.model = words[5];
    if (!model_kind(device.model, device.kind)) throw Error(where + ": unknown device model '" + device.model + "'");
    for (size_t i = 6; i < words.size(); ++i) {
        auto eq = words[i].find('=');
        if (eq == std::string::npos) throw Error(where + ": expected name=value, got '" + words[i] + "'");
        auto key = lower(words[i].substr(0, eq));
        auto value = resolve(words[i].substr(eq + 1), params, where);
        Coord nm;
        if (key == "w" || key == "l") {
            if (!parse_length(value, nm, false) || nm <= 0) throw Error(where + ": bad " + key + " '" + value + "'");
            (key == "w" ? device.w : device.l) = nm;
        } else if (key == "ng" || key == "m") {
            if (value != "1") throw Error(where + ": " + key + "=" + value + " is not drawn; give fingers in the recipe");
        } else {
            throw Error(where + ": unknown parameter '" + key + "'");
        }
    }
    if (device.w == 0 || device.l == 0) throw Error(where + ": device needs w and l");
    return device;
}

// a subcircuit instance is drawn flat: its devices and inner nets take the instance name as a prefix
void flatten(const std::map<std::string, Body>& bodies, const std::string& cell, const std::string& prefix,
             const std::map<std::string, std::string>& nets, const Params& params, int depth, std::vector<Device>& devices) {
    if (depth > 8) throw Error("subcircuits nest deeper than 8 levels under " + cell);
    const Body& body = bodies.at(cell);
    auto net = [&](const std::string& name) {
        auto it = nets.find(name);
        return it != nets.end() ? it->second : prefix + name;
    };
    for (const auto& [where, words] : body.lines) {
        if (lower(words[0])[0] != 'x') throw Error(where + ": only X instances are read inside " + cell);
        DeviceKind kind;
        if (words.size() >= 6 && model_kind(words[5], kind)) {
            Device device = read_device(words, where, params);
            device.name = prefix + device.name;
            device.drain = net(device.drain);
            device.gate = net(device.gate);
            device.source = net(device.source);
            device.bulk = net(device.bulk);
            devices.push_back(device);
            continue;
        }
        // Xname nets... SUBCKT name=value...: the values set the subcircuit's parameters
        size_t end = words.size();
        while (end > 1 && words[end - 1].find('=') != std::string::npos) --end;
        const std::string& model = words[end - 1];
        auto inner = bodies.find(model);
        if (inner == bodies.end()) throw Error(where + ": unknown device model or subcircuit '" + model + "'");
        if (end - 2 != inner->second.ports.size())
            throw Error(where + ": " + model + " has " + std::to_string(inner->second.ports.size()) + " ports, given " +
                        std::to_string(end - 2));
        Params scope = inner->second.defaults;
        for (size_t i = end; i < words.size(); ++i) {
            std::string key, value;
            split_parameter(words[i], key, value);
            if (!scope.count(key)) throw Error(where + ": " + model + " has no parameter " + key);
            scope[key] = resolve(value, params, where);
        }
        std::map<std::string, std::string> mapping;
        for (size_t i = 0; i < inner->second.ports.size(); ++i) mapping[inner->second.ports[i]] = net(words[i + 1]);
        flatten(bodies, model, prefix + words[0] + "/", mapping, scope, depth + 1, devices);
    }
}

}  // namespace

Subckt parse_subckt(const std::string& text, const std::string& origin, const std::string& cell) {
    // join continuation lines first
    std::vector<std::pair<int, std::string>> lines;
    std::istringstream in(text);
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        auto first = raw.find_first_not_of(" \t");
        if (first == std::string::npos || raw[first] == '*') continue;
        if (raw[first] == '+') {
            if (lines.empty()) throw Error(origin + ":" + std::to_string(number) + ": continuation with nothing before it");
            lines.back().second += " " + raw.substr(first + 1);
        } else {
            lines.push_back({number, raw});
        }
    }

    std::map<std::string, Body> bodies;
    std::string inside;
    for (const auto& [line_number, line] : lines) {
        auto where = origin + ":" + std::to_string(line_number);
        auto words = split(line);
        auto head = lower(words[0]);
        if (head == ".subckt") {
            if (words.size() < 2) throw Error(where + ": .subckt without a name");
            if (!inside.empty()) throw Error(where + ": nested .subckt");
            if (bodies.count(words[1])) throw Error(where + ": .subckt " + words[1] + " given twice");
            inside = words[1];
            // ports, then parameters with their defaults as name=value
            auto& body = bodies[inside];
            for (size_t i = 2; i < words.size(); ++i) {
                std::string key, value;
                if (split_parameter(words[i], key, value)) {
                    if (key.empty() || value.empty() || value.find_first_of("{}") != std::string::npos)
                        throw Error(where + ": a parameter default is name=value, not '" + words[i] + "'");
                    if (!body.defaults.emplace(key, value).second) throw Error(where + ": parameter " + key + " given twice");
                } else if (!body.defaults.empty()) {
                    throw Error(where + ": port " + words[i] + " after the parameters");
                } else {
                    body.ports.push_back(words[i]);
                }
            }
            continue;
        }
        if (head == ".ends") {
            if (inside.empty()) throw Error(where + ": .ends without .subckt");
            inside.clear();
            continue;
        }
        if (head == ".include") throw Error(where + ": .include is read only from a file");
        if (inside.empty()) continue;
        bodies[inside].lines.push_back({where, words});
    }
    if (!inside.empty()) throw Error(origin + ": .subckt " + inside + " has no .ends");
    if (!bodies.count(cell)) throw Error(origin + ": no .subckt " + cell);

    Subckt result;
    result.name = cell;
    result.ports = bodies.at(cell).ports;
    std::map<std::string, std::string> nets;
    for (const auto& port : result.ports) nets[port] = port;
    flatten(bodies, cell, "", nets, bodies.at(cell).defaults, 0, result.devices);
    if (result.devices.empty()) throw Error(origin + ": .subckt " + cell + " has no devices");
    for (size_t i = 0; i < result.devices.size(); ++i)
        for (size_t j = 0; j < i; ++j)
            if (result.devices[i].name == result.devices[j].name)
                throw Error(origin + ": device " + result.devices[i].name + " given twice");
    return result;
}

namespace {

// the file with every .include put in its place, relative to the file that names it
std::string expand_includes(const std::string& path, int depth) {
    if (depth > 8) throw Error(path + ": .include nests deeper than 8 files");
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot read");
    std::string folder;
    auto slash = path.rfind('/');
    if (slash != std::string::npos) folder = path.substr(0, slash + 1);
    std::ostringstream out;
    std::string line;
    while (std::getline(in, line)) {
        auto words = split(line);
        if (!words.empty() && lower(words[0]) == ".include") {
            if (words.size() != 2) throw Error(path + ": .include needs one file name");
            std::string name = words[1];
            if (name.size() >= 2 && name.front() == '"' && name.back() == '"') name = name.substr(1, name.size() - 2);
            out << expand_includes(name[0] == '/' ? name : folder + name, depth + 1) << "\n";
            continue;
        }
        out << line << "\n";
    }
    return out.str();
}

}  // namespace

Subckt load_subckt(const std::string& path, const std::string& cell) {
    return parse_subckt(expand_includes(path, 0), path, cell);
}

}  // namespace cellgen
