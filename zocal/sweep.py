import itertools
import sys
from pathlib import Path

import klayout.db as db

from zocal import layout as draw
from zocal import pcells, pdk, template

GRID = template.CASES / "sweep.toml"
NAME = "zc_sweep"
COLUMN = 40.0
ROW = 16.0


class SweepError(ValueError):
    pass


def points(path=GRID):
    """Every (primitive, parameters) of the grid, in file order."""
    data = template.read_toml(path)
    found = []
    for primitive in ("DiffPair", "LoadPair", "TailSource", "TapStrip"):
        if primitive not in data:
            raise SweepError(f"{path}: no grid for {primitive}")
        for grid in data[primitive]:
            keys = list(grid)
            if not keys or not all(isinstance(grid[key], list) and grid[key] for key in keys):
                raise SweepError(f"{path}: every {primitive} key takes a list of values")
            for values in itertools.product(*(grid[key] for key in keys)):
                params = dict(zip(keys, values))
                if primitive == "DiffPair":
                    nx = params["nx"]
                    params["spacing"] = round(pcells.shared_pitch(nx) if params["spacing"] == "shared" else
                                              pcells.ring_width(nx) + pcells.RING_GAP, 3)
                if primitive == "LoadPair" and params["spacing"] == "least":
                    params["spacing"] = pcells.least_load_spacing(params["device"], params["w"], params["l"])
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
    if primitive == "TailSource":
        size = f"w={params['w']:g}u l={params['l']:g}u m=1 b=0"
        nodes = [f"{tag}_E"] + [f"{tag}_M{unit}" for unit in range(1, params["units"])] + [f"{tag}_G"]
        lines = [f"X{tag}Q {tag}_C {tag}_B {tag}_E VEE npn13G2 Nx={params['nx']}"]
        lines += [f"X{tag}R{unit} {nodes[unit]} {nodes[unit + 1]} VEE rppd {size}" for unit in range(params["units"])]
        return lines
    return []


def build(grid=GRID):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NAME)
    paint = draw.Drawing(top)
    lines = [f"* {NAME}: every grid point of tests/cases/sweep.toml, written by zocal.sweep from the grid",
             f".SUBCKT {NAME} VEE"]
    columns = {}
    for index, (primitive, params) in enumerate(points(grid)):
        column = list(dict.fromkeys(name for name, _ in points(grid))).index(primitive)
        row = columns.get(primitive, 0)
        columns[primitive] = row + 1
        cell = pcells.variant(layout, primitive, params)
        height = 46.0 if primitive == "TapStrip" else ROW
        x, y = column * COLUMN, (row * height if primitive == "TapStrip" else row * ROW)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(draw.um(x), draw.um(y + 6.0))))
        lines += circuit(index, primitive, params)
    # one tap names the substrate for lvs
    tap = pcells.variant(layout, "TapStrip", {"length": 2.0, "width": 0.78, "vertical": True})
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(draw.um(-10.0), 0)))
    paint.label("VEE", "Metal1", -10.0 + 0.39, 1.0)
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
