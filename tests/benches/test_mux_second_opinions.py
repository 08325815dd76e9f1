import re
import sys
from functools import cache

import pytest

from conftest import CASES, agree, figures, spice_folder
from test_second_opinions import ROOT, corner, crossings, figure, read_waves, run_case, signoff_run, value_at
from test_speed_liberty import interpolate, table

CELL = "amvel_lsmux2_1"
LIBERTY = ROOT / "lib" / "amvel_sg13g2_typ.lib"
EXTRACTED = ROOT / "build" / "extracted" / "amvel_lsmux2_1.spice"
SLEW_NS = 0.0966
LOAD_PF = 0.01
CURRENT_SHARE = 0.02
DELAY_SHARE = 0.05
IDLE_UA = 0.1
HOLD_PA = 1000
COLUMNS = ["time", "v(s)", "v(sn)", "v(x)"]
BAND = 0.1
WINDOW = 15e-9

# the bench steps at most 20 ps and the second run 1 ps, and the two read 1.5 ps apart at typ.
# The errors to catch lie far outside 20 ps: the other sense (the last crossing of the band of
# the rail X leaves) reads 241 ps and 262 ps off, the 50 % crossing 89 ps and 145 ps, a halved or
# doubled figure 374 ps and 713 ps, and a figure from the first select edge 2000 ps.
SETTLE_PS = 20


def agree_ps(name, measured, expected):
    print(f"{name}: {measured:.1f} ps against {expected:.1f} ps")
    assert abs(measured - expected) <= SETTLE_PS, (
        f"{name}: {measured:.1f} ps and {expected:.1f} ps differ by more than {SETTLE_PS} ps")


def select_edges(times, s, sn, rail):
    found = []
    for name, values in (("S", s), ("SN", sn)):
        edges = crossings(times, values, rail / 2, True) + crossings(times, values, rail / 2, False)
        assert len(edges) == 1, f"{name} crosses half the rail {len(edges)} times, not once"
        found += edges
    return sorted(found)


def settle_ps(path, rail):
    """The last entry of X into 10 % of the rail it ends near, from the later select's 50 % point."""
    times, s, sn, x = read_waves(path, COLUMNS)
    first, later = select_edges(times, s, sn, rail)
    done = later + WINDOW
    final = value_at(times, x, done)
    target = rail if final > rail / 2 else 0
    band = BAND * rail
    assert abs(final - target) <= band, f"X ends at {final:.4g} V, outside 10 % of either rail"
    away = [index for index, time in enumerate(times) if first <= time <= done and abs(x[index] - target) > band]
    assert away, "X stays within 10 % of its rail from the first select edge"

    # X is outside the band at the last point away and inside it at the next
    last = away[-1]
    level = target - band if target else band
    share = (x[last] - level) / (x[last] - x[last + 1])
    entry = times[last] + share * (times[last + 1] - times[last])
    return (entry - later) * 1e12


def slower(first, second):
    return max(first, second)


def idle(name, current_ua):
    print(f"{name}: {current_ua:.4g} uA")
    assert abs(current_ua) < IDLE_UA, f"{name}: {current_ua:.4g} uA is not under {IDLE_UA} uA"


# a held node that some device drives takes microamps, not picoamps
def floating(name, current_pa):
    print(f"current into the held {name}: {current_pa:.3g} pA")
    assert abs(current_pa) < HOLD_PA, f"{name} takes {current_pa:.4g} pA, so it is driven, not floating"


def run(folder, case):
    return run_case(folder, case, netlist=EXTRACTED, at="typ")


@cache
def lookup(path, pin, name):
    assert re.search(rf"\bcell\s*\(\s*\"?{CELL}\"?\s*\)", path.read_text()), f"{path} has no {CELL}"
    slews, loads, values = table(path, CELL, "X", pin, name)
    return interpolate(slews, loads, values, SLEW_NS, LOAD_PF)


def liberty(pin, name):
    return lookup(LIBERTY, pin, name)


def delays(output, pairs):
    found = {}
    for (pin, name), runs in pairs.items():
        values = [figure(output, label) * 1e9 for label in runs]
        print(f"{pin} {name}: " + ", ".join(f"{label} {value * 1000:.1f} ps" for label, value in zip(runs, values)))
        found[pin, name] = slower(*values)
    return found


def against_liberty(found):
    misses = []
    for (pin, name), measured in found.items():
        try:
            agree(f"{pin} {name} (ns), transient against Liberty", measured, liberty(pin, name), DELAY_SHARE)
        except AssertionError as error:
            misses.append(str(error).splitlines()[0])
    assert not misses, "\n".join(misses)


