import math
import os
import subprocess
import tomllib

import pytest

from conftest import CASES, ROOT, figures, inline, run_deck, run_soa

SUPPLIES = {"vdd": 1.2, "vddh": 3.3}
TRUTH = {
    "standin_low": 0,
    "standin_high": 1,
    "standin_select": 1,
    "standin_swap": 0,
    "standin_leak": 0,
    "standin_leak_ohm": "1e12",
    "standin_core_leak_ohm": "1e12",
    "standin_overshoot": 0,
}
PATHS = {
    "standin_delay0": "300p",
    "standin_delay1": "300p",
    "standin_delay0_other_high": "300p",
    "standin_delay1_other_high": "300p",
    "standin_trip0": 0.6,
    "standin_trip1": 0.6,
}
# the four cells of the speed deck, in its order: data path and the level of the other data input
SPEED_CELLS = ["standin_delay0", "standin_delay1", "standin_delay0_other_high", "standin_delay1_other_high"]
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "amvel.limits.toml").read_text())["spec"]}
SCHEMATIC = ROOT / "cells" / "amvel_lsmux2_1" / "amvel_lsmux2_1.spice"


def truth(folder, **changes):
    params = {**SUPPLIES, **TRUTH, **changes}
    return figures(run_deck(folder, "truth_lsmux2.sp", "bench_standin_mux_truth.spice", params))


def paths(folder, deck, **changes):
    return figures(run_deck(folder, deck, "bench_standin_mux_paths.spice", {**SUPPLIES, **PATHS, **changes}))


