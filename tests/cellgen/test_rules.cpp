#include "common.hpp"
#include "harness.hpp"
#include "netlist.hpp"
#include "recipe.hpp"
#include "rules.hpp"

using namespace cellgen;

TEST(rules, reads_values_and_areas) {
    auto r = Rules::parse("m1_space 0.18 M1.b 5.16\nm1_area 0.09 M1.d 5.16\n", "t");
    EXPECT(r["m1_space"] == 180);
    EXPECT(r["m1_area"] == 90000);
    EXPECT(r.entry("m1_space").rule == "M1.b");
}

TEST(rules, kit_file_cites_every_value) {
    auto r = kit_rules();
    EXPECT(r["nwell_space_diff_net"] == 1800);
    EXPECT(r.entry("nwell_space_diff_net").section == "5.1");
}

TEST(rules, missing_field_fails) { EXPECT_THROWS(Rules::parse("m1_space 0.18 M1.b\n", "t")); }
TEST(rules, garbled_value_fails) { EXPECT_THROWS(Rules::parse("m1_space zero M1.b 5.16\n", "t")); }
TEST(rules, off_grid_value_fails) { EXPECT_THROWS(Rules::parse("m1_space 0.1801 M1.b 5.16\n", "t")); }
TEST(rules, duplicate_fails) { EXPECT_THROWS(Rules::parse("a 1 x 1\na 2 x 1\n", "t")); }
TEST(rules, empty_fails) { EXPECT_THROWS(Rules::parse("# nothing\n", "t")); }
TEST(rules, missing_file_fails) { EXPECT_THROWS(Rules::load(source_path("tests/cases/cellgen/none.rules"))); }
TEST(rules, unknown_key_fails) { EXPECT_THROWS(kit_rules()["no_such_rule"]); }

TEST(rules, schematic_reads_devices_and_continuations) {
    auto s = load_subckt(source_path("tests/cases/cellgen/inverter.spice"), "inv");
    EXPECT(s.ports.size() == 4);
    EXPECT(s.devices.size() == 2);
    EXPECT(s.device("XM1").l == 130);
    EXPECT(s.device("XM1").w == 1120);
    EXPECT(s.device("XM1").kind == DeviceKind::LvP);
}

TEST(rules, schematic_missing_fails) { EXPECT_THROWS(load_subckt(source_path("tests/cases/cellgen/none.spice"), "inv")); }
TEST(rules, schematic_garbled_fails) { EXPECT_THROWS(load_subckt(source_path("tests/cases/cellgen/garbled.spice"), "inv")); }
TEST(rules, schematic_unknown_model_fails) {
    EXPECT_THROWS(load_subckt(source_path("tests/cases/cellgen/unknown_model.spice"), "inv"));
}
TEST(rules, schematic_wrong_cell_fails) {
    EXPECT_THROWS(load_subckt(source_path("tests/cases/cellgen/inverter.spice"), "nand"));
}
TEST(rules, schematic_fingers_in_netlist_fail) {
    EXPECT_THROWS(parse_subckt(".subckt c A\nX1 A A A A sg13_lv_nmos w=1u l=0.13u ng=2\n.ends\n", "t", "c"));
}

TEST(rules, recipe_reads_regions) {
    auto r = load_recipe(source_path("tests/cases/cellgen/inverter.place"));
    EXPECT(r.cell == "inv");
    EXPECT(r.regions.size() == 2);
    EXPECT(r.regions[0].gates_up);
    EXPECT(!r.regions[1].gates_up);
}

TEST(rules, recipe_missing_fails) { EXPECT_THROWS(load_recipe(source_path("tests/cases/cellgen/none.place"))); }
TEST(rules, recipe_garbled_fails) { EXPECT_THROWS(load_recipe(source_path("tests/cases/cellgen/garbled.place"))); }
TEST(rules, recipe_device_twice_fails) {
    EXPECT_THROWS(parse_recipe("cell c\nregion a lvn lower up X1\nregion b lvp lower down X1\n", "t"));
}
TEST(rules, recipe_bad_fingers_fail) {
    EXPECT_THROWS(parse_recipe("cell c\nregion a lvn lower up X1\nfingers X1 0\n", "t"));
}
