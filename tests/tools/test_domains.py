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
SUPPLIES = ("VDD=1.2", "VDDH=3.3", "VSS=0")
CORE_SUPPLIES = ("VDD=1.2", "VSS=0")


def run(netlist, ports="domains_block.ports", liberty=(KIT_CUT, AMVEL), supplies=SUPPLIES, env=None,
        ground="0"):
    command = [sys.executable, str(DOMAINS), "--netlist", str(CASES / netlist), "--top", "amvel_bridge",
               "--ports", str(CASES / ports), "--power-pin", "VDD"]
    if ground is not None:
        command += ["--ground-volts", ground]
    for path in liberty:
        command += ["--liberty", str(path)]
    for supply in supplies:
        command += ["--supply", supply]
    return subprocess.run(command, capture_output=True, text=True, env=env)


def edited(source, tmp_path, *changes):
    text = source.read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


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
    assert result.stdout.splitlines() == [
        "u_shift (amvel_lsconv_1): VDD -> VDDH",
        "port lo is tied to 1'b0 without a tie cell, so it has no supply domain",
        "net qtie: driver t1/L_LO in VDD, load port qtie in VDDH",
        "crossings = 1",
    ]


# constants

def test_constant_on_high_port_fails():
    result = run("domains_constant_on_high.v")
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == [
        "u_shift (amvel_lsconv_1): VDD -> VDDH",
        "port qh_tied is tied to 1'b1 without a tie cell, so it has no supply domain",
        "crossings = 1",
    ]


def test_constant_on_core_port_fails(tmp_path):
    netlist = edited(CASES / "domains_constant_on_high.v", tmp_path, ("qh_tied", "q"),
                     ("assign q = 1'b1;", "assign q = 1'b0;"))
    result = run(netlist)
    assert result.returncode == 1, result.stderr
    assert "port q is tied to 1'b0 without a tie cell, so it has no supply domain" in result.stdout.splitlines()


def test_constant_on_cell_pin_fails():
    result = run("domains_literal_pin.v")
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == [
        "u_shift (amvel_lsconv_1): VDD -> VDDH",
        "u_bank.r0 (sg13g2_dfrbp_1) pin D is tied to 1'b1 without a tie cell, so it has no supply domain",
        "crossings = 1",
    ]


def test_constant_on_supply_pin_fails(tmp_path):
    netlist = edited(CASES / "domains_crossing.v", tmp_path,
                     ("    .VSS(VSS),\n    .VDDH", "    .VSS(1'b0),\n    .VDDH"))
    result = run(netlist)
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == [
        "u_shift (amvel_lsconv_1): VDD -> VDDH",
        "u_shift (amvel_lsconv_1) supply pin VSS is tied to 1'b0, not to a supply net",
        "crossings = 1",
    ]


def test_undefined_constant_fails(tmp_path):
    netlist = edited(CASES / "domains_literal_pin.v", tmp_path, (".D(1'b1)", ".D(1'bx)"))
    result = run(netlist)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "u_bank.r0 pin D is on 1'bx, which is not read" in result.stderr


# antenna diodes

def test_kit_antenna_diode_on_high_net_fails():
    result = run("domains_antenna_on_high.v", liberty=(KIT, AMVEL))
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == [
        "u_shift (amvel_lsconv_1): VDD -> VDDH",
        "net qh: driver u_shift/X in VDDH, load ANTENNA_1/A in VDD; a cell without outputs is a diode to VDD, "
        "which would forward-bias at 3.3 V",
        "crossings = 1",
    ]


def test_kit_antenna_diode_on_core_net_passes(tmp_path):
    netlist = edited(CASES / "domains_antenna_on_high.v", tmp_path, ("(.A(qh),", "(.A(\\u_bank.q[0] ),"))
    result = run(netlist, liberty=(KIT, AMVEL))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == "u_shift (amvel_lsconv_1): VDD -> VDDH\ncrossings = 1\n"


def test_kit_antenna_diode_on_high_supply_fails(tmp_path):
    netlist = edited(CASES / "domains_antenna_on_high.v", tmp_path,
                     ("(.A(qh),\n    .VDD(VDD)", "(.A(qh),\n    .VDD(VDDH)"))
    result = run(netlist, liberty=(KIT, AMVEL))
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == [
        "u_shift (amvel_lsconv_1): VDD -> VDDH",
        "ANTENNA_1 (sg13g2_antennanp) pin VDD is on VDDH at 3.3 V, but needs 1.2 V",
        "crossings = 1",
    ]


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


