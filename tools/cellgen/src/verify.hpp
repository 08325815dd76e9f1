#pragma once
#include "geom.hpp"
#include "rules.hpp"

namespace cellgen {

// shapes of different nets on GatPoly, Metal1 and Metal2 keep their layer's spacing
void check_spacing(const std::vector<Shape>& shapes, const Rules& rules);

// the side edges carry the row profile of the rule file and nothing else comes near them
void check_edges(const Layout& layout, const Rules& rules);

}  // namespace cellgen
