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

namespace {

// an HV inverter with one HV NMOS left of its VDDH island and one right of it
const char* kBeside =
    ".subckt beside A Y B C VDD VDDH VSS\n"
    "XL0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
    "XL1 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u\n"
    "XN0 Y A VSS VSS sg13_hv_nmos w=2u l=0.45u\n"
    "XP0 Y A VDDH VDDH sg13_hv_pmos w=1u l=0.4u\n"
    "XN1 B A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
    "XN2 C A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
    ".ends\n";

Placement beside(const std::string& regions) {
    auto rules = kit_rules();
    auto subckt = parse_subckt(kBeside, "t", "beside");
    auto recipe = parse_recipe("cell beside\nregion n lvn lower up XL0\nregion p lvp lower down XL1\n" + regions, "t");
    return place(subckt, recipe, rules);
}

const PlacedRegion& region_named(const Placement& pl, const std::string& name) {
    for (const auto& region : pl.regions)
        if (region.spec.name == name) return region;
    throw cellgen::Error("no region " + name);
}

const char* kBothSides =
    "region pull hvn lower up XN0\nregion left hvn upper-left up XN1\nregion load hvp upper down XP0\n"
    "region right hvn upper-right up XN2\n";

}  // namespace

TEST(place, hv_nmos_beside_the_island_keep_nw_d1_to_every_nwell) {
    auto rules = kit_rules();
    auto pl = beside(kBothSides);
    check_wells(pl, rules);
    const auto& left = region_named(pl, "left");
    const auto& right = region_named(pl, "right");
    auto wells = core_supply_nwells(pl, rules);
    // left of the island: NW.d1 from the core-supply NWell and from the island, within a grid step
    // and the 10 nm by which a region's diffusion starts past its origin
    EXPECT_TRUE(left.bbox.x0 - pl.lv_nwell_right >= 620 && left.bbox.x0 - pl.lv_nwell_right < 660);
    EXPECT_TRUE(pl.island.x0 - left.bbox.x1 >= 620 && pl.island.x0 - left.bbox.x1 < 660) << pl.island.x0 - left.bbox.x1;
    // right of it: NW.d1 from the island and from the stub at the right edge
    EXPECT_TRUE(right.bbox.x0 - pl.island.x1 >= 620 && right.bbox.x0 - pl.island.x1 < 660);
    EXPECT_TRUE(wells[1].x0 - right.bbox.x1 >= 620);
    EXPECT_TRUE(left.spec.upper && right.spec.upper && left.bbox.y0 > rules["row_height"]);
}

TEST(place, nw_d1_to_the_core_supply_nwell_at_the_rule_passes_one_step_under_fails) {
    auto rules = kit_rules();
    auto pl = beside(kBothSides);
    Coord x0 = region_named(pl, "left").bbox.x0;
    pl.lv_nwell_right = x0 - 620;
    check_wells(pl, rules);
    pl.lv_nwell_right = x0 - 615;
    EXPECT_THROW(check_wells(pl, rules), cellgen::Error);
}

TEST(place, nw_d1_to_the_island_at_the_rule_passes_one_step_under_fails) {
    auto rules = kit_rules();
    auto pl = beside(kBothSides);
    Coord left_x1 = region_named(pl, "left").bbox.x1, right_x0 = region_named(pl, "right").bbox.x0;
    auto at = pl;
    at.island.x0 = left_x1 + 620;
    at.island.x1 = right_x0 - 620;
    check_wells(at, rules);
    auto under_left = at;
    under_left.island.x0 = left_x1 + 615;
    EXPECT_THROW(check_wells(under_left, rules), cellgen::Error);
    auto under_right = at;
    under_right.island.x1 = right_x0 - 615;
    EXPECT_THROW(check_wells(under_right, rules), cellgen::Error);
}