@pytest.mark.parametrize("netlist, ports, liberty, message, supplies", [
    ("domains_missing.v", "domains_block.ports", (KIT_CUT, AMVEL), "cannot read netlist", SUPPLIES),
    ("domains_garbled.v", "domains_block.ports", (KIT_CUT, AMVEL),
     "ERROR: syntax error, unexpected end of file", SUPPLIES),
    ("domains_positional.v", "domains_block.ports", (KIT_CUT, AMVEL),
     "connections by position are not read", CORE_SUPPLIES),
    ("domains_unknown_cell.v", "domains_block.ports", (KIT_CUT, AMVEL),
     "cell nokit_buf_1 of u_buf is in no Liberty", CORE_SUPPLIES),
    ("domains_unknown_pin.v", "domains_block.ports", (KIT_CUT, AMVEL), "connects pin Z", CORE_SUPPLIES),
    ("domains_no_power.v", "domains_block.ports", (KIT_CUT, AMVEL), "has no connection on VDD", CORE_SUPPLIES),
    ("domains_two_drivers.v", "domains_block.ports", (KIT_CUT, AMVEL), "net q has 2 drivers", CORE_SUPPLIES),
    ("domains_undriven.v", "domains_undriven.ports", (KIT_CUT, AMVEL), "net lo has no driver", SUPPLIES),
    ("domains_crossing.v", "domains_partial.ports", (KIT_CUT, AMVEL), "no line matches port rst_n", SUPPLIES),
    ("domains_crossing.v", "domains_conflict.ports", (KIT_CUT, AMVEL),
     "port qh matches more than one supply", SUPPLIES),
    ("domains_crossing.v", "domains_missing.ports", (KIT_CUT, AMVEL), "cannot read ports file", SUPPLIES),
    ("domains_crossing.v", "domains_block.ports", (CASES / "domains_garbled.lib", AMVEL),
     "not a readable Liberty", SUPPLIES),
    ("domains_crossing.v", "domains_block.ports", (KIT_CUT,),
     "cell amvel_lsconv_1 of u_shift is in no Liberty", SUPPLIES),
])
def test_unreadable_input_fails(netlist, ports, liberty, message, supplies):
    result = run(netlist, ports, liberty, supplies)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize("changes, top, message", [
    ([(".D(d[0])", ".D(d[5])")], "amvel_bridge", "yosys warns on"),
    ([(".Q(\\u_bank.q[0] )", ".Q(nowhere)")], "amvel_bridge",
     "ERROR: Identifier `\\nowhere' is implicitly declared"),
    ([(" amvel_lsconv_1 u_shift", " amvel_core u_core (.a(qh));\n amvel_lsconv_1 u_shift"),
      ("endmodule\n", "endmodule\nmodule amvel_core (a);\n input a;\nendmodule\n")], "amvel_bridge",
     "u_core is an instance of module amvel_core, hierarchical netlists are not read"),
    ([], "nokit_top", "ERROR: Module `nokit_top' not found"),
])
def test_netlist_yosys_refuses_fails(changes, top, message, tmp_path):
    netlist = edited(CASES / "domains_crossing.v", tmp_path, *changes)
    result = subprocess.run(
        [sys.executable, str(DOMAINS), "--netlist", str(netlist), "--top", top,
         "--ports", str(CASES / "domains_block.ports"), "--power-pin", "VDD", "--ground-volts", "0",
         "--liberty", str(KIT_CUT),
         "--liberty", str(AMVEL)] + [f"--supply={supply}" for supply in SUPPLIES],
        capture_output=True, text=True)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    assert message in result.stderr