@pytest.fixture(scope="module")
def contention(tmp_path_factory):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing, run make extract"
    return signoff_run(tmp_path_factory.mktemp("signoff"), "contention_lsmux2", at="typ")


@pytest.fixture(scope="module")
def overlap_waves(tmp_path_factory):
    folder = spice_folder(tmp_path_factory.mktemp("settle"))
    run(folder, "overlap_lsmux2_settle.sp")
    return folder


def typ_rail():
    return corner("typ")["params"]["vddh"]


# select overlap current

@pytest.mark.parametrize(
    "case",
    [
        pytest.param(1, marks=pytest.mark.xfail(strict=True, reason=(
            "the .op gave 123.6 uA against 79.5 uA from the bench. At DC core 0's NODE_A leaks down "
            "to 0.89 V, so its own T5 joins core 1's T5 against its T7 on NODE_B"))),
        pytest.param(5, marks=pytest.mark.xfail(strict=True, reason=(
            "the .op gave 123.6 uA against 79.4 uA from the bench. At DC core 1's NODE_A leaks down "
            "to 0.89 V, so its own T5 joins core 0's T5 against its T7 on NODE_B"))),
    ],
)
def test_overlap_current_at_dc(run_folder, contention, case):
    output = run(run_folder, "overlap_lsmux2_op.sp")
    print(f"NODE_A of the core whose input is high: {figure(output, f'node_a_high_{case}'):.3f} V")
    print(f"NODE_B: {figure(output, f'node_b_high_{case}'):.3f} V")
    agree(f"case {case} VDDH current (uA), .op against the bench", figure(output, f"iddh_high_ua_{case}"),
          figure(contention, f"iddh_end_ua_{case}"), CURRENT_SHARE)


@pytest.mark.parametrize("case, deck", [(1, "overlap_lsmux2_held_core0.sp"), (5, "overlap_lsmux2_held_core1.sp")])
def test_overlap_current_with_node_a_held(run_folder, contention, case, deck):
    output = run(run_folder, deck)
    voltages = {name: value for name, value in figures(output).items()
                if name.endswith(f"_{case}") and not name.startswith(("iddh", "hold"))}
    print("held .op: " + ", ".join(f"{name} {value:.3f} V" for name, value in voltages.items()))
    floating("NODE_A", figure(output, f"hold_pa_{case}"))
    agree(f"case {case} VDDH current (uA), held .op against the bench", figure(output, f"iddh_held_ua_{case}"),
          figure(contention, f"iddh_end_ua_{case}"), CURRENT_SHARE)


def test_holding_a_driven_node_fails(run_folder):
    output = run(run_folder, "overlap_lsmux2_held_driven.sp")
    with pytest.raises(AssertionError, match="is driven"):
        floating("NODE_A of core 1", figure(output, "hold_pa_1"))


def test_no_current_with_both_selects_low(run_folder):
    output = run(run_folder, "overlap_lsmux2_op.sp")
    for case in (1, 5):
        idle(f"case {case} VDDH current, S and SN low", figure(output, f"iddh_low_ua_{case}"))


# select overlap settling

def misread_ps(path, rail, error):
    """What a bench that times the last crossing of the wrong level would print."""
    times, s, sn, x = read_waves(path, COLUMNS)
    first, later = select_edges(times, s, sn, rail)
    done = later + WINDOW
    rises = value_at(times, x, done) > rail / 2
    level = {"other sense": BAND * rail if rises else rail - BAND * rail, "half the rail": rail / 2}[error]
    found = [time for time in crossings(times, x, level, True) + crossings(times, x, level, False)
             if first <= time <= done]
    assert found, f"X never crosses {level:.3g} V"
    return (max(found) - later) * 1e12


# case 1 of the bench settles after the later edge and case 2 during the overlap
@pytest.mark.parametrize("case", [1, 2], ids=["both high, X falls", "both high, X rises"])
def test_settling_against_a_fine_transient(overlap_waves, contention, case):
    rail = typ_rail()
    path = overlap_waves / f"settle_{case}.txt"
    times, s, sn, _ = read_waves(path, COLUMNS)
    first, later = select_edges(times, s, sn, rail)
    assert later - first == pytest.approx(2e-9, abs=1e-12), "the deck's overlap is not the bench's 2 ns"
    agree_ps(f"case {case} settling, bench against a 1 ps transient", figure(contention, f"settle_ps_{case}"),
             settle_ps(path, rail))