TEST(place, nw_d1_to_the_stub_at_the_right_edge_at_the_rule_passes_one_step_under_fails) {
    auto rules = kit_rules();
    auto pl = beside(kBothSides);
    Coord x1 = region_named(pl, "right").bbox.x1;
    Coord stub = rules["site_width"] + rules["nwell_encl_ntie_lv"];
    pl.width = x1 + 620 + stub;
    check_wells(pl, rules);
    pl.width = x1 + 615 + stub;
    EXPECT_THROW(check_wells(pl, rules), cellgen::Error);
}

TEST(place, nw_b1_between_the_island_and_the_core_supply_nwell_at_the_rule_passes_one_step_under_fails) {
    auto rules = kit_rules();
    // no HV NMOS beside the island: NW.b1 alone sets the island's place
    auto pl = beside("region pull hvn lower up XN0 XN1 XN2\nregion load hvp upper down XP0\n");
    EXPECT_TRUE(pl.island.x0 - pl.lv_nwell_right >= 1800 && pl.island.x0 - pl.lv_nwell_right < 1840);
    pl.lv_nwell_right = pl.island.x0 - 1800;
    check_wells(pl, rules);
    pl.lv_nwell_right = pl.island.x0 - 1795;
    EXPECT_THROW(check_wells(pl, rules), cellgen::Error);
}

TEST(place, an_hv_nmos_beside_the_island_widens_its_gap_past_nw_b1) {
    auto plain = beside("region pull hvn lower up XN0 XN1 XN2\nregion load hvp upper down XP0\n");
    auto pl = beside(kBothSides);
    // a finger of 1.14 um between two NW.d1 clearances of 0.62 um needs more than the 1.80 um of NW.b1
    EXPECT_TRUE(pl.island.x0 - pl.lv_nwell_right > 2370);
    EXPECT_TRUE(plain.island.x0 - plain.lv_nwell_right < 1840);
}

TEST(place, hv_nmos_beside_the_island_without_an_island_fails) {
    auto rules = kit_rules();
    auto subckt = parse_subckt(".subckt none A Y B VSS\nXN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
                               "XN1 B A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n", "t", "none");
    auto recipe = parse_recipe("cell none\nregion pull hvn lower up XN0\nregion left hvn upper-right up XN1\n", "t");
    try {
        place(subckt, recipe, rules);
        ADD_FAILURE() << "a recipe without an island placed an upper-right region";
    } catch (const cellgen::Error& e) {
        EXPECT_TRUE(std::string(e.what()).find("island") != std::string::npos) << e.what();
    }
}

TEST(place, a_second_island_fails) {
    auto rules = kit_rules();
    auto subckt = parse_subckt(".subckt two A Y VDDH VSS\nXP0 Y A VDDH VDDH sg13_hv_pmos w=1u l=0.4u\n"
                               "XP1 Y A VDDH VDDH sg13_hv_pmos w=1u l=0.4u\n.ends\n", "t", "two");
    auto recipe = parse_recipe("cell two\nregion a hvp upper down XP0\nregion b hvp upper down XP1\n", "t");
    EXPECT_THROW(place(subckt, recipe, rules), cellgen::Error);
}

namespace {

// a lone HV NMOS finger at (x, y0..y1) with its gate poly leaving up or down
PlacedRegion lone(const std::string& device, bool upper, Coord x, Coord y0, Coord y1, bool gate_up) {
    PlacedRegion region;
    region.spec.name = device;
    region.spec.kind = RegionKind::HvN;
    region.spec.upper = upper;
    region.spec.side = upper ? Side::Left : Side::None;
    PlacedFinger pf;
    pf.finger = finger(device, "S" + device, "D" + device);
    pf.left_cx = x;
    pf.gate_x0 = x + 190;
    pf.gate_x1 = pf.gate_x0 + 450;
    pf.right_cx = x + 840;
    pf.y0 = y0;
    pf.y1 = y1;
    pf.gate_up = gate_up;
    region.fingers.push_back(pf);
    region.activ.push_back({x - 150, y0, x + 990, y1});
    region.bbox = region.activ.back();
    return region;
}

Placement two_rows(PlacedRegion low, PlacedRegion high) {
    Placement pl;
    pl.width = 40000;
    pl.height = 7560;
    pl.lv_nwell_right = 720;
    pl.regions = {low, high};
    return pl;
}

}  // namespace

