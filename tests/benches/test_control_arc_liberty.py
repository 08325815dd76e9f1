import pytest

from conftest import figures
from test_second_opinions import ROOT, run_case
from test_speed_liberty import interpolate, table

LIBERTY = ROOT / "lib" / "amvel_sg13g2_typ.lib"
EXTRACTED = ROOT / "build" / "extracted" / "amvel_lsgate_1.spice"
CASE = ROOT / "tests" / "cases" / "control_arc_lsgate1.sp"
SLEW_NS = 0.0966
LOAD_PF = 0.01


def run_group_switch(folder):
    found = figures(run_case(folder, CASE.name, netlist=EXTRACTED, at="typ"))
    assert "en_fall" in found and "en_rise" in found, "the case printed no delay"
    return found["en_fall"] * 1e9, found["en_rise"] * 1e9


# signoff's arcs check notes that it does not simulate the control arcs of this cell, so the
# group switch is set against a plain transient here, at the index point of the specify block
@pytest.mark.parametrize("pin", ["EN", "ENB", "EN_MUX"])
def test_group_switch_against_the_typ_liberty(run_folder, pin):
    fall, rise = run_group_switch(run_folder)
    for name, measured in (("cell_fall", fall), ("cell_rise", rise)):
        slews, loads, values = table(LIBERTY, "amvel_lsgate_1", "X", pin, name)
        expected = interpolate(slews, loads, values, SLEW_NS, LOAD_PF)
        print(f"{pin} {name}: transient {measured * 1000:.1f} ps, Liberty {expected * 1000:.1f} ps")
        assert measured == pytest.approx(expected, rel=0.05)


def test_ramp_of_the_case_matches_the_slew():
    assert "ramp=161p" in CASE.read_text()
    assert 0.161 * 0.6 == pytest.approx(SLEW_NS, abs=0.0005)
