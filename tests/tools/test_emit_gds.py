import filecmp
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CELLGEN = ROOT / "build" / "cmake" / "cellgen"
CELL = "amvel_lsconv_1"


def emit(shapes, gds):
    command = [sys.executable, str(ROOT / "scripts" / "emit_gds.py"), str(shapes), str(gds)]
    return subprocess.run(command, capture_output=True, text=True)


def generate(folder):
    folder.mkdir()
    command = [str(CELLGEN), "--rules", str(ROOT / "tech" / "sg13g2.rules"),
               "--schematic", str(ROOT / "cells" / CELL / f"{CELL}.spice"),
               "--recipe", str(ROOT / "cells" / CELL / f"{CELL}.place"),
               "--shapes", str(folder / "cell.shapes"), "--lef", str(folder / "cell.lef")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    result = emit(folder / "cell.shapes", folder / "cell.gds")
    assert result.returncode == 0, result.stderr


def test_generation_twice_is_byte_equal(tmp_path):
    assert CELLGEN.is_file(), "build cellgen first (make tools)"
    generate(tmp_path / "first")
    generate(tmp_path / "second")
    for name in ("cell.shapes", "cell.lef", "cell.gds"):
        assert filecmp.cmp(tmp_path / "first" / name, tmp_path / "second" / name, shallow=False), name


def test_layers_and_pins_reach_the_gds(tmp_path):
    import klayout.db as klayout
    shapes = tmp_path / "c.shapes"
    shapes.write_text("cell c 960 7560\nshape Metal1 0 0 960 440 VSS\npin Metal1 0 0 960 440 VSS\n"
                      "label Metal1 480 0 VSS\nshape ThickGateOx 100 500 960 1500 -\n")
    assert emit(shapes, tmp_path / "c.gds").returncode == 0
    layout = klayout.Layout()
    layout.read(str(tmp_path / "c.gds"))
    top = layout.top_cell()
    counts = {(layout.get_info(li).layer, layout.get_info(li).datatype): top.shapes(li).size()
              for li in layout.layer_indexes()}
    assert counts == {(8, 0): 1, (8, 2): 1, (8, 25): 1, (44, 0): 1}


@pytest.mark.parametrize("text", [
    "cell c 960 7560\nshape Metal9 0 0 10 10 A\n",
    "cell c 960 7560\nshape Metal1 0 0 ten 10 A\n",
    "cell c 960 7560\nshape Metal1 0 0 10\n",
    "cell c 960 7560\nlabel Activ 0 0 A\n",
    "shape Metal1 0 0 10 10 A\n",
])
def test_garbled_shape_list_fails(tmp_path, text):
    shapes = tmp_path / "bad.shapes"
    shapes.write_text(text)
    result = emit(shapes, tmp_path / "bad.gds")
    assert result.returncode != 0
    assert not (tmp_path / "bad.gds").exists()


def test_missing_shape_list_fails(tmp_path):
    result = emit(tmp_path / "none.shapes", tmp_path / "none.gds")
    assert result.returncode != 0
