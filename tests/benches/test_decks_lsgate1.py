import os

import pytest

from conftest import ROOT, figures, run_deck, run_soa

SUPPLIES = {"vdd": 1.2, "vddh": 3.3}
TRUTH = {
    "standin_low": 0,
    "standin_high": 1,
    "standin_sense": 1,
    "standin_gating": 1,
    "standin_droop": 0,
    "standin_leak_ohm": "1e12",
    "standin_core_leak_ohm": "1e12",
    "standin_floating_amp": 0,
    "standin_overshoot": 0,
    "standin_na_dip": 0,
}
GATED = {"standin_iddh": 0, "standin_edge_charge": 0, "standin_couple": "1f"}


def truth(folder, **changes):
    params = {**SUPPLIES, **TRUTH, **changes}
    return figures(run_deck(folder, "truth_lsgate1.sp", "bench_standin_gate_truth.spice", params))


def gated(folder, **changes):
    params = {**SUPPLIES, **GATED, **changes}
    return figures(run_deck(folder, "gated_lsgate1.sp", "bench_standin_gated.spice", params))


def test_truth_clean_cell(run_folder):
    assert truth(run_folder)["mismatches"] == 0


# eighteen settled states: nine enabled, seven gated and two in the high-impedance row, since the
# gated and high-impedance rows are each entered with A high as well, and the slow edges of A
# add three enabled and three gated states
@pytest.mark.parametrize("current, expected", [(0.9e-6, 0), (1.1e-6, 18)])
def test_truth_settled_vddh_current(run_folder, current, expected):
    found = truth(run_folder, standin_leak_ohm=SUPPLIES["vddh"] / current)
    assert found["mismatches"] == expected


@pytest.mark.parametrize("current, expected", [(0.9e-6, 0), (1.1e-6, 18)])
def test_truth_settled_vdd_current(run_folder, current, expected):
    found = truth(run_folder, standin_core_leak_ohm=SUPPLIES["vdd"] / current)
    assert found["mismatches"] == expected


# the high-impedance row is entered twice, once with A low and once with A high
@pytest.mark.parametrize("current, expected", [(0.9e-6, 0), (1.1e-6, 2)])
def test_truth_current_in_the_high_impedance_row(run_folder, current, expected):
    assert truth(run_folder, standin_floating_amp=current)["mismatches"] == expected


@pytest.mark.parametrize("high, expected", [(0.91, 0), (0.89, 10)])
def test_truth_high_level(run_folder, high, expected):
    # X is high in three enabled states, in all four gated states and in the high-impedance row
    # entered with A high, which keeps the level that X had on entry
    assert truth(run_folder, standin_high=high)["mismatches"] == expected


@pytest.mark.parametrize("low, expected", [(0.09, 0), (0.11, 6)])
def test_truth_low_level(run_folder, low, expected):
    # three enabled states, and X as it enters the high-impedance row
    assert truth(run_folder, standin_low=low)["mismatches"] == expected


def test_truth_inverted_cell(run_folder):
    # all nine enabled states and both high-impedance rows, and the gated row entered with A high
    # is watched from the edge, where the inverted X is still low
    assert truth(run_folder, standin_sense=-1)["mismatches"] == 12


def test_truth_cell_that_ignores_the_gate(run_folder):
    # X follows A in the gated rows, so it is low before the rise of A and after its fall, and the
    # state across the rise starts low as well; the gated row with slow edges is watched as one
    # state, from before the rise
    assert truth(run_folder, standin_gating=0)["mismatches"] == 4


@pytest.mark.parametrize("droop, expected", [(0.09, 0), (0.11, 2)])
def test_truth_droop_in_the_high_impedance_row(run_folder, droop, expected):
    # The stand-in reaches its full droop 19 ns into the row, so the whole 20 ns must be watched.
    # X droops up from low in the first row and down from high in the second, so both count.
    found = truth(run_folder, standin_droop=droop)
    assert found["x_held"] == pytest.approx(droop * SUPPLIES["vddh"], rel=1e-3)
    assert found["x_held_high"] == pytest.approx((1 - droop) * SUPPLIES["vddh"], rel=1e-3)
    assert found["mismatches"] == expected


def test_held_excess_of_a_simulated_overshoot(run_folder):
    # NODE_A climbs 300 mV over VDDH in 2 ns and falls back in 4 ns, so it spends 1 ns above
    # 300 * (1 - 1/6) = 250 mV. The real schematic names the devices, so every net that they
    # reach must be in the waves.
    truth(run_folder, standin_overshoot=0.3)
    schematic = ROOT / "cells" / "amvel_lsgate_1" / "amvel_lsgate_1.spice"
    result = run_soa(schematic, env=dict(os.environ, SIGNOFF_DIR=str(run_folder)))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["hv_excess_mv"] == pytest.approx(250, abs=1)
    assert found["hv_peak_mv"] == pytest.approx(300, abs=1)
    assert found["lv_excess_mv"] == pytest.approx(0, abs=0.01)


def test_held_excess_when_enb_falls_with_a_high(run_folder):
    # The stand-in pulls NA 250 mV below VSS while ENB is low, but only after ENB fell with A
    # high, so the excess shows only if the deck enters a disabled row with A high. T4 is the
    # device that the missing T12 left with NA below VSS.
    truth(run_folder, standin_na_dip=0.25)
    schematic = ROOT / "cells" / "amvel_lsgate_1" / "amvel_lsgate_1.spice"
    result = run_soa(schematic, env=dict(os.environ, SIGNOFF_DIR=str(run_folder)))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["hv_excess_mv"] == pytest.approx(250, abs=1)
    assert "hv held excess on Xcore.XT4 xcore.na-xcore.node_a" in result.stdout.splitlines()


@pytest.mark.parametrize("current", [0.9e-6, 1.1e-6, -0.9e-6], ids=["under", "over", "fed back"])
def test_gated_current_is_the_mean(run_folder, current):
    found = gated(run_folder, standin_iddh=current)
    assert found["iddh_na"] == pytest.approx(abs(current) * 1e9, abs=0.5)


def test_gated_charge_on_every_edge(run_folder):
    # two edges of A a period at 100 MHz, 1 fC each, give 200 nA
    assert gated(run_folder, standin_edge_charge="1f")["iddh_na"] == pytest.approx(200, abs=0.5)


def test_gated_capacitance_cancels_over_whole_periods(run_folder):
    # 1 pF on A moves 1.2 pC on each edge, 15 uA over the window for one edge too many
    assert gated(run_folder, standin_couple="1p")["iddh_na"] == pytest.approx(0, abs=0.5)
