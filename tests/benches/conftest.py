import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture
def run_folder(tmp_path):
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT must be set to the folder that holds ihp-sg13g2"
    osdi = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    for name in OSDI:
        assert (osdi / name).is_file(), f"{osdi / name} is missing"
    lines = ["set num_threads=1"] + [f"osdi '{osdi / name}'" for name in OSDI]
    (tmp_path / ".spiceinit").write_text("\n".join(lines) + "\n")
    return tmp_path


def run_deck(folder, deck, standin, params):
    """Run a bench deck in folder against a stand-in cell, the way signoff feeds it parameters."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    settings = " ".join(f"{name}={value}" for name, value in params.items())
    header = [lines[0], f".param {settings}", f".include {CASES / standin}"]
    (folder / "run.sp").write_text("\n".join(header + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def run_soa(*arguments, env=None):
    command = [sys.executable, str(ROOT / "benches" / "soa_excess.py"), *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
