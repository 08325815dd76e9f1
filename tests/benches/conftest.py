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


def agree(name, measured, expected, share):
    print(f"{name}: {measured:.4g} against {expected:.4g}")
    assert measured > 0 and expected > 0, f"{name}: {measured:.4g} and {expected:.4g} are not both positive"
    assert abs(measured - expected) <= share * expected, (
        f"{name}: {measured:.4g} and {expected:.4g} differ by more than {share:.0%}")


def spice_folder(folder):
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT must be set to the folder that holds ihp-sg13g2"
    osdi = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    for name in OSDI:
        assert (osdi / name).is_file(), f"{osdi / name} is missing"
    lines = ["set num_threads=1"] + [f"osdi '{osdi / name}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


@pytest.fixture
def run_folder(tmp_path):
    return spice_folder(tmp_path)


def inline(lines, folder):
    """Lines with each .include read in place, relative to the file that names it, as signoff reads them."""
    text = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            assert len(words) == 2, f"'{line}' does not name one file"
            path = Path(words[1].strip("'\"").replace("$ROOT", str(ROOT)))
            path = path if path.is_absolute() else folder / path
            assert path.is_file(), f"{path} is missing"
            text += inline(path.read_text().splitlines(), path.parent)
        else:
            text.append(line)
    return text


def run_deck(folder, deck, standins, params, stopped=False):
    """Run a bench deck in folder against stand-in cells, the way signoff feeds it parameters.
    With stopped, the deck's last transient stops, and ngspice then exits with an error."""
    standins = [standins] if isinstance(standins, str) else standins
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    settings = " ".join(f"{name}={value}" for name, value in params.items())
    header = [f".param {settings}"] + [f".include {CASES / standin}" for standin in standins]
    body = inline(header + lines[1:], ROOT / "benches")
    (folder / "run.sp").write_text("\n".join([lines[0]] + body) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert (result.returncode != 0) == stopped, result.stdout + result.stderr
    return result.stdout + (result.stderr if stopped else "")


def run_soa(*arguments, env=None):
    command = [sys.executable, str(ROOT / "benches" / "soa_excess.py"), *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
