#include <gtest/gtest.h>

#include "common.hpp"
#include "netlist.hpp"
#include "recipe.hpp"
#include "rules.hpp"

using namespace cellgen;

TEST(rules, reads_values_and_areas) {
    auto r = Rules::parse("m1_space 0.18 M1.b 5.16\nm1_area 0.09 M1.d 5.16\n", "t");
    EXPECT_TRUE(r["m1_space"] == 180);
    EXPECT_TRUE(r["m1_area"] == 90000);
    EXPECT_TRUE(r.entry("m1_space").rule == "M1.b");
}

TEST(rules, kit_file_cites_every_value) {
    auto r = kit_rules();
    EXPECT_TRUE(r["nwell_space_diff_net"] == 1800);
    EXPECT_TRUE(r.entry("nwell_space_diff_net").section == "5.1");
}

TEST(rules, missing_field_fails) { EXPECT_THROW(Rules::parse("m1_space 0.18 M1.b\n", "t"), cellgen::Error); }
TEST(rules, garbled_value_fails) { EXPECT_THROW(Rules::parse("m1_space zero M1.b 5.16\n", "t"), cellgen::Error); }
TEST(rules, off_grid_value_fails) { EXPECT_THROW(Rules::parse("m1_space 0.1801 M1.b 5.16\n", "t"), cellgen::Error); }
TEST(rules, duplicate_fails) { EXPECT_THROW(Rules::parse("a 1 x 1\na 2 x 1\n", "t"), cellgen::Error); }
TEST(rules, empty_fails) { EXPECT_THROW(Rules::parse("# nothing\n", "t"), cellgen::Error); }
TEST(rules, missing_file_fails) { EXPECT_THROW(Rules::load(source_path("tests/cases/cellgen/none.rules")), cellgen::Error); }
TEST(rules, unknown_key_fails) { EXPECT_THROW(kit_rules()["no_such_rule"], cellgen::Error); }

TEST(rules, schematic_reads_devices_and_continuations) {
    auto s = load_subckt(source_path("tests/cases/cellgen/inverter.spice"), "inv");
    EXPECT_TRUE(s.ports.size() == 4);
    EXPECT_TRUE(s.devices.size() == 2);
    EXPECT_TRUE(s.device("XM1").l == 130);
    EXPECT_TRUE(s.device("XM1").w == 1120);
    EXPECT_TRUE(s.device("XM1").kind == DeviceKind::LvP);
}

TEST(rules, schematic_missing_fails) { EXPECT_THROW(load_subckt(source_path("tests/cases/cellgen/none.spice"), "inv"), cellgen::Error); }
TEST(rules, schematic_garbled_fails) { EXPECT_THROW(load_subckt(source_path("tests/cases/cellgen/garbled.spice"), "inv"), cellgen::Error); }
TEST(rules, schematic_unknown_model_fails) {
    EXPECT_THROW(load_subckt(source_path("tests/cases/cellgen/unknown_model.spice"), "inv"), cellgen::Error);
}
TEST(rules, schematic_wrong_cell_fails) {
    EXPECT_THROW(load_subckt(source_path("tests/cases/cellgen/inverter.spice"), "nand"), cellgen::Error);
}
TEST(rules, schematic_fingers_in_netlist_fail) {
    EXPECT_THROW(parse_subckt(".subckt c A\nX1 A A A A sg13_lv_nmos w=1u l=0.13u ng=2\n.ends\n", "t", "c"), cellgen::Error);
}

TEST(rules, recipe_reads_regions) {
    auto r = load_recipe(source_path("tests/cases/cellgen/inverter.place"));
    EXPECT_TRUE(r.cell == "inv");
    EXPECT_TRUE(r.regions.size() == 2);
    EXPECT_TRUE(r.regions[0].gates_up);
    EXPECT_TRUE(!r.regions[1].gates_up);
}

TEST(rules, recipe_missing_fails) { EXPECT_THROW(load_recipe(source_path("tests/cases/cellgen/none.place")), cellgen::Error); }
TEST(rules, recipe_garbled_fails) { EXPECT_THROW(load_recipe(source_path("tests/cases/cellgen/garbled.place")), cellgen::Error); }
TEST(rules, recipe_device_twice_fails) {
    EXPECT_THROW(parse_recipe("cell c\nregion a lvn lower up X1\nregion b lvp lower down X1\n", "t"), cellgen::Error);
}
TEST(rules, recipe_bad_fingers_fail) {
    EXPECT_THROW(parse_recipe("cell c\nregion a lvn lower up X1\nfingers X1 0\n", "t"), cellgen::Error);
}

