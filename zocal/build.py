import argparse
import importlib
import sys
from pathlib import Path

from zocal import pdk, template

CELLS = ["zc_latch_x1"]


def gds(names, folder):
    written = []
    for name in names:
        module = importlib.import_module(f"zocal.cells.{name}")
        cell = module.build()
        written.append(cell.write(Path(folder) / f"{name}.gds"))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zocal.build")
    parser.add_argument("what", choices=["gds"])
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    try:
        for path in gds(args.cells, args.out):
            print(f"wrote {path}")
    except (pdk.KitError, template.TemplateError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
