import sys
from dataclasses import dataclass
from pathlib import Path

from zocal.checks.hbt import (CELL, DECK, INSTANCE, NETLIST, WAVES, HbtInputError, cell_under_test, folder_command,
                              instances_of, logical_lines, read_waves, spice_number)

MODEL = "rppd"
# the r3_cmc resistor inside the kit's rppd subcircuit
INNER = "nr1"
LIMIT_MA_PER_UM = 1.2
RATED_AT_C = 105.0


class DensityInputError(HbtInputError):
    pass


@dataclass(frozen=True)
class Resistor:
    name: str
    ends: tuple
    w_um: float


@dataclass(frozen=True)
class Row:
    name: str
    ends: tuple
    w_um: float
    current_ma: float
    density: float
    time: float
    ok: bool


@dataclass(frozen=True)
class Report:
    rows: list
    temp: float | None
    points: int

    @property
    def worst(self):
        return self.rows[0]

    @property
    def ok(self):
        return all(row.ok for row in self.rows)


def resistors(path, cell=CELL):
    found = []
    for name, nodes, params in instances_of(path, cell, MODEL):
        if "w" not in params:
            raise DensityInputError(f"{path}: {name} has no w")
        width = spice_number(params["w"], f"{path}: {name} w") * 1e6
        if not width > 0:
            raise DensityInputError(f"{path}: {name} has w={params['w']}, not a positive width")
        # one probe gives one body's current, and how the kit's r3_cmc shares it over m copies is not read here
        if spice_number(params.get("m", "1"), f"{path}: {name} m") != 1:
            raise DensityInputError(f"{path}: {name} has m={params['m']}; only m=1 is handled")
        found.append(Resistor(name, tuple(nodes[:2]), width))
    if not found:
        raise DensityInputError(f"{path}: .subckt {cell} holds no {MODEL}")
    return found


def deck_temperature(deck):
    temp = None
    for line in logical_lines(deck):
        words = line.split()
        if words[0].lower() == ".temp" and len(words) > 1:
            temp = spice_number(words[1], f"{deck}: .temp")
    return temp


def judge(units, waves, instance=INSTANCE, temp=None, limit=LIMIT_MA_PER_UM):
    rows = []
    for unit in units:
        probe = f"@n.{instance}.{unit.name.lower()}.{INNER}[ibody]"
        current = waves.column(probe, f"{unit.name} current")
        index = max(range(len(current)), key=lambda n: abs(current[n]))
        current_ma = abs(current[index]) * 1e3
        density = current_ma / unit.w_um
        rows.append(Row(unit.name, unit.ends, unit.w_um, current_ma, density, waves.time[index], density <= limit))
    rows.sort(key=lambda row: -row.density)
    return Report(rows, temp, len(waves.time))


def check_folder(folder, cell=None, instance=INSTANCE):
    folder = Path(folder)
    cell = cell_under_test(folder, cell, instance)
    units = resistors(folder / NETLIST, cell)
    waves = read_waves(folder / WAVES)
    return judge(units, waves, instance.lower(), deck_temperature(folder / DECK))


def note(temp):
    text = (f"note: rppd is rated {LIMIT_MA_PER_UM} mA/um at {RATED_AT_C:g} C, and nothing rates it at 125 C; "
            f"the same {LIMIT_MA_PER_UM} mA/um is applied at every temperature")
    if temp is None:
        return text + " (the deck names no temperature)"
    if temp > RATED_AT_C:
        return text + f", this run at {temp:g} C included"
    return text


def show(report, heading):
    temp = "temperature not given" if report.temp is None else f"{report.temp:g} C"
    lines = [f"{heading}: {len(report.rows)} rppd, {report.points} points, {temp}",
             "resistor  ends               w (um)  I max (mA)   mA/um"]
    for row in report.rows:
        lines.append(f"{row.name:<9} {'-'.join(row.ends):<18} {row.w_um:>6.3f} {row.current_ma:>11.4f} {row.density:>7.4f}")
    worst = report.worst
    lines.append(f"worst rppd {worst.name}: {worst.density:.4f} mA/um ({worst.current_ma:.4f} mA in {worst.w_um:g} um) "
                 f"at {worst.time * 1e12:.1f} ps, limit {LIMIT_MA_PER_UM:.2f} mA/um: {'pass' if worst.ok else 'FAIL'}")
    lines.append(note(report.temp))
    lines.append(f"rppd_ma_per_um = {worst.density:.5f}")
    lines.append(f"rppd current density: {'pass' if report.ok else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    return folder_command("density", argv, show, lambda parser: None,
                          lambda folder, args: check_folder(folder, args.cell, args.instance))


if __name__ == "__main__":
    sys.exit(main())
