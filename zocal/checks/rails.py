import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from zocal import template

ROOT = Path(__file__).resolve().parents[2]
SLICE = ROOT / "tech" / "slice.toml"
METAL = ROOT / "tech" / "metal.toml"


class RailInputError(ValueError):
    pass


@dataclass(frozen=True)
class Metal:
    source: str
    sheet: dict  # layer -> (minimum, typical, maximum) in mOhm/sq
    current: dict  # layer -> (limit in mA/um, wide_above in um)
    via: dict  # cut layer -> limit in mA per via


@dataclass(frozen=True)
class Row:
    layer: str
    case: str
    share: float
    density: float
    limit: float
    ok: bool


@dataclass(frozen=True)
class ViaRow:
    cut: str
    limit: float
    need: int
    drawn: int | None
    ok: bool | None


@dataclass(frozen=True)
class Report:
    rows: list
    worst: list
    vias: list
    ok: bool


# input parsing

def _read(path):
    try:
        return template.read_toml(path)
    except template.TemplateError as error:
        raise RailInputError(str(error)) from None


def _get(path, data, key):
    value = data
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise RailInputError(f"{path}: {key} is missing")
        value = value[part]
    return value


def _number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or math.isinf(value):
        raise RailInputError(f"{path}: {key} = {value!r} is not a positive number")
    return float(value)


def _table(path, data, key):
    value = _get(path, data, key)
    if not isinstance(value, dict) or not value:
        raise RailInputError(f"{path}: {key} is not a table of layers")
    return value


def _level(layer):
    match = re.fullmatch(r"Metal(\d+)", layer)
    if not match:
        raise RailInputError(f"rail layer {layer!r} is not a MetalN layer")
    return int(match.group(1))


def load_stack(path=SLICE):
    data = _read(path)
    stack = {"Metal1": _number(path, "rails.metal1_width", _get(path, data, "rails.metal1_width"))}
    layers = _get(path, data, "rails.strap_layers")
    if not isinstance(layers, list) or not all(isinstance(layer, str) for layer in layers):
        raise RailInputError(f"{path}: rails.strap_layers is not a list of layer names")
    width = _number(path, "rails.strap_width", _get(path, data, "rails.strap_width"))
    stack.update((layer, width) for layer in layers)
    return stack


def load_metal(path=METAL):
    data = _read(path)

    sheet = {}
    for layer in _table(path, data, "sheet"):
        key = f"sheet.{layer}"
        values = tuple(_number(path, f"{key}.{name}", _get(path, data, f"{key}.{name}"))
                       for name in ("minimum", "typical", "maximum"))
        if not values[0] <= values[1] <= values[2]:
            raise RailInputError(f"{path}: {key} must hold minimum <= typical <= maximum")
        sheet[layer] = values

    current = {}
    for layer in _table(path, data, "current"):
        key = f"current.{layer}"
        current[layer] = tuple(_number(path, f"{key}.{name}", _get(path, data, f"{key}.{name}"))
                               for name in ("limit", "wide_above"))

    via = {cut: _number(path, f"via.{cut}", value) for cut, value in _table(path, data, "via").items()}
    return Metal(str(path), sheet, current, via)


def parse_stack(text):
    stack = {}
    for item in text.split(","):
        layer, sep, width = (part.strip() for part in item.partition("="))
        if not sep or not layer:
            raise RailInputError(f"--stack: {item!r} is not LAYER=WIDTH")
        try:
            value = float(width)
        except ValueError:
            raise RailInputError(f"--stack: {layer} = {width!r} is not a number") from None
        stack[layer] = _number("--stack", layer, value)
    return stack


# current sharing

def sheet_cases(stack, metal):
    """Typical sheets, then each layer at its minimum with the others at their maximum (that layer's worst),
    then the bottom layer at its maximum with the others at their minimum."""
    layers = sorted(stack, key=_level)
    cases = {"typical": {layer: metal.sheet[layer][1] for layer in layers}}
    for low in layers:
        cases[f"{low} min"] = {layer: metal.sheet[layer][0 if layer == low else 2] for layer in layers}
    bottom = layers[0]
    cases[f"{bottom} max"] = {layer: metal.sheet[layer][2 if layer == bottom else 0] for layer in layers}
    return cases


def worst_rows(rows):
    worst = {}
    for row in rows:
        if row.layer not in worst or row.density > worst[row.layer].density:
            worst[row.layer] = row
    return list(worst.values())


def via_rows(stack, current_ma, metal, drawn=None, required=0):
    levels = sorted(_level(layer) for layer in stack)
    rows = []
    for cut in (f"Via{n}" for n in range(levels[0], levels[-1])):
        if cut not in metal.via:
            raise RailInputError(f"{metal.source}: via.{cut} is missing")
        limit = metal.via[cut]
        need = max(math.ceil(round(current_ma / limit, 9)), required)
        count = drawn.get(cut, 0) if isinstance(drawn, dict) else drawn
        rows.append(ViaRow(cut, limit, need, count, None if count is None else count >= need))
    return rows


