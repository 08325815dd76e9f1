#include <gtest/gtest.h>

#include "build_cell.hpp"
#include "verify.hpp"

using namespace cellgen;

TEST(place, least_of_unequal_in_both_orders) {
    EXPECT_TRUE(pick_least({300, 100, 200}) == 1);
    EXPECT_TRUE(pick_least({200, 100, 300}) == 1);
    EXPECT_TRUE(pick_least({100, 300}) == 0);
    EXPECT_TRUE(pick_least({300, 100}) == 1);
    EXPECT_TRUE(pick_least({100, 100}) == 0);
    EXPECT_THROW(pick_least({}), cellgen::Error);
}

TEST(place, greatest_of_unequal_in_both_orders) {
    EXPECT_TRUE(pick_greatest({100, 300, 200}) == 1);
    EXPECT_TRUE(pick_greatest({200, 300, 100}) == 1);
    EXPECT_TRUE(pick_greatest({300, 100}) == 0);
    EXPECT_TRUE(pick_greatest({100, 300}) == 1);
    EXPECT_THROW(pick_greatest({}), cellgen::Error);
}

TEST(place, cell_width_follows_the_greatest_need) {
    std::string by;
    EXPECT_TRUE(cell_width({{"a", 5000}, {"b", 9700}}, 480, &by) == 10080);
    EXPECT_TRUE(by == "b");
    EXPECT_TRUE(cell_width({{"b", 9700}, {"a", 5000}}, 480, &by) == 10080);
    EXPECT_TRUE(by == "b");
    EXPECT_TRUE(cell_width({{"a", 9600}}, 480, &by) == 9600);
}

namespace {

Finger finger(const std::string& name, const std::string& left, const std::string& right) {
    Finger f;
    f.device = name;
    f.kind = DeviceKind::HvN;
    f.left = left;
    f.right = right;
    f.gate = "G" + name;
    f.w = 1000;
    f.l = 450;
    return f;
}

}  // namespace

TEST(place, order_shares_diffusion_whatever_the_given_order) {
    auto rules = kit_rules();
    // as given, N1 and N2 face each other across VSS only if one device is turned round
    std::vector<std::vector<Finger>> given = {{finger("a", "N1", "VSS")}, {finger("b", "N2", "VSS")}};
    std::vector<std::vector<Finger>> swapped = {given[1], given[0]};
    auto first = order_fingers(given, rules);
    auto second = order_fingers(swapped, rules);
    Coord shared = sequence_width(first, rules);
    EXPECT_TRUE(shared == sequence_width(second, rules));
    std::vector<Finger> broken = {given[0][0], given[1][0]};
    EXPECT_TRUE(sequence_width(broken, rules) > shared);
    EXPECT_TRUE(first[0].right == first[1].left);
    EXPECT_TRUE(second[0].right == second[1].left);
}

TEST(place, finger_too_wide_fails) {
    auto rules = kit_rules();
    auto recipe = parse_recipe("cell inv\nregion n lvn lower up XM0\nregion p lvp lower down XM1\n", "t");
    auto subckt = parse_subckt(".subckt inv A Y VDD VSS\nXM0 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u\n"
                               "XM1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n", "t", "inv");
    EXPECT_THROW(place(subckt, recipe, rules), cellgen::Error);
}

TEST(place, unplaced_device_fails) {
    auto rules = kit_rules();
    auto recipe = parse_recipe("cell inv\nregion n lvn lower up XM0\n", "t");
    auto subckt = load_subckt(source_path("tests/cases/cellgen/inverter.spice"), "inv");
    EXPECT_THROW(place(subckt, recipe, rules), cellgen::Error);
}

TEST(place, bulk_off_its_well_fails) {
    auto rules = kit_rules();
    auto recipe = parse_recipe("cell inv\nregion n lvn lower up XM0\n", "t");
    auto subckt = parse_subckt(".subckt inv A Y VDD VSS\nXM0 Y A VSS VDD sg13_lv_nmos w=1u l=0.13u\n.ends\n", "t", "inv");
    EXPECT_THROW(place(subckt, recipe, rules), cellgen::Error);
}

