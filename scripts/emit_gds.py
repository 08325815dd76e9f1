"""Turn a cellgen shape list into GDS with the kit's layer numbers."""

import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Boundary": (189, 4),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25)}


class ShapeListError(Exception):
    pass


def read_shapes(path):
    cell = None
    items = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            where = f"{path}:{number}"
            try:
                if words[0] == "cell" and len(words) == 4:
                    cell = (words[1], int(words[2]), int(words[3]))
                elif words[0] in ("shape", "pin") and len(words) == 7:
                    layer = words[1]
                    table = LAYERS if words[0] == "shape" else PINS
                    if layer not in table:
                        raise ShapeListError(f"{where}: unknown layer {layer}")
                    items.append((words[0], layer, tuple(int(v) for v in words[2:6]), words[6]))
                elif words[0] == "label" and len(words) == 5:
                    if words[1] not in TEXTS:
                        raise ShapeListError(f"{where}: no text layer for {words[1]}")
                    items.append(("label", words[1], (int(words[2]), int(words[3])), words[4]))
                else:
                    raise ShapeListError(f"{where}: cannot read '{line.strip()}'")
            except ValueError:
                raise ShapeListError(f"{where}: bad number in '{line.strip()}'")
    if cell is None:
        raise ShapeListError(f"{path}: no cell line")
    return cell, items


def build(cell, items):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell[0])
    index = {}

    def layer(pair):
        if pair not in index:
            index[pair] = layout.layer(*pair)
        return index[pair]

    for kind, name, values, text in items:
        if kind == "label":
            top.shapes(layer(TEXTS[name])).insert(db.Text(text, db.Trans(values[0], values[1])))
        else:
            pair = LAYERS[name] if kind == "shape" else PINS[name]
            region = top.shapes(layer(pair))
            region.insert(db.Box(*values))
    # merge each layer so that the GDS holds one polygon per connected piece
    for pair, li in sorted(index.items()):
        if pair in TEXTS.values():
            continue
        merged = db.Region(top.shapes(li)).merged()
        top.shapes(li).clear()
        top.shapes(li).insert(merged)
    return layout


def main(argv):
    if len(argv) != 3:
        print("usage: emit_gds.py SHAPES GDS", file=sys.stderr)
        return 2
    try:
        cell, items = read_shapes(argv[1])
    except (OSError, ShapeListError) as error:
        print(f"emit_gds: {error}", file=sys.stderr)
        return 1
    layout = build(cell, items)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(argv[2], options)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
