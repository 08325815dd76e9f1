import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SOACHECK = ROOT / "tools" / "soacheck" / "soacheck.py"
CASES = ROOT / "tests" / "cases" / "soacheck"


def run(*arguments):
    return subprocess.run([sys.executable, str(SOACHECK), *map(str, arguments)], capture_output=True, text=True)


def check(case, *options):
    return run(CASES / f"{case}.spice", "--cell", case, *options)


def test_thin_device_on_vddh_fails():
    result = check("thin_on_high")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "thin_on_high: XMN0 (sg13_lv_nmos) drain on X, in the VDDH domain",
        "thin_on_high: XMP0 (sg13_lv_pmos) drain on X, in the VDDH domain",
        "thin_on_high: XMP0 (sg13_lv_pmos) source on VDDH, in the VDDH domain",
        "thin_on_high: XMP0 (sg13_lv_pmos) bulk on VDDH, in the VDDH domain",
    ]


def test_thin_gate_on_thick_drain_fails():
    result = check("thin_gate_on_thick_drain")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "thin_gate_on_thick_drain: XMN3 (sg13_lv_nmos) gate on N1, in the VDDH domain",
        "thin_gate_on_thick_drain: XMP3 (sg13_lv_pmos) gate on N1, in the VDDH domain",
    ]


def test_one_thick_device_between_the_domains_passes():
    result = check("one_thick_between")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == "one_thick_between: 2 thin devices ok\n"


def test_vdd_stops_the_search_only_as_a_supply():
    result = check("one_thick_between", "--supplies", "VSS")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "one_thick_between: XMI0 (sg13_lv_nmos) drain on AN, in the VDDH domain",
        "one_thick_between: XMI1 (sg13_lv_pmos) drain on AN, in the VDDH domain",
        "one_thick_between: XMI1 (sg13_lv_pmos) source on VDD, in the VDDH domain",
        "one_thick_between: XMI1 (sg13_lv_pmos) bulk on VDD, in the VDDH domain",
    ]


def test_bulk_on_a_continuation_line_fails():
    result = check("continued")
    assert result.returncode == 1
    assert result.stdout == "continued: XMP0 (sg13_lv_pmos) bulk on VDDH, in the VDDH domain\n"


def test_included_port_tied_to_a_vddh_net_fails_with_the_path():
    result = check("sub_tied_high")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "sub_tied_high: Xstage.Xinv.XMI0 (sg13_lv_nmos) gate on N1, in the VDDH domain",
        "sub_tied_high: Xstage.Xinv.XMI1 (sg13_lv_pmos) gate on N1, in the VDDH domain",
    ]


def test_included_port_tied_to_an_input_passes():
    result = check("sub_tied_low")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == "sub_tied_low: 2 thin devices ok\n"


def test_output_of_a_vddh_instance_fails():
    result = check("sub_output_high")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "sub_output_high: XMN3 (sg13_lv_nmos) gate on UP, in the VDDH domain",
        "sub_output_high: XMP3 (sg13_lv_pmos) gate on UP, in the VDDH domain",
    ]


@pytest.mark.parametrize("case", ["chain_forward", "chain_reverse"])
def test_both_line_orders_give_the_same_verdict(case):
    result = run(CASES / f"{case}.spice", "--cell", "chain")
    assert result.returncode == 1
    assert result.stdout == "chain: XMI0 (sg13_lv_nmos) gate on N3, in the VDDH domain\n"


def test_several_cells_in_one_run():
    result = run(CASES / "sub_tied_low.spice", CASES / "chain_forward.spice", "--cell", "sub_tied_low",
                 "--cell", "chain")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "sub_tied_low: 2 thin devices ok",
        "chain: XMI0 (sg13_lv_nmos) gate on N3, in the VDDH domain",
    ]


def test_cell_name_defaults_to_the_folder(tmp_path):
    folder = tmp_path / "chain"
    folder.mkdir()
    (folder / "chain.spice").write_text((CASES / "chain_forward.spice").read_text())
    result = run(folder / "chain.spice")
    assert result.returncode == 1
    assert result.stdout.startswith("chain: XMI0 ")


def test_other_high_supply_name():
    assert check("no_high_port", "--high", "VDDHH").returncode == 1


@pytest.mark.parametrize("case, message", [
    ("garbled", "garbled.spice:3: cannot read 'XMN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u junk'"),
    ("unknown_model", "unknown model or subcircuit nokit_nmos"),
    ("unknown_subcircuit", "unknown model or subcircuit nokit_stage"),
    ("wrong_pin_count", "Xinv has 3 pins, thin_inverter has 4 ports"),
    ("missing_include", "nowhere.spice: cannot be read"),
    ("no_ends", ".subckt no_ends has no .ends"),
    ("no_high_port", "no_high_port has no port VDDH"),
    ("garbled_parameter", "cannot read the parameter 'wn='"),
])
def test_broken_schematic_fails(case, message):
    result = check(case)
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_schematic_fails():
    result = run(CASES / "nowhere.spice", "--cell", "nowhere")
    assert result.returncode == 2
    assert "nowhere.spice: cannot be read" in result.stderr


def test_missing_cell_fails():
    result = run(CASES / "chain_forward.spice", "--cell", "nokit_cell")
    assert result.returncode == 2
    assert "no .subckt nokit_cell" in result.stderr


def test_cell_names_must_match_the_schematics():
    result = run(CASES / "chain_forward.spice", CASES / "chain_reverse.spice", "--cell", "chain")
    assert result.returncode == 2


def test_subcircuit_parameters_are_no_ports():
    # a stage with a parameter, tied to a VDDH net, fails with its path; tied to an input it passes
    high = check("sub_sized_high")
    assert high.returncode == 1
    assert "Xstage.XMI0 (sg13_lv_nmos)" in high.stdout
    assert check("sub_sized_low").returncode == 0
