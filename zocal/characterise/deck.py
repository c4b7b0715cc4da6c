import os
from dataclasses import dataclass, field
from pathlib import Path

from zocal.characterise.config import evaluate


class DeckError(ValueError):
    pass


@dataclass
class Stimulus:
    """Input steps of one run: (time in ps of the edge's input threshold, {pin: value}); the first step is
    the state at time 0. Complement pins follow their pair."""
    steps: list
    stop_ps: float
    slew_ps: dict = field(default_factory=dict)
    load_ff: dict = field(default_factory=dict)
    default_slew_ps: float = 20.0


def kit_models(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    path = root / "ihp-sg13g2/libs.tech/ngspice/models"
    if not (path / "cornerHBT.lib").is_file():
        raise DeckError(f"{path}: the kit's ngspice models are not there (is PDK_ROOT set?)")
    return path


def edge_points(waveform, thresholds, start, end, at_ps, slew_ps):
    """PWL points (ps, V) of one edge whose input threshold falls at at_ps and whose
    lower-to-upper threshold time is slew_ps."""
    def time_at(share):
        for (t0, s0), (t1, s1) in zip(waveform, waveform[1:]):
            if s0 <= share <= s1 and s1 > s0:
                return t0 + (t1 - t0) * (share - s0) / (s1 - s0)
        raise DeckError(f"the waveform never reaches share {share}")

    lower = time_at(thresholds["slew_lower_pct"] / 100)
    upper = time_at(thresholds["slew_upper_pct"] / 100)
    middle = time_at(thresholds["input_pct"] / 100)
    scale = slew_ps / (upper - lower)
    return [(at_ps + (time - middle) * scale, start + (end - start) * share) for time, share in waveform]


def values_in_time(cell, stimulus):
    """Every input's logic value after each step, complements included."""
    state = {}
    history = []
    for time, step in stimulus.steps:
        for pin, value in step.items():
            if pin not in cell.inputs:
                raise DeckError(f"{cell.name} has no input {pin}")
            state[pin] = value
            if pin in cell.pairs:
                state[cell.pairs[pin]] = 1 - value
        history.append((time, dict(state)))
    missing = [pin for pin in cell.inputs if pin not in history[0][1]]
    if missing:
        raise DeckError(f"the first step leaves {', '.join(missing)} unset")
    return history


def pwl(cell, corner, setup, stimulus, pin):
    history = values_in_time(cell, stimulus)
    value = history[0][1][pin]
    points = [(0.0, cell.level(pin, value, corner))]
    for time, state in history[1:]:
        if state[pin] == value:
            continue
        slew = stimulus.slew_ps.get(pin, stimulus.slew_ps.get(_base(cell, pin), stimulus.default_slew_ps))
        edge = edge_points(setup.waveform, setup.thresholds, cell.level(pin, value, corner),
                           cell.level(pin, state[pin], corner), time, slew)
        if edge[0][0] <= points[-1][0]:
            raise DeckError(f"edges of {pin} overlap at {time} ps")
        points += edge
        value = state[pin]
    return points


def _base(cell, pin):
    for base, complement in cell.pairs.items():
        if complement == pin:
            return base
    return pin


def start_lines(cell, corner, netlist):
    """Initial conditions on the start nets. ngspice passes over an .ic on a net that is not there, so every
    net must be a port or a word of the netlist."""
    if not cell.start:
        return []
    path = Path(netlist)
    if not path.is_file():
        raise DeckError(f"{path}: no netlist to find the start nets in")
    words = set(path.read_text(errors="replace").lower().split())
    lines = []
    for net, value in cell.start.items():
        if net in cell.ports:
            node = net
        elif net.lower() in words:
            node = f"XDUT.{net}"
        else:
            raise DeckError(f"{path}: start names {net}, which is no net of the netlist")
        lines.append(f".ic v({node})={evaluate(value, corner):g}")
    return lines


def deck(cell, corner, setup, stimulus, netlist, title, kit=None):
    kit = kit or kit_models()
    lines = [f"* {title}", *corner.model_lines(kit), ".option seed=1", f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in corner.params.items()]
    lines += [f".include {netlist}", f"XDUT {' '.join(cell.ports)} {cell.name}",
              f"VVCC VCC 0 {corner.vdd:g}", "VVEE VEE 0 0"]
    for port, value in cell.bias.items():
        lines.append(f"V{port} {port} 0 {evaluate(value, corner):g}")
    for pin in cell.inputs:
        points = pwl(cell, corner, setup, stimulus, pin)
        body = " ".join(f"{time * 1e-12:.6e} {volts:.6g}" for time, volts in points)
        lines.append(f"V{pin} {pin} 0 PWL({body})")
    for pin in cell.outputs:
        load = stimulus.load_ff.get(pin, 0.0)
        if load > 0:
            lines.append(f"C{pin} {pin} 0 {load:g}f")
    lines += start_lines(cell, corner, netlist)
    sources = ["VVCC", "VVEE", *[f"V{port}" for port in cell.bias], *[f"V{pin}" for pin in cell.inputs]]
    probes = [f"v({pin})" for pin in (*cell.inputs, *cell.outputs, *cell.bias)] + [f"i({source})" for source in sources]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {setup.step_ps:g}p {stimulus.stop_ps:g}p 0 {setup.step_ps * 10:g}p",
              f"wrdata wave.txt {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
