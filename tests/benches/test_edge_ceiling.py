import re
import subprocess
import tomllib

import pytest

from conftest import ROOT

CELLCHAR = ROOT / "build" / "cmake" / "cellchar"
LIBRARY = ROOT / "cells" / "amvel_sg13g2.char.toml"
EXTRACTED = ROOT / "build" / "extracted"
VALUE = re.compile(r"^(cc_\w+) = (\S+)$")

# The fastest grid point of the library is its least slew and load at the fast corner. The
# reference run holds the edge run's ceiling at 1 ps over the whole transient.
FASTEST = {"slews": "[0.0186]", "loads": "[0.001]", "reference_slew": "0.0186", "reference_load": "0.001"}
REFERENCE = {**FASTEST, "min_step_ps": "1", "max_step_ps": "1"}


def library_with(path, changes):
    text = LIBRARY.read_text()
    for key, value in changes.items():
        text, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value}", text)
        assert count == 1, f"{LIBRARY.name} has no single {key} line"
    path.write_text(text)
    tomllib.loads(text)
    return path


def session_values(work, case):
    logs = list(work.glob(f"amvel_lsconv_1/fast/{case}/run.log"))
    assert len(logs) == 1, f"no run of {case}"
    values = {}
    for line in logs[0].read_text().splitlines():
        match = VALUE.match(line.strip())
        if match and match.group(1) not in values:
            values[match.group(1)] = float(match.group(2))
    for name in ("cc_delay", "cc_slew", "cc_step", "cc_edge"):
        assert name in values, f"{case} printed no {name}"
    return values


def cellchar_fast(folder, library):
    command = [str(CELLCHAR), "--limits", str(ROOT / "signoff" / "amvel.limits.toml"), "--library", str(library),
               "--cell", str(ROOT / "cells" / "amvel_lsconv_1" / "amvel_lsconv_1.char.toml"),
               "--extracted", str(EXTRACTED), "--lef", str(ROOT / "lef"), "--work", str(folder / "work"),
               "--out", str(folder / "lib"), "--corner", "fast", "-j", "2"]
    return subprocess.run(command, capture_output=True, text=True)


def characterise(folder, changes):
    assert (EXTRACTED / "amvel_lsconv_1.spice").is_file(), "run make extract first"
    result = cellchar_fast(folder, library_with(folder / "library.toml", changes))
    assert result.returncode == 0, result.stderr
    return {case: session_values(folder / "work", case) for case in ("X_0_A", "X_1_A")}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    product = characterise(tmp_path_factory.mktemp("product"), FASTEST)
    reference = characterise(tmp_path_factory.mktemp("reference"), REFERENCE)
    return product, reference


@pytest.mark.parametrize("case", ["X_0_A", "X_1_A"], ids=["rise", "fall"])
def test_fastest_point_within_one_percent_of_a_1ps_run(runs, case):
    product, reference = runs
    print(f"{case}: ceiling {product[case]['cc_step'] * 1e12:.3f} ps, slew {product[case]['cc_slew'] * 1e12:.3f} "
          f"against {reference[case]['cc_slew'] * 1e12:.3f} ps, delay {product[case]['cc_delay'] * 1e12:.3f} "
          f"against {reference[case]['cc_delay'] * 1e12:.3f} ps")
    assert reference[case]["cc_step"] == pytest.approx(1e-12, rel=1e-6, abs=0)
    # the product's ceiling is 5 % of its first run's slew, which is not the reference's 1 ps
    assert product[case]["cc_step"] == pytest.approx(0.05 * product[case]["cc_edge"], rel=1e-6, abs=0)
    assert product[case]["cc_step"] != pytest.approx(1e-12, rel=0.01, abs=0)
    assert product[case]["cc_slew"] == pytest.approx(reference[case]["cc_slew"], rel=0.01, abs=0)
    assert product[case]["cc_delay"] == pytest.approx(reference[case]["cc_delay"], rel=0.01, abs=0)


def test_library_without_the_ceiling_share_fails(tmp_path):
    text = re.sub(r"(?m)^edge_share = .*\n", "", LIBRARY.read_text())
    (tmp_path / "library.toml").write_text(text)
    result = cellchar_fast(tmp_path, tmp_path / "library.toml")
    assert result.returncode == 1
    assert "edge_share" in result.stderr
