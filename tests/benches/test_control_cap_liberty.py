import os
import re
import sys
from functools import cache
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, agree, spice_folder
from test_second_opinions import ROOT, corner, figure, run_case

CELL = "amvel_lsgate_1"
PINS = ("EN", "ENB", "EN_MUX")
LIBERTY = ROOT / "lib" / "amvel_sg13g2_typ.lib"
EXTRACTED = ROOT / "build" / "extracted" / "amvel_lsgate_1.spice"
SCHEMATICS = (ROOT / "cells" / "common" / "amvel_gated_core.spice", ROOT / "cells" / CELL / f"{CELL}.spice")
CASE = "control_cap_lsgate1.sp"
EPSILON_OX = 3.9 * 8.854e-12
VDDH = corner("typ")["params"]["vddh"]

# The transient repeats the switch that cellchar times at its reference point (161 ps ramps,
# 10 fF), on the same netlist and models. Only the end of the integral (a fixed 20 ns here,
# quiet supplies in cellchar) and the time step differ, so 2 % is wide. The hand figure counts
# the whole gate oxide over the whole swing, though part of it is spent in depletion, and leaves
# out the overlap and fringe of each gate. Those partly cancel, so 25 % is allowed. A factor of
# 2, a swing of VDD for VDDH (2.75) or two pins swapped (3 or more) falls outside both.
TRANSIENT_SHARE = 0.02
HAND_SHARE = 0.25


def greater(first, second):
    return max(first, second)


# liberty

@cache
def liberty_capacitance(path, pin, name):
    library = parse_liberty(Path(path).read_text())
    assert library["capacitive_load_unit"] == [1, "pf"], f"{path} does not give capacitance in pF"
    for cell in library.get_groups("cell"):
        if str(cell.args[0]).strip('"') != CELL:
            continue
        for group in cell.get_groups("pin"):
            if str(group.args[0]).strip('"') == pin:
                value = group[name]
                assert value is not None, f"pin {pin} of {CELL} has no {name}"
                return float(value) * 1000
        raise AssertionError(f"{CELL} in {path} has no pin {pin}")
    raise AssertionError(f"{path} has no {CELL}")


def liberty(pin, name):
    return liberty_capacitance(LIBERTY, pin, name)


# transient

def charges_ff(output, pin, edge):
    """Charge over swing of one edge of a pin, in fF, with A low and with A high."""
    names = [f"q_{pin.lower()}_{edge}_a_{state}" for state in ("low", "high")]
    return [figure(output, name) / VDDH * 1e15 for name in names]


@pytest.fixture(scope="module")
def switch_output(tmp_path_factory):
    folder = spice_folder(tmp_path_factory.mktemp("control_cap"))
    return run_case(folder, CASE, netlist=EXTRACTED, at="typ")


def test_gated_and_enabled_with_a_low(switch_output):
    assert figure(switch_output, "x_gated") > 0.9 * VDDH
    assert figure(switch_output, "x_enabled_a_low") < 0.1 * VDDH


# A listed miss: cellchar times the group switch with A low only, and since the cell's layout of
# the change that put T2 beside the VDDH island, EN draws 4.7 % more with A high (7.128 against
# 6.808 fF, typ), so the Liberty's EN capacitance is not the greater of the two states.
EN_A_HIGH_MISS = pytest.mark.xfail(strict=True, reason="cellchar takes EN's capacitance with A low only; A high draws 4.7 % more")


@pytest.mark.parametrize("pin", [pytest.param("EN", marks=EN_A_HIGH_MISS), "ENB", "EN_MUX"])
@pytest.mark.parametrize("name", ["rise_capacitance", "fall_capacitance"])
def test_control_pin_capacitance_against_a_transient(switch_output, pin, name):
    # a driver sees the greater charge of the two states of A
    low, high = charges_ff(switch_output, pin, name.split("_")[0])
    print(f"{pin} {name}: A low {low:.4g} fF, A high {high:.4g} fF")
    agree(f"{pin} {name} (fF), transient against Liberty", greater(low, high), liberty(pin, name), TRANSIENT_SHARE)


# hand figure: gate oxide from the schematic and wiring from the extracted netlist

