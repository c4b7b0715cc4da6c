import re
import sys
from pathlib import Path

from zocal.characterise import config
from zocal.characterise.libparse import ParseError, max_transition, parse, signal_inputs, slew_thresholds

GENERATOR = "python -m zocal.characterise.verilog"


class VerilogError(ValueError):
    pass


def _at(group, table, slew, load, template):
    indices = [float(item) for item in template.attributes["index_1"].strip('"').split(",")]
    columns = [float(item) for item in template.attributes["index_2"].strip('"').split(",")]
    if slew not in indices or load not in columns:
        raise VerilogError(f"{slew} ps or {load} fF is no grid point of {template.names[0]}")
    return group.one(table).values()[indices.index(slew)][columns.index(load)]


_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|^()]))")
_BINARY = {"&": " & ", "|": " | ", "^": " ^ "}


def expression(text, names):
    """A Liberty function as Verilog; names maps each Liberty name that it may hold to its Verilog text."""
    words = []
    position = 0
    text = text.strip()
    previous = None
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise VerilogError(f"cannot write the function {text!r}")
        name, operator = match.groups()
        if name:
            if name not in names:
                raise VerilogError(f"the function {text!r} names {name}, which is no input or state")
            if previous in ("name", ")"):
                raise VerilogError(f"the function {text!r} joins two terms without an operator")
            words.append(names[name])
            previous = "name"
        else:
            words.append(_BINARY.get(operator, "~" if operator == "!" else operator))
            previous = operator
        position = match.end()
    if not words:
        raise VerilogError("an empty function")
    return "".join(words)


def _clock(text, inputs):
    """posedge CK for "CK", negedge CK for "!CK"."""
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", text)
    if not match or match.group(2) not in inputs:
        raise VerilogError(f"the clock {text!r} is not an input or its inverse")
    return f"{'negedge' if match.group(1) else 'posedge'} {match.group(2)}"


def transition_lines(library, cell_name, order):
    """Comment lines that give the slowest input edge that the Liberty allows, one line for each bound."""
    lower, upper = slew_thresholds(library)
    bounds = {}
    for name in order:
        if name in signal_inputs(library, cell_name):
            bounds.setdefault(max_transition(library, cell_name, name), []).append(name)
    return [f"// {', '.join(names)}: {lower:g} to {upper:g}% transitions of at most {bound:g} ps, "
            "the Liberty max_transition" for bound, names in sorted(bounds.items())]


def module(library, cell_name, slew_ps, load_ff, source, order, start=False):
    cell = library.one("cell", cell_name)
    templates = {group.names[0]: group for group in library.find("lu_table_template")}
    pins = {pin.names[0]: pin for pin in cell.find("pin")}
    if sorted(order) != sorted(pins):
        raise VerilogError(f"{cell_name}: the ports {' '.join(order)} are not the Liberty pins {' '.join(sorted(pins))}")
    inputs = [name for name in order if pins[name].attributes.get("direction") == "input"]
    outputs = [name for name in order if pins[name].attributes.get("direction") == "output"]
    storage = cell.find("latch") + cell.find("ff")
    if len(storage) > 1:
        raise VerilogError(f"{cell_name}: {len(storage)} latch and ff groups, where the generator writes one at most")
    names = {name: name for name in inputs}
    lines = [f"// written by {GENERATOR} from {source}; delays are its table values at {slew_ps:g} ps and {load_ff:g} fF"]
    lines += transition_lines(library, cell_name, order)
    lines += ["`timescale 1ps/1fs", f"module {cell_name} ({', '.join(order)});",
             f"  input {', '.join(inputs)};", f"  output {', '.join(outputs)};"]
    data = None
    if storage:
        group = storage[0]
        if len(group.names) != 2:
            raise VerilogError(f"{cell_name}: the {group.kind} group must name a state and its complement")
        state, state_n = group.names
        names.update({state: state, state_n: f"~{state}"})
        lines.append(f"  reg {state};")

        # power-up state of a cell with no reset, which Liberty takes as state 0
        if start:
            lines.append(f"  initial {state} = 1'b0;")
        lines.append("")
        if group.kind == "latch":
            data = expression(group.attributes["data_in"], names)
            lines.append(f"  always @* if ({expression(group.attributes['enable'], names)}) {state} = {data};")
        else:
            data = expression(group.attributes["next_state"], names)
            lines.append(f"  always @({_clock(group.attributes['clocked_on'], inputs)}) {state} <= {data};")
    else:
        if start:
            raise VerilogError(f"{cell_name}: a start state is given, but the cell stores nothing")
        lines.append("")
    for name in outputs:
        lines.append(f"  assign {name} = {expression(pins[name].attributes['function'], names)};")

    lines += ["", "  specify"]
    for name in outputs:
        inverted = storage and pins[name].attributes["function"] == storage[0].names[1]
        for timing in pins[name].find("timing"):
            related = timing.attributes["related_pin"]
            template = templates[timing.one("cell_rise").names[0]]
            rise = _at(timing, "cell_rise", slew_ps, load_ff, template)
            fall = _at(timing, "cell_fall", slew_ps, load_ff, template)
            kind = timing.attributes.get("timing_type", "combinational")
            if kind in ("rising_edge", "falling_edge") and data is not None:
                edge = "posedge" if kind == "rising_edge" else "negedge"
                lines.append(f"    ({edge} {related} => ({name} {'-' if inverted else '+'}: {data})) = ({rise:g}, {fall:g});")
            elif kind == "combinational":
                lines.append(f"    ({related} => {name}) = ({rise:g}, {fall:g});")
            else:
                raise VerilogError(f"{cell_name}: timing type {kind} is not written")
    for name in inputs:
        checks = {timing.attributes["timing_type"]: timing for timing in pins[name].find("timing")}
        if not checks:
            continue
        edges = {kind.split("_")[1] for kind in checks}
        if len(edges) != 1 or set(checks) != {f"setup_{edge}" for edge in edges} | {f"hold_{edge}" for edge in edges}:
            raise VerilogError(f"{cell_name}: {name} needs setup and hold against one edge, and has {', '.join(checks)}")
        edge = edges.pop()
        setup, hold = checks[f"setup_{edge}"], checks[f"hold_{edge}"]
        related = setup.attributes["related_pin"]
        constraint = templates[setup.one("rise_constraint").names[0]]
        slews = [float(item) for item in constraint.attributes["index_1"].strip('"').split(",")]
        pick = min(slews, key=lambda value: abs(value - slew_ps))
        setup_ps = max(_at(setup, table, pick, pick, constraint) for table in ("rise_constraint", "fall_constraint"))
        hold_ps = max(_at(hold, table, pick, pick, constraint) for table in ("rise_constraint", "fall_constraint"))
        clock = "posedge" if edge == "rising" else "negedge"
        lines.append(f"    $setuphold({clock} {related}, {name}, {setup_ps:g}, {hold_ps:g});")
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
            cell = config.cell(name)
            order = [port for port in cell.ports if port not in ("VCC", "VEE")]
            out.write_text(module(library, name, slew, load, path.as_posix(), order, bool(cell.start)))
            print(f"wrote {out}")
    except (config.ConfigError, ParseError, VerilogError, KeyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
