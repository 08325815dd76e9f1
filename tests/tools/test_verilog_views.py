import functools
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = "scripts/verilog_views.py"
CASE_LIBERTY = "tests/cases/liberty_typ.lib"
CONV_MODEL = "cells/amvel_lsconv_1/amvel_lsconv_1.v"
GATE_MODEL = "tests/cases/verilog_case_gate.v"
TYP = ROOT / "lib" / "amvel_sg13g2_typ.lib"
CELLS = tomllib.loads((ROOT / "signoff" / "amvel.toml").read_text())["library"]["cells"]
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
ARROWS = {"+=>": "positive_unate", "-=>": "negative_unate", "=>": "non_unate"}

# the input that toggles and the level of every other input in the simulation
BENCHES = {
    "amvel_lsconv_1": ("A", "X", {}),
    "amvel_lsgate_1": ("A", "X", {"EN": 0, "ENB": 1, "EN_MUX": 0}),
    "amvel_lsmux2_1": ("A0", "X", {"A1": 0, "S": 0, "SN": 1}),
}

PATH = re.compile(
    r"(?:if\s*\((?P<test>.*)\)\s*|(?P<ifnone>ifnone)\s+)?"
    r"\((?P<source>\w+)\s*(?P<arrow>[+-]?=>)\s*(?P<target>\w+)\)\s*=\s*"
    r"\((?P<rise>[^,()]+),\s*(?P<fall>[^,()]+)\);\s*"
    r"// cell_rise, cell_fall from (?P<pin>\w+) at slew (?P<slew>[^,\s]+), load (?P<load>[^,\s]+)"
    r'(?:, when "(?P<when>[^"]*)")?$')


def generate(out, liberty=CASE_LIBERTY, cell="amvel_lsconv_1", model=CONV_MODEL, slew="0.0966", load="0.01"):
    command = [sys.executable, SCRIPT, "--liberty", str(liberty), "--cell", cell, "--model", str(model),
               "--slew", slew, "--load", load, "--out", str(out)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def specify_paths(text):
    inside = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.M | re.S)
    assert inside, "no specify block"
    paths = []
    for line in inside.group(1).splitlines():
        if not line.strip():
            continue
        match = PATH.fullmatch(line.strip())
        assert match, f"specify line not understood: {line.strip()}"
        paths.append(match.groupdict())
    return paths


def floats(text):
    return [float(item) for item in str(text).strip('"').split(",")]


def table_value(library, timing, kind, slew, load):
    tables = timing.get_groups(kind)
    assert len(tables) == 1, f"{len(tables)} {kind} tables"
    template = library.get_group("lu_table_template", tables[0].args[0])
    first = floats((tables[0].get("index_1") or template["index_1"])[0])
    second = floats((tables[0].get("index_2") or template["index_2"])[0])
    rows = [floats(row) for row in tables[0]["values"]]
    if (template["variable_1"], template["variable_2"]) == (SLEW, LOAD):
        return rows[first.index(slew)][second.index(load)]
    assert (template["variable_1"], template["variable_2"]) == (LOAD, SLEW)
    return rows[first.index(load)][second.index(slew)]


def timing_groups(library, cell, output):
    group = [pin for pin in library.get_group("cell", cell).get_groups("pin") if output in pin.args]
    assert len(group) == 1, f"pin {output} of {cell}"
    return group[0].get_groups("timing")


def plain(value):
    return None if value is None else str(value).strip('"')


def simulate(view, cell, folder, power):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    data, output, sides = BENCHES[cell]
    ports = [f".{data}(data)", f".{output}(out)"] + [f".{pin}(1'b{level})" for pin, level in sides.items()]
    if power:
        ports += [".VDD(vdd)", ".VDDH(vddh)", ".VSS(vss)"]
    (folder / "bench.v").write_text(
        "`timescale 1ns/1ps\n"
        "module bench;\n"
        "    supply1 vdd, vddh;\n"
        "    supply0 vss;\n"
        "    reg data = 1'b0;\n"
        "    wire out;\n"
        f"    {cell} dut ({', '.join(ports)});\n"
        "    always @(out) $display(\"edge %0.4f %b\", $realtime, out);\n"
        "    initial begin\n"
        "        #50 data = 1'b1;\n"
        "        #50 data = 1'b0;\n"
        "        #50 $finish;\n"
        "    end\n"
        "endmodule\n")
    command = ["iverilog", "-g2012", "-gspecify", "-o", "bench.vvp", str(view), "bench.v"]
    if power:
        command.insert(1, "-DUSE_POWER_PINS")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0 and not result.stderr.strip(), result.stdout + result.stderr
    result = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    edges = [(float(time), level) for time, level in re.findall(r"^edge (\S+) (\S+)$", result.stdout, re.M)]
    rises = [time - 50 for time, level in edges if level == "1" and 50 <= time < 100]
    falls = [time - 100 for time, level in edges if level == "0" and time >= 100]
    assert len(rises) == 1 and len(falls) == 1, result.stdout
    return rises[0], falls[0]


