#!/usr/bin/env python3
import argparse
import fnmatch
import json
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from liberty.parser import parse_liberty

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
VOLTAGE_UNITS = {"1V": 1.0, "100mV": 0.1, "10mV": 0.01, "1mV": 0.001}
TOLERANCE = 0.001
YOSYS_SECONDS = 600


class DomainError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DomainError(f"cannot read {what} {path}: {error}") from None


# netlist

def show(key):
    name, bit = key
    return name if bit is None else f"{name}[{bit}]"


def order(key):
    name, bit = key
    return (name, -1 if bit is None else bit)


def constant(bit):
    return isinstance(bit, str)


def indexed(net):
    bits = net["bits"]
    offset = net.get("offset", 0)
    if len(bits) == 1 and "offset" not in net and "upto" not in net:
        return [(None, bits[0])]
    if net.get("upto"):
        return [(offset + len(bits) - 1 - position, bit) for position, bit in enumerate(bits)]
    return [(offset + position, bit) for position, bit in enumerate(bits)]


def source_line(attributes):
    match = re.search(r":(\d+)\.\d+-", attributes.get("src", ""))
    return match.group(1) if match else "?"


class Netlist:
    def __init__(self, path, top, data):
        self.path = path
        self.modules = set(data["modules"])
        module = data["modules"][top]

        # a bit takes the lowest of its names, so one net reads the same wherever it is reported
        names = {}
        for name, net in module["netnames"].items():
            for index, bit in indexed(net):
                if not constant(bit):
                    names.setdefault(bit, []).append((net.get("hide_name", 0), order((name, index)), (name, index)))
        keys = {bit: min(found)[2] for bit, found in names.items()}

        def reference(bit):
            return bit if constant(bit) else keys[bit]

        self.nets = {}
        for name, net in module["netnames"].items():
            bits = sorted(indexed(net), key=lambda pair: -1 if pair[0] is None else pair[0])
            self.nets[name] = [(index, reference(bit)) for index, bit in bits]
        self.ports = {name: (port["direction"], self.nets[name]) for name, port in module["ports"].items()}

        self.instances = {}
        for name, cell in module["cells"].items():
            line = source_line(cell.get("attributes", {}))
            pins = {}
            for pin, bits in cell["connections"].items():
                if pin.startswith("$"):
                    raise DomainError(f"{path}:{line}: instance {name}: connections by position are not read")
                if len(bits) > 1:
                    raise DomainError(f"{path}:{line}: instance {name} puts {len(bits)} bits on pin {pin}, "
                                      f"only single bits are read")
                pins[pin] = reference(bits[0]) if bits else None
            self.instances[name] = (cell["type"], pins, line)


def read_netlist(path, top):
    read_text(path, "netlist")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise DomainError("yosys is not on PATH, and it reads the netlist")

    # no Liberty is read into yosys, so each cell keeps the supply pins the netlist gives it, and a
    # connection by position keeps its $N name and is refused, not matched to a port order
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "netlist.json"
        script = Path(folder) / "read.ys"
        script.write_text(f'read_verilog -noautowire "{Path(path).resolve()}"\n'
                          f"hierarchy -top {top}\n"
                          f'write_json "{output}"\n')
        try:
            run = subprocess.run([yosys, "-q", "-s", str(script)], capture_output=True, text=True,
                                 cwd=folder, timeout=YOSYS_SECONDS)
        except subprocess.TimeoutExpired:
            raise DomainError(f"yosys did not read {path} within {YOSYS_SECONDS} s") from None
        except OSError as error:
            raise DomainError(f"cannot run yosys: {error}") from None
        messages = [line.strip() for line in (run.stdout + run.stderr).splitlines() if line.strip()]
        if run.returncode != 0:
            errors = [line for line in messages if "ERROR" in line] or messages[-1:] or ["no message"]
            raise DomainError(f"yosys cannot read {path} (exit {run.returncode}): {errors[0]}")
        warnings = [line for line in messages if "Warning" in line]
        if warnings:
            raise DomainError(f"yosys warns on {path}: {warnings[0]}")
        try:
            data = json.loads(output.read_text())
            return Netlist(path, top, data)
        except (OSError, ValueError, KeyError, TypeError, IndexError) as error:
            raise DomainError(f"yosys wrote no readable netlist for {path}: "
                              f"{type(error).__name__} {error}") from None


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

    def single_supply(self, pin, kind, ground_volts):
        if self.group.get_attributes("voltage_map"):
            return self.mapped(pin)

        # without a voltage_map, Liberty gives one supply at nom_voltage and leaves the ground
        # unstated, so its voltage must come from the command line
        if kind == "power":
            return self.nominal()
        if ground_volts is None:
            raise DomainError(f"{self.path}: no voltage_map, and no --ground-volts gives the voltage "
                              f"of ground pin {pin}")
        return ground_volts


