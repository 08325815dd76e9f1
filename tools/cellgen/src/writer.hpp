#pragma once
#include <string>

#include "geom.hpp"
#include "rules.hpp"

namespace cellgen {

std::string format_um(Coord nm);

// the shape list that scripts/emit_gds.py turns into GDS
std::string shape_list(const Layout& layout, const std::string& made_by);
std::string cell_lef(const Layout& layout, const std::string& made_by);
std::string site_lef(const Rules& rules, const std::string& made_by);

void write_file(const std::string& path, const std::string& text);

}  // namespace cellgen
