import json
import shutil
import subprocess
import sys
from bisect import bisect_right
from pathlib import Path

import docutils.core
import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "study"))

import comparisons  # noqa: E402
from spice import StudyError, inline, load_limits, model_lines, run_ngspice  # noqa: E402

SCRIPT = ROOT / "study" / "comparisons.py"
CASES = ROOT / "tests" / "cases" / "study"
LIBERTY = ROOT / "lib" / "amvel_sg13g2_typ.lib"
LOAD_PF = 0.01
SLEW_NS = comparisons.EDGE_PS * 0.6 / 1000

ENABLED = "!EN & ENB & !EN_MUX"
GATED = "EN & !ENB & EN_MUX"


def run_script(*arguments):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


# liberty

def liberty_cell(name):
    library = parse_liberty(LIBERTY.read_text())
    for cell in library.get_groups("cell"):
        if str(cell.args[0]).strip('"') == name:
            return cell
    raise AssertionError(f"{LIBERTY} has no cell {name}")


def liberty_pin(cell, name):
    for pin in cell.get_groups("pin"):
        if str(pin.args[0]).strip('"') == name:
            return pin
    raise AssertionError(f"{cell.args[0]} has no pin {name}")


def index(group, name):
    return [float(value) for value in str(group[name][0]).strip('"').split(",")]


def interpolate(group, slew, load):
    slews, loads, values = index(group, "index_1"), index(group, "index_2"), group.get_array("values")
    row, across = bracket(slews, slew)
    column, down = bracket(loads, load)
    low = values[row][column] * (1 - down) + values[row][column + 1] * down
    high = values[row + 1][column] * (1 - down) + values[row + 1][column + 1] * down
    return low * (1 - across) + high * across


def bracket(points, value):
    assert points[0] <= value <= points[-1], f"{value} lies outside the index"
    upper = min(max(bisect_right(points, value), 1), len(points) - 1)
    return upper - 1, (value - points[upper - 1]) / (points[upper] - points[upper - 1])


def liberty_delay(cell, table):
    for timing in liberty_pin(liberty_cell(cell), "X").get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == "A":
            return interpolate(timing.get_groups(table)[0], SLEW_NS, LOAD_PF) * 1e-9
    raise AssertionError(f"{cell} has no arc from A to X")


def liberty_charge(cell, supply, volts, load_volts):
    """Charge of one rise and one fall from one supply: internal energy over the voltage, and
    the load's C V on the supply that charges it."""
    for power in liberty_pin(liberty_cell(cell), "X").get_groups("internal_power"):
        if str(power["related_pin"]).strip('"') == "A" and str(power["related_pg_pin"]) == supply:
            picojoules = sum(interpolate(power.get_groups(edge)[0], SLEW_NS, LOAD_PF)
                             for edge in ("rise_power", "fall_power"))
            return picojoules * 1e-12 / volts + LOAD_PF * 1e-12 * load_volts
    raise AssertionError(f"{cell} has no internal power from A on {supply}")


def liberty_leakage(cell, when):
    for group in liberty_cell(cell).get_groups("leakage_power"):
        if str(group["when"]).strip('"') == when:
            return float(group["value"]) * 1e-12
    raise AssertionError(f"{cell} has no leakage for {when}")


def agree(measured, expected, share):
    assert measured > 0 and expected > 0, f"{measured:.4g} and {expected:.4g} are not both positive"
    assert abs(measured - expected) <= share * expected, f"{measured:.4g} against {expected:.4g}"


# real runs

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    for cell in ("amvel_lsconv_1", "amvel_lsgate_1"):
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        assert path.is_file(), f"{path} is missing, run make extract"
    folder = tmp_path_factory.mktemp("compare")
    found = {}
    for name in ("kit_lsconv_typ", "kit_lsgate_typ", "kit_levelup_typ", "paper_lsgate_gated_1v20_3v30"):
        result = run_script("--job", name, "--work", folder / "work" / name, "--out", folder / f"{name}.json")
        assert result.returncode == 0, result.stderr
        found[name] = json.loads((folder / f"{name}.json").read_text())["figures"]
    return found


