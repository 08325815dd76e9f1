#!/usr/bin/env python3
import argparse
import itertools
import math
import os
import sys
from bisect import bisect_right
from collections import deque

DEVICE_CLASSES = {"sg13_lv_": "lv", "sg13_hv_": "hv"}


class BenchError(Exception):
    pass


def read_netlist(path, chain=()):
    """Subcircuits of a netlist and of the files that it includes, and the names it defines itself."""
    path = os.path.normpath(path)
    if path in chain:
        raise BenchError(f"the includes loop: {' -> '.join(chain + (path,))}")
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")

    lines = []
    for line in raw:
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    bodies = {}
    own = []
    name = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".include", ".inc"):
            if len(words) != 2:
                raise BenchError(f"{path}: '{line}' does not name one file")
            target = os.path.join(os.path.dirname(path), words[1].strip("'\""))
            included, _ = read_netlist(target, chain + (path,))
            for sub in included:
                if sub in bodies:
                    raise BenchError(f"{path}: {sub} is defined twice")
            bodies.update(included)
        elif keyword == ".subckt":
            if len(words) < 2:
                raise BenchError(f"{path}: .subckt without a name")
            name = words[1].lower()
            if name in bodies:
                raise BenchError(f"{path}: {name} is defined twice")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            bodies[name] = (ports, [])
            own.append(name)
        elif keyword == ".ends":
            name = None
        elif name is not None:
            bodies[name][1].append(words)
    return bodies, own


def flatten(bodies, subckt, nets, prefix, path, chain, label=""):
    """Devices of a subcircuit with those of its instances, inner nets named as ngspice names them."""
    devices = []
    for words in bodies[subckt][1]:
        if words[0].startswith("."):
            continue
        plain = [word for word in words if "=" not in word]
        model = plain[-1].lower()
        terminals = [nets.get(net.lower(), prefix + net.lower()) for net in plain[1:-1]]
        name = label + words[0]

        if words[0][0] in "xX" and model in bodies:
            if model in chain:
                raise BenchError(f"{path}: {name} places {model} inside itself")
            ports = bodies[model][0]
            if len(terminals) != len(ports):
                raise BenchError(f"{path}: {name} connects {len(terminals)} nets to the {len(ports)} ports of {model}")
            inner = dict(zip(ports, terminals))
            devices += flatten(bodies, model, inner, name.lower() + ".", path, chain + (model,), name + ".")
            continue

        kind = next((k for start, k in DEVICE_CLASSES.items() if model.startswith(start)), None)
        if kind is None:
            raise BenchError(f"{path}: {name} is a {plain[-1]}, neither an LV nor an HV MOS")
        if len(terminals) != 4:
            raise BenchError(f"{path}: {name} has {len(terminals)} terminals, not 4")
        devices.append((name, kind, terminals))
    return devices


def read_devices(path, subckt=None):
    bodies, own = read_netlist(path)
    if subckt is None:
        if len(own) != 1:
            raise BenchError(f"{path}: {len(own)} subcircuits, name one")
        subckt = own[0]
    subckt = subckt.lower()
    if subckt not in bodies:
        raise BenchError(f"{path}: no subcircuit {subckt}")

    devices = flatten(bodies, subckt, {}, "", path, (subckt,))
    if not devices:
        raise BenchError(f"{path}: {subckt} holds no device")
    return devices


def column_net(label, instance):
    label = label.lower()
    if label.startswith("v(") and label.endswith(")"):
        label = label[2:-1]
    if label.startswith(instance + "."):
        label = label[len(instance) + 1:]
    return label


