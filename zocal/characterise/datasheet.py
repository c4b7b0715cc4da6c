import csv
import math
import re
import subprocess
import sys
from pathlib import Path

from zocal import template
from zocal.characterise import config
from zocal.characterise.libparse import (ParseError, delay_thresholds, max_transition, parse, signal_inputs,
                                          slew_thresholds)

GENERATOR = "python -m zocal.characterise.datasheet"
VALUES = Path("build/signoff/zocal/spec/values.csv")


class DatasheetError(ValueError):
    pass


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no spec table (run signoff run signoff/zocal.toml first)")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: the header lacks row, where, value, unit or netlist")
        values = {}
        for number, line in enumerate(reader, 2):
            try:
                values[(line["row"], line["where"])] = (float(line["value"]), line["unit"], line["netlist"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: line {number} has no number in value") from None
    return values


def pin_classes(cell_name, slice_template):
    """Level class of every pin that the template's edge table puts on a track group, with its track groups
    and edges; a pin that changes track on its way through (the divider bus) names both."""
    edges = slice_template.edges.get(cell_name)
    if edges is None:
        raise DatasheetError(f"{slice_template.path}: no edges entry for {cell_name}")
    classes = {}
    for side in ("left", "right"):
        for group, pin in edges[side].items():
            if pin in ("pass", "end"):
                continue
            kind = slice_template.classes.get(group, "bias" if group == "VBIAS" else None)
            for name in (pin,) if kind == "bias" else (pin, pin + "_N"):
                kinds, places = classes.get(name, (kind, []))
                if kinds != kind:
                    raise DatasheetError(f"{slice_template.path}: {name} of {cell_name} lies on tracks of two classes")
                classes[name] = (kind, places + [(group, side)])
    result = {}
    for name, (kind, places) in classes.items():
        groups = list(dict.fromkeys(group for group, _ in places))
        if len(groups) == 1:
            result[name] = (kind, groups[0], " and ".join(side for _, side in places))
        else:
            result[name] = (kind, " and ".join(f"{group}, {side}" for group, side in places[:-1]) + f" and {places[-1][0]}",
                            places[-1][1])
    return result


def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=template.ROOT, capture_output=True,
                                text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        raise DatasheetError("git could not name the commit") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError("git could not name the commit")
    return result.stdout.strip()


def _at(timing, table, point):
    group = timing.one(table)
    template = group.names[0]
    return group.values()[point[2][template][0].index(point[0])][point[2][template][1].index(point[1])]


def row_shape(item):
    if not isinstance(item, list) or len(item) != 3:
        return False
    quantity, row, unit = item
    if not (isinstance(quantity, str) and quantity and isinstance(unit, str) and unit):
        return False
    if isinstance(row, dict):
        return bool(row) and all(isinstance(name, str) and name for name in row.values())
    return isinstance(row, str) and bool(row)


def transition_sentences(libraries, corners, cell_name):
    """The slowest input edges that the Liberty files allow at every corner, one sentence for each bound."""
    least = {}
    for corner in corners:
        library = libraries[corner.name]
        for pin in signal_inputs(library, cell_name):
            least[pin] = min(least.get(pin, math.inf), max_transition(library, cell_name, pin))
    bounds = {}
    for pin, bound in least.items():
        bounds.setdefault(bound, []).append(pin)
    if not bounds:
        raise DatasheetError(f"{cell_name}: the Liberty cell has no input with a capacitance")
    lower, upper = slew_thresholds(libraries[corners[0].name])
    sentences = []
    for bound, names in sorted(bounds.items()):
        if len(bounds) == 1:
            who = "Every signal input needs"
        elif len(names) == 1:
            who = f"{names[0]} needs"
        else:
            who = f"{', '.join(names[:-1])} and {names[-1]} need"
        sentences.append(f"{who} {lower:g} to {upper:g}% transitions of at most {bound:g} ps "
                         "(the Liberty max_transition).")
    return [" ".join(sentences)]


def sheet(cell, corners, libraries, values, revision, slice_template, point, settle_ps):
    lines = [f"<!-- written by {GENERATOR}; change the generator or the run, not this page -->", "",
             f"# {cell.name}", "", cell.case["cell"].get("function", "") + ".", ""]
    if not lines[4].strip(". "):
        raise DatasheetError(f"{cell.name}: the case table gives no [cell] function")
    rows = cell.case.get("datasheet", {}).get("rows")
    if not isinstance(rows, list) or not rows or not all(row_shape(item) for item in rows):
        raise DatasheetError(f"{cell.name}: the case table's [datasheet] rows must be [quantity, spec row, unit] lists, "
                             "the spec row a name or a table of corner names to row names")

    # pins
    library = libraries[corners[0].name]
    liberty_cell = library.one("cell", cell.name)
    pins = {pin.names[0]: pin for pin in liberty_cell.find("pin")}
    classes = pin_classes(cell.name, slice_template)
    lines += ["## Pins", "", "| pin | direction | level class | track, edge | capacitance at tt (fF) |",
              "|---|---|---|---|---|"]
    for port in cell.ports:
        if port in ("VCC", "VEE"):
            lines.append(f"| {port} | supply | {'3.3 V' if port == 'VCC' else '0 V, substrate'} | rail | |")
            continue
        if port not in pins:
            raise DatasheetError(f"{cell.name}: {port} is not a pin of the Liberty cell")
        if port not in classes:
            raise DatasheetError(f"{cell.name}: the edge table puts {port} on no track")
        kind, group, side = classes[port]
        capacitance = pins[port].attributes.get("capacitance", "")
        lines.append(f"| {port} | {pins[port].attributes['direction']} | {kind} | {group}, {side} | {capacitance} |")
    lines += [""] + transition_sentences(libraries, corners, cell.name)

    # measured figures
    header = "| quantity | unit | " + " | ".join(
        f"{corner.name} ({corner.vdd:g} V, {corner.temp:g} °C, hbt_{corner.hbt}, res_{corner.res})" for corner in corners)
    lines += ["", "## Measured", "", header + " |", "|---|---|" + "---|" * len(corners)]
    for quantity, row, unit in rows:
        cells = []
        for corner in corners:
            # a row judged at fewer corners names its row per corner, and the others read "not run"
            if isinstance(row, dict) and corner.name not in row:
                cells.append("not run")
                continue
            row_name = row[corner.name] if isinstance(row, dict) else row
            found = values.get((row_name, corner.name))
            if found is None:
                raise DatasheetError(f"{cell.name}: the spec table has no {row_name} at {corner.name}")
            value, _, netlist = found
            if netlist != "layout":
                raise DatasheetError(f"{cell.name}: {row_name} at {corner.name} was not measured after extraction")
            cells.append(f"{value:.4g}")
        lines.append(f"| {quantity} | {unit} | " + " | ".join(cells) + " |")
    supply = []
    for corner in corners:
        power = float(libraries[corner.name].one("cell", cell.name).attributes["cell_leakage_power"])
        supply.append(f"{power / 1000 / corner.vdd:.4g}")
    lines.append("| supply current, static | mA | " + " | ".join(supply) + " |")
    arc = cell.liberty["arc"][0]
    related, output = arc["related"], cell.outputs[0]
    delay = []
    for corner in corners:
        timing = [item for item in libraries[corner.name].one("cell", cell.name).one("pin", output).find("timing")
                  if item.attributes.get("related_pin") == related
                  and item.attributes.get("timing_type", "combinational") == arc["timing_type"]]
        if len(timing) != 1:
            raise DatasheetError(f"{cell.name}: no single {arc['timing_type']} arc from {related} on {output} at {corner.name}")
        delay.append(f"{max(_at(timing[0], 'cell_rise', point), _at(timing[0], 'cell_fall', point)):.4g}")
    thresholds = {delay_thresholds(libraries[corner.name]) for corner in corners}
    if len(thresholds) != 1:
        raise DatasheetError(f"{cell.name}: the corners' Liberty files set different delay thresholds")
    input_pct, output_pct = thresholds.pop()
    lines.append(f"| {related} to {output} delay, Liberty at {point[0]:g} ps and {point[1]:g} fF, slower edge, "
                 f"single-ended from {related} at {input_pct:g}% to {output} at {output_pct:g}% | ps | "
                 + " | ".join(delay) + " |")

    lines += ["", "## Source of the figures", "",
              f"The measured rows are the spec table of `signoff run signoff/zocal.toml` on commit {revision}, "
              "taken on the netlist that `signoff extract` writes. The static supply current is the Liberty "
              "cell_leakage_power divided by VCC, and the delay row reads the Liberty tables (`make lib`, "
              f"`lib/zocal_*.lib`). This page was written by `{GENERATOR}`.", "",
              f"Each Liberty delay arc is measured {settle_ps:g} ps after the step before it, from the operating "
              "point of its sequence's first state, with both wires of a pair ramped together. An edge after a "
              "long static hold is slower than the tables (self-heating, and drift of the off devices' nodes), and "
              "followers skew the two wires of a pair, so the cell then switches at the pair's crossing and not "
              f"at either wire's {input_pct:g}% point.", "",
              "Not measured here: mismatch, supply ramps, and any load other than the stated ones. The HBT limits "
              "are rows of the same sign-off run and are not repeated on this page.", "",
              "The rppd current rating of the SG13G2 Process Specification (section 2.15) is given at 105 °C. "
              "Nothing rates rppd at 125 °C, where the ss corner runs.", ""]
    return "\n".join(lines)


def cell_entry(name, config_path):
    entries = [entry for entry in config._tables(config_path, "cell") if entry.get("name") == name]
    if not entries:
        raise DatasheetError(f"{config_path}: no [[cell]] named {name}")
    return entries[0]


def spec_rows(name, config_path):
    rows = [entry for entry in config._tables(config_path, "spec") if entry.get("cell") == name]
    if not rows:
        raise DatasheetError(f"{config_path}: no [[spec]] row names the cell {name}")
    return rows


def lef_directions(path):
    """Direction of each pin in a LEF abstract."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no LEF abstract")
    directions = {}
    for match in re.finditer(r"(?ms)^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", path.read_text()):
        found = re.search(r"\bDIRECTION\s+(\w+)\s*;", match[2])
        if not found:
            raise DatasheetError(f"{path}: pin {match[1]} has no DIRECTION")
        directions[match[1]] = found[1].lower()
    if not directions:
        raise DatasheetError(f"{path}: no PIN")
    return directions


def bound_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        return "reported"
    return f"{text}, reported" if row.get("stretch") else text


def expected_points(row, corners):
    count = len(row.get("corners") or corners)
    for value in row.get("at", {}).values():
        count *= len(value) if isinstance(value, list) else 1
    return count


def bench_sheet(name, entry, case, rows, corners, values, revision, slice_template, directions):
    """The page of a cell with no logic and no Liberty: its pins and every spec row of its stated benches."""
    function = case.get("cell", {}).get("function", "")
    if not str(function).strip(". "):
        raise DatasheetError(f"{name}: the case table gives no [cell] function")
    lines = [f"<!-- written by {GENERATOR}; change the generator or the run, not this page -->", "",
             f"# {name}", "", f"{function}.", ""]

    # pins
    classes = pin_classes(name, slice_template)
    lines += ["## Pins", "", "| pin | direction | level class | track, edge |", "|---|---|---|---|"]
    for port in entry["ports"].split():
        if port in ("VCC", "VEE"):
            lines.append(f"| {port} | supply | {'3.3 V' if port == 'VCC' else '0 V, substrate'} | rail |")
            continue
        if port not in directions:
            raise DatasheetError(f"{name}: {port} is not a pin of the LEF abstract")
        if port not in classes:
            raise DatasheetError(f"{name}: the edge table puts {port} on no track")
        kind, group, side = classes[port]
        lines.append(f"| {port} | {directions[port]} | {kind} | {group}, {side} |")

    # measured figures, each row over all of its points
    lines += ["", "## Measured", "",
              f"{name} has no logic and no Liberty view, so its stated benches and the rows below stand in for "
              "them. Each row gives the least and the greatest value over its corners and the points that the row "
              "sets (temperature, supply, ramp), with the point of each. A row marked reported bounds nothing.", "",
              "| row | quantity | unit | limit | least | at | greatest | at | points |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        found = [(where, value, netlist) for (row_name, where), (value, _, netlist) in values.items()
                 if row_name == row["name"]]
        if not found:
            raise DatasheetError(f"{name}: the spec table has no {row['name']}")
        unmeasured = [where for where, _, netlist in found if netlist != "layout"]
        if unmeasured:
            raise DatasheetError(f"{name}: {row['name']} at {unmeasured[0]} was not measured after extraction")
        expected = expected_points(row, corners)
        if len(found) != expected:
            raise DatasheetError(f"{name}: the spec table has {len(found)} points of {row['name']}, "
                                 f"the row sets {expected}")
        if not all(math.isfinite(value) for _, value, _ in found):
            raise DatasheetError(f"{name}: {row['name']} has a value that is not finite")
        least = min(found, key=lambda item: item[1])
        greatest = max(found, key=lambda item: item[1])
        quantity = row.get("about", row["name"])
        lines.append(f"| `{row['name']}` | {quantity} | {row.get('unit', '')} | {bound_text(row)} "
                     f"| {least[1]:.4g} | {least[0]} | {greatest[1]:.4g} | {greatest[0]} | {len(found)} |")

    lines += ["", "## Source of the figures", "",
              f"The rows are the spec table of `signoff run signoff/zocal.toml` on commit {revision}, taken on the "
              f"netlist that `signoff extract` writes. The pin directions are those of `lef/{name}.lef`. This page "
              f"was written by `{GENERATOR}`.", "",
              "Not measured here: mismatch and any load other than the stated ones.", "",
              "The rppd current rating of the SG13G2 Process Specification (section 2.15) is given at 105 °C. "
              "Nothing rates rppd at 125 °C, where the ss corner runs.", ""]
    return "\n".join(lines)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--out", default="doc/datasheets")
    parser.add_argument("--config", default=str(config.CELLS_CONFIG))
    parser.add_argument("--revision", default=None)
    args = parser.parse_args(argv)
    try:
        config_path = Path(args.config)
        corners = config.corners(config_path)
        values = read_values(args.values)
        revision = args.revision or commit()
        slice_template = template.load()
        entries = {name: cell_entry(name, config_path) for name in args.cells}

        # a cell judged by a stated bench has no Liberty view
        libraries, point = {}, None
        if any("bench" not in entry for entry in entries.values()):
            for corner in corners:
                path = Path(args.lib) / f"zocal_{corner.name}.lib"
                if not path.is_file():
                    raise DatasheetError(f"{path}: no Liberty file")
                libraries[corner.name] = parse(path.read_text())
            reference = config._read(config.SETUP).get("verilog", {})
            grid = {}
            for group in libraries[corners[0].name].find("lu_table_template"):
                indices = [[float(item) for item in group.attributes[key].strip('"').split(",")] for key in ("index_1", "index_2")]
                grid[group.names[0]] = indices
            point = (float(reference["slew_ps"]), float(reference["load_ff"]), grid)
        for name in args.cells:
            out = Path(args.out) / f"{name}.md"
            if "bench" in entries[name]:
                case = template.case(name, template.CASES, required={})
                text = bench_sheet(name, entries[name], case, spec_rows(name, config_path), corners, values,
                                   revision, slice_template, lef_directions(Path(args.lef) / f"{name}.lef"))
            else:
                text = sheet(config.cell(name, config_path), corners, libraries, values, revision, slice_template,
                             point, config.setup(config=config_path).settle_ps)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            print(f"wrote {out}")
    except (DatasheetError, config.ConfigError, ParseError, template.TemplateError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