# cellchar's typ Liberty is the second opinion for the delays, read at the bench's 100 ps slew.
# Its ramp and step control are its own, so 2 % is allowed. The rise and fall of either cell lie
# further apart than that, so a swapped edge fails.
@pytest.mark.parametrize("job, cell", [("kit_lsconv_typ", "amvel_lsconv_1"), ("kit_lsgate_typ", "amvel_lsgate_1")])
@pytest.mark.parametrize("edge, table", [("rise", "cell_rise"), ("fall", "cell_fall")])
def test_delay_against_the_liberty(runs, job, cell, edge, table):
    agree(runs[job][f"tp_{edge}"], liberty_delay(cell, table), 0.02)


# The Liberty's internal energy of a rise and a fall, with the load's C V added back on VDDH,
# stands for the cycle's charge. cellchar integrates until the currents are quiet and takes off
# the leakage, which over 40 ns is under 0.1 fC, so 3 % is allowed.
@pytest.mark.parametrize("job, cell", [("kit_lsconv_typ", "amvel_lsconv_1"), ("kit_lsgate_typ", "amvel_lsgate_1")])
@pytest.mark.parametrize("supply, volts, load_volts", [("VDD", 1.2, 0), ("VDDH", 3.3, 3.3)])
def test_charge_against_the_liberty(runs, job, cell, supply, volts, load_volts):
    agree(runs[job][f"q_{supply.lower()}"], liberty_charge(cell, supply, volts, load_volts), 0.03)


# the input charge is the Liberty's rise capacitance of A times VDD, taken at the same slew and load
@pytest.mark.parametrize("job, cell", [("kit_lsconv_typ", "amvel_lsconv_1"), ("kit_lsgate_typ", "amvel_lsgate_1")])
def test_input_charge_against_the_liberty(runs, job, cell):
    farads = float(liberty_pin(liberty_cell(cell), "A")["rise_capacitance"]) * 1e-12
    agree(runs[job]["q_a"], farads * 1.2, 0.02)


# The Liberty's leakage groups are the operating point of the same models and state, summed over
# the supplies. Only the solver's convergence differs, so 2 % is allowed.
@pytest.mark.parametrize("job, cell, state, when", [
    ("kit_lsconv_typ", "amvel_lsconv_1", "low", "!A"),
    ("kit_lsconv_typ", "amvel_lsconv_1", "high", "A"),
    ("kit_lsgate_typ", "amvel_lsgate_1", "low", f"!A & {ENABLED}"),
    ("kit_lsgate_typ", "amvel_lsgate_1", "high", f"A & {ENABLED}"),
    ("paper_lsgate_gated_1v20_3v30", "amvel_lsgate_1", "low", f"!A & {GATED}"),
    ("paper_lsgate_gated_1v20_3v30", "amvel_lsgate_1", "high", f"A & {GATED}"),
])
def test_leakage_against_the_liberty(runs, job, cell, state, when):
    figures = runs[job]
    watts = 1.2 * figures[f"i_vdd_{state}"] + 3.3 * figures[f"i_vddh_{state}"]
    agree(watts, liberty_leakage(cell, when), 0.02)


def test_area_against_the_liberty(runs):
    for job, cell in (("kit_lsconv_typ", "amvel_lsconv_1"), ("kit_lsgate_typ", "amvel_lsgate_1")):
        agree(runs[job]["area_um2"], float(liberty_cell(cell)["area"]), 0.001)


