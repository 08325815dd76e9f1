#pragma once
#include "place.hpp"
#include "recipe.hpp"
#include "rules.hpp"

namespace cellgen {

// rails, substrate and well ties, and the VDDH bar: drawn before routing, they are its roots
void draw_frame(Placement& placement, const Rules& rules);

// wells, implants, ThickGateOx, boundary, pins and labels around the routed cell
Layout finish(const Placement& placement, const std::vector<Shape>& wires, const Recipe& recipe,
              const std::vector<std::string>& ports, const Rules& rules);

}  // namespace cellgen