def attempt(folder, deck, standin, params):
    """Run a deck that may stop on an ngspice error, and return the exit code and the output."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    settings = " ".join(f"{name}={value}" for name, value in params.items())
    body = inline([f".param {settings}", f".include {CASES / standin}"] + lines[1:], ROOT / "benches")
    (folder / "run.sp").write_text("\n".join([lines[0]] + body) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout


# truth

def test_truth_clean_cell(run_folder):
    assert truth(run_folder)["mismatches"] == 0


# twenty-two settled windows: four in each of the three select rows with fast data edges, and ten
# in the walk with slow ones
@pytest.mark.parametrize("current, expected", [(0.9e-6, 0), (1.1e-6, 22)])
def test_truth_settled_vddh_current(run_folder, current, expected):
    found = truth(run_folder, standin_leak_ohm=SUPPLIES["vddh"] / current)
    assert found["mismatches"] == expected


@pytest.mark.parametrize("current, expected", [(0.9e-6, 0), (1.1e-6, 22)])
def test_truth_settled_vdd_current(run_folder, current, expected):
    found = truth(run_folder, standin_core_leak_ohm=SUPPLIES["vdd"] / current)
    assert found["mismatches"] == expected


@pytest.mark.parametrize("high, expected", [(0.91, 0), (0.89, 11)])
def test_truth_high_level(run_folder, high, expected):
    assert truth(run_folder, standin_high=high)["mismatches"] == expected


@pytest.mark.parametrize("low, expected", [(0.09, 0), (0.11, 11)])
def test_truth_low_level(run_folder, low, expected):
    assert truth(run_folder, standin_low=low)["mismatches"] == expected


def test_truth_cell_that_ignores_the_select(run_folder):
    # X follows A0 while A1 is selected, so it stays low at the select to A1, and X and NODE_B
    # follow the toggling A0. A0 happens to match A1 after the fall and the rise of A1. In the walk
    # with slow edges the same five fail: X at the select to A1 and across the rise and the fall
    # of A0, and NODE_B after both.
    found = truth(run_folder, standin_select=0)
    assert found["x_select_a1"] == pytest.approx(0, abs=1e-3)
    assert found["mismatches"] == 10


def test_truth_cell_with_the_rows_swapped(run_folder):
    # only the five checks where A0 and A1 agree pass: X at the start, after the fall and rise of
    # A1 and after the last rise of A0, and NODE_B at 119 ns; in the walk with slow edges, the four
    # checks of X after each edge of a selected input
    found = truth(run_folder, standin_swap=1)
    assert found["x_a0_rise"] == pytest.approx(0, abs=1e-3)
    assert found["mismatches"] == 21


@pytest.mark.parametrize("leak, expected", [(0.09, 0), (0.11, 21)])
def test_truth_disabled_input_leaks_to_x(run_folder, leak, expected):
    # X and NODE_B move by the leak wherever A0 and A1 differ, so the same checks pass as with the
    # rows swapped
    found = truth(run_folder, standin_leak=leak)
    assert found["mismatches"] == expected


def test_truth_without_node_b_prints_no_count(run_folder):
    _, output = attempt(run_folder, "truth_lsmux2.sp", "bench_standin_mux_bare.spice", SUPPLIES)
    assert "mismatches" not in figures(output)
    assert not (run_folder / "soa_waves.txt").exists()
    result = run_soa(SCHEMATIC, env=dict(os.environ, SIGNOFF_DIR=str(run_folder)))
    assert result.returncode != 0
    assert "soa_waves.txt" in result.stderr


def test_held_excess_of_a_simulated_overshoot_in_core_1(run_folder):
    # PA of core 1 climbs 300 mV over VDDH in 2 ns and falls back in 4 ns, so it spends 1 ns
    # above 250 mV. The schematic names the devices of both cores, so every net of each must be in
    # the waves.
    truth(run_folder, standin_overshoot=0.3)
    result = run_soa(SCHEMATIC, env=dict(os.environ, SIGNOFF_DIR=str(run_folder)))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["hv_excess_mv"] == pytest.approx(250, abs=1)
    assert found["hv_peak_mv"] == pytest.approx(300, abs=1)
    assert found["lv_excess_mv"] == pytest.approx(0, abs=0.01)
    assert "Xcore1." in result.stdout


# speed

@pytest.mark.parametrize(
    "delays",
    [(500, 300, 350, 400), (300, 500, 400, 350), (350, 400, 500, 300), (400, 350, 300, 500)],
    ids=["path 0 other low slowest", "path 1 other low slowest", "path 0 other high slowest", "path 1 other high slowest"],
)
def test_speed_reports_the_slowest_cell(run_folder, delays):
    found = paths(run_folder, "speed_lsmux2.sp", **{name: f"{delay}p" for name, delay in zip(SPEED_CELLS, delays)})
    assert found["tp_rise"] == pytest.approx(500e-12, abs=2e-12)
    assert found["tp_fall"] == pytest.approx(500e-12, abs=2e-12)
    assert found["tp_max_ps"] == pytest.approx(500, abs=2)


@pytest.mark.parametrize("path", [0, 1])
def test_speed_with_a_path_stuck_low_fails(run_folder, path):
    # X reads the stuck path until A falls, and its first rise comes 20 ns late
    found = paths(run_folder, "speed_lsmux2.sp", **{f"standin_trip{path}": 5})
    assert "tp_max_ps" not in found or found["tp_max_ps"] > LIMITS["lsmux2_speed"]["max"]


@pytest.mark.parametrize("path", [0, 1])
def test_speed_with_a_path_stuck_high_fails(run_folder, path):
    # the higher output is read after the rise of A, so the stuck path holds X high at the fall
    found = paths(run_folder, "speed_lsmux2.sp", **{f"standin_trip{path}": -1})
    assert "tp_max_ps" not in found or found["tp_max_ps"] > LIMITS["lsmux2_speed"]["max"]


# flip

def flip(folder, trip0, trip1):
    return paths(folder, "flip_lsmux2.sp", vddh=3.6, standin_trip0=trip0, standin_trip1=trip1)


@pytest.mark.parametrize("trip0, trip1", [(0.8, 0.7), (0.7, 0.8)], ids=["path 0 higher", "path 1 higher"])
def test_flip_reports_the_higher_trip(run_folder, trip0, trip1):
    # X reaches 90% of VDDH once A is ln(9)/200 above the trip level, found to the bench's 2 mV
    found = flip(run_folder, trip0, trip1)
    lowest = 0.8 + math.log(9) / 200
    assert lowest <= found["vdd_min_v"] <= lowest + 0.002


@pytest.mark.parametrize("trip0, trip1", [(1.6, 0.7), (0.7, 1.6), (-1, 0.7), (0.7, -1)])
def test_flip_with_a_stuck_path_prints_no_figure(run_folder, trip0, trip1):
    assert "vdd_min_v" not in flip(run_folder, trip0, trip1)


def test_flip_without_node_b_prints_no_figure(run_folder):
    code, output = attempt(run_folder, "flip_lsmux2.sp", "bench_standin_mux_bare.spice", {**SUPPLIES, "vddh": 3.6})
    assert code != 0
    assert "vdd_min_v" not in figures(output)


# threshold

@pytest.mark.parametrize(
    "trip0, trip1",
    [(0.4, 0.5), (0.5, 0.4), (0.9, 0.7), (0.7, 0.9)],
    ids=["under half, path 1 higher", "under half, path 0 higher", "over half, path 0 higher", "over half, path 1 higher"],
)
def test_threshold_reports_the_later_path(run_folder, trip0, trip1):
    # a path that trips under VDD/2 on the rise, or over it on the fall, is read while it is the later
    found = paths(run_folder, "threshold_lsmux2.sp", standin_trip0=trip0, standin_trip1=trip1)
    assert found["rise_frac"] == pytest.approx(max(trip0, trip1) / 1.2, abs=0.003)
    assert found["fall_frac"] == pytest.approx(min(trip0, trip1) / 1.2, abs=0.003)


@pytest.mark.parametrize("path", [0, 1])
def test_threshold_with_a_path_stuck_low_fails(run_folder, path):
    # X rises only when the selection changes over, with A at the top of the ramp
    found = paths(run_folder, "threshold_lsmux2.sp", **{f"standin_trip{path}": 2})
    row = LIMITS["lsmux2_rise_threshold"]["max"]
    assert "rise_frac" not in found or found["rise_frac"] > row


@pytest.mark.parametrize("path", [0, 1])
def test_threshold_with_a_path_stuck_high_prints_no_fall(run_folder, path):
    found = paths(run_folder, "threshold_lsmux2.sp", **{f"standin_trip{path}": -1})
    assert "fall_frac" not in found


# contention

# the settle stand-in's X follows S alone, so it moves on the later edge in cases 2, 3, 6 and 7
# and on the first edge, 2 ns earlier, in cases 1, 4, 5 and 8. It rises in 2, 4, 5 and 7.
SETTLE_TAU_PS = 400
EDGE_PS = 166.67
OVERLAP_PS = 2000
ON_LATER = (2, 3, 6, 7)
ON_FIRST = (1, 4, 5, 8)
RISING = (2, 4, 5, 7)
FALLING = (1, 3, 6, 8)


def contention(folder, low, high):
    params = {**SUPPLIES, "standin_low": low, "standin_high": high, "standin_tau": f"{SETTLE_TAU_PS}p"}
    return run_deck(folder, "contention_lsmux2.sp", "bench_standin_mux_settle.spice", params)


def entry_ps(share, on_later=True):
    """Time from the later select's 50 % point until X is within share of its swing from its end."""
    # a linear ramp over one edge, then the RC: the distance left decays as
    # (tau / edge) * (exp(edge / tau) - 1) * exp(-t / tau) from the ramp's start
    tau, edge = SETTLE_TAU_PS, EDGE_PS
    from_start = tau * math.log(tau / edge * (math.exp(edge / tau) - 1) / share)
    return from_start - edge / 2 - (0 if on_later else OVERLAP_PS)


