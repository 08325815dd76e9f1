import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CORNERS = ("typ", "slow", "fast", "skew_sf", "skew_fs")
SHIPPED = sorted({ROOT / "lib" / f"amvel_sg13g2_{corner}.lib" for corner in CORNERS} | set((ROOT / "lib").glob("*.lib")))
TROUBLE = re.compile(r"warning|error", re.I)


def opensta(library, folder):
    assert shutil.which("sta"), "sta (OpenSTA) must be on PATH"
    (folder / "read.tcl").write_text(f"read_liberty {{{library}}}\n"
                                     "puts \"cells [llength [get_lib_cells */*]]\"\n"
                                     "exit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"],
                            cwd=folder, capture_output=True, text=True)
    return problems(result, r"^cells (\d+)$")


def yosys(library, folder):
    assert shutil.which("yosys"), "yosys must be on PATH"
    result = subprocess.run(["yosys", "-p", f'read_liberty -lib "{library}"'],
                            cwd=folder, capture_output=True, text=True)
    return problems(result, r"^Imported (\d+) cell types from liberty file\.$")


def problems(result, count_line):
    output = result.stdout + result.stderr
    found = [line for line in output.splitlines() if TROUBLE.search(line)]
    if result.returncode != 0:
        found.append(f"exit status {result.returncode}")
    counts = re.findall(count_line, output, re.M)
    if len(counts) != 1 or int(counts[0]) == 0:
        found.append("no cell read")
    return found


@pytest.mark.parametrize("reader", [opensta, yosys])
@pytest.mark.parametrize("library", SHIPPED, ids=lambda path: path.name)
def test_shipped_library_reads_cleanly(tmp_path, reader, library):
    assert library.is_file(), f"{library.relative_to(ROOT)} is missing"
    assert reader(library, tmp_path) == []


@pytest.mark.parametrize("reader", [opensta, yosys])
def test_case_library_reads_cleanly(tmp_path, reader):
    assert reader(CASES / "liberty_typ.lib", tmp_path) == []


@pytest.mark.parametrize("reader", [opensta, yosys])
def test_truncated_library_is_reported(tmp_path, reader):
    assert reader(CASES / "liberty_garbled.lib", tmp_path)


@pytest.mark.parametrize("reader", [opensta, yosys])
def test_missing_library_is_reported(tmp_path, reader):
    assert reader(tmp_path / "none.lib", tmp_path)


@pytest.mark.parametrize("reader", [opensta, yosys])
def test_wrong_direction_is_reported(tmp_path, reader):
    text = (CASES / "liberty_typ.lib").read_text()
    (tmp_path / "direction.lib").write_text(text.replace("direction : input;", "direction : inptu;", 1))
    assert reader(tmp_path / "direction.lib", tmp_path)


def test_opensta_warning_alone_is_reported(tmp_path):
    # OpenSTA loads this one and exits 0, so only its warning lines show the fault
    text = (CASES / "liberty_typ.lib").read_text()
    (tmp_path / "sense.lib").write_text(text.replace("timing_sense : non_unate;", "timing_sense : non_unat;", 1))
    found = opensta(tmp_path / "sense.lib", tmp_path)
    assert found and all(line.startswith("Warning") for line in found), found
