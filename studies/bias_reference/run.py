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
REFERENCE = HERE / "shunt_reference.sp"
OUT = ROOT / "build/studies/bias_reference"

CORNERS = {"tt": ("hbt_typ", "res_typ"), "ss": ("hbt_wcs", "res_wcs"), "ff": ("hbt_bcs", "res_bcs")}
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.135, 3.3, 3.465)
WINDOW = (0.56, 0.64)
START_SUPPLY = 2.45
START_POINT = ("ff", 125)
RAMP = 1e-6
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


def header(title, corner, temp):
    hbt, res = CORNERS[corner]
    return (f"{title}\n.lib cornerHBT.lib {hbt}\n.lib cornerRES.lib {res}\n.temp {temp}\n"
            + REFERENCE.read_text() + "XREF VBIAS VCC 0 shunt_reference\n" + row_load())


def dc_deck(corner, temp, supply):
    return (header(f"bias reference at {corner}, {temp} C, {supply} V", corner, temp)
            + f"VSUP VCC 0 {supply}\n.control\nset num_threads=1\nop\n"
            + "let row_base = " + " + ".join(f"@q.x{name}.qnpn13g2[ib]" for name in BASES) + "\n"
            + "let tail_vce = v(COL) - v(NT0)\n"
            + "let shunt = @q.xref.xq3.qnpn13g2[ic]\n"
            # the body current of rppd is counted from its second terminal to its first
            + "let feed = -@n.xref.xrs.nr1[ibody]\n"
            + "echo RESULT vbias $&v(VBIAS) vre_x1 $&v(NT0) vre_x2 $&v(NU0) tail_vce $&tail_vce"
            + " shunt $&shunt feed $&feed row_base $&row_base\n"
            + ".endc\n.end\n")


def ramp_deck(corner, temp):
    stop = 2 * RAMP
    return (header(f"bias reference start-up at {corner}, {temp} C", corner, temp)
            + f"VSUP VCC 0 PWL(0 0 {RAMP:g} 3.465)\n.control\nset num_threads=1\n"
            + f"tran {RAMP / 1000:g} {stop:g}\n"
            + f"meas tran t_pass when v(VCC)={START_SUPPLY} rise=1\n"
            + "meas tran vre_pass find v(NT0) at=$&t_pass\n"
            + f"meas tran vre_end find v(NT0) at={stop * 0.999:g}\n"
            + "echo RESULT vre_pass $&vre_pass vre_end $&vre_end\n.endc\n.end\n")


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


def report(points, start, statics, faults):
    out = ["# Bias reference candidate: the V_BE-multiplier shunt reference", "",
           "The circuit is `shunt_reference.sp` beside this page. The load is the tail bases of a full "
           "prescaler row (four x1 tails of Nx=2 on two 1.2 µm load units, three x2 tails of Nx=4 on "
           "two 2.4 µm units), with each collector two V_BE under VCC. V_RE is read on one x1 tail and "
           "one x2 tail. The tables were written by `python3 studies/bias_reference/run.py`, which "
           "stops with an error when a value is missing or not a number.", "",
           "| corner | temperature (°C) | VCC (V) | VBIAS (V) | V_RE x1 (V) | V_RE x2 (V) | shunt (mA) | feed (mA) |",
           "|---|---|---|---|---|---|---|---|"]
    for point in points:
        out.append(f"| {point['corner']} | {point['temp']} | {point['supply']:.3f} | {point['vbias']:.4f} "
                   f"| {point['vre_x1']:.4f} | {point['vre_x2']:.4f} | {point['shunt'] * 1e3:.3f} "
                   f"| {point['feed'] * 1e3:.3f} |")
    out += ["", f"Held at {START_SUPPLY} V, the reference gives these V_RE:", "",
            "| corner | temperature (°C) | V_RE x1 (V) | x1 tail V_CE (V) | shunt (mA) | row base current (mA) |",
            "|---|---|---|---|---|---|"]
    for point in statics:
        out.append(f"| {point['corner']} | {point['temp']} | {point['vre_x1']:.4f} | {point['tail_vce']:.3f} "
                   f"| {point['shunt'] * 1e3:.3f} | {point['row_base'] * 1e3:.3f} |")
    corner, temp = START_POINT
    out += ["", f"On a supply ramp from 0 to 3.465 V in {RAMP * 1e6:g} µs at {corner} and {temp} °C, "
            f"V_RE is {start['vre_pass']:.4f} V when VCC passes {START_SUPPLY} V and "
            f"{start['vre_end']:.4f} V at the end. The run starts from zero with no start-up device.", ""]
    nominal = [point for point in points if point["supply"] == SUPPLIES[0]]
    drop = [high_point["vre_x1"] - low_point["vre_x1"] for high_point in nominal for low_point in statics
            if (high_point["corner"], high_point["temp"]) == (low_point["corner"], low_point["temp"])]
    out += [f"From {SUPPLIES[0]} V down to {START_SUPPLY} V, V_RE falls by {min(drop) * 1e3:.0f} to "
            f"{max(drop) * 1e3:.0f} mV. The shunt then carries {min(p['shunt'] for p in statics) * 1e3:.3f} to "
            f"{max(p['shunt'] for p in statics) * 1e3:.3f} mA, against "
            f"{min(p['shunt'] for p in points) * 1e3:.3f} to {max(p['shunt'] for p in points) * 1e3:.3f} mA "
            f"from {SUPPLIES[0]} to {SUPPLIES[-1]} V, while the row's base current stays under "
            f"{max(p['row_base'] for p in statics) * 1e3:.3f} mA. The feed through RS follows VCC, and the "
            "multiplier passes the shunt's V_BE change on to VBIAS.", ""]
    out += ["Against the window of 0.56 to 0.64 V and the start-up rule:", ""]
    out += [f"- {fault}" for fault in faults] or ["- every point holds"]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=HERE / "results.md")
    args = parser.parse_args()
    keys = ["vbias", "vre_x1", "vre_x2", "tail_vce", "shunt", "feed", "row_base"]
    grid = [(corner, temp, supply) for corner in CORNERS for temp in TEMPERATURES for supply in SUPPLIES]
    low_supply = [(corner, temp, START_SUPPLY) for corner in CORNERS for temp in TEMPERATURES]

    def operating_point(case):
        corner, temp, supply = case
        name = f"dc_{corner}_{temp}_{supply}".replace("-", "m")
        values = run_deck(name, dc_deck(corner, temp, supply), keys)
        return dict(values, corner=corner, temp=temp, supply=supply)

    with ThreadPoolExecutor(args.jobs) as pool:
        points = list(pool.map(operating_point, grid))
        statics = list(pool.map(operating_point, low_supply))
        start = pool.submit(run_deck, "ramp", ramp_deck(*START_POINT), ["vre_pass", "vre_end"]).result()
    low, high = extremes(points)
    faults = judge(low, high, start)
    args.out.write_text(report(points, start, statics, faults))
    print(f"V_RE {low['vre_x1']:.4f} to {high['vre_x1']:.4f} V; at {START_SUPPLY} V on the ramp "
          f"{start['vre_pass']:.4f} V; {len(faults)} misses, see {args.out}")


if __name__ == "__main__":
    main()
