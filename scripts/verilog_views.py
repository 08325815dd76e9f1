#!/usr/bin/env python3
"""Write a cell's Verilog view: its functional model with a specify block taken from one Liberty."""

import argparse
import math
import os
import re
import shlex
import sys
import tempfile
from pathlib import Path

import sympy
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import parse_liberty

SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
ARROWS = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
TIMESCALE = "`timescale 1ns/1ps"


class ViewError(Exception):
    pass


def plain(value):
    return str(getattr(value, "value", value)).strip()


def numbers(text, where):
    try:
        found = [float(item) for item in text.replace("\\\n", "").split(",")]
    except ValueError:
        found = []
    if not found or not all(math.isfinite(value) for value in found):
        raise ViewError(f"{where}: not a list of numbers: {text!r}")
    return found


def only(groups, what):
    if len(groups) != 1:
        raise ViewError(f"{what}: found {len(groups)} groups, expected one")
    return groups[0]


# liberty

def read_library(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ViewError(f"cannot read {path}: {error.strerror}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise ViewError(f"{path} is not a readable Liberty file: {error}") from None
    if library.group_name != "library":
        raise ViewError(f"{path}: top group is {library.group_name}, not library")
    unit = plain(library.get("time_unit", ""))
    if unit != "1ns":
        raise ViewError(f"{path}: time_unit is {unit or 'missing'}, the view is written in 1ns")
    return library


def find_cell(library, name, path):
    cells = [group for group in library.get_groups("cell") if group.args and plain(group.args[0]) == name]
    if not cells:
        raise ViewError(f"cell {name} is not in {path}")
    return only(cells, f"cell {name} in {path}")


def liberty_pins(cell):
    pins = {}
    for kind in ("bus", "bundle"):
        if cell.get_groups(kind):
            raise ViewError(f"cell {plain(cell.args[0])} has a {kind}; only scalar pins are written")
    for group in cell.get_groups("pin"):
        for name in group.args:
            pins[plain(name)] = group
    return pins


def table_entry(library, timing, kind, slew, load, where):
    table = only(timing.get_groups(kind), f"{where}: {kind}")
    template_name = plain(table.args[0]) if table.args else ""
    templates = [group for group in library.get_groups("lu_table_template")
                 if group.args and plain(group.args[0]) == template_name]
    if not templates:
        raise ViewError(f"{where}: {kind} uses template {template_name or '(none)'}, which is not defined")
    template = templates[0]

    variables = (template.get("variable_1"), template.get("variable_2"))
    variables = tuple(plain(variable) if variable is not None else None for variable in variables)
    if variables == (SLEW, LOAD):
        slew_axis, load_axis = "index_1", "index_2"
    elif variables == (LOAD, SLEW):
        slew_axis, load_axis = "index_2", "index_1"
    else:
        raise ViewError(f"{where}: template {template_name} has variables {variables}, "
                        f"expected {SLEW} and {LOAD}")

    axes = {}
    for axis in ("index_1", "index_2"):
        found = table.get(axis) or template.get(axis)
        if not found:
            raise ViewError(f"{where}: {kind} has no {axis}")
        axes[axis] = numbers(",".join(plain(item) for item in found), f"{where}: {kind} {axis}")
    rows = [numbers(plain(row), f"{where}: {kind} values") for row in table.get("values") or []]
    if len(rows) != len(axes["index_1"]) or any(len(row) != len(axes["index_2"]) for row in rows):
        raise ViewError(f"{where}: {kind} values are not {len(axes['index_1'])} rows "
                        f"of {len(axes['index_2'])}")

    position = {}
    for axis, value, label in ((slew_axis, slew, "slew"), (load_axis, load, "load")):
        if value not in axes[axis]:
            points = ", ".join(f"{point:g}" for point in axes[axis])
            raise ViewError(f"{where}: {label} {value:g} is not an index point of {kind} ({points})")
        position[axis] = axes[axis].index(value)
    entry = rows[position["index_1"]][position["index_2"]]
    if entry < 0:
        raise ViewError(f"{where}: {kind} is negative ({entry:g}) at slew {slew:g}, load {load:g}")
    return entry


# verilog condition from a liberty when

def condition(expression):
    if isinstance(expression, sympy.Symbol):
        return expression.name
    if isinstance(expression, sympy.Not):
        return "!" + operand(expression.args[0])
    joints = {sympy.And: " && ", sympy.Or: " || ", sympy.Xor: " ^ "}
    for kind, joint in joints.items():
        if isinstance(expression, kind):
            return joint.join(operand(argument) for argument in expression.args)
    raise ViewError(f"when term {expression} has no Verilog form here")


def operand(expression):
    text = condition(expression)
    return text if isinstance(expression, (sympy.Symbol, sympy.Not)) else f"({text})"


def read_when(text, inputs, where):
    try:
        expression = parse_boolean_function(text)
    except Exception:
        raise ViewError(f"{where}: when {text!r} does not parse") from None
    if expression in (sympy.true, sympy.false):
        raise ViewError(f"{where}: when {text!r} is constant")
    unknown = sorted(symbol.name for symbol in expression.free_symbols if symbol.name not in inputs)
    if unknown:
        raise ViewError(f"{where}: when {text!r} names {', '.join(unknown)}, not inputs of the model")
    return condition(expression)


# model

def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group()), text, flags=re.S)


