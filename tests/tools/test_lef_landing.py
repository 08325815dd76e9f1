import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# a Via1 with its Metal1 and Metal2 enclosure at every x over one 0.42 um track pitch
LANDING = 420 + 290
PAD = 290
M2_SPACE = 210


def read_lef(path):
    """pins as {name: {direction, antenna keys, shapes by layer}} and the obstructions by layer"""
    text = Path(path).read_text()
    macros = re.findall(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.M | re.S)
    if len(macros) != 1:
        raise ValueError(f"{path}: expected one MACRO")
    body = macros[0][1]
    pins = {}
    for name, pin in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.M | re.S):
        pins[name] = {"text": pin, "shapes": shapes(pin)}
    obstructions = re.findall(r"^  OBS\n(.*?)^  END$", body, re.M | re.S)
    if len(obstructions) != 1 or not pins:
        raise ValueError(f"{path}: no pins or no OBS")
    return pins, shapes(obstructions[0])


def shapes(block):
    found, layer = [], None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            if layer is None or len(words) != 6 or words[5] != ";":
                raise ValueError(f"cannot read {line.strip()!r}")
            found.append((layer, *(round(float(v) * 1000) for v in words[1:5])))
    return found


def near(a, b, gap):
    return a[1] - gap < b[3] and b[1] - gap < a[3] and a[2] - gap < b[4] and b[2] - gap < a[4]


def landings(pins, obstructions, name):
    others = [s for s in obstructions if s[0] == "Metal2"]
    for other, pin in pins.items():
        if other != name:
            others += [s for s in pin["shapes"] if s[0] == "Metal2"]
    return [bar for bar in pins[name]["shapes"]
            if bar[0] == "Metal1" and bar[3] - bar[1] >= LANDING and bar[4] - bar[2] >= PAD
            and not any(near(bar, other, M2_SPACE) for other in others)]


@pytest.mark.parametrize("cell", ["amvel_lsconv_1", "amvel_lsgate_1", "amvel_lsmux2_1"])
def test_every_signal_pin_lands_on_any_track(cell):
    pins, obstructions = read_lef(ROOT / "lef" / f"{cell}.lef")
    signal = [name for name, pin in pins.items() if "USE SIGNAL" in pin["text"]]
    assert signal
    for name in signal:
        assert landings(pins, obstructions, name), f"{cell} pin {name} has no landing"
        text = pins[name]["text"]
        key = "ANTENNAGATEAREA" if "DIRECTION INPUT" in text else "ANTENNADIFFAREA"
        assert re.search(rf"^    {key} [0-9.]+ ;$", text, re.M), f"{cell} pin {name} has no {key}"


def test_bar_one_grid_step_short_is_no_landing():
    pins, obstructions = read_lef(CASES / "lef_landing.lef")
    assert landings(pins, obstructions, "A")
    assert not landings(pins, obstructions, "B")


def test_bar_crowded_by_metal2_is_no_landing():
    pins, obstructions = read_lef(CASES / "lef_landing.lef")
    assert not landings(pins, obstructions, "C")


def test_garbled_lef_fails():
    with pytest.raises(ValueError):
        read_lef(CASES / "lef_landing_garbled.lef")
