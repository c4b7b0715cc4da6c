#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
CANDIDATES = ("shunt_reference", "mirror_reference")
OUT = ROOT / "build/studies/bias_reference"

CORNERS = {"tt": ("hbt_typ", "res_typ", "mos_tt"), "ss": ("hbt_wcs", "res_wcs", "mos_ss"),
           "ff": ("hbt_bcs", "res_bcs", "mos_ff")}
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.135, 3.3, 3.465)
WINDOW = (0.56, 0.64)
START_SUPPLY = 2.45
START_POINT = ("ff", 125)
# the datasheet allows ramps down to 100 ns; the 10 ns run shows where start-up falls behind
RAMPS = (1e-6, 100e-9, 10e-9)
FASTEST_RAMP = 100e-9
START_DEVICE = "XQSU"
BASES = [f"t{index}" for index in range(4)] + [f"u{index}" for index in range(3)]


class StudyError(RuntimeError):
    pass


def row_load():
    # the tail bases of a full prescaler row: four x1 tails and three x2 tails, each
    # collector two V_BE under VCC as under a clock follower and a clock device
    lines = ["XD1 VCC VCC COLM 0 npn13G2 Nx=10", "XD2 COLM COLM COL 0 npn13G2 Nx=10"]
    for index in range(4):
        lines += [f"XT{index} COL VBIAS NT{index} 0 npn13G2 Nx=2",
                  f"XRT{index}A NT{index} NM{index} 0 rppd w=1.2u l=1.12u m=1 b=0",
                  f"XRT{index}B NM{index} 0 0 rppd w=1.2u l=1.12u m=1 b=0"]
    for index in range(3):
        lines += [f"XU{index} COL VBIAS NU{index} 0 npn13G2 Nx=4",
                  f"XRU{index}A NU{index} NV{index} 0 rppd w=2.4u l=1.12u m=1 b=0",
                  f"XRU{index}B NV{index} 0 0 rppd w=2.4u l=1.12u m=1 b=0"]
    return "\n".join(lines) + "\n"


def circuit(candidate, start=True):
    text = (HERE / f"{candidate}.sp").read_text()
    if start:
        return text
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith(START_DEVICE + " ")]
    if len(lines) - len(kept) != 1:
        raise StudyError(f"{candidate}: no single start-up device {START_DEVICE}")
    return "\n".join(kept) + "\n"


def has_start_device(candidate):
    lines = (HERE / f"{candidate}.sp").read_text().splitlines()
    return any(line.startswith(START_DEVICE + " ") for line in lines)


def header(title, candidate, corner, temp, start=True):
    hbt, res, mos = CORNERS[corner]
    return (f"{title}\n.lib cornerHBT.lib {hbt}\n.lib cornerRES.lib {res}\n.lib cornerMOShv.lib {mos}\n"
            f".temp {temp}\n" + circuit(candidate, start) + f"XREF VBIAS VCC 0 {candidate}\n" + row_load())


def dc_deck(candidate, corner, temp, supply):
    return (header(f"{candidate} at {corner}, {temp} C, {supply} V", candidate, corner, temp)
            # the mirror candidate also rests at zero current, so the solver is started near the live state,
            # which the ramp runs reach from zero
            + f"VSUP VCC 0 {supply}\n.nodeset v(VBIAS)=1.45\n.control\nset num_threads=1\nop\n"
            + "let row_base = " + " + ".join(f"@q.x{name}.qnpn13g2[ib]" for name in BASES) + "\n"
            + "let tail_vce = v(COL) - v(NT0)\n"
            + "let shunt = @q.xref.xq3.qnpn13g2[ic]\n"
            + "echo RESULT vbias $&v(VBIAS) vre_x1 $&v(NT0) vre_x2 $&v(NU0) tail_vce $&tail_vce"
            + " shunt $&shunt row_base $&row_base supply $&i(VSUP)\n"
            + ".endc\n.end\n")


