from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from test_control_cap_liberty import oxide_ff_per_um2

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ["typ", "slow", "fast", "skew_sf", "skew_fs"]
REFERENCE = (1, 1)  # 96.6 ps and 10 fF


def name(group):
    return str(group.args[0]).strip('"')


def unquote(value):
    return str(value).strip('"')


def read(corner):
    path = ROOT / "lib" / f"amvel_sg13g2_{corner}.lib"
    assert path.is_file(), f"{path} is missing"
    library = parse_liberty(path.read_text())
    vdd = {unquote(v[0]): float(v[1]) for v in library.get_attributes("voltage_map")}
    cell = next(c for c in library.get_groups("cell") if name(c) == "amvel_lsconv_1")
    pins = {name(p): p for p in cell.get_groups("pin")}
    energy = {}
    for group in pins["X"].get_groups("internal_power"):
        supply = unquote(group["related_pg_pin"])
        energy[supply] = {edge: group.get_groups(f"{edge}_power")[0].get_array("values")[REFERENCE]
                          for edge in ("rise", "fall")}
    return vdd["VDD"], float(pins["A"]["capacitance"]), energy


# The VDD energy of an edge is the inverter charging the node that rises: AB, which carries
# XMN1's gate, when X rises, and AN, which carries XMN2's gate and the second inverter's input,
# when X falls. The second inverter's input is the twin of the first's, which is pin A, so the
# falling edge draws about C(A) x VDD squared more than the rising one. The oxide of one 6 um by
# 0.45 um HV gate, read from the kit as for the control pins, is the floor of each edge; overlap,
# drains and wiring add less than 60 % to it. The Liberty gives pF and pJ, so the oxide is in pF.
HV_GATE_OXIDE_PF = oxide_ff_per_um2("sg13_hv_nmos") * 6 * 0.45 / 1000
WIRING_SHARE = 1.6


def falling_excess_by_hand(vdd, capacitance):
    return capacitance * vdd * vdd


def gate_floor_by_hand(vdd):
    return HV_GATE_OXIDE_PF * vdd * vdd


@pytest.mark.parametrize("corner", CORNERS)
def test_vdd_energy_against_a_hand_calculation(corner):
    vdd, capacitance, energy = read(corner)
    excess = energy["VDD"]["fall"] - energy["VDD"]["rise"]
    assert excess == pytest.approx(falling_excess_by_hand(vdd, capacitance), rel=0.3, abs=0)
    floor = gate_floor_by_hand(vdd)
    assert floor < energy["VDD"]["rise"] < WIRING_SHARE * floor
    assert floor < energy["VDD"]["fall"] < WIRING_SHARE * floor + falling_excess_by_hand(vdd, capacitance)


@pytest.mark.parametrize("corner", CORNERS)
def test_vddh_carries_most_of_the_energy(corner):
    _, _, energy = read(corner)
    for edge in ("rise", "fall"):
        assert energy["VDDH"][edge] > 5 * energy["VDD"]["fall"]


# in pF and pJ, as the Liberty gives them
def test_hand_calculation():
    assert falling_excess_by_hand(1.2, 0.0045) == pytest.approx(0.00648, rel=1e-9, abs=0)
    # 4.650 fF/um2 (toxo 7.4256 nm, relative permittivity 3.9) over 2.7 um2 is 12.556 fF, at 1.2 V
    # 18.08 fJ
    assert HV_GATE_OXIDE_PF == pytest.approx(0.012556, rel=1e-3, abs=0)
    assert gate_floor_by_hand(1.2) == pytest.approx(0.01808, rel=1e-3, abs=0)
