import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
DOMAINS = ROOT / "tools" / "domains" / "domains.py"
CASES = ROOT / "tests" / "cases"
AMVEL = ROOT / "lib" / "amvel_sg13g2_typ.lib"
KIT = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CUT = CASES / "domains_kit.lib"


def run(netlist, ports="domains_block.ports", liberty=(KIT_CUT, AMVEL)):
    command = [sys.executable, str(DOMAINS), "--netlist", str(CASES / netlist), "--top", "amvel_bridge",
               "--ports", str(CASES / ports), "--power-pin", "VDD"]
    for path in liberty:
        command += ["--liberty", str(path)]
    return subprocess.run(command, capture_output=True, text=True)


def test_kit_buffer_on_high_net_fails():
    result = run("domains_buf_on_high.v", liberty=(KIT, AMVEL))
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == [
        "u_shift (amvel_lsconv_1): VDD -> VDDH",
        "net n_high: driver u_shift/X in VDDH, load u_buf/A in VDD",
        "crossings = 1",
    ]


def test_crossing_through_level_shifter_passes():
    result = run("domains_crossing.v", liberty=(KIT, AMVEL))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == "u_shift (amvel_lsconv_1): VDD -> VDDH\ncrossings = 1\n"


def test_high_port_from_kit_flop_fails():
    result = run("domains_flop_to_high.v")
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == [
        "net qh: driver u_bank.r0/Q in VDD, load port qh in VDDH",
        "crossings = 0",
    ]


def test_crossing_through_unmarked_cell_fails():
    result = run("domains_crossing.v", liberty=(KIT_CUT, CASES / "domains_unmarked.lib"))
    assert result.returncode == 1, result.stderr
    assert "u_shift (amvel_lsconv_1) crosses domains, but the cell is neither" in result.stdout
    assert result.stdout.endswith("crossings = 1\n")


def test_tie_cell_carries_its_domain():
    result = run("domains_tie_on_high.v", "domains_tie_on_high.ports")
    assert result.returncode == 1, result.stderr
    assert "net qtie: driver t1/L_LO in VDD, load port qtie in VDDH" in result.stdout.splitlines()


def test_write_verilog_constructs_pass():
    result = run("domains_format.v", "domains_format.ports")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == "u_shift (amvel_lsconv_1): VDD -> VDDH\ncrossings = 1\n"


def reversed_instances(text):
    start = text.index(" sg13g2_dfrbp_1")
    end = text.index("endmodule")
    instances = re.findall(r" \S+ \S+ +\(.*?\);\n", text[start:end], re.S)
    assert "".join(instances) == text[start:end]
    return text[:start] + "".join(reversed(instances)) + text[end:]


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_two_crossings_in_either_order(order, tmp_path):
    netlist = CASES / "domains_two_crossings.v"
    if order == "reversed":
        netlist = tmp_path / "domains_two_crossings_reversed.v"
        netlist.write_text(reversed_instances((CASES / "domains_two_crossings.v").read_text()))
    result = run(netlist, "domains_two_crossings.ports")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        "u_gate (amvel_lsgate_1): VDD, VDDH -> VDDH",
        "u_shift (amvel_lsconv_1): VDD -> VDDH",
        "crossings = 2",
    ]


@pytest.mark.parametrize("netlist, ports, liberty, message", [
    ("domains_missing.v", "domains_block.ports", (KIT_CUT, AMVEL), "cannot read netlist"),
    ("domains_garbled.v", "domains_block.ports", (KIT_CUT, AMVEL), "file ends inside instance u_bank.r0"),
    ("domains_positional.v", "domains_block.ports", (KIT_CUT, AMVEL), "connections by position are not read"),
    ("domains_unknown_cell.v", "domains_block.ports", (KIT_CUT, AMVEL), "cell nokit_buf_1 of u_buf is in no Liberty"),
    ("domains_unknown_pin.v", "domains_block.ports", (KIT_CUT, AMVEL), "connects pin Z"),
    ("domains_no_power.v", "domains_block.ports", (KIT_CUT, AMVEL), "has no connection on VDD"),
    ("domains_two_drivers.v", "domains_block.ports", (KIT_CUT, AMVEL), "net q has 2 drivers"),
    ("domains_undriven.v", "domains_undriven.ports", (KIT_CUT, AMVEL), "net lo has no driver"),
    ("domains_literal_pin.v", "domains_block.ports", (KIT_CUT, AMVEL), "to 1'b1 without a tie cell"),
    ("domains_crossing.v", "domains_partial.ports", (KIT_CUT, AMVEL), "no line matches port rst_n"),
    ("domains_crossing.v", "domains_conflict.ports", (KIT_CUT, AMVEL), "port qh matches more than one supply"),
    ("domains_crossing.v", "domains_missing.ports", (KIT_CUT, AMVEL), "cannot read ports file"),
    ("domains_crossing.v", "domains_block.ports", (CASES / "domains_garbled.lib", AMVEL), "not a readable Liberty"),
    ("domains_crossing.v", "domains_block.ports", (KIT_CUT,), "cell amvel_lsconv_1 of u_shift is in no Liberty"),
])
def test_unreadable_input_fails(netlist, ports, liberty, message):
    result = run(netlist, ports, liberty)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    assert message in result.stderr
