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

    Subckt result;
    bool inside = false, found = false;
    for (const auto& [line_number, line] : lines) {
        auto where = origin + ":" + std::to_string(line_number);
        auto words = split(line);
        auto head = lower(words[0]);
        if (head == ".subckt") {
            if (words.size() < 2) throw Error(where + ": .subckt without a name");
            if (inside) throw Error(where + ": nested .subckt");
            if (words[1] == cell) {
                inside = found = true;
                result.name = cell;
                result.ports.assign(words.begin() + 2, words.end());
            }
            continue;
        }
        if (head == ".ends") {
            inside = false;
            continue;
        }
        if (!inside) continue;
        if (head[0] != 'x') throw Error(where + ": only X device instances are read inside " + cell);
        if (words.size() < 6) throw Error(where + ": device needs drain gate source bulk model");
        Device device;
        device.name = words[0];
        device.drain = words[1];
        device.gate = words[2];
        device.source = words[3];
        device.bulk = words[4];
        device.model = words[5];
        if (!model_kind(device.model, device.kind))
            throw Error(where + ": unknown device model '" + device.model + "'");
        for (size_t i = 6; i < words.size(); ++i) {
            auto eq = words[i].find('=');
            if (eq == std::string::npos) throw Error(where + ": expected name=value, got '" + words[i] + "'");
            auto key = lower(words[i].substr(0, eq));
            auto value = words[i].substr(eq + 1);
            Coord nm;
            if (key == "w" || key == "l") {
                if (!parse_length(value, nm, false) || nm <= 0)
                    throw Error(where + ": bad " + key + " '" + value + "'");
                (key == "w" ? device.w : device.l) = nm;
            } else if (key == "ng" || key == "m") {
                if (value != "1") throw Error(where + ": " + key + "=" + value + " is not drawn; give fingers in the recipe");
            } else {
                throw Error(where + ": unknown parameter '" + key + "'");
            }
        }
        if (device.w == 0 || device.l == 0) throw Error(where + ": device needs w and l");
        for (const auto& d : result.devices)
            if (d.name == device.name) throw Error(where + ": device " + device.name + " given twice");
        result.devices.push_back(device);
    }
    if (!found) throw Error(origin + ": no .subckt " + cell);
    if (inside) throw Error(origin + ": .subckt " + cell + " has no .ends");
    if (result.devices.empty()) throw Error(origin + ": .subckt " + cell + " has no devices");
    return result;
}

Subckt load_subckt(const std::string& path, const std::string& cell) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot read");
    std::stringstream buffer;
    buffer << in.rdbuf();
    return parse_subckt(buffer.str(), path, cell);
}

}  // namespace cellgen