# The kit cell has no Liberty, so the project's speed bench stimulus is run on it as a second
# deck, written apart from the study's template. The models and stimulus are the same, so the
# two must agree to 0.5 %.
def test_kit_cell_delay_against_the_speed_bench(runs, tmp_path):
    path = comparisons.kit_root() / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
    subckt = comparisons.subckt_lines(path.read_text().splitlines(), "sg13g2_LevelUp", path)
    lines = ["speed bench on sg13g2_LevelUp"] + model_lines("tt", tmp_path, variation="nominal")
    lines += [".temp 25", ".param vdd=1.2 vddh=3.3"] + subckt
    lines += inline([".include speed.inc"], ROOT / "benches")
    lines += ["xdut vdd vddh 0 a x sg13g2_LevelUp", "cload x 0 10f", ".end"]
    found, _ = run_ngspice(tmp_path, "\n".join(lines) + "\n", ("tp_max_ps",))
    slower, _ = comparisons.slower(runs["kit_levelup_typ"])
    agree(slower * 1e12, found["tp_max_ps"], 0.005)


def test_gated_cell_holds_x_high(runs):
    assert runs["paper_lsgate_gated_1v20_3v30"]["x_min"] > 0.9 * 3.3


# one template

def test_the_three_cells_share_one_deck(tmp_path):
    listed = comparisons.jobs(load_limits())
    decks = {key: comparisons.deck(listed[f"kit_{key}_typ"], tmp_path).splitlines() for key in comparisons.CELLS}
    shared = []
    for key, lines in decks.items():
        name = comparisons.CELLS[key].name
        body = [line for line in lines[1:] if not line.startswith(("xdut", "ven", "X", "C", "R", "*", "+"))]
        body = [line for line in body if not line.lower().startswith((".subckt", ".ends"))]
        assert sum(line.startswith("xdut") and line.endswith(name) for line in lines) == 1
        shared.append(body)
    assert shared[0] == shared[1] == shared[2]


def test_gated_controls_are_the_inverse_of_enabled(tmp_path):
    listed = comparisons.jobs(load_limits())
    enabled = comparisons.deck(listed["paper_lsgate_1v20_3v30"], tmp_path)
    gated = comparisons.deck(listed["paper_lsgate_gated_1v20_3v30"], tmp_path)
    for line in ("ven en 0 0", "venb enb 0 3.3", "ven_mux en_mux 0 0"):
        assert line in enabled.splitlines()
    for line in ("ven en 0 3.3", "venb enb 0 0", "ven_mux en_mux 0 3.3"):
        assert line in gated.splitlines()


# picks

def test_slower_edge_is_the_rise():
    assert comparisons.slower({"tp_rise": 5e-10, "tp_fall": 3e-10}) == (5e-10, "rise")


def test_slower_edge_is_the_fall():
    assert comparisons.slower({"tp_rise": 3e-10, "tp_fall": 5e-10}) == (5e-10, "fall")


def test_worst_corner_either_order():
    assert comparisons.worst({"typ": 1.0, "slow": 2.0}) == ("slow", 2.0)
    assert comparisons.worst({"typ": 2.0, "slow": 1.0}) == ("typ", 2.0)


# a run that fails

def test_unknown_job_fails(tmp_path):
    result = run_script("--job", "kit_lsconv_nowhere", "--work", tmp_path / "work", "--out", tmp_path / "r.json")
    assert result.returncode != 0 and "no job" in result.stderr
    assert not (tmp_path / "r.json").exists()


def test_failed_ngspice_fails(tmp_path):
    result = run_script("--job", "kit_lsconv_typ", "--work", tmp_path / "work", "--out", tmp_path / "r.json",
                        "--ngspice", "false")
    assert result.returncode != 0 and "ngspice exited" in result.stderr
    assert not (tmp_path / "r.json").exists()


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(comparisons, "EXTRACTED", tmp_path / "none")
    job = comparisons.jobs(load_limits())["kit_lsconv_typ"]
    with pytest.raises(StudyError, match="missing"):
        comparisons.run_job(job, tmp_path / "work")


def test_wrong_kit_fails():
    result = run_script("--list", "--limits", CASES / "compare_nokit.limits.toml")
    assert result.returncode != 0 and "nokit" in result.stderr


