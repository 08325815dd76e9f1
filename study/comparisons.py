#!/usr/bin/env python3
"""Set the library's up-shifters beside the kit's level shifter and beside the reference paper
on the gated level translator, one ngspice deck a job."""

import argparse
import json
import math
import os
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from spice import LIMITS, ROOT, StudyError, corner_names, corner_of, inline, load_limits, model_lines, run_ngspice
from tables import list_table

KIT = "ihp-sg13g2"
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "lef"
KIT_CELL = "sg13g2_LevelUp"

# the speed bench's stimulus: 100 ps from 20 % to 80 %, so 166.67 ps rail to rail
EDGE_PS = 166.67
RISE_NS = 2
FALL_NS = 22
STOP_NS = 42
LOAD_FF = 10

# Both ends of the charge window lie in a low phase of A, long after the last edge, so the
# charge into every capacitance cancels and only what the cycle dissipates is left.
WINDOW_NS = (1, 41)
HIGH_AT_NS = 20

# X must reach this share of VDDH, or stay under its complement, for a run to count
LEVEL_SHARE = 0.9


@dataclass(frozen=True)
class Cell:
    name: str
    nets: dict
    ours: bool


CELLS = {
    "lsconv": Cell("amvel_lsconv_1", {"A": "a", "X": "x", "VDD": "vdd", "VDDH": "vddh", "VSS": "0"}, True),
    "lsgate": Cell("amvel_lsgate_1", {"A": "a", "EN": "en", "ENB": "enb", "EN_MUX": "en_mux", "X": "x",
                                      "VDD": "vdd", "VDDH": "vddh", "VSS": "0"}, True),
    "levelup": Cell(KIT_CELL, {"vdd": "vdd", "iovdd": "vddh", "vss": "0", "i": "a", "o": "x"}, False),
}

# EN, ENB and EN_MUX of amvel_lsgate_1 as shares of VDDH
CONTROLS = {"enabled": {"en": 0, "enb": 1, "en_mux": 0}, "gated": {"en": 1, "enb": 0, "en_mux": 1}}

LEAKAGE = ("i_vdd_low", "i_vddh_low", "i_vdd_high", "i_vddh_high")
FIGURES = {
    "enabled": ("tp_rise", "tp_fall", "q_vdd", "q_vddh", "q_a", "x_high", "x_low") + LEAKAGE,
    "gated": ("q_vdd", "q_vddh", "q_a", "x_min") + LEAKAGE,
}

# Section V Results of the reference paper, FinFET, VDIN and VDOUT 0.6 V to 1.1 V. The
# entry at VDIN 0.6 V and VDOUT 1.1 V is the paper's largest step up.
PAPER = {
    "rise": {"range": (17.22, 32.42), "step_up": 32.17, "source": "Table III ()"},
    "fall": {"range": (0.71, 42.34), "step_up": 42.34, "source": "Table III []"},
    "ac": {"range": (3.02, 15.19), "step_up": 8.22, "source": "Table IV"},
    "dc": {"range": (-30.38, 23.41), "step_up": -30.38, "source": "Table V"},
    "switching": {"range": (60, 95), "step_up": None, "source": "Fig. 5"},
    "static": {"range": (25, 40), "step_up": None, "source": "Fig. 6"},
}


@dataclass(frozen=True)
class Job:
    name: str
    key: str
    mode: str
    process: str
    temp: float
    vdd: float
    vddh: float
    corner: str


def tag(volts):
    return f"{volts:.2f}".replace(".", "v")


def supply_grid(limits):
    """VDD and VDDH of every corner of the specification, each in rising order."""
    vdds, vddhs = set(), set()
    for name in corner_names(limits):
        corner = corner_of(limits, name)
        vdds.add(float(corner["vdd"]))
        vddhs.add(float(corner_vddh(corner)))
    return sorted(vdds), sorted(vddhs)


def corner_vddh(corner):
    vddh = corner.get("params", {}).get("vddh")
    if vddh is None:
        raise StudyError(f"corner {corner['name']} gives no vddh")
    return vddh


