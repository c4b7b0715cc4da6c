#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zocal import template
from zocal.checks import swing

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/zocal.limits.toml"
RUNS = Path(os.environ.get("FOLLOWER_LEVELS_RUN", ROOT / "build/studies/follower_levels"))
TEMPERATURES = (-40, 27, 125)
NOMINAL_MA = (0.5, 1.0)
SWINGS = (0.30, 0.35)
PULL_DOWN_W = 1.2
SIZING_CORNER, SIZING_TEMP = "tt", 27


class StudyError(RuntimeError):
    pass


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2/libs.tech/ngspice"


def corners():
    table = {}
    for entry in template.read_toml(LIMITS).get("corner", []):
        table[entry["name"]] = (float(entry["vdd"]), entry.get("hbt", "typ"), entry.get("res", "typ"))
    if SIZING_CORNER not in table:
        raise StudyError(f"{LIMITS}: no corner {SIZING_CORNER}")
    return table


def header(title, corner, temp):
    vdd, hbt, res = corners()[corner]
    kit = models()
    return (f"{title}\n"
            f".lib {kit}/models/cornerHBT.lib hbt_{hbt}\n"
            f".lib {kit}/models/cornerRES.lib res_{res}\n"
            f".temp {temp}\n"
            f"VCC vcc 0 {vdd}\n"
            "VC vcc c 0\n"
            f"VB b 0 {vdd - SWINGS[0]:.4f}\n"
            "XF c b e 0 npn13G2 Nx=1\n"), vdd


def run(name, deck, keys):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    shutil.copy(models() / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"{name}: ngspice exit {done.returncode}, see {folder / 'run.log'}")
    values = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if words[:1] == ["RESULT"] and len(words) == 3:
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise StudyError(f"{name}: {words[1]} is {words[2]!r}, not a number") from None
    missing = [key for key in keys if key not in values]
    if missing:
        raise StudyError(f"{name}: no {', '.join(missing)} in {folder / 'run.log'}")
    return values


def size(nominal_ma):
    """Pull-down length (um) for the nominal current at tt, 27 C and the low input level."""
    deck, _ = header(f"follower sizing, {nominal_ma} mA", SIZING_CORNER, SIZING_TEMP)
    deck += (f"IE e 0 dc {nominal_ma}m\n"
             ".control\nset num_threads=1\nop\n"
             "let emitter = v(e)\necho RESULT emitter $&emitter\n"
             ".endc\n.end\n")
    emitter = run(f"size_{nominal_ma}ma", deck, ["emitter"])["emitter"]
    rsh = swing.kit_sheet_values()[corners()[SIZING_CORNER][2]]
    body = emitter / (nominal_ma * 1e-3) - 2 * swing.RPPD_HEAD_OHM_UM / PULL_DOWN_W
    width = PULL_DOWN_W + swing.RPPD_SUBCIRCUIT_DW + swing.RPPD_XW
    return round(body * width / rsh / template.GRID) * template.GRID


def levels(nominal_ma, length, corner, temp):
    deck, vdd = header(f"follower, {nominal_ma} mA nominal, {corner}, {temp} C", corner, temp)
    deck += f"XR e 0 0 rppd w={PULL_DOWN_W}u l={length:.3f}u m=1 b=0\n.control\nset num_threads=1\n"
    states = [("high", vdd)] + [(f"low{round(s * 1e3)}", vdd - s) for s in SWINGS]
    for tag, base in states:
        deck += (f"alter VB dc = {base:.4f}\nop\n"
                 f"let {tag}_ma = i(VC) * 1e3\nlet {tag}_vce = v(c) - v(e)\n"
                 f"echo RESULT {tag}_ma $&{tag}_ma\necho RESULT {tag}_vce $&{tag}_vce\n")
    keys = [f"{tag}_{figure}" for tag, _ in states for figure in ("ma", "vce")]
    return run(f"{nominal_ma}ma_{corner}_{temp}", deck + ".endc\n.end\n", keys)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on the PATH")

    lengths = {nominal: size(nominal) for nominal in NOMINAL_MA}
    points = [(nominal, corner, temp) for nominal in NOMINAL_MA for corner in corners() for temp in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        jobs = {point: pool.submit(levels, point[0], lengths[point[0]], *point[1:]) for point in points}
        results = {point: job.result() for point, job in jobs.items()}

    low = f"low{round(SWINGS[0] * 1e3)}"
    wide = f"low{round(SWINGS[-1] * 1e3)}"
    print(f"clock follower npn13G2 Nx=1, collector on VCC, rppd pull-down w {PULL_DOWN_W} um sized for its "
          f"nominal current at {SIZING_CORNER}, {SIZING_TEMP} C and base at VCC - {SWINGS[0]:.2f} V")
    print()
    print(f"| nominal (mA) | pull-down l (um) | corner | temperature (C) | I, base at VCC (mA) "
          f"| I, base at VCC - {SWINGS[0]:.2f} V (mA) | V_CE there (V) | V_CE, base at VCC - {SWINGS[-1]:.2f} V (V) |")
    print("|---" * 8 + "|")
    for (nominal, corner, temp), values in results.items():
        print(f"| {nominal} | {lengths[nominal]:.3f} | {corner} | {temp} | {values['high_ma']:.3f} "
              f"| {values[f'{low}_ma']:.3f} | {values[f'{low}_vce']:.3f} | {values[f'{wide}_vce']:.3f} |")
    print()
    for nominal in NOMINAL_MA:
        mine = {point[1:]: values for point, values in results.items() if point[0] == nominal}
        reference = mine[(SIZING_CORNER, SIZING_TEMP)]
        cold = [values for (corner, temp), values in mine.items() if temp == min(TEMPERATURES)]
        rise = max(values[key] / reference[key] for (corner, _), values in mine.items() if corner == "ff"
                   for key in ("high_ma", f"{low}_ma"))
        print(f"{nominal} mA nominal, V_CE at {min(TEMPERATURES)} C: at most "
              f"{max(values[f'{low}_vce'] for values in cold):.3f} V with S {SWINGS[0]:.2f} V, "
              f"{max(values[f'{wide}_vce'] for values in cold):.3f} V with S {SWINGS[-1]:.2f} V")
        print(f"{nominal} mA nominal, current at ff: up to {rise:.3f} times its value at "
              f"{SIZING_CORNER} and {SIZING_TEMP} C")
        print(f"{nominal} mA nominal, least current with base at VCC - {SWINGS[0]:.2f} V: "
              f"{min(values[f'{low}_ma'] for values in mine.values()):.3f} mA")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, swing.SwingInputError, template.TemplateError) as error:
        raise SystemExit(f"follower_levels: {error}")
