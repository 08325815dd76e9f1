#pragma once
#include <functional>
#include <string>
#include <vector>

#include "fold.hpp"
#include "netlist.hpp"
#include "recipe.hpp"
#include "rules.hpp"

namespace cellgen {

struct Terminal {
    std::string net;
    Layer layer;
    Rect rect;
    bool root = false;  // rails and the VDDH bar: every other terminal of the net joins one
};

struct PlacedFinger {
    Finger finger;
    Coord gate_x0 = 0, gate_x1 = 0, y0 = 0, y1 = 0;
    Coord left_cx = 0, right_cx = 0;  // contact columns on both sides
    bool gate_up = false;             // the gate's access stub leaves the diffusion upwards
};

struct DiffColumn {
    std::string net;
    Coord cx = 0;
    Coord y0 = 0, y1 = 0;  // diffusion shared by the fingers on both sides
};

struct PlacedRegion {
    RegionSpec spec;
    std::vector<PlacedFinger> fingers;
    std::vector<DiffColumn> columns;
    std::vector<Rect> activ;  // one rectangle per finger, with its end columns
    Rect bbox;
};

struct Placement {
    Coord width = 0, height = 0;
    std::vector<PlacedRegion> regions;
    std::vector<Shape> shapes;
    std::vector<Terminal> terminals;
    Coord lv_nwell_right = 0;
    Rect island;    // VDDH NWell, empty without HV PMOS
    Rect vddh_tie;  // N+ diffusion in the island
    Rect hv_activ;  // every HV diffusion, for ThickGateOx
    Coord vddh_bar_x = 0;
    std::string width_set_by;
    std::vector<std::string> ports;  // of the schematic, supplies included
    bool contact_inner = false;      // from the recipe
};

// index of the candidate with the least (greatest) key; the first such on a tie
size_t pick_least(const std::vector<Coord>& keys);
size_t pick_greatest(const std::vector<Coord>& keys);

// finger sequence of a region with the least width, over device order and orientation; jog lets
// fingers of unequal width share diffusion
std::vector<Finger> order_fingers(const std::vector<std::vector<Finger>>& devices, const Rules& rules, bool jog = false);

struct WidthNeed {
    std::string reason;
    Coord value;
};

// whole sites covering the greatest need; names the need that set it
Coord cell_width(const std::vector<WidthNeed>& needs, Coord site, std::string* set_by);

// width of a finger sequence from its first diffusion edge to its last
Coord sequence_width(const std::vector<Finger>& fingers, const Rules& rules, bool jog = false);

Placement place(const Subckt& subckt, const Recipe& recipe, const Rules& rules);

// the core-supply NWell at the left edge and the stub at the right edge
std::vector<Rect> core_supply_nwells(const Placement& placement, const Rules& rules);

// gate poly of a placed finger, with its endcap and its access stub
Rect gate_rect(const PlacedFinger& finger, const Rules& rules);

// the clearances between the wells and the HV NMOS, and between HV NMOS of the two rows; each failure
// names the rule and its section in the SG13G2 layout rules
void check_wells(const Placement& placement, const Rules& rules);

}  // namespace cellgen

namespace cellgen {

// diffusion, gates, source and drain contacts with their Metal1 straps, and the router's terminals
void draw_devices(Placement& placement, const Rules& rules);

}  // namespace cellgen