@pytest.mark.parametrize("case", [1, 2], ids=["both high, X falls", "both high, X rises"])
@pytest.mark.parametrize(
    "error", ["doubled", "halved", "sign swapped", "from the first edge", "other sense", "half the rail"])
def test_settling_errors_fail_against_the_fine_transient(overlap_waves, case, error):
    rail = typ_rail()
    path = overlap_waves / f"settle_{case}.txt"
    second = settle_ps(path, rail)
    if error in ("other sense", "half the rail"):
        wrong = misread_ps(path, rail, error)
    else:
        wrong = {"doubled": 2 * second, "halved": second / 2, "sign swapped": -second,
                 "from the first edge": second + 2000}[error]
    with pytest.raises(AssertionError):
        agree_ps(f"case {case} settling {error}", wrong, second)


# select and data arcs

def test_select_switch_against_the_typ_liberty(run_folder):
    output = run(run_folder, "select_arc_lsmux2.sp")

    # X rises as S falls with A0 = 1 (run 1) and as S rises with A1 = 1 (run 2), and falls on the
    # other edge of each. cellchar keeps the slower data state at each grid point, so each X edge
    # is set against the slower of its two runs.
    found = delays(output, {
        ("S", "cell_rise"): ("s_fall_x_rise_1", "s_rise_x_rise_2"),
        ("S", "cell_fall"): ("s_rise_x_fall_1", "s_fall_x_fall_2"),
        ("SN", "cell_rise"): ("sn_rise_x_rise_1", "sn_fall_x_rise_2"),
        ("SN", "cell_fall"): ("sn_fall_x_fall_1", "sn_rise_x_fall_2"),
    })
    against_liberty(found)


def test_data_arcs_against_the_typ_liberty(run_folder):
    output = run(run_folder, "data_arc_lsmux2.sp")

    # the other data input is low in run 1 and high in run 2, and the slower run is compared
    found = delays(output, {
        (pin, f"cell_{edge}"): (f"{pin.lower()}_{edge}_1", f"{pin.lower()}_{edge}_2")
        for pin in ("A0", "A1") for edge in ("rise", "fall")
    })
    against_liberty(found)


@pytest.mark.parametrize("deck", ["select_arc_lsmux2.sp", "data_arc_lsmux2.sp"])
def test_ramps_of_the_cases_match_the_slew(deck):
    assert "ramp=161p" in (CASES / deck).read_text()
    assert 0.161 * 0.6 == pytest.approx(SLEW_NS, abs=0.0005)


# the comparisons themselves

@pytest.mark.parametrize(
    "factor, passes",
    [(1.019, True), (1.021, False), (0.981, True), (0.979, False), (2.0, False), (0.5, False), (-1.0, False)],
    ids=["just inside above", "just past above", "just inside below", "just past below", "doubled", "halved",
         "sign swapped"],
)
def test_current_comparison_limits(factor, passes):
    if passes:
        agree("current", 79.9 * factor, 79.9, CURRENT_SHARE)
    else:
        with pytest.raises(AssertionError):
            agree("current", 79.9 * factor, 79.9, CURRENT_SHARE)


@pytest.mark.parametrize(
    "factor, passes",
    [(1.049, True), (1.051, False), (0.951, True), (0.949, False), (2.0, False), (0.5, False)],
    ids=["just inside above", "just past above", "just inside below", "just past below", "doubled", "halved"],
)
def test_delay_comparison_limits(factor, passes):
    if passes:
        agree("delay", 0.8 * factor, 0.8, DELAY_SHARE)
    else:
        with pytest.raises(AssertionError):
            agree("delay", 0.8 * factor, 0.8, DELAY_SHARE)


@pytest.mark.parametrize("pin", ["S", "SN", "A0", "A1"])
def test_swapped_edges_fail_against_the_liberty(pin):
    rise = liberty(pin, "cell_rise")
    fall = liberty(pin, "cell_fall")
    with pytest.raises(AssertionError):
        agree(f"{pin} cell_rise given the fall delay", fall, rise, DELAY_SHARE)
    with pytest.raises(AssertionError):
        agree(f"{pin} cell_fall given the rise delay", rise, fall, DELAY_SHARE)


@pytest.mark.parametrize("pin", ["S", "SN", "A0", "A1"])
@pytest.mark.parametrize("name", ["cell_rise", "cell_fall"])
def test_doubled_delay_fails_against_the_liberty(pin, name):
    with pytest.raises(AssertionError):
        agree(f"{pin} {name} doubled", 2 * liberty(pin, name), liberty(pin, name), DELAY_SHARE)


