import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "study"))

import report  # noqa: E402
import samples  # noqa: E402
import second_opinion  # noqa: E402
import spice  # noqa: E402
import yieldstats  # noqa: E402
from spice import StudyError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "study"
LIMITS = {
    "spec": [
        {"name": "lsx_flip", "figure": "flip_lsx.vdd_min_v", "max": 0.95},
        {"name": "lsx_rise_threshold", "figure": "threshold_lsx.rise_frac", "max": 0.8},
        {"name": "lsx_fall_threshold", "figure": "threshold_lsx.fall_frac", "min": 0.2},
        {"name": "lsx_speed", "figure": "speed_lsx.tp_max_ps", "max": 1500},
    ]
}


def normal_values(count, mean, sd):
    """A sample of exactly this mean and standard deviation, shaped like a normal one."""
    quantiles = stats.norm.ppf((np.arange(count) + 0.5) / count)
    quantiles = (quantiles - quantiles.mean()) / quantiles.std(ddof=1)
    return mean + sd * quantiles


def records(count, flip=0.85, rise=0.75, fall=0.5, sd=0.004):
    flips = normal_values(count, flip, sd)
    rises = normal_values(count, rise, sd)[::-1]
    falls = normal_values(count, fall, sd)
    return [{"seed": seed + 1, "key": "lsx", "errors": {}, "seconds": {"flip": 1.0, "threshold": 1.0, "speed": 1.0},
             "figures": {"vdd_min_v": float(flips[seed]), "rise_frac": float(rises[seed]),
                         "fall_frac": float(falls[seed]), "tp_max_ps": 700.0 + seed}}
            for seed in range(count)]


# the share and the tolerance factor

def test_share_of_three_rows():
    # 0.13 % split over three rows is 0.0433 % each, 3.33 standard deviations one-sided
    assert yieldstats.share_z() == pytest.approx(3.3306, abs=1e-4)
    assert yieldstats.share_z(rows=1) == pytest.approx(3.0115, abs=1e-4)


def test_tolerance_factor_against_the_published_table():
    # one-sided factor for 10 samples, 90 % of the population, 95 % confidence: 2.355 in the
    # tables of one-sided normal tolerance factors (Natrella, Experimental Statistics, table A-7)
    assert yieldstats.tolerance_factor(10, z=stats.norm.isf(0.10)) == pytest.approx(2.355, abs=0.001)


@pytest.mark.parametrize("count", [30, 300, 1000])
def test_tolerance_factor_against_the_closed_form(count):
    exact = yieldstats.tolerance_factor(count)
    assert exact == pytest.approx(yieldstats.tolerance_factor_approx(count), rel=0.005, abs=0)
    assert exact > yieldstats.share_z()


def test_tolerance_factor_falls_with_the_sample():
    assert yieldstats.tolerance_factor(30) > yieldstats.tolerance_factor(300) > yieldstats.tolerance_factor(3000)


@pytest.mark.parametrize("count", [0, 2])
def test_tolerance_factor_needs_samples(count):
    with pytest.raises(StudyError):
        yieldstats.tolerance_factor(count)


# limits and margins

@pytest.mark.parametrize("value, expected", [(0.95, True), (0.95 + 1e-9, False), (0.8, True)])
def test_a_value_just_past_a_maximum_fails(value, expected):
    assert yieldstats.passes(value, ("max", 0.95)) is expected


@pytest.mark.parametrize("value, expected", [(0.2, True), (0.2 - 1e-9, False)])
def test_a_value_just_past_a_minimum_fails(value, expected):
    assert yieldstats.passes(value, ("min", 0.2)) is expected


def test_margin_by_hand():
    # mean 2 and standard deviation 1: 3 below a maximum of 5, and 3 above a minimum of -1
    assert yieldstats.margin([1, 2, 3], ("max", 5)) == pytest.approx(3, abs=1e-12)
    assert yieldstats.margin([1, 2, 3], ("min", -1)) == pytest.approx(3, abs=1e-12)
    assert yieldstats.margin([1, 2, 3], ("max", 1)) == pytest.approx(-1, abs=1e-12)


