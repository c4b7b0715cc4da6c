#!/usr/bin/env python3
import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from zocal.characterise import config  # noqa: E402
from zocal.characterise.deck import DeckError, kit_models  # noqa: E402
from zocal.characterise.runner import RunError, Runner  # noqa: E402
from zocal.characterise.waves import WaveError  # noqa: E402

RESULTS = Path(__file__).resolve().parent / "results.md"
# spec rows of the sign-off run that carry div2_speed.top_ghz, by corner
TOP_ROWS = {"ss": "div2_top_frequency", "tt": "div2_top_frequency_tt"}
NETLISTS = {
    "extracted": (ROOT / "build/extracted/zc_buf_x1.spice", ROOT / "build/extracted/zc_div2_x1.spice"),
    "schematic": (ROOT / "cdl/zc_buf_x1.cdl", ROOT / "cdl/zc_div2_x1.cdl"),
}
# what the spec table's netlist column says for each kind
TABLE_NETLIST = {"extracted": "layout", "schematic": "schematic"}

# L1 levels and the divider criterion of the div2_speed bench
SWING = 0.3
LEAST_Q_SWING = 0.2
DRIFT = 0.1
# the check runs judge a longer window than the bench, so a slow slip shows
SETTLE = 16
JUDGED = 20
ABOVE_TOP_GHZ = 1.0
SENSITIVITY_GHZ = (5.0, 10.0, 20.0)
SENSITIVITY_SETTLE = 24
SENSITIVITY_JUDGED = 8
# amplitude bisection in log steps between these single-ended amplitudes, in V
AMPLITUDE_RANGE = (0.002, SWING / 2)
AMPLITUDE_STEPS = 7
OSCILLATION_NS = (1.0, 3.0)
# the free-running frequency must agree with the second run this closely
OSCILLATION_AGREEMENT = 0.05


class StudyError(RuntimeError):
    pass


# figures of the sign-off run

def read_top(tables, corner, kind):
    """The top input frequency in GHz that the spec tables of sign-off runs hold for a corner; the first table
    with the row counts."""
    for path in map(Path, tables):
        value = read_row(path, corner, kind)
        if value is not None:
            return value
    raise StudyError(f"no {TOP_ROWS.get(corner, 'top frequency row')} at {corner} in {', '.join(map(str, tables))}")


