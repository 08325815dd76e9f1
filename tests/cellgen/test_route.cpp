#include <gtest/gtest.h>

#include "build_cell.hpp"
#include "verify.hpp"
#include "writer.hpp"

using namespace cellgen;

TEST(route, inverter_is_finished_and_clean) {
    auto layout = build_cell("tests/cases/cellgen/inverter.spice", "tests/cases/cellgen/inverter.place");
    auto rules = kit_rules();
    check_spacing(layout.shapes, rules);
    check_edges(layout, rules);
    bool a = false, y = false;
    for (const auto& s : layout.shapes) {
        a = a || (s.layer == Layer::Metal1 && s.net == "A");
        y = y || (s.layer == Layer::Metal1 && s.net == "Y");
    }
    EXPECT_TRUE(a && y);
}

namespace {

// two Metal1 terminals of net A, far apart in an empty cell
Placement two_terminals() {
    Placement pl;
    pl.width = 4800;
    pl.height = 7560;
    for (Rect r : {Rect{2000, 3000, 2160, 3260}, Rect{600, 6000, 760, 6260}}) {
        pl.terminals.push_back({"A", Layer::Metal1, r, false});
        pl.shapes.push_back({Layer::Metal1, r, "A"});
    }
    return pl;
}

}  // namespace

TEST(route, closed_in_terminal_fails_and_emits_nothing) {
    auto rules = kit_rules();
    // net A has one terminal inside a ring of net B on Metal1, with Metal2 and poly taken too
    Placement pl = two_terminals();
    pl.shapes.push_back({Layer::Metal1, {1500, 2500, 2660, 2820}, "B"});
    pl.shapes.push_back({Layer::Metal1, {1500, 3440, 2660, 3760}, "B"});
    pl.shapes.push_back({Layer::Metal1, {1500, 2500, 1820, 3760}, "B"});
    pl.shapes.push_back({Layer::Metal1, {2340, 2500, 2660, 3760}, "B"});
    pl.shapes.push_back({Layer::Metal2, {1000, 2000, 3000, 4200}, "B"});
    pl.shapes.push_back({Layer::Activ, {1800, 2800, 2400, 3500}, ""});
    pl.terminals.push_back({"B", Layer::Metal1, {1500, 2500, 2660, 2820}, false});
    bool failed = false;
    try {
        route(pl, rules, {}, 3);
    } catch (const Error& e) {
        failed = std::string(e.what()).find("net A cannot be finished") != std::string::npos;
    }
    EXPECT_TRUE(failed);
}

TEST(route, open_terminal_is_joined) {
    auto rules = kit_rules();
    Placement pl = two_terminals();
    RouteStats stats;
    auto wires = route(pl, rules, {}, 1, &stats);
    EXPECT_TRUE(!wires.empty());
    EXPECT_TRUE(stats.connections == 1);
}

TEST(route, unknown_net_in_order_fails) {
    auto rules = kit_rules();
    Placement pl;
    pl.width = 4800;
    pl.height = 7560;
    EXPECT_THROW(route(pl, rules, {"NOPE"}, 1), cellgen::Error);
}

TEST(route, notch_under_the_spacing_is_filled) {
    auto rules = kit_rules();
    std::vector<Shape> shapes = {{Layer::Metal1, {0, 0, 300, 300}, "A"}, {Layer::Metal1, {400, 0, 700, 300}, "A"}};
    auto fill = fill_notches(shapes, rules);
    EXPECT_TRUE(!fill.empty());
    Coord covered = 0;
    for (const auto& s : fill)
        if (s.rect.x0 <= 300 && s.rect.x1 >= 400) covered += s.rect.height();
    EXPECT_TRUE(covered == 300);
}

TEST(route, gap_at_the_spacing_is_left) {
    auto rules = kit_rules();
    std::vector<Shape> shapes = {{Layer::Metal1, {0, 0, 300, 300}, "A"}, {Layer::Metal1, {480, 0, 700, 300}, "A"}};
    EXPECT_TRUE(fill_notches(shapes, rules).empty());
}