TEST(rules, schematic_flattens_included_subcircuits) {
    auto s = load_subckt(source_path("tests/cases/cellgen/with_core.spice"), "buf");
    EXPECT_EQ(s.devices.size(), 6u);
    EXPECT_EQ(s.device("Xfirst/XM1").gate, "A");
    EXPECT_EQ(s.device("Xfirst/XM1").drain, "MID");
    EXPECT_EQ(s.device("Xfirst/XM1").source, "Xfirst/FOOT");
    EXPECT_EQ(s.device("Xsecond/XM3").drain, "Xsecond/FOOT");
    EXPECT_EQ(s.device("Xsecond/XM2").gate, "MID");
    EXPECT_EQ(s.device("Xsecond/XM2").drain, "Y");
    EXPECT_EQ(s.device("Xsecond/XM2").source, "VDD");
}

TEST(rules, schematic_instance_with_wrong_ports_fails) {
    EXPECT_THROW(load_subckt(source_path("tests/cases/cellgen/wrong_ports.spice"), "buf"), cellgen::Error);
}

TEST(rules, schematic_missing_include_fails) {
    EXPECT_THROW(load_subckt(source_path("tests/cases/cellgen/missing_include.spice"), "buf"), cellgen::Error);
}

TEST(rules, schematic_unknown_subcircuit_fails) {
    EXPECT_THROW(parse_subckt(".subckt c A Y\nX1 A Y nostage\n.ends\n", "t", "c"), cellgen::Error);
}

TEST(rules, recipe_start_and_passes) {
    auto r = parse_recipe("cell c\nregion a hvp upper down X1\nstart a 8300\npasses 16\n", "t");
    EXPECT_TRUE(r.regions[0].start == 8300);
    EXPECT_TRUE(r.passes == 16);
    EXPECT_TRUE(parse_recipe("cell c\nregion a hvp upper down X1\n", "t").passes == 8);
}
TEST(rules, recipe_start_of_an_unknown_region_fails) {
    EXPECT_THROW(parse_recipe("cell c\nregion a hvp upper down X1\nstart b 8300\n", "t"), cellgen::Error);
}
TEST(rules, recipe_start_of_a_core_supply_region_fails) {
    EXPECT_THROW(parse_recipe("cell c\nregion a lvn lower up X1\nstart a 8300\n", "t"), cellgen::Error);
}
TEST(rules, recipe_garbled_start_fails) {
    EXPECT_THROW(parse_recipe("cell c\nregion a hvp upper down X1\nstart a 8.3um\n", "t"), cellgen::Error);
}
TEST(rules, recipe_passes_past_the_limits_fail) {
    EXPECT_NO_THROW(parse_recipe("cell c\nregion a hvp upper down X1\npasses 64\n", "t"));
    EXPECT_THROW(parse_recipe("cell c\nregion a hvp upper down X1\npasses 65\n", "t"), cellgen::Error);
    EXPECT_THROW(parse_recipe("cell c\nregion a hvp upper down X1\npasses 0\n", "t"), cellgen::Error);
}

TEST(rules, recipe_reads_the_side_of_the_island) {
    auto r = parse_recipe("cell c\nregion a hvn upper-left up X1\nregion b hvn upper-right down X2\n"
                          "region c hvn lower up X3\njog a\n", "t");
    EXPECT_TRUE(r.regions[0].upper && r.regions[0].side == Side::Left && r.regions[0].jog);
    EXPECT_TRUE(r.regions[1].upper && r.regions[1].side == Side::Right && !r.regions[1].jog);
    EXPECT_TRUE(!r.regions[2].upper && r.regions[2].side == Side::None);
}

TEST(rules, recipe_hvn_in_the_upper_row_without_a_side_fails) {
    EXPECT_THROW(parse_recipe("cell c\nregion a hvn upper up X1\n", "t"), cellgen::Error);
}

TEST(rules, recipe_side_of_the_island_for_other_kinds_fails) {
    for (const char* kind : {"hvp", "lvn", "lvp"})
        EXPECT_THROW(parse_recipe(std::string("cell c\nregion a ") + kind + " upper-left up X1\n", "t"), cellgen::Error);
    EXPECT_THROW(parse_recipe("cell c\nregion a hvn upper-middle up X1\n", "t"), cellgen::Error);
}