class Cell:
    def __init__(self, group, library, power_pin, ground_pin, ground_volts):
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
            self.voltages = {power_pin: library.single_supply(power_pin, "power", ground_volts),
                             ground_pin: library.single_supply(ground_pin, "ground", ground_volts)}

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

def scalar(netlist, name):
    bits = netlist.nets.get(name)
    if bits is None or len(bits) != 1 or bits[0][0] is not None:
        return None
    return bits[0][1]


def block_supply(netlist, supply_nets, name):
    key = scalar(netlist, name)
    if key is None or constant(key):
        return False
    if name in netlist.ports and netlist.ports[name][0] == "inout" and key not in supply_nets:
        return True
    return supply_nets.get(key) == {"power"}


def supply_voltages(netlist, top, options):
    voltages = {}
    named = set()
    for name, voltage in options:
        if name in named:
            raise DomainError(f"--supply {name} is given twice")
        named.add(name)
        if name not in netlist.nets:
            raise DomainError(f"--supply {name} names no net of {top}")
        key = scalar(netlist, name)
        if key is None:
            raise DomainError(f"--supply {name} names a bus")
        if constant(key):
            raise DomainError(f"--supply {name} names a net tied to 1'b{key}")
        if key in voltages and voltages[key][1] != voltage:
            raise DomainError(f"--supply {voltages[key][0]} and {name} are the same net "
                              f"at {voltages[key][1]:g} V and {voltage:g} V")
        voltages[key] = (name, voltage)
    return {key: voltage for key, (_, voltage) in voltages.items()}


def tie(value, where):
    if value not in ("0", "1"):
        raise DomainError(f"{where} is on 1'b{value}, which is not read")
    return f"1'b{value}"