def test_contention_settles_at_a_known_time(run_folder):
    found = figures(contention(run_folder, 0, 1))
    for case in ON_LATER:
        assert found[f"settle_ps_{case}"] == pytest.approx(entry_ps(0.1), abs=2)


def test_contention_x_at_its_rail_at_the_later_edge_reads_negative(run_folder):
    # X arrived during the overlap, which the bench used to print as 0 ps
    found = figures(contention(run_folder, 0, 1))
    for case in ON_FIRST:
        final = found[f"x_final_{case}"]
        assert abs(found[f"x_at_later_{case}"] - final) < 0.1 * SUPPLIES["vddh"]
        assert found[f"settle_ps_{case}"] == pytest.approx(entry_ps(0.1, on_later=False), abs=2)


def test_contention_x_stuck_at_0_7_of_vddh_prints_no_settling(run_folder):
    # the bench used to print 0 ps here, as though X had settled at once
    output = contention(run_folder, 0.7, 0.7)
    found = figures(output)
    for case in range(1, 9):
        assert found[f"x_final_{case}"] == pytest.approx(0.7 * SUPPLIES["vddh"], abs=1e-3)
        assert f"settle_ps_{case}" not in found
        assert f"contention case {case}: X ends at 2.31 V, outside 10 % of either rail" in output


def test_contention_x_that_never_moves_prints_no_settling(run_folder):
    output = contention(run_folder, 1, 1)
    for case in range(1, 9):
        assert f"settle_ps_{case}" not in figures(output)
        assert f"contention case {case}: X stays within 10 % of its rail" in output


@pytest.mark.parametrize("high, settles", [(0.91, True), (0.89, False)], ids=["just inside", "just outside"])
def test_contention_high_level_at_the_band(run_folder, high, settles):
    found = figures(contention(run_folder, 0, high))
    for case in RISING:
        if settles:
            expected = entry_ps(0.01 / high, on_later=case in ON_LATER)
            assert found[f"settle_ps_{case}"] == pytest.approx(expected, abs=2)
        else:
            assert f"settle_ps_{case}" not in found
    for case in FALLING:
        expected = entry_ps(0.1 / high, on_later=case in ON_LATER)
        assert found[f"settle_ps_{case}"] == pytest.approx(expected, abs=2)


@pytest.mark.parametrize("low, settles", [(0.09, True), (0.11, False)], ids=["just inside", "just outside"])
def test_contention_low_level_at_the_band(run_folder, low, settles):
    found = figures(contention(run_folder, low, 1))
    for case in FALLING:
        if settles:
            expected = entry_ps(0.01 / (1 - low), on_later=case in ON_LATER)
            assert found[f"settle_ps_{case}"] == pytest.approx(expected, abs=2)
        else:
            assert f"settle_ps_{case}" not in found
    for case in RISING:
        expected = entry_ps(0.1 / (1 - low), on_later=case in ON_LATER)
        assert found[f"settle_ps_{case}"] == pytest.approx(expected, abs=2)


def test_contention_without_the_stand_in_settings_prints_no_settling(run_folder):
    code, output = attempt(run_folder, "contention_lsmux2.sp", "bench_standin_mux_settle.spice", SUPPLIES)
    assert code != 0
    assert not any(name.startswith("settle_ps_") for name in figures(output))
