import os
import re
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "ihp-sg13g2"
TYP = ROOT / "lib" / "amvel_sg13g2_typ.lib"


def timing(netlist, top, sdc, liberty=(TYP,), spef=None, parasitics=False):
    # the design is linked from Verilog, so the checks run as in block/sta.tcl without an odb
    lefs = [PLATFORM / "lef" / "sg13g2_tech.lef", ROOT / "lef" / "amvel_sites.lef", ROOT / "lef" / "amvel_lsconv_1.lef"]
    lines = [f"source {ROOT / 'block' / 'timing.tcl'}"]
    lines += [f"read_lef {lef}" for lef in lefs]
    lines += [
        f"amvel_timing::read_libraries {{{' '.join(str(path) for path in liberty)}}}",
        f"read_verilog {CASES / netlist}",
        f"link_design {top}",
        f"read_sdc {CASES / sdc}",
    ]
    if spef:
        lines.append(f"read_spef {CASES / spef}")
    if parasitics:
        lines.append("amvel_timing::require_parasitics")
    lines.append("amvel_timing::report")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "case.tcl"
        script.write_text("\n".join(lines) + "\n")
        run = subprocess.run(["openroad", "-exit", "-no_splash", str(script)], capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def slacks(output):
    found = dict(re.findall(r"^(setup|hold)_slack_ns = (-?\d+\.\d+)$", output, re.M))
    return found.get("setup"), found.get("hold")


def test_one_shifter_against_its_table():
    # typ table of amvel_lsconv_1 at 0.0966 ns and 10 fF: cell_fall 0.69693, cell_rise 0.412072
    # setup 10 - 2 - 2 - 0.69693, hold 2 + 0.412072 + 2
    code, output = timing("timing_one.v", "one", "timing_one.sdc")
    assert code == 0, output
    assert slacks(output) == ("5.303", "4.412")


def test_parasitics_add_to_the_load():
    # 13.4 fF of wire on x brings the load to 23.4 fF, an index point: cell_fall 0.75907 and
    # cell_rise 0.506818
    code, output = timing("timing_one.v", "one", "timing_one.sdc", spef="timing_one.spef", parasitics=True)
    assert code == 0, output
    assert "every driver annotated" in output
    assert slacks(output) == ("5.241", "4.507")


def test_no_parasitics_fails():
    code, output = timing("timing_one.v", "one", "timing_one.sdc", parasitics=True)
    assert code != 0
    assert "parasitics missing on 3 drivers and partly on 0" in output
    assert "slack_ns" not in output


def test_one_unannotated_driver_fails():
    # the SPEF has no net clk
    code, output = timing("timing_one.v", "one", "timing_one.sdc", spef="timing_one_no_clk.spef", parasitics=True)
    assert code != 0
    assert "parasitics missing on 1 drivers and partly on 0" in output


def test_partly_annotated_nets_fail():
    # caps without the resistors that join the pins
    code, output = timing("timing_one.v", "one", "timing_one.sdc", spef="timing_one_partial.spef", parasitics=True)
    assert code != 0
    assert "parasitics missing on 0 drivers and partly on 2" in output


@pytest.mark.parametrize("sdc", ["timing_two.sdc", "timing_two_swapped.sdc"])
def test_worst_of_two_outputs_in_both_orders(sdc):
    # the 23.4 fF output: cell_fall 0.75907 gives 5.241, and the 10 fF output's cell_rise gives the hold
    code, output = timing("timing_two.v", "two", sdc)
    assert code == 0, output
    assert slacks(output) == ("5.241", "4.412")


def test_setup_just_met():
    code, output = timing("timing_one.v", "one", "timing_one_setup_met.sdc")
    assert code == 0, output


def test_setup_just_missed():
    code, output = timing("timing_one.v", "one", "timing_one_setup_missed.sdc")
    assert code != 0
    assert "negative setup slack" in output


def test_hold_just_met():
    code, output = timing("timing_one.v", "one", "timing_one_hold_met.sdc")
    assert code == 0, output


def test_hold_just_missed():
    code, output = timing("timing_one.v", "one", "timing_one_hold_missed.sdc")
    assert code != 0
    assert "negative hold slack" in output


def test_unconstrained_output_fails():
    code, output = timing("timing_one.v", "one", "timing_one_no_output_delay.sdc")
    assert code != 0
    assert "unconstrained endpoint" in output
    assert "slack_ns" not in output


def test_no_path_fails():
    code, output = timing("timing_empty.v", "empty", "timing_empty.sdc")
    assert code != 0
    assert "no setup path" in output


def test_missing_liberty_fails():
    code, output = timing("timing_one.v", "one", "timing_one.sdc", (TYP, CASES / "timing_missing.lib"))
    assert code != 0
    assert "cannot read Liberty" in output


def test_garbled_liberty_fails():
    code, output = timing("timing_one.v", "one", "timing_one.sdc", (TYP, CASES / "timing_garbled.lib"))
    assert code != 0
    assert "syntax error" in output


def test_cell_without_liberty_fails():
    # the kit's Liberty has no interface cell
    code, output = timing("timing_one.v", "one", "timing_one.sdc", (PLATFORM / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",))
    assert code != 0
    assert "no Liberty cell for u_conv (amvel_lsconv_1)" in output


def test_no_liberty_fails():
    code, output = timing("timing_one.v", "one", "timing_one.sdc", ())
    assert code != 0
    assert "no Liberty given" in output