def read_waves(path, instance):
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    if not raw:
        raise BenchError(f"{path} is empty")

    labels = raw[0].split()
    if not labels or labels[0].lower() != "time":
        raise BenchError(f"{path}: the first line must name the columns, starting with time")
    columns = [[] for _ in labels]
    for number, line in enumerate(raw[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(labels):
            raise BenchError(f"{path}:{number}: {len(words)} values for {len(labels)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: value not finite")
        for column, value in zip(columns, values):
            column.append(value)

    time = columns[0]
    if len(time) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path}: time goes backwards")
    nets = {column_net(label, instance): column for label, column in zip(labels[1:], columns[1:])}
    return time, nets


def held_level(time, excess, hold):
    """Highest level that the waveform stays at or above for a whole window of length hold."""
    start, end = time[0], time[-1] - hold
    if end < start:
        raise BenchError(f"the run lasts {time[-1] - time[0]:.3e} s, shorter than the hold")

    # linear interpolation
    def value(moment):
        index = max(1, min(len(time) - 1, bisect_right(time, moment)))
        left, right = time[index - 1], time[index]
        if right == left:
            return excess[index]
        share = (moment - left) / (right - left)
        return excess[index - 1] + share * (excess[index] - excess[index - 1])

    # window starts where either edge meets a sample
    starts = {start, end}
    starts.update(t for t in time if start < t < end)
    starts.update(t - hold for t in time if start < t - hold < end)
    starts = sorted(starts)

    # sliding minimum of the samples that every window of a span covers
    best = -math.inf
    window = deque()
    first = 0
    last = -1
    for left, right in zip(starts, starts[1:] or starts):
        while last + 1 < len(time) and time[last + 1] <= left + hold:
            last += 1
            while window and excess[window[-1]] >= excess[last]:
                window.pop()
            window.append(last)
        while first < len(time) and time[first] < right:
            first += 1
        while window and window[0] < first:
            window.popleft()
        inner = excess[window[0]] if window else math.inf

        # both window edges move linearly, so the window minimum is concave on this span
        candidates = [left, right]
        if right > left:
            lead = (value(left), value(right))
            trail = (value(left + hold), value(right + hold))
            lines = [lead, trail, (inner, inner)]
            for one, two in itertools.combinations(lines, 2):
                gap_left = one[0] - two[0]
                gap_right = one[1] - two[1]
                if gap_left * gap_right < 0 and math.isfinite(gap_left - gap_right):
                    candidates.append(left + (right - left) * gap_left / (gap_left - gap_right))
        for moment in candidates:
            best = max(best, min(value(moment), value(moment + hold), inner))
    return best


def waveform(nets, net):
    # signoff probes an extracted cell's inner nets under their flat names (xcore.n becomes xcore_n)
    if net in nets:
        return nets[net]
    return nets.get(net.replace(".", "_"))


def worst_pairs(devices, time, nets, supplies, hold):
    if time[-1] - time[0] < hold:
        raise BenchError(f"the run lasts {time[-1] - time[0]:.3e} s, shorter than the hold")
    results = {kind: (0.0, 0.0, None, None) for kind in supplies}
    for name, kind, terminals in devices:
        missing = [net for net in terminals + [supplies[kind]] if waveform(nets, net) is None]
        if missing:
            raise BenchError(f"no waveform for net {missing[0]} of {name}")
        limit = waveform(nets, supplies[kind])
        held, peak, held_at, peak_at = results[kind]
        for first, second in itertools.combinations(sorted(set(terminals)), 2):
            levels = zip(waveform(nets, first), waveform(nets, second), limit)
            excess = [abs(a - b) - top for a, b, top in levels]
            pair = f"{name} {first}-{second}"
            top = max(excess)
            if top > peak:
                peak, peak_at = top, pair
            if top > held:
                level = held_level(time, excess, hold)
                if level > held:
                    held, held_at = level, pair
        results[kind] = (held, peak, held_at, peak_at)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="device voltages above their class limit, held and peak")
    parser.add_argument("schematic", help="cell netlist that names the devices")
    parser.add_argument("--subckt", help="subcircuit to read, if the netlist holds several")
    parser.add_argument("--waves", help="wrdata file with a header line (default: $SIGNOFF_DIR/soa_waves.txt)")
    parser.add_argument("--instance", default="xdut", help="instance name of the cell in the deck")
    parser.add_argument("--hold-ns", type=float, default=1.0)
    parser.add_argument("--lv-supply", default="VDD")
    parser.add_argument("--hv-supply", default="VDDH")
    options = parser.parse_args(argv)

    try:
        waves = options.waves
        if waves is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise BenchError("SIGNOFF_DIR is not set and --waves is not given")
            waves = os.path.join(folder, "soa_waves.txt")
        devices = read_devices(options.schematic, options.subckt)
        time, nets = read_waves(waves, options.instance.lower())
        supplies = {"lv": options.lv_supply.lower(), "hv": options.hv_supply.lower()}
        results = worst_pairs(devices, time, nets, supplies, options.hold_ns * 1e-9)
    except BenchError as error:
        print(f"soa_excess: {error}", file=sys.stderr)
        return 2

    for kind in ("lv", "hv"):
        held, peak, held_at, peak_at = results[kind]
        print(f"{kind}_excess_mv = {held * 1e3:.3f}")
        print(f"{kind}_peak_mv = {peak * 1e3:.3f}")
        if peak_at:
            print(f"{kind} peak on {peak_at}")
        if held_at:
            print(f"{kind} held excess on {held_at}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