@pytest.mark.parametrize("figures, mode", [
    ({"x_high": 2.0, "x_low": 0.0}, "enabled"),
    ({"x_high": 3.3, "x_low": 1.0}, "enabled"),
    ({"x_min": 2.5}, "gated"),
])
def test_x_off_its_rail_fails(figures, mode):
    job = comparisons.Job("made_up", "lsgate", mode, "tt", 25, 1.2, 3.3, "typ")
    with pytest.raises(StudyError):
        comparisons.check_levels(job, figures)


# report, on records made up here

CONV = {"tp_rise": 400e-12, "tp_fall": 800e-12, "q_vdd": 20e-15, "q_vddh": 180e-15, "q_a": 22e-15,
        "x_high": 3.3, "x_low": 0.0, "i_vdd_low": 30e-12, "i_vddh_low": 1e-12, "i_vdd_high": 45e-12,
        "i_vddh_high": 1e-12}
GATE = {"tp_rise": 300e-12, "tp_fall": 900e-12, "q_vdd": 26e-15, "q_vddh": 196e-15, "q_a": 28e-15,
        "x_high": 3.3, "x_low": 0.0, "i_vdd_low": 40e-12, "i_vddh_low": 1.5e-12, "i_vdd_high": 69e-12,
        "i_vddh_high": 1.2e-12}
PARKED = {"q_vdd": 14e-15, "q_vddh": 0.0, "q_a": 26e-15, "x_min": 3.3, "i_vdd_low": 40e-12,
          "i_vddh_low": 0.7e-12, "i_vdd_high": 69e-12, "i_vddh_high": 0.7e-12}
LEVELUP = dict(CONV, tp_rise=600e-12, tp_fall=500e-12)
SCALE = {"typ": 1.0, "slow": 1.5, "fast": 0.7, "skew_sf": 1.2, "skew_fs": 1.3}
LEVELUP_SCALE = dict(SCALE, skew_sf=2.0)


def made_up_figures(job):
    if job.mode == "gated":
        return dict(PARKED)
    figures = dict({"lsconv": CONV, "lsgate": GATE, "levelup": LEVELUP}[job.key])
    if job.name.startswith("kit_"):
        scale = (LEVELUP_SCALE if job.key == "levelup" else SCALE)[job.corner]
        figures["tp_rise"] *= scale
        figures["tp_fall"] *= scale
        figures["area_um2"] = 100.0
    return figures


@pytest.fixture
def records(tmp_path):
    folder = tmp_path / "records"
    folder.mkdir()
    for name, job in comparisons.jobs(load_limits()).items():
        record = {"job": name, "figures": made_up_figures(job), "seconds": 1.0}
        (folder / f"{name}.json").write_text(json.dumps(record))
    return folder


def test_report_writes_the_tables_and_plots(records, tmp_path):
    out = tmp_path / "out"
    result = run_script("--report", "--records", records, "--out", out)
    assert result.returncode == 0, result.stderr
    text = (out / "comparisons.rst").read_text()
    for name in ("compare_kit_delay.png", "compare_worst_delay.png", "compare_gated.png"):
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert name not in text
    document = docutils.core.publish_doctree(text, settings_overrides={"report_level": 5, "halt_level": 5})
    assert not [node for node in document.findall() if node.tagname == "system_message"]
    assert "The 42 runs took 42 processor-seconds." in " ".join(text.split())


