#pragma once
#include <map>
#include <string>
#include <vector>

#include "deck.hpp"
#include "desc.hpp"
#include "measure.hpp"
#include "plan.hpp"
#include "run.hpp"

namespace cellchar {

// slews by loads, row by row
using Table = std::vector<double>;

struct Point {
    double delay_ns = 0, slew_ns = 0;
    std::map<std::string, double> energy_pj;  // by supply
    std::map<std::string, double> charge_pc;  // by switching pin, drawn from its driver
    bool output_rises = false;                // as simulated
};

struct Sweep {
    Case c;
    std::vector<Point> points;  // slews by loads
};

struct Arc {
    std::string pin, output, sense;
    bool rise = false, fall = false;
    Table cell_rise, rise_transition, cell_fall, fall_transition;
    std::map<std::string, Table> rise_energy, fall_energy;
};

struct Leakage {
    std::string when;
    double pw = 0;
};

struct CellResult {
    const Cell* cell = nullptr;
    std::vector<std::string> supplies;  // the library's supplies that are ports of the cell
    double area = 0;
    std::vector<Arc> arcs;
    std::map<std::string, std::pair<double, double>> capacitance;  // rise, fall in pF
    std::vector<Leakage> leakage;
};

// turns one grid point's printed values into figures, or fails naming the point
Point read_point(const CornerSetup& setup, const Case& c, const Values& values, double load_pf, double stop_ns,
                 const std::string& context);

// the timing sense of pin towards output from the simulated switches
std::string sense_of(const std::vector<Sweep>& sweeps, const std::string& pin, const std::string& output,
                     size_t reference);

// at each grid point the sweep with the greatest delay
Arc build_arc(const std::vector<Sweep>& sweeps, const std::string& pin, const std::string& output,
              const std::vector<std::string>& supplies, size_t reference);

struct Request {
    const Library& library;
    std::vector<Corner> corners;
    std::vector<Cell> cells;
    std::string extracted_dir, lef_dir, work_dir, pdk_root, ngspice;
    int workers = 1;
};

// results by corner, cells in request order
std::map<std::string, std::vector<CellResult>> characterise(const Request& request);

}  // namespace cellchar
