#pragma once
#include <string>

#include "rules.hpp"

inline std::string source_path(const std::string& relative) { return std::string(SOURCE_DIR) + "/" + relative; }

inline cellgen::Rules kit_rules() { return cellgen::Rules::load(source_path("tech/sg13g2.rules")); }
