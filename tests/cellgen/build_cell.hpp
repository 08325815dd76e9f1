#pragma once
#include "common.hpp"
#include "finish.hpp"
#include "netlist.hpp"
#include "notch.hpp"
#include "place.hpp"
#include "recipe.hpp"
#include "route.hpp"

#include <set>

// the whole generator short of writing files
inline cellgen::Layout build_cell(const std::string& schematic, const std::string& recipe_path) {
    using namespace cellgen;
    auto rules = kit_rules();
    auto recipe = load_recipe(source_path(recipe_path));
    auto subckt = load_subckt(source_path(schematic), recipe.cell);
    auto placement = place(subckt, recipe, rules);
    draw_devices(placement, rules);
    draw_frame(placement, rules);
    std::set<std::string> pins;
    for (const auto& pin : recipe.pins) pins.insert(pin.name);
    auto wires = route(placement, rules, recipe.route_order, recipe.passes, nullptr, pins);
    return finish(placement, wires, recipe, subckt.ports, rules);
}
