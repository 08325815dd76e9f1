#pragma once
#include <map>
#include <string>
#include <vector>

#include "netlist.hpp"

namespace cellgen {

struct Finger {
    std::string device;
    DeviceKind kind;
    std::string left, gate, right;  // diffusion nets on each side of the gate
    Coord w = 0, l = 0;
};

// split a device into equal fingers whose drains and sources alternate
std::vector<Finger> fold(const Device& device, int count, Coord grid);

}  // namespace cellgen