def count_rail_vias(gds, cell_name, stack, slice_path=SLICE):
    """Vias drawn per cut layer inside each rail band of a slice; the smaller rail's count for each cut."""
    import klayout.db as db

    from zocal import pdk

    path = Path(gds)
    if not path.is_file():
        raise RailInputError(f"{path}: file not found")
    data = _read(slice_path)
    height = _number(slice_path, "slice.height", _get(slice_path, data, "slice.height"))
    band = _number(slice_path, "rails.strap_width", _get(slice_path, data, "rails.strap_width"))
    layout, cell = read_gds(path, cell_name, RailInputError)
    levels = sorted(_level(layer) for layer in stack)
    counts = {}
    for cut in (f"Via{n}" for n in range(levels[0], levels[-1])):
        try:
            number = pdk.layer(cut)
        except pdk.KitError as error:
            raise RailInputError(str(error)) from None
        index = layout.find_layer(*number)
        shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        centres = [box.center().to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in shapes.each())]
        bottom = sum(1 for point in centres if 0 <= point.y <= band)
        top = sum(1 for point in centres if height - band <= point.y <= height)
        counts[cut] = min(bottom, top)
    return counts


def read_gds(path, cell_name, error_class):
    """A GDS and its cell, or one line naming the file and what is wrong with it."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise error_class(f"{path}: file not found")
    if path.stat().st_size == 0:
        raise error_class(f"{path}: empty file, not a GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise error_class(f"{path}: not a readable GDS ({first_line(error)})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise error_class(f"{path}: no cell {cell_name}")
    return layout, cell


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def check_rails(stack, current_ma, metal, drawn_vias=None, required_vias=0):
    current_ma = _number("rail check", "current_ma", current_ma)
    if not stack:
        raise RailInputError("rail check: the stack holds no layers")
    for layer, width in stack.items():
        _number("rail stack", layer, width)
        for table in ("sheet", "current"):
            if layer not in getattr(metal, table):
                raise RailInputError(f"{metal.source}: {table}.{layer} is missing, needed by the rail stack")
        # the wide-line limit does not hold for narrow lines, so refuse them
        if width <= metal.current[layer][1]:
            raise RailInputError(f"{layer} width {width} um is not above {metal.current[layer][1]} um, "
                                 f"where current.{layer}.limit applies")
    for name, count in (("drawn_vias", drawn_vias), ("required_vias", required_vias)):
        values = count.values() if isinstance(count, dict) else [count]
        if count is not None and any(isinstance(item, bool) or not isinstance(item, int) or item < 0 for item in values):
            raise RailInputError(f"rail check: {name} = {count!r} is not a count")

    rows = []
    for case, sheet in sheet_cases(stack, metal).items():
        conductance = {layer: width / sheet[layer] for layer, width in stack.items()}
        total = sum(conductance.values())
        for layer, width in stack.items():
            share = conductance[layer] / total
            density = current_ma * share / width
            limit = metal.current[layer][0]
            rows.append(Row(layer, case, share, density, limit, density <= limit))

    worst = worst_rows(rows)
    vias = via_rows(stack, current_ma, metal, drawn_vias, required_vias)
    ok = all(row.ok for row in worst) and all(row.ok is not False for row in vias)
    return Report(rows, worst, vias, ok)


# command line

def format_report(report, stack, current_ma):
    lines = [f"rail current {current_ma:g} mA, worst case per layer",
             f"{'layer':8}{'width':>7}  {'case':12}{'share':>7}{'mA/um':>8}{'limit':>7}  result"]
    for row in report.worst:
        lines.append(f"{row.layer:8}{stack[row.layer]:7.2f}  {row.case:12}{row.share:7.1%}"
                     f"{row.density:8.3f}{row.limit:7.2f}  {'pass' if row.ok else 'FAIL'}")
    if report.vias:
        lines.append(f"{'cut':8}{'mA/via':>7}{'need':>6}{'drawn':>7}  result")
    for row in report.vias:
        drawn = "-" if row.drawn is None else str(row.drawn)
        result = "need only" if row.ok is None else "pass" if row.ok else "FAIL"
        lines.append(f"{row.cut:8}{row.limit:7.2f}{row.need:6d}{drawn:>7}  {result}")
    lines.append(f"rails: {'pass' if report.ok else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zocal.checks.rails",
                                     description="Split rail current among metal layers by conductance.")
    parser.add_argument("--slice", default=SLICE, help="slice template with the [rails] stack")
    parser.add_argument("--metal", default=METAL, help="metal sheet and current-density table")
    parser.add_argument("--current-ma", type=float, default=10.0, help="current at one fed end, mA")
    parser.add_argument("--stack", help="LAYER=WIDTH,... in um, used instead of the slice template")
    parser.add_argument("--vias-drawn", type=int, help="vias drawn per cut layer at the fed end")
    parser.add_argument("--vias-required", type=int, default=0, help="least via count per cut layer")
    parser.add_argument("--gds", help="count the vias drawn in both rails of this slice's GDS")
    parser.add_argument("--cell", help="top cell of --gds")
    args = parser.parse_args(argv)

    try:
        stack = parse_stack(args.stack) if args.stack else load_stack(args.slice)
        metal = load_metal(args.metal)
        drawn = args.vias_drawn
        if args.gds:
            if not args.cell:
                raise RailInputError("--gds needs --cell")
            drawn = count_rail_vias(args.gds, args.cell, stack, args.slice)
        report = check_rails(stack, args.current_ma, metal, drawn, args.vias_required)
    except RailInputError as error:
        print(f"rails: {error}", file=sys.stderr)
        return 2

    print(format_report(report, stack, args.current_ma))
    return 0 if report.ok else 1


if __name__ == "__main__":
    sys.exit(main())
