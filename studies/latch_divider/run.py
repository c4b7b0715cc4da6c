import argparse
import csv
import hashlib
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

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
# speed criterion: every output period of QA and QB swings at least this far, single-ended
LEAST_SWING = 0.200
# top input frequency on this grid, between a lowest point that must divide and a highest that must not
GRID_HZ = 2.5e9
LOWEST_HZ = 10e9
HIGHEST_HZ = 160e9
# the toggle-rate comparison keeps its own criterion, 80% of the swing at this clock
REFERENCE_HZ = 5e9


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
             f"tran 0.1p {CYCLES / frequency_hz:g}", "wrdata wave.txt v(QA) v(QA_N) v(QB) v(QB_N)", "quit", ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def crossings(waves, frequency_hz):
    """How often QB crosses QB_N over the judged clock periods; a divider by 2 crosses once a period."""
    start = (CYCLES - JUDGED) * 1e12 / frequency_hz
    mask = waves.time >= start
    values = (waves["v(qb)"] - waves["v(qb_n)"])[mask]
    return int(((values[:-1] > 0) != (values[1:] > 0)).sum())


def peak_to_peak(waves, name, frequency_hz):
    start = (CYCLES - JUDGED) * 1e12 / frequency_hz
    values = waves[name][waves.time >= start]
    return float(values.max() - values.min())


