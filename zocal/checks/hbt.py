import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from zocal import template

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "tech/hbt_limits.toml"
WAVES = "waves.dat"
NETLIST = "cells.spice"
DECK = "run.sp"
CELL = "zc_latch_x1"
INSTANCE = "xdut"
TAIL = "xqt"
# a tail source is an HBT whose base sits on this port
BIAS_PORT = "vbias"
# an emitter follower is an HBT whose collector sits on this port, with no tail under it
SUPPLY_PORT = "vcc"
MODEL = "npn13g2"
# the VBIC transistor inside the kit's npn13G2 subcircuit
INNER = "qnpn13g2"

FIGURES = {
    "vce_max_v": ("V_CE", "V", "V_CE"),
    "vcb_reverse_max_v": ("reverse V_CB", "V", "V_CB rev"),
    "veb_reverse_max_v": ("reverse V_EB", "V", "V_EB rev"),
    "vbc_forward_max_v": ("forward V_BC", "V", "V_BC fwd"),
    "ic_per_emitter_ma": ("I_C per emitter", "mA", "I_C/Nx mA"),
}
SHARE = "vbc_tail_share"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class HbtInputError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    collector: str
    base: str
    emitter: str
    nx: int


@dataclass(frozen=True)
class Series:
    vc: list
    vb: list
    ve: list
    ic: list
    ie: list


@dataclass(frozen=True)
class Peak:
    value: float
    device: str
    time: float


@dataclass(frozen=True)
class Verdict:
    figure: str
    worst: Peak
    limit: float
    ok: bool


@dataclass(frozen=True)
class Report:
    devices: list
    peaks: dict
    verdicts: list
    points: int
    span: tuple

    @property
    def ok(self):
        return all(verdict.ok for verdict in self.verdicts)


@dataclass(frozen=True)
class Waves:
    path: Path
    time: list
    columns: dict

    def column(self, name, what):
        if name not in self.columns:
            raise HbtInputError(f"{self.path}: no column {name} ({what})")
        return self.columns[name]

    def voltage(self, node, what):
        if node in ("0", "gnd"):
            return [0.0] * len(self.time)
        return self.column(node, what)


# reading