def read_row(path, corner, kind):
    if not path.is_file():
        raise StudyError(f"{path}: no spec table (run signoff on div2_speed first)")
    row = TOP_ROWS.get(corner)
    if row is None:
        raise StudyError(f"no top frequency row for corner {corner}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise StudyError(f"{path}: garbled header, no column {', '.join(sorted(missing))}")
        for line in reader:
            if line.get("row") != row or line.get("where") != corner:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise StudyError(f"{path}: {row} at {corner} is not a number ({line['value']!r})") from None
            if not math.isfinite(value) or value <= 0:
                raise StudyError(f"{path}: {row} at {corner} is {value}, not a frequency")
            if line.get("netlist") != TABLE_NETLIST[kind]:
                raise StudyError(f"{path}: {row} at {corner} comes from the {line.get('netlist')} netlist, "
                                 f"not the {kind} one")
            return value
    return None


# decks

def header(corner, title):
    lines = [title, *corner.model_lines(kit_models()), ".option seed=1", f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}", *[f".param {key}={value:g}" for key, value in corner.params.items()]]
    return lines


def circuit(netlists, clock_lines, buffered):
    """The DUT with a second divider on Q, clocked through zc_buf_x1 or straight from clock_lines."""
    buffer, divider = netlists
    lines = [f".include {divider}"]
    if buffered:
        lines += [f".include {buffer}", "XBUF A A_N CK CK_N VBIAS VCC VEE zc_buf_x1"]
    lines += ["XDUT CK CK_N Q Q_N TAP TAP_N VBIAS VCC VEE zc_div2_x1",
              "XLOAD Q Q_N QL QL_N CK CK_N VBIAS VCC VEE zc_div2_x1",
              "VSUP VCC 0 {vdd}", "VGND VEE 0 0", "VB VBIAS 0 {vbias}",
              "VTAP TAP 0 {vdd - 0.9}", "VTAPN TAP_N 0 {vdd - 1.2}", *clock_lines,
              ".ic v(xdut.s)={vdd} v(xdut.s_n)={vdd - 0.3} v(xload.s)={vdd} v(xload.s_n)={vdd - 0.3}"]
    return lines


def sine(node_p, node_n, amplitude, frequency_hz):
    mid = "{vdd - 1.05}"
    return [f"V{node_p} {node_p} 0 SIN({mid} {amplitude:g} {frequency_hz:g})",
            f"V{node_n} {node_n} 0 SIN({mid} {-amplitude:g} {frequency_hz:g})"]


def transient(lines, stop_s, step_s):
    return "\n".join([*lines, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      f"tran {step_s:g} {stop_s:g}", "wrdata wave.txt v(q) v(q_n)", "quit", ".endc", ".end"]) + "\n"


def step_for(period_s):
    return max(0.5e-12, min(2e-12, period_s / 40))


def divider_deck(corner, netlists, frequency_hz, amplitude=SWING / 2, buffered=True, settle=SETTLE, judged=JUDGED):
    period = 1 / frequency_hz
    clock = sine("A", "A_N", amplitude, frequency_hz) if buffered else sine("CK", "CK_N", amplitude, frequency_hz)
    title = f"* zc_div2_x1 at {frequency_hz / 1e9:g} GHz, {amplitude * 1e3:g} mV sine"
    stop = (settle + 2 * (judged + 1)) * period
    return transient(header(corner, title) + circuit(netlists, clock, buffered), stop, step_for(period))


def oscillation_deck(corner, netlists, step_s=0.5e-12):
    clock = ["VCK CK 0 {vdd - 1.05}", "VCKN CK_N 0 {vdd - 1.05}"]
    title = "* zc_div2_x1 with both clock inputs at the crossing"
    return transient(header(corner, title) + circuit(netlists, clock, False), OSCILLATION_NS[1] * 1e-9, step_s)


# judging a waveform

def rising_crossings(waves, start_ps):
    """Times in ps at which Q rises through Q_N after start_ps, interpolated between points."""
    difference = waves["v(q)"] - waves["v(q_n)"]
    time = waves.time
    index = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0) & (time[1:] > start_ps))[0]
    share = -difference[index] / (difference[index + 1] - difference[index])
    return time[index] + share * (time[index + 1] - time[index])


def locked(waves, frequency_hz, settle, judged):
    """Whether Q halves the input over the judged window: a straight-line fit of the rising crossings must
    have a slope of two input periods within 0.5%, lie within DRIFT periods of every crossing, and Q must swing
    LEAST_Q_SWING. Returns (verdict, reason)."""
    period_ps = 1e12 / frequency_hz
    start = settle * period_ps
    stop = start + 2 * (judged + 1) * period_ps
    if waves.time[-1] < stop - period_ps / 10:
        raise StudyError(f"{waves.path}: the run stops before its judged window")
    window = (waves.time >= start) & (waves.time <= stop)
    q = waves["v(q)"][window]
    swing = float(q.max() - q.min())
    if swing < LEAST_Q_SWING:
        return False, f"Q swings {swing * 1e3:.0f} mV"
    rises = rising_crossings(waves, start)
    rises = rises[rises <= stop]
    if len(rises) < judged:
        return False, f"{len(rises)} rising crossings where {judged + 1} are due"
    count = np.arange(len(rises))
    slope, offset = np.polyfit(count, rises, 1)
    if abs(slope / (2 * period_ps) - 1) > 0.005:
        return False, f"Q period {slope:.2f} ps against {2 * period_ps:.2f} ps"
    residual = float(np.abs(rises - (slope * count + offset)).max())
    if residual > DRIFT * period_ps:
        return False, f"a crossing lies {residual:.2f} ps off the line"
    return True, f"locked, Q swings {swing * 1e3:.0f} mV"


