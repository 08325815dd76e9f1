#pragma once
#include <map>
#include <string>
#include <vector>

#include "geom.hpp"

namespace cellgen {

enum class RegionKind { LvN, LvP, HvN, HvP };

// an HV NMOS region of the upper row sits on one side of the VDDH island
enum class Side { None, Left, Right };

struct RegionSpec {
    std::string name;
    RegionKind kind;
    bool upper = false;     // upper row of the double-height cell
    Side side = Side::None; // HV NMOS in the upper row: left or right of the VDDH island
    bool gates_up = false;  // gate stubs leave the diffusion upwards
    Coord start = 0;        // HV regions: the least x of the diffusion, 0 for the rules' least
    bool jog = false;       // fingers of unequal width share diffusion, with a jog in its edge
    std::vector<std::string> devices;
};

struct PinSpec {
    std::string name;
    std::string direction;
};

struct Recipe {
    std::string cell;
    int sites = 0;  // 0: as narrow as the rules allow
    int passes = 8;  // router rip-up passes
    bool contact_inner = false;  // contact a diffusion node that two fingers share alone
    std::vector<RegionSpec> regions;
    std::map<std::string, int> fingers;
    std::vector<std::string> route_order;
    std::vector<PinSpec> pins;
};

Recipe parse_recipe(const std::string& text, const std::string& origin);
Recipe load_recipe(const std::string& path);

}  // namespace cellgen