def jobs(limits):
    if limits.get("kit") != KIT:
        raise StudyError(f"the specification names kit {limits.get('kit')}, and the comparison is with {KIT}")
    found = {}
    for key in CELLS:
        for name in corner_names(limits):
            corner = corner_of(limits, name)
            job = Job(f"kit_{key}_{name}", key, "enabled", corner["process"], float(corner["temp"]),
                      float(corner["vdd"]), float(corner_vddh(corner)), name)
            found[job.name] = job
    typ = corner_of(limits, "typ")
    vdds, vddhs = supply_grid(limits)
    for vddh in vddhs:
        for vdd in vdds:
            for key, mode in (("lsconv", "enabled"), ("lsgate", "enabled"), ("lsgate", "gated")):
                suffix = "_gated" if mode == "gated" else ""
                job = Job(f"paper_{key}{suffix}_{tag(vdd)}_{tag(vddh)}", key, mode, typ["process"],
                          float(typ["temp"]), vdd, vddh, "typ")
                found[job.name] = job
    return found


def expected_figures(job):
    names = FIGURES[job.mode]
    if job.name.startswith("kit_"):
        names = names + ("area_um2",)
    return names


# cell views

def kit_root():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise StudyError("PDK_ROOT is not set")
    root = Path(kit) / KIT
    if not root.is_dir():
        raise StudyError(f"{root} is missing")
    return root