def oscillation(waves):
    """Frequency in GHz and single-ended swing in V of a free-running Q, or (0, swing) when it does not run."""
    start = OSCILLATION_NS[0] * 1e3
    q = waves["v(q)"][waves.time >= start]
    swing = float(q.max() - q.min()) if len(q) else 0.0
    rises = rising_crossings(waves, start)
    if len(rises) < 4 or swing < LEAST_Q_SWING / 2:
        return 0.0, swing
    periods = np.diff(rises)
    if periods.max() > 1.05 * periods.min():
        raise StudyError(f"{waves.path}: the free-running periods spread from {periods.min():.2f} to "
                         f"{periods.max():.2f} ps")
    return 1e3 / float(periods.mean()), swing


def level_frequency(waves):
    """Free-running frequency in GHz from Q alone: crossings of its own mid level, two a period."""
    start = OSCILLATION_NS[0] * 1e3
    window = waves.time >= start
    time, q = waves.time[window], waves["v(q)"][window]
    if len(q) < 2:
        raise StudyError(f"{waves.path}: no points after {start:g} ps")
    middle = (q.max() + q.min()) / 2
    above = q >= middle
    index = np.nonzero(above[:-1] != above[1:])[0]
    if len(index) < 3:
        return 0.0
    share = (middle - q[index]) / (q[index + 1] - q[index])
    crossings = time[index] + share * (time[index + 1] - time[index])
    return 1e3 * (len(crossings) - 1) / 2 / float(crossings[-1] - crossings[0])


def oscillation_agrees(first, second):
    """The free-running frequency of the study against the second run within OSCILLATION_AGREEMENT."""
    if first == 0 or second == 0:
        return first == second
    return max(first / second, second / first) - 1 <= OSCILLATION_AGREEMENT


# runs

def divides(runner, corner, netlists, frequency_hz, **options):
    waves = runner.run(divider_deck(corner, netlists, frequency_hz, **options))
    return locked(waves, frequency_hz, options.get("settle", SETTLE), options.get("judged", JUDGED))


def sensitivity(runner, corner, netlists, frequency_hz):
    """Least single-ended amplitude in mV at which the divider still halves a sine at its own CK, or None when
    it fails at the full L1 amplitude."""
    options = {"buffered": False, "settle": SENSITIVITY_SETTLE, "judged": SENSITIVITY_JUDGED}
    high = AMPLITUDE_RANGE[1]
    if not divides(runner, corner, netlists, frequency_hz, amplitude=high, **options)[0]:
        return None
    low = AMPLITUDE_RANGE[0]
    if divides(runner, corner, netlists, frequency_hz, amplitude=low, **options)[0]:
        return low * 1e3
    for _ in range(AMPLITUDE_STEPS):
        middle = math.sqrt(low * high)
        if divides(runner, corner, netlists, frequency_hz, amplitude=middle, **options)[0]:
            high = middle
        else:
            low = middle
    return high * 1e3


def revision():
    try:
        found = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                               text=True, timeout=30)
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain"], capture_output=True, text=True,
                                 timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "a copy outside git"
    if found.returncode != 0:
        return "a copy outside git"
    return f"commit {found.stdout.strip()}" + (" with uncommitted changes" if changed.stdout.strip() else "")


