import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from zocal import layout as draw
from zocal import template

JUNCTIONS = template.CASES / "junctions.toml"
SIDES = ("left", "right")
CLASSES = ("L0", "L1", "bias", "supply")
SUPPLIES = ("VCC", "VEE")


class JunctionError(ValueError):
    pass


def read_junctions(path=JUNCTIONS):
    path = Path(path)
    data = template.read_toml(path)
    arrays = data.get("array")
    if not isinstance(arrays, list) or not arrays:
        raise JunctionError(f"{path}: no [[array]] entries")
    names = set()
    for number, entry in enumerate(arrays, 1):
        for key in ("name", "left", "right", "joins"):
            if key not in entry:
                raise JunctionError(f"{path}: array {number} has no {key}")
        unknown = set(entry) - {"name", "left", "right", "joins", "apart"}
        if unknown:
            raise JunctionError(f"{path}: array {entry['name']} has unknown keys {sorted(unknown)}")
        if entry["name"] in names:
            raise JunctionError(f"{path}: array {entry['name']} is listed twice")
        names.add(entry["name"])
        for join in entry["joins"]:
            if not (isinstance(join, list) and len(join) == 3 and all(isinstance(item, str) for item in join)):
                raise JunctionError(f"{path}: array {entry['name']}: a join must be [left pin, right pin, class], not {join!r}")
            if join[2] not in CLASSES:
                raise JunctionError(f"{path}: array {entry['name']}: class {join[2]!r} of join {join[0]} to {join[1]} "
                                    f"is none of {', '.join(CLASSES)}")
        apart = entry.get("apart", [])
        if not (isinstance(apart, list) and all(isinstance(item, str) for item in apart)):
            raise JunctionError(f"{path}: array {entry['name']}: apart must be a list of pin names")
    return arrays


def subcircuit_ports(cdl_text, name):
    match = re.search(rf"^\.SUBCKT\s+{name}\s+([^\n]*)$", cdl_text, re.M | re.I)
    if not match:
        raise JunctionError(f"no .SUBCKT {name} in its schematic")
    return match.group(1).split()


def join_net(left_pin, right_pin):
    if left_pin == right_pin:
        return left_pin
    if left_pin.endswith("_N") and right_pin.endswith("_N"):
        return f"{left_pin[:-2]}_{right_pin[:-2]}_N"
    return f"{left_pin}_{right_pin}"


def array_nets(entry, left_ports, right_ports):
    """The net of every slice pin, keyed by (side, pin).

    Every net that a slice pin reaches is a port of the array, joined nets included, so lvs holds each junction
    net by name. A pin free on one slice keeps its name. A name free on both slices is refused unless the entry
    lists it in apart, because joining by name would hide a join left out of the table."""
    name = entry["name"]
    ports = {"left": left_ports, "right": right_ports}
    nets = {}

    # joins
    for left_pin, right_pin, _ in entry["joins"]:
        for side, pin in (("left", left_pin), ("right", right_pin)):
            if pin not in ports[side]:
                raise JunctionError(f"{name}: join {left_pin} to {right_pin} names a pin that {entry[side]} lacks ({pin})")
            if (side, pin) in nets:
                raise JunctionError(f"{name}: pin {pin} of the {side} slice is joined twice")
        nets[("left", left_pin)] = nets[("right", right_pin)] = join_net(left_pin, right_pin)

    # free pins
    apart = set(entry.get("apart", []))
    used_apart = set()
    free = {side: [pin for pin in ports[side] if (side, pin) not in nets] for side in SIDES}
    for side, other in (("left", "right"), ("right", "left")):
        for pin in free[side]:
            if pin in free[other]:
                if pin not in apart:
                    raise JunctionError(f"{name}: pin {pin} is free on both slices; join it or list it in apart")
                nets[(side, pin)] = f"{side.upper()}_{pin}"
                used_apart.add(pin)
            else:
                nets[(side, pin)] = pin
    if apart - used_apart:
        raise JunctionError(f"{name}: apart lists {sorted(apart - used_apart)}, which are not free on both slices")

    # one net name for each group of pins
    members = {}
    for key, net in nets.items():
        members.setdefault(net, set()).add(key)
    joined = {frozenset({("left", left), ("right", right)}) for left, right, _ in entry["joins"]}
    for net, keys in members.items():
        if len(keys) > 1 and frozenset(keys) not in joined:
            raise JunctionError(f"{name}: net name {net} is given to pins that are not joined "
                                f"({', '.join(f'{side} {pin}' for side, pin in sorted(keys))})")
    return nets