def fake_yosys(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    if body is not None:
        script = folder / "yosys"
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(0o755)
    return {**os.environ, "PATH": str(folder)}


@pytest.mark.parametrize("body, message", [
    (None, "yosys is not on PATH"),
    ("echo 'ERROR: out of licences' >&2; exit 3", "yosys cannot read"),
    ("exit 0", "yosys wrote no readable netlist"),
    ("echo '{\"modules\": {}}' > netlist.json", "yosys wrote no readable netlist"),
])
def test_missing_or_failing_yosys_fails(body, message, tmp_path):
    result = run("domains_crossing.v", env=fake_yosys(tmp_path, body))
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    assert message in result.stderr


# supply pins

def test_kit_cell_on_high_supply_fails():
    result = run("domains_kit_on_high.v")
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == [
        "u_shift (amvel_lsconv_1): VDD -> VDDH",
        "u_buf (sg13g2_buf_1) pin VDD is on VDDH at 3.3 V, but needs 1.2 V",
        "crossings = 1",
    ]


def test_swapped_level_shifter_supplies_fail():
    result = run("domains_swapped_supplies.v")
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == [
        "u_shift (amvel_lsconv_1): VDDH -> VDD",
        "u_shift (amvel_lsconv_1) pin VDD is on VDDH at 3.3 V, but needs 1.2 V",
        "u_shift (amvel_lsconv_1) pin VDDH is on VDD at 1.2 V, but needs 3.3 V",
        "net qh: driver u_shift/X in VDD, load port qh in VDDH",
        "net u_bank.q[0]: driver u_bank.r0/Q in VDD, load u_shift/A in VDDH",
        "crossings = 1",
    ]


def test_open_supply_pin_fails():
    result = run("domains_open_ground.v")
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == [
        "u_shift (amvel_lsconv_1): VDD -> VDDH",
        "u_shift (amvel_lsconv_1) pin VSS is not connected, but needs 0 V",
        "crossings = 1",
    ]


@pytest.mark.parametrize("vdd", ["1.2009", "1.1991"])
def test_supply_within_tolerance_passes(vdd):
    result = run("domains_crossing.v", supplies=(f"VDD={vdd}", "VDDH=3.3", "VSS=0"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == "u_shift (amvel_lsconv_1): VDD -> VDDH\ncrossings = 1\n"


@pytest.mark.parametrize("vdd", ["1.2011", "1.1989"])
def test_supply_past_tolerance_fails(vdd):
    result = run("domains_crossing.v", supplies=(f"VDD={vdd}", "VDDH=3.3", "VSS=0"))
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == [
        "u_shift (amvel_lsconv_1): VDD -> VDDH",
        f"u_bank.r0 (sg13g2_dfrbp_1) pin VDD is on VDD at {vdd} V, but needs 1.2 V",
        f"u_shift (amvel_lsconv_1) pin VDD is on VDD at {vdd} V, but needs 1.2 V",
        "crossings = 1",
    ]


def test_kit_power_pin_takes_nom_voltage(tmp_path):
    kit = edited(KIT_CUT, tmp_path, ("nom_voltage : 1.2;", "nom_voltage : 3.3;"))
    result = run("domains_crossing.v", liberty=(kit, AMVEL))
    assert result.returncode == 1, result.stderr
    assert "u_bank.r0 (sg13g2_dfrbp_1) pin VDD is on VDD at 1.2 V, but needs 3.3 V" in result.stdout.splitlines()


def test_kit_ground_without_voltage_map_needs_zero():
    result = run("domains_crossing.v", supplies=("VDD=1.2", "VDDH=3.3", "VSS=0.0011"))
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == [
        "u_shift (amvel_lsconv_1): VDD -> VDDH",
        "u_bank.r0 (sg13g2_dfrbp_1) pin VSS is on VSS at 0.0011 V, but needs 0 V",
        "u_shift (amvel_lsconv_1) pin VSS is on VSS at 0.0011 V, but needs 0 V",
        "crossings = 1",
    ]


def test_kit_ground_without_voltage_map_or_option_fails():
    result = run("domains_crossing.v", ground=None)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "no voltage_map, and no --ground-volts gives the voltage of ground pin VSS" in result.stderr


def test_kit_ground_takes_the_option():
    result = run("domains_crossing.v", ground="0.3")
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == [
        "u_shift (amvel_lsconv_1): VDD -> VDDH",
        "u_bank.r0 (sg13g2_dfrbp_1) pin VSS is on VSS at 0 V, but needs 0.3 V",
        "crossings = 1",
    ]


def test_kit_ground_option_is_a_number():
    result = run("domains_crossing.v", ground="zero")
    assert result.returncode == 2, result.stdout + result.stderr
    assert "--ground-volts" in result.stderr


def test_kit_voltage_map_without_ground_fails(tmp_path):
    kit = edited(KIT_CUT, tmp_path, ("nom_voltage : 1.2;", "nom_voltage : 1.2;\n  voltage_map (VDD, 1.2);"))
    result = run("domains_crossing.v", liberty=(kit, AMVEL))
    assert result.returncode == 2, result.stdout + result.stderr
    assert "no voltage_map for VSS" in result.stderr


def test_kit_voltage_map_sets_ground(tmp_path):
    kit = edited(KIT_CUT, tmp_path,
                 ("nom_voltage : 1.2;", "nom_voltage : 1.2;\n  voltage_map (VDD, 1.2);\n  voltage_map (VSS, 0.3);"))
    result = run("domains_crossing.v", liberty=(kit, AMVEL))
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == [
        "u_shift (amvel_lsconv_1): VDD -> VDDH",
        "u_bank.r0 (sg13g2_dfrbp_1) pin VSS is on VSS at 0 V, but needs 0.3 V",
        "crossings = 1",
    ]


def test_kit_voltage_map_sets_power_over_nom_voltage(tmp_path):
    kit = edited(KIT_CUT, tmp_path,
                 ("nom_voltage : 1.2;", "nom_voltage : 1.2;\n  voltage_map (VDD, 3.3);\n  voltage_map (VSS, 0);"))
    result = run("domains_crossing.v", liberty=(kit, AMVEL))
    assert result.returncode == 1, result.stderr
    assert "u_bank.r0 (sg13g2_dfrbp_1) pin VDD is on VDD at 1.2 V, but needs 3.3 V" in result.stdout.splitlines()


def test_voltage_unit_scales_voltage_map(tmp_path):
    amvel = edited(AMVEL, tmp_path, ('voltage_unit : "1V";', 'voltage_unit : "1mV";'),
                   ("voltage_map (VDD, 1.2);", "voltage_map (VDD, 1200);"),
                   ("voltage_map (VDDH, 3.3);", "voltage_map (VDDH, 3300);"))
    result = run("domains_crossing.v", liberty=(KIT_CUT, amvel))
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("supplies, message", [
    (("VDD=1.2", "VSS=0"), "supply net VDDH has no --supply"),
    (("VDD=abc", "VDDH=3.3", "VSS=0"), "expected NET=VOLTS, found 'VDD=abc'"),
    (("VDD", "VDDH=3.3", "VSS=0"), "expected NET=VOLTS, found 'VDD'"),
    (("VDD=", "VDDH=3.3", "VSS=0"), "expected NET=VOLTS, found 'VDD='"),
    (("=1.2", "VDDH=3.3", "VSS=0"), "expected NET=VOLTS, found '=1.2'"),
    (("VDD=1.2V", "VDDH=3.3", "VSS=0"), "expected NET=VOLTS, found 'VDD=1.2V'"),
    (("VDD=nan", "VDDH=3.3", "VSS=0"), "expected NET=VOLTS, found 'VDD=nan'"),
    (("VDD=1.2", "VDDH=3.3", "VSS=0", "VDD=1.2"), "--supply VDD is given twice"),
    (("VDD=1.2", "VDDH=3.3", "VSS=0", "d=1.2"), "--supply d names a bus"),
    (("VDD=1.2", "VDDH=3.3", "VSS=0", "VDDX=3.3"), "--supply VDDX names no net of amvel_bridge"),
])
def test_missing_or_garbled_supply_fails(supplies, message):
    result = run("domains_crossing.v", supplies=supplies)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    assert message in result.stderr


def test_one_net_at_two_voltages_fails(tmp_path):
    netlist = edited(CASES / "domains_crossing.v", tmp_path,
                     ("endmodule\n", " wire vdd_core;\n assign vdd_core = VDD;\nendmodule\n"))
    result = run(netlist, supplies=SUPPLIES + ("vdd_core=1.3",))
    assert result.returncode == 2, result.stdout + result.stderr
    assert "--supply VDD and vdd_core are the same net at 1.2 V and 1.3 V" in result.stderr


@pytest.mark.parametrize("library, changes, message", [
    (KIT_CUT, [("  nom_voltage : 1.2;\n", "")], "library has no nom_voltage"),
    (KIT_CUT, [("nom_voltage : 1.2;", "nom_voltage : high;")], "nom_voltage is 'high', not a number"),
    (KIT_CUT, [('voltage_unit : "1V";', 'voltage_unit : "1kV";')], "voltage_unit '1kV' is not one of"),
    (AMVEL, [("  voltage_map (VDDH, 3.3);\n", "")], "no voltage_map for VDDH"),
    (AMVEL, [("voltage_map (VSS, 0);", "voltage_map (VSS, 0);\n  voltage_map (VSS, 0);")],
     "voltage_map for VSS is there 2 times"),
    (AMVEL, [("      pg_type : primary_ground;\n      voltage_name : VSS;\n", "      pg_type : primary_ground;\n")],
     "cell amvel_lsconv_1 pg_pin VSS has no voltage_name"),
])
def test_missing_or_garbled_library_voltage_fails(library, changes, message, tmp_path):
    path = edited(library, tmp_path, *changes)
    liberty = (path, AMVEL) if library == KIT_CUT else (KIT_CUT, path)
    result = run("domains_crossing.v", liberty=liberty)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout == ""
    assert message in result.stderr
