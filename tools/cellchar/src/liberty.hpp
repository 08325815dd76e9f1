#pragma once
#include <string>
#include <vector>

#include "characterise.hpp"

namespace cellchar {

std::string format_number(double value);

std::string write_liberty(const Library& library, const Corner& corner, const std::vector<Corner>& all_corners,
                          const std::vector<CellResult>& cells, const std::string& command);

}  // namespace cellchar
