import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
LIBERTY = ROOT / "lib" / "amvel_sg13g2_typ.lib"
MODEL = ROOT / "verilog" / "amvel_lsgate_1.v"
LATE_NS = 2.0

NETLIST = """module top (input a, input en, input enb, input en_mux, output x);
  amvel_lsgate_1 u0 (.A(a), .EN(en), .ENB(enb), .EN_MUX(en_mux), .X(x));
endmodule
"""


def sta_path(tmp_path, delays):
    assert LIBERTY.is_file(), f"{LIBERTY} is missing"
    (tmp_path / "top.v").write_text(NETLIST)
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


@pytest.mark.parametrize("late", ["enb", "en", "en_mux"])
def test_late_control_sets_the_arrival_at_x(tmp_path, late):
    delays = {"a": 0, "en": 0, "enb": 0, "en_mux": 0}
    delays[late] = LATE_NS
    start, arrival = sta_path(tmp_path, delays)
    assert start == late
    assert arrival > LATE_NS


def test_report_without_a_path_fails():
    with pytest.raises(ValueError):
        parse_path("No paths found.\n")


BENCH = """`timescale 1ns/1ps
module bench;
  reg a = 0, en = 1, enb = 0, en_mux = 1;
  wire x;
  amvel_lsgate_1 u0 (.A(a), .EN(en), .ENB(enb), .EN_MUX(en_mux), .X(x));
  initial begin
    #10 ORDER_FIRST
    #2 ORDER_SECOND
    #10 $finish;
  end
  always @(x) $display("x %0d at %0t", x, $realtime);
endmodule
"""

ORDERS = {
    "enb_late": ("en = 0; en_mux = 0;", "enb = 1;"),
    "enb_early": ("enb = 1;", "en = 0; en_mux = 0;"),
}


def run_bench(tmp_path, order):
    assert MODEL.is_file(), f"{MODEL} is missing"
    first, second = ORDERS[order]
    (tmp_path / "bench.v").write_text(BENCH.replace("ORDER_FIRST", first).replace("ORDER_SECOND", second))
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "sim"), str(MODEL),
                               str(tmp_path / "bench.v")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    events = re.findall(r"^x (\S+) at (\d+)$", result.stdout, re.M)
    assert events, result.stdout
    return [(value, int(time) / 1000) for value, time in events]


def specify_fall(pin):
    text = MODEL.read_text()
    found = re.search(rf"\({pin} [+-]?=> X\) = \(([\d.]+), ([\d.]+)\)", text)
    assert found, f"no path from {pin} in {MODEL}"
    return float(found.group(2))


@pytest.mark.parametrize("order", sorted(ORDERS))
def test_x_falls_only_after_the_later_control(tmp_path, order):
    # gated with A low, X is 1; enabled again, X falls to A, after the control that comes last
    events = run_bench(tmp_path, order)
    late_pin = "ENB" if order == "enb_late" else "EN"
    falls = [time for value, time in events if value == "0"]
    assert falls, events
    assert falls[0] == pytest.approx(12 + specify_fall(late_pin), abs=0.002)
    assert all(value != "0" for value, time in events if time < 12)
