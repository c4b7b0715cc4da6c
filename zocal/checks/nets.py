import sys

import klayout.db as db

from zocal import pdk
from zocal.checks.rails import read_gds

STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]


class NetInputError(ValueError):
    pass


def _layout(gds, cell_name):
    return read_gds(gds, cell_name, NetInputError)


def connectivity(gds, cell_name):
    """Metal1 to Metal5 and their vias of a layout, connected as drawn, with the top cell's pin labels."""
    layout, cell = _layout(gds, cell_name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in STACK:
        index = layout.find_layer(*pdk.layer(name))
        layers[name] = l2n.make_layer(index if index is not None else layout.layer(), name)
    for name in STACK:
        l2n.connect(layers[name])
    for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    labels = []
    for metal in STACK[0::2]:
        index = layout.find_layer(*pdk.layer(metal, "pin"))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text_string, metal, shape.dtext.x, shape.dtext.y))
    l2n.extract_netlist()
    return l2n, layers, labels


def net_at(l2n, layers, metal, x, y):
    net = l2n.probe_net(layers[metal], db.DPoint(x, y))
    return None if net is None else net.cluster_id


def check(gds, cell_name, joined=()):
    """Every label's net holds no label of another name, same-named labels share one net, and each
    (name, metal, x, y) in joined lies on the net of that name. Returns a list of faults."""
    l2n, layers, labels = connectivity(gds, cell_name)
    if not labels:
        raise NetInputError(f"{gds}: {cell_name} has no pin labels")
    owner = {}
    faults = []
    for name, metal, x, y in labels:
        net = net_at(l2n, layers, metal, x, y)
        if net is None:
            faults.append(f"label {name} at ({x:g}, {y:g}) lies on no {metal}")
            continue
        other = owner.setdefault(net, name)
        if other != name:
            faults.append(f"labels {other} and {name} are shorted")
    nets = {}
    for net, name in owner.items():
        nets.setdefault(name, set()).add(net)
    for name, found in nets.items():
        if len(found) > 1:
            faults.append(f"the labels named {name} lie on {len(found)} separate nets")
    for name, metal, x, y in joined:
        if name not in nets:
            raise NetInputError(f"{gds}: no label named {name} to join ({x:g}, {y:g}) to")
        net = net_at(l2n, layers, metal, x, y)
        if net not in nets[name]:
            faults.append(f"the {metal} at ({x:g}, {y:g}) is not on {name}")
    return faults


def guard_points(gds, cell_name):
    """Both VEE guard tracks, probed in the middle of the slice."""
    from zocal import template

    layout, cell = _layout(gds, cell_name)
    t = template.load()
    x = cell.dbbox().center().x
    return [("VEE", t.track_layer, x, t.track(name)) for name in ("VEE_LOW", "VEE_HIGH")]


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) < 2:
        print("usage: python -m zocal.checks.nets GDS CELL [--guards] [NAME:METAL:X:Y ...]", file=sys.stderr)
        return 2
    try:
        joined = guard_points(argv[0], argv[1]) if "--guards" in argv[2:] else []
        for item in (item for item in argv[2:] if item != "--guards"):
            parts = item.split(":")
            if len(parts) != 4:
                raise NetInputError(f"{item!r} is not NAME:METAL:X:Y")
            joined.append((parts[0], parts[1], float(parts[2]), float(parts[3])))
        faults = check(argv[0], argv[1], joined)
    except (NetInputError, ValueError, pdk.KitError) as error:
        print(f"nets: {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(f"nets: {fault}")
    print(f"nets of {argv[1]}: {'FAIL' if faults else 'pass'}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
