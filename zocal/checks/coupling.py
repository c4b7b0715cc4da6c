"""Both layout rules of the plan's Speed section, judged on a cell's own views.

The second rule is judged on the netlist that `signoff extract` writes, which holds one capacitor for each two
nets that couple. Capacitors between the same two nets are summed. Every listed clock and switching net, and
every wire of every listed pair, is judged against every pair that it is not part of.

The first rule cannot be read from that netlist, because a capacitance does not say which tracks it comes from.
The direct coupling of each output pair is printed as a figure and not judged, and the rule is traced in the GDS
on Metal2 and Metal3 instead. Two wires are neighbours where their gap leaves no room for a third wire (a track on
Metal2, a lane on Metal3) at the least metal space. A neighbouring stretch shorter than one track pitch is a via
landing, not a run. On Metal2, the stretch next to the edge where both wires have their pins may reach the
keep-out plus half a lane and half a track, where the last lane meets its track. Metal1 and crossings between
layers are not judged.
"""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from zocal import pdk, template
from zocal.checks import nets as trace
from zocal.checks.rails import read_gds
from zocal.slice import LANE

# second rule: coupling to P and to N differs by at most this share of the larger, or both lie under the floor
SHARE = 0.20
FLOOR_FF = 0.5
KEYS = {"clocks", "switching", "pairs", "outputs"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class CouplingInputError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    clocks: tuple
    switching: tuple
    pairs: tuple
    outputs: tuple


@dataclass(frozen=True)
class Item:
    net: str
    pair: tuple
    to_p_ff: float
    to_n_ff: float
    ok: bool


@dataclass(frozen=True)
class Run:
    metal: str
    length_um: float
    x: float
    y: float


# case table

def table(name, folder=template.CASES):
    data = template.read_toml(Path(folder) / f"{name}.toml")
    path = Path(folder) / f"{name}.toml"
    entry = data.get("coupling")
    if not isinstance(entry, dict):
        raise CouplingInputError(f"{path}: no [coupling] table")
    unknown = sorted(set(entry) - KEYS)
    if unknown:
        raise CouplingInputError(f"{path}: [coupling] has unknown keys {', '.join(unknown)}")

    def names(key, required):
        value = entry.get(key, [] if not required else None)
        if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
            raise CouplingInputError(f"{path}: [coupling] {key} must be a list of net names")
        return tuple(value)

    def pairs(key, required):
        value = entry.get(key, [] if not required else None)
        if not isinstance(value, list) or (required and not value):
            raise CouplingInputError(f"{path}: [coupling] {key} must be a list of [P, N] net pairs")
        for item in value:
            if not (isinstance(item, list) and len(item) == 2 and all(isinstance(net, str) and net for net in item)
                    and item[0] != item[1]):
                raise CouplingInputError(f"{path}: [coupling] {key} holds {item!r}, not a pair of two net names")
        return tuple(tuple(item) for item in value)

    found = Table(clocks=names("clocks", True), switching=names("switching", False), pairs=pairs("pairs", True),
                  outputs=pairs("outputs", False))
    for pair in found.outputs:
        if pair not in found.pairs:
            raise CouplingInputError(f"{path}: output pair {list(pair)} is not among the pairs")
    return found


def listed(folder=template.CASES):
    """Cells whose case table has a [coupling] table."""
    cells = []
    for path in sorted(Path(folder).glob("*.toml")):
        data = template.read_toml(path)
        if "coupling" in data:
            cells.append(path.stem)
    return cells


# extracted netlist

def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise CouplingInputError(f"{where}: {text!r} is not a capacitance")
    number = float(match.group(1))
    return number * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def couplings(path, cell):
    """Summed capacitance in F between each two nets of the cell's subcircuit, keyed by a frozenset of lower-case
    names, and the set of every net that the subcircuit names."""
    path = Path(path)
    if not path.is_file():
        raise CouplingInputError(f"{path}: no extracted netlist (run signoff extract first)")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingInputError(f"{path}: cannot be read ({error})") from None
    found, nets = {}, set()
    inside, seen, last = False, False, None
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if inside:
                raise CouplingInputError(f"{where}: .subckt inside another subcircuit")
            inside = len(fields) > 1 and fields[1] == cell
            if inside:
                if seen:
                    raise CouplingInputError(f"{where}: a second subcircuit {cell}")
                seen = True
                nets.update(name.lower() for name in fields[2:])
            last = None
            continue
        if head == ".ends":
            inside, last = False, None
            continue
        if not inside:
            continue
        if head.startswith("+"):
            if last != "x":
                raise CouplingInputError(f"{where}: continuation line after no device line: {line.strip()!r}")
            continue
        if head.startswith("x"):
            last = "x"
            continue
        if head[0] in "cr" and len(fields) in (4, 5):
            size = value(fields[3], where)
            if head[0] == "c":
                if size < 0:
                    raise CouplingInputError(f"{where}: negative capacitance {fields[3]}")
                key = frozenset((fields[1].lower(), fields[2].lower()))
                if len(key) == 2:
                    found[key] = found.get(key, 0.0) + size
            nets.update((fields[1].lower(), fields[2].lower()))
            last = head[0]
            continue
        raise CouplingInputError(f"{where}: line not understood: {line.strip()!r}")
    if not seen:
        raise CouplingInputError(f"{path}: no subcircuit {cell}")
    if inside:
        raise CouplingInputError(f"{path}: subcircuit {cell} has no .ends")
    if not found:
        raise CouplingInputError(f"{path}: no coupling capacitor in {cell}, so nothing can be judged")
    return found, nets


def between(found, first, second):
    return found.get(frozenset((first.lower(), second.lower())), 0.0) * 1e15


def balanced(to_p_ff, to_n_ff):
    larger, smaller = max(to_p_ff, to_n_ff), min(to_p_ff, to_n_ff)
    return larger < FLOOR_FF or larger - smaller <= SHARE * larger


def judge(found, nets, entry):
    """Every switching net against every pair it is not part of."""
    wanted = set(entry.clocks) | set(entry.switching) | {net for pair in entry.pairs for net in pair}
    missing = sorted(net for net in wanted if net.lower() not in nets)
    if missing:
        raise CouplingInputError(f"nets {', '.join(missing)} are not in the extracted netlist")
    switching = list(dict.fromkeys([*entry.clocks, *entry.switching, *[net for pair in entry.pairs for net in pair]]))
    items = []
    for net in switching:
        for pair in entry.pairs:
            if net in pair:
                continue
            to_p, to_n = between(found, net, pair[0]), between(found, net, pair[1])
            items.append(Item(net, pair, to_p, to_n, balanced(to_p, to_n)))
    return items


# first rule in the GDS

def neighbour_gap(metal, t):
    """Widest gap at which two wires are still neighbours: no third wire fits between at the least space."""
    wire = t.track_width if metal == "Metal2" else LANE
    return 2 * pdk.rule("Mn_b") + wire


def edge_window(t):
    return t.keepout + LANE / 2 + t.track_width / 2


def neighbour_runs(gds, cell_name, pair, t):
    """Stretches where the two wires of pair run as neighbours on Metal2 or Metal3, outside the edge stretch."""
    try:
        l2n, layers, labels = trace.connectivity(gds, cell_name)
    except trace.NetInputError as error:
        raise CouplingInputError(str(error)) from None
    layout, cell = read_gds(gds, cell_name, CouplingInputError)
    dbu = layout.dbu
    width = cell.dbbox().right
    found, sides = {}, {}
    for name in pair:
        spots = [(metal, x, y) for label, metal, x, y in labels if label == name]
        if not spots:
            raise CouplingInputError(f"{gds}: no pin label {name} in {cell_name}")
        metal, x, y = spots[0]
        net = l2n.probe_net(layers[metal], db.DPoint(x, y))
        if net is None:
            raise CouplingInputError(f"{gds}: pin label {name} lies on no {metal}")
        found[name] = net
        sides[name] = {"left" if x < width / 2 else "right" for _, x, _ in spots}
    shared = sides[pair[0]] & sides[pair[1]]
    window = edge_window(t)
    runs = []
    for metal in ("Metal2", "Metal3"):
        first = l2n.shapes_of_net(found[pair[0]], layers[metal], True)
        second = l2n.shapes_of_net(found[pair[1]], layers[metal], True)
        gap = int(round(neighbour_gap(metal, t) / dbu))
        pairs = first.separation_check(second, gap, False, db.Metrics.Projection, None, None)
        for edges in pairs.each():
            box = edges.bbox().to_dtype(dbu)
            length = min(edges.first.length(), edges.second.length()) * dbu
            if length < t.pitch - 1e-6:
                continue
            edge = metal == "Metal2"
            if edge and "left" in shared and box.right <= window + 1e-6:
                continue
            if edge and "right" in shared and box.left >= width - window - 1e-6:
                continue
            runs.append(Run(metal, round(length, 3), round(box.center().x, 3), round(box.center().y, 3)))
    return runs


# command line

def check_cell(name, netlist, gds, folder=template.CASES, out=print):
    entry = table(name, folder)
    found, nets = couplings(netlist, name)
    items = judge(found, nets, entry)
    failed = 0
    for item in items:
        mark = "ok" if item.ok else "FAIL"
        failed += not item.ok
        out(f"  {mark:4} {item.net} to {item.pair[0]} {item.to_p_ff:.3f} fF, to {item.pair[1]} {item.to_n_ff:.3f} fF")
    t = template.load()
    for pair in entry.outputs:
        out(f"  figure {pair[0]} to {pair[1]} {between(found, *pair):.3f} fF")
        runs = neighbour_runs(gds, name, pair, t)
        for run in runs:
            out(f"  FAIL {pair[0]} and {pair[1]} are neighbours on {run.metal} for {run.length_um:g} um "
                f"near ({run.x:g}, {run.y:g})")
        if not runs:
            out(f"  ok   {pair[0]} and {pair[1]} share no neighbouring track or lane outside the edge stretch")
        failed += len(runs)
    return failed


def open_rows(path):
    """Rows of the open list keyed coupling:CELL, as {cell: reason}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CouplingInputError(f"{path}: cannot be read ({error.strerror})") from None
    held = {}
    for line in lines:
        words = line.split(None, 1)
        if not words or not words[0].startswith("coupling:"):
            continue
        cell = words[0].split(":", 1)[1]
        if not cell or len(words) < 2:
            raise CouplingInputError(f"{path}: the row {words[0]} needs a cell and a reason")
        held[cell] = words[1].strip()
    return held


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zocal.checks.coupling")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--all", action="store_true", help="every cell whose case table has a [coupling] table")
    parser.add_argument("--list", action="store_true", help="print those cells and stop")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--cases", default=str(template.CASES))
    parser.add_argument("--pending", help="the open list; a row coupling:CELL holds that cell's misses open")
    args = parser.parse_args(argv)
    try:
        if args.list:
            print(" ".join(listed(args.cases)))
            return 0
        cells = list(args.cells) + (listed(args.cases) if args.all else [])
        if not cells:
            raise CouplingInputError("no cell to check (name cells, or --all with a [coupling] table somewhere)")
        held = open_rows(args.pending) if args.pending else {}
        failed = 0
        for name in dict.fromkeys(cells):
            print(f"coupling of {name}:")
            count = check_cell(name, Path(args.netlists) / f"{name}.spice", Path(args.gds) / f"{name}.gds",
                               args.cases)
            if count and name in held:
                print(f"coupling of {name}: OPEN, {count} misses held by the pending row ({held[name]})")
            elif name in held:
                print(f"coupling of {name}: pass, but the pending row coupling:{name} holds nothing and must go")
                failed += 1
            else:
                print(f"coupling of {name}: {'FAIL' if count else 'pass'}")
                failed += count
        for name in sorted(set(held) - set(cells)):
            print(f"coupling: the pending row coupling:{name} names a cell that was not checked")
            failed += 1
    except (CouplingInputError, template.TemplateError, pdk.KitError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
