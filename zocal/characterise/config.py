import ast
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

from zocal import template

ROOT = template.ROOT
CELLS_CONFIG = ROOT / "signoff/zocal.toml"
SETUP = ROOT / "tech/characterise.toml"

# kit model sections by corner process
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    hbt: str
    res: str
    cap: str
    params: dict

    def model_lines(self, kit_models):
        lines = [
            f".lib {kit_models}/cornerMOSlv.lib {MOS[self.process]}",
            f".lib {kit_models}/cornerMOShv.lib {MOS[self.process]}",
            f".lib {kit_models}/cornerRES.lib res_{self.res}",
            f".lib {kit_models}/cornerCAP.lib cap_{self.cap}",
            f".lib {kit_models}/cornerHBT.lib hbt_{self.hbt}",
            f".lib {kit_models}/cornerDIO.lib {DIODE[self.process]}",
        ]
        return lines


@dataclass(frozen=True)
class Setup:
    thresholds: dict
    slews_ps: tuple
    loads_ff: tuple
    constraint_slews_ps: tuple
    settle_ps: float
    step_ps: float
    search_ps: tuple
    resolution_ps: float
    margin_ps: float
    capacitance_slew_ps: float
    waveform: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    pairs: dict
    levels: dict
    bias: dict
    liberty: dict
    case: dict = field(repr=False)
    start: dict = field(default_factory=dict)

    def level(self, pin, value, corner):
        """Voltage of a logic value on a pin at a corner."""
        low, high = self.levels[pin]
        return evaluate(high if value else low, corner)


# arithmetic on the names vdd and a corner's params, nothing else
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, corner):
    names = {"vdd": corner.vdd, **corner.params}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise ConfigError(f"cannot evaluate {text!r}")

    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    try:
        return walk(ast.parse(str(text), mode="eval"))
    except SyntaxError:
        raise ConfigError(f"cannot evaluate {text!r}") from None


def _read(path):
    try:
        return template.read_toml(path)
    except template.TemplateError as error:
        raise ConfigError(str(error)) from None


def _need(table, key, where, kind):
    if key not in table:
        raise ConfigError(f"{where}: missing {key}")
    value = table[key]
    if kind is float and isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    if not isinstance(value, kind) or isinstance(value, bool) and kind is not bool:
        raise ConfigError(f"{where}: {key} has the wrong type ({value!r})")
    return value


def _tables(config, key):
    """Entries of an array of tables in a signoff configuration and in the files that it includes."""
    data = _read(config)
    found = list(data.get(key, []))
    include = data.get("include", [])
    for path in [include] if isinstance(include, str) else include:
        found += _read(ROOT / path).get(key, [])
    return found


def corners(config=CELLS_CONFIG):
    """Corners of a signoff configuration and the files it includes."""
    found = _tables(config, "corner")
    if not found:
        raise ConfigError(f"{config}: no [[corner]]")
    result = []
    for entry in found:
        where = f"{config}: corner {entry.get('name', '?')}"
        process = _need(entry, "process", where, str)
        if process not in MOS:
            raise ConfigError(f"{where}: unknown process {process!r}")
        result.append(Corner(name=_need(entry, "name", where, str), process=process,
                             vdd=_need(entry, "vdd", where, float), temp=_need(entry, "temp", where, float),
                             hbt=entry.get("hbt", "typ"), res=entry.get("res", "typ"), cap=entry.get("cap", "typ"),
                             params=dict(entry.get("params", {}))))
    return result


def setup(path=SETUP, config=CELLS_CONFIG):
    data = _read(path)
    where = str(path)
    thresholds = _need(data, "thresholds", where, dict)
    for key in ("input_pct", "output_pct", "slew_lower_pct", "slew_upper_pct"):
        value = _need(thresholds, key, f"{where} [thresholds]", float)
        if not 0 < value < 100:
            raise ConfigError(f"{where}: {key} must lie between 0 and 100, not {value}")
    if thresholds["slew_lower_pct"] >= thresholds["slew_upper_pct"]:
        raise ConfigError(f"{where}: slew_lower_pct must lie below slew_upper_pct")
    grid = _need(data, "grid", where, dict)
    timing = _need(data, "timing", where, dict)
    lists = {}
    for key in ("slew_ps", "load_ff", "constraint_slew_ps"):
        values = _need(grid, key, f"{where} [grid]", list)
        if len(values) < 2 or any(not isinstance(item, (int, float)) or item <= 0 for item in values) \
                or sorted(values) != values or len(set(values)) != len(values):
            raise ConfigError(f"{where}: grid.{key} must be two or more rising positive numbers")
        lists[key] = tuple(float(item) for item in values)
    search = _need(timing, "search_ps", f"{where} [timing]", list)
    if len(search) != 2 or search[0] >= search[1]:
        raise ConfigError(f"{where}: timing.search_ps must be [low, high]")
    return Setup(thresholds={key: float(value) for key, value in thresholds.items()},
                 slews_ps=lists["slew_ps"], loads_ff=lists["load_ff"], constraint_slews_ps=lists["constraint_slew_ps"],
                 settle_ps=_need(timing, "settle_ps", where, float), step_ps=_need(timing, "step_ps", where, float),
                 search_ps=(float(search[0]), float(search[1])),
                 resolution_ps=_need(timing, "resolution_ps", where, float),
                 margin_ps=_need(timing, "margin_ps", where, float),
                 capacitance_slew_ps=_need(timing, "capacitance_slew_ps", where, float),
                 waveform=waveform(config))


