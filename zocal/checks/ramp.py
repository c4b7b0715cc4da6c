import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from zocal.checks import hbt
from zocal.checks.hbt import DECK, FIGURES, LIMITS, NETLIST, WAVES, HbtInputError

SUPPLY = "vcc"
# the bottom of the supply window
SETTLED_V = 3.135
# wrdata writes the PWL end value to about 1e-15, so a supply that ends exactly on the level still reaches it
LEVEL_SLACK_V = 1e-9
SETTLED_FIGURE = "vbc_forward_max_v"
RAMP_FIGURE = "vbc_forward_ramp_max_v"


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    whole: hbt.Report
    settled: hbt.Report


@dataclass(frozen=True)
class Worst:
    figure: str
    value: float
    instance: str
    device: str
    time: float
    limit: float | None

    @property
    def ok(self):
        return self.limit is None or self.value <= self.limit


@dataclass(frozen=True)
class Report:
    instances: list
    worst: list
    settled_at: float
    level: float
    points: int

    @property
    def ok(self):
        return all(worst.ok for worst in self.worst)


# reading

def defined_cells(netlist):
    names = []
    for line in hbt.logical_lines(netlist):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            names.append(words[1].lower())
    if not names:
        raise HbtInputError(f"{netlist}: no .subckt")
    return names


def deck_instances(deck, cells):
    """(instance, cell) for each line of the deck that places one of the cells, in the deck's order."""
    found = []
    for line in hbt.logical_lines(deck):
        name, nodes, model, _ = hbt.split_instance(line)
        if name.lower().startswith("x") and nodes and model in cells:
            found.append((name.lower(), model))
    if not found:
        raise HbtInputError(f"{deck}: places none of the cells {', '.join(cells)}")
    return found


def settle_index(waves, supply, level):
    values = waves.column(supply, "the supply")
    for index, value in enumerate(values):
        if value >= level - LEVEL_SLACK_V:
            return index
    raise HbtInputError(f"{waves.path}: {supply} never reaches {level} V (highest {max(values):.4f} V)")


def window(series, start):
    return {name: hbt.Series(*(values[start:] for values in (item.vc, item.vb, item.ve, item.ic, item.ie)))
            for name, item in series.items()}


# judging

def judge_instance(folder, waves, instance, cell, own_tails, limits, start):
    netlist = folder / NETLIST
    ports, _ = hbt.subcircuit(netlist, cell)
    devices = hbt.hbts(netlist, cell)
    mapping = hbt.port_map(folder / DECK, instance, cell, ports)
    # a cell without tails, such as the bias reference, has each HBT judged on its own at every point
    tails = [device.name for device in devices] if cell in own_tails else None
    series = hbt.terminals(devices, waves, mapping, instance)
    whole = hbt.judge(devices, series, waves.time, tails, limits)
    settled = hbt.judge(devices, window(series, start), waves.time[start:], tails, limits)
    return Instance(instance, cell, whole, settled)


def worst_of(instances, figure, limit, settled):
    found = None
    for item in instances:
        report = item.settled if settled else item.whole
        peak = next(verdict.worst for verdict in report.verdicts if verdict.figure == figure)
        if found is None or peak.value > found.value:
            found = Worst(figure, peak.value, item.name, peak.device, peak.time, limit)
    return found


def check_folder(folder, instances=None, own_tails=(), supply=SUPPLY, level=SETTLED_V, limits_path=LIMITS):
    """Judge every HBT of each named instance (default: every cell the deck places) over the whole run, and forward
    V_BC only from the moment the supply reaches level."""
    folder = Path(folder)
    limits = hbt.read_limits(limits_path)
    cells = defined_cells(folder / NETLIST)
    placed = deck_instances(folder / DECK, cells)
    if instances:
        known = dict(placed)
        missing = [name for name in instances if name.lower() not in known]
        if missing:
            raise HbtInputError(f"{folder / DECK}: no instance {', '.join(missing)} of a cell in {NETLIST}")
        placed = [(name.lower(), known[name.lower()]) for name in instances]
    own_tails = {cell.lower() for cell in own_tails}
    unknown = own_tails - set(cells)
    if unknown:
        raise HbtInputError(f"{folder / NETLIST}: no .subckt {', '.join(sorted(unknown))}")
    waves = hbt.read_waves(folder / WAVES)
    start = settle_index(waves, supply.lower(), level)
    judged = [judge_instance(folder, waves, name, cell, own_tails, limits, start) for name, cell in placed]
    worst = [worst_of(judged, figure, limits[figure], figure == SETTLED_FIGURE) for figure in FIGURES]
    worst.append(worst_of(judged, SETTLED_FIGURE, None, False))
    return Report(judged, worst, waves.time[start], level, len(waves.time))


# report

def show(report, heading):
    lines = [f"{heading}: {len(report.instances)} instances, {report.points} points; forward V_BC judged from "
             f"{report.settled_at * 1e9:.2f} ns, when the supply reaches {report.level} V",
             "instance cell           device  Nx" + "".join(f"{FIGURES[figure][2]:>11}" for figure in FIGURES)
             + f"{'ramp V_BC':>11}"]
    for item in report.instances:
        for device in item.whole.devices:
            whole, settled = item.whole.peaks[device.name], item.settled.peaks[device.name]
            values = [settled[figure] if figure == SETTLED_FIGURE else whole[figure] for figure in FIGURES]
            values.append(whole[SETTLED_FIGURE])
            cells = ["-" if peak is None else f"{peak.value:.4f}" for peak in values]
            lines.append(f"{item.name:<8} {item.cell:<14} {device.name:<7}{device.nx:>3}"
                         + "".join(f"{cell:>11}" for cell in cells))
    for worst in report.worst:
        label, unit, _ = FIGURES[worst.figure]
        if worst.figure == SETTLED_FIGURE and worst.limit is None:
            label = f"{label} over the whole ramp"
        bound = "no limit" if worst.limit is None else f"limit {worst.limit:.2f} {unit}: {'pass' if worst.ok else 'FAIL'}"
        lines.append(f"{label} {worst.value:.4f} {unit} at {worst.instance}.{worst.device}, "
                     f"{worst.time * 1e9:.3f} ns, {bound}")
    for worst in report.worst:
        name = RAMP_FIGURE if worst.limit is None else worst.figure
        lines.append(f"{name} = {worst.value:.5f}")
    lines.append(f"hbt limits over the ramp: {'pass' if report.ok else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zocal.checks.ramp")
    parser.add_argument("folders", nargs="*")
    parser.add_argument("--instance", action="append", help="an instance to judge, once for each (default: every "
                        "instance of a cell that the run's netlist defines)")
    parser.add_argument("--own-tails", action="append", default=[], metavar="CELL",
                        help="a cell whose every HBT is judged on its own, as its own tail")
    parser.add_argument("--supply", default=SUPPLY)
    parser.add_argument("--settled", type=float, default=SETTLED_V, help="supply level from which forward V_BC "
                        "is judged (V)")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--post", action="store_true")
    args = parser.parse_args(argv)
    return hbt.run_folders("ramp", args.folders, args.post,
                           lambda folder: check_folder(folder, args.instance, args.own_tails, args.supply,
                                                       args.settled, args.limits),
                           lambda report, folder: show(report, f"ramp in {folder}"))


if __name__ == "__main__":
    sys.exit(main())
