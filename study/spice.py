"""Deck pieces that the study's runs share: the specification's corners, the kit's models, the
run folder's .spiceinit and the figures an ngspice log prints."""

import math
import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "amvel.limits.toml"
BENCHES = ROOT / "benches"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
DIODES = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)
STOP_LINE = re.compile(r"timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class StudyError(Exception):
    pass


def load_limits(path=LIMITS):
    if not Path(path).is_file():
        raise StudyError(f"{path} is missing")
    try:
        return tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None


def corner_of(limits, name):
    found = [entry for entry in limits.get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        raise StudyError(f"corner {name} is not in the specification")
    return found[0]


def corner_names(limits):
    names = [entry["name"] for entry in limits.get("corner", [])]
    if not names:
        raise StudyError("the specification names no corner")
    return names


def section(path, name):
    lines = []
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib" and len(words) == 2 and words[1] == name:
            inside = True
            continue
        if inside and words and words[0].lower() == ".endl":
            return lines
        if inside:
            lines.append(line)
    raise StudyError(f"{path} has no complete section {name}")


def kit_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise StudyError("PDK_ROOT is not set")
    models = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise StudyError(f"{models} is missing")
    return models


def statistical_section(models, kind):
    """The kit's typical section with global statistics, its devices taken from the mismatch
    models so that one sample draws both. The kit ships the two only apart."""
    lines = []
    devices = 0
    for line in section(models / f"cornerMOS{kind}.lib", "mos_tt_stat"):
        words = line.split()
        if not (words and words[0].lower() == ".include"):
            lines.append(line)
            continue
        name = words[1]
        if name.endswith("_stat.lib"):
            lines.append(f".include {models / name}")
            continue
        if not name.endswith("_mod.lib"):
            raise StudyError(f"mos_tt_stat of cornerMOS{kind}.lib includes {name}, which the study does not know")
        if name == f"sg13g2_mos{kind}_mod.lib":
            lines.append(f".include {models / f'sg13g2_mos{kind}_mismatch.lib'}")
            devices += 1
        lines.append(f".include {models / name.replace('_mod.lib', '_mod_mismatch.lib')}")
    if devices != 1:
        raise StudyError(f"mos_tt_stat of cornerMOS{kind}.lib includes sg13g2_mos{kind}_mod.lib {devices} times")
    return lines


def model_lines(process, folder, variation="mismatch"):
    """Model lines for one run. With variation "mismatch", typ draws global and mismatch
    variation together and the other corners mismatch alone, because the kit has global
    statistics only about typical. With "nominal", no device varies."""
    if process not in DIODES:
        raise StudyError(f"no kit models for process {process}")
    if variation not in ("mismatch", "nominal"):
        raise StudyError(f"variation {variation} is neither mismatch nor nominal")
    models = kit_models()
    lines = []
    for kind in ("lv", "hv"):
        if variation == "nominal":
            lines.append(f".lib {models / f'cornerMOS{kind}.lib'} mos_{process}")
        elif process == "tt":
            path = Path(folder).resolve() / f"mos{kind}_tt_stat_mismatch.lib"
            path.write_text("\n".join(statistical_section(models, kind)) + "\n")
            lines.append(f".include {path}")
        else:
            lines.append(f".lib {models / f'cornerMOS{kind}.lib'} mos_{process}_mismatch")
    suffix = "_mismatch" if variation == "mismatch" else ""
    lines += [
        f".lib {models / 'cornerRES.lib'} res_typ{suffix}",
        f".lib {models / 'cornerCAP.lib'} cap_typ{suffix}",
        f".lib {models / 'cornerHBT.lib'} hbt_typ{suffix}",
        f".lib {models / 'cornerDIO.lib'} {DIODES[process]}",
    ]
    return lines


def inline(lines, folder):
    """Lines with each .include read in place, relative to the file that names it."""
    text = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise StudyError(f"'{line}' does not name one file")
            path = Path(words[1])
            path = path if path.is_absolute() else Path(folder) / path
            if not path.is_file():
                raise StudyError(f"{path} is missing")
            text += inline(path.read_text().splitlines(), path.parent)
        else:
            text.append(line)
    return text


def spiceinit(folder):
    """ngspice 45 starts two OpenMP threads unless told otherwise."""
    osdi = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    for name in OSDI:
        if not (osdi / name).is_file():
            raise StudyError(f"{osdi / name} is missing")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def read_figures(text, names, stops=False):
    """The named figures from an ngspice log. An error line, a figure printed twice or one that
    is not a finite number voids the run, and so does a stopped transient unless stops is set
    for a deck that runs a stopped trial again and prints no figure when it stops twice."""
    errors = [line.strip() for line in text.splitlines()
              if ERROR_LINE.search(line) or (not stops and STOP_LINE.search(line))]
    if errors:
        raise StudyError("ngspice reported: " + "; ".join(errors[:3]))
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise StudyError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise StudyError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise StudyError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError("no figure " + ", ".join(missing))
    return found


def run_ngspice(folder, text, names, ngspice="ngspice", stops=False):
    """Write run.sp in folder, run it on one thread and return its figures and processor seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"{ngspice} did not start: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise StudyError(f"ngspice exited with {result.returncode} in {folder}")
    return read_figures(result.stdout + result.stderr, names, stops), seconds