def waveform(config=CELLS_CONFIG):
    """The driver edge as (time, share of swing) points, from [models] of the signoff configuration."""
    data = _read(config)
    points = data.get("models", {}).get("waveform")
    if points is None:
        raise ConfigError(f"{config}: [models] gives no waveform, so the driver edge is stated nowhere")
    try:
        points = tuple((float(time), float(share)) for time, share in points)
    except (TypeError, ValueError):
        raise ConfigError(f"{config}: [models] waveform must be [time, share] pairs") from None
    times = [time for time, _ in points]
    shares = [share for _, share in points]
    if len(points) < 2 or shares[0] != 0 or shares[-1] != 1 or times != sorted(times) \
            or any(later < earlier for earlier, later in zip(shares, shares[1:])):
        raise ConfigError(f"{config}: [models] waveform must rise from share 0 to share 1 in time order")
    return points


def cell(name, config=CELLS_CONFIG, cases=template.CASES):
    entries = [entry for entry in _tables(config, "cell") if entry.get("name") == name]
    if not entries:
        raise ConfigError(f"{config}: no [[cell]] named {name}")
    entry = entries[0]
    where = f"{config}: cell {name}"
    ports = tuple(_need(entry, "ports", where, str).split())
    levels = _need(entry, "levels", where, dict)
    bias = dict(entry.get("bias", {}))
    try:
        case = template.case(name, cases, required={})
    except template.TemplateError as error:
        raise ConfigError(str(error)) from None
    liberty = case.get("liberty")
    if not isinstance(liberty, dict):
        raise ConfigError(f"{cases}/{name}.toml: no [liberty] table")
    outputs = tuple(_need(liberty, "outputs", f"{name} [liberty]", dict))
    missing = [port for port in outputs if port not in ports]
    if missing:
        raise ConfigError(f"{where}: the [liberty] outputs {', '.join(missing)} are no ports")
    supplies = {"VCC", "VEE"}
    inputs = tuple(port for port in ports if port not in outputs and port not in bias and port not in supplies)
    pairs = {}
    for port in inputs + outputs:
        if port.endswith("_N"):
            continue
        if port + "_N" in ports:
            pairs[port] = port + "_N"
    for port in inputs + outputs:
        if port not in levels:
            raise ConfigError(f"{where}: no levels for {port}")
        if not isinstance(levels[port], list) or len(levels[port]) != 2:
            raise ConfigError(f"{where}: levels of {port} must be [low, high]")
    start = entry.get("start", {})
    if not isinstance(start, dict) or not all(isinstance(value, (str, int, float)) for value in start.values()):
        raise ConfigError(f"{where}: start must be a table of nets and volts")
    result = Cell(name=name, ports=ports, inputs=inputs, outputs=outputs, pairs=pairs,
                  levels={key: tuple(value) for key, value in levels.items()}, bias=bias, liberty=liberty, case=case,
                  start=dict(start))
    check_liberty(result)
    return result


TIMING_TYPES = ("combinational", "rising_edge", "falling_edge")
EDGES = ("rise", "fall")


def _steps(cell, text, where):
    """A sequence that sets inputs only, and every input pair in its first step."""
    if not isinstance(text, str):
        raise ConfigError(f"{where}: {text!r} is not a sequence")
    steps = sequence(text)
    for step in steps:
        strangers = [pin for pin in step if pin not in cell.inputs or pin in cell.pairs.values()]
        if strangers:
            raise ConfigError(f"{where}: {text!r} sets {', '.join(strangers)}, which is no input or is a complement")
    unset = [pin for pin in cell.inputs if pin not in cell.pairs.values() and pin not in steps[0]]
    if unset:
        raise ConfigError(f"{where}: the first step of {text!r} leaves {', '.join(unset)} unset")

    # the start nets fix the state only while the clock is low, as signoff powers the cell up
    if cell.start and any(steps[0].values()):
        raise ConfigError(f"{where}: {text!r} must begin with every input low, because the cell starts from its start nets")
    return steps