def preprocess(text, defined):
    # keep ifdef'd text only where it applies; other directives stay as they are
    kept, stack = [], []
    for line in text.splitlines():
        words = line.split()
        directive = words[0] if words else ""
        if directive in ("`ifdef", "`ifndef") and len(words) > 1:
            active = (words[1] in defined) == (directive == "`ifdef")
            stack.append([active, active])
            continue
        if directive == "`else" and stack:
            stack[-1][0] = not stack[-1][1]
            continue
        if directive == "`endif" and stack:
            stack.pop()
            continue
        kept.append(line if all(active for active, _ in stack) else "")
    return "\n".join(kept)


DECLARATION = re.compile(r"\b(input|output|inout)\b(.*?)(?=[;)]|\b(?:input|output|inout)\b)", re.S)
KEYWORDS = {"wire", "reg", "logic", "tri", "signed", "unsigned", "supply0", "supply1"}


def declared_ports(body, where):
    ports = {}
    for match in DECLARATION.finditer(body):
        if "[" in match.group(2):
            raise ViewError(f"{where}: vector port in '{' '.join(match.group().split())}'; only scalar pins are written")
        for name in re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", re.sub(r"`\w+", " ", match.group(2))):
            if name not in KEYWORDS:
                ports[name] = match.group(1)
    return ports


def read_model(path, name):
    try:
        source = Path(path).read_text()
    except OSError as error:
        raise ViewError(f"cannot read {path}: {error.strerror}") from None
    bare = strip_comments(source)

    start = re.search(rf"\bmodule\s+{re.escape(name)}\b", bare)
    if not start:
        raise ViewError(f"{path} has no module {name}")
    end = re.compile(r"\bendmodule\b").search(bare, start.end())
    if not end:
        raise ViewError(f"{path}: module {name} has no endmodule")
    if re.search(r"\bspecify\b", bare[start.start():end.start()]):
        raise ViewError(f"{path}: module {name} already has a specify block")
    scales = re.findall(r"`timescale\s+(\S+)\s*/\s*(\S+)", bare[:start.start()])
    if not scales or scales[-1] != ("1ns", "1ps"):
        raise ViewError(f"{path}: module {name} must be under {TIMESCALE}")

    where = f"{path}: module {name}"
    signals = declared_ports(preprocess(bare[start.start():end.start()], set()), where)
    powered = declared_ports(preprocess(bare[start.start():end.start()], {"USE_POWER_PINS"}), where)
    supplies = {port: direction for port, direction in powered.items() if port not in signals}

    # the specify block goes in front of the endmodule line
    line_start = source.rfind("\n", 0, end.start()) + 1
    return source, line_start, signals, supplies


# view

def check_ports(cell, pins, signals, supplies, where):
    outputs = {pin for pin, group in pins.items() if plain(group.get("direction", "")) == "output"}
    if not any(signals.get(pin) == "output" for pin in outputs):
        raise ViewError(f"{where}: the model has no output pin of the Liberty cell")

    for pin, group in pins.items():
        direction = plain(group.get("direction", ""))
        if pin not in signals:
            raise ViewError(f"{where}: Liberty pin {pin} is not a port of the model")
        if direction != signals[pin]:
            raise ViewError(f"{where}: pin {pin} is {direction or 'without direction'} in Liberty "
                            f"and {signals[pin]} in the model")
    extra = sorted(set(signals) - set(pins))
    if extra:
        raise ViewError(f"{where}: model ports {', '.join(extra)} are not pins in Liberty")

    rails = sorted(plain(group.args[0]) for group in cell.get_groups("pg_pin") if group.args)
    if sorted(supplies) != rails:
        raise ViewError(f"{where}: ports under USE_POWER_PINS are {', '.join(sorted(supplies)) or 'none'}, "
                        f"Liberty pg_pins are {', '.join(rails) or 'none'}")


