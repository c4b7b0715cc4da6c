import json
import math
import re
import sys
from pathlib import Path

from zocal.characterise import config

GENERATOR = "python -m zocal.characterise.liberty"


class LibertyError(ValueError):
    pass


def _row(values, digits=4):
    return ", ".join(f"{value:.{digits}g}" for value in values)


def _table(name, template, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{"]
    lines.append(f'{pad}  values ( \\')
    lines += [f'{pad}    "{_row(row)}"{", " if index < len(rows) - 1 else ""}\\' for index, row in enumerate(rows)]
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def _grid(items, slews, loads, key, where):
    rows = []
    for slew in slews:
        row = []
        for load in loads:
            found = [item[key] for item in items if item["slew_in"] == slew and item["load"] == load]
            if len(found) != 1:
                raise LibertyError(f"{where}: {len(found)} values of {key} at slew {slew} ps and load {load} fF")
            row.append(found[0])
        rows.append(row)
    return rows


def area(cell_name, lef_folder):
    path = Path(lef_folder) / f"{cell_name}.lef"
    if not path.is_file():
        raise LibertyError(f"{path}: no LEF to take the area from")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise LibertyError(f"{path}: no SIZE line")
    return float(match.group(1)) * float(match.group(2))


def _when(inputs, cell):
    terms = []
    for pin in sorted(inputs):
        terms.append(pin if inputs[pin] else f"!{pin}")
    return " & ".join(terms)


def write(results, setup, lef_folder, cells_by_name, corner):
    """Liberty text of one corner from the characteriser's results of every cell."""
    slews, loads = setup.slews_ps, setup.loads_ff
    thresholds = setup.thresholds
    name = f"zocal_{corner.name}"
    lines = [f"library ({name}) {{",
             f'  comment : "written by {GENERATOR} from the ngspice runs of python -m zocal.characterise '
             f'on the netlists of signoff extract";',
             "  delay_model : table_lookup;", "  library_features (report_delay_calculation);",
             '  time_unit : "1ps";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
             "  capacitive_load_unit (1, ff);", '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1uW";',
             "  nom_process : 1;", f"  nom_voltage : {corner.vdd:g};", f"  nom_temperature : {corner.temp:g};",
             f"  operating_conditions ({corner.name}) {{",
             f"    process : 1;", f"    voltage : {corner.vdd:g};", f"    temperature : {corner.temp:g};", "  }",
             f"  default_operating_conditions : {corner.name};",
             f"  voltage_map (VCC, {corner.vdd:g});", "  voltage_map (VEE, 0);",
             f"  input_threshold_pct_rise : {thresholds['input_pct']:g};",
             f"  input_threshold_pct_fall : {thresholds['input_pct']:g};",
             f"  output_threshold_pct_rise : {thresholds['output_pct']:g};",
             f"  output_threshold_pct_fall : {thresholds['output_pct']:g};",
             f"  slew_lower_threshold_pct_rise : {thresholds['slew_lower_pct']:g};",
             f"  slew_lower_threshold_pct_fall : {thresholds['slew_lower_pct']:g};",
             f"  slew_upper_threshold_pct_rise : {thresholds['slew_upper_pct']:g};",
             f"  slew_upper_threshold_pct_fall : {thresholds['slew_upper_pct']:g};",
             "  slew_derate_from_library : 1;",
             "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;", "  default_inout_pin_cap : 0;",
             "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
             f"  default_max_transition : {max(slews):g};",
             "  lu_table_template (delay_template) {", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{_row(slews)}");',
             f'    index_2 ("{_row(loads)}");', "  }",
             "  power_lut_template (energy_template) {", "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{_row(slews)}");',
             f'    index_2 ("{_row(loads)}");', "  }",
             "  lu_table_template (constraint_template) {", "    variable_1 : related_pin_transition;",
             "    variable_2 : constrained_pin_transition;", f'    index_1 ("{_row(setup.constraint_slews_ps)}");',
             f'    index_2 ("{_row(setup.constraint_slews_ps)}");', "  }"]
    for result in results:
        lines += _cell(result, cells_by_name[result["cell"]], setup, lef_folder)
    lines.append("}")
    return "\n".join(lines) + "\n"


def _cell(result, cell, setup, lef_folder):
    slews, loads = setup.slews_ps, setup.loads_ff
    liberty = cell.liberty
    lines = [f"  cell ({cell.name}) {{", f"    area : {area(cell.name, lef_folder):.4f};"]
    leakage = result["leakage"]
    if not leakage:
        raise LibertyError(f"{cell.name}: no static power was measured")
    lines.append(f"    cell_leakage_power : {sum(item['power_uw'] for item in leakage) / len(leakage):.6g};")
    by_state = {}
    for item in leakage:
        by_state.setdefault(_when(item["inputs"], cell), []).append(item["power_uw"])
    for when, values in sorted(by_state.items()):
        lines += ["    leakage_power () {", f'      when : "{when}";',
                  f"      value : {sum(values) / len(values):.6g};", "    }"]
    lines += ["    pg_pin (VCC) {", "      voltage_name : VCC;", "      pg_type : primary_power;", "    }",
              "    pg_pin (VEE) {", "      voltage_name : VEE;", "      pg_type : primary_ground;", "    }"]
    internal = list(liberty["outputs"].values())
    latch = liberty.get("latch")
    if latch:
        lines += [f"    latch ({', '.join(internal)}) {{", f'      enable : "{latch["enable"]}";',
                  f'      data_in : "{latch["data_in"]}";', "    }"]
    flop = liberty.get("ff")
    if flop:
        lines += [f"    ff ({', '.join(internal)}) {{", f'      clocked_on : "{flop["clocked_on"]}";',
                  f'      next_state : "{flop["next_state"]}";', "    }"]

    # inputs
    capacitance = result["capacitance_ff"]
    for pin in cell.inputs:
        if pin not in capacitance:
            raise LibertyError(f"{cell.name}: no capacitance measured for {pin}")
        values = capacitance[pin]
        # every input is bounded where the tables end, since OpenSTA applies default_max_transition to outputs
        # only, and zc_div2_x1 miscounts on CK edges far slower than the tables
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : VCC;",
                  "      related_ground_pin : VEE;", f"      capacitance : {math.sqrt(min(values) * max(values)):.4g};",
                  f"      max_transition : {max(slews):g};"]
        for kind in ("setup", "hold"):
            found = [item for item in result["constraints"] if item["pin"] == pin and item["kind"] == kind]
            if not found:
                continue
            related = found[0]["related"]
            edge = "falling" if found[0]["edge"] == "fall" else "rising"
            lines += ["      timing () {", f'        related_pin : "{related}";',
                      f"        timing_type : {kind}_{edge};"]
            for rising, table in ((True, "rise_constraint"), (False, "fall_constraint")):
                rows = []
                for related_slew in setup.constraint_slews_ps:
                    row = []
                    for data_slew in setup.constraint_slews_ps:
                        match = [item["value_ps"] for item in found if item["rising"] == rising
                                 and item["related_slew"] == related_slew and item["data_slew"] == data_slew]
                        if len(match) != 1:
                            raise LibertyError(f"{cell.name}: {kind} of {pin} lacks a point")
                        row.append(match[0])
                    rows.append(row)
                lines += _table(table, "constraint_template", rows, 8)
            lines.append("      }")
        lines.append("    }")
    for port in cell.bias:
        lines += [f"    pin ({port}) {{", "      direction : input;", "    }"]

    # outputs
    for pin, function in liberty["outputs"].items():
        lines += [f"    pin ({pin}) {{", "      direction : output;", "      related_power_pin : VCC;",
                  "      related_ground_pin : VEE;", f'      function : "{function}";',
                  f"      max_capacitance : {max(loads):g};"]
        for arc in liberty.get("arc", []):
            items = [item for item in result["arcs"] if item["related"] == arc["related"] and item["output"] == pin]
            rising = [item for item in items if item["rising"]]
            falling = [item for item in items if not item["rising"]]
            if not rising or not falling:
                raise LibertyError(f"{cell.name}: {arc['related']} to {pin} lacks a rise or a fall")
            where = f"{cell.name} {arc['related']} to {pin}"
            lines += ["      timing () {", f'        related_pin : "{arc["related"]}";']
            if arc["timing_type"] == "combinational":
                lines.append(f"        timing_sense : {_sense(cell, arc, pin, result)};")
            else:
                lines.append(f"        timing_type : {arc['timing_type']};")
            lines += _table("cell_rise", "delay_template", _grid(rising, slews, loads, "delay_ps", where), 8)
            lines += _table("rise_transition", "delay_template", _grid(rising, slews, loads, "slew_ps", where), 8)
            lines += _table("cell_fall", "delay_template", _grid(falling, slews, loads, "delay_ps", where), 8)
            lines += _table("fall_transition", "delay_template", _grid(falling, slews, loads, "slew_ps", where), 8)
            lines.append("      }")
            lines += ["      internal_power () {", f'        related_pin : "{arc["related"]}";']
            lines += _table("rise_power", "energy_template", _grid(rising, slews, loads, "energy_fj", where), 8)
            lines += _table("fall_power", "energy_template", _grid(falling, slews, loads, "energy_fj", where), 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def _sense(cell, arc, pin, result):
    """positive_unate where the output moves with the related pin's rise, else negative_unate."""
    rise = config.sequence(arc["rise"])
    first = list(cell.liberty["outputs"])[0]
    related_rises = rise[-1].get(arc["related"]) == 1
    same = (pin == first) == related_rises
    return "positive_unate" if same else "negative_unate"


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--results", default="build/characterise")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--config", default=str(config.CELLS_CONFIG))
    parser.add_argument("--setup", default=str(config.SETUP))
    args = parser.parse_args(argv)
    try:
        setup = config.setup(Path(args.setup), Path(args.config))
        cells = {name: config.cell(name, Path(args.config)) for name in args.cells}
        for corner in config.corners(Path(args.config)):
            results = []
            for name in args.cells:
                path = Path(args.results) / name / f"{corner.name}.json"
                if not path.is_file():
                    raise LibertyError(f"{path}: no characterisation results")
                try:
                    results.append(json.loads(path.read_text()))
                except json.JSONDecodeError as error:
                    raise LibertyError(f"{path}: not valid JSON ({error})") from None
            out = Path(args.out) / f"zocal_{corner.name}.lib"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(write(results, setup, args.lef, cells, corner))
            print(f"wrote {out}")
    except (config.ConfigError, LibertyError, KeyError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