TEST(place, hv_nmos_of_the_two_rows_keep_act_b_gat_d_and_gat_b) {
    auto rules = kit_rules();
    // the gates leave away from the middle and the upper finger sits 0.9 um right: only the
    // diffusions face each other, and Act.b is 0.21 um
    auto diffusions = [&](Coord gap) {
        return two_rows(lone("a", false, 5000, 800, 3000, false), lone("b", true, 5900, 3000 + gap, 6760, true));
    };
    check_wells(diffusions(210), rules);
    EXPECT_THROW(check_wells(diffusions(205), rules), cellgen::Error);
    // the lower gate's access stub ends 0.30 um above its diffusion, under the upper diffusion; the
    // upper gate sits 0.19 um right of it: Gat.d (0.07 um) binds
    auto stub_under = [&](Coord gap) {
        return two_rows(lone("a", false, 5000, 800, 3000, true), lone("b", true, 5640, 3300 + gap, 6760, true));
    };
    check_wells(stub_under(70), rules);
    EXPECT_THROW(check_wells(stub_under(65), rules), cellgen::Error);
    // both access stubs face each other: Gat.b is 0.18 um between the gates
    auto gates = [&](Coord gap) {
        return two_rows(lone("a", false, 5000, 800, 3000, true), lone("b", true, 5000, 3600 + gap, 6760, false));
    };
    check_wells(gates(180), rules);
    EXPECT_THROW(check_wells(gates(175), rules), cellgen::Error);
}

TEST(place, hv_nmos_of_the_two_rows_too_close_fail_with_the_rule_named) {
    auto rules = kit_rules();
    auto pl = two_rows(lone("a", false, 5000, 800, 3500, true), lone("b", true, 5000, 3700, 6760, true));
    try {
        check_wells(pl, rules);
        ADD_FAILURE() << "fingers 0.2 um apart across the middle rail were accepted";
    } catch (const cellgen::Error& e) {
        std::string what = e.what();
        EXPECT_TRUE(what.find("Gat.d") != std::string::npos || what.find("Act.b") != std::string::npos) << what;
        EXPECT_TRUE(what.find("section 5.") != std::string::npos) << what;
    }
}

TEST(place, a_recipe_whose_rows_collide_fails) {
    auto rules = kit_rules();
    // a 2.9 um finger in each row at the same x cannot fit in 7.56 um with both rows' margins
    auto subckt = parse_subckt(".subckt tall A Y B VDDH VSS\nXN0 Y A VSS VSS sg13_hv_nmos w=2.9u l=0.45u\n"
                               "XN1 B A VSS VSS sg13_hv_nmos w=2.9u l=0.45u\nXP0 Y A VDDH VDDH sg13_hv_pmos w=1u l=0.4u\n"
                               ".ends\n", "t", "tall");
    auto recipe = parse_recipe("cell tall\nregion low hvn lower up XN0\nregion high hvn upper-left down XN1\n"
                               "region load hvp upper down XP0\n", "t");
    EXPECT_THROW(place(subckt, recipe, rules), cellgen::Error);
}