def path_for(paths, source, target):
    found = [path for path in paths if (path["source"], path["target"]) == (source, target) and not path["test"]]
    assert len(found) == 1, f"{len(found)} unconditioned paths from {source} to {target}"
    return float(found[0]["rise"]), float(found[0]["fall"])


# generator on the case library

@pytest.mark.parametrize("slew, load, rise, fall", [
    ("0.0966", "0.01", 0.111, 0.311),
    ("0.174", "0.01", 0.121, 0.321),
    ("0.0186", "0.001", 0.100, 0.300),
    ("2.5074", "0.3", 0.167, 0.367),
])
def test_delays_land_on_named_entries(tmp_path, slew, load, rise, fall):
    out = tmp_path / "amvel_lsconv_1.v"
    result = generate(out, slew=slew, load=load)
    assert result.returncode == 0, result.stderr
    paths = specify_paths(out.read_text())
    assert len(paths) == 1
    path = paths[0]
    assert (path["source"], path["arrow"], path["target"], path["pin"]) == ("A", "+=>", "X", "A")
    assert (float(path["rise"]), float(path["fall"])) == (rise, fall)
    assert (float(path["slew"]), float(path["load"])) == (float(slew), float(load))
    assert path["test"] is None and path["ifnone"] is None and path["when"] is None


def test_senses_conditions_and_swapped_axes(tmp_path):
    out = tmp_path / "case_gate.v"
    result = generate(out, cell="case_gate", model=GATE_MODEL, slew="0.0966", load="0.0234")
    assert result.returncode == 0, result.stderr
    lines = [line.split("//")[0].strip() for line in out.read_text().splitlines() if "cell_rise, cell_fall" in line]
    assert lines == [
        "if (!ENB && !S) (A +=> X) = (1.012, 1.212);",
        "if (S && !ENB) (A -=> X) = (2.012, 2.212);",
        "ifnone (A => X) = (3.012, 3.212);",
        "(ENB -=> X) = (4.012, 4.212);",
        "(S => X) = (5.012, 5.212);",
    ]
    whens = [path["when"] for path in specify_paths(out.read_text())]
    assert whens == ["!ENB & !S", "!ENB & S", None, None, None]


def test_first_line_names_the_command(tmp_path):
    out = tmp_path / "amvel_lsconv_1.v"
    assert generate(out).returncode == 0
    first = out.read_text().splitlines()[0]
    assert first == (f"// generated by python3 scripts/verilog_views.py --liberty tests/cases/liberty_typ.lib "
                     f"--cell amvel_lsconv_1 --model cells/amvel_lsconv_1/amvel_lsconv_1.v "
                     f"--slew 0.0966 --load 0.01 --out {out}")
    assert out.read_text().splitlines()[1] == "`timescale 1ns/1ps"


def test_same_inputs_give_equal_files(tmp_path):
    assert generate(tmp_path / "view.v").returncode == 0
    first = (tmp_path / "view.v").read_bytes()
    assert generate(tmp_path / "view.v").returncode == 0
    assert (tmp_path / "view.v").read_bytes() == first


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power_pins"])
def test_case_view_delays_in_simulation(tmp_path, power):
    out = tmp_path / "amvel_lsconv_1.v"
    assert generate(out, slew="0.174", load="0.0234").returncode == 0
    rise, fall = simulate(out, "amvel_lsconv_1", tmp_path, power)
    assert abs(rise - 0.122) < 0.001 and abs(fall - 0.322) < 0.001, (rise, fall)


@pytest.mark.parametrize("option, value", [
    ("slew", "0.0967"),
    ("slew", "0.0965"),
    ("slew", "0.01"),
    ("slew", "2.6"),
    ("load", "0.0101"),
    ("load", "0.0099"),
    ("load", "0.0966"),
    ("load", "0.31"),
    ("slew", "fast"),
])
def test_point_off_the_index_fails(tmp_path, option, value):
    out = tmp_path / "view.v"
    result = generate(out, **{option: value})
    assert result.returncode != 0
    assert option in result.stderr
    assert not out.exists()


