#pragma once
#include <vector>

#include "geom.hpp"
#include "rules.hpp"

namespace cellgen {

struct NotchConflict : Error {
    std::string net;
    NotchConflict(const std::string& what, const std::string& net_) : Error(what), net(net_) {}
};

// fill gaps narrower than the layer's spacing between shapes of one net (notches left where
// via pads meet wires), and refuse the fill where it would come too close to another net
std::vector<Shape> fill_notches(const std::vector<Shape>& shapes, const Rules& rules);

// distance between two rectangles, 0 where they touch or overlap
double rect_distance(const Rect& a, const Rect& b);

}  // namespace cellgen