TEST(place, spacing_at_the_rule_passes_one_grid_step_under_fails) {
    auto rules = kit_rules();
    const struct {
        Layer layer;
        Coord space;
    } layers[] = {{Layer::Metal1, 180}, {Layer::Metal2, 210}, {Layer::GatPoly, 180}};
    for (const auto& l : layers) {
        std::vector<Shape> at_rule = {{l.layer, {0, 0, 200, 1000}, "A"}, {l.layer, {200 + l.space, 0, 600, 1000}, "B"}};
        check_spacing(at_rule, rules);
        std::vector<Shape> under = {{l.layer, {0, 0, 200, 1000}, "A"}, {l.layer, {195 + l.space, 0, 600, 1000}, "B"}};
        EXPECT_THROW(check_spacing(under, rules), cellgen::Error);
        // the same net may come closer: it merges
        std::vector<Shape> same = {{l.layer, {0, 0, 200, 1000}, "A"}, {l.layer, {250, 0, 600, 1000}, "A"}};
        check_spacing(same, rules);
    }
    // corners count by their true distance
    std::vector<Shape> corner = {{Layer::Metal1, {0, 0, 200, 200}, "A"}, {Layer::Metal1, {330, 330, 600, 600}, "B"}};
    check_spacing(corner, rules);
    std::vector<Shape> close = {{Layer::Metal1, {0, 0, 200, 200}, "A"}, {Layer::Metal1, {320, 320, 600, 600}, "B"}};
    EXPECT_THROW(check_spacing(close, rules), cellgen::Error);
}

TEST(place, edge_contract_kept_by_the_generated_cell) {
    auto layout = build_cell("cells/amvel_lsconv_1/amvel_lsconv_1.spice", "cells/amvel_lsconv_1/amvel_lsconv_1.place");
    auto rules = kit_rules();
    check_edges(layout, rules);
    check_spacing(layout.shapes, rules);
}

TEST(place, edge_contract_broken_by_a_wire_at_the_edge) {
    auto layout = build_cell("cells/amvel_lsconv_1/amvel_lsconv_1.spice", "cells/amvel_lsconv_1/amvel_lsconv_1.place");
    auto rules = kit_rules();
    // half of M1.b is 0.09 um: at 0.09 the wire may stay, at 0.085 it may not
    layout.shapes.push_back({Layer::Metal1, {90, 1500, 250, 2000}, "N9"});
    check_edges(layout, rules);
    layout.shapes.push_back({Layer::Metal1, {85, 1500, 250, 2000}, "N9"});
    EXPECT_THROW(check_edges(layout, rules), cellgen::Error);
}

TEST(place, edge_contract_broken_by_a_missing_well) {
    auto layout = build_cell("cells/amvel_lsconv_1/amvel_lsconv_1.spice", "cells/amvel_lsconv_1/amvel_lsconv_1.place");
    auto rules = kit_rules();
    for (auto& s : layout.shapes)
        if (s.layer == Layer::NWell && s.rect.x1 > layout.width) s.rect.x1 = layout.width;
    EXPECT_THROW(check_edges(layout, rules), cellgen::Error);
}

TEST(place, edge_contract_broken_by_a_short_rail) {
    auto layout = build_cell("cells/amvel_lsconv_1/amvel_lsconv_1.spice", "cells/amvel_lsconv_1/amvel_lsconv_1.place");
    auto rules = kit_rules();
    for (auto& s : layout.shapes)
        if (s.layer == Layer::Metal1 && s.net == "VDD" && s.rect.x0 == 0 && s.rect.x1 == layout.width) s.rect.x0 = 5;
    EXPECT_THROW(check_edges(layout, rules), cellgen::Error);
}

namespace {

// n devices of one finger each, chained through shared nets
std::vector<std::vector<Finger>> chain(int n) {
    std::vector<std::vector<Finger>> devices;
    for (int k = 0; k < n; ++k)
        devices.push_back({finger("d" + std::to_string(k), "N" + std::to_string(k), "N" + std::to_string(k + 1))});
    return devices;
}

}  // namespace

TEST(place, region_of_18_devices_is_ordered_and_19_fail) {
    auto rules = kit_rules();
    EXPECT_TRUE(order_fingers(chain(18), rules).size() == 18);
    EXPECT_THROW(order_fingers(chain(19), rules), cellgen::Error);
}

TEST(place, start_moves_an_hv_region_right_and_never_left) {
    auto rules = kit_rules();
    auto subckt = parse_subckt(".subckt inv A Y VDDH VSS\nXM0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
                               "XM1 Y A VDDH VDDH sg13_hv_pmos w=1u l=0.4u\n.ends\n", "t", "inv");
    auto left_edge = [&](const std::string& extra) {
        auto recipe = parse_recipe("cell inv\nregion n hvn lower up XM0\nregion p hvp upper down XM1\n" + extra, "t");
        auto placement = place(subckt, recipe, rules);
        return placement.regions[1].bbox.x0;
    };
    Coord least = left_edge("");
    EXPECT_TRUE(left_edge("start p 100\n") == least);
    Coord asked = least + 2000;
    Coord moved = left_edge("start p " + std::to_string(asked) + "\n");
    // the diffusion edge lies within a grid snap of the column past the asked x
    EXPECT_TRUE(moved >= asked && moved < asked + 100);
}
