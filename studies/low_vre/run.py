#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from zocal.checks import hbt

BENCH = ROOT / "benches/latch_hbt.sp"
NETLIST = ROOT / "build/extracted/zc_latch_x1.spice"
OUT = ROOT / "build/studies/low_vre"
HOT_FF = {"name": "ff", "process": "ff", "vdd": 3.465, "temp": 125, "res": "bcs", "cap": "typ", "hbt": "bcs"}
# V_RE and whether the V_CE limit must hold there
CASES = ((0.50, False), (0.56, True))
VRE_TOLERANCE = 2e-3


class StudyError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def header(title, corner):
    """Title, models, temperature and parameters as signoff writes them for a corner."""
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner['res']}",
                "CAP": f"cap_{corner['cap']}", "HBT": f"hbt_{corner['hbt']}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [title]
    lines += [f".lib {models}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def bench_body(vre, control=None):
    """The bench deck without its title and .end, its replica tail held at vre; control, when given, replaces
    its .control block."""
    lines = BENCH.read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end") + "\n"
    body, count = re.subn(r"(?im)^\.param\s+v_re\s*=\s*\S+\s*$", f".param v_re={vre}", body)
    if count != 1:
        raise StudyError(f"{BENCH}: no single .param v_re line for the replica tail")
    if control is not None:
        body, count = re.subn(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n", lambda _: control, body)
        if count != 1:
            raise StudyError(f"{BENCH}: no single .control block to replace")
    return body


def deck(title, corner, vre, control=None):
    return header(title, corner) + ".include cells.spice\n" + bench_body(vre, control) + ".end\n"


def prepare(folder, netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StudyError(f"{netlist}: file not found; run `signoff extract signoff/zocal.toml zc_latch_x1` first")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist, folder / hbt.NETLIST)
    shutil.copy(pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")


def ngspice(folder, name, text):
    """Run one deck in its folder, one thread, and return what ngspice printed."""
    path = folder / name
    path.write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=600)
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{path}: ngspice ran past 10 minutes") from None
    log = path.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    errors = [line for line in done.stdout.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if done.returncode != 0 or errors:
        raise StudyError(f"{path}: ngspice exit {done.returncode}{', ' + errors[0].strip() if errors else ''}; see {log}")
    return done.stdout


def run_case(vre, corner=HOT_FF, netlist=NETLIST, out=OUT):
    folder = Path(out) / f"vre{vre:.2f}".replace(".", "p")
    prepare(folder, netlist)
    ngspice(folder, hbt.DECK, deck(f"latch_hbt at {corner['name']}, {corner['temp']} C, V_RE {vre} V", corner, vre))

    waves = hbt.read_waves(folder / hbt.WAVES)
    start = waves.column("xdut.ne", "V_RE")[0]
    if abs(start - vre) > VRE_TOLERANCE:
        raise StudyError(f"{folder}: V_RE {start:.4f} V at the start, wanted {vre:.2f} V")

    done = subprocess.run([sys.executable, "-m", "zocal.checks.hbt", str(folder)], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    (folder / "check.log").write_text(done.stdout + done.stderr)
    if done.returncode == 2:
        raise StudyError(f"{folder}: the HBT check could not run: {done.stderr.strip()}")
    report = hbt.check_folder(folder)
    return start, done.returncode, report


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args()

    shown = True
    for vre, must_pass in CASES:
        start, code, report = run_case(vre, netlist=args.netlist, out=args.out)
        verdict = {row.figure: row for row in report.verdicts}["vce_max_v"]
        tail = report.peaks[next(device.name for device in report.devices if device.name.lower() == hbt.TAIL)]["vce_max_v"]
        print(f"V_RE {start:.4f} V (replica held at {vre:.2f} V): tail V_CE {tail.value:.4f} V at {tail.time * 1e12:.1f} ps; "
              f"worst V_CE {verdict.worst.value:.4f} V at {verdict.worst.device}, limit {verdict.limit:.2f} V: "
              f"{'pass' if verdict.ok else 'FAIL'} (check exit {code})")
        if must_pass:
            shown &= verdict.ok
        else:
            shown &= code == 1 and not verdict.ok and tail.value > verdict.limit
    print(f"low V_RE study: {'the check flags 0.50 V and passes 0.56 V' if shown else 'NOT SHOWN'}")
    return 0 if shown else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, hbt.HbtInputError) as error:
        raise SystemExit(f"low_vre: {error}")