@pytest.mark.parametrize("values", [[1, 1, 1], [1, 2], [1, math.nan, 3]])
def test_margin_of_no_spread_or_too_few_or_not_finite_fails(values):
    with pytest.raises(StudyError):
        yieldstats.margin(values, ("max", 5))


@pytest.mark.parametrize("row", ["lsx_speed", "lsx_missing"])
def test_limit_lookup(row):
    if row == "lsx_missing":
        with pytest.raises(StudyError):
            yieldstats.limit_of(LIMITS, row)
    else:
        assert yieldstats.limit_of(LIMITS, row) == ("max", 1500)


def test_a_row_with_two_bounds_fails():
    limits = {"spec": [{"name": "lsx_flip", "max": 0.95, "min": 0.1}]}
    with pytest.raises(StudyError):
        yieldstats.limit_of(limits, "lsx_flip")


@pytest.mark.parametrize("margins, expected", [({"a": 4.0, "b": 3.5}, "b"), ({"b": 3.5, "a": 4.0}, "b"),
                                               ({"a": 3.5, "b": 4.0}, "a")])
def test_least_margin_in_both_orders(margins, expected):
    assert yieldstats.least(margins)[0] == expected


# the judgement of a cell at a corner

@pytest.mark.parametrize("offset, shown", [(-0.01, False), (0.01, True)])
def test_margin_just_under_and_just_over_the_factor(offset, shown):
    count = 300
    factor = yieldstats.tolerance_factor(count)
    sd = 0.004
    found = records(count, rise=0.8 - (factor + offset) * sd, sd=sd)
    result = yieldstats.judge(found, LIMITS, "lsx")
    assert result["figures"]["rise_frac"]["margin"] == pytest.approx(factor + offset, abs=1e-9)
    assert result["shown"] is shown
    assert result["least"][0] == "rise_frac"


@pytest.mark.parametrize("flip, rise, least", [(0.93, 0.75, "vdd_min_v"), (0.85, 0.79, "rise_frac")])
def test_least_figure_in_both_orders(flip, rise, least):
    result = yieldstats.judge(records(300, flip=flip, rise=rise), LIMITS, "lsx")
    assert result["least"][0] == least


def test_a_sample_past_a_limit_is_listed_and_counted():
    found = records(300)
    found[7]["figures"]["fall_frac"] = 0.2 - 1e-9
    result = yieldstats.judge(found, LIMITS, "lsx")
    assert [sample["seed"] for sample in result["failing"]] == [8]
    assert result["bound"] == pytest.approx(stats.beta.ppf(0.95, 2, 299), abs=1e-12)


def test_a_sample_that_did_not_run_fails_the_yield():
    found = records(300)
    found[3]["errors"] = {"flip": "ngspice exited with 1"}
    del found[3]["figures"]["vdd_min_v"]
    result = yieldstats.judge(found, LIMITS, "lsx")
    assert not result["shown"]
    assert [sample["seed"] for sample in result["failing"]] == [4]
    assert any("did not run" in reason for reason in result["reasons"])


def test_a_sample_that_is_not_normal_fails_the_yield():
    found = records(300)
    for index, record in enumerate(found):
        record["figures"]["fall_frac"] = 0.5 + (0.01 if index % 2 else -0.01)
    result = yieldstats.judge(found, LIMITS, "lsx")
    assert result["figures"]["fall_frac"]["normal_p"] < yieldstats.NORMAL_ALPHA
    assert not result["shown"]


def test_a_clean_cell_is_shown():
    result = yieldstats.judge(records(300), LIMITS, "lsx")
    assert result["shown"], result["reasons"]
    assert result["failing"] == []
    assert result["delay"]["past"] == 0


def test_the_delay_is_reported_and_not_judged():
    found = records(300)
    found[0]["figures"]["tp_max_ps"] = 1600.0
    result = yieldstats.judge(found, LIMITS, "lsx")
    assert result["delay"]["past"] == 1
    assert result["delay"]["greatest"] == 1600.0
    assert result["shown"]


# the failure count's bound

