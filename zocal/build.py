import argparse
import importlib
import sys
from pathlib import Path

from zocal import pdk, template

CELLS = ["zc_latch_x1", "zc_dff_x1", "zc_slice_empty", "zc_buf_x1", "zc_div2_x1", "zc_bias"]


def gds(names, folder, template_path=template.SLICE_FILE, cases=template.CASES):
    """Build every cell first and write only when all of them built."""
    template.load(template_path)
    built = []
    for name in names:
        if name not in CELLS:
            raise template.TemplateError(f"no generator for a cell named {name}")
        module = importlib.import_module(f"zocal.cells.{name}")
        built.append((name, module.build(template.case(name, cases, module.REQUIRED), template_path)))
    return [cell.write(Path(folder) / f"{name}.gds") for name, cell in built]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zocal.build")
    parser.add_argument("what", choices=["gds"])
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--template", default=str(template.SLICE_FILE))
    parser.add_argument("--cases", default=str(template.CASES))
    args = parser.parse_args(argv)
    try:
        for path in gds(args.cells, args.out, Path(args.template), Path(args.cases)):
            print(f"wrote {path}")
    except (pdk.KitError, template.TemplateError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
