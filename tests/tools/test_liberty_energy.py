from pathlib import Path

import pytest
from liberty.parser import parse_liberty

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


# AN carries XMN2's gate, the twin of XMN1's on A, so the inverter that charges AN when A
# falls draws about C(A) x VDD squared from VDD, and next to nothing when A rises
def vdd_energy_by_hand(vdd, capacitance):
    return capacitance * vdd * vdd


@pytest.mark.parametrize("corner", CORNERS)
def test_vdd_energy_against_a_hand_calculation(corner):
    vdd, capacitance, energy = read(corner)
    expected = vdd_energy_by_hand(vdd, capacitance)
    assert energy["VDD"]["fall"] == pytest.approx(expected, rel=0.15)
    assert energy["VDD"]["rise"] < 0.05 * expected


@pytest.mark.parametrize("corner", CORNERS)
def test_vddh_carries_most_of_the_energy(corner):
    _, _, energy = read(corner)
    for edge in ("rise", "fall"):
        assert energy["VDDH"][edge] > 5 * energy["VDD"]["fall"]


def test_hand_calculation():
    assert vdd_energy_by_hand(1.2, 0.017) == pytest.approx(0.02448)
