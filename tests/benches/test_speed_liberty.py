import re
import subprocess
from bisect import bisect_right
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, ROOT, figures, inline

LIBERTY = ROOT / "lib" / "amvel_sg13g2_typ.lib"
EXTRACTED = ROOT / "build" / "extracted" / "amvel_lsconv_1.spice"
LOAD_PF = 0.01
AGREE = 0.05


def index(group, name):
    return [float(value) for value in str(group[name][0]).strip('"').split(",")]


def table(path, cell, pin, related, name):
    library = parse_liberty(Path(path).read_text())
    for found in library.get_groups("cell"):
        if str(found.args[0]).strip('"') != cell:
            continue
        for output in found.get_groups("pin"):
            if str(output.args[0]).strip('"') != pin:
                continue
            for timing in output.get_groups("timing"):
                if str(timing["related_pin"]).strip('"') == related:
                    group = timing.get_groups(name)
                    assert group, f"{cell} {related} to {pin} has no {name}"
                    return index(group[0], "index_1"), index(group[0], "index_2"), group[0].get_array("values")
    raise AssertionError(f"{path} has no {name} from {related} to {pin} of {cell}")


def bracket(points, value):
    if not points[0] <= value <= points[-1]:
        raise ValueError(f"{value} lies outside the index {points[0]} to {points[-1]}")
    upper = min(max(bisect_right(points, value), 1), len(points) - 1)
    return upper - 1, (value - points[upper - 1]) / (points[upper] - points[upper - 1])


def interpolate(slews, loads, values, slew, load):
    row, across = bracket(slews, slew)
    column, down = bracket(loads, load)
    low = values[row][column] * (1 - down) + values[row][column + 1] * down
    high = values[row + 1][column] * (1 - down) + values[row + 1][column + 1] * down
    return low * (1 - across) + high * across


def bench_slew_ns():
    # the bench gives its edge from 0 to 100 %, Liberty from 20 % to 80 % of the same ramp
    deck = "\n".join(inline((ROOT / "benches" / "speed_lsconv1.sp").read_text().splitlines(), ROOT / "benches"))
    edge = re.search(r"^\.param edge=([\d.]+)p", deck, re.M)
    assert edge, "the speed bench gives no edge"
    return float(edge.group(1)) * 0.6 / 1000


@pytest.fixture(scope="module")
def bench_delays(tmp_path_factory):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing, run make extract"
    folder = tmp_path_factory.mktemp("signoff")
    command = ["signoff", "sim", "signoff/amvel.toml", "speed_lsconv1", "--corner", "typ", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    logs = list((folder / "spec" / "speed_lsconv1").glob("*/run.log"))
    assert len(logs) == 1, f"signoff sim left {len(logs)} runs, not one"
    found = figures(logs[0].read_text())
    return found["tp_rise"] * 1e9, found["tp_fall"] * 1e9


def test_bench_slew_is_100_ps():
    assert bench_slew_ns() == pytest.approx(0.1, abs=1e-5)


@pytest.mark.parametrize("edge, table_name", [(0, "cell_rise"), (1, "cell_fall")])
def test_speed_bench_against_the_typ_liberty(bench_delays, edge, table_name):
    slews, loads, values = table(LIBERTY, "amvel_lsconv_1", "X", "A", table_name)
    expected = interpolate(slews, loads, values, bench_slew_ns(), LOAD_PF)
    measured = bench_delays[edge]
    print(f"{table_name}: bench {measured * 1000:.1f} ps, Liberty {expected * 1000:.1f} ps")
    assert measured == pytest.approx(expected, rel=AGREE)


GRID = ([0.1, 0.3], [0.01, 0.03], [[1.0, 2.0], [3.0, 5.0]])


def test_interpolation_on_a_node_is_the_entry():
    assert interpolate(*GRID, 0.3, 0.01) == pytest.approx(3.0)
    assert interpolate(*GRID, 0.1, 0.03) == pytest.approx(2.0)


def test_interpolation_between_nodes():
    assert interpolate(*GRID, 0.2, 0.02) == pytest.approx((1 + 2 + 3 + 5) / 4)
    assert interpolate(*GRID, 0.15, 0.01) == pytest.approx(1.5)


@pytest.mark.parametrize("slew, load", [(0.09, 0.02), (0.31, 0.02), (0.2, 0.031)])
def test_interpolation_outside_the_index_fails(slew, load):
    with pytest.raises(ValueError):
        interpolate(*GRID, slew, load)


def test_garbled_liberty_fails():
    with pytest.raises(Exception):
        table(CASES / "liberty_garbled.lib", "amvel_lsconv_1", "X", "A", "cell_rise")


def test_missing_arc_fails():
    with pytest.raises(AssertionError):
        table(LIBERTY, "amvel_lsconv_1", "X", "B", "cell_rise")
