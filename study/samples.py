#!/usr/bin/env python3
"""Run the flip, threshold and speed benches of one cell for one corner and seed."""

import argparse
import json
import re
import shutil
import sys
from pathlib import Path

from spice import BENCHES, LIMITS, StudyError, corner_of, inline, load_limits, model_lines, run_ngspice

# the figures each bench must print
FIGURES = {
    "flip": ("vdd_min_v",),
    "threshold": ("rise_frac", "fall_frac"),
    "speed": ("tp_max_ps",),
}

# The study bisects the flip voltage eight times finer than the bench's 2 mV. At the bench's
# step a cell whose spread is a few millivolts falls on a handful of values, and those ties
# alone fail the normality test.
FLIP_RESOLUTION = 0.00025
RESOLUTION_LINE = re.compile(r"^\s*let\s+resolution\s*=\s*\S+\s*$")

# benches that run a stopped transient again, and print no figure when it stops twice
STOPS_RUN_AGAIN = ("flip", "threshold")


def bench_at(limits, bench):
    """The settings that the specification's rows on this bench add to the corner's."""
    settings = {}
    for row in limits.get("spec", []):
        if row.get("figure", "").split(".")[0] != bench:
            continue
        for name, value in row.get("at", {}).items():
            if isinstance(value, list):
                raise StudyError(f"a row on {bench} sweeps {name}, which the study does not")
            if name in settings and settings[name] != value:
                raise StudyError(f"rows on {bench} set {name} to {settings[name]} and {value}")
            settings[name] = value
    return settings


def bench_body(bench, key):
    deck = BENCHES / f"{bench}_{key}.sp"
    if not deck.is_file():
        raise StudyError(f"{deck} is missing")
    lines = inline(deck.read_text().splitlines()[1:], BENCHES)
    lines = [line for line in lines if line.strip().lower() != ".end"]
    if bench == "flip":
        found = [index for index, line in enumerate(lines) if RESOLUTION_LINE.match(line)]
        if len(found) != 1:
            raise StudyError(f"{deck} sets the flip resolution {len(found)} times, not once")
        lines[found[0]] = f"let resolution = {FLIP_RESOLUTION}"
    return lines


def deck(cell, key, bench, corner, seed, netlist, folder, at):
    settings = dict(corner.get("params", {}))
    settings["vdd"] = corner["vdd"]
    settings.update(at)
    lines = [f"{bench}_{key} for the yield study: {cell} at {corner['name']}, seed {seed}"]
    lines += model_lines(corner["process"], folder)
    lines.append(f".option seed={seed}")
    lines.append(f".temp {corner['temp']}")
    lines += [f".param {name}={value}" for name, value in settings.items()]
    lines += inline([f".include {netlist}"], folder)
    lines += bench_body(bench, key)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def sample(cell, key, corner_name, seed, netlist, work, limits, ngspice="ngspice"):
    """One sample's figures. A bench that fails is recorded against the sample, never dropped."""
    corner = corner_of(limits, corner_name)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StudyError(f"{netlist} is missing, run make extract")
    # a missing bench is a wrong cell or suffix, not a failing sample
    for bench in FIGURES:
        if not (BENCHES / f"{bench}_{key}.sp").is_file():
            raise StudyError(f"{BENCHES / f'{bench}_{key}.sp'} is missing")
    record = {"cell": cell, "key": key, "corner": corner_name, "seed": seed,
              "figures": {}, "errors": {}, "seconds": {}}
    for bench, names in FIGURES.items():
        folder = Path(work) / bench
        try:
            folder.mkdir(parents=True, exist_ok=True)
            text = deck(cell, key, bench, corner, seed, netlist, folder, bench_at(limits, f"{bench}_{key}"))
            found, seconds = run_ngspice(folder, text, names, ngspice, stops=bench in STOPS_RUN_AGAIN)
            record["figures"].update(found)
            record["seconds"][bench] = round(seconds, 3)
        except StudyError as error:
            record["errors"][bench] = str(error)
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--key", required=True, help="bench suffix, such as lsgate1")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    if args.seed < 1:
        parser.error("seeds start at 1")
    try:
        record = sample(args.cell, args.key, args.corner, args.seed, args.netlist, args.work,
                        load_limits(args.limits), args.ngspice)
    except StudyError as error:
        print(f"samples: {error}", file=sys.stderr)
        return 2
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    for bench, error in record["errors"].items():
        print(f"samples: {args.cell} {args.corner} seed {args.seed} {bench}: {error}", file=sys.stderr)

    # a clean sample's decks can be made again from its seed; a failed one's stay for reading
    if not record["errors"]:
        shutil.rmtree(args.work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
