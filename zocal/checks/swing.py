import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from zocal import template

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/zocal.limits.toml"
VALUES = ROOT / "build/signoff/zocal/spec/values.csv"
TOLERANCE = 0.10
SWING_UNIT = "mV"
TAIL_UNIT = "mA"
NETLIST = "layout"

# rppd as ngspice runs it: the kit's subcircuit widens w by 6 nm and r3_cmc widens it again by
# xw, so a unit comes out 0.4% below the resistance that the kit's rppd PCell computes
RPPD_SUBCIRCUIT_DW = 0.006
RPPD_XW = 0.006
RPPD_HEAD_OHM_UM = 35.0
RPPD_TC1, RPPD_TC2, RPPD_HEAD_TC1 = 170e-6, 0.4e-6, -950e-6
TNOM = 27.0


class SwingInputError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Row:
    corner: str
    swing_mv: float
    tail_ma: float
    load_ohm: float
    expected_mv: float
    error: float
    ok: bool
    note: str = ""


def rppd_ohm(w, l, rsh, temp=TNOM):
    """Resistance of one unbent rppd unit of drawn w and l (um) at sheet value rsh and temp (C), at low current."""
    if w <= 0 or l <= 0 or rsh <= 0:
        raise SwingInputError(f"rppd w, l and rsh must be positive, not {w}, {l}, {rsh}")
    delta = temp - TNOM
    width = w + RPPD_SUBCIRCUIT_DW + RPPD_XW
    body = rsh * l / width * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta * delta)
    heads = 2 * RPPD_HEAD_OHM_UM / w * (1 + RPPD_HEAD_TC1 * delta)
    return body + heads


def kit_sheet_values(kit_root=None):
    """rsh_rppd of each res corner (typ, bcs, wcs), read from the kit's cornerRES.lib."""
    kit_root = kit_root or os.environ.get("PDK_ROOT")
    if not kit_root:
        raise SwingInputError("PDK_ROOT is not set, so the kit's cornerRES.lib cannot be found")
    root = Path(kit_root) / "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib"
    if not root.is_file():
        raise SwingInputError(f"{root}: file not found")
    found = {}
    for name, body in re.findall(r"^\.LIB\s+res_(\w+)\s*$(.*?)^\.ENDL", root.read_text(), re.M | re.S | re.I):
        value = re.search(r"rsh_rppd\s*=\s*([\d.]+)", body)
        if value and name in ("typ", "bcs", "wcs"):
            found[name] = float(value.group(1))
    if set(found) != {"typ", "bcs", "wcs"}:
        raise SwingInputError(f"{root}: rsh_rppd not found for every res corner (found {sorted(found)})")
    return found


def corners(limits=LIMITS):
    data = template.read_toml(limits)
    table = {}
    for entry in data.get("corner", []):
        try:
            table[entry["name"]] = (entry.get("res", "typ"), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise SwingInputError(f"{limits}: a [[corner]] lacks a name or a numeric temp") from None
    if not table:
        raise SwingInputError(f"{limits}: no [[corner]] entries")
    return table


def read_values(path=VALUES):
    """{(row, where): Value} from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise SwingInputError(f"{path}: file not found")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise SwingInputError(f"{path}: the header lacks row, where, value, unit and netlist")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise SwingInputError(f"{path}: line {number} has no number in value ({line.get('value')!r})") from None
            if not math.isfinite(value):
                raise SwingInputError(f"{path}: line {number} has {line['value']!r} in value")
            key = (line["row"], line["where"])
            if key in values:
                raise SwingInputError(f"{path}: line {number} repeats row {key[0]} at {key[1]}")
            values[key] = Value(value, (line["unit"] or "").strip(), (line["netlist"] or "").strip())
    return values


def check(case, measured, corner_table, sheets):
    """Each corner's swing against its tail current times the hand-computed load; the worst first."""
    name = case["cell"]["name"]
    load = case["load"]
    if load.get("device") != "rppd":
        raise SwingInputError(f"{name}: the hand value is written for rppd loads only")
    rows = []
    for corner, (res, temp) in corner_table.items():
        if res not in sheets:
            raise SwingInputError(f"corner {corner}: no sheet value for res {res}")
        if corner not in measured:
            raise SwingInputError(f"{name}: no swing or tail current at corner {corner}")
        swing_mv, tail_ma = measured[corner]
        if tail_ma <= 0:
            raise SwingInputError(f"{name} {corner}: the tail current is {tail_ma:g} mA, and I x R needs a positive one")
        ohm = rppd_ohm(load["w"], load["l"], sheets[res], temp) * load.get("units", 1)
        expected = tail_ma * ohm
        error = (swing_mv - expected) / expected
        note = "" if swing_mv > 0 else "the swing is not positive"
        rows.append(Row(corner, swing_mv, tail_ma, ohm, expected, error, abs(error) <= TOLERANCE and not note, note))
    return sorted(rows, key=lambda row: -abs(row.error))


def measured_from(values, case):
    """{corner: (swing_mv, tail_ma)} from the case's swing and tail rows, each in its unit and taken after extraction."""
    rows = case.get("check", {})
    swing_row, tail_row = rows.get("swing_row"), rows.get("tail_row")
    if not swing_row or not tail_row:
        raise SwingInputError(f"{case['cell']['name']}: the case table has no [check] swing_row and tail_row")
    found = {}
    for (row, corner), value in values.items():
        if row not in (swing_row, tail_row):
            continue
        unit = SWING_UNIT if row == swing_row else TAIL_UNIT
        if value.unit != unit:
            raise SwingInputError(f"{row} at {corner} is in {value.unit or 'no unit'!r}, not in {unit}")
        if value.netlist != NETLIST:
            raise SwingInputError(f"{row} at {corner} was measured on the {value.netlist or 'unnamed'!r} netlist, "
                                  f"not on the extracted {NETLIST}")
        found.setdefault(corner, [None, None])[row == tail_row] = value.value
    return {corner: tuple(pair) for corner, pair in found.items() if None not in pair}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zocal.checks.swing")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--cases", default=str(template.CASES))
    args = parser.parse_args(argv)
    failed = False
    try:
        values = read_values(args.values)
        corner_table = corners(args.limits)
        sheets = kit_sheet_values()
        for name in args.cells:
            case = template.case(name, args.cases)
            rows = check(case, measured_from(values, case), corner_table, sheets)
            for row in rows:
                verdict = "pass" if row.ok else "FAIL"
                if row.note:
                    verdict += f" ({row.note})"
                print(f"{name} {row.corner}: swing {row.swing_mv:.1f} mV, tail {row.tail_ma:.4f} mA x "
                      f"load {row.load_ohm:.1f} ohm = {row.expected_mv:.1f} mV, {row.error:+.1%} {verdict}")
                failed |= not row.ok
    except (SwingInputError, template.TemplateError) as error:
        print(f"swing: {error}", file=sys.stderr)
        return 2
    print(f"swing against I x R: {'FAIL' if failed else 'pass'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