def subckt_lines(lines, name, path):
    """The lines of one subcircuit, from its .subckt line to its .ends."""
    start = [index for index, line in enumerate(lines)
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1] == name]
    if len(start) != 1:
        raise StudyError(f"{path} defines {name} {len(start)} times, not once")
    for index in range(start[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            raise StudyError(f"{name} in {path} holds a nested .subckt")
        if words and words[0].lower() == ".ends":
            return lines[start[0]:index + 1]
    raise StudyError(f"{name} in {path} has no .ends")


def netlist(cell, folder):
    if cell.ours:
        path = EXTRACTED / f"{cell.name}.spice"
        if not path.is_file():
            raise StudyError(f"{path} is missing, run make extract")
        lines = inline([f".include {path}"], folder)
    else:
        path = kit_root() / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
        if not path.is_file():
            raise StudyError(f"{path} is missing")
        lines = path.read_text().splitlines()
    return subckt_lines(lines, cell.name, path)


def instance(cell, lines):
    ports = lines[0].split()[2:]
    if sorted(ports) != sorted(cell.nets):
        raise StudyError(f"{cell.name} has ports {' '.join(ports)}, and the testbench wires {' '.join(cell.nets)}")
    return "xdut " + " ".join(cell.nets[port] for port in ports) + f" {cell.name}"


def area_um2(cell):
    if cell.ours:
        path = LEF / f"{cell.name}.lef"
        if not path.is_file():
            raise StudyError(f"{path} is missing")
        text = path.read_text()
        macro = re.search(rf"^\s*MACRO\s+{cell.name}\s*$(.*?)^\s*END\s+{cell.name}\s*$", text, re.M | re.S)
        sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M) if macro else []
        if len(sizes) != 1:
            raise StudyError(f"{path} gives the size of {cell.name} {len(sizes)} times, not once")
        return float(sizes[0][0]) * float(sizes[0][1])
    try:
        import klayout.db
    except ImportError:
        raise StudyError("the klayout module is missing, and the kit cell's area is read with it") from None
    path = kit_root() / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    layout = klayout.db.Layout()
    layout.read(str(path))
    found = layout.cell(cell.name)
    if found is None:
        raise StudyError(f"{path} has no cell {cell.name}")
    box = found.dbbox()
    if box.empty():
        raise StudyError(f"{cell.name} in {path} is empty")
    return box.width() * box.height()


# deck

def number(value):
    return f"{value:.6g}"


def deck(job, folder):
    cell = CELLS[job.key]
    subckt = netlist(cell, folder)
    vdd, vddh = job.vdd, job.vddh
    lines = [f"compare {job.name}: {cell.name} {job.mode} at {job.corner}, VDD {vdd} V, VDDH {vddh} V"]
    lines += model_lines(job.process, folder, variation="nominal")
    lines.append(f".temp {number(job.temp)}")
    lines.append(f".param vdd={number(vdd)} vddh={number(vddh)} edge={EDGE_PS}p")
    lines += subckt
    lines.append("")

    lines += [
        "vvdd vdd 0 {vdd}",
        "vvddh vddh 0 {vddh}",
        f"va a 0 pwl(0 0 {RISE_NS}n 0 {{{RISE_NS}n+edge}} {{vdd}} {FALL_NS}n {{vdd}} {{{FALL_NS}n+edge}} 0 {STOP_NS}n 0)",
    ]
    if "EN" in cell.nets:
        lines += [f"v{net} {net} 0 {number(share * vddh)}" for net, share in CONTROLS[job.mode].items()]
    elif job.mode != "enabled":
        raise StudyError(f"{cell.name} has no {job.mode} state")
    lines.append(instance(cell, subckt))
    lines.append(f"cload x 0 {LOAD_FF}f")
    lines.append("")

    start, stop = WINDOW_NS
    names = []
    lines += [".control", f"tran 1p {STOP_NS}n 0 5p"]
    if job.mode == "enabled":
        lines += [
            f"meas tran run_tp_rise trig v(a) val={number(vdd / 2)} rise=1 targ v(x) val={number(vddh / 2)} rise=1",
            f"meas tran run_tp_fall trig v(a) val={number(vdd / 2)} fall=1 targ v(x) val={number(vddh / 2)} fall=1",
            f"meas tran run_x_high find v(x) at={HIGH_AT_NS}n",
            f"meas tran run_x_low find v(x) at={stop}n",
            "let tp_rise = run_tp_rise",
            "let tp_fall = run_tp_fall",
            "let x_high = run_x_high",
            "let x_low = run_x_low",
        ]
        names += ["tp_rise", "tp_fall", "x_high", "x_low"]
    else:
        lines += [f"meas tran run_x_min min v(x) from={start}n to={stop}n", "let x_min = run_x_min"]
        names.append("x_min")
    lines += [
        f"meas tran run_q_vdd integ i(vvdd) from={start}n to={stop}n",
        f"meas tran run_q_vddh integ i(vvddh) from={start}n to={stop}n",
        f"meas tran run_q_a integ i(va) from={start}n to={FALL_NS - 10}n",
        "let q_vdd = -run_q_vdd",
        "let q_vddh = -run_q_vddh",
        "let q_a = -run_q_a",
        "print " + " ".join(names + ["q_vdd", "q_vddh", "q_a"]),
    ]

    # the operating point reads the source's dc value, which alter sets, and not its pwl
    for state, level in (("low", 0), ("high", vdd)):
        lines += [
            f"alter va dc={number(level)}",
            "op",
            f"let i_vdd_{state} = -i(vvdd)",
            f"let i_vddh_{state} = -i(vvddh)",
            f"print i_vdd_{state} i_vddh_{state}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_levels(job, found):
    swing = job.vddh
    if job.mode == "enabled":
        if found["x_high"] < LEVEL_SHARE * swing:
            raise StudyError(f"{job.name}: X reaches {found['x_high']:.3g} V with A high, under {LEVEL_SHARE:.0%} of VDDH")
        if found["x_low"] > (1 - LEVEL_SHARE) * swing:
            raise StudyError(f"{job.name}: X stays at {found['x_low']:.3g} V with A low, over {1 - LEVEL_SHARE:.0%} of VDDH")
    elif found["x_min"] < LEVEL_SHARE * swing:
        raise StudyError(f"{job.name}: gated X falls to {found['x_min']:.3g} V, under {LEVEL_SHARE:.0%} of VDDH")


def run_job(job, work, ngspice="ngspice"):
    folder = Path(work)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(job, folder)
    names = FIGURES[job.mode]
    found, seconds = run_ngspice(folder, text, names, ngspice)
    check_levels(job, found)
    if "area_um2" in expected_figures(job):
        found["area_um2"] = area_um2(CELLS[job.key])
    return {"job": job.name, "cell": CELLS[job.key].name, "mode": job.mode, "corner": job.corner,
            "process": job.process, "temp": job.temp, "vdd": job.vdd, "vddh": job.vddh,
            "figures": found, "seconds": round(seconds, 3)}


# records

def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_records(folder, listed):
    records = {}
    for name, job in listed.items():
        path = Path(folder) / f"{name}.json"
        if not path.is_file():
            raise StudyError(f"the record of {name} ({path}) is missing")
        try:
            record = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise StudyError(f"{path} is garbled: {error}") from None
        if not isinstance(record, dict) or record.get("job") != name:
            raise StudyError(f"{path} is not the record of {name}")
        figures = record.get("figures")
        if not isinstance(figures, dict):
            raise StudyError(f"{path} holds no figures")
        for figure in expected_figures(job):
            if not finite(figures.get(figure)):
                raise StudyError(f"{path} has no finite figure {figure}")
        if not finite(record.get("seconds")) or record["seconds"] < 0:
            raise StudyError(f"{path} gives no processor seconds")
        records[name] = record
    return records


# figures of the report

def slower(figures):
    """The slower edge's delay and the edge's name."""
    rise, fall = figures["tp_rise"], figures["tp_fall"]
    return (rise, "rise") if rise >= fall else (fall, "fall")


def worst(by_corner):
    """The corner with the greatest value, and the value."""
    name = max(by_corner, key=lambda corner: by_corner[corner])
    return name, by_corner[name]


def gain(conventional, gated):
    return 100 * (conventional - gated) / conventional


def energy(figures, vdd, vddh):
    return vdd * figures["q_vdd"] + vddh * figures["q_vddh"]


def static_power(figures, vdd, vddh):
    """Mean over A low and A high of the power from both supplies."""
    low = vdd * figures["i_vdd_low"] + vddh * figures["i_vddh_low"]
    high = vdd * figures["i_vdd_high"] + vddh * figures["i_vddh_high"]
    return (low + high) / 2


def kit_figures(records, corners):
    table = {}
    for key, cell in CELLS.items():
        entries = {corner: records[f"kit_{key}_{corner}"]["figures"] for corner in corners}
        delays = {corner: slower(figures)[0] for corner, figures in entries.items()}
        worst_corner, worst_delay = worst(delays)
        table[key] = {
            "cell": cell.name,
            "area": entries["typ"]["area_um2"],
            "typ": slower(entries["typ"]),
            "worst": (worst_corner, worst_delay),
            "corners": entries,
        }
    return table


def paper_figures(records, limits):
    vdds, vddhs = supply_grid(limits)
    grid = {}
    for vddh in vddhs:
        for vdd in vdds:
            point = f"{tag(vdd)}_{tag(vddh)}"
            conventional = records[f"paper_lsconv_{point}"]["figures"]
            gated = records[f"paper_lsgate_{point}"]["figures"]
            parked = records[f"paper_lsgate_gated_{point}"]["figures"]
            grid[(vdd, vddh)] = {
                "rise": gain(conventional["tp_rise"], gated["tp_rise"]),
                "fall": gain(conventional["tp_fall"], gated["tp_fall"]),
                "ac": gain(energy(conventional, vdd, vddh), energy(gated, vdd, vddh)),
                "dc": gain(static_power(conventional, vdd, vddh), static_power(gated, vdd, vddh)),
                "switching": gain(energy(conventional, vdd, vddh), energy(parked, vdd, vddh)),
                "static": gain(static_power(conventional, vdd, vddh), static_power(parked, vdd, vddh)),
            }
    return vdds, vddhs, grid


def normalised_worst(records, corners):
    """Per corner, the slower delay of amvel_lsgate_1 over that of amvel_lsconv_1."""
    found = {}
    for corner in corners:
        conventional = slower(records[f"kit_lsconv_{corner}"]["figures"])[0]
        gated = slower(records[f"kit_lsgate_{corner}"]["figures"])[0]
        found[corner] = (conventional, gated, gated / conventional)
    return found


# report text

def ps(seconds):
    return f"{seconds * 1e12:.1f}"


def fc(coulombs):
    return f"{coulombs * 1e15:.2f}"


def pa(amperes):
    return f"{amperes * 1e12:.4g}"


def percent(value):
    return f"{value:.2f}"


def span(values):
    return f"{min(values):.2f} to {max(values):.2f}"


def volts(value):
    return f"{value:g} V"


def kit_section(kit, corners, limits):
    names = {key: entry["cell"] for key, entry in kit.items()}
    lines = ["Kit level shifter", "~~~~~~~~~~~~~~~~~", ""]
    lines += [
        f"{names['lsconv']} and {names['lsgate']} (enabled) are set beside the kit's {KIT_CELL} at every "
        "corner of the specification. The two library cells are their extracted netlists with parasitic "
        f"capacitors. The kit's netlist is its schematic and carries no parasitics, so the figures of "
        f"{KIT_CELL} leave out the load of its own wiring.",
        "",
    ]
    lines += list_table(["Cell", "Area (um2)", "Taken from"],
                        [[entry["cell"], f"{entry['area']:.2f}",
                          "bounding box in the kit's GDS" if not CELLS[key].ours else "SIZE in the LEF"]
                         for key, entry in kit.items()])

    lines += ["The delay runs from A to X. The slower edge is given at typ and at the worst corner.", ""]
    rows = []
    for key, entry in kit.items():
        typ_delay, typ_edge = entry["typ"]
        worst_corner, worst_delay = entry["worst"]
        rows.append([entry["cell"], ps(typ_delay), typ_edge, worst_corner, ps(worst_delay),
                     slower(entry["corners"][worst_corner])[1]])
    lines += list_table(["Cell", "Slower at typ (ps)", "Edge", "Worst corner", "Slower there (ps)", "Edge"], rows)

    header = ["Corner"] + [f"{names[key]} {edge} (ps)" for key in kit for edge in ("rise", "fall")]
    rows = [[corner] + [ps(kit[key]["corners"][corner][f"tp_{edge}"]) for key in kit for edge in ("rise", "fall")]
            for corner in corners]
    lines += list_table(header, rows)

    lines += [
        "The charge from each supply is counted over one rise and one fall of A. The charge that the A "
        "driver delivers belongs to the driver and not to the cell, so it is left out of the VDD and VDDH "
        "columns. It is listed apart for the rising edge, where it charges the input.",
        "",
    ]
    header = ["Corner"] + [f"{names[key]} {supply} (fC)" for key in kit for supply in ("VDD", "VDDH", "A")]
    rows = [[corner] + [fc(kit[key]["corners"][corner][figure]) for key in kit for figure in ("q_vdd", "q_vddh", "q_a")]
            for corner in corners]
    lines += list_table(header, rows)

    lines += ["Leakage is the current from each supply at the operating point, with A held low or high.", ""]
    rows = []
    for key, entry in kit.items():
        for state in ("low", "high"):
            for supply in ("vdd", "vddh"):
                rows.append([entry["cell"], f"A {state}", supply.upper()]
                            + [pa(entry["corners"][corner][f"i_{supply}_{state}"]) for corner in corners])
    lines += list_table(["Cell", "State", "Supply"] + [f"{corner} (pA)" for corner in corners], rows)

    settings = []
    for corner in corners:
        entry = corner_of(limits, corner)
        settings.append([corner, entry["process"], volts(entry["vdd"]), volts(corner_vddh(entry)),
                         f"{entry['temp']} C"])
    lines += ["The corners are those of the specification.", ""]
    lines += list_table(["Corner", "Process", "VDD", "VDDH", "Temperature"], settings)
    return lines


def grid_table(vdds, vddhs, cell_text):
    header = ["VDDH"] + [f"VDD {volts(vdd)}" for vdd in vdds]
    rows = [[volts(vddh)] + [cell_text(vdd, vddh) for vdd in vdds] for vddh in vddhs]
    return list_table(header, rows)


def paper_section(vdds, vddhs, grid, worst_ratio, limits):
    typ = corner_of(limits, "typ")
    lines = ["Reference paper", "~~~~~~~~~~~~~~~", ""]
    lines += [
        "amvel_lsgate_1 is compared with amvel_lsconv_1 in the terms of the reference paper on the gated "
        f"level translator (section V Results). The grid runs at the {typ['process']} models and {typ['temp']} C over "
        "the supplies of the specification's corners. Every figure is a gain in percent, "
        "100 (conventional - gated) / conventional, so a positive number favours amvel_lsgate_1. The paper "
        "simulated a FinFET process with VDIN and VDOUT from 0.6 V to 1.1 V, and its figures are quoted for "
        "comparison only.",
        "",
        "The delay gain is given per edge, rise in parentheses and fall in brackets (the form of Table III).",
        "",
    ]
    lines += grid_table(vdds, vddhs, lambda vdd, vddh: f"({percent(grid[(vdd, vddh)]['rise'])}) "
                                                        f"[{percent(grid[(vdd, vddh)]['fall'])}]")
    lines += [
        "The AC power saving (the form of Table IV) compares the energy of one cycle, VDD times the charge "
        "from VDD plus VDDH times the charge from VDDH.",
        "",
    ]
    lines += grid_table(vdds, vddhs, lambda vdd, vddh: percent(grid[(vdd, vddh)]["ac"]))
    lines += [
        "The DC power saving (the form of Table V) compares the static power from both supplies, taken as "
        "the mean of the state with A low and the state with A high. A negative number means that "
        "amvel_lsgate_1 draws more.",
        "",
    ]
    lines += grid_table(vdds, vddhs, lambda vdd, vddh: percent(grid[(vdd, vddh)]["dc"]))

    lines += [
        "The worst delay (the form of Fig. 4) is the slower edge at each corner of the specification, each "
        "at its own supplies and temperature, where the paper varies the process alone.",
        "",
    ]
    rows = [[corner, ps(conventional), ps(gated), f"{ratio:.3f}"]
            for corner, (conventional, gated, ratio) in worst_ratio.items()]
    lines += list_table(["Corner", "amvel_lsconv_1 (ps)", "amvel_lsgate_1 (ps)", "Normalised"], rows)

    lines += [
        "The power saving while gated (the forms of Figs. 5 and 6) sets amvel_lsgate_1 with EN at VDDH, "
        "ENB at 0 and EN_MUX at VDDH against the un-gated amvel_lsconv_1. With A switching it compares the "
        "energy of one cycle, and with A static the mean static power of the two states of A.",
        "",
    ]
    lines += grid_table(vdds, vddhs, lambda vdd, vddh: f"{percent(grid[(vdd, vddh)]['switching'])} switching, "
                                                        f"{percent(grid[(vdd, vddh)]['static'])} static")

    lines += ["The paper's figures sit beside the ranges of this grid below.", ""]
    labels = {"rise": "delay gain, rise", "fall": "delay gain, fall", "ac": "AC power saving",
              "dc": "DC power saving", "switching": "gated saving, A switching", "static": "gated saving, A static"}
    rows = []
    for key, label in labels.items():
        paper = PAPER[key]
        step_up = "not given" if paper["step_up"] is None else percent(paper["step_up"])
        rows.append([f"{label} (%)", span([entry[key] for entry in grid.values()]), paper["source"],
                     f"{paper['range'][0]:g} to {paper['range'][1]:g}", step_up])
    ratios = [ratio for _, _, ratio in worst_ratio.values()]
    rows.append(["worst delay, normalised", f"{min(ratios):.3f} to {max(ratios):.3f}", "Fig. 4",
                 "under 0.9, a speedup of over 10 % fairly consistent across corners", "not given"])
    lines += list_table(["Figure", "This library", "Paper", "Paper, 0.6 V to 1.1 V",
                         "Paper, VDIN 0.6 V, VDOUT 1.1 V"], rows)
    return lines


def plots(out, kit, corners, vdds, vddhs, grid, worst_ratio):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy

    positions = numpy.arange(len(corners))
    figure, axes = plt.subplots(figsize=(7, 4))
    width = 0.8 / len(kit)
    for index, entry in enumerate(kit.values()):
        axes.bar(positions + (index - (len(kit) - 1) / 2) * width,
                 [slower(entry["corners"][corner])[0] * 1e12 for corner in corners], width, label=entry["cell"])
    axes.set_xticks(positions, corners)
    axes.set_ylabel("slower delay A to X (ps)")
    axes.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncols=len(kit), frameon=False)
    figure.tight_layout()
    figure.savefig(Path(out) / "compare_kit_delay.png", dpi=120)
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.bar(positions, [worst_ratio[corner][2] for corner in corners], 0.6, label="amvel_lsgate_1")
    axes.axhline(1.0, linestyle=":", color="black", label="amvel_lsconv_1")
    axes.set_xticks(positions, corners)
    axes.set_ylabel("worst delay, normalised")
    axes.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncols=2, frameon=False)
    figure.tight_layout()
    figure.savefig(Path(out) / "compare_worst_delay.png", dpi=120)
    plt.close(figure)

    points = [(vdd, vddh) for vddh in vddhs for vdd in vdds]
    positions = numpy.arange(len(points))
    figure, axes = plt.subplots(figsize=(8, 4))
    for offset, key, label in ((-0.2, "switching", "A switching"), (0.2, "static", "A static")):
        axes.bar(positions + offset, [grid[point][key] for point in points], 0.4, label=label)
    axes.set_xticks(positions, [f"{vdd:g}/{vddh:g}" for vdd, vddh in points], rotation=30)
    axes.set_xlabel("VDD/VDDH (V)")
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_ylabel("saving while gated (%)")
    axes.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncols=2, frameon=False)
    figure.tight_layout()
    figure.savefig(Path(out) / "compare_gated.png", dpi=120)
    plt.close(figure)


