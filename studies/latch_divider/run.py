import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from zocal.characterise import config  # noqa: E402
from zocal.characterise.deck import kit_models  # noqa: E402
from zocal.characterise.runner import RunError, Runner  # noqa: E402
from zocal.characterise.waves import WaveError  # noqa: E402

# the divider must agree with the latch's toggle rate this closely, which a factor of 2 breaks
AGREEMENT = 1.5
CYCLES = 40
JUDGED = 16


def deck(corner, netlist, frequency_hz):
    lines = [f"* two zc_latch_x1 as a divider by 2 at {frequency_hz / 1e9:g} GHz", *corner.model_lines(kit_models()),
             ".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
             *[f".param {key}={value:g}" for key, value in corner.params.items()],
             f".include {netlist}",
             "XA QB_N QB CK CK_N QA QA_N VBIAS VCC VEE zc_latch_x1",
             "XB QA QA_N CK_N CK QB QB_N VBIAS VCC VEE zc_latch_x1",
             f"VVCC VCC 0 {corner.vdd:g}", "VVEE VEE 0 0", f"VVBIAS VBIAS 0 {corner.params['vbias']:g}",
             f"VCK CK 0 SIN({corner.vdd - 1.05:g} 0.15 {frequency_hz:g})",
             f"VCKN CK_N 0 SIN({corner.vdd - 1.05:g} -0.15 {frequency_hz:g})",
             # a short pull on QA decides the start-up state, so the divider never starts balanced
             "IKICK QA 0 PULSE(0 0.2m 0 2p 2p 20p 1)",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran 0.1p {CYCLES / frequency_hz:g}", "wrdata wave.txt v(QB) v(QB_N)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def divides(waves, frequency_hz, swing):
    """QB crosses QB_N once per clock period over the judged cycles, swinging at least 80% of swing."""
    period_ps = 1e12 / frequency_hz
    start = (CYCLES - JUDGED) * period_ps
    difference = waves["v(qb)"] - waves["v(qb_n)"]
    mask = waves.time >= start
    values = difference[mask]
    crossings = int(((values[:-1] > 0) != (values[1:] > 0)).sum())
    single = waves["v(qb)"][mask]
    return crossings == JUDGED and single.max() - single.min() >= 0.8 * swing, crossings, single.max() - single.min()


def top_frequency(corner, netlist, runner, low_hz=5e9, high_hz=160e9, steps=9):
    reference = runner.run(deck(corner, netlist, low_hz))
    single = reference["v(qb)"][reference.time >= (CYCLES - JUDGED) * 1e12 / low_hz]
    swing = single.max() - single.min()
    works, crossings, _ = divides(reference, low_hz, swing)
    if not works:
        raise RunError(f"the divider does not divide at {low_hz / 1e9:g} GHz ({crossings} crossings)")
    for _ in range(steps):
        middle = (low_hz + high_hz) / 2
        works, _, _ = divides(runner.run(deck(corner, netlist, middle)), middle, swing)
        low_hz, high_hz = (middle, high_hz) if works else (low_hz, middle)
    return low_hz, swing


def toggle_rate(values_path, corner_name):
    path = Path(values_path)
    if not path.is_file():
        raise RunError(f"{path}: no spec table (run signoff run signoff/zocal.toml first)")
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            if line.get("row") == "latch_toggle_rate" and line.get("where") == corner_name:
                return float(line["value"])
    raise RunError(f"{path}: no latch_toggle_rate at {corner_name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python studies/latch_divider/run.py")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", default="build/extracted/zc_latch_x1.spice")
    parser.add_argument("--values", default="build/signoff/zocal/spec/values.csv")
    parser.add_argument("--out", default="build/studies/latch_divider")
    args = parser.parse_args(argv)
    try:
        corner = [item for item in config.corners() if item.name == args.corner]
        if not corner:
            raise RunError(f"no corner named {args.corner}")
        netlist = Path(args.netlist).resolve()
        if not netlist.is_file():
            raise RunError(f"{netlist}: no extracted netlist (run signoff extract first)")
        rate = toggle_rate(args.values, args.corner)
        top, swing = top_frequency(corner[0], netlist, Runner(Path(args.out) / args.corner, 1))
    except (RunError, WaveError, config.ConfigError) as error:
        print(f"latch divider: {error}", file=sys.stderr)
        return 2
    ratio = top / 1e9 / rate
    agrees = 1 / AGREEMENT <= ratio <= AGREEMENT
    print(f"{args.corner}: two extracted latches divide up to {top / 1e9:.1f} GHz of clock (QB at least 80% of "
          f"its {swing * 1e3:.0f} mV), the latch_tran toggle rate is {rate:.1f} Gb/s, ratio {ratio:.2f}: "
          f"{'agree' if agrees else 'DISAGREE'} within a factor of {AGREEMENT}")
    return 0 if agrees else 1


if __name__ == "__main__":
    sys.exit(main())
