#!/usr/bin/env python3
import argparse
import fnmatch
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]:;,.={}\#])
""", re.X | re.S)

CONSTANTS = {"1'b0", "1'b1"}
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
VOLTAGE_UNITS = {"1V": 1.0, "100mV": 0.1, "10mV": 0.01, "1mV": 0.001}
TOLERANCE = 0.001
DIRECTIONS = {"input", "output", "inout"}
NET_TYPES = {"wire", "tri"}
UNREAD = {"reg", "supply0", "supply1", "tri0", "tri1", "triand", "trior", "trireg", "wand", "wor", "uwire",
          "parameter", "localparam", "defparam", "always", "initial", "generate", "genvar", "function",
          "task", "specify", "integer", "real", "begin", "end", "primitive", "macromodule", "interface"}


class DomainError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DomainError(f"cannot read {what} {path}: {error}") from None


# verilog

def tokens(text, path):
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise DomainError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            found.append((kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    found.append(("end", "end of file", line))
    return found


class Module:
    def __init__(self, name, line):
        self.name = name
        self.line = line
        self.header = []
        self.ports = {}
        self.nets = {}
        self.assigns = []
        self.instances = {}


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = tokens(text, path)
        self.position = 0

    def peek(self):
        return self.tokens[self.position]

    def fail(self, message, line=None):
        raise DomainError(f"{self.path}:{line or self.peek()[2]}: {message}")

    def more(self, where):
        if self.peek()[0] == "end":
            self.fail(f"file ends inside {where}")

    def take(self, text=None):
        kind, value, line = self.peek()
        if kind == "end" or (text is not None and value != text):
            self.fail(f"expected {text or 'more'}, found {value!r}")
        self.position += 1
        return value

    def accept(self, text):
        if self.peek()[1] == text and self.peek()[0] != "end":
            self.position += 1
            return True
        return False

    def identifier(self):
        kind, value, line = self.peek()
        if kind == "escaped":
            self.position += 1
            return value[1:]
        if kind == "name":
            if value in UNREAD or value in DIRECTIONS | NET_TYPES | {"assign", "module", "endmodule"}:
                self.fail(f"expected a name, found the keyword {value!r}")
            self.position += 1
            return value
        self.fail(f"expected a name, found {value!r}")

    def number(self):
        kind, value, _ = self.peek()
        if kind != "number":
            self.fail(f"expected a number, found {value!r}")
        self.position += 1
        return int(value)

    def modules(self):
        found = {}
        while self.peek()[0] != "end":
            line = self.peek()[2]
            self.take("module")
            module = self.module(line)
            if module.name in found:
                self.fail(f"module {module.name} is defined twice", line)
            found[module.name] = module
        return found

    def module(self, line):
        module = Module(self.identifier(), line)
        if self.accept("("):
            if not self.accept(")"):
                while True:
                    if self.peek()[1] in DIRECTIONS:
                        self.fail("ANSI port declarations are not read")
                    module.header.append(self.identifier())
                    if self.accept(")"):
                        break
                    self.take(",")
        self.take(";")

        while not self.accept("endmodule"):
            self.more(f"module {module.name}")
            kind, value, line = self.peek()
            if kind == "name" and value in DIRECTIONS:
                self.declaration(module, value, line)
            elif kind == "name" and value in NET_TYPES:
                self.declaration(module, value, line)
            elif kind == "name" and value == "assign":
                self.assign(module, line)
            elif kind == "name" and value in UNREAD:
                self.fail(f"'{value}' is not read")
            elif kind in ("name", "escaped"):
                self.instance(module, line)
            else:
                self.fail(f"cannot read {value!r} in module {module.name}")

        declared = set(module.ports)
        listed = set(module.header)
        if len(listed) != len(module.header):
            self.fail(f"module {module.name} lists a port twice", module.line)
        if declared != listed:
            names = ", ".join(sorted(declared ^ listed))
            self.fail(f"module {module.name}: ports listed and declared differ ({names})", module.line)
        return module

    def declaration(self, module, keyword, line):
        self.take(keyword)
        bits = None
        if self.accept("["):
            first = self.number()
            self.take(":")
            last = self.number()
            self.take("]")
            bits = (first, last)
        while True:
            name = self.identifier()
            if keyword in DIRECTIONS:
                if name in module.ports or name in module.nets:
                    self.fail(f"{name} is declared twice", line)
                module.ports[name] = (keyword, bits)
            elif name in module.ports:
                # a port may be declared again as a net (write_verilog adds "tri" for a three-state port)
                if module.ports[name][1] != bits:
                    self.fail(f"{keyword} {name} does not match the width of its port", line)
            elif name in module.nets:
                self.fail(f"{name} is declared twice", line)
            else:
                module.nets[name] = bits
            if self.accept(";"):
                return
            self.take(",")

    def reference(self, constants):
        kind, value, line = self.peek()
        if kind == "constant":
            if not constants or value not in CONSTANTS:
                self.fail(f"constant {value} is not read here")
            self.position += 1
            return value
        if value == "{":
            self.fail("concatenations are not read")
        name = self.identifier()
        bit = None
        if self.accept("["):
            bit = self.number()
            if self.peek()[1] == ":":
                self.fail("part selects are not read")
            self.take("]")
        return (name, bit, line)

    def assign(self, module, line):
        self.take("assign")
        target = self.reference(constants=False)
        self.take("=")
        source = self.reference(constants=True)
        if self.peek()[1] == ",":
            self.fail("assign lists are not read")
        self.take(";")
        module.assigns.append((target, source, line))

    def instance(self, module, line):
        cell = self.identifier()
        if self.peek()[1] == "#":
            self.fail(f"parameters on instance of {cell} are not read")
        name = self.identifier()
        if name in module.instances:
            self.fail(f"instance {name} is there twice", line)
        self.take("(")
        pins = {}
        if not self.accept(")"):
            while True:
                self.more(f"instance {name}")
                if self.peek()[1] != ".":
                    self.fail(f"instance {name}: connections by position are not read")
                self.take(".")
                pin = self.identifier()
                if pin in pins:
                    self.fail(f"instance {name}: pin {pin} is connected twice")
                self.take("(")
                pins[pin] = None if self.accept(")") else self.reference(constants=True)
                if pins[pin] is not None:
                    self.take(")")
                if self.accept(")"):
                    break
                self.take(",")
        self.take(";")
        module.instances[name] = (cell, pins, line)


def width(bits):
    if bits is None:
        return None
    low, high = sorted(bits)
    return range(low, high + 1)


def net_key(module, reference, path):
    name, bit, line = reference
    if name in module.ports:
        bits = module.ports[name][1]
    elif name in module.nets:
        bits = module.nets[name]
    else:
        raise DomainError(f"{path}:{line}: {name} is not declared")
    if bits is None and bit is not None:
        raise DomainError(f"{path}:{line}: {name} is not a bus")
    if bits is not None and bit is None:
        raise DomainError(f"{path}:{line}: whole bus {name} is connected, only single bits are read")
    if bit is not None and bit not in width(bits):
        raise DomainError(f"{path}:{line}: {name}[{bit}] is outside [{bits[0]}:{bits[1]}]")
    return (name, bit)


def show(key):
    name, bit = key
    return name if bit is None else f"{name}[{bit}]"


# liberty

def plain(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def volts(text, what):
    if not NUMBER.fullmatch(text):
        raise DomainError(f"{what} is {text!r}, not a number")
    return float(text)


class Library:
    def __init__(self, group, path):
        self.group = group
        self.path = path

    def single(self, attribute):
        values = self.group.get_attributes(attribute)
        if not values:
            raise DomainError(f"{self.path}: library has no {attribute}")
        if len(values) > 1:
            raise DomainError(f"{self.path}: library has {attribute} {len(values)} times")
        return plain(values[0])

    def scale(self):
        unit = self.single("voltage_unit")
        if unit not in VOLTAGE_UNITS:
            raise DomainError(f"{self.path}: voltage_unit {unit!r} is not one of {', '.join(VOLTAGE_UNITS)}")
        return VOLTAGE_UNITS[unit]

    def nominal(self):
        return volts(self.single("nom_voltage"), f"{self.path}: nom_voltage") * self.scale()

    def mapped(self, name):
        found = []
        for entry in self.group.get_attributes("voltage_map"):
            if not isinstance(entry, list) or len(entry) != 2:
                raise DomainError(f"{self.path}: voltage_map {entry!r} is not (NAME, VOLTAGE)")
            if plain(entry[0]) == name:
                found.append(volts(plain(entry[1]), f"{self.path}: voltage_map of {name}"))
        if not found:
            raise DomainError(f"{self.path}: no voltage_map for {name}")
        if len(found) > 1:
            raise DomainError(f"{self.path}: voltage_map for {name} is there {len(found)} times")
        return found[0] * self.scale()


class Cell:
    def __init__(self, group, library, power_pin, ground_pin):
        self.name = plain(group.args[0])
        path = library.path
        self.path = path
        self.marked = any(plain(group.get(flag, "")).lower() == "true"
                          for flag in ("is_level_shifter", "is_isolation_cell"))
        for kind in ("bus", "bundle"):
            if group.get_groups(kind):
                raise DomainError(f"{path}: cell {self.name} has a {kind}, only scalar pins are read")

        self.supplies = {}
        self.voltages = {}
        for pg_pin in group.get_groups("pg_pin"):
            name = plain(pg_pin.args[0])
            kind = plain(pg_pin.get("pg_type", ""))
            if not kind:
                raise DomainError(f"{path}: cell {self.name} pg_pin {name} has no pg_type")
            voltage_name = plain(pg_pin.get("voltage_name", ""))
            if not voltage_name:
                raise DomainError(f"{path}: cell {self.name} pg_pin {name} has no voltage_name")
            self.supplies[name] = "ground" if "ground" in kind else "power"
            self.voltages[name] = library.mapped(voltage_name)
        has_pg = bool(self.supplies)

        # the kit Liberty has no pg_pin groups, so its supply pins are named on the command line
        if not has_pg:
            self.supplies = {power_pin: "power", ground_pin: "ground"}
            self.voltages = {power_pin: library.nominal(), ground_pin: 0.0}

        self.pins = {}
        for pin in group.get_groups("pin"):
            direction = plain(pin.get("direction", ""))
            if direction not in ("input", "output", "inout", "internal"):
                raise DomainError(f"{path}: cell {self.name} pin {plain(pin.args[0])} "
                                  f"has direction {direction or 'missing'}")
            for name in map(plain, pin.args):
                if name in self.supplies:
                    raise DomainError(f"{path}: cell {self.name} has a signal pin {name}, "
                                      f"which is also its supply pin")
                self.pins[name] = (direction, self.supply_of(pin, name, direction, has_pg, power_pin))

    def supply_of(self, pin, name, direction, has_pg, power_pin):
        if not has_pg:
            return power_pin
        level = pin.get("input_signal_level") if direction == "input" else None
        supply = plain(level if level is not None else pin.get("related_power_pin", ""))
        if not supply:
            raise DomainError(f"{self.path}: cell {self.name} pin {name} has no related_power_pin")
        if self.supplies.get(supply) != "power":
            raise DomainError(f"{self.path}: cell {self.name} pin {name} is related to {supply}, "
                              f"which is not a power pg_pin of the cell")
        return supply


def read_libraries(paths):
    groups = {}
    for path in paths:
        text = read_text(path, "Liberty")
        try:
            library = parse_liberty(text)
        except Exception as error:
            raise DomainError(f"{path} is not a readable Liberty file: {error}") from None
        if library.group_name != "library":
            raise DomainError(f"{path}: top group is {library.group_name}, not library")
        voltages = Library(library, path)
        for group in library.get_groups("cell"):
            name = plain(group.args[0])
            if name in groups:
                raise DomainError(f"cell {name} is in both {groups[name][1].path} and {path}")
            groups[name] = (group, voltages)
    return groups


# ports

def read_ports(path):
    rules = []
    for number, raw in enumerate(read_text(path, "ports file").splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise DomainError(f"{path}:{number}: expected 'PATTERN SUPPLY', found {raw.strip()!r}")
        rules.append((fields[0], fields[1], number))
    return rules


def port_supply(rules, name, path):
    matches = {supply: number for pattern, supply, number in reversed(rules)
               if fnmatch.fnmatchcase(name, pattern)}
    if not matches:
        raise DomainError(f"{path}: no line matches port {name}")
    if len(matches) > 1:
        lines = ", ".join(f"{supply} on line {number}" for supply, number in sorted(matches.items()))
        raise DomainError(f"{path}: port {name} matches more than one supply ({lines})")
    return next(iter(matches))


# nets

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            low, high = sorted((first, second), key=lambda key: (key[0], -1 if key[1] is None else key[1]))
            self.parent[high] = low


def block_supply(module, nets, supply_nets, name):
    if name in module.ports:
        direction, bits = module.ports[name]
        if bits is None and direction == "inout" and nets.find((name, None)) not in supply_nets:
            return True
    elif name not in module.nets or module.nets[name] is not None:
        return False
    return supply_nets.get(nets.find((name, None))) == {"power"}


def supply_voltages(module, nets, options):
    voltages = {}
    named = set()
    for name, voltage in options:
        if name in named:
            raise DomainError(f"--supply {name} is given twice")
        named.add(name)
        if name in module.ports:
            bits = module.ports[name][1]
        elif name in module.nets:
            bits = module.nets[name]
        else:
            continue
        if bits is not None:
            raise DomainError(f"--supply {name} names a bus")
        key = nets.find((name, None))
        if key in voltages and voltages[key][1] != voltage:
            raise DomainError(f"--supply {voltages[key][0]} and {name} are the same net "
                              f"at {voltages[key][1]:g} V and {voltage:g} V")
        voltages[key] = (name, voltage)
    return {key: voltage for key, (_, voltage) in voltages.items()}


def check(netlist, top, liberty_paths, ports_path, power_pin, ground_pin, supply_options):
    modules = Parser(read_text(netlist, "netlist"), netlist).modules()
    if top not in modules:
        raise DomainError(f"{netlist}: no module {top}")
    module = modules[top]
    groups = read_libraries(liberty_paths)
    rules = read_ports(ports_path)

    nets = Nets()
    constant_nets = set()
    for target, source, line in module.assigns:
        key = net_key(module, target, netlist)
        if source in CONSTANTS:
            # a bare constant has no supply, so its loads are left unchecked
            if key in constant_nets:
                raise DomainError(f"{netlist}:{line}: {show(key)} is assigned a constant twice")
            constant_nets.add(key)
            nets.find(key)
        else:
            nets.join(key, net_key(module, source, netlist))
    constant_nets = [nets.find(key) for key in constant_nets]
    voltages = supply_voltages(module, nets, supply_options)

    # instance pins
    cells = {}
    supply_nets = {}
    connections = []
    for name, (cell_name, pins, line) in sorted(module.instances.items()):
        if cell_name in modules:
            raise DomainError(f"{netlist}:{line}: {name} is an instance of module {cell_name}, "
                              f"hierarchical netlists are not read")
        if cell_name not in groups:
            raise DomainError(f"{netlist}:{line}: cell {cell_name} of {name} is in no Liberty file given")
        if cell_name not in cells:
            cells[cell_name] = Cell(*groups[cell_name], power_pin, ground_pin)
        cell = cells[cell_name]
        supplies = {}
        signals = {}
        for pin, reference in pins.items():
            if pin not in cell.supplies and pin not in cell.pins:
                raise DomainError(f"{netlist}:{line}: {name} connects pin {pin}, which {cell_name} does not have")
            if reference is None:
                continue
            if reference in CONSTANTS:
                # a routed netlist ties a pin through a tie cell, which gives it a domain
                raise DomainError(f"{netlist}:{line}: {name} ties {cell_name} pin {pin} to {reference} "
                                  f"without a tie cell")
            key = nets.find(net_key(module, reference, netlist))
            if pin in cell.supplies:
                supplies[pin] = key
                supply_nets.setdefault(key, set()).add(cell.supplies[pin])
            else:
                signals[pin] = key
        connections.append((name, cell, supplies, signals, line))

    # supply pins
    failures = []
    for key in sorted(supply_nets):
        if key not in voltages:
            raise DomainError(f"{netlist}: supply net {show(key)} has no --supply")
    for name, cell, supplies, _, _ in connections:
        for pin, needed in sorted(cell.voltages.items()):
            if pin not in supplies:
                failures.append(f"{name} ({cell.name}) pin {pin} is not connected, but needs {needed:g} V")
            elif abs(voltages[supplies[pin]] - needed) > TOLERANCE:
                failures.append(f"{name} ({cell.name}) pin {pin} is on {show(supplies[pin])} at "
                                f"{voltages[supplies[pin]]:g} V, but needs {needed:g} V")

    drivers = {}
    loads = {}
    sides = {}
    for name, cell, supplies, signals, line in connections:
        inputs, outputs = sides[name] = (set(), set())
        for pin, key in signals.items():
            direction, supply = cell.pins[pin]
            if key in supply_nets:
                raise DomainError(f"{netlist}:{line}: supply net {show(key)} is on signal pin {name}/{pin}")
            if direction not in ("input", "output"):
                raise DomainError(f"{netlist}:{line}: {name}/{pin} is an {direction} pin, which is not read")
            if supply not in supplies:
                raise DomainError(f"{netlist}:{line}: {name} ({cell.name}) has no connection on {supply}, "
                                  f"the supply of pin {pin}")
            if supply_nets[supplies[supply]] != {"power"}:
                raise DomainError(f"{netlist}:{line}: {name} has {supply} on {show(supplies[supply])}, "
                                  f"which is also on a ground pin")
            domain = show(supplies[supply])
            if direction == "output":
                outputs.add(domain)
                drivers.setdefault(key, []).append((f"{name}/{pin}", domain))
            else:
                inputs.add(domain)
                loads.setdefault(key, []).append((f"{name}/{pin}", domain))

    # block ports
    for port, (direction, bits) in sorted(module.ports.items()):
        for bit in width(bits) or [None]:
            key = nets.find((port, bit))
            if key in supply_nets:
                continue
            if direction == "inout":
                if key in drivers or key in loads:
                    raise DomainError(f"{netlist}: inout port {show((port, bit))} carries a signal, "
                                      f"only supply ports may be inout")
                continue
            supply = port_supply(rules, port, ports_path)
            if not block_supply(module, nets, supply_nets, supply):
                raise DomainError(f"{ports_path}: supply {supply} of port {port} is neither a supply port "
                                  f"of {top} nor on a power pin")
            side = drivers if direction == "input" else loads
            side.setdefault(key, []).append((f"port {show((port, bit))}", show(nets.find((supply, None)))))
    for key in constant_nets:
        drivers.setdefault(key, []).append(("a constant", None))

    # nets
    for key in sorted(set(drivers) | set(loads)):
        sources = drivers.get(key, [])
        if len(sources) > 1:
            names = ", ".join(sorted(source for source, _ in sources))
            raise DomainError(f"net {show(key)} has {len(sources)} drivers: {names}")
        if not sources:
            names = ", ".join(sorted(load for load, _ in loads[key]))
            raise DomainError(f"net {show(key)} has no driver (loads {names})")
        source, source_domain = sources[0]
        for load, domain in sorted(loads.get(key, [])):
            if source_domain is not None and domain != source_domain:
                failures.append(f"net {show(key)}: driver {source} in {source_domain}, "
                                f"load {load} in {domain}")

    # crossings
    crossings = []
    for name, cell, _, _, _ in connections:
        inputs, outputs = sides[name]
        if not inputs or not outputs or len(inputs | outputs) == 1:
            continue
        crossings.append(f"{name} ({cell.name}): {', '.join(sorted(inputs))} -> {', '.join(sorted(outputs))}")
        if not cell.marked:
            failures.append(f"{name} ({cell.name}) crosses domains, "
                            f"but the cell is neither a level shifter nor an isolation cell")
    return crossings, failures


def supply_option(text):
    name, equals, value = text.partition("=")
    if not equals or not name or not NUMBER.fullmatch(value):
        raise argparse.ArgumentTypeError(f"expected NET=VOLTS, found {text!r}")
    return name, float(value)


def main():
    parser = argparse.ArgumentParser(
        description="Propagate supply domains through a gate-level netlist written by OpenROAD "
                    "(write_verilog -include_pwr_gnd) and fail when a pin is driven from another domain "
                    "without a level shifter or isolation cell between, or when a supply pin is on a net "
                    "at another voltage. Exit 0 when clean, 1 on a domain or supply violation, 2 on a "
                    "missing or unreadable input.")
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--top", required=True, help="module to check")
    parser.add_argument("--liberty", required=True, action="append", type=Path,
                        help="Liberty file, once for each library the netlist uses")
    parser.add_argument("--ports", required=True, type=Path,
                        help="lines 'PATTERN SUPPLY', a glob on port names (a bus by its base name), "
                             "'#' starts a comment; every signal port must match one supply")
    parser.add_argument("--power-pin", required=True,
                        help="power pin of cells whose Liberty has no pg_pin groups (VDD for the kit)")
    parser.add_argument("--ground-pin", default="VSS",
                        help="ground pin of cells whose Liberty has no pg_pin groups (default: VSS)")
    parser.add_argument("--supply", required=True, action="append", type=supply_option, metavar="NET=VOLTS",
                        help="voltage of a supply net, once for each net on a supply pin; every supply pin "
                             "must be within 1 mV of its pg_pin voltage_map entry, or of nom_voltage "
                             "(power pin) and 0 (ground pin) for cells without pg_pin groups")
    args = parser.parse_args()

    try:
        crossings, failures = check(args.netlist, args.top, args.liberty, args.ports,
                                    args.power_pin, args.ground_pin, args.supply)
    except DomainError as error:
        print(f"domains: {error}", file=sys.stderr)
        return 2
    for line in crossings + failures:
        print(line)
    print(f"crossings = {len(crossings)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
