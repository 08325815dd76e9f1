import os

import pytest

from conftest import CASES, figures, run_soa


def measure(netlist, waves):
    result = run_soa(CASES / netlist, "--waves", CASES / waves)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def test_short_spike_is_not_held():
    found = measure("bench_soa_hv.spice", "bench_soa_spike.txt")
    assert found["hv_excess_mv"] == 0
    assert found["hv_peak_mv"] == pytest.approx(400, abs=0.01)


def test_excess_held_for_2_ns_fails_a_50_mv_row():
    found = measure("bench_soa_hv.spice", "bench_soa_held_60mv.txt")
    assert found["hv_excess_mv"] == pytest.approx(60, abs=0.01)
    assert found["hv_excess_mv"] > 50


def test_hold_just_under_1_ns():
    found = measure("bench_soa_hv.spice", "bench_soa_hold_under.txt")
    assert found["hv_excess_mv"] == 0
    assert found["hv_peak_mv"] == pytest.approx(100, abs=0.01)


def test_hold_just_over_1_ns():
    found = measure("bench_soa_hv.spice", "bench_soa_hold_over.txt")
    assert found["hv_excess_mv"] == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("netlist", ["bench_soa_pair.spice", "bench_soa_pair_swapped.spice"])
def test_greater_of_two_devices(netlist):
    found = measure(netlist, "bench_soa_pair.txt")
    assert found["hv_excess_mv"] == pytest.approx(80, abs=0.01)
    assert found["hv_peak_mv"] == pytest.approx(80, abs=0.01)


def test_lv_device_judged_against_vdd():
    found = measure("bench_soa_mixed.spice", "bench_soa_mixed.txt")
    assert found["lv_excess_mv"] == pytest.approx(100, abs=0.01)
    assert found["hv_excess_mv"] == 0
    assert found["hv_peak_mv"] == 0


@pytest.mark.parametrize(
    "waves, device",
    [("bench_soa_nested_inner.txt", "Xhalf.XMN1"), ("bench_soa_nested_outer.txt", "XMN2")],
    ids=["inner device greater", "outer device greater"],
)
def test_devices_of_an_included_instance(waves, device):
    result = run_soa(CASES / "bench_soa_nested.spice", "--waves", CASES / waves)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["hv_excess_mv"] == pytest.approx(90, abs=0.01)
    assert f"hv held excess on {device} " in result.stdout


def test_instance_port_takes_the_net_of_the_level_above():
    # Y of the instance is OUT above it, the only net raised here
    found = measure("bench_soa_nested.spice", "bench_soa_nested_port.txt")
    assert found["hv_excess_mv"] == pytest.approx(110, abs=0.01)


def test_inner_net_under_its_extracted_name():
    found = measure("bench_soa_nested.spice", "bench_soa_nested_flat.txt")
    assert found["hv_excess_mv"] == pytest.approx(90, abs=0.01)


@pytest.mark.parametrize(
    "netlist, waves",
    [
        ("bench_soa_hv.spice", "bench_soa_absent.txt"),
        ("bench_soa_absent.spice", "bench_soa_spike.txt"),
        ("bench_soa_hv.spice", "bench_soa_garbled.txt"),
        ("bench_soa_pair.spice", "bench_soa_spike.txt"),
        ("bench_soa_resistor.spice", "bench_soa_spike.txt"),
        ("bench_soa_hv.spice", "bench_soa_short.txt"),
        ("bench_soa_nested_missing.spice", "bench_soa_nested_inner.txt"),
        ("bench_soa_nested_loop.spice", "bench_soa_nested_inner.txt"),
        ("bench_soa_nested_ports.spice", "bench_soa_nested_inner.txt"),
        ("bench_soa_nested_inside.spice", "bench_soa_nested_inner.txt"),
        ("bench_soa_nested.spice", "bench_soa_held_60mv.txt"),
    ],
    ids=[
        "missing waves", "missing netlist", "garbled line", "missing net", "unknown device", "short run",
        "missing include", "include loop", "instance port count", "instance inside itself", "missing inner net",
    ],
)
def test_unreadable_input_fails(netlist, waves):
    result = run_soa(CASES / netlist, "--waves", CASES / waves)
    assert result.returncode != 0
    assert "_mv" not in result.stdout


def test_no_run_folder_fails():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run_soa(CASES / "bench_soa_hv.spice", env=env)
    assert result.returncode != 0


def test_reads_run_folder(tmp_path):
    (tmp_path / "soa_waves.txt").write_text((CASES / "bench_soa_held_60mv.txt").read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_soa(CASES / "bench_soa_hv.spice", env=env)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["hv_excess_mv"] == pytest.approx(60, abs=0.01)


def test_run_folders_start_ngspice_on_one_thread(run_folder):
    lines = (run_folder / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
