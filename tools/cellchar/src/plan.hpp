#pragma once
#include <map>
#include <string>
#include <vector>

#include "desc.hpp"

namespace cellchar {

using State = std::map<std::string, bool>;

// one simulated switch: the pins of one unit (a lone input or a legal group) flip together
struct Case {
    std::string id;  // unique within the cell, safe as a folder name
    std::vector<std::string> switching;
    State before, after;
    std::string output;
    bool output_rises = false;  // as the function says; the simulation must agree
};

std::vector<State> legal_states(const Cell& cell);
std::vector<std::vector<std::string>> switch_units(const Cell& cell);
std::vector<Case> plan_cases(const Cell& cell);
std::string when_text(const State& state);

}  // namespace cellchar