def compose(entry, cdl_folder):
    """The array's schematic: both slices as instances, their pins tied as the junction table says.
    Returns the CDL text, the port list and the net of every slice pin."""
    left_text = Path(cdl_folder, f"{entry['left']}.cdl").read_text()
    right_text = Path(cdl_folder, f"{entry['right']}.cdl").read_text()
    left_ports = subcircuit_ports(left_text, entry["left"])
    right_ports = subcircuit_ports(right_text, entry["right"])
    nets = array_nets(entry, left_ports, right_ports)
    ports = list(dict.fromkeys([nets[("left", pin)] for pin in left_ports] +
                               [nets[("right", pin)] for pin in right_ports]))
    lines = [f"* {entry['name']}: composed from the junction table by zocal.arrays, never from the layout",
             f".SUBCKT {entry['name']} {' '.join(ports)}",
             f"XLEFT {' '.join(nets[('left', pin)] for pin in left_ports)} {entry['left']}",
             f"XRIGHT {' '.join(nets[('right', pin)] for pin in right_ports)} {entry['right']}",
             f".ENDS {entry['name']}", ""]
    bodies = [left_text] if entry["left"] == entry["right"] else [left_text, right_text]
    return "\n".join(lines) + "\n".join(bodies), ports, nets


def edge_labels(cell_gds, name):
    """Labels of a slice's top cell: (text, x um, y um, layer, datatype)."""
    layout = db.Layout()
    layout.read(str(cell_gds))
    cell = layout.cell(name)
    if cell is None:
        raise JunctionError(f"{cell_gds}: no cell named {name}")
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, shape.dtext.x, shape.dtext.y, info.layer, info.datatype))
    return found, cell.dbbox().width()


def slice_paths(entry, gds_folder):
    return {side: Path(gds_folder, f"{entry[side]}.gds") for side in SIDES}


def build(entry, gds_folder, nets):
    """The array's layout: the two slices abutted, unmirrored, with one label for every port of the array.

    A port's label goes on the slice label of one of its pins nearest the outer boundary, so a pin that sits on
    both edges of its slice is labelled at the array's edge and a pin that faces an end or a pass wire is
    labelled where it meets the junction."""
    paths = slice_paths(entry, gds_folder)
    for path in paths.values():
        if not path.exists():
            raise JunctionError(f"{entry['name']}: {path} is not built")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(paths["left"]))
    if entry["right"] != entry["left"]:
        layout.read(str(paths["right"]))
    top = layout.create_cell(entry["name"])

    # abut
    left_labels, left_width = edge_labels(paths["left"], entry["left"])
    right_labels, right_width = edge_labels(paths["right"], entry["right"])
    top.insert(db.CellInstArray(layout.cell(entry["left"]).cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(layout.cell(entry["right"]).cell_index(), db.Trans(draw.um(left_width), 0)))
    width = left_width + right_width

    # port labels
    spots = {}
    for side, labels, offset in (("left", left_labels, 0.0), ("right", right_labels, left_width)):
        for text, x, y, number, datatype in labels:
            if (side, text) in nets:
                spots.setdefault(nets[(side, text)], []).append((offset + x, y, number, datatype))
    missing = sorted(set(nets.values()) - set(spots))
    if missing:
        raise JunctionError(f"{entry['name']}: no slice label for ports {missing}")
    for net, places in spots.items():
        x, y, number, datatype = min(places, key=lambda place: min(place[0], width - place[0]))
        top.shapes(layout.layer(number, datatype)).insert(db.DText(net, x, y))

    boundary = layout.layer(189, 4)
    top.shapes(boundary).insert(db.DBox(0, 0, width, template.load().height))
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zocal.arrays")
    parser.add_argument("gds", type=Path, help="folder of the built slices")
    parser.add_argument("cdl", type=Path, help="folder of the slice schematics")
    parser.add_argument("out_gds", type=Path)
    parser.add_argument("out_cdl", type=Path)
    parser.add_argument("table", type=Path, nargs="?", default=JUNCTIONS)
    parser.add_argument("--unbuilt", nargs="*", default=[], metavar="CELL",
                        help="slices not built yet, whose arrays are reported and skipped")
    args = parser.parse_args(argv)
    try:
        entries = read_junctions(args.table)
        slices = {entry[side] for entry in entries for side in SIDES}
        unknown = sorted(set(args.unbuilt) - slices)
        if unknown:
            raise JunctionError(f"--unbuilt names {unknown}, which no array in {args.table} holds")
        made, skipped = [], []
        for entry in entries:
            text, _, nets = compose(entry, args.cdl)
            absent = [entry[side] for side, path in slice_paths(entry, args.gds).items() if not path.exists()]
            if absent and set(absent) <= set(args.unbuilt):
                skipped.append((entry["name"], sorted(set(absent))))
                continue
            layout, top = build(entry, args.gds, nets)
            made.append((entry["name"], text, layout, top))
    except (JunctionError, template.TemplateError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # write
    args.out_gds.mkdir(parents=True, exist_ok=True)
    args.out_cdl.mkdir(parents=True, exist_ok=True)
    for name, text, layout, top in made:
        (args.out_cdl / f"{name}.cdl").write_text(text)
        options = db.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        layout.write(str(args.out_gds / f"{name}.gds"), options)
        print(f"wrote {args.out_gds / name}.gds and {args.out_cdl / name}.cdl")
    for name, absent in skipped:
        print(f"skipped {name}: {', '.join(absent)} not built yet")
    return 0


if __name__ == "__main__":
    sys.exit(main())