TEST(route, diagonal_gap_is_bridged) {
    auto rules = kit_rules();
    std::vector<Shape> shapes = {{Layer::GatPoly, {0, 0, 300, 300}, "A"}, {Layer::GatPoly, {400, 400, 700, 700}, "A"}};
    auto fill = fill_notches(shapes, rules);
    bool bridge = false;
    for (const auto& s : fill) bridge = bridge || (s.rect.x0 < 300 && s.rect.x1 > 400 && s.rect.y0 < 300 && s.rect.y1 > 400);
    EXPECT_TRUE(bridge);
}

TEST(route, fill_that_would_crowd_another_net_fails) {
    auto rules = kit_rules();
    std::vector<Shape> shapes = {{Layer::Metal1, {0, 0, 300, 300}, "A"},
                                 {Layer::Metal1, {400, 0, 700, 300}, "A"},
                                 {Layer::Metal1, {300, 400, 400, 700}, "B"}};
    EXPECT_THROW(fill_notches(shapes, rules), cellgen::Error);
}

TEST(route, bridges_of_two_nets_that_would_meet_fail) {
    auto rules = kit_rules();
    // each pair is clear of the other net, but the two diagonal bridges would come 0.06 um apart
    std::vector<Shape> shapes = {{Layer::Metal1, {0, 0, 300, 300}, "A"},
                                 {Layer::Metal1, {400, 400, 700, 700}, "A"},
                                 {Layer::Metal1, {880, 0, 1180, 300}, "B"},
                                 {Layer::Metal1, {480, -400, 780, -100}, "B"}};
    check_spacing(shapes, rules);
    EXPECT_THROW(fill_notches(shapes, rules), cellgen::Error);
}

TEST(route, generation_is_repeatable) {
    auto a = build_cell("cells/amvel_lsconv_1/amvel_lsconv_1.spice", "cells/amvel_lsconv_1/amvel_lsconv_1.place");
    auto b = build_cell("cells/amvel_lsconv_1/amvel_lsconv_1.spice", "cells/amvel_lsconv_1/amvel_lsconv_1.place");
    EXPECT_TRUE(shape_list(a, "x") == shape_list(b, "x"));
    EXPECT_TRUE(cell_lef(a, "x") == cell_lef(b, "x"));
}

TEST(route, union_area_counts_overlaps_once) {
    EXPECT_TRUE(union_area({{0, 0, 300, 300}, {100, 100, 400, 400}}) == 90000 + 90000 - 40000);
    EXPECT_TRUE(union_area({{0, 0, 300, 300}, {0, 0, 300, 300}}) == 90000);
    EXPECT_TRUE(union_area({}) == 0);
}

TEST(route, touching_groups_join_only_what_touches) {
    auto groups = touching_groups({{0, 0, 100, 100}, {500, 0, 600, 100}, {100, 0, 200, 100}});
    ASSERT_TRUE(groups.size() == 2);
    EXPECT_TRUE(groups[0].size() + groups[1].size() == 3);
}

namespace {

Coord least_metal1_piece(const Placement& pl, const std::vector<Shape>& wires, const std::string& net) {
    std::vector<Rect> rects;
    for (const auto& t : pl.terminals)
        if (t.net == net && t.layer == Layer::Metal1) rects.push_back(t.rect);
    for (const auto& w : wires)
        if (w.net == net && w.layer == Layer::Metal1) rects.push_back(w.rect);
    Coord least = -1;
    for (const auto& group : touching_groups(rects)) {
        std::vector<Rect> piece;
        for (size_t k : group) piece.push_back(rects[k]);
        Coord area = union_area(piece);
        if (least < 0 || area < least) least = area;
    }
    return least;
}

}  // namespace