@pytest.mark.parametrize("count", [300, 2303])
def test_bound_of_no_failure_by_hand(count):
    # with no failure the bound solves (1 - p) ** count = 0.05
    assert yieldstats.failure_bound(0, count) == pytest.approx(1 - 0.05 ** (1 / count), rel=1e-9, abs=0)


def test_bound_of_2303_clean_samples_is_the_yield():
    assert yieldstats.failure_bound(0, 2303) < 1 - yieldstats.YIELD < yieldstats.failure_bound(0, 2302) + 1e-6


def test_bound_of_some_failures_by_the_binomial_sum():
    bound = yieldstats.failure_bound(3, 300)
    assert stats.binom.cdf(3, 300, bound) == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("failures, count", [(-1, 300), (301, 300), (0, 0)])
def test_bound_of_impossible_counts_fails(failures, count):
    with pytest.raises(StudyError):
        yieldstats.failure_bound(failures, count)


# the report

def write_records(folder, cell, corner, found):
    for record in found:
        record = dict(record, cell=cell, corner=corner)
        path = folder / cell / corner / f"{record['seed']}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record))


def run_report(folder, out, count):
    limits = out / "limits.toml"
    limits.write_text("\n".join(
        f'[[spec]]\nname = "{row["name"]}"\nfigure = "{row["figure"]}"\n'
        + "\n".join(f"{sense} = {row[sense]}" for sense in ("max", "min") if sense in row)
        for row in LIMITS["spec"]) + "\n")
    command = [sys.executable, str(ROOT / "study" / "report.py"), "--records", str(folder), "--cells", "amvel_lsx_1",
               "--corners", "typ", "--samples", str(count), "--out", str(out), "--limits", str(limits), "--no-plots"]
    return subprocess.run(command, capture_output=True, text=True)


def test_report_of_clean_records(tmp_path):
    write_records(tmp_path / "samples", "amvel_lsx_1", "typ", records(30))
    result = run_report(tmp_path / "samples", tmp_path, 30)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "yield.rst").read_text()
    assert "amvel_lsx_1" in text and "No sample failed" in text
    summary = json.loads((tmp_path / "yield.json").read_text())
    assert summary["amvel_lsx_1 typ"]["count"] == 30


def test_report_of_a_missing_record_fails(tmp_path):
    write_records(tmp_path / "samples", "amvel_lsx_1", "typ", records(30)[:29])
    result = run_report(tmp_path / "samples", tmp_path, 30)
    assert result.returncode == 2
    assert "30.json is missing" in result.stderr
    assert not (tmp_path / "yield.rst").exists()


@pytest.mark.parametrize("case", ["yield_garbled.json", "yield_wrong_seed.json", "yield_text_figure.json",
                                  "yield_no_speed.json"])
def test_report_of_a_garbled_record_fails(tmp_path, case):
    write_records(tmp_path / "samples", "amvel_lsx_1", "typ", records(30))
    (tmp_path / "samples" / "amvel_lsx_1" / "typ" / "30.json").write_text((CASES / case).read_text())
    result = run_report(tmp_path / "samples", tmp_path, 30)
    assert result.returncode == 2, result.stdout
    assert "30.json" in result.stderr


def test_report_of_a_failed_run_is_written_and_fails(tmp_path):
    found = records(30)
    found[4]["errors"] = {"threshold": "ngspice exited with 1"}
    del found[4]["figures"]["rise_frac"], found[4]["figures"]["fall_frac"]
    write_records(tmp_path / "samples", "amvel_lsx_1", "typ", found)
    result = run_report(tmp_path / "samples", tmp_path, 30)
    assert result.returncode == 1
    text = (tmp_path / "yield.rst").read_text()
    assert "threshold: ngspice exited with 1" in text


# decks and figures of one sample

def test_flip_resolution_is_set_once():
    lines = samples.bench_body("flip", "lsconv1")
    assert sum(1 for line in lines if samples.RESOLUTION_LINE.match(line)) == 1
    assert f"let resolution = {samples.FLIP_RESOLUTION}" in lines


