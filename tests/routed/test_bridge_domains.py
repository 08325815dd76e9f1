import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT_LIB = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def test_crossings_equal_interface_cells(routed_netlist):
    run = subprocess.run(
        [sys.executable, str(ROOT / "tools/domains/domains.py"), "--netlist", str(routed_netlist), "--top", "amvel_bridge",
         "--liberty", str(KIT_LIB), "--liberty", str(ROOT / "lib/amvel_sg13g2_typ.lib"),
         "--ports", str(ROOT / "block/amvel_bridge.ports"), "--power-pin", "VDD", "--ground-volts", "0",
         "--supply", "VDD=1.2", "--supply", "VDDH=3.3", "--supply", "VSS=0"],
        capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.findall(r"^crossings = (\d+)$", run.stdout, re.M)
    assert len(found) == 1, run.stdout

    # second count: instances of the library's cells, read straight from the netlist text
    instances = re.findall(r"^\s*amvel_\w+\s+\S+\s*\(", routed_netlist.read_text(), re.M)
    assert len(instances) == 8
    assert int(found[0]) == len(instances)
