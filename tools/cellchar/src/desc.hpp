#pragma once
#include <map>
#include <string>
#include <vector>

#include "expr.hpp"

namespace cellchar {

struct Corner {
    std::string name, process;
    double vdd = 0, temp = 0;
    std::map<std::string, double> params;

    double voltage(const std::string& expression) const;
};

struct Supply {
    std::string name, voltage;
    bool ground = false;
};

// a Liberty attribute as written: bare word, quoted text, number or boolean
struct Attribute {
    std::string name, value;
};

struct Library {
    std::string name;
    std::vector<double> slews, loads;  // ns 20 % to 80 %, pF
    double reference_slew = 0, reference_load = 0;
    double settle = 0.01;              // share of the output swing
    double window_ns = 0;              // longest transient after the input edge
    double quiet_ua = 0;               // supply current below which the energy is read
    double energy_step_ps = 0;         // ceiling of the first run, which gives the energy
    double edge_share = 0;             // ceiling of the second run, as a share of the output slew
    double min_step_ps = 0, max_step_ps = 0;
    std::string options;               // ngspice .options of every timing deck
    std::vector<Supply> supplies;
    std::vector<std::string> model_lines;
    std::map<std::string, std::string> diode;
    std::vector<std::string> osdi;

    const Supply& supply(const std::string& name) const;
};

struct Pin {
    std::string name, direction, power, ground;
    std::string function;  // outputs
    std::vector<Attribute> attributes;
};

struct Cell {
    std::string name;
    std::string legal;                           // empty: every input state is legal
    std::vector<std::vector<std::string>> groups;  // pins that switch together
    std::string input_range, output_range;       // supply voltage names, ranged over the corners
    std::vector<Attribute> attributes;
    std::vector<Pin> pins;

    const Pin& pin(const std::string& name) const;
    std::vector<std::string> inputs() const;
    std::vector<std::string> outputs() const;
};

std::vector<Corner> load_corners(const std::string& limits_path);
Library load_library(const std::string& path);
Cell load_cell(const std::string& path, const Library& library);

// port order of the subcircuit in an extracted netlist
std::vector<std::string> subckt_ports(const std::string& netlist_path, const std::string& cell);

// width and height of the cell's MACRO in um
std::pair<double, double> lef_size(const std::string& lef_path, const std::string& cell);

std::string read_text(const std::string& path);
std::string lower(std::string text);

}  // namespace cellchar