def test_point_off_the_template_index_fails(tmp_path):
    out = tmp_path / "view.v"
    result = generate(out, cell="case_gate", model=GATE_MODEL, slew="0.174")
    assert result.returncode != 0
    assert "slew 0.174 is not an index point" in result.stderr
    assert not out.exists()


def failing(tmp_path, **options):
    out = tmp_path / "view.v"
    result = generate(out, **options)
    assert result.returncode != 0, result.stdout
    assert result.stderr.startswith("verilog_views: "), result.stderr
    assert not out.exists()
    return result.stderr


def test_missing_liberty_fails(tmp_path):
    assert "cannot read" in failing(tmp_path, liberty=tmp_path / "none.lib")


def test_truncated_liberty_fails(tmp_path):
    assert "not a readable Liberty" in failing(tmp_path, liberty=CASES / "liberty_garbled.lib")


def test_empty_liberty_fails(tmp_path):
    (tmp_path / "empty.lib").write_text("")
    assert "not a readable Liberty" in failing(tmp_path, liberty=tmp_path / "empty.lib")


@pytest.mark.parametrize("old, new, message", [
    ('"0.110, 0.111, 0.112', '"0.110, 0.1x1, 0.112', "not a list of numbers"),
    ('"0.110, 0.111, 0.112', '"0.110, nan, 0.112', "not a list of numbers"),
    ('timing_sense : positive_unate;\n        timing_type : combinational;\n        cell_rise (amvel_delay_7x8)',
     'timing_sense : positive_unate;\n        timing_sense : negative_unate;\n        cell_rise (amvel_delay_7x8)',
     "exactly one attribute"),
    ('"0.310, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316, 0.317"', '"0.310, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316"',
     "values are not 7 rows of 8"),
    ('cell_fall (amvel_delay_7x8)', 'cell_fal (amvel_delay_7x8)', "cell_fall: found 0 groups"),
    ('cell_rise (amvel_delay_7x8)', 'cell_rise (amvel_delay_7x9)', "template amvel_delay_7x9"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit is 1ps"),
    ('timing_sense : positive_unate;\n        timing_type : combinational;\n        cell_rise (amvel_delay_7x8)',
     'timing_sense : positive_unat;\n        timing_type : combinational;\n        cell_rise (amvel_delay_7x8)',
     "timing_sense positive_unat"),
    ('timing_type : combinational;\n        cell_rise (amvel_delay_7x8)',
     'timing_type : rising_edge;\n        cell_rise (amvel_delay_7x8)', "timing_type rising_edge"),
    ('related_pin : "A";\n        timing_sense : positive_unate;\n        timing_type',
     'related_pin : "A B";\n        timing_sense : positive_unate;\n        timing_type', "related pin B"),
    ('"0.310, 0.311, 0.312', '"0.310, -0.311, 0.312', "negative"),
], ids=["not_a_number", "nan", "repeated_sense", "short_row", "no_cell_fall", "unknown_template", "time_unit_ps", "unknown_sense",
        "edge_timing_type", "related_pin_not_an_input", "negative_delay"])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    text = (CASES / "liberty_typ.lib").read_text()
    assert text.count(old) == 1, old
    (tmp_path / "garbled.lib").write_text(text.replace(old, new))
    assert message in failing(tmp_path, liberty=tmp_path / "garbled.lib")


@pytest.mark.parametrize("old, new, message", [
    ('when : "!ENB & S";', 'when : "!ENB & Q";', "names Q"),
    ('when : "!ENB & S";', 'when : "!ENB & & S";', "does not parse"),
    ('when : "!ENB & S";', 'when : "!ENB & !S";', "two timing groups for X from A when !ENB & !S"),
], ids=["unknown_pin", "unparsed", "duplicate"])
def test_garbled_when_fails(tmp_path, old, new, message):
    text = (CASES / "liberty_typ.lib").read_text()
    assert text.count(old) == 1, old
    (tmp_path / "garbled.lib").write_text(text.replace(old, new))
    assert message in failing(tmp_path, liberty=tmp_path / "garbled.lib", cell="case_gate", model=GATE_MODEL)


def test_cell_missing_from_liberty_fails(tmp_path):
    assert "cell amvel_lsgate_1 is not in" in failing(tmp_path, cell="amvel_lsgate_1")


def test_model_without_the_module_fails(tmp_path):
    message = failing(tmp_path, cell="case_gate", model=CASES / "verilog_other_module.v")
    assert "no module case_gate" in message


def test_module_without_liberty_output_fails(tmp_path):
    message = failing(tmp_path, cell="case_gate", model=CASES / "verilog_no_output.v")
    assert "no output pin" in message


def test_missing_model_fails(tmp_path):
    assert "cannot read" in failing(tmp_path, model=tmp_path / "none.v")


@pytest.mark.parametrize("old, new, message", [
    ("    buf (X, A);\n", "    buf (X, A);\n    specify\n        (A => X) = (1, 1);\n    endspecify\n",
     "already has a specify block"),
    ("`timescale 1ns/1ps", "`timescale 1ns/10ps", "timescale"),
    ("`ifdef USE_POWER_PINS\n  , inout  VDD\n  , inout  VDDH\n  , inout  VSS\n`endif\n", "",
     "ports under USE_POWER_PINS are none"),
    ("  , inout  VDDH\n", "", "ports under USE_POWER_PINS are VDD, VSS"),
    ("`ifdef USE_POWER_PINS\n", "", "model ports VDD, VDDH, VSS are not pins"),
    ("    input  A,\n", "    inout  A,\n", "pin A is input in Liberty and inout in the model"),
    ("    input  A,\n    output X\n", "    input  A,\n    output X,\n    input  B\n", "model ports B are not pins"),
    ("    input  A,\n", "    input  [1:0] A,\n", "vector port"),
], ids=["has_specify", "timescale_10ps", "no_power_pins", "no_vddh", "power_pins_unguarded", "direction_differs",
        "extra_port", "vector_port"])
def test_model_that_differs_from_liberty_fails(tmp_path, old, new, message):
    text = (ROOT / CONV_MODEL).read_text()
    assert text.count(old) == 1, old
    (tmp_path / "model.v").write_text(text.replace(old, new))
    assert message in failing(tmp_path, model=tmp_path / "model.v")


# committed views against the typ library

@functools.cache
def typ_library():
    assert TYP.is_file(), f"{TYP.relative_to(ROOT)} is missing"
    return parse_liberty(TYP.read_text())


def committed(cell):
    view = ROOT / "verilog" / f"{cell}.v"
    assert view.is_file(), f"{view.relative_to(ROOT)} is missing"
    return view


@pytest.mark.parametrize("cell", CELLS)
def test_committed_delays_equal_named_entries(cell):
    library = typ_library()
    text = committed(cell).read_text()
    assert text.startswith("// generated by python3 scripts/verilog_views.py --liberty lib/amvel_sg13g2_typ.lib "
                           f"--cell {cell} "), text.splitlines()[0]
    paths = specify_paths(text)
    assert paths, f"{cell}: empty specify block"

    for path in paths:
        assert path["pin"] == path["source"], path
        found = [timing for timing in timing_groups(library, cell, path["target"])
                 if path["source"] in plain(timing["related_pin"]).split()
                 and plain(timing.get("when")) == path["when"]]
        assert len(found) == 1, f"{len(found)} timing groups match {path}"
        timing = found[0]
        slew, load = float(path["slew"]), float(path["load"])
        assert float(path["rise"]) == table_value(library, timing, "cell_rise", slew, load), path
        assert float(path["fall"]) == table_value(library, timing, "cell_fall", slew, load), path
        assert ARROWS[path["arrow"]] == timing["timing_sense"], path
        assert (path["test"] is not None) == (path["when"] is not None), path


@pytest.mark.parametrize("cell", CELLS)
def test_committed_view_has_every_arc(cell):
    cell_group = typ_library().get_group("cell", cell)
    paths = {(path["target"], path["source"], path["when"]) for path in specify_paths(committed(cell).read_text())}
    arcs = set()
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for related in plain(timing["related_pin"]).split():
                arcs |= {(name, related, plain(timing.get("when"))) for name in pin.args}
    assert arcs and paths == arcs


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power_pins"])
@pytest.mark.parametrize("cell", CELLS)
def test_committed_view_compiles(tmp_path, cell, power):
    assert shutil.which("iverilog"), "iverilog must be on PATH"
    command = ["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "view.vvp"), str(committed(cell))]
    if power:
        command.insert(1, "-DUSE_POWER_PINS")
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0 and not result.stderr.strip(), result.stdout + result.stderr


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power_pins"])
@pytest.mark.parametrize("cell", CELLS)
def test_committed_view_delays_in_simulation(tmp_path, cell, power):
    assert cell in BENCHES, f"no simulation set up for {cell}"
    view = committed(cell)
    data, output, _ = BENCHES[cell]
    rise, fall = path_for(specify_paths(view.read_text()), data, output)
    measured = simulate(view, cell, tmp_path, power)
    assert abs(measured[0] - rise) < 0.001 and abs(measured[1] - fall) < 0.001, (measured, rise, fall)