TEST(rules, recipe_jog_of_an_unknown_region_fails) {
    EXPECT_THROW(parse_recipe("cell c\nregion a hvn lower up X1\njog b\n", "t"), cellgen::Error);
    EXPECT_THROW(parse_recipe("cell c\nregion a hvn lower up X1\njog\n", "t"), cellgen::Error);
}

namespace {

const char* kSized =
    ".subckt core A Y VDDH VSS wp=0.3u lp=0.8u\n"
    "XP Y A VDDH VDDH sg13_hv_pmos w={wp} l={lp}\n"
    "XN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
    ".ends\n";

}  // namespace

TEST(rules, schematic_parameters_take_their_defaults_and_the_instance_values) {
    auto s = parse_subckt(std::string(kSized) + ".subckt two A B Y Z VDDH VSS\nXa A Y VDDH VSS core\n"
                                                "Xb B Z VDDH VSS core wp=0.4u\n.ends\n", "t", "two");
    EXPECT_TRUE(s.device("Xa/XP").w == 300 && s.device("Xa/XP").l == 800);
    EXPECT_TRUE(s.device("Xb/XP").w == 400 && s.device("Xb/XP").l == 800);
    // a value may name a parameter of the enclosing subcircuit
    auto nested = parse_subckt(std::string(kSized) + ".subckt mid A Y VDDH VSS w=0.5u\nXc A Y VDDH VSS core wp={w}\n"
                                                     ".ends\n", "t", "mid");
    EXPECT_TRUE(nested.device("Xc/XP").w == 500);
}

TEST(rules, schematic_unknown_or_garbled_parameters_fail) {
    // an instance value for a parameter the subcircuit lacks
    EXPECT_THROW(parse_subckt(std::string(kSized) + ".subckt t A Y VDDH VSS\nXa A Y VDDH VSS core wq=1u\n.ends\n", "t", "t"),
                 cellgen::Error);
    // a device naming a parameter nobody gives
    EXPECT_THROW(parse_subckt(".subckt t A Y VSS\nXN Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u\n.ends\n", "t", "t"), cellgen::Error);
    // an expression is not read
    EXPECT_THROW(parse_subckt(".subckt t A Y VSS w=1u\nXN Y A VSS VSS sg13_hv_nmos w={w*2} l=0.45u\n.ends\n", "t", "t"),
                 cellgen::Error);
    EXPECT_THROW(parse_subckt(".subckt t A Y VSS w=1u\nXN Y A VSS VSS sg13_hv_nmos w={w l=0.45u\n.ends\n", "t", "t"), cellgen::Error);
    // a port after the parameters, a default given twice, an empty default
    EXPECT_THROW(parse_subckt(".subckt t A w=1u Y\nXN Y A Y Y sg13_hv_nmos w=1u l=0.45u\n.ends\n", "t", "t"), cellgen::Error);
    EXPECT_THROW(parse_subckt(".subckt t A Y w=1u w=2u\nXN Y A Y Y sg13_hv_nmos w=1u l=0.45u\n.ends\n", "t", "t"), cellgen::Error);
    EXPECT_THROW(parse_subckt(".subckt t A Y w=\nXN Y A Y Y sg13_hv_nmos w=1u l=0.45u\n.ends\n", "t", "t"), cellgen::Error);
}

TEST(rules, the_mux_cores_take_their_own_pull_up_sizes) {
    auto gate = load_subckt(source_path("cells/amvel_lsgate_1/amvel_lsgate_1.spice"), "amvel_lsgate_1");
    auto mux = load_subckt(source_path("cells/amvel_lsmux2_1/amvel_lsmux2_1.spice"), "amvel_lsmux2_1");
    EXPECT_TRUE(gate.device("Xcore/XT5").w == 300);
    for (const char* core : {"Xcore0", "Xcore1"}) EXPECT_TRUE(mux.device(std::string(core) + "/XT5").w == 360);
}

TEST(rules, recipe_reads_contact_inner) {
    EXPECT_TRUE(parse_recipe("cell c\nregion a hvn lower up X1\ncontact-inner\n", "t").contact_inner);
    EXPECT_TRUE(!parse_recipe("cell c\nregion a hvn lower up X1\n", "t").contact_inner);
    EXPECT_THROW(parse_recipe("cell c\nregion a hvn lower up X1\ncontact-inner yes\n", "t"), cellgen::Error);
}