TEST(route, small_metal1_piece_grows_to_the_area_rule) {
    auto rules = kit_rules();
    // two gate terminals joined over Metal2; the contact and via pads here are joined by Metal1
    // runs that already meet the rule
    Placement pl;
    pl.width = 4800;
    pl.height = 7560;
    pl.terminals.push_back({"A", Layer::GatPoly, {1000, 2000, 1450, 2300}, false});
    pl.terminals.push_back({"A", Layer::GatPoly, {3400, 5000, 3850, 5300}, false});
    pl.shapes.push_back({Layer::GatPoly, {1000, 2000, 1450, 2300}, "A"});
    pl.shapes.push_back({Layer::GatPoly, {3400, 5000, 3850, 5300}, "A"});
    // Metal1 and poly between them are taken, so the join must climb to Metal2
    pl.shapes.push_back({Layer::Metal1, {2000, 0, 2800, 7560}, "B"});
    pl.shapes.push_back({Layer::Activ, {2000, 0, 2800, 7560}, ""});
    pl.terminals.push_back({"B", Layer::Metal1, {2000, 0, 2800, 7560}, false});
    auto wires = route(pl, rules, {"A"}, 1);
    bool metal2 = false;
    for (const auto& w : wires) metal2 = metal2 || (w.net == "A" && w.layer == Layer::Metal2);
    ASSERT_TRUE(metal2);
    EXPECT_TRUE(least_metal1_piece(pl, wires, "A") >= rules["m1_area"]);
}

namespace {

// a Metal1 bar of the net on which a Via1 fits over the whole span, with no Metal2 of
// another net within spacing of its Metal2 pads
bool has_landing(const std::vector<Shape>& shapes, const std::string& net, const cellgen::Rules& rules) {
    Coord pad = rules["via1_size"] + 2 * rules["via1_m1_endcap"];
    for (const auto& bar : shapes) {
        if (bar.layer != Layer::Metal1 || bar.net != net) continue;
        if (bar.rect.width() < rules["landing_span"] + pad || bar.rect.height() < pad) continue;
        bool crowded = false;
        for (const auto& other : shapes)
            crowded = crowded || (other.layer == Layer::Metal2 && other.net != net &&
                                  other.rect.overlaps(bar.rect.grown(rules["m2_space"])));
        if (!crowded) return true;
    }
    return false;
}

Placement lone_pin(Coord width) {
    Placement pl;
    pl.width = width;
    pl.height = 7560;
    Rect r{300, 3000, 460, 3260};
    pl.terminals.push_back({"A", Layer::Metal1, r, false});
    pl.shapes.push_back({Layer::Metal1, r, "A"});
    return pl;
}

}  // namespace

// A grown piece stops at the first grid step that meets the rule, so its area passes the rule
// by less than one step of Metal1 wire (0.02 x 0.16 um).
TEST(route, stacked_contact_and_via_pads_grow_to_the_area_rule) {
    auto rules = kit_rules();
    // A Metal1 and Activ wall of B between the two gate terminals of A sends the join over
    // Metal2. Each side climbs at the last node before the wall, which holds a contact and a
    // via at once: 0.29 x 0.29 um of pad, under the rule.
    Placement pl;
    pl.width = 4800;
    pl.height = 7560;
    for (Rect r : {Rect{500, 3000, 1300, 3300}, Rect{2500, 3000, 3300, 3300}}) {
        pl.terminals.push_back({"A", Layer::GatPoly, r, false});
        pl.shapes.push_back({Layer::GatPoly, r, "A"});
    }
    pl.shapes.push_back({Layer::Metal1, {1500, 0, 2300, 7560}, "B"});
    pl.shapes.push_back({Layer::Activ, {1500, 0, 2300, 7560}, ""});
    pl.terminals.push_back({"B", Layer::Metal1, {1500, 0, 2300, 7560}, false});
    auto wires = route(pl, rules, {"A"}, 1);
    Coord least = least_metal1_piece(pl, wires, "A");
    EXPECT_GE(least, rules["m1_area"]);
    EXPECT_LT(least, rules["m1_area"] + rules["route_grid"] * rules["m1_width"]);
}

