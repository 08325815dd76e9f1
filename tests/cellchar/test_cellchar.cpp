#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>

#include <unistd.h>

#include "characterise.hpp"
#include "deck.hpp"
#include "desc.hpp"
#include "error.hpp"
#include "expr.hpp"
#include "liberty.hpp"
#include "measure.hpp"
#include "plan.hpp"
#include "run.hpp"

using namespace cellchar;
namespace fs = std::filesystem;

namespace {

std::string source_path(const std::string& relative) { return std::string(SOURCE_DIR) + "/" + relative; }
std::string case_path(const std::string& name) { return source_path("tests/cases/cellchar/" + name); }

Library case_library() { return load_library(case_path("library.toml")); }

fs::path scratch(const std::string& name) {
    fs::path folder = fs::temp_directory_path() / ("cellchar_test_" + std::to_string(::getpid())) / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

Point point(double delay, double slew, bool rises) {
    Point p;
    p.delay_ns = delay;
    p.slew_ns = slew;
    p.output_rises = rises;
    p.energy_pj["VDD"] = delay / 10;
    return p;
}

// the case inverter at typ, with everything a deck needs
struct Inverter {
    Library library = case_library();
    Cell cell = load_cell(case_path("inv.char.toml"), library);
    Corner corner{"typ", "tt", 1.2, 25, {{"vddh", 3.3}}};
    CornerSetup setup{library, cell, corner, {"A", "Y", "VDD", "VSS"}, case_path("case_inv.spice"), "/kit"};
};

Case lone_case(const std::string& id, bool side) {
    Case c;
    c.id = id;
    c.switching = {"A"};
    c.before = {{"A", false}, {"B", side}};
    c.after = {{"A", true}, {"B", side}};
    c.output = "X";
    c.output_rises = true;
    return c;
}

}  // namespace

// settling

TEST(settle, just_inside_one_percent) { EXPECT_TRUE(settled(3.3 * 0.9901, 3.3, 3.3, 0.01)); }
TEST(settle, just_past_one_percent) { EXPECT_FALSE(settled(3.3 * 0.9899, 3.3, 3.3, 0.01)); }
TEST(settle, low_rail_just_past) {
    EXPECT_TRUE(settled(0.0329, 0.0, 3.3, 0.01));
    EXPECT_FALSE(settled(0.0331, 0.0, 3.3, 0.01));
}

// slowest side state

TEST(slowest, unequal_in_both_orders) {
    EXPECT_EQ(slowest({0.3, 0.7}), 1u);
    EXPECT_EQ(slowest({0.7, 0.3}), 0u);
    EXPECT_EQ(slowest({0.2, 0.9, 0.4}), 1u);
    EXPECT_THROW(slowest({}), Error);
}

TEST(slowest, arc_takes_the_slower_side_state_at_each_point) {
    Sweep quick{lone_case("X_00_A", false), {point(0.10, 0.05, true), point(0.40, 0.06, true)}};
    Sweep late{lone_case("X_01_A", true), {point(0.20, 0.07, true), point(0.30, 0.08, true)}};
    for (const auto& order : {std::vector<Sweep>{quick, late}, std::vector<Sweep>{late, quick}}) {
        Arc arc = build_arc(order, "A", "X", {"VDD"}, 0);
        ASSERT_TRUE(arc.rise);
        EXPECT_FALSE(arc.fall);
        EXPECT_DOUBLE_EQ(arc.cell_rise[0], 0.20);
        EXPECT_DOUBLE_EQ(arc.cell_rise[1], 0.40);
        // the slew and the energy come from the same side state as the delay
        EXPECT_DOUBLE_EQ(arc.rise_transition[0], 0.07);
        EXPECT_DOUBLE_EQ(arc.rise_transition[1], 0.06);
        EXPECT_DOUBLE_EQ(arc.rise_energy.at("VDD")[1], 0.04);
    }
}

// senses of a group switch, as in the gated translator

TEST(sense, group_members_get_opposite_senses_from_one_switch) {
    Library library = case_library();
    Cell cell = load_cell(case_path("gate.char.toml"), library);
    auto cases = plan_cases(cell);
    std::vector<Sweep> sweeps;
    for (const auto& c : cases) sweeps.push_back({c, {point(0.5, 0.1, c.output_rises)}});
    EXPECT_EQ(sense_of(sweeps, "A", "X", 0), "positive_unate");
    EXPECT_EQ(sense_of(sweeps, "EN", "X", 0), "positive_unate");
    EXPECT_EQ(sense_of(sweeps, "EN_MUX", "X", 0), "positive_unate");
    EXPECT_EQ(sense_of(sweeps, "ENB", "X", 0), "negative_unate");
}

TEST(sense, simulated_direction_wins_over_the_function) {
    Sweep rising{lone_case("X_00_A", false), {point(0.1, 0.1, true)}};
    Sweep falling{lone_case("X_01_A", true), {point(0.1, 0.1, false)}};
    EXPECT_EQ(sense_of({rising}, "A", "X", 0), "positive_unate");
    EXPECT_EQ(sense_of({falling}, "A", "X", 0), "negative_unate");
    EXPECT_EQ(sense_of({rising, falling}, "A", "X", 0), "non_unate");
    EXPECT_EQ(sense_of({falling, rising}, "A", "X", 0), "non_unate");
    EXPECT_THROW(sense_of({rising}, "B", "X", 0), Error);
}

// planning

TEST(plan, group_switch_is_simulated_once) {
    Cell cell = load_cell(case_path("gate.char.toml"), case_library());
    auto cases = plan_cases(cell);
    size_t group = 0, data = 0;
    for (const auto& c : cases) {
        if (c.switching.size() == 3) ++group;
        if (c.switching == std::vector<std::string>{"A"}) ++data;
    }
    // A = 0 gives both output edges on the group switch; A = 1 moves nothing
    EXPECT_EQ(group, 2u);
    EXPECT_EQ(data, 2u);
    EXPECT_EQ(cases.size(), 4u);
    EXPECT_EQ(legal_states(cell).size(), 4u);
}

TEST(plan, expressions) {
    auto legal = Expr::parse("(EN ^ ENB) & !(EN ^ EN_MUX)");
    EXPECT_TRUE(legal.eval({{"EN", false}, {"ENB", true}, {"EN_MUX", false}}));
    EXPECT_FALSE(legal.eval({{"EN", true}, {"ENB", true}, {"EN_MUX", true}}));
    EXPECT_TRUE(Expr::parse("A B'").eval({{"A", true}, {"B", false}}));
    EXPECT_TRUE(Expr::parse("A + 0").eval({{"A", true}}));
    EXPECT_THROW(Expr::parse("(A & B"), Error);
    EXPECT_THROW(Expr::parse("A & "), Error);
    EXPECT_THROW(Expr::parse("A $ B"), Error);
    EXPECT_THROW(Expr::parse("A").eval({{"B", true}}), Error);
}

// descriptions

TEST(describe, corners_of_the_locked_limits) {
    auto corners = load_corners(source_path("signoff/amvel.limits.toml"));
    ASSERT_EQ(corners.size(), 5u);
    EXPECT_EQ(corners[3].name, "skew_sf");
    EXPECT_EQ(corners[3].process, "sf");
    EXPECT_DOUBLE_EQ(corners[3].voltage("vddh"), 3.6);
    EXPECT_THROW(corners[0].voltage("vnone"), Error);
}

TEST(describe, missing_and_garbled_files_fail) {
    EXPECT_THROW(load_library(case_path("none.toml")), Error);
    EXPECT_THROW(load_library(case_path("garbled.toml")), Error);
    EXPECT_THROW(load_library(case_path("falling_index.toml")), Error);
    EXPECT_THROW(load_corners(case_path("none.toml")), Error);
    EXPECT_THROW(load_cell(case_path("garbled.toml"), case_library()), Error);
}

// the case library with one line changed, written to a scratch folder

Library library_with(const std::string& key, const std::string& value) {
    std::string text = read_text(case_path("library.toml"));
    size_t at = text.find("\n" + key + " = ");
    if (at == std::string::npos) throw Error("the case library has no " + key);
    size_t end = text.find('\n', at + 1);
    text.replace(at + 1, end - at - 1, key + " = " + value);
    fs::path path = scratch("library_" + key) / "library.toml";
    std::ofstream(path) << text;
    return load_library(path.string());
}

TEST(describe, edge_share_bounds) {
    EXPECT_DOUBLE_EQ(library_with("edge_share", "0.5").edge_share, 0.5);
    EXPECT_THROW(library_with("edge_share", "0.5001"), Error);
    EXPECT_DOUBLE_EQ(library_with("edge_share", "0.0001").edge_share, 0.0001);
    EXPECT_THROW(library_with("edge_share", "0"), Error);
    EXPECT_THROW(library_with("edge_share", "\"five\""), Error);
}

TEST(describe, energy_step_bounds) {
    EXPECT_DOUBLE_EQ(library_with("energy_step_ps", "0.001").energy_step_ps, 0.001);
    EXPECT_THROW(library_with("energy_step_ps", "0"), Error);
    EXPECT_THROW(library_with("energy_step_ps", "-50"), Error);
}

TEST(describe, options_must_be_text) { EXPECT_THROW(library_with("options", "1"), Error); }

TEST(describe, ports_and_size) {
    auto ports = subckt_ports(case_path("case_inv.spice"), "case_inv");
    EXPECT_EQ(ports, (std::vector<std::string>{"A", "Y", "VDD", "VSS"}));
    EXPECT_THROW(subckt_ports(case_path("case_inv.spice"), "other"), Error);
    auto size = lef_size(case_path("case_inv.lef"), "case_inv");
    EXPECT_DOUBLE_EQ(size.first * size.second, 0.96 * 3.78);
    EXPECT_THROW(lef_size(case_path("case_inv.lef"), "other"), Error);
}

// decks and runs

TEST(deck, spiceinit_holds_one_thread) {
    std::string init = spiceinit(case_library(), "/kit");
    EXPECT_EQ(init.rfind("set num_threads=1\n", 0), 0u);
    EXPECT_NE(init.find("osdi /kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"), std::string::npos);
}

// the case library takes 5 % of the output slew, between 1 and 200 ps

TEST(deck, edge_ceiling_follows_the_output_slew) {
    Library library = case_library();
    EXPECT_DOUBLE_EQ(edge_step_ps(library, 0.087), 4.35);
    EXPECT_DOUBLE_EQ(edge_step_ps(library, 0.0201), 1.005);
    EXPECT_DOUBLE_EQ(edge_step_ps(library, 0.0199), 1.0);
    EXPECT_DOUBLE_EQ(edge_step_ps(library, 3.999), 199.95);
    EXPECT_DOUBLE_EQ(edge_step_ps(library, 4.001), 200.0);
}

TEST(deck, both_runs_of_a_point) {
    Inverter inverter;
    Case c{"Y_A", {"A"}, {{"A", false}}, {{"A", true}}, "Y", false};
    std::string deck = timing_deck(inverter.setup, c);
    EXPECT_NE(deck.find(".options trtol=1 chgtol=1e-17\n"), std::string::npos);
    EXPECT_NE(deck.find("tran 50p 20.18333333n 0 50p\n"), std::string::npos);
    EXPECT_NE(deck.find("tran $cc_ceiling 20.18333333n 0 $cc_ceiling\n"), std::string::npos);
    EXPECT_NE(deck.find("let cc_step = (cc_step + 1e-12 + abs(cc_step - 1e-12)) / 2\n"), std::string::npos);
    EXPECT_NE(deck.find("let cc_step = (cc_step + 200e-12 - abs(cc_step - 200e-12)) / 2\n"), std::string::npos);
    // the edge is timed in the second run, after the ceiling is set
    size_t ceiling = deck.find("set cc_ceiling");
    EXPECT_LT(deck.find("meas tran cc_edge"), ceiling);
    EXPECT_GT(deck.find("meas tran cc_delay"), ceiling);
    EXPECT_GT(deck.find("meas tran cc_slew"), ceiling);
    EXPECT_LT(deck.find("meas tran cc_q_vdd"), ceiling);
}

TEST(deck, settling_stop_waits_for_the_end_of_the_ramp) {
    Library library = case_library();
    Cell cell = load_cell(case_path("inv.char.toml"), library);
    Corner corner{"typ", "tt", 1.2, 25, {{"vddh", 3.3}}};
    CornerSetup setup{library, cell, corner, {"A", "Y", "VDD", "VSS"}, case_path("case_inv.spice"), "/kit"};
    Case c{"Y_A", {"A"}, {{"A", false}}, {{"A", true}}, "Y", false};
    std::string deck = timing_deck(setup, c);
    // the case library's slews are 0.05 and 0.2 ns, so the ramps end 0.05 / 0.6 and 0.2 / 0.6 ns
    // after the edge starts at 0.1 ns
    size_t first = deck.find("stop when v(y) < ");
    size_t last = deck.rfind("stop when v(y) < ");
    ASSERT_NE(first, std::string::npos);
    EXPECT_EQ(deck.substr(first, deck.find('\n', first) - first), "stop when v(y) < 0.012 when time > 0.1833333333n");
    EXPECT_EQ(deck.substr(last, deck.find('\n', last) - last), "stop when v(y) < 0.012 when time > 0.4333333333n");
}

TEST(deck, unknown_process_fails) {
    Library library = case_library();
    Cell cell = load_cell(case_path("inv.char.toml"), library);
    Corner corner{"odd", "fs", 1.2, 25, {{"vddh", 3.3}}};
    CornerSetup setup{library, cell, corner, {"A", "Y", "VDD", "VSS"}, case_path("case_inv.spice"), "/kit"};
    EXPECT_THROW(model_lines(setup), Error);
}

TEST(run, missing_deck_fails_with_its_message) {
    fs::path folder = scratch("missing");
    try {
        run_one(folder.string(), "case_inv A at typ", "ngspice");
        FAIL() << "no error";
    } catch (const Error& e) {
        EXPECT_NE(std::string(e.what()).find("case_inv A at typ: no deck"), std::string::npos) << e.what();
    }
}

TEST(run, ngspice_failure_fails_with_its_message) {
    fs::path folder = scratch("broken");
    write_job({"case_inv A at typ", folder.string(), "broken deck\n.include /nowhere/none.spice\n.tran 1p 1n\n.end\n",
               "set num_threads=1\n"});
    try {
        run_one(folder.string(), "case_inv A at typ", "ngspice");
        FAIL() << "no error";
    } catch (const Error& e) {
        EXPECT_NE(std::string(e.what()).find("case_inv A at typ: ngspice"), std::string::npos) << e.what();
    }
}

TEST(run, worker_count_must_be_positive) { EXPECT_THROW(run_jobs({}, 0, "ngspice"), Error); }

// reading ngspice's output

TEST(measure, readings_in_any_order_of_names) {
    std::string log = "noise\ncellchar point 0 0\nb = 2\na = 1.5e-10\ncellchar point 0 1\na = 3\nb = 4\n";
    auto readings = parse_session(log, {"a", "b"}, 1, 2, "case");
    ASSERT_EQ(readings.size(), 2u);
    EXPECT_DOUBLE_EQ(readings[0].values.at("a"), 1.5e-10);
    EXPECT_DOUBLE_EQ(readings[1].values.at("b"), 4);
}

TEST(measure, garbled_line_fails) {
    std::string log = "cellchar point 0 0\na = 1.5e-10x\nb = 2\n";
    try {
        parse_session(log, {"a", "b"}, 1, 1, "case_inv A at typ");
        FAIL() << "no error";
    } catch (const Error& e) {
        EXPECT_NE(std::string(e.what()).find("case_inv A at typ, slew 0 load 0: cannot read a"), std::string::npos)
            << e.what();
    }
}

TEST(measure, missing_measurement_and_point_fail) {
    EXPECT_THROW(parse_session("cellchar point 0 0\na = 1\n", {"a", "b"}, 1, 1, "case"), Error);
    EXPECT_THROW(parse_session("cellchar point 0 0\na = 1\nb = 2\n", {"a", "b"}, 1, 2, "case"), Error);
    EXPECT_THROW(parse_session("cellchar point 0 5\na = 1\nb = 2\n", {"a", "b"}, 1, 1, "case"), Error);
    EXPECT_THROW(parse_states("cellchar state 0\ni = nan\n", {"i"}, 1, "case"), Error);
}

TEST(measure, unsettled_output_names_the_point) {
    Inverter inverter;
    const CornerSetup& setup = inverter.setup;
    Case c;
    c.id = "Y_0_A";
    c.switching = {"A"};
    c.before = {{"A", false}};
    c.after = {{"A", true}};
    c.output = "Y";
    c.output_rises = false;
    Values values = {{"cc_delay", 2e-11}, {"cc_slew", 3e-11},   {"cc_tend", 1e-9},    {"cc_x0", 1.2},
                     {"cc_xend", 0.013},  {"cc_q_vdd", 0},     {"cc_i0_vdd", 0},     {"cc_q_vddh", 0},
                     {"cc_i0_vddh", 0},   {"cc_q_in_a", -1e-15}, {"cc_edge", 3e-11}, {"cc_step", 1.5e-12},
                     {"cc_tedge", 5e-10}, {"cc_xedge", 0.011}};
    EXPECT_THROW(read_point(setup, c, values, 0.002, 20.1, "case_inv Y_0_A at typ, slew 0.05 ns"), Error);
    values["cc_xend"] = 0.011;
    Point p = read_point(setup, c, values, 0.002, 20.1, "case");
    EXPECT_FALSE(p.output_rises);
    EXPECT_DOUBLE_EQ(p.delay_ns, 0.02);
    values["cc_tend"] = 20.1e-9;
    EXPECT_THROW(read_point(setup, c, values, 0.002, 20.1, "case"), Error);
}

// the second run of a point must settle too, and take the ceiling that cellchar expects

namespace {

// a falling output that settled in both runs, with a 30 ps edge and so a 1.5 ps ceiling
Values settled_fall() {
    return {{"cc_delay", 2e-11}, {"cc_slew", 3e-11},     {"cc_tend", 1e-9},   {"cc_x0", 1.2},
            {"cc_xend", 0.011},  {"cc_q_vdd", 0},       {"cc_i0_vdd", 0},    {"cc_q_vddh", 0},
            {"cc_i0_vddh", 0},   {"cc_q_in_a", -1e-15}, {"cc_edge", 3e-11},  {"cc_step", 1.5e-12},
            {"cc_tedge", 5e-10}, {"cc_xedge", 0.011}};
}

}  // namespace

TEST(measure, edge_run_must_settle) {
    Inverter inverter;
    Case c{"Y_0_A", {"A"}, {{"A", false}}, {{"A", true}}, "Y", false};
    Values values = settled_fall();
    values["cc_xedge"] = 0.0119;
    EXPECT_NO_THROW(read_point(inverter.setup, c, values, 0.002, 20.1, "case"));
    values["cc_xedge"] = 0.0121;
    EXPECT_THROW(read_point(inverter.setup, c, values, 0.002, 20.1, "case"), Error);
    values["cc_xedge"] = 0.011;
    values["cc_tedge"] = 20.1e-9;
    EXPECT_THROW(read_point(inverter.setup, c, values, 0.002, 20.1, "case"), Error);
}

TEST(measure, edge_ceiling_must_be_the_expected_one) {
    Inverter inverter;
    Case c{"Y_0_A", {"A"}, {{"A", false}}, {{"A", true}}, "Y", false};
    Values values = settled_fall();
    values["cc_edge"] = 1e-10;
    values["cc_step"] = 5e-12;
    EXPECT_NO_THROW(read_point(inverter.setup, c, values, 0.002, 20.1, "case"));
    // a ceiling of twice the share, and one left at the floor
    values["cc_step"] = 1e-11;
    EXPECT_THROW(read_point(inverter.setup, c, values, 0.002, 20.1, "case"), Error);
    values["cc_step"] = 1e-12;
    EXPECT_THROW(read_point(inverter.setup, c, values, 0.002, 20.1, "case"), Error);
}

// energy from the printed charges: 1 pC from 1.2 V over 1 ns less 1 uA of leakage, and less
// the 2 fF load charged to 1.2 V by the rising output

TEST(measure, energy_and_charge_by_hand) {
    Inverter inverter;
    const CornerSetup& setup = inverter.setup;
    Case c;
    c.switching = {"A"};
    c.before = {{"A", true}};
    c.after = {{"A", false}};
    c.output = "Y";
    c.output_rises = true;
    Values values = {{"cc_delay", 2e-11}, {"cc_slew", 3e-11},     {"cc_tend", 1e-9},    {"cc_x0", 0},
                     {"cc_xend", 1.2},    {"cc_q_vdd", -1e-12},   {"cc_i0_vdd", -1e-6}, {"cc_q_vddh", 0},
                     {"cc_i0_vddh", 0},   {"cc_q_in_a", 2.4e-15}, {"cc_edge", 3e-11},   {"cc_step", 1.5e-12},
                     {"cc_tedge", 5e-10}, {"cc_xedge", 1.2}};
    Point p = read_point(setup, c, values, 0.002, 20.1, "case");
    // 1.2 V x (1 pC - 1 uA x 1 ns) less 2 fF x 1.2 V squared
    EXPECT_NEAR(p.energy_pj.at("VDD"), 1.2 * (1e-12 - 1e-15) * 1e12 - 0.002 * 1.44, 1e-12);
    EXPECT_DOUBLE_EQ(p.energy_pj.at("VDDH"), 0);
    EXPECT_DOUBLE_EQ(p.charge_pc.at("A"), 2.4e-3);
}

// Liberty text

TEST(liberty, numbers) {
    EXPECT_EQ(format_number(0.123456789), "0.123457");
    EXPECT_EQ(format_number(0), "0");
    EXPECT_THROW(format_number(std::nan("")), Error);
}
