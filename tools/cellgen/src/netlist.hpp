#pragma once
#include <string>
#include <vector>

#include "geom.hpp"

namespace cellgen {

enum class DeviceKind { LvN, LvP, HvN, HvP };

struct Device {
    std::string name;
    std::string model;
    DeviceKind kind;
    std::string drain, gate, source, bulk;
    Coord w = 0, l = 0;
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
    const Device& device(const std::string& name) const;
};

Subckt parse_subckt(const std::string& text, const std::string& origin, const std::string& cell);
Subckt load_subckt(const std::string& path, const std::string& cell);

bool is_p(DeviceKind kind);
bool is_hv(DeviceKind kind);

}  // namespace cellgen
