import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from zocal.characterise.waves import WaveError, Waves

# a pair changes sides only once its difference has passed this far beyond the crossing, so that the
# interpolation around one clean crossing is never counted twice
HYSTERESIS_V = 0.05
LEAST_PERIODS = 3
TRIAL = re.compile(r"waves_(.*)\.dat")
NUMBER = re.compile(r"\d+(\.\d+)?")


class ToggleError(ValueError):
    pass


@dataclass(frozen=True)
class Trial:
    label: str
    value: float
    counts: list

    @property
    def ok(self):
        return all(count == 1 for count in self.counts)


def changes(time, values, hysteresis=HYSTERESIS_V):
    """(time, side) each time the values leave the band of +-hysteresis on the side opposite to the last one;
    the first exit sets the side and is not a change."""
    side = None
    found = []
    for moment, value in zip(time, values):
        now = 1 if value > hysteresis else -1 if value < -hysteresis else None
        if now is None or now == side:
            continue
        if side is not None:
            found.append((float(moment), now))
        side = now
    return found


def periods(time, clock, hysteresis=HYSTERESIS_V):
    """(start, stop) of every whole clock period, from the middle of one low phase to the middle of the next."""
    events = changes(time, clock, hysteresis)
    starts_low = next((value < -hysteresis for value in clock if abs(value) > hysteresis), False)
    bounds = []
    if starts_low and events and events[0][1] == 1:
        bounds.append((float(time[0]) + events[0][0]) / 2)
    for (fall, side), (rise, _) in zip(events, events[1:]):
        if side == -1:
            bounds.append((fall + rise) / 2)
    return list(zip(bounds, bounds[1:]))


def per_period(time, clock, output, hysteresis=HYSTERESIS_V):
    """How often the output pair changes sides in each whole clock period."""
    events = changes(time, output, hysteresis)
    return [sum(1 for moment, _ in events if start <= moment < stop) for start, stop in periods(time, clock, hysteresis)]


def trial(path, clock, output, least=LEAST_PERIODS):
    waves = Waves(path)
    clock_pair = waves[clock[0]] - waves[clock[1]]
    output_pair = waves[output[0]] - waves[output[1]]
    counts = per_period(waves.time, clock_pair, output_pair)
    if len(counts) < least:
        raise ToggleError(f"{path}: {len(counts)} whole clock periods, where at least {least} are judged")
    match = TRIAL.fullmatch(Path(path).name)
    if not match or not NUMBER.fullmatch(match[1]):
        raise ToggleError(f"{path}: the file name gives no trial value (waves_NUMBER.dat)")
    return Trial(match[1], float(match[1]), counts)


def trials(folder, clock, output, least=LEAST_PERIODS):
    paths = sorted(Path(folder).glob("waves_*.dat"))
    if not paths:
        raise ToggleError(f"{folder}: no waves_*.dat")
    return sorted((trial(path, clock, output, least) for path in paths), key=lambda item: item.value)


def floor(results):
    """Lowest trial value at which that trial and every higher one change sides once a period."""
    if not results:
        raise ToggleError("no trials")
    ordered = sorted(results, key=lambda item: item.value)
    if all(item.ok for item in ordered):
        raise ToggleError(f"every trial passes, down to {ordered[0].label}, so the floor lies below the trials")
    lowest = None
    for item in reversed(ordered):
        if not item.ok:
            break
        lowest = item
    if lowest is None:
        raise ToggleError(f"the highest trial, {ordered[-1].label}, fails")
    return lowest.value


def show(results, floor_name=None):
    lines = [f"trial {item.label}: changes of the output pair per clock period {' '.join(map(str, item.counts))}"
             for item in results]
    every = [count for item in results for count in item.counts]
    lines += [f"transitions_max = {max(every)}", f"transitions_min = {min(every)}", f"periods = {len(every)}"]
    if floor_name:
        lines.append(f"{floor_name} = {floor(results):g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zocal.checks.toggles")
    parser.add_argument("folders", nargs="*")
    parser.add_argument("--post", action="store_true", help="judge SIGNOFF_DIR, as a signoff post")
    parser.add_argument("--clock", default="v(ck),v(ck_n)")
    parser.add_argument("--output", default="v(q),v(q_n)")
    parser.add_argument("--periods", type=int, default=LEAST_PERIODS)
    parser.add_argument("--floor", help="also print the lowest passing trial value under this name")
    args = parser.parse_args(argv)
    folders = args.folders or ([os.environ["SIGNOFF_DIR"]] if args.post and os.environ.get("SIGNOFF_DIR") else [])
    if not folders:
        print("toggles: name a run folder, or run as a signoff post with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    clock, output = args.clock.split(","), args.output.split(",")
    if len(clock) != 2 or len(output) != 2:
        print("toggles: --clock and --output each name two columns, P and N", file=sys.stderr)
        return 2
    try:
        for folder in folders:
            print(show(trials(folder, clock, output, args.periods), args.floor))
    except (ToggleError, WaveError) as error:
        print(f"toggles: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
