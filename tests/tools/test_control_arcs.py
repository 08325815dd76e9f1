import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
LIBERTY = ROOT / "lib" / "amvel_sg13g2_typ.lib"
VIEWS = ROOT / "verilog"
MUX = "amvel_lsmux2_1"
LATE_NS = 2.0
FIRST_NS = 10.0
SECOND_NS = FIRST_NS + LATE_NS
TOLERANCE_NS = 0.002
EVENT = re.compile(r"edge ([01xz]) (\d+\.\d+)")


# committed liberty and views

def require_cell(cell, liberty=LIBERTY):
    assert liberty.is_file(), f"{liberty} is missing"
    found = re.search(rf'^\s*cell\s*\(\s*"?{cell}"?\s*\)', liberty.read_text(), re.M)
    assert found, f"cell {cell} is not in {liberty}"


def committed_view(cell, views=VIEWS, liberty=LIBERTY):
    require_cell(cell, liberty)
    view = views / f"{cell}.v"
    assert view.is_file(), f"{view} is missing"
    return view


def specify_delays(view, pin, output="X"):
    found = re.findall(rf"^\s*\({pin} [+-]?=> {output}\) = \(([\d.]+), ([\d.]+)\);", view.read_text(), re.M)
    assert len(found) == 1, f"{len(found)} specify paths from {pin} to {output} in {view}"
    return tuple(float(value) for value in found[0])


# opensta

GATE_NETLIST = """module top (input a, input en, input enb, input en_mux, output x);
  amvel_lsgate_1 u0 (.A(a), .EN(en), .ENB(enb), .EN_MUX(en_mux), .X(x));
endmodule
"""

MUX_NETLIST = """module top (input a0, input a1, input s, input sn, output x);
  amvel_lsmux2_1 u0 (.A0(a0), .A1(a1), .S(s), .SN(sn), .X(x));
endmodule
"""


def sta_path(tmp_path, netlist, delays):
    (tmp_path / "top.v").write_text(netlist)
    lines = [f"read_liberty {LIBERTY}", f"read_verilog {tmp_path / 'top.v'}", "link_design top",
             "create_clock -name vclk -period 20"]
    for port, delay in delays.items():
        lines.append(f"set_input_delay -clock vclk {delay} [get_ports {port}]")
    lines += ["set_output_delay -clock vclk 0 [get_ports x]",
              "report_checks -to [get_ports x] -path_delay max -format full", "exit"]
    (tmp_path / "run.tcl").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "run.tcl")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return parse_path(result.stdout)


def parse_path(report):
    start = re.search(r"^Startpoint: (\S+)", report, re.M)
    arrival = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", report, re.M)
    if not start or not arrival:
        raise ValueError("no path in the OpenSTA report")
    return start.group(1), float(arrival.group(1))


def late_input(ports, late):
    delays = dict.fromkeys(ports, 0)
    delays[late] = LATE_NS
    return delays


@pytest.mark.parametrize("late", ["enb", "en", "en_mux"])
def test_late_control_sets_the_arrival_at_x(tmp_path, late):
    require_cell("amvel_lsgate_1")
    start, arrival = sta_path(tmp_path, GATE_NETLIST, late_input(["a", "en", "enb", "en_mux"], late))
    assert start == late
    assert arrival > LATE_NS


@pytest.mark.parametrize("late", ["sn", "s", "a0", "a1"])
def test_late_mux_input_sets_the_arrival_at_x(tmp_path, late):
    require_cell(MUX)
    start, arrival = sta_path(tmp_path, MUX_NETLIST, late_input(["a0", "a1", "s", "sn"], late))
    assert start == late
    assert arrival > LATE_NS


def test_report_without_a_path_fails():
    with pytest.raises(ValueError):
        parse_path("No paths found.\n")


def test_report_without_an_arrival_fails():
    with pytest.raises(ValueError):
        parse_path("Startpoint: sn (input port clocked by vclk)\n")


