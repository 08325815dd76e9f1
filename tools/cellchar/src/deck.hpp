#pragma once
#include <string>
#include <vector>

#include "desc.hpp"
#include "plan.hpp"

namespace cellchar {

struct CornerSetup {
    const Library& library;
    const Cell& cell;
    const Corner& corner;
    std::vector<std::string> ports;  // of the extracted subcircuit
    std::string netlist;             // path of the extracted netlist
    std::string pdk_root;
};

// names that each grid point of a timing session prints
std::vector<std::string> timing_names(const CornerSetup& setup, const Case& c);
// names that each state of a leakage session prints
std::vector<std::string> leakage_names(const CornerSetup& setup);

std::string spiceinit(const Library& library, const std::string& pdk_root);
std::string model_lines(const CornerSetup& setup);
std::string timing_deck(const CornerSetup& setup, const Case& c);
std::string leakage_deck(const CornerSetup& setup, const std::vector<State>& states);

double ramp_ns(double slew_ns);
// end of a transient that never settles
double stop_ns(const Library& library, double slew_ns);
// ceiling of the second run of a grid point, from the output's 20 % to 80 % slew in the first
double edge_step_ps(const Library& library, double edge_ns);

// the supply voltage that a pin swings to at this corner
double pin_swing(const CornerSetup& setup, const std::string& pin);

}  // namespace cellchar
