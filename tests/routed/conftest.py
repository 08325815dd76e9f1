import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BUILT = ROOT / "build/block/results/ihp-sg13g2/amvel_bridge/base/6_final_pwr.v"


@pytest.fixture(scope="session")
def routed_netlist():
    path = Path(os.environ.get("AMVEL_NETLIST", BUILT))
    if not path.is_file():
        pytest.fail(f"no routed netlist at {path}; make -C block builds it, or AMVEL_NETLIST names one")
    return path
