import itertools
import sys
from pathlib import Path

import klayout.db as db

from zocal import layout as draw
from zocal import pcells, pdk, template

GRID = template.CASES / "sweep.toml"
NAME = "zc_sweep"
PRIMITIVES = ("DiffPair", "LoadPair", "TailSource", "EmitterFollower", "TapStrip", "EndCap")
# clear space between points on the sheet
GAP = 6.0
# the sheet's one substrate label sits on its own tap left of the first column
SUBSTRATE_TAP = {"length": 2.0, "width": 0.78, "vertical": True}
SUBSTRATE_X = -10.0


class SweepError(ValueError):
    pass


def pair_spacing(nx, value, path):
    if value in ("shared", "clear") and (isinstance(nx, bool) or not isinstance(nx, int)):
        raise SweepError(f"{path}: DiffPair spacing {value!r} needs a whole nx, not {nx!r}")
    if value == "shared":
        return round(pcells.shared_pitch(nx), 3)
    if value == "clear":
        return round(pcells.ring_width(nx) + pcells.RING_GAP, 3)
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return value
    raise SweepError(f"{path}: DiffPair spacing must be a number, 'shared' or 'clear', not {value!r}")


def load_spacing(params, path):
    value = params["spacing"]
    if value == "least":
        return pcells.least_load_spacing(params["device"], params["w"], params["l"])
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return value
    raise SweepError(f"{path}: LoadPair spacing must be a number or 'least', not {value!r}")


def points(path=GRID):
    """Every (primitive, parameters) of the grid, primitives in PRIMITIVES order and each grid in file order."""
    data = template.read_toml(path)
    unknown = sorted(set(data) - set(PRIMITIVES))
    if unknown:
        raise SweepError(f"{path}: {unknown[0]} is not a swept primitive")
    found = []
    for primitive in PRIMITIVES:
        if primitive not in data:
            raise SweepError(f"{path}: no grid for {primitive}")
        grids = data[primitive]
        if not isinstance(grids, list) or not all(isinstance(grid, dict) for grid in grids):
            raise SweepError(f"{path}: {primitive} must be written as [[{primitive}]] tables")
        for grid in grids:
            keys = list(grid)
            if not keys or not all(isinstance(grid[key], list) and grid[key] for key in keys):
                raise SweepError(f"{path}: every {primitive} key takes a list of values")
            for values in itertools.product(*(grid[key] for key in keys)):
                params = pcells.complete(primitive, dict(zip(keys, values)))
                if primitive == "DiffPair":
                    params["spacing"] = pair_spacing(params["nx"], params["spacing"], path)
                if primitive == "LoadPair":
                    params["spacing"] = load_spacing(params, path)
                found.append((primitive, params))
    return found


def circuit(index, primitive, params):
    """Schematic lines of one grid point, from its parameters alone."""
    tag = f"P{index}"
    if primitive == "DiffPair":
        return [f"X{tag}A {tag}_C1 {tag}_B1 {tag}_E VEE npn13G2 Nx={params['nx']}",
                f"X{tag}B {tag}_C2 {tag}_B2 {tag}_E VEE npn13G2 Nx={params['nx']}"]
    if primitive == "LoadPair":
        size = f"w={params['w']:g}u l={params['l']:g}u m=1 b=0"
        return [f"X{tag}A {tag}_A1 {tag}_A2 VEE {params['device']} {size}",
                f"X{tag}B {tag}_B1 {tag}_B2 VEE {params['device']} {size}"]
    if primitive in ("TailSource", "EmitterFollower"):
        size = f"w={params['w']:g}u l={params['l']:g}u m=1 b=0"
        units = params["units"] if primitive == "TailSource" else 1
        nodes = [f"{tag}_E"] + [f"{tag}_M{unit}" for unit in range(1, units)] + [f"{tag}_G"]
        lines = [f"X{tag}Q {tag}_C {tag}_B {tag}_E VEE npn13G2 Nx={params['nx']}"]
        lines += [f"X{tag}R{unit} {nodes[unit]} {nodes[unit + 1]} VEE rppd {size}" for unit in range(units)]
        return lines
    # a tap strip or an end cap holds only ptap1, which lvs reads as a wire to VEE
    return []


def build(grid=GRID):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NAME)
    paint = draw.Drawing(top)
    lines = [f"* {NAME}: every grid point of tests/cases/sweep.toml, written by zocal.sweep from the grid",
             f".SUBCKT {NAME} VEE"]

    # one column a primitive, each point above the last
    gap = draw.um(GAP)
    column_x, column_right, row_y = 0, 0, 0
    current = None
    for index, (primitive, params) in enumerate(points(grid)):
        cell = pcells.variant(layout, primitive, params)
        outline = cell.bbox()
        if primitive != current:
            column_x = column_right + gap if current else 0
            row_y, current = 0, primitive
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(column_x - outline.left, row_y - outline.bottom)))
        row_y += outline.height() + gap
        column_right = max(column_right, column_x + outline.width())
        lines += circuit(index, primitive, params)

    # substrate label for lvs
    tap = pcells.variant(layout, "TapStrip", SUBSTRATE_TAP)
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(draw.um(SUBSTRATE_X), 0)))
    paint.label("VEE", "Metal1", SUBSTRATE_X + SUBSTRATE_TAP["width"] / 2, SUBSTRATE_TAP["length"] / 2)

    draw.make_static(layout)
    lines += [f".ENDS {NAME}", ""]
    return layout, top, "\n".join(lines)


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if len(argv) not in (2, 3):
        print("usage: python -m zocal.sweep GDS_FOLDER CDL_FOLDER [GRID_TOML]", file=sys.stderr)
        return 2
    out_gds, out_cdl = Path(argv[0]), Path(argv[1])
    try:
        layout, top, text = build(Path(argv[2]) if len(argv) > 2 else GRID)
    except (SweepError, template.TemplateError, pcells.ParameterError, draw.VariantError, pdk.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    out_gds.mkdir(parents=True, exist_ok=True)
    out_cdl.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(out_gds / f"{NAME}.gds"), options)
    (out_cdl / f"{NAME}.cdl").write_text(text)
    print(f"wrote {out_gds / NAME}.gds and {out_cdl / NAME}.cdl")
    return 0


if __name__ == "__main__":
    sys.exit(main())
