import os
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "block"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "ihp-sg13g2"

# One amvel_lsconv_1 (11.52 um wide) in the second row pair, from x = 9.60 um, with Metal1 rails
# where pdngen draws them: VSS at 7.56 and 15.12 um, VDD at 11.34 um. In FN its X bar on Metal2
# runs from 9.60 + 11.52 - 9.12 = 12.00 um to 12.20 um, across the VDD rail.
PAD_OVER_X_IN_FN = (11700, 11195, 13540, 11485)


def pdn_check(orient, pad, layer="Metal2", rails=True):
    lines = [f"read_lef {PLATFORM / 'lef' / 'sg13g2_tech.lef'}",
             f"read_lef {ROOT / 'lef' / 'amvel_sites.lef'}",
             f"read_lef {ROOT / 'lef' / 'amvel_lsconv_1.lef'}",
             f"read_verilog {ROOT / 'tests' / 'cases' / 'pdn_check_one.v'}",
             "link_design one",
             "initialize_floorplan -die_area {0 0 40.32 22.68} -core_area {0 0 40.32 22.68} -site AmvelCoreDbl",
             "set block [ord::get_db_block]",
             "set tech [[ord::get_db] getTech]",
             "set inst [$block findInst u_conv]",
             f"$inst setOrient {orient}",
             "$inst setLocation 9600 7560",
             "$inst setPlacementStatus FIRM",
             "foreach name {VDD VSS} {",
             "    set net [odb::dbNet_create $block $name]",
             "    $net setSpecial",
             "    set supply($name) [odb::dbSWire_create $net ROUTED]",
             "}"]
    if rails:
        for name, y in (("VSS", 0), ("VDD", 3780), ("VSS", 7560), ("VDD", 11340), ("VSS", 15120)):
            lines.append(f"odb::dbSBox_create $supply({name}) [$tech findLayer Metal1] 0 {y - 220} 40320 {y + 220} STRIPE")
    if pad:
        left, bottom, right, top = pad
        lines.append(f"odb::dbSBox_create $supply(VDD) [$tech findLayer {layer}] {left} {bottom} {right} {top} STRIPE")
    lines.append(f"source {BLOCK / 'pdn_check.tcl'}")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "case.tcl"
        script.write_text("\n".join(lines) + "\n")
        run = subprocess.run(["openroad", "-exit", "-no_splash", str(script)], capture_output=True, text=True,
                             env={**os.environ, "BLOCK_DIR": str(BLOCK)})
    return run.returncode, run.stdout + run.stderr


def test_clear_cell_passes_and_is_counted_in_fn():
    code, output = pdn_check("MY", None)
    assert code == 0, output
    assert "5 Metal1 rails placed, 1 interface cells clear (1 MY)" in output


def test_pad_over_x_in_fn_fails_and_names_x():
    code, output = pdn_check("MY", PAD_OVER_X_IN_FN)
    assert code != 0
    assert "within the keep-out of u_conv, over X" in output


def test_same_pad_in_n_lies_over_vss():
    # in N the VSS bar, from 9.60 + 3.30 um to 9.60 + 3.50 um, is under the pad instead, and the
    # A bar, from 9.60 + 1.64 um to 9.60 + 1.84 um, is not
    code, output = pdn_check("R0", PAD_OVER_X_IN_FN)
    assert code != 0
    assert "within the keep-out of u_conv, over VSS" in output
    assert "over X" not in output
    assert "over A" not in output


@pytest.mark.parametrize("orient", ["R0", "MY"])
def test_pad_at_the_keep_out_edge(orient):
    # the cell's left edge is at 9600, so a pad ending at 9300 keeps 0.30 um and one at 9301 does not
    code, output = pdn_check(orient, (7460, 11195, 9300, 11485))
    assert code == 0, output
    code, output = pdn_check(orient, (7461, 11195, 9301, 11485))
    assert code != 0
    assert "within the keep-out of u_conv" in output


def test_pad_on_topmetal2_is_allowed():
    code, output = pdn_check("MY", PAD_OVER_X_IN_FN, layer="TopMetal2")
    assert code == 0, output


def test_no_rails_fails():
    code, output = pdn_check("MY", None, rails=False)
    assert code != 0
    assert "no Metal1 rail" in output