def check(netlist_path, top, liberty_paths, ports_path, power_pin, ground_pin, ground_volts, supply_options):
    groups = read_libraries(liberty_paths)
    rules = read_ports(ports_path)
    netlist = read_netlist(netlist_path, top)
    voltages = supply_voltages(netlist, top, supply_options)

    # instance pins
    cells = {}
    supply_nets = {}
    connections = []
    failures = []
    for name, (cell_name, pins, line) in sorted(netlist.instances.items()):
        where = f"{netlist_path}:{line}"
        if cell_name in netlist.modules:
            raise DomainError(f"{where}: {name} is an instance of module {cell_name}, "
                              f"hierarchical netlists are not read")
        if cell_name not in groups:
            raise DomainError(f"{where}: cell {cell_name} of {name} is in no Liberty file given")
        if cell_name not in cells:
            cells[cell_name] = Cell(*groups[cell_name], power_pin, ground_pin, ground_volts)
        cell = cells[cell_name]
        supplies = {}
        signals = {}
        tied = set()
        for pin, reference in sorted(pins.items()):
            if pin not in cell.supplies and pin not in cell.pins:
                raise DomainError(f"{where}: {name} connects pin {pin}, which {cell_name} does not have")
            if reference is None:
                continue
            if constant(reference):
                # a constant comes from no supply, so only a tie cell gives a tied pin its domain
                value = tie(reference, f"{where}: {name} pin {pin}")
                tied.add(pin)
                if pin in cell.supplies:
                    failures.append(f"{name} ({cell_name}) supply pin {pin} is tied to {value}, not to a supply net")
                else:
                    failures.append(f"{name} ({cell_name}) pin {pin} is tied to {value} without a tie cell, "
                                    f"so it has no supply domain")
                continue
            if pin in cell.supplies:
                supplies[pin] = reference
                supply_nets.setdefault(reference, set()).add(cell.supplies[pin])
            else:
                signals[pin] = reference
        connections.append((name, cell, supplies, signals, tied, line))

    # supply pins
    for key in sorted(supply_nets, key=order):
        if key not in voltages:
            raise DomainError(f"{netlist_path}: supply net {show(key)} has no --supply")
    for name, cell, supplies, _, tied, _ in connections:
        for pin, needed in sorted(cell.voltages.items()):
            if pin in tied:
                continue
            if pin not in supplies:
                failures.append(f"{name} ({cell.name}) pin {pin} is not connected, but needs {needed:g} V")
            elif abs(voltages[supplies[pin]] - needed) > TOLERANCE:
                failures.append(f"{name} ({cell.name}) pin {pin} is on {show(supplies[pin])} at "
                                f"{voltages[supplies[pin]]:g} V, but needs {needed:g} V")

    drivers = {}
    loads = {}
    sides = {}
    for name, cell, supplies, signals, _, line in connections:
        inputs, outputs = sides[name] = (set(), set())
        diode = not any(direction == "output" for direction, _ in cell.pins.values())
        for pin, key in signals.items():
            direction, supply = cell.pins[pin]
            if key in supply_nets:
                raise DomainError(f"{netlist_path}:{line}: supply net {show(key)} is on signal pin {name}/{pin}")
            if direction not in ("input", "output"):
                raise DomainError(f"{netlist_path}:{line}: {name}/{pin} is an {direction} pin, which is not read")
            if supply not in supplies:
                raise DomainError(f"{netlist_path}:{line}: {name} ({cell.name}) has no connection on {supply}, "
                                  f"the supply of pin {pin}")
            if supply_nets[supplies[supply]] != {"power"}:
                raise DomainError(f"{netlist_path}:{line}: {name} has {supply} on {show(supplies[supply])}, "
                                  f"which is also on a ground pin")
            domain = supplies[supply]
            if direction == "output":
                outputs.add(show(domain))
                drivers.setdefault(key, []).append((f"{name}/{pin}", domain))
            else:
                inputs.add(show(domain))
                loads.setdefault(key, []).append((f"{name}/{pin}", domain, diode))

    # block ports
    for port, (direction, bits) in sorted(netlist.ports.items()):
        for index, key in bits:
            if constant(key):
                value = tie(key, f"{netlist_path}: port {show((port, index))}")
                failures.append(f"port {show((port, index))} is tied to {value} without a tie cell, "
                                f"so it has no supply domain")
                continue
            if key in supply_nets:
                continue
            if direction == "inout":
                if key in drivers or key in loads:
                    raise DomainError(f"{netlist_path}: inout port {show((port, index))} carries a signal, "
                                      f"only supply ports may be inout")
                continue
            supply = port_supply(rules, port, ports_path)
            if not block_supply(netlist, supply_nets, supply):
                raise DomainError(f"{ports_path}: supply {supply} of port {port} is neither a supply port "
                                  f"of {top} nor on a power pin")
            side = drivers if direction == "input" else loads
            entry = (f"port {show((port, index))}", scalar(netlist, supply))
            side.setdefault(key, []).append(entry if side is drivers else entry + (False,))

    # nets
    for key in sorted(set(drivers) | set(loads), key=order):
        sources = drivers.get(key, [])
        if len(sources) > 1:
            names = ", ".join(sorted(source for source, _ in sources))
            raise DomainError(f"net {show(key)} has {len(sources)} drivers: {names}")
        if not sources:
            names = ", ".join(sorted(load for load, _, _ in loads[key]))
            raise DomainError(f"net {show(key)} has no driver (loads {names})")
        source, source_domain = sources[0]
        for load, domain, diode in sorted(loads.get(key, []), key=lambda entry: entry[0]):
            if domain == source_domain:
                continue
            failure = f"net {show(key)}: driver {source} in {show(source_domain)}, load {load} in {show(domain)}"
            if diode and voltages.get(source_domain, 0) > voltages.get(domain, 0) + TOLERANCE:
                # an antenna diode (a cell with no output, e.g. sg13g2_antennanp) only loads its net,
                # from its own supply, and its diode from the pin to that supply conducts on a higher net
                failure += (f"; a cell without outputs is a diode to {show(domain)}, "
                            f"which would forward-bias at {voltages[source_domain]:g} V")
            failures.append(failure)

    # crossings
    crossings = []
    for name, cell, _, _, _, _ in connections:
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
                    "at another voltage. A constant on a pin or port is a violation, because only a tie cell "
                    "gives it a domain. Yosys reads the netlist. Exit 0 when clean, 1 on a domain or supply "
                    "violation, 2 on a missing or unreadable input.")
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
    parser.add_argument("--ground-volts", type=float,
                        help="voltage of that ground pin where the Liberty has no voltage_map either (0 for "
                             "the kit); such a Liberty is refused without it")
    parser.add_argument("--supply", required=True, action="append", type=supply_option, metavar="NET=VOLTS",
                        help="voltage of a supply net of the top module, once for each net on a supply pin; "
                             "every supply pin must be within 1 mV of its pg_pin voltage_map entry; a cell "
                             "without pg_pin groups takes the voltage_map entries of its power and ground pins, "
                             "or, in a Liberty file without voltage_map, nom_voltage and --ground-volts")
    args = parser.parse_args()

    try:
        crossings, failures = check(args.netlist, args.top, args.liberty, args.ports,
                                    args.power_pin, args.ground_pin, args.ground_volts, args.supply)
    except DomainError as error:
        print(f"domains: {error}", file=sys.stderr)
        return 2
    for line in crossings + failures:
        print(line)
    print(f"crossings = {len(crossings)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
