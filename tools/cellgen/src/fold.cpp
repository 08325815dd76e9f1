#include "fold.hpp"

namespace cellgen {

std::vector<Finger> fold(const Device& device, int count, Coord grid) {
    if (count < 1) throw Error(device.name + ": finger count must be at least 1");
    if (device.w % (count * grid) != 0)
        throw Error(device.name + ": w is not a whole number of grid steps per finger");
    std::vector<Finger> fingers;
    for (int i = 0; i < count; ++i) {
        Finger f;
        f.device = device.name;
        f.kind = device.kind;
        f.gate = device.gate;
        f.left = i % 2 == 0 ? device.source : device.drain;
        f.right = i % 2 == 0 ? device.drain : device.source;
        f.w = device.w / count;
        f.l = device.l;
        fingers.push_back(f);
    }
    return fingers;
}

}  // namespace cellgen
