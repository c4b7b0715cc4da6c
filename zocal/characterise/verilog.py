import sys
from pathlib import Path

from zocal.characterise import config
from zocal.characterise.libparse import ParseError, parse

GENERATOR = "python -m zocal.characterise.verilog"


class VerilogError(ValueError):
    pass


def _at(group, table, slew, load, template):
    indices = [float(item) for item in template.attributes["index_1"].strip('"').split(",")]
    columns = [float(item) for item in template.attributes["index_2"].strip('"').split(",")]
    if slew not in indices or load not in columns:
        raise VerilogError(f"{slew} ps or {load} fF is no grid point of {template.names[0]}")
    return group.one(table).values()[indices.index(slew)][columns.index(load)]


def module(library, cell_name, slew_ps, load_ff, source, order):
    cell = library.one("cell", cell_name)
    templates = {group.names[0]: group for group in library.find("lu_table_template")}
    pins = {pin.names[0]: pin for pin in cell.find("pin")}
    if sorted(order) != sorted(pins):
        raise VerilogError(f"{cell_name}: the ports {' '.join(order)} are not the Liberty pins {' '.join(sorted(pins))}")
    inputs = [name for name in order if pins[name].attributes.get("direction") == "input"]
    outputs = [name for name in order if pins[name].attributes.get("direction") == "output"]
    latches = cell.find("latch")
    if len(latches) != 1:
        raise VerilogError(f"{cell_name}: the generator writes latch cells only, and found {len(latches)} latch groups")
    latch = latches[0]
    state, state_n = latch.names
    enable, data = latch.attributes["enable"], latch.attributes["data_in"]
    lines = [f"// written by {GENERATOR} from {source}; delays are its table values at {slew_ps:g} ps and {load_ff:g} fF",
             "`timescale 1ps/1fs", f"module {cell_name} ({', '.join(order)});",
             f"  input {', '.join(inputs)};", f"  output {', '.join(outputs)};", f"  reg {state};", "",
             f"  always @* if ({enable}) {state} = {data};"]
    for name in outputs:
        function = pins[name].attributes["function"]
        if function == state:
            lines.append(f"  assign {name} = {state};")
        elif function == state_n:
            lines.append(f"  assign {name} = ~{state};")
        else:
            raise VerilogError(f"{cell_name}: output {name} has function {function}, which the generator does not write")
    lines += ["", "  specify"]
    for name in outputs:
        inverted = pins[name].attributes["function"] == state_n
        for timing in pins[name].find("timing"):
            related = timing.attributes["related_pin"]
            template = templates[timing.one("cell_rise").names[0]]
            rise = _at(timing, "cell_rise", slew_ps, load_ff, template)
            fall = _at(timing, "cell_fall", slew_ps, load_ff, template)
            kind = timing.attributes.get("timing_type", "combinational")
            if kind == "rising_edge":
                lines.append(f"    (posedge {related} => ({name} {'-' if inverted else '+'}: {data})) = ({rise:g}, {fall:g});")
            elif kind == "combinational":
                lines.append(f"    ({related} => {name}) = ({rise:g}, {fall:g});")
            else:
                raise VerilogError(f"{cell_name}: timing type {kind} is not written")
    for name in inputs:
        checks = {timing.attributes["timing_type"]: timing for timing in pins[name].find("timing")}
        if not checks:
            continue
        setup, hold = checks.get("setup_falling"), checks.get("hold_falling")
        if setup is None or hold is None:
            raise VerilogError(f"{cell_name}: {name} needs both setup_falling and hold_falling")
        related = setup.attributes["related_pin"]
        constraint = templates[setup.one("rise_constraint").names[0]]
        slews = [float(item) for item in constraint.attributes["index_1"].strip('"').split(",")]
        pick = min(slews, key=lambda value: abs(value - slew_ps))
        setup_ps = max(_at(setup, table, pick, pick, constraint) for table in ("rise_constraint", "fall_constraint"))
        hold_ps = max(_at(hold, table, pick, pick, constraint) for table in ("rise_constraint", "fall_constraint"))
        lines.append(f"    $setuphold(negedge {related}, {name}, {setup_ps:g}, {hold_ps:g});")
    lines += ["  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", default="lib/zocal_tt.lib")
    parser.add_argument("--out", default="build/verilog")
    parser.add_argument("--setup", default=str(config.SETUP))
    args = parser.parse_args(argv)
    try:
        data = config._read(Path(args.setup))
        point = data.get("verilog", {})
        slew, load = float(point["slew_ps"]), float(point["load_ff"])
        path = Path(args.lib)
        if not path.is_file():
            raise VerilogError(f"{path}: no Liberty file")
        library = parse(path.read_text())
        for name in args.cells:
            out = Path(args.out) / f"{name}.v"
            out.parent.mkdir(parents=True, exist_ok=True)
            order = [port for port in config.cell(name).ports if port not in ("VCC", "VEE")]
            out.write_text(module(library, name, slew, load, path.as_posix(), order))
            print(f"wrote {out}")
    except (config.ConfigError, ParseError, VerilogError, KeyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