def study(corner, netlists, top_ghz, runner, agreement_only=False):
    result = {"corner": corner.name, "top": top_ghz}
    top_hz = top_ghz * 1e9
    result["at_top"] = divides(runner, corner, netlists, top_hz)
    result["above_top"] = divides(runner, corner, netlists, top_hz + ABOVE_TOP_GHZ * 1e9)
    result["agrees"] = result["at_top"][0] and not result["above_top"][0]
    if agreement_only:
        return result
    result["oscillation"] = oscillation(runner.run(oscillation_deck(corner, netlists)))
    # second run at half the step, measured on Q alone
    second = level_frequency(runner.run(oscillation_deck(corner, netlists, step_s=0.25e-12)))
    if not oscillation_agrees(result["oscillation"][0], second):
        raise StudyError(f"{corner.name}: the free-running frequency {result['oscillation'][0]:.2f} GHz and the "
                         f"second run's {second:.2f} GHz disagree")
    result["oscillation_second"] = second
    points = [*SENSITIVITY_GHZ, top_ghz]
    found = runner.map(lambda ghz: sensitivity(runner, corner, netlists, ghz * 1e9), points)
    result["sensitivity"] = list(zip(points, found))
    return result


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def table(results, kind, netlists, values):
    lines = ["<!-- generated by studies/div2_speed/run.py; rerun it rather than editing -->", "",
             "# zc_div2_x1 speed", "",
             f"These figures come from {revision()}, the {kind} netlists "
             f"{', '.join(shown(path) for path in netlists)}, and the top input frequency of bench div2_speed "
             f"in {', '.join(shown(path) for path in values)}. VBIAS is the fixed source of each corner.", "",
             f"A second simulation, run here with ngspice on the same netlists, drives the divider through "
             f"zc_buf_x1 at the top frequency and {ABOVE_TOP_GHZ:g} GHz above it and judges {JUDGED} output periods "
             "by a straight-line fit of the rising Q crossings. It must lock at the top and fail above it.", "",
             "The free-running frequency is run a second time at half the time step and read from the "
             "crossings of Q alone through its own mid level. The two must agree within "
             f"{OSCILLATION_AGREEMENT:.0%}.", "",
             "| corner | top (GHz) | at the top | 1 GHz above | agrees | free-running Q (GHz) "
             "| second run (GHz) | free-running swing (mV) |",
             "|---|---|---|---|---|---|---|---|"]
    for item in results:
        frequency, swing = item["oscillation"]
        lines.append(f"| {item['corner']} | {item['top']:g} | {item['at_top'][1]} | {item['above_top'][1]} | "
                     f"{'yes' if item['agrees'] else 'NO'} | {frequency:.1f} | {item['oscillation_second']:.1f} | "
                     f"{swing * 1e3:.0f} |")
    lines += ["", "The sensitivity is the least single-ended sine amplitude at the divider's own CK, around the L1 "
              "crossing level, at which Q still halves the input over "
              f"{SENSITIVITY_JUDGED} output periods after {SENSITIVITY_SETTLE} input periods.", "",
              "| corner | input (GHz) | least amplitude (mV) |", "|---|---|---|"]
    for item in results:
        for ghz, amplitude in item["sensitivity"]:
            text = "fails at 150" if amplitude is None else f"{amplitude:.1f}"
            lines.append(f"| {item['corner']} | {ghz:g} | {text} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python studies/div2_speed/run.py")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--kind", choices=sorted(NETLISTS), default="extracted")
    parser.add_argument("--values", nargs="+", default=[str(ROOT / "build/signoff/zocal/spec/values.csv")])
    parser.add_argument("--out", default=str(ROOT / "build/studies/div2_speed"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--agreement", action="store_true",
                        help="only the second simulation at the top and above it; results.md is left as it is")
    args = parser.parse_args(argv)
    netlists = NETLISTS[args.kind]
    try:
        for path in netlists:
            if not path.is_file():
                raise StudyError(f"{path}: no netlist (run signoff extract first)")
        corners = {item.name: item for item in config.corners()}
        results = []
        for name in args.corners:
            if name not in corners:
                raise StudyError(f"no corner named {name}")
            top = read_top(args.values, name, args.kind)
            runner = Runner(Path(args.out) / name, args.jobs)
            results.append(study(corners[name], netlists, top, runner, args.agreement))
    except (StudyError, RunError, WaveError, DeckError, config.ConfigError) as error:
        print(f"div2 speed: {error}", file=sys.stderr)
        return 2
    if not args.agreement:
        Path(args.results).write_text(table(results, args.kind, netlists, args.values))
    for item in results:
        print(f"{item['corner']}: top {item['top']:g} GHz, at the top {item['at_top'][1]}, "
              f"{ABOVE_TOP_GHZ:g} GHz above {item['above_top'][1]}: {'agree' if item['agrees'] else 'DISAGREE'}")
    return 0 if all(item["agrees"] for item in results) else 1


if __name__ == "__main__":
    sys.exit(main())
