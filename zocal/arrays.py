import re
import sys
from pathlib import Path

import klayout.db as db

from zocal import layout as draw
from zocal import template

JUNCTIONS = template.CASES / "junctions.toml"
SUPPLIES = ("VCC", "VEE")


class JunctionError(ValueError):
    pass


def read_junctions(path=JUNCTIONS):
    path = Path(path)
    data = template.read_toml(path)
    arrays = data.get("array")
    if not isinstance(arrays, list) or not arrays:
        raise JunctionError(f"{path}: no [[array]] entries")
    for number, entry in enumerate(arrays, 1):
        for key in ("name", "left", "right", "joins"):
            if key not in entry:
                raise JunctionError(f"{path}: array {number} has no {key}")
        for join in entry["joins"]:
            if not (isinstance(join, list) and len(join) == 3 and all(isinstance(item, str) for item in join)):
                raise JunctionError(f"{path}: array {entry['name']}: a join must be [left pin, right pin, class], not {join!r}")
    return arrays


def subcircuit_ports(cdl_text, name):
    match = re.search(rf"^\.SUBCKT\s+{name}\s+([^\n]*)$", cdl_text, re.M | re.I)
    if not match:
        raise JunctionError(f"no .SUBCKT {name} in its schematic")
    return match.group(1).split()


def compose(entry, cdl_folder):
    """The array's schematic: both slices as instances, their pins tied as the junction table says."""
    left_text = Path(cdl_folder, f"{entry['left']}.cdl").read_text()
    right_text = Path(cdl_folder, f"{entry['right']}.cdl").read_text()
    left_ports = subcircuit_ports(left_text, entry["left"])
    right_ports = subcircuit_ports(right_text, entry["right"])
    left_nets = {pin: pin for pin in left_ports}
    right_nets = {pin: pin for pin in right_ports}
    joined_left, joined_right = set(), set()
    for left_pin, right_pin, _ in entry["joins"]:
        if left_pin not in left_ports or right_pin not in right_ports:
            raise JunctionError(f"{entry['name']}: join {left_pin} to {right_pin} names a pin that a slice lacks")
        net = left_pin if left_pin == right_pin else f"{left_pin}_{right_pin}_JOIN"
        left_nets[left_pin] = right_nets[right_pin] = net
        joined_left.add(left_pin)
        joined_right.add(right_pin)
    for pin in right_ports:
        if pin not in joined_right and pin in left_nets and pin not in joined_left:
            raise JunctionError(f"{entry['name']}: pin {pin} is free on both slices")
    ports = [left_nets[pin] for pin in left_ports if pin not in joined_left or left_nets[pin] == pin]
    ports += [right_nets[pin] for pin in right_ports if pin not in joined_right]
    ports = list(dict.fromkeys(ports))
    lines = [f"* {entry['name']}: composed from the junction table by zocal.arrays, never from the layout",
             f".SUBCKT {entry['name']} {' '.join(ports)}",
             f"XLEFT {' '.join(left_nets[pin] for pin in left_ports)} {entry['left']}",
             f"XRIGHT {' '.join(right_nets[pin] for pin in right_ports)} {entry['right']}",
             f".ENDS {entry['name']}", ""]
    bodies = [left_text] if entry["left"] == entry["right"] else [left_text, right_text]
    return "\n".join(lines) + "\n".join(bodies), ports


def edge_labels(cell_gds, name):
    """Labels of a slice's top cell: (text, x um, y um, layer, datatype)."""
    layout = db.Layout()
    layout.read(str(cell_gds))
    cell = layout.cell(name)
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, shape.dtext.x, shape.dtext.y, info.layer, info.datatype))
    return found, cell.dbbox().width()


def build(entry, gds_folder, ports):
    """The array's layout: the two slices abutted, unmirrored, with the array's own port labels."""
    layout = db.Layout()
    layout.dbu = 0.001
    left_path = Path(gds_folder, f"{entry['left']}.gds")
    right_path = Path(gds_folder, f"{entry['right']}.gds")
    for path in (left_path, right_path):
        if not path.exists():
            raise JunctionError(f"{entry['name']}: {path} is not built")
    layout.read(str(left_path))
    if entry["right"] != entry["left"]:
        layout.read(str(right_path))
    top = layout.create_cell(entry["name"])
    left_labels, left_width = edge_labels(left_path, entry["left"])
    right_labels, right_width = edge_labels(right_path, entry["right"])
    top.insert(db.CellInstArray(layout.cell(entry["left"]).cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(layout.cell(entry["right"]).cell_index(), db.Trans(draw.um(left_width), 0)))
    width = left_width + right_width
    joined_left = {join[0] for join in entry["joins"] if join[0] != join[1]}
    joined_right = {join[1] for join in entry["joins"] if join[0] != join[1]}
    placed = set()
    for text, x, y, number, datatype in left_labels:
        on_left = x < left_width / 2 or text in SUPPLIES
        if text in ports and text not in joined_left and on_left and text not in placed:
            _label(layout, top, text, x, y, number, datatype)
            placed.add(text)
    for text, x, y, number, datatype in right_labels:
        if text in ports and text not in joined_right and x > right_width / 2 and text not in placed:
            _label(layout, top, text, left_width + x, y, number, datatype)
            placed.add(text)
    missing = [port for port in ports if port not in placed]
    if missing:
        raise JunctionError(f"{entry['name']}: no edge label for ports {missing}")
    boundary = layout.layer(189, 4)
    top.shapes(boundary).insert(db.DBox(0, 0, width, template.load().height))
    return layout, top


def _label(layout, top, text, x, y, number, datatype):
    top.shapes(layout.layer(number, datatype)).insert(db.DText(text, x, y))


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    gds_folder, cdl_folder, out_gds, out_cdl = (Path(item) for item in argv[:4])
    table = Path(argv[4]) if len(argv) > 4 else JUNCTIONS
    try:
        entries = read_junctions(table)
        made = []
        for entry in entries:
            text, ports = compose(entry, cdl_folder)
            layout, top = build(entry, gds_folder, ports)
            made.append((entry["name"], text, layout, top))
    except (JunctionError, template.TemplateError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    out_gds.mkdir(parents=True, exist_ok=True)
    out_cdl.mkdir(parents=True, exist_ok=True)
    for name, text, layout, top in made:
        (out_cdl / f"{name}.cdl").write_text(text)
        options = db.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        layout.write(str(out_gds / f"{name}.gds"), options)
        print(f"wrote {out_gds / name}.gds and {out_cdl / name}.cdl")
    return 0


if __name__ == "__main__":
    sys.exit(main())