@pytest.mark.parametrize(
    "offset, passes",
    [(19.9, True), (20.1, False), (-19.9, True), (-20.1, False)],
    ids=["just inside above", "just past above", "just inside below", "just past below"],
)
@pytest.mark.parametrize("expected", [748.4, -1425.4], ids=["positive", "negative"])
def test_settling_comparison_limits(offset, passes, expected):
    if passes:
        agree_ps("settling", expected + offset, expected)
    else:
        with pytest.raises(AssertionError):
            agree_ps("settling", expected + offset, expected)


@pytest.mark.parametrize("current_ua, passes", [(0.0999, True), (0.1001, False), (-0.1001, False)],
                         ids=["just under", "just over", "just over and negative"])
def test_idle_current_limit(current_ua, passes):
    if passes:
        idle("current", current_ua)
    else:
        with pytest.raises(AssertionError):
            idle("current", current_ua)


@pytest.mark.parametrize("current_pa, passes", [(999, True), (1001, False), (-1001, False)],
                         ids=["just under", "just over", "just over and negative"])
def test_hold_current_limit(current_pa, passes):
    if passes:
        floating("node", current_pa)
    else:
        with pytest.raises(AssertionError):
            floating("node", current_pa)


@pytest.mark.parametrize("first, second", [(0.4016, 0.4148), (0.4148, 0.4016)], ids=["second slower", "first slower"])
def test_slower_takes_the_greater_delay(first, second):
    assert slower(first, second) == 0.4148


def test_slower_run_is_compared():
    output = "s_fall_x_rise_1 = 4.016e-10\ns_rise_x_rise_2 = 4.148e-10\n"
    found = delays(output, {("S", "cell_rise"): ("s_fall_x_rise_1", "s_rise_x_rise_2")})
    assert found["S", "cell_rise"] == pytest.approx(0.4148)


def test_failed_measurement_fails():
    output = (CASES / "select_arc_lsmux2_failed.txt").read_text()
    with pytest.raises(AssertionError, match="s_rise_x_fall_1"):
        delays(output, {("S", "cell_fall"): ("s_rise_x_fall_1", "s_fall_x_fall_2")})


def test_missing_netlist_asks_for_extraction(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "EXTRACTED", tmp_path / "amvel_lsmux2_1.spice")
    with pytest.raises(AssertionError, match="run make extract"):
        run(tmp_path, "overlap_lsmux2_op.sp")


def test_liberty_reads_the_row_of_the_slew_and_the_column_of_the_load():
    assert lookup(CASES / "liberty_lsmux2_data_only.lib", "A0", "cell_rise") == pytest.approx(0.45)


@pytest.mark.parametrize(
    "name, pin, table_name, message",
    [
        ("liberty_typ.lib", "S", "cell_rise", f"has no {CELL}"),
        ("liberty_lsmux2_data_only.lib", "S", "cell_rise", "no cell_rise from S"),
        ("liberty_lsmux2_data_only.lib", "A0", "cell_fall", "has no cell_fall"),
        ("liberty_lsmux2_garbled.lib", "A0", "cell_rise", "UnexpectedEndOfFile"),
    ],
    ids=["no mux cell", "no select arc", "no fall table", "garbled"],
)
def test_unreadable_liberty_fails(name, pin, table_name, message):
    with pytest.raises(Exception, match=message):
        lookup(CASES / name, pin, table_name)


def test_every_comparison_is_judged(monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "LIBERTY", CASES / "liberty_lsmux2_data_only.lib")
    against_liberty({("A0", "cell_rise"): 0.46})
    with pytest.raises(AssertionError, match="A0 cell_rise"):
        against_liberty({("A0", "cell_rise"): 0.48})
    with pytest.raises(AssertionError, match="no cell_rise from S"):
        against_liberty({("A0", "cell_rise"): 0.45, ("S", "cell_rise"): 0.45})


# settling read from made-up records: S and SN switch 2 ns apart from 5 ns, X as given

STEP = 10e-12
LATER = 7e-9 + 166.67e-12 / 2

# X's 1 ns ramps start and end on the 10 ps grid, so linear interpolation is exact on them
START = 7.1e-9


def ramp(time, start, length=166.67e-12):
    return min(max((time - start) / length, 0), 1)