def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise HbtInputError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def logical_lines(path):
    path = Path(path)
    if not path.is_file():
        raise HbtInputError(f"{path}: file not found")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise HbtInputError(f"{path}: a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_instance(line):
    words = line.split()
    positional = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    if not positional:
        return "", [], "", params
    return positional[0], positional[1:-1], positional[-1].lower(), params


def subcircuit(path, cell):
    """Ports and instance lines of the first definition of cell in a netlist."""
    ports, body, inside = None, [], False
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower() and ports is None:
            ports, inside = [word.lower() for word in words[2:] if "=" not in word], True
        elif keyword == ".ends" and inside:
            return ports, body
        elif inside and keyword.startswith("x"):
            body.append(line)
    if ports is None:
        raise HbtInputError(f"{path}: no .subckt {cell}")
    raise HbtInputError(f"{path}: .subckt {cell} has no .ends")


def instances_of(path, cell, model):
    """Name, nodes and parameters of each instance of model in the first definition of cell."""
    _, body = subcircuit(path, cell)
    for line in body:
        name, nodes, kind, params = split_instance(line)
        if kind == model:
            yield name, nodes, params


def hbts(path, cell=CELL):
    found = []
    for name, nodes, params in instances_of(path, cell, MODEL):
        if len(nodes) != 4:
            raise HbtInputError(f"{path}: {name} has {len(nodes)} nodes, not collector, base, emitter and substrate")
        nx = spice_number(params.get("nx", "1"), f"{path}: {name} nx")
        if nx != int(nx) or nx < 1:
            raise HbtInputError(f"{path}: {name} has nx={params['nx']}, not a whole number of emitters")
        found.append(Device(name, nodes[0].lower(), nodes[1].lower(), nodes[2].lower(), int(nx)))
    if not found:
        raise HbtInputError(f"{path}: .subckt {cell} holds no {MODEL}")
    return found


def deck_cell(deck, instance):
    """The cell that the deck places as instance."""
    for line in logical_lines(deck):
        name, nodes, model, _ = split_instance(line)
        if name.lower() == instance and nodes:
            return model
    raise HbtInputError(f"{deck}: no instance {instance}")


def cell_under_test(folder, cell, instance):
    """The named cell, or by default the one that the deck in the run folder places as instance."""
    return cell or deck_cell(Path(folder) / DECK, instance.lower())


def port_map(deck, instance, cell, ports):
    """{port: top-level node} from the deck line that places the cell as instance."""
    for line in logical_lines(deck):
        name, nodes, model, _ = split_instance(line)
        if name.lower() != instance or model != cell.lower():
            continue
        if len(nodes) != len(ports):
            raise HbtInputError(f"{deck}: {instance} has {len(nodes)} nodes, {cell} has {len(ports)} ports")
        return {port: node.lower() for port, node in zip(ports, nodes)}
    raise HbtInputError(f"{deck}: no instance {instance} of {cell}")


def node_name(node, ports, instance):
    return ports.get(node, f"{instance}.{node}")


def column_name(text):
    text = text.lower()
    match = re.fullmatch(r"v\((.+)\)", text)
    return match[1] if match else text


def read_waves(path):
    """Columns of an ngspice wrdata file with wr_vecnames; a repeated time column must repeat the first."""
    path = Path(path)
    if not path.is_file():
        raise HbtInputError(f"{path}: file not found")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise HbtInputError(f"{path}: empty file")
    names = [column_name(word) for word in lines[0].split()]
    if not names or names[0] != "time":
        raise HbtInputError(f"{path}: line 1 is not a header that starts with time")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise HbtInputError(f"{path}: line {number} has {len(words)} fields, the header {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise HbtInputError(f"{path}: line {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise HbtInputError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if not rows:
        raise HbtInputError(f"{path}: no data under the header")
    columns = {}
    for index, name in enumerate(names):
        values = [row[index] for row in rows]
        if name in columns and values != columns[name]:
            raise HbtInputError(f"{path}: two columns named {name} differ")
        columns.setdefault(name, values)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise HbtInputError(f"{path}: time runs backwards")
    return Waves(path, time, columns)


def read_limits(path=LIMITS):
    try:
        data = template.read_toml(path)
    except template.TemplateError as error:
        raise HbtInputError(str(error)) from None
    table = data.get(MODEL)
    if not isinstance(table, dict):
        raise HbtInputError(f"{path}: no [{MODEL}] table")
    limits = {}
    for key in [*FIGURES, SHARE]:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise HbtInputError(f"{path}: {MODEL}.{key} = {value!r} is not a positive number")
        limits[key] = float(value)
    return limits


# judging

def terminals(devices, waves, ports, instance):
    series = {}
    for device in devices:
        def voltage(node, role):
            return waves.voltage(node_name(node, ports, instance), f"{device.name} {role}")

        def current(kind):
            probe = f"@q.{instance}.{device.name.lower()}.{INNER}[{kind}]"
            return waves.column(probe, f"{device.name} {kind}")

        series[device.name] = Series(voltage(device.collector, "collector"), voltage(device.base, "base"),
                                     voltage(device.emitter, "emitter"), current("ic"), current("ie"))
    return series


def _worst(values, time, device, keep=None):
    best = None
    for index, value in enumerate(values):
        if keep is not None and not keep[index]:
            continue
        if best is None or value > values[best]:
            best = index
    return None if best is None else Peak(values[best], device, time[best])


def device_peaks(device, series, time, tail_current, share, is_tail):
    """The worst of each figure for one device, forward V_BC only while its emitter carries over share of the tail."""
    # ngspice's ie flows into the emitter, so a conducting npn has it negative
    if is_tail:
        carrying = [True] * len(time)
    else:
        carrying = [-ie > share * tail for ie, tail in zip(series.ie, tail_current)]
    return {
        "vce_max_v": _worst([c - e for c, e in zip(series.vc, series.ve)], time, device.name),
        "vcb_reverse_max_v": _worst([c - b for c, b in zip(series.vc, series.vb)], time, device.name),
        "veb_reverse_max_v": _worst([e - b for e, b in zip(series.ve, series.vb)], time, device.name),
        "vbc_forward_max_v": _worst([b - c for b, c in zip(series.vb, series.vc)], time, device.name, carrying),
        "ic_per_emitter_ma": _worst([abs(ic) * 1e3 / device.nx for ic in series.ic], time, device.name),
    }


def find_tails(devices, tails=None):
    """The named tails, or by default every HBT whose base is on the bias port."""
    names = {device.name.lower(): device for device in devices}
    if tails is None:
        found = [device for device in devices if device.base == BIAS_PORT]
        if not found:
            raise HbtInputError(f"no tail (an HBT whose base is on {BIAS_PORT}) among the HBTs "
                                f"({', '.join(names[name].name for name in names)})")
        return found
    found = []
    for tail in tails:
        if tail.lower() not in names:
            raise HbtInputError(f"the tail {tail} is not among the HBTs "
                                f"({', '.join(device.name for device in devices)})")
        found.append(names[tail.lower()])
    return found


def own_tail(device, devices, tails):
    """The tail under a device, followed down from its emitter through the collectors of the level below."""
    node, seen = device.emitter, set()
    while node not in seen:
        seen.add(node)
        for tail in tails:
            if tail.collector == node:
                return tail
        below = [other for other in devices if other.collector == node and other not in tails]
        if not below:
            break
        node = below[0].emitter
    raise HbtInputError(f"no tail lies under {device.name} (emitter {device.emitter})")


def judge(devices, series, time, tails, limits):
    if isinstance(tails, str):
        tails = [tails]
    tails = find_tails(devices, tails)
    peaks = {}
    for device in devices:
        # a tail and an emitter follower are judged at every point, against their own current
        alone = device in tails or device.collector == SUPPLY_PORT
        tail = device if alone else own_tail(device, devices, tails)
        peaks[device.name] = device_peaks(device, series[device.name], time, series[tail.name].ic, limits[SHARE],
                                          alone)
    verdicts = []
    for figure in FIGURES:
        candidates = [found[figure] for found in peaks.values() if found[figure] is not None]
        worst = candidates[0]
        for peak in candidates[1:]:
            if peak.value > worst.value:
                worst = peak
        verdicts.append(Verdict(figure, worst, limits[figure], worst.value <= limits[figure]))
    return Report(devices, peaks, verdicts, len(time), (time[0], time[-1]))


def check_folder(folder, cell=None, instance=INSTANCE, tails=None, limits_path=LIMITS):
    """Judge one run folder; the cell defaults to the one that the deck places as instance, the tails to every HBT
    whose base is on the bias port."""
    folder = Path(folder)
    limits = read_limits(limits_path)
    netlist = folder / NETLIST
    cell = cell_under_test(folder, cell, instance)
    ports, _ = subcircuit(netlist, cell)
    devices = hbts(netlist, cell)
    mapping = port_map(folder / DECK, instance.lower(), cell, ports)
    waves = read_waves(folder / WAVES)
    return judge(devices, terminals(devices, waves, mapping, instance.lower()), waves.time, tails, limits)


# report

def show(report, heading):
    lines = [f"{heading}: {len(report.devices)} HBTs, {report.points} points from "
             f"{report.span[0] * 1e12:.1f} to {report.span[1] * 1e12:.1f} ps",
             "device  Nx" + "".join(f"{FIGURES[figure][2]:>11}" for figure in FIGURES)]
    for device in report.devices:
        found = report.peaks[device.name]
        cells = ["-" if found[figure] is None else f"{found[figure].value:.4f}" for figure in FIGURES]
        lines.append(f"{device.name:<7}{device.nx:>3}" + "".join(f"{cell:>11}" for cell in cells))
    for verdict in report.verdicts:
        label, unit, _ = FIGURES[verdict.figure]
        lines.append(f"{label} {verdict.worst.value:.4f} {unit} at {verdict.worst.device}, "
                     f"{verdict.worst.time * 1e12:.1f} ps, limit {verdict.limit:.2f} {unit}: "
                     f"{'pass' if verdict.ok else 'FAIL'}")
    lines += [f"{verdict.figure} = {verdict.worst.value:.5f}" for verdict in report.verdicts]
    lines.append(f"hbt limits: {'pass' if report.ok else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    def options(parser):
        parser.add_argument("--tail", action="append", help="a tail device, once for each (default: every HBT whose "
                            "base is on VBIAS)")
        parser.add_argument("--limits", default=str(LIMITS))

    return folder_command("hbt", argv, show, options,
                          lambda folder, args: check_folder(folder, args.cell, args.instance, args.tail, args.limits))


def folder_command(prog, argv, show_report, options, check):
    """Command line of a check over run folders: the folders, --cell, --instance, the check's own options, --post."""
    parser = argparse.ArgumentParser(prog=f"python -m zocal.checks.{prog}")
    parser.add_argument("folders", nargs="*")
    parser.add_argument("--cell", help="default: the cell that the deck places as the instance")
    parser.add_argument("--instance", default=INSTANCE)
    options(parser)
    parser.add_argument("--post", action="store_true")
    args = parser.parse_args(argv)
    return run_folders(prog, args.folders, args.post, lambda folder: check(folder, args),
                       lambda report, folder: show_report(report, f"{args.cell or 'cell'} {args.instance} in {folder}"))


def run_folders(prog, folders, post, check, show_report):
    """Judge each run folder (SIGNOFF_DIR when none is named): 0 pass, 1 a limit missed, 2 bad input."""
    folders = folders or ([os.environ["SIGNOFF_DIR"]] if os.environ.get("SIGNOFF_DIR") else [])
    if not folders:
        print(f"{prog}: name a run folder, or run as a signoff post with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    code = 0
    for folder in folders:
        try:
            report = check(folder)
        except HbtInputError as error:
            print(f"{prog}: {error}", file=sys.stderr)
            code = 2
            continue
        print(show_report(report, folder))
        if not report.ok and code == 0:
            code = 1
    # as a post, a figure over its limit still goes to signoff, whose own rows fail it
    if post and code == 1:
        return 0
    return code


if __name__ == "__main__":
    sys.exit(main())