TEST(route, lone_contact_pad_of_a_pin_grows_to_the_area_rule) {
    auto rules = kit_rules();
    // A pin on GatPoly alone climbs to Metal1 at the strip's lowest node, a 0.26 x 0.26 um pad.
    // Metal2 of B over the lower half keeps the pin landing away from it.
    Placement pl;
    pl.width = 4800;
    pl.height = 7560;
    Rect strip{1000, 1000, 1160, 6000};
    pl.terminals.push_back({"A", Layer::GatPoly, strip, false});
    pl.shapes.push_back({Layer::GatPoly, strip, "A"});
    pl.shapes.push_back({Layer::Metal2, {0, 0, 4800, 3500}, "B"});
    auto wires = route(pl, rules, {}, 2, nullptr, {"A"});
    std::vector<Shape> shapes = pl.shapes;
    shapes.insert(shapes.end(), wires.begin(), wires.end());
    ASSERT_TRUE(has_landing(shapes, "A", rules));
    Coord least = least_metal1_piece(pl, wires, "A");
    EXPECT_GE(least, rules["m1_area"]);
    EXPECT_LT(least, rules["m1_area"] + rules["route_grid"] * rules["m1_width"]);

    // the run leaves the middle of the pad (0.95 to 1.21 um each way), so that it makes no
    // notch to fill beside the pad
    int runs = 0;
    for (const auto& w : wires) {
        if (w.net != "A" || w.layer != Layer::Metal1) continue;
        bool across = w.rect.x1 > 1210 || w.rect.x0 < 950;
        bool along = w.rect.y1 > 1210 || w.rect.y0 < 950;
        if (w.rect.y1 > 3500 || (!across && !along)) continue;
        ++runs;
        if (across) EXPECT_EQ(w.rect.y0 + w.rect.y1, 2160);
        if (along) EXPECT_EQ(w.rect.x0 + w.rect.x1, 2160);
    }
    EXPECT_EQ(runs, 1);
}

TEST(route, pin_pad_without_room_to_grow_fails) {
    auto rules = kit_rules();
    // Metal1 of B everywhere but a 0.72 um square hole over the pin's gate: the pad fits at the
    // centre, and a wire can reach 0.01 um past it, short of the rule
    Placement pl;
    pl.width = 4800;
    pl.height = 7560;
    Rect gate{2100, 3500, 2700, 3800};
    pl.terminals.push_back({"A", Layer::GatPoly, gate, false});
    pl.shapes.push_back({Layer::GatPoly, gate, "A"});
    for (Rect r : {Rect{0, 0, 4800, 3280}, Rect{0, 4000, 4800, 7560}, Rect{0, 3280, 2040, 4000}, Rect{2760, 3280, 4800, 4000}})
        pl.shapes.push_back({Layer::Metal1, r, "B"});
    std::string message;
    try {
        route(pl, rules, {}, 2, nullptr, {"A"});
    } catch (const Error& e) {
        message = e.what();
    }
    EXPECT_NE(message.find("net A cannot be finished"), std::string::npos) << message;
    EXPECT_NE(message.find("no room to grow"), std::string::npos) << message;
}

TEST(route, every_signal_pin_has_a_landing) {
    auto rules = kit_rules();
    auto layout = build_cell("tests/cases/cellgen/inverter.spice", "tests/cases/cellgen/inverter.place");
    EXPECT_TRUE(has_landing(layout.shapes, "A", rules));
    EXPECT_TRUE(has_landing(layout.shapes, "Y", rules));
}

TEST(route, landing_check_refuses_a_short_or_crowded_bar) {
    auto rules = kit_rules();
    std::vector<Shape> bar = {{Layer::Metal1, {1000, 3000, 1710, 3290}, "A"}};
    EXPECT_TRUE(has_landing(bar, "A", rules));
    std::vector<Shape> short_bar = {{Layer::Metal1, {1000, 3000, 1705, 3290}, "A"}};
    EXPECT_FALSE(has_landing(short_bar, "A", rules));
    bar.push_back({Layer::Metal2, {1920, 2000, 2120, 4000}, "B"});
    EXPECT_TRUE(has_landing(bar, "A", rules));
    bar.push_back({Layer::Metal2, {1915, 2000, 2115, 4000}, "B"});
    EXPECT_FALSE(has_landing(bar, "A", rules));
}