def test_cell_missing_from_the_liberty_fails():
    with pytest.raises(AssertionError, match=f"cell {MUX} is not in"):
        require_cell(MUX, CASES / "liberty_typ.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(AssertionError, match="is missing"):
        require_cell(MUX, tmp_path / "none.lib")


def test_missing_view_fails(tmp_path):
    with pytest.raises(AssertionError, match="amvel_lsconv_1.v is missing"):
        committed_view("amvel_lsconv_1", views=tmp_path, liberty=CASES / "liberty_typ.lib")


def test_view_without_the_path_fails():
    with pytest.raises(AssertionError, match="0 specify paths from SN to X"):
        specify_delays(CASES / "verilog_case_gate.v", "SN")


# icarus verilog

def bench(cell, levels, first, second):
    registers = ", ".join(f"{pin.lower()} = {level}" for pin, level in levels.items())
    ports = ", ".join(f".{pin}({pin.lower()})" for pin in levels)
    return (
        "`timescale 1ns/1ps\n"
        "module bench;\n"
        f"  reg {registers};\n"
        "  wire x;\n"
        f"  {cell} u0 ({ports}, .X(x));\n"
        '  always @(x) $display("edge %b %0.4f", x, $realtime);\n'
        "  initial begin\n"
        f"    #{FIRST_NS:g} {first}\n"
        f"    #{LATE_NS:g} {second}\n"
        "    #10 $finish;\n"
        "  end\n"
        "endmodule\n")


def simulate(tmp_path, view, text):
    (tmp_path / "bench.v").write_text(text)
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "sim"), str(view),
                               str(tmp_path / "bench.v")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return parse_events(result.stdout)


def parse_events(output):
    events = []
    for line in output.splitlines():
        if not line.startswith("edge"):
            continue
        match = EVENT.fullmatch(line)
        if not match:
            raise ValueError(f"event line not understood: {line!r}")
        events.append((match.group(1), float(match.group(2))))
    if not events:
        raise ValueError("the simulation printed no event of X")
    return events


def expected_switch(first_delays, second_delays, before, after):
    # a path delay to x is the delay of the edge leaving the old level (1 to x takes the fall
    # delay, 0 to x the rise delay), as IEEE 1364 expands a two-value path delay
    unknown = FIRST_NS + (first_delays[1] if before == "1" else first_delays[0])
    settled = SECOND_NS + (second_delays[0] if after == "1" else second_delays[1])
    return [("x", unknown), (after, settled)]


def mismatches(events, settled, expected):
    problems = []
    held = [value for value, time in events if time < FIRST_NS]
    if not held or held[-1] != settled:
        problems.append(f"X is {held[-1] if held else 'never driven'} before {FIRST_NS:g} ns, expected {settled}")
    later = [(value, time) for value, time in events if time >= FIRST_NS]
    matched = len(later) == len(expected) and all(
        value == want and abs(time - when) <= TOLERANCE_NS for (value, time), (want, when) in zip(later, expected))
    if not matched:
        problems.append(f"X after {FIRST_NS:g} ns: {later}, expected {expected}")
    return problems


# amvel_lsgate_1

GATE_ORDERS = {
    "enb_late": ("en = 0; en_mux = 0;", "enb = 1;"),
    "enb_early": ("enb = 1;", "en = 0; en_mux = 0;"),
}


@pytest.mark.parametrize("order", sorted(GATE_ORDERS))
def test_x_falls_only_after_the_later_control(tmp_path, order):
    # gated with A low, X is 1; enabled again, X falls to A, after the control that comes last
    view = committed_view("amvel_lsgate_1")
    first, second = GATE_ORDERS[order]
    levels = {"A": 0, "EN": 1, "ENB": 0, "EN_MUX": 1}
    events = simulate(tmp_path, view, bench("amvel_lsgate_1", levels, first, second))
    late_pin = "ENB" if order == "enb_late" else "EN"
    falls = [time for value, time in events if value == "0"]
    assert falls, events
    assert falls[0] == pytest.approx(SECOND_NS + specify_delays(view, late_pin)[1], abs=TOLERANCE_NS)
    assert all(value != "0" for value, time in events if time < SECOND_NS)


# amvel_lsmux2_1

def mux_switch(tmp_path, view, start, late, data):
    select = 0 if start == "a0" else 1
    levels = {"A0": data[0], "A1": data[1], "S": select, "SN": 1 - select}
    early = "SN" if late == "S" else "S"
    first = f"{early.lower()} = {1 - levels[early]};"
    second = f"{late.lower()} = {1 - levels[late]};"
    return simulate(tmp_path, view, bench(MUX, levels, first, second)), early


