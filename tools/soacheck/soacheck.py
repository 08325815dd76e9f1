import argparse
import sys
from pathlib import Path

THIN = {"sg13_lv_nmos", "sg13_lv_pmos"}
THICK = {"sg13_hv_nmos", "sg13_hv_pmos"}
TERMINALS = ("drain", "gate", "source", "bulk")


class SchematicError(Exception):
    pass


def logical_lines(path):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"{path}: cannot be read ({error})")
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SchematicError(f"{path}:{number}: continuation line with nothing before it")
            lines[-1][1].extend(line[1:].split())
        else:
            lines.append((number, line.split()))
    return lines


def first_parameter(tokens, where, what):
    """Index of the first name=value token; every token from there on must be one."""
    first = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    for token in tokens[first:]:
        key, _, value = token.partition("=")
        if not key or not value or "=" in value:
            raise SchematicError(f"{where}: cannot read {what(token)}")
    return first


def instance_line(tokens, where):
    first_parameter_at = first_parameter(tokens, where, lambda token: f"'{' '.join(tokens)}'")
    if first_parameter_at < 3:
        raise SchematicError(f"{where}: cannot read '{' '.join(tokens)}'")
    return tokens[0], tokens[1:first_parameter_at - 1], tokens[first_parameter_at - 1].lower(), where


def read(path, subcircuits, seen):
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    current = None
    for number, tokens in logical_lines(path):
        where = f"{path}:{number}"
        keyword = tokens[0].lower()
        if keyword in (".include", ".inc") and current is None and len(tokens) == 2:
            read(path.parent / tokens[1].strip("'\""), subcircuits, seen)
        elif keyword == ".subckt" and current is None and len(tokens) >= 2:
            name = tokens[1].lower()
            # ports, then parameters as name=value; sizes do not change a device's class
            ports_end = first_parameter(tokens, where, lambda token: f"the parameter '{token}'")
            if name in subcircuits:
                raise SchematicError(f"{where}: {name} is defined twice")
            current = subcircuits[name] = {"ports": tokens[2:ports_end], "instances": []}
        elif keyword == ".ends" and current is not None and len(tokens) <= 2:
            if tokens[1:] and tokens[1].lower() != name:
                raise SchematicError(f"{where}: .ends {tokens[1]} closes .subckt {name}")
            current = None
        elif keyword == ".end" and current is None and len(tokens) == 1:
            break
        elif keyword.startswith("x") and current is not None:
            names = {instance[0].upper() for instance in current["instances"]}
            if tokens[0].upper() in names:
                raise SchematicError(f"{where}: instance {tokens[0]} is there twice")
            current["instances"].append(instance_line(tokens, where))
        else:
            raise SchematicError(f"{where}: cannot read '{' '.join(tokens)}'")
    if current is not None:
        raise SchematicError(f"{path}: .subckt {name} has no .ends")


def flatten(subcircuits, name, nets, prefix, stack, devices):
    local = {port.upper(): net for port, net in zip(subcircuits[name]["ports"], nets)}
    for instance, pins, model, where in subcircuits[name]["instances"]:
        pins = [local.setdefault(pin.upper(), prefix + pin) for pin in pins]
        if model in THIN or model in THICK:
            if len(pins) != 4:
                raise SchematicError(f"{where}: {instance} has {len(pins)} terminals, {model} has 4")
            devices.append((prefix + instance, model, pins))
        elif model in subcircuits:
            ports = subcircuits[model]["ports"]
            if len(pins) != len(ports):
                raise SchematicError(f"{where}: {instance} has {len(pins)} pins, {model} has {len(ports)} ports")
            if model in stack:
                raise SchematicError(f"{where}: {model} instantiates itself")
            flatten(subcircuits, model, pins, f"{prefix}{instance}.", stack + [model], devices)
        else:
            raise SchematicError(f"{where}: unknown model or subcircuit {model}")


def high_nets(devices, high, supplies):
    neighbours = {}
    for _, _, (drain, _, source, _) in devices:
        neighbours.setdefault(drain, set()).add(source)
        neighbours.setdefault(source, set()).add(drain)

    # a supply is held by its source, so the search stops there
    reached = {high}
    queue = [high]
    while queue:
        net = queue.pop()
        if net != high and net.upper() in supplies:
            continue
        for other in neighbours.get(net, set()) - reached:
            reached.add(other)
            queue.append(other)
    return {net for net in reached if net == high or net.upper() not in supplies}


def check(path, cell, high, supplies):
    subcircuits = {}
    read(path, subcircuits, set())
    if cell.lower() not in subcircuits:
        raise SchematicError(f"{path}: no .subckt {cell}")
    ports = subcircuits[cell.lower()]["ports"]
    high_port = next((port for port in ports if port.upper() == high), None)
    if high_port is None:
        raise SchematicError(f"{path}: {cell} has no port {high}")

    devices = []
    flatten(subcircuits, cell.lower(), ports, "", [cell.lower()], devices)
    reaching = high_nets(devices, high_port, supplies | {high})
    thin = [device for device in devices if device[1] in THIN]
    faults = []
    for name, model, pins in thin:
        for terminal, net in zip(TERMINALS, pins):
            if net in reaching:
                faults.append(f"{cell}: {name} ({model}) {terminal} on {net}, in the {high} domain")
    return faults or [f"{cell}: {len(thin)} thin devices ok"], bool(faults)


def main():
    parser = argparse.ArgumentParser(description="Fail when an sg13_lv device has a terminal on a net "
                                                 "that can reach the high supply.")
    parser.add_argument("schematics", nargs="+", type=Path)
    parser.add_argument("--cell", action="append", default=[],
                        help="cell name, once per schematic (default: the schematic's folder name)")
    parser.add_argument("--high", default="VDDH")
    parser.add_argument("--supplies", nargs="+", default=["VDD", "VSS"])
    args = parser.parse_args()
    if args.cell and len(args.cell) != len(args.schematics):
        parser.error("give --cell once for every schematic, or never")
    cells = args.cell or [path.resolve().parent.name for path in args.schematics]

    failed = False
    for path, cell in zip(args.schematics, cells):
        try:
            lines, faulty = check(path, cell, args.high.upper(), {name.upper() for name in args.supplies})
        except SchematicError as error:
            print(f"soacheck: {error}", file=sys.stderr)
            return 2
        print("\n".join(lines))
        failed |= faulty
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