TEST(route, landing_needs_the_span_inside_the_edge_keep) {
    auto rules = kit_rules();
    // Via1 pads every 20 nm over the span and one node more each side, 0.105 um inside both
    // edges for Metal2: 0.97 um of cell
    Placement wide = lone_pin(980);
    auto wires = route(wide, rules, {"A"}, 1, nullptr, {"A"});
    std::vector<Shape> shapes = wide.shapes;
    shapes.insert(shapes.end(), wires.begin(), wires.end());
    EXPECT_TRUE(has_landing(shapes, "A", rules));

    Placement narrow = lone_pin(960);
    std::string message;
    try {
        route(narrow, rules, {"A"}, 2, nullptr, {"A"});
    } catch (const Error& e) {
        message = e.what();
    }
    EXPECT_NE(message.find("no Via1 landing"), std::string::npos) << message;
}

TEST(route, neck_under_the_width_is_widened) {
    auto rules = kit_rules();
    // two Metal2 pads 0.13 um apart that overlap by 0.17 um in x: the fill spans both
    std::vector<Shape> shapes = {{Layer::Metal2, {17915, 495, 18205, 785}, "A"},
                                 {Layer::Metal2, {17795, 915, 18085, 1205}, "A"}};
    auto fill = fill_notches(shapes, rules);
    ASSERT_EQ(fill.size(), 1u);
    EXPECT_EQ(fill[0].rect.x0, 17795);
    EXPECT_EQ(fill[0].rect.x1, 18205);
    EXPECT_EQ(fill[0].rect.y0, 785);
    EXPECT_EQ(fill[0].rect.y1, 915);

    // an overlap of exactly the width is left as it is
    shapes[1].rect = {17715, 915, 18115, 1205};
    fill = fill_notches(shapes, rules);
    ASSERT_EQ(fill.size(), 1u);
    EXPECT_EQ(fill[0].rect.x0, 17915);
    EXPECT_EQ(fill[0].rect.x1, 18115);
}

TEST(route, neck_stays_narrow_where_widening_crowds_another_net) {
    auto rules = kit_rules();
    std::vector<Shape> shapes = {{Layer::Metal2, {17915, 495, 18205, 785}, "A"},
                                 {Layer::Metal2, {17795, 915, 18085, 1205}, "A"},
                                 {Layer::Metal2, {18400, 700, 18600, 1000}, "B"}};
    auto fill = fill_notches(shapes, rules);
    ASSERT_EQ(fill.size(), 1u);
    EXPECT_EQ(fill[0].rect.x1, 18085);
}

TEST(route, poly_fill_near_activ_fails) {
    auto rules = kit_rules();
    // a notch between two poly shapes of A, 0.07 um from Activ just clears Gat.d, 0.065 um does not
    std::vector<Shape> shapes = {{Layer::GatPoly, {0, 0, 300, 300}, "A"},
                                 {Layer::GatPoly, {400, 0, 700, 300}, "A"},
                                 {Layer::Activ, {0, 370, 700, 900}, ""}};
    EXPECT_FALSE(fill_notches(shapes, rules).empty());
    shapes[2].rect.y0 = 365;
    EXPECT_THROW(fill_notches(shapes, rules), cellgen::Error);
}

TEST(route, lone_strap_of_an_inner_net_grows_to_the_area_rule) {
    auto rules = kit_rules();
    // one contact strap (0.16 x 0.26 um, 0.042 um2) on a net with no other terminal and no pin
    Placement pl = lone_pin(4800);
    auto wires = route(pl, rules, {"A"}, 1);
    EXPECT_TRUE(least_metal1_piece(pl, wires, "A") >= rules["m1_area"]);
}
