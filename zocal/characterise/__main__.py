import argparse
import json
import sys
from pathlib import Path

from zocal.characterise import config, measure
from zocal.characterise.deck import DeckError
from zocal.characterise.runner import RunError, Runner


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zocal.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", nargs="*", default=None)
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--config", default=str(config.CELLS_CONFIG))
    parser.add_argument("--setup", default=str(config.SETUP))
    args = parser.parse_args(argv)
    try:
        setup = config.setup(Path(args.setup), Path(args.config))
        corners = config.corners(Path(args.config))
        if args.corners:
            unknown = set(args.corners) - {corner.name for corner in corners}
            if unknown:
                raise config.ConfigError(f"no corner named {', '.join(sorted(unknown))}")
            corners = [corner for corner in corners if corner.name in args.corners]
        for name in args.cells:
            cell = config.cell(name, Path(args.config))
            netlist = Path(args.netlists).resolve() / f"{name}.spice"
            if not netlist.is_file():
                raise config.ConfigError(f"{netlist}: no extracted netlist (run signoff extract first)")
            for corner in corners:
                runner = Runner(Path(args.out) / name / corner.name, args.jobs)
                result = measure.characterise(cell, corner, setup, runner, netlist)
                path = Path(args.out) / name / f"{corner.name}.json"
                path.write_text(json.dumps(result, indent=1) + "\n")
                print(f"wrote {path}")
    except (config.ConfigError, DeckError, RunError, measure.MeasureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