def report(records_folder, out, limits, label="make study"):
    listed = jobs(limits)
    records = load_records(records_folder, listed)
    corners = corner_names(limits)
    if "typ" not in corners:
        raise StudyError("the specification has no typ corner")
    kit = kit_figures(records, corners)
    vdds, vddhs, grid = paper_figures(records, limits)
    worst_ratio = normalised_worst(records, corners)
    seconds = sum(record["seconds"] for record in records.values())

    lines = [f".. generated by study/comparisons.py ({label}); do not edit", ""]
    lines += [
        "Every run drives A with a ramp of 100 ps from 20 % to 80 % of VDD, rising at "
        f"{RISE_NS} ns and falling at {FALL_NS} ns, and loads X with {LOAD_FF} fF. A delay runs from 50 % of "
        "VDD on A to 50 % of VDDH on X. Charges are integrated from "
        f"{WINDOW_NS[0]} ns to {WINDOW_NS[1]} ns, where A is low and settled at both ends. The kit's nominal "
        "models are used throughout, and the plots are left in build/study. amvel_lsgate_1 runs enabled (EN at 0, ENB at VDDH, EN_MUX at 0) unless "
        f"it is marked gated. The {len(records)} runs took {seconds:.0f} processor-seconds.",
        "",
    ]
    lines += kit_section(kit, corners, limits)
    lines += paper_section(vdds, vddhs, grid, worst_ratio, limits)

    Path(out).mkdir(parents=True, exist_ok=True)
    plots(out, kit, corners, vdds, vddhs, grid, worst_ratio)
    text = []
    for line in lines:
        text += textwrap.wrap(line, 100) if line and not line.startswith((" ", "..")) else [line]
    (Path(out) / "comparisons.rst").write_text("\n".join(text).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--list", action="store_true", help="print the job names")
    action.add_argument("--job", help="run one job")
    action.add_argument("--report", action="store_true", help="write comparisons.rst and its plots")
    parser.add_argument("--work", help="the job's run folder")
    parser.add_argument("--records", help="folder of the jobs' records")
    parser.add_argument("--out", help="the job's record, or the report's folder")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--label", default="make study", help="the run, as the report names it")
    args = parser.parse_args(argv)
    if args.job and not (args.work and args.out):
        parser.error("--job needs --work and --out")
    if args.report and not (args.records and args.out):
        parser.error("--report needs --records and --out")

    try:
        limits = load_limits(args.limits)
        listed = jobs(limits)
        if args.list:
            print("\n".join(listed))
        elif args.job:
            if args.job not in listed:
                raise StudyError(f"no job {args.job}")
            record = run_job(listed[args.job], args.work, args.ngspice)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
        else:
            report(args.records, args.out, limits, args.label)
    except StudyError as error:
        print(f"comparisons: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