def micrometres(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([\d.]+(?:[eE][-+]?\d+)?)([unm]?)", text.lower())
    assert match, f"'{text}' is not a length"
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def subckts(paths):
    found = {}
    for path in paths:
        body = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            assert not words[0].startswith("+"), f"{path.name}: continued lines are not read"
            if words[0].lower() == ".subckt":
                # ports, then parameters as name=value; a device sized by a parameter is not read
                body = found.setdefault(words[1], ([word for word in words[2:] if "=" not in word], []))[1]
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None:
                body.append(words)
    return found


def gate_areas_um2(paths, cell, pin):
    """Gate area under a pin, summed by device model, through every level of the hierarchy."""
    found = subckts(paths)
    assert cell in found, f"no subckt {cell}"
    areas = {}

    def walk(name, nets):
        ports, body = found[name]
        for words in body:
            if not words[0].upper().startswith("X"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = nodes[-1]
            mapped = [nets.get(node, f"{name}/{node}") for node in nodes[:-1]]
            if model in found:
                walk(model, dict(zip(found[model][0], mapped)))
            elif model.startswith("sg13_"):
                assert len(mapped) == 4 and "w" in settings and "l" in settings, f"{words[0]} in {name} is not read"
                if mapped[1] == pin:
                    area = micrometres(settings["w"]) * micrometres(settings["l"]) * float(settings.get("m", 1))
                    areas[model] = areas.get(model, 0) + area
            else:
                raise AssertionError(f"{words[0]} in {name} is a {model}, which is not read")

    walk(cell, {port: port for port in found[cell][0]})
    assert areas, f"no gate of {cell} is on {pin}"
    return areas


def kit_models():
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT must be set to the folder that holds ihp-sg13g2"
    return Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def oxide_ff_per_um2(model, parameters=None, corners=None):
    """Oxide capacitance of an HV device of the kit at mos_tt."""
    kind = re.fullmatch(r"sg13_hv_(nmos|pmos)", model)
    assert kind, f"{model} is not an HV device, whose oxide this reads"
    name = f"sg13g2_hv_{kind.group(1)}_toxo"
    parameters = parameters or kit_models() / "sg13g2_moshv_parm.lib"
    corners = corners or kit_models() / "cornerMOShv.lib"
    thickness = set(re.findall(rf"\btoxo\s*=\s*'([\d.eE+-]+)\*{name}'", parameters.read_text()))
    assert len(thickness) == 1, f"{parameters.name} gives {len(thickness)} values of toxo for {model}, not one"
    section = re.search(r"^\.LIB mos_tt\s*$(.*?)^\.ENDL", corners.read_text(), re.M | re.S | re.I)
    assert section, f"{corners.name} has no mos_tt section"
    factor = re.search(rf"\.param\s+{name}\s*=\s*([\d.eE+-]+)", section.group(1))
    assert factor, f"mos_tt of {corners.name} does not set {name}"
    metres = float(thickness.pop()) * float(factor.group(1))
    return EPSILON_OX / metres * 1e15 / 1e12


def wiring_ff(path, pin):
    """Extracted capacitance from a net to every other net."""
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and pin in words[1:3]:
            assert len(words) == 4, f"'{line}' is not a two-node capacitor"
            total += float(words[3]) * 1e15
    return total


def hand_ff(pin):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing, run make extract"
    areas = gate_areas_um2(SCHEMATICS, CELL, pin)
    gates = {model: area * oxide_ff_per_um2(model) for model, area in areas.items()}
    wires = wiring_ff(EXTRACTED, pin)
    print(f"{pin}: " + ", ".join(f"{model} {areas[model]:.4g} um2, {value:.4g} fF" for model, value in gates.items())
          + f", wiring {wires:.4g} fF")
    return sum(gates.values()) + wires


@pytest.mark.parametrize("pin", PINS)
def test_control_pin_capacitance_against_gate_oxide_and_wiring(pin):
    agree(f"{pin} capacitance (fF), hand figure against Liberty", hand_ff(pin), liberty(pin, "capacitance"), HAND_SHARE)


def test_gate_areas_of_the_control_pins():
    areas = {pin: gate_areas_um2(SCHEMATICS, CELL, pin) for pin in PINS}
    assert areas["EN"] == pytest.approx({"sg13_hv_pmos": 0.5 * 0.4, "sg13_hv_nmos": 0.3 * 0.6})
    assert areas["ENB"] == pytest.approx({"sg13_hv_nmos": 2.2 * 0.45 + 2.7 * 0.45,
                                          "sg13_hv_pmos": 0.3 * 0.4 + 0.3 * 0.4 + 0.3 * 0.6})
    assert areas["EN_MUX"] == pytest.approx({"sg13_hv_nmos": 0.3 * 0.45})


def test_oxide_of_the_kit():
    # 3.9 eps0 over 7.4256 nm and 6.945 nm
    assert oxide_ff_per_um2("sg13_hv_nmos") == pytest.approx(4.650, abs=0.001)
    assert oxide_ff_per_um2("sg13_hv_pmos") == pytest.approx(4.972, abs=0.001)


# the comparisons themselves

@pytest.mark.parametrize(
    "factor, passes",
    [(1.019, True), (1.021, False), (0.981, True), (0.979, False), (2.0, False), (0.5, False), (-1.0, False)],
    ids=["just inside above", "just past above", "just inside below", "just past below", "doubled", "halved",
         "sign swapped"],
)
def test_transient_comparison_limits(factor, passes):
    if passes:
        agree("capacitance (fF)", 5.19 * factor, 5.19, TRANSIENT_SHARE)
    else:
        with pytest.raises(AssertionError):
            agree("capacitance (fF)", 5.19 * factor, 5.19, TRANSIENT_SHARE)


@pytest.mark.parametrize(
    "factor, passes",
    [(1.249, True), (1.251, False), (0.751, True), (0.749, False), (2.0, False), (0.5, False)],
    ids=["just inside above", "just past above", "just inside below", "just past below", "doubled", "halved"],
)
def test_hand_comparison_limits(factor, passes):
    if passes:
        agree("capacitance (fF)", 15.4 * factor, 15.4, HAND_SHARE)
    else:
        with pytest.raises(AssertionError):
            agree("capacitance (fF)", 15.4 * factor, 15.4, HAND_SHARE)


@pytest.mark.parametrize("first, second", [(5.19, 4.64), (4.64, 5.19)], ids=["first greater", "second greater"])
def test_greater_takes_the_greater_charge(first, second):
    assert greater(first, second) == 5.19


@pytest.mark.parametrize("pin, other", [("EN", "ENB"), ("EN", "EN_MUX"), ("ENB", "EN_MUX")])
def test_swapped_pins_fail_against_the_liberty(pin, other):
    with pytest.raises(AssertionError):
        agree(f"{pin} given {other} (fF)", liberty(other, "capacitance"), liberty(pin, "capacitance"), HAND_SHARE)
    with pytest.raises(AssertionError):
        agree(f"{other} given {pin} (fF)", liberty(pin, "capacitance"), liberty(other, "capacitance"), HAND_SHARE)


@pytest.mark.parametrize("pin", PINS)
def test_swing_of_vdd_fails_against_the_liberty(pin):
    wrong = liberty(pin, "capacitance") * VDDH / corner("typ")["vdd"]
    with pytest.raises(AssertionError):
        agree(f"{pin} over VDD (fF)", wrong, liberty(pin, "capacitance"), HAND_SHARE)


# missing and garbled inputs

def test_failed_measurement_fails():
    output = "q_en_rise_a_low = 1.71e-14\n"
    with pytest.raises(AssertionError, match="q_en_rise_a_high"):
        charges_ff(output, "EN", "rise")


@pytest.mark.parametrize(
    "name, pin, value, message",
    [
        ("liberty_lsgate1_controls.lib", "ENB", "rise_capacitance", "has no rise_capacitance"),
        ("liberty_lsgate1_controls.lib", "EN_MUX", "capacitance", "has no pin EN_MUX"),
        ("liberty_lsgate1_in_ff.lib", "EN", "capacitance", "in pF"),
        ("liberty_typ.lib", "EN", "capacitance", f"has no {CELL}"),
        ("liberty_garbled.lib", "EN", "capacitance", "UnexpectedEndOfFile|Unexpected"),
    ],
    ids=["no rise capacitance", "no pin", "another unit", "no cell", "garbled"],
)
def test_unreadable_liberty_fails(name, pin, value, message):
    with pytest.raises(Exception, match=message):
        liberty_capacitance(CASES / name, pin, value)


def test_liberty_reads_the_pin_in_ff():
    assert liberty_capacitance(CASES / "liberty_lsgate1_controls.lib", "EN", "rise_capacitance") == pytest.approx(5.0)


def test_schematic_with_an_lv_gate_on_a_pin_fails():
    areas = gate_areas_um2([CASES / "control_cap_lv_gate.spice"], CELL, "EN")
    assert areas == {"sg13_lv_nmos": pytest.approx(0.13)}
    with pytest.raises(AssertionError, match="not an HV device"):
        oxide_ff_per_um2("sg13_lv_nmos")


def test_schematic_without_a_gate_on_the_pin_fails():
    with pytest.raises(AssertionError, match="no gate of"):
        gate_areas_um2([CASES / "control_cap_lv_gate.spice"], CELL, "ENB")


def test_kit_without_one_oxide_fails(tmp_path):
    parameters = tmp_path / "parm.lib"
    parameters.write_text("+ toxo = '7.4e-09*sg13g2_hv_nmos_toxo'\n+ toxo = '7.5e-09*sg13g2_hv_nmos_toxo'\n")
    with pytest.raises(AssertionError, match="2 values of toxo"):
        oxide_ff_per_um2("sg13_hv_nmos", parameters=parameters)
    corners = tmp_path / "corner.lib"
    corners.write_text(".LIB mos_ss\n.param sg13g2_hv_nmos_toxo = 1.0\n.ENDL mos_ss\n")
    with pytest.raises(AssertionError, match="no mos_tt section"):
        oxide_ff_per_um2("sg13_hv_nmos", corners=corners)


def test_garbled_capacitor_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("Cw0 EN ENB\n")
    with pytest.raises(AssertionError, match="not a two-node capacitor"):
        wiring_ff(netlist, "EN")


def test_missing_netlist_asks_for_extraction(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "EXTRACTED", tmp_path / "amvel_lsgate_1.spice")
    with pytest.raises(AssertionError, match="run make extract"):
        hand_ff("EN")
