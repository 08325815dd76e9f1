import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
BENCH = Path(__file__).with_name("amvel_bridge_tb.v")


def unpowered(text):
    # the kit's cell models have no supply pins, so every connection to a supply port of the block goes
    supplies = re.findall(r"^\s*inout\s+(\w+)\s*;", text, re.M)
    assert supplies, "the netlist has no supply ports"
    names = "|".join(map(re.escape, supplies))
    text = re.sub(rf",\s*\.\w+\(\s*(?:{names})\s*\)", "", text)
    text = re.sub(rf"\(\s*\.\w+\(\s*(?:{names})\s*\)\s*,?\s*", "(", text)
    assert not re.search(rf"\(\s*(?:{names})\s*\)", text), "a supply connection is left"
    return text


def simulate(netlist, folder):
    models = sorted((ROOT / "verilog").glob("amvel_*.v"))
    binary = folder / "bridge.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), "-s", "amvel_bridge_tb", str(BENCH), str(netlist),
         str(KIT / "sg13g2_stdcell.v"), str(KIT / "sg13g2_udp.v"), *map(str, models)],
        capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    assert run.returncode == 0, run.stderr
    figures = dict(re.findall(r"^(checked|mismatches) = (\d+)$", run.stdout, re.M))
    assert set(figures) == {"checked", "mismatches"}, run.stdout
    return int(figures["checked"]), int(figures["mismatches"]), run.stdout


def test_routed_block_does_its_function(routed_netlist, tmp_path):
    netlist = tmp_path / "unpowered.v"
    netlist.write_text(unpowered(routed_netlist.read_text()))
    checked, mismatches, text = simulate(netlist, tmp_path)
    assert checked == 200
    assert mismatches == 0, text


def test_bench_sees_swapped_outputs(routed_netlist, tmp_path):
    # the same netlist with the two output ports of u_conv and u_lift_en swapped must fail
    text = unpowered(routed_netlist.read_text())
    swapped = text.replace(".X(q_conv)", ".X(swap_tmp)").replace(".X(q_park)", ".X(q_conv)").replace(
        ".X(swap_tmp)", ".X(q_park)")
    assert swapped != text
    netlist = tmp_path / "swapped.v"
    netlist.write_text(swapped)
    checked, mismatches, _ = simulate(netlist, tmp_path)
    assert checked == 200
    assert mismatches > 0
