#pragma once
#include <set>
#include <string>
#include <vector>

#include "place.hpp"
#include "rules.hpp"

namespace cellgen {

struct RouteStats {
    int passes = 0;
    int connections = 0;
};

// connect every net's terminals over GatPoly, Metal1 and Metal2, and give every pin some Metal1;
// throws when a net cannot be finished
std::vector<Shape> route(const Placement& placement, const Rules& rules, const std::vector<std::string>& order,
                         int max_passes, RouteStats* stats = nullptr, const std::set<std::string>& pins = {});

}  // namespace cellgen