def overlap_record(path, x_at, s_first=True, end=25e-9, s_edges=1, rail=3.3):
    s_at, sn_at = (5e-9, 7e-9) if s_first else (7e-9, 5e-9)
    rows = [" time            v(s)            v(sn)           v(x)"]
    for step in range(round(end / STEP) + 1):
        time = step * STEP
        s = ramp(time, s_at) - (ramp(time, s_at + 1e-9) if s_edges == 2 else 0)
        rows.append(f" {time:.8e}  {rail * s:.8e}  {rail * (1 - ramp(time, sn_at)):.8e}  {x_at(time):.8e}")
    path.write_text("\n".join(rows) + "\n")
    return path


def falling(start, low=0.0, high=3.3):
    return lambda time: high - (high - low) * ramp(time, start, 1e-9)


def rising(start, low=0.0, high=3.3):
    return lambda time: low + (high - low) * ramp(time, start, 1e-9)


def from_later(start, into_ps):
    return (start - LATER) * 1e12 + into_ps


@pytest.mark.parametrize("s_first", [True, False], ids=["S first", "SN first"])
def test_settling_after_the_later_edge(tmp_path, s_first):
    # X crosses 0.33 V 0.9 ns into its 1 ns fall
    path = overlap_record(tmp_path / "waves.txt", falling(START), s_first=s_first)
    assert settle_ps(path, 3.3) == pytest.approx(from_later(START, 900), abs=0.5)


@pytest.mark.parametrize("s_first", [True, False], ids=["S first", "SN first"])
def test_settling_during_the_overlap_reads_negative(tmp_path, s_first):
    path = overlap_record(tmp_path / "waves.txt", rising(START - 2e-9), s_first=s_first)
    assert settle_ps(path, 3.3) == pytest.approx(from_later(START - 2e-9, 900), abs=0.5)


def test_settling_reads_the_last_entry(tmp_path):
    # X settles, then a 0.5 V glitch at 12 ns takes it out of the band until 12.067 ns
    def glitch(time):
        return falling(START)(time) + 0.5 * (ramp(time, 12e-9, 0.05e-9) - ramp(time, 12.05e-9, 0.05e-9))
    path = overlap_record(tmp_path / "waves.txt", glitch)
    assert settle_ps(path, 3.3) == pytest.approx(from_later(12.05e-9, 50 * 0.17 / 0.5), abs=0.5)


@pytest.mark.parametrize("low, settles", [(0.329, True), (0.331, False)], ids=["just inside", "just outside"])
def test_settling_low_end_at_the_band(tmp_path, low, settles):
    path = overlap_record(tmp_path / "waves.txt", falling(START, low=low))
    if settles:
        assert settle_ps(path, 3.3) == pytest.approx(from_later(START, 1000 * (3.3 - 0.33) / (3.3 - low)), abs=0.5)
    else:
        with pytest.raises(AssertionError, match="outside 10 % of either rail"):
            settle_ps(path, 3.3)


@pytest.mark.parametrize("high, settles", [(2.971, True), (2.969, False)], ids=["just inside", "just outside"])
def test_settling_high_end_at_the_band(tmp_path, high, settles):
    path = overlap_record(tmp_path / "waves.txt", rising(START, high=high))
    if settles:
        assert settle_ps(path, 3.3) == pytest.approx(from_later(START, 1000 * 2.97 / high), abs=0.5)
    else:
        with pytest.raises(AssertionError, match="outside 10 % of either rail"):
            settle_ps(path, 3.3)


def test_x_that_leaves_its_rail_only_before_the_first_edge_has_no_settling(tmp_path):
    path = overlap_record(tmp_path / "waves.txt", lambda time: 2.0 if 2e-9 < time < 3e-9 else 3.3)
    with pytest.raises(AssertionError, match="stays within 10 %"):
        settle_ps(path, 3.3)


def test_record_that_ends_before_the_window_fails(tmp_path):
    path = overlap_record(tmp_path / "waves.txt", falling(START), end=20e-9)
    with pytest.raises(AssertionError, match="record ends"):
        settle_ps(path, 3.3)


def test_select_that_switches_twice_fails(tmp_path):
    path = overlap_record(tmp_path / "waves.txt", falling(START), s_edges=2)
    with pytest.raises(AssertionError, match="S crosses half the rail 2 times"):
        settle_ps(path, 3.3)


@pytest.mark.parametrize(
    "name, message",
    [("overlap_lsmux2_settle_absent.txt", "was not written"), ("overlap_lsmux2_settle_garbled.txt", "line 4 is not 4")],
    ids=["missing", "garbled"],
)
def test_unreadable_settling_record_fails(name, message):
    with pytest.raises(AssertionError, match=message):
        settle_ps(CASES / name, 3.3)