TEST(place, jog_shares_diffusion_of_unequal_fingers_and_keeps_gat_d) {
    auto rules = kit_rules();
    Finger narrow = finger("a", "N1", "N2"), wide = finger("b", "N2", "N3");
    narrow.w = 300;
    wide.w = 2000;
    std::vector<Finger> pair = {narrow, wide};
    Coord apart = sequence_width(pair, rules, false), joined = sequence_width(pair, rules, true);
    EXPECT_TRUE(joined < apart);
    // equal fingers share a column either way
    std::vector<Finger> equal = {finger("a", "N1", "N2"), finger("b", "N2", "N3")};
    EXPECT_TRUE(sequence_width(equal, rules, false) == sequence_width(equal, rules, true));
    // in a placed cell the narrow gate keeps Gat.d (0.07 um) from the wider diffusion beside it, in
    // either order
    auto subckt = parse_subckt(".subckt j A B Y N VSS\nXN0 N A VSS VSS sg13_hv_nmos w=0.3u l=0.45u\n"
                               "XN1 Y B N VSS sg13_hv_nmos w=2u l=0.45u\n.ends\n", "t", "j");
    for (const char* order : {"XN0 XN1", "XN1 XN0"}) {
        auto recipe = parse_recipe(std::string("cell j\nregion n hvn lower up ") + order + "\njog n\n", "t");
        auto pl = place(subckt, recipe, rules);
        const auto& region = pl.regions[0];
        ASSERT_TRUE(region.fingers.size() == 2);
        const auto& first = region.fingers[0];
        const auto& second = region.fingers[1];
        EXPECT_TRUE(first.right_cx == second.left_cx);
        const auto& thin = first.finger.w < second.finger.w ? first : second;
        const auto& thick_activ = first.finger.w < second.finger.w ? region.activ[1] : region.activ[0];
        Coord gap = std::max(thick_activ.x0 - thin.gate_x1, thin.gate_x0 - thick_activ.x1);
        EXPECT_TRUE(gap >= 70 && gap < 90) << gap;
        // its gate leaves on the anchored side, away from the wider diffusion
        EXPECT_TRUE(!thin.gate_up);
    }
}

TEST(place, the_vddh_tie_is_one_contact_wide_and_keeps_act_d) {
    auto rules = kit_rules();
    auto pl = beside(kBothSides);
    EXPECT_TRUE(pl.vddh_tie.width() == 300);
    EXPECT_TRUE(pl.vddh_tie.width() * pl.vddh_tie.height() >= rules["activ_area"]);
    EXPECT_TRUE(pl.vddh_tie.width() * (pl.vddh_tie.height() - 20) < rules["activ_area"]);
}

TEST(place, a_diffusion_node_that_two_fingers_share_alone_takes_no_contact) {
    auto rules = kit_rules();
    // contact cuts on a net, for a schematic and the recipe's lines after its cell line
    auto cuts = [&](const std::string& devices, const std::string& lines, const std::string& net) {
        auto subckt = parse_subckt(".subckt s A B Y VSS\n" + devices + ".ends\n", "t", "s");
        auto pl = place(subckt, parse_recipe("cell s\n" + lines, "t"), rules);
        draw_devices(pl, rules);
        int count = 0;
        for (const auto& s : pl.shapes) count += s.layer == Layer::Cont && s.net == net;
        for (const auto& t : pl.terminals) count += t.net == net ? 1000 : 0;
        return count;
    };
    // a series stack: N is the shared node of XN0 and XN1, and nothing else touches it
    const std::string stack = "XN0 Y A N VSS sg13_hv_nmos w=1u l=0.45u\nXN1 N B VSS VSS sg13_hv_nmos w=1u l=0.45u\n";
    EXPECT_TRUE(cuts(stack, "region n hvn lower up XN0 XN1\n", "N") == 0);
    // Y, a port on one diffusion column, keeps its contacts and its terminal
    EXPECT_TRUE(cuts(stack, "region n hvn lower up XN0 XN1\n", "Y") > 1000);
    // with a third device on N, the node is contacted again
    EXPECT_TRUE(cuts(stack + "XN2 N A VSS VSS sg13_hv_nmos w=1u l=0.45u\n", "region n hvn lower up XN0 XN1 XN2\n", "N") > 1000);
    // and with contact-inner in the recipe
    EXPECT_TRUE(cuts(stack, "region n hvn lower up XN0 XN1\ncontact-inner\n", "N") > 1000);
}