def specify_lines(library, pins, signals, slew, load, where):
    inputs = {pin for pin, direction in signals.items() if direction in ("input", "inout")}
    arcs = []
    for output, group in pins.items():
        if plain(group.get("direction", "")) not in ("output", "inout"):
            continue
        for timing in group.get_groups("timing"):
            related = plain(timing.get("related_pin", "")).split()
            kind = plain(timing.get("timing_type", "combinational"))
            sense = plain(timing.get("timing_sense", ""))
            when = timing.get("when")
            label = f"{where}: {output} from {' '.join(related) or '(no related_pin)'}"
            if not related:
                raise ViewError(f"{label}: timing group has no related_pin")
            if kind != "combinational":
                raise ViewError(f"{label}: timing_type {kind} has no Verilog form in this step")
            if sense not in ARROWS:
                raise ViewError(f"{label}: timing_sense {sense or 'missing'}")
            for pin in related:
                if pin not in inputs:
                    raise ViewError(f"{label}: related pin {pin} is not an input of the model")
                arc = f"{where}: {output} from {pin}" + (f" when {plain(when)}" if when is not None else "")
                test = read_when(plain(when), inputs, arc) if when is not None else None
                rise = table_entry(library, timing, "cell_rise", slew, load, arc)
                fall = table_entry(library, timing, "cell_fall", slew, load, arc)
                arcs.append((output, pin, plain(when) if when is not None else None, test, sense, rise, fall))

    if not arcs:
        raise ViewError(f"{where}: no timing arc to write")
    seen = set()
    for output, pin, when, *_ in arcs:
        if (output, pin, when) in seen:
            raise ViewError(f"{where}: two timing groups for {output} from {pin}"
                            + (f" when {when}" if when else ""))
        seen.add((output, pin, when))
    conditioned = {(output, pin) for output, pin, when, *_ in arcs if when is not None}

    lines = []
    for output, pin, when, test, sense, rise, fall in arcs:
        if test is not None:
            prefix = f"if ({test}) "
        elif (output, pin) in conditioned:
            prefix = "ifnone "
        else:
            prefix = ""
        path = f"{prefix}({pin} {ARROWS[sense]} {output}) = ({rise!r}, {fall!r});"
        note = f"// cell_rise, cell_fall from {pin} at slew {slew!r}, load {load!r}"
        if when is not None:
            note += f', when "{when}"'
        lines.append((path, note))
    return lines


def build(arguments):
    library = read_library(arguments.liberty)
    cell = find_cell(library, arguments.cell, arguments.liberty)
    source, insert_at, signals, supplies = read_model(arguments.model, arguments.cell)
    where = f"cell {arguments.cell}"
    pins = liberty_pins(cell)
    check_ports(cell, pins, signals, supplies, where)
    lines = specify_lines(library, pins, signals, arguments.slew, arguments.load, where)

    width = max(len(path) for path, _ in lines)
    block = ["", "    specify"]
    block += [f"        {path.ljust(width)}  {note}" for path, note in lines]
    block += ["    endspecify"]
    command = shlex.join(["python3", *sys.argv])
    return f"// generated by {command}\n" + source[:insert_at] + "\n".join(block) + "\n" + source[insert_at:]


def write(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".verilog_views.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", required=True, help="Liberty file (the typ corner)")
    parser.add_argument("--cell", required=True, help="cell and module name")
    parser.add_argument("--model", required=True, help="functional model without a specify block")
    parser.add_argument("--slew", required=True, type=float, help="input slew, an index point, in library time units")
    parser.add_argument("--load", required=True, type=float, help="output load, an index point, in library capacitance units")
    parser.add_argument("--out", required=True, help="Verilog view to write")
    arguments = parser.parse_args()

    try:
        text = build(arguments)
    except ViewError as error:
        print(f"verilog_views: {error}", file=sys.stderr)
        return 1
    except AssertionError as error:
        # liberty-parser asserts when an attribute it expects once is repeated
        print(f"verilog_views: {arguments.liberty}: {error}", file=sys.stderr)
        return 1
    try:
        write(arguments.out, text)
    except OSError as error:
        print(f"verilog_views: cannot write {arguments.out}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