def test_flip_with_two_resolutions_fails(tmp_path, monkeypatch):
    deck = (ROOT / "benches" / "flip_lsconv1.sp").read_text()
    bench = tmp_path / "flip_lsx.sp"
    bench.write_text(deck.replace(".include flip.inc", f".include {ROOT / 'benches' / 'flip.inc'}\n"
                                                         ".control\nlet resolution = 0.001\n.endc"))
    monkeypatch.setattr(samples, "BENCHES", tmp_path)
    with pytest.raises(StudyError, match="2 times"):
        samples.bench_body("flip", "lsx")


def test_bench_settings_come_from_the_rows():
    limits = spice.load_limits()
    assert samples.bench_at(limits, "flip_lsconv1") == {"vddh": 3.6}
    assert samples.bench_at(limits, "threshold_lsconv1") == {}


def test_rows_that_disagree_on_a_setting_fail():
    limits = {"spec": [{"figure": "flip_lsx.vdd_min_v", "at": {"vddh": 3.6}},
                       {"figure": "flip_lsx.vdd_min_v", "at": {"vddh": 3.3}}]}
    with pytest.raises(StudyError):
        samples.bench_at(limits, "flip_lsx")


def test_typ_draws_global_and_mismatch_variation(tmp_path):
    lines = spice.model_lines("tt", tmp_path)
    for kind in ("lv", "hv"):
        text = (tmp_path / f"mos{kind}_tt_stat_mismatch.lib").read_text()
        assert f"sg13g2_mos{kind}_stat.lib" in text
        assert f"sg13g2_mos{kind}_mismatch.lib" in text
        assert f"sg13g2_mos{kind}_mod_mismatch.lib" in text
        assert f"sg13g2_mos{kind}_mod.lib" not in text
    assert not any("mos_tt" in line for line in lines)


def test_other_corners_draw_mismatch(tmp_path):
    lines = spice.model_lines("sf", tmp_path)
    assert any(line.endswith("cornerMOSlv.lib mos_sf_mismatch") for line in lines)
    assert any(line.endswith("cornerMOShv.lib mos_sf_mismatch") for line in lines)


def test_a_statistical_section_with_an_unknown_include_fails(tmp_path):
    (tmp_path / "cornerMOSlv.lib").write_text((CASES / "yield_cornerMOSlv_unknown.lib").read_text())
    with pytest.raises(StudyError, match="does not know"):
        spice.statistical_section(tmp_path, "lv")


@pytest.mark.parametrize("process", ["xx", "nokit"])
def test_an_unknown_process_fails(tmp_path, process):
    with pytest.raises(StudyError):
        spice.model_lines(process, tmp_path)


def test_a_corner_missing_from_the_specification_fails():
    with pytest.raises(StudyError):
        spice.corner_of(spice.load_limits(), "nokit_corner")


@pytest.mark.parametrize("text, message", [
    ("rise_frac = 0.7\n", "no figure fall_frac"),
    ("rise_frac = 0.7\nfall_frac = 0.5\nrise_frac = 0.71\n", "twice"),
    ("rise_frac = 0.7\nfall_frac = nan\n", "not finite"),
    ("rise_frac = 0.7\nfall_frac = 0.5x\n", "not a number"),
    ("Error: measure rise_frac failed\nrise_frac = 0.7\nfall_frac = 0.5\n", "ngspice reported"),
    ("doAnalyses: TRAN:  Timestep too small\nrise_frac = 0.7\nfall_frac = 0.5\n", "ngspice reported"),
])
def test_garbled_figures_void_the_run(text, message):
    with pytest.raises(StudyError, match=message):
        spice.read_figures(text, ("rise_frac", "fall_frac"))


def test_a_stop_that_the_bench_ran_again_is_accepted():
    text = "doAnalyses: TRAN:  Timestep too small\nvdd_min_v = 0.8\n"
    assert spice.read_figures(text, ("vdd_min_v",), stops=True) == {"vdd_min_v": 0.8}


