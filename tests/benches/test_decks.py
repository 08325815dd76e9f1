import math
import os

import pytest

from conftest import ROOT, figures, run_deck, run_soa

SUPPLIES = {"vdd": 1.2, "vddh": 3.3}
TRUTH = {"standin_low": 0, "standin_high": 1, "standin_sense": 1, "standin_leak_ohm": "1e12", "standin_overshoot": 0}


def truth(folder, **changes):
    return figures(run_deck(folder, "truth_lsconv1.sp", "bench_standin_truth.spice", {**SUPPLIES, **TRUTH, **changes}))


def test_truth_clean_cell(run_folder):
    assert truth(run_folder)["mismatches"] == 0


@pytest.mark.parametrize("current, expected", [(0.9e-6, 0), (1.1e-6, 5)])
def test_truth_settled_supply_current(run_folder, current, expected):
    found = truth(run_folder, standin_leak_ohm=SUPPLIES["vddh"] / current)
    assert found["mismatches"] == expected


@pytest.mark.parametrize("high, expected", [(0.91, 0), (0.89, 2)])
def test_truth_high_level(run_folder, high, expected):
    assert truth(run_folder, standin_high=high)["mismatches"] == expected


@pytest.mark.parametrize("low, expected", [(0.09, 0), (0.11, 3)])
def test_truth_low_level(run_folder, low, expected):
    assert truth(run_folder, standin_low=low)["mismatches"] == expected


def test_truth_inverted_cell(run_folder):
    # all five settled states
    assert truth(run_folder, standin_sense=-1)["mismatches"] == 5


def test_held_excess_of_a_simulated_overshoot(run_folder):
    # N1 climbs 300 mV over VDDH in 2 ns and falls back in 4 ns, so it spends 1 ns above
    # 300 * (1 - 1/6) = 250 mV
    truth(run_folder, standin_overshoot=0.3)
    schematic = ROOT / "cells" / "amvel_lsconv_1" / "amvel_lsconv_1.spice"
    result = run_soa(schematic, env=dict(os.environ, SIGNOFF_DIR=str(run_folder)))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["hv_excess_mv"] == pytest.approx(250, abs=1)
    assert found["hv_peak_mv"] == pytest.approx(300, abs=1)
    assert found["lv_excess_mv"] == pytest.approx(0, abs=0.01)


# the lsgate1 decks share their body with the lsconv1 ones, and the gate stand-in leaves X at half
# VDDH unless the deck enables the cell
CELLS = {"lsconv1": [], "lsgate1": ["bench_standin_gate.spice"]}
BOTH = pytest.mark.parametrize("cell", CELLS)


def shared(folder, bench, cell, standin, params):
    return run_deck(folder, f"{bench}_{cell}.sp", [standin] + CELLS[cell], params)


@BOTH
def test_threshold_edges(run_folder, cell):
    found = figures(shared(run_folder, "threshold", cell, "bench_standin_threshold.spice", SUPPLIES))
    assert found["rise_frac"] == pytest.approx(0.7 / 1.2, abs=0.003)
    assert found["fall_frac"] == pytest.approx(0.5 / 1.2, abs=0.003)


def test_threshold_ramp_that_stops_twice_gives_no_trip_level(run_folder):
    # the loop closes at 4.5 us, on the falling ramp, and stops both runs there
    params = {**SUPPLIES, "standin_stop": "4.5u"}
    output = run_deck(run_folder, "threshold_lsconv1.sp", "bench_standin_threshold_stop.spice", params, stopped=True)
    assert output.count("Timestep too small") == 2
    assert "rise_frac" not in figures(output) and "fall_frac" not in figures(output)
    assert "the ramp stopped twice" in output


def test_threshold_stand_in_that_stops_after_the_ramps(run_folder):
    # the same stand-in with the loop closing after the end of the run trips as the plain one
    params = {**SUPPLIES, "standin_stop": "8u"}
    found = figures(run_deck(run_folder, "threshold_lsconv1.sp", "bench_standin_threshold_stop.spice", params))
    assert found["rise_frac"] == pytest.approx(0.7 / 1.2, abs=0.003)
    assert found["fall_frac"] == pytest.approx(0.5 / 1.2, abs=0.003)


def flip(folder, trip, cell="lsconv1"):
    params = {**SUPPLIES, "vddh": 3.6, "standin_trip": trip}
    return shared(folder, "flip", cell, "bench_standin_flip.spice", params)


@BOTH
def test_flip_finds_lowest_supply(run_folder, cell):
    # X reaches 90% of VDDH once A is ln(9)/200 above the trip level, and the bisection stops at
    # the first bracket within its 2 mV resolution, which is 1.2 V / 1024
    found = figures(flip(run_folder, 0.7, cell))
    lowest = 0.7 + math.log(9) / 200
    assert lowest <= found["vdd_min_v"] <= lowest + 0.002
    assert 0.001 < found["flip_bracket_v"] <= 0.002
    assert found["flip_bracket_v"] == pytest.approx(1.2 / 1024)


@BOTH
def test_flip_passing_at_the_floor_reports_the_floor(run_folder, cell):
    assert figures(flip(run_folder, 0.1, cell))["vdd_min_v"] == pytest.approx(0.3)


@BOTH
def test_flip_failing_at_the_top_prints_no_figure(run_folder, cell):
    output = flip(run_folder, 1.6, cell)
    assert "vdd_min_v" not in figures(output)
    assert "misses an edge" in output


def flip_stopping(folder, low, high, stopped):
    params = {**SUPPLIES, "vddh": 3.6, "standin_trip": 0.7, "standin_stop_low": low, "standin_stop_high": high}
    return run_deck(folder, "flip_lsconv1.sp", "bench_standin_flip_stop.spice", params, stopped)


def test_flip_trial_that_stops_twice_prints_no_figure(run_folder):
    # the fourth trial, at 0.6 V, stops with both ceilings; a verdict carried over from the
    # 0.9 V trial before it would have ended the search at 0.600 V
    output = flip_stopping(run_folder, 0.59, 0.61, stopped=True)
    assert output.count("Timestep too small") == 2
    assert "vdd_min_v" not in figures(output)
    assert "the trial at 0.6 V stopped twice" in output


def test_flip_stand_in_that_never_stops_in_the_search(run_folder):
    # the same stand-in with a window that no trial falls in finds the lowest supply as the plain
    # stand-in does
    found = figures(flip_stopping(run_folder, 0.40, 0.41, stopped=False))
    lowest = 0.7 + math.log(9) / 200
    assert lowest <= found["vdd_min_v"] <= lowest + 0.002


@BOTH
@pytest.mark.parametrize("joined", [0, 1], ids=["rise slower", "fall slower"])
def test_speed_reports_the_slower_edge(run_folder, cell, joined):
    params = {**SUPPLIES, "standin_early": "300p", "standin_late": "500p", "standin_or": joined}
    found = figures(shared(run_folder, "speed", cell, "bench_standin_speed.spice", params))
    slow, fast = (found["tp_rise"], found["tp_fall"]) if joined == 0 else (found["tp_fall"], found["tp_rise"])
    assert slow == pytest.approx(500e-12, abs=2e-12)
    assert fast == pytest.approx(300e-12, abs=2e-12)
    assert found["tp_max_ps"] == pytest.approx(500, abs=2)


@BOTH
def test_speed_without_an_output_edge_prints_no_figure(run_folder, cell):
    params = {**SUPPLIES, "standin_trip": 5}
    found = figures(shared(run_folder, "speed", cell, "bench_standin_flip.spice", params))
    assert "tp_max_ps" not in found