def ramp_deck(candidate, corner, temp, ramp, start=True):
    stop = 2 * ramp
    return (header(f"{candidate} start-up at {corner}, {temp} C", candidate, corner, temp, start)
            + f"VSUP VCC 0 PWL(0 0 {ramp:g} 3.465)\n.control\nset num_threads=1\n"
            + f"tran {ramp / 1000:g} {stop:g}\n"
            + f"meas tran t_pass when v(VCC)={START_SUPPLY} rise=1\n"
            + "meas tran vre_pass find v(NT0) at=$&t_pass\n"
            + f"meas tran vre_end find v(NT0) at={stop * 0.999:g}\n"
            # the first moment at which V_RE reaches the window, or 1 s when it never does
            + f"let late = v(NT0) lt {WINDOW[0]}\n"
            + "let t_up = vecmin(time + late)\n"
            + "echo RESULT t_pass $&t_pass vre_pass $&vre_pass vre_end $&vre_end t_up $&t_up\n.endc\n.end\n")


def parse(output, keys, where):
    values = {}
    for line in output.splitlines():
        if not line.startswith("RESULT "):
            continue
        words = line.split()[1:]
        if len(words) % 2:
            raise StudyError(f"{where}: garbled line {line!r}")
        for key, text in zip(words[::2], words[1::2]):
            try:
                values[key] = float(text)
            except ValueError:
                raise StudyError(f"{where}: {key} is not a number ({text!r})") from None
    missing = [key for key in keys if key not in values]
    if missing:
        raise StudyError(f"{where}: no value for {', '.join(missing)}")
    return values


def run_deck(name, text, keys):
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=str(pdk), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"{name}: ngspice exit {done.returncode}, see {folder / 'ngspice.log'}")
    return parse(done.stdout, keys, name)


def extremes(points):
    """Lowest and highest V_RE of the x1 tail, each with its point."""
    if not points:
        raise StudyError("no operating point to judge")
    low = min(points, key=lambda point: point["vre_x1"])
    high = max(points, key=lambda point: point["vre_x1"])
    return low, high


def judge(low, high, start):
    faults = []
    if low["vre_x1"] < WINDOW[0]:
        faults.append(f"V_RE {low['vre_x1']:.4f} V under {WINDOW[0]} V")
    if high["vre_x1"] > WINDOW[1]:
        faults.append(f"V_RE {high['vre_x1']:.4f} V over {WINDOW[1]} V")
    if start["vre_pass"] < WINDOW[0]:
        faults.append(f"V_RE {start['vre_pass']:.4f} V when VCC passes {START_SUPPLY} V")
    return faults


INTRO = {
    "shunt_reference": "A delta-V_BE core draws its current through the upper resistor of a V_BE multiplier, "
                       "whose transistor shunts VBIAS. The whole is fed from VCC through RS.",
    "mirror_reference": "The same core and multiplier are fed by an hv PMOS mirror, whose input current is set "
                        "by VBIAS through XQ4 and XRE4. The loop can rest at zero current, and the start-up "
                        "device XQSU, whose base sits on three diodes from VCC, pulls the mirror on until VBIAS "
                        "is up.",
}


def time_text(value):
    return "never" if value >= 1 else f"{value * 1e9:.1f} ns"


