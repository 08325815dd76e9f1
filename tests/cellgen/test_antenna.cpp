#include <gtest/gtest.h>

#include "antenna.hpp"
#include "build_cell.hpp"

using namespace cellgen;

namespace {

// one active area 1.00 x 0.50 um, gate A 0.13 um long at x = 0.40, contacts of Y left and Z right
Layout one_gate() {
    Layout layout;
    layout.width = 4800;
    layout.height = 7560;
    layout.shapes = {
        {Layer::Activ, {0, 0, 1000, 500}, ""},
        {Layer::GatPoly, {400, -180, 530, 680}, "A"},
        {Layer::Cont, {100, 170, 260, 330}, "Y"},
        {Layer::Cont, {700, 170, 860, 330}, "Z"},
    };
    return layout;
}

}  // namespace

TEST(antenna, gate_and_diffusion_of_one_device) {
    Layout layout = one_gate();
    EXPECT_EQ(pin_antenna(layout, "A").gate, 130 * 500);
    EXPECT_EQ(pin_antenna(layout, "A").diffusion, 0);
    EXPECT_EQ(pin_antenna(layout, "Y").diffusion, 400 * 500);
    EXPECT_EQ(pin_antenna(layout, "Z").diffusion, 470 * 500);
    EXPECT_EQ(pin_antenna(layout, "Y").gate, 0);
}

TEST(antenna, shared_diffusion_counts_once) {
    Layout layout = one_gate();
    // a second finger whose active area overlaps the first one's drain
    layout.shapes.push_back({Layer::Activ, {700, 0, 1700, 500}, ""});
    layout.shapes.push_back({Layer::GatPoly, {1100, -180, 1230, 680}, "A"});
    EXPECT_EQ(pin_antenna(layout, "A").gate, 2 * 130 * 500);
    EXPECT_EQ(pin_antenna(layout, "Z").diffusion, (1100 - 530) * 500);
}

TEST(antenna, gate_that_does_not_cross_fails) {
    Layout layout = one_gate();
    layout.shapes[1].rect.y1 = 400;
    EXPECT_THROW(pin_antenna(layout, "A"), Error);
}

TEST(antenna, gate_area_equals_schematic_w_times_l) {
    auto layout = build_cell("cells/amvel_lsconv_1/amvel_lsconv_1.spice", "cells/amvel_lsconv_1/amvel_lsconv_1.place");
    auto subckt = load_subckt(source_path("cells/amvel_lsconv_1/amvel_lsconv_1.spice"), "amvel_lsconv_1");
    Coord expected = 0;
    for (const auto& device : subckt.devices)
        if (device.gate == "A") expected += device.w * device.l;
    ASSERT_GT(expected, 0);
    EXPECT_EQ(pin_antenna(layout, "A").gate, expected);
}

namespace {

Layout one_metal2(Coord x0, Coord x1) {
    Layout layout;
    layout.width = 4800;
    layout.height = 7560;
    layout.shapes = {{Layer::Metal2, {x0, 1000, x1, 3000}, "N"}};
    return layout;
}

}  // namespace

TEST(metal2_tracks, phases_of_the_track_grid) {
    // a wire 0.10 um either side of a track and 0.21 um of space reach 0.31 um, so the shape
    // blocks tracks in (0.69, 1.61) um; phase 0.30 um has three there, the others two
    TrackUse use = metal2_tracks(one_metal2(1000, 1300), 420, 480, 200, 210);
    EXPECT_EQ(use.shapes, 1);
    EXPECT_EQ(use.tracks, 12);
    EXPECT_EQ(use.blocked_most, 3);
    EXPECT_EQ(use.blocked_least, 2);
}

TEST(metal2_tracks, shape_at_the_reach_blocks_nothing_more) {
    // with sites on the track pitch there is one phase; the track at 1.68 um is free while the
    // shape ends 0.31 um short of it, and blocked when it ends 1 nm closer
    EXPECT_EQ(metal2_tracks(one_metal2(1300, 1370), 420, 420, 200, 210).blocked_most, 1);
    EXPECT_EQ(metal2_tracks(one_metal2(1300, 1371), 420, 420, 200, 210).blocked_most, 2);
}

TEST(metal2_tracks, least_and_most_fall_between_the_first_and_last_phase) {
    // The shapes grown by 0.31 um block (0.99, 2.01) and (2.79, 3.87) um. Phases 0.18, 0.24
    // and 0.30 um have three tracks in the first span, the others two. Phases 0, 0.06, 0.30 and
    // 0.36 um have three in the second, the others two. Per phase from 0: 5 5 4 5 5 6 5.
    Layout layout = one_metal2(1300, 1700);
    layout.shapes.push_back({Layer::Metal2, {3100, 1000, 3560, 3000}, "M"});
    TrackUse use = metal2_tracks(layout, 420, 480, 200, 210);
    EXPECT_EQ(use.shapes, 2);
    EXPECT_EQ(use.tracks, 12);
    EXPECT_EQ(use.blocked_most, 6);
    EXPECT_EQ(use.blocked_least, 4);

    // mirrored about x = 4.62 um, phase p turns into 0.42 um - p: 5 5 6 5 5 4 5, the most first
    Layout mirrored = one_metal2(4620 - 1700, 4620 - 1300);
    mirrored.shapes.push_back({Layer::Metal2, {4620 - 3560, 1000, 4620 - 3100, 3000}, "M"});
    use = metal2_tracks(mirrored, 420, 480, 200, 210);
    EXPECT_EQ(use.tracks, 12);
    EXPECT_EQ(use.blocked_most, 6);
    EXPECT_EQ(use.blocked_least, 4);
}

TEST(metal2_tracks, bad_grid_fails) {
    EXPECT_THROW(metal2_tracks(one_metal2(1000, 1300), 0, 480, 200, 210), Error);
}