# Percentages by hand at VDD 1.2 V and VDDH 3.3 V from the made-up records:
# rise 100 (400 - 300) / 400 = 25.00, fall 100 (800 - 900) / 800 = -12.50
# cycle energy 1.2 * 20 + 3.3 * 180 = 618 fJ and 1.2 * 26 + 3.3 * 196 = 678 fJ, so AC -9.71
# static power, mean of 1.2 * 30 + 3.3 * 1 and 1.2 * 45 + 3.3 * 1 = 48.3 pW, and of
# 1.2 * 40 + 3.3 * 1.5 and 1.2 * 69 + 3.3 * 1.2 = 69.855 pW, so DC -44.63
# gated, 1.2 * 14 = 16.8 fJ a cycle, so 97.28 switching, and a mean of
# 1.2 * 40 + 3.3 * 0.7 and 1.2 * 69 + 3.3 * 0.7 = 67.71 pW, so -40.19 static
HAND = {"rise": 25.0, "fall": -12.5, "ac": -9.7087, "dc": -44.627, "switching": 97.282, "static": -40.186}


def test_percentages_by_hand(records):
    limits = load_limits()
    listed = comparisons.jobs(limits)
    _, _, grid = comparisons.paper_figures(comparisons.load_records(records, listed), limits)
    for key, value in HAND.items():
        assert grid[(1.2, 3.3)][key] == pytest.approx(value, abs=0.001), key


def test_report_prints_the_hand_percentages(records, tmp_path):
    assert run_script("--report", "--records", records, "--out", tmp_path).returncode == 0
    text = (tmp_path / "comparisons.rst").read_text()
    for entry in ("(25.00) [-12.50]", "- -9.71", "- -44.63", "97.28 switching, -40.19 static"):
        assert entry in text


# By hand: the slower edge of amvel_lsgate_1 is its 900 ps fall and that of amvel_lsconv_1 its
# 800 ps fall, at every corner, so 1.125. sg13g2_LevelUp is worst at skew_sf on its rise,
# 2 * 600 ps, and the library cells at slow on the fall, 1.5 * 800 ps and 1.5 * 900 ps.
def test_worst_delay_and_corner_by_hand(records):
    limits = load_limits()
    listed = comparisons.jobs(limits)
    loaded = comparisons.load_records(records, listed)
    corners = list(SCALE)
    for corner, (conventional, gated, ratio) in comparisons.normalised_worst(loaded, corners).items():
        assert ratio == pytest.approx(1.125), corner
    kit = comparisons.kit_figures(loaded, corners)
    assert kit["levelup"]["worst"] == ("skew_sf", pytest.approx(1200e-12))
    assert kit["lsconv"]["worst"] == ("slow", pytest.approx(1200e-12))
    assert kit["lsgate"]["worst"] == ("slow", pytest.approx(1350e-12))
    assert kit["levelup"]["typ"] == (pytest.approx(600e-12), "rise")
    assert kit["lsconv"]["typ"] == (pytest.approx(800e-12), "fall")


def test_missing_record_fails_the_report(records, tmp_path):
    (records / "paper_lsgate_gated_1v08_3v60.json").unlink()
    result = run_script("--report", "--records", records, "--out", tmp_path / "out")
    assert result.returncode != 0 and "paper_lsgate_gated_1v08_3v60" in result.stderr
    assert not (tmp_path / "out" / "comparisons.rst").exists()


@pytest.mark.parametrize("case", ["compare_garbled.json", "compare_text_figure.json"])
def test_garbled_record_fails_the_report(records, tmp_path, case):
    shutil.copy(CASES / case, records / "kit_lsconv_typ.json")
    result = run_script("--report", "--records", records, "--out", tmp_path / "out")
    assert result.returncode != 0 and "kit_lsconv_typ" in result.stderr
    assert not (tmp_path / "out" / "comparisons.rst").exists()


def test_record_of_another_job_fails_the_report(records, tmp_path):
    shutil.copy(records / "kit_lsconv_slow.json", records / "kit_lsconv_typ.json")
    result = run_script("--report", "--records", records, "--out", tmp_path / "out")
    assert result.returncode != 0 and "kit_lsconv_typ" in result.stderr


def test_list_names_every_job_once():
    result = run_script("--list")
    assert result.returncode == 0, result.stderr
    names = result.stdout.split()
    assert len(names) == len(set(names)) == 3 * 5 + 3 * 9