def section(candidate, points, statics, ramps, faults):
    has_device = has_start_device(candidate)
    out = [f"## {candidate}", "", INTRO[candidate] + f" The circuit is `{candidate}.sp` beside this page.", "",
           "| corner | temperature (°C) | VCC (V) | VBIAS (V) | V_RE x1 (V) | V_RE x2 (V) | shunt (mA) | supply (mA) |",
           "|---|---|---|---|---|---|---|---|"]
    for point in points:
        out.append(f"| {point['corner']} | {point['temp']} | {point['supply_v']:.3f} | {point['vbias']:.4f} "
                   f"| {point['vre_x1']:.4f} | {point['vre_x2']:.4f} | {point['shunt'] * 1e3:.3f} "
                   f"| {-point['supply'] * 1e3:.2f} |")
    out += ["", "The supply current includes the row's tails. "
            f"Held at {START_SUPPLY} V, the reference gives these V_RE:", "",
            "| corner | temperature (°C) | V_RE x1 (V) | x1 tail V_CE (V) | shunt (mA) | row base current (mA) |",
            "|---|---|---|---|---|---|"]
    for point in statics:
        out.append(f"| {point['corner']} | {point['temp']} | {point['vre_x1']:.4f} | {point['tail_vce']:.3f} "
                   f"| {point['shunt'] * 1e3:.3f} | {point['row_base'] * 1e3:.3f} |")
    corner, temp = START_POINT
    out += ["", f"Supply ramps from 0 to 3.465 V at {corner} and {temp} °C, each run from zero:", "",
            f"| ramp | start-up device | V_RE when VCC passes {START_SUPPLY} V (V) | V_RE reaches {WINDOW[0]} V at "
            "| VCC passes 2.45 V at | V_RE at the end (V) |", "|---|---|---|---|---|---|"]
    for (ramp, start), values in ramps.items():
        out.append(f"| {ramp * 1e9:g} ns | {('in' if start else 'removed') if has_device else 'none'} | {values['vre_pass']:.4f} "
                   f"| {time_text(values['t_up'])} | {time_text(values['t_pass'])} | {values['vre_end']:.4f} |")
    out += ["", f"Against the window of {WINDOW[0]} to {WINDOW[1]} V from {SUPPLIES[0]} to {SUPPLIES[-1]} V "
            f"and the start-up rule on ramps of {FASTEST_RAMP * 1e9:g} ns and slower with the start-up device in place:", ""]
    out += [f"- {fault}" for fault in faults] or ["- every point holds"]
    return out


def report(sections):
    out = ["# Bias reference candidates", "",
           "Each candidate is loaded by the tail bases of a full prescaler row (four x1 tails of Nx=2 on two "
           "1.2 µm load units, three x2 tails of Nx=4 on two 2.4 µm units), with each collector two V_BE under "
           "VCC. V_RE is read on one x1 tail and one x2 tail. This page was written by "
           "`python3 studies/bias_reference/run.py`, which stops with an error when a value is missing or not "
           "a number. The operating points are solved from a starting guess of 1.45 V on VBIAS, because a "
           "reference that can rest at zero current has two; the ramp runs start from zero.", ""]
    for lines in sections:
        out += lines + [""]
    return "\n".join(out)


def study(candidate, pool):
    keys = ["vbias", "vre_x1", "vre_x2", "tail_vce", "shunt", "row_base", "supply"]
    grid = [(corner, temp, supply) for corner in CORNERS for temp in TEMPERATURES for supply in SUPPLIES]
    low_supply = [(corner, temp, START_SUPPLY) for corner in CORNERS for temp in TEMPERATURES]

    def operating_point(case):
        corner, temp, supply = case
        name = f"{candidate}_dc_{corner}_{temp}_{supply}".replace("-", "m")
        values = run_deck(name, dc_deck(candidate, corner, temp, supply), keys)
        return dict(values, corner=corner, temp=temp, supply_v=supply)

    cases = [(ramp, True) for ramp in RAMPS]
    if has_start_device(candidate):
        cases.append((RAMPS[0], False))
    ramp_jobs = {case: pool.submit(run_deck, f"{candidate}_ramp_{case[0] * 1e9:g}ns_{int(case[1])}",
                                   ramp_deck(candidate, *START_POINT, *case),
                                   ["t_pass", "vre_pass", "vre_end", "t_up"]) for case in cases}
    points = list(pool.map(operating_point, grid))
    statics = list(pool.map(operating_point, low_supply))
    ramps = {case: job.result() for case, job in ramp_jobs.items()}
    low, high = extremes(points)
    slowest = min(values["vre_pass"] for (ramp, start), values in ramps.items() if start and ramp >= FASTEST_RAMP)
    faults = judge(low, high, {"vre_pass": slowest})
    return section(candidate, points, statics, ramps, faults), low, high, slowest


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=HERE / "results.md")
    args = parser.parse_args()
    sections = []
    with ThreadPoolExecutor(args.jobs) as pool:
        for candidate in CANDIDATES:
            lines, low, high, slowest = study(candidate, pool)
            sections.append(lines)
            print(f"{candidate}: V_RE {low['vre_x1']:.4f} to {high['vre_x1']:.4f} V, "
                  f"{slowest:.4f} V when VCC passes {START_SUPPLY} V")
    args.out.write_text(report(sections))


if __name__ == "__main__":
    main()