def least_period_swing(waves, frequency_hz):
    """Least single-ended swing of QA or QB within any one output period (two clock periods) of the judged cycles."""
    period_ps = 2e12 / frequency_hz
    start = (CYCLES - JUDGED) * 1e12 / frequency_hz
    least = np.inf
    for index in range(JUDGED // 2):
        mask = (waves.time >= start + index * period_ps) & (waves.time <= start + (index + 1) * period_ps)
        if mask.sum() < 2:
            raise WaveError(f"{waves.path}: fewer than two points in output period {index}")
        for name in ("v(qa)", "v(qb)"):
            values = waves[name][mask]
            least = min(least, float(values.max() - values.min()))
    return least


def meets_speed(waves, frequency_hz):
    return crossings(waves, frequency_hz) == JUDGED and least_period_swing(waves, frequency_hz) >= LEAST_SWING


def divides(waves, frequency_hz, swing):
    """The comparison's criterion: QB divides over the judged cycles, swinging at least 80% of swing."""
    count = crossings(waves, frequency_hz)
    single = peak_to_peak(waves, "v(qb)", frequency_hz)
    return count == JUDGED and single >= 0.8 * swing, count, single


def grid_search(works, low_hz, high_hz):
    """Highest grid point that works, by bisection between low_hz (must work) and high_hz (must not)."""
    if not works(low_hz):
        raise RunError(f"the divider fails at {low_hz / 1e9:g} GHz, the lowest point searched")
    if works(high_hz):
        raise RunError(f"the divider still works at {high_hz / 1e9:g} GHz, the highest point searched")
    low, high = round(low_hz / GRID_HZ), round(high_hz / GRID_HZ)
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if works(middle * GRID_HZ) else (low, middle)
    return low * GRID_HZ


def top_frequency(corner, netlist, runner):
    """Top input frequency by the speed criterion, with the least swing found there."""
    def works(frequency_hz):
        return meets_speed(runner.run(deck(corner, netlist, frequency_hz)), frequency_hz)

    top = grid_search(works, LOWEST_HZ, HIGHEST_HZ)
    return top, least_period_swing(runner.run(deck(corner, netlist, top)), top)


def comparison_frequency(corner, netlist, runner):
    """Top clock at which QB keeps 80% of its swing at REFERENCE_HZ, on the same grid."""
    reference = runner.run(deck(corner, netlist, REFERENCE_HZ))
    swing = peak_to_peak(reference, "v(qb)", REFERENCE_HZ)
    works, count, _ = divides(reference, REFERENCE_HZ, swing)
    if not works:
        raise RunError(f"the divider does not divide at {REFERENCE_HZ / 1e9:g} GHz ({count} crossings)")

    def near_full(frequency_hz):
        return divides(runner.run(deck(corner, netlist, frequency_hz)), frequency_hz, swing)[0]

    return grid_search(near_full, LOWEST_HZ, HIGHEST_HZ), swing


def toggle_rate(values_path, corner_name):
    path = Path(values_path)
    if not path.is_file():
        raise RunError(f"{path}: no spec table (run signoff run signoff/zocal.toml first)")
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            if line.get("row") == "latch_toggle_rate" and line.get("where") == corner_name:
                return float(line["value"])
    raise RunError(f"{path}: no latch_toggle_rate at {corner_name}")


def study(corner, netlist, folder, values):
    runner = Runner(folder / corner.name, 1)
    top, least = top_frequency(corner, netlist, runner)
    result = {"corner": corner.name, "top_hz": top, "least_swing": least}
    if values is not None:
        rate = toggle_rate(values, corner.name)
        near_full, swing = comparison_frequency(corner, netlist, runner)
        ratio = near_full / 1e9 / rate
        result.update(rate=rate, near_full_hz=near_full, swing=swing, ratio=ratio,
                      agrees=1 / AGREEMENT <= ratio <= AGREEMENT)
    return result


def report(results, netlist):
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()[:12]
    lines = ["<!-- generated by studies/latch_divider/run.py, do not edit -->",
             "# Two extracted zc_latch_x1 as a divider by 2", "",
             f"Netlist {netlist.name} (sha256 {digest}). The second latch's Q_N feeds the first latch's D, and the "
             "second latch takes the clock pair crossed. The clock is an ideal sine at L1 levels (VCC - 1.05 V, "
             f"0.15 V amplitude). A frequency counts when QB crosses QB_N once per clock period over the last "
             f"{JUDGED} of {CYCLES} periods and QA and QB each swing at least {LEAST_SWING * 1e3:.0f} mV single-ended "
             f"in every output period. The search runs on a {GRID_HZ / 1e9:g} GHz grid from "
             f"{LOWEST_HZ / 1e9:g} to {HIGHEST_HZ / 1e9:g} GHz.", "",
             "| corner | top input frequency (GHz) | least Q swing there (mV) |", "|---|---|---|"]
    lines += [f"| {item['corner']} | {item['top_hz'] / 1e9:g} | {item['least_swing'] * 1e3:.0f} |" for item in results]
    compared = [item for item in results if "rate" in item]
    if compared:
        lines += ["", f"The toggle-rate comparison takes the top clock at which QB keeps 80% of its swing at "
                  f"{REFERENCE_HZ / 1e9:g} GHz, and must agree with the latch_toggle_rate row of the sign-off run "
                  f"within a factor of {AGREEMENT}.", "",
                  "| corner | top clock at 80% swing (GHz) | latch_toggle_rate (Gb/s) | ratio | agrees |",
                  "|---|---|---|---|---|"]
        lines += [f"| {item['corner']} | {item['near_full_hz'] / 1e9:g} | {item['rate']:.1f} | {item['ratio']:.2f} | "
                  f"{'yes' if item['agrees'] else 'no'} |" for item in compared]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python studies/latch_divider/run.py")
    parser.add_argument("--corner", action="append", help="tt and ss unless given")
    parser.add_argument("--netlist", default="build/extracted/zc_latch_x1.spice")
    parser.add_argument("--values", default="build/signoff/zocal/spec/values.csv")
    parser.add_argument("--no-compare", action="store_true", help="skip the toggle-rate comparison")
    parser.add_argument("--out", default="build/studies/latch_divider")
    parser.add_argument("--results", help="results file (default: results.md in the run folder)")
    args = parser.parse_args(argv)
    names = args.corner or ["tt", "ss"]
    folder = Path(args.out)
    try:
        found = {item.name: item for item in config.corners()}
        missing = [name for name in names if name not in found]
        if missing:
            raise RunError(f"no corner named {', '.join(missing)}")
        netlist = Path(args.netlist).resolve()
        if not netlist.is_file():
            raise RunError(f"{netlist}: no extracted netlist (run signoff extract first)")
        values = None if args.no_compare else args.values
        with ThreadPoolExecutor(2) as pool:
            results = list(pool.map(lambda name: study(found[name], netlist, folder, values), names))
    except (RunError, WaveError, config.ConfigError) as error:
        print(f"latch divider: {error}", file=sys.stderr)
        return 2
    path = Path(args.results) if args.results else folder / "results.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(results, netlist))
    for item in results:
        print(f"{item['corner']}: two extracted latches divide up to {item['top_hz'] / 1e9:g} GHz of clock with at "
              f"least {LEAST_SWING * 1e3:.0f} mV on Q ({item['least_swing'] * 1e3:.0f} mV there)")
        if "rate" in item:
            print(f"{item['corner']}: QB keeps 80% of its {item['swing'] * 1e3:.0f} mV up to "
                  f"{item['near_full_hz'] / 1e9:g} GHz, the latch_tran toggle rate is {item['rate']:.1f} Gb/s, ratio "
                  f"{item['ratio']:.2f}: {'agree' if item['agrees'] else 'DISAGREE'} within a factor of {AGREEMENT}")
    print(f"wrote {path}")
    return 0 if all(item.get("agrees", True) for item in results) else 1


if __name__ == "__main__":
    sys.exit(main())