def test_a_missing_bench_stops_the_sample(tmp_path):
    command = [sys.executable, str(ROOT / "study" / "samples.py"), "--cell", "amvel_lsconv_1", "--key", "nokit1",
               "--corner", "typ", "--seed", "1", "--netlist", str(ROOT / "build" / "extracted" / "amvel_lsconv_1.spice"),
               "--work", str(tmp_path / "work"), "--out", str(tmp_path / "record.json")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 2
    assert not (tmp_path / "record.json").exists()


def test_a_missing_netlist_stops_the_sample(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        samples.sample("amvel_lsconv_1", "lsconv1", "typ", 1, tmp_path / "none.spice", tmp_path, spice.load_limits())


# one real cell through the runner

def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing, run make extract"
    return path


@pytest.fixture(scope="module")
def lsconv_samples(tmp_path_factory):
    folder = tmp_path_factory.mktemp("samples")
    limits = spice.load_limits()
    return {(corner, seed): samples.sample("amvel_lsconv_1", "lsconv1", corner, seed, extracted("amvel_lsconv_1"),
                                           folder / f"{corner}_{seed}", limits)
            for corner in ("typ", "skew_sf") for seed in (1, 2)}


def test_real_samples_run_and_differ(lsconv_samples):
    for record in lsconv_samples.values():
        assert record["errors"] == {}
        assert set(record["figures"]) == {"vdd_min_v", "rise_frac", "fall_frac", "tp_max_ps"}
    for corner in ("typ", "skew_sf"):
        first, second = lsconv_samples[corner, 1]["figures"], lsconv_samples[corner, 2]["figures"]
        assert first["rise_frac"] != second["rise_frac"]
        assert first["tp_max_ps"] != second["tp_max_ps"]


def test_real_sample_repeats_with_its_seed(lsconv_samples, tmp_path):
    again = samples.sample("amvel_lsconv_1", "lsconv1", "skew_sf", 1, extracted("amvel_lsconv_1"), tmp_path,
                           spice.load_limits())
    assert again["figures"] == lsconv_samples["skew_sf", 1]["figures"]


# the comparison with signoff's own runs

@pytest.mark.parametrize("study, expected", [(0.8003906, True), (0.8003906 + 0.00024, True),
                                             (0.8003906 + 0.00026, False), (0.8003906 - 0.00117, True),
                                             (0.8003906 - 0.00118, False)])
def test_flip_agreement_within_both_steps(study, expected):
    assert second_opinion.flip_agrees(study, 0.8003906, 0.0011719) is expected


SIGNOFF = {"rise_frac": 0.741417, "fall_frac": 0.528236, "tp_max_ps": 604.23, "vdd_min_v": 0.8003906,
           "flip_bracket_v": 0.0011719}


@pytest.mark.parametrize("change, agreed", [
    ({}, True),
    ({"tp_max_ps": 604.23 * 2}, False),
    ({"rise_frac": 0.528236, "fall_frac": 0.741417}, False),
    ({"vdd_min_v": 0.8003906 * 2}, False),
    ({"rise_frac": 0.7414185}, True),
    ({"rise_frac": 0.7414195}, False),
])
def test_second_opinion_catches_a_factor_of_two_and_swapped_edges(change, agreed):
    study = {"rise_frac": 0.741417, "fall_frac": 0.528236, "tp_max_ps": 604.23, "vdd_min_v": 0.7995117}
    study.update(change)
    rows = second_opinion.compare(study, SIGNOFF)
    assert all(row[3] for row in rows) is agreed


def test_second_opinion_without_a_figure_fails():
    with pytest.raises(StudyError):
        second_opinion.compare({"rise_frac": 0.74, "fall_frac": 0.52}, SIGNOFF)


def test_signoff_run_of_another_seed_is_not_read(tmp_path):
    run = tmp_path / "skew_sf_sample_2"
    run.mkdir()
    (run / "run.sp").write_text("* run\n.option seed=2\n")
    (run / "run.log").write_text("rise_frac = 0.7\nfall_frac = 0.5\n")
    with pytest.raises(StudyError, match="0 runs"):
        second_opinion.signoff_figures(tmp_path, "skew_sf", 1, ("rise_frac", "fall_frac"))
    assert second_opinion.signoff_figures(tmp_path, "skew_sf", 2, ("rise_frac", "fall_frac")) == {
        "rise_frac": 0.7, "fall_frac": 0.5}