def _fields(table, keys, where):
    if not isinstance(table, dict):
        raise ConfigError(f"{where} must be a table")
    for key in keys:
        value = table.get(key)
        if not isinstance(value, str) or not value.strip():
            raise ConfigError(f"{where}: missing {key}")
    return table


def check_liberty(cell):
    """Reads every entry of the case table's [liberty] table, so that a garbled one stops the run before ngspice."""
    liberty = cell.liberty
    where = f"{cell.name} [liberty]"
    if not cell.outputs:
        raise ConfigError(f"{where}: no outputs")
    for pin, function in liberty["outputs"].items():
        if not isinstance(function, str) or not function.strip():
            raise ConfigError(f"{where}: output {pin} has no function")
    storage = [kind for kind in ("latch", "ff") if kind in liberty]
    if len(storage) > 1:
        raise ConfigError(f"{where}: a cell is a latch or a flip-flop, not both")
    if storage == ["latch"]:
        _fields(liberty["latch"], ("enable", "data_in"), f"{where} latch")
    if storage == ["ff"]:
        _fields(liberty["ff"], ("clocked_on", "next_state"), f"{where} ff")

    leakage = liberty.get("leakage")
    if not isinstance(leakage, list) or not leakage:
        raise ConfigError(f"{where}: leakage must list one or more states")
    for text in leakage:
        _steps(cell, text, f"{where} leakage")

    arcs = liberty.get("arc")
    if not isinstance(arcs, list) or not arcs:
        raise ConfigError(f"{where}: no [[liberty.arc]]")
    for arc in arcs:
        _fields(arc, ("related", "timing_type", "rise", "fall"), f"{where} arc")
        there = f"{where} arc from {arc['related']}"
        if arc["related"] not in cell.inputs or arc["related"] in cell.pairs.values():
            raise ConfigError(f"{there}: {arc['related']} is no input that a sequence sets")
        if arc["timing_type"] not in TIMING_TYPES:
            raise ConfigError(f"{there}: timing_type must be one of {', '.join(TIMING_TYPES)}")
        if arc["timing_type"] != "combinational" and not storage:
            raise ConfigError(f"{there}: a {arc['timing_type']} arc needs a latch or ff table")
        for key in ("rise", "fall"):
            steps = _steps(cell, arc[key], f"{there} {key}")
            if len(steps) < 2 or arc["related"] not in steps[-1]:
                raise ConfigError(f"{there}: the last step of {key} must move {arc['related']}")

    for constraint in liberty.get("constraint", []):
        _fields(constraint, ("pin", "related", "edge", "open", "output"), f"{where} constraint")
        there = f"{where} constraint of {constraint['pin']}"
        for key in ("pin", "related"):
            if constraint[key] not in cell.inputs or constraint[key] in cell.pairs.values():
                raise ConfigError(f"{there}: {constraint[key]} is no input that a sequence sets")
        if constraint["edge"] not in EDGES:
            raise ConfigError(f"{there}: edge must be rise or fall, not {constraint['edge']!r}")
        if constraint["output"] not in cell.outputs:
            raise ConfigError(f"{there}: {constraint['output']} is no output")
        opened = sequence(constraint["open"])
        if len(opened) != 1:
            raise ConfigError(f"{there}: open must be one step")
        _steps(cell, " ".join([constraint["open"], f"{constraint['pin']}=0"]), f"{there} open")


_STEP = re.compile(r"^([A-Za-z]\w*)=([01])$")


def sequence(text):
    """'D=0 CK=1; CK=0; D=1' as a list of {pin: value} steps."""
    steps = []
    for part in str(text).split(";"):
        step = {}
        for item in part.split():
            match = _STEP.match(item)
            if not match:
                raise ConfigError(f"cannot read {item!r} in the sequence {text!r}")
            step[match.group(1)] = int(match.group(2))
        if not step:
            raise ConfigError(f"the sequence {text!r} has an empty step")
        steps.append(step)
    return steps


def outputs(name, cases=template.CASES):
    """Output pins that a cell's case table names, in its [liberty] table; none for a cell without one."""
    case = template.case(name, cases, required={})
    return list(case.get("liberty", {}).get("outputs", {}))


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 3 or sys.argv[1] != "outputs":
        print("usage: python -m zocal.characterise.config outputs CELL", file=sys.stderr)
        sys.exit(2)
    try:
        print(" ".join(outputs(sys.argv[2])))
    except (ConfigError, template.TemplateError) as error:
        print(f"config: {error}", file=sys.stderr)
        sys.exit(2)