def mux_view_of(tmp_path, model):
    # the case models take the specify block of the committed view, at its own slew and load
    committed = committed_view(MUX)
    header = committed.read_text().splitlines()[0]
    slew = re.search(r"--slew (\S+)", header)
    load = re.search(r"--load (\S+)", header)
    assert slew and load, f"{committed}: no --slew and --load in the first line"
    view = tmp_path / f"{MUX}.v"
    result = subprocess.run([sys.executable, "scripts/verilog_views.py", "--liberty", str(LIBERTY), "--cell", MUX,
                             "--model", str(model), "--slew", slew.group(1), "--load", load.group(1),
                             "--out", str(view)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return view


SWITCHES = [(start, late, data) for start in ("a0", "a1") for late in ("SN", "S") for data in ((1, 0), (0, 1))]
HOLDS = [(start, late, data) for start in ("a0", "a1") for late in ("SN", "S") for data in ((1, 1), (0, 0))]


def case_id(case):
    start, late, data = case
    return f"from_{start}-{late.lower()}_late-a0_{data[0]}_a1_{data[1]}"


@pytest.mark.parametrize("start, late, data", SWITCHES, ids=map(case_id, SWITCHES))
def test_mux_x_changes_only_after_the_later_select(tmp_path, start, late, data):
    view = committed_view(MUX)
    events, early = mux_switch(tmp_path, view, start, late, data)
    before, after = (str(data[0]), str(data[1])) if start == "a0" else (str(data[1]), str(data[0]))
    expected = expected_switch(specify_delays(view, early), specify_delays(view, late), before, after)
    assert not mismatches(events, before, expected)
    unknown = [time for value, time in events if value == "x" and time >= FIRST_NS]
    assert unknown and FIRST_NS < unknown[0] < SECOND_NS, events


@pytest.mark.parametrize("start, late, data", HOLDS, ids=map(case_id, HOLDS))
def test_mux_x_holds_with_equal_data(tmp_path, start, late, data):
    events, _ = mux_switch(tmp_path, committed_view(MUX), start, late, data)
    assert not mismatches(events, str(data[0]), [])


def test_select_only_model_moves_x_before_the_late_sn(tmp_path):
    view = mux_view_of(tmp_path, CASES / "verilog_mux_select_only.v")
    events, early = mux_switch(tmp_path, view, "a0", "SN", (1, 0))
    expected = expected_switch(specify_delays(view, early), specify_delays(view, "SN"), "1", "0")
    assert mismatches(events, "1", expected)
    assert any(value == "0" and FIRST_NS <= time < SECOND_NS for value, time in events), events


def test_select_pair_model_pulses_with_equal_data(tmp_path):
    view = mux_view_of(tmp_path, CASES / "verilog_mux_select_pair.v")
    events, _ = mux_switch(tmp_path, view, "a0", "S", (1, 1))
    assert mismatches(events, "1", [])
    assert [value for value, time in events if time >= FIRST_NS] == ["0", "1"], events


# the event check itself

DELAYS = (0.7, 0.5)
SETTLED = [("1", 0.4)]
SWITCH = expected_switch(DELAYS, DELAYS, "1", "0")


def test_expected_switch_takes_the_leaving_edge():
    assert SWITCH == [("x", pytest.approx(10.5)), ("0", pytest.approx(12.5))]
    assert expected_switch((0.7, 0.5), (0.9, 0.3), "0", "1") == [("x", pytest.approx(10.7)), ("1", pytest.approx(12.9))]


@pytest.mark.parametrize("shift, fails", [
    (TOLERANCE_NS - 0.001, False),
    (TOLERANCE_NS + 0.001, True),
    (-TOLERANCE_NS + 0.001, False),
    (-TOLERANCE_NS - 0.001, True),
])
def test_event_time_limit(shift, fails):
    events = SETTLED + [SWITCH[0], (SWITCH[1][0], SWITCH[1][1] + shift)]
    assert bool(mismatches(events, "1", SWITCH)) == fails


@pytest.mark.parametrize("events", [
    SETTLED + [("0", 10.5)],
    SETTLED + [("x", 10.5), ("0", 10.9), ("0", 12.5)],
    SETTLED + [("0", 12.5)],
    SETTLED + [("x", 10.5)],
    SETTLED + [("0", 12.5), ("x", 10.5)],
    SETTLED + [("x", 10.5), ("1", 12.5)],
    [("0", 0.4)] + SWITCH,
    [("1", 10.0)] + SWITCH,
], ids=["early_change", "extra_event", "no_x", "stays_x", "swapped", "wrong_level", "wrong_start",
        "no_settled_level"])
def test_wrong_events_fail(events):
    assert mismatches(events, "1", SWITCH)


def test_pulse_fails_the_hold_check():
    assert not mismatches(SETTLED, "1", [])
    assert mismatches(SETTLED + [("0", 10.5), ("1", 12.7)], "1", [])
    assert mismatches(SETTLED + [("x", 10.5), ("1", 12.7)], "1", [])


@pytest.mark.parametrize("output", [
    "",
    "$finish called at 22000 (1ps)\n",
    "edge 1 0.3970\nedge q 10.5560\n",
    "edge 1 0.3970\nedge 0\n",
], ids=["empty", "no_event", "unknown_level", "no_time"])
def test_garbled_simulation_output_fails(output):
    with pytest.raises(ValueError):
        parse_events(output)
