import argparse
import sys
from pathlib import Path

from zocal import arrays, template

BENCHES = template.ROOT / "benches"
SHORT = {"zc_latch_x1": "latch", "zc_dff_x1": "dff", "zc_div2_x1": "div2", "zc_buf_x1": "buf",
         "zc_slice_empty": "empty"}

# slice interfaces
INPUTS = {
    "zc_latch_x1": {"D": "L0", "CK": "L1"},
    "zc_dff_x1": {"D": "L0", "CK": "L1"},
    "zc_div2_x1": {"CK": "L1", "TAP_IN": "L1"},
    "zc_buf_x1": {"A": "L1"},
    "zc_slice_empty": {},
}
OUTPUTS = {"zc_latch_x1": "Q", "zc_dff_x1": "Q", "zc_div2_x1": "Q", "zc_buf_x1": "Y"}
STEPPED = {"zc_latch_x1": "D", "zc_dff_x1": "D", "zc_buf_x1": "A"}
CLOCKED = {"zc_latch_x1": "CK", "zc_dff_x1": "CK", "zc_div2_x1": "CK"}
THROUGH = {"zc_latch_x1": "D", "zc_dff_x1": "D", "zc_div2_x1": "CK", "zc_buf_x1": "A"}
LEVELS = {"L0": ("{vdd}", "{vdd - 0.3}"), "L1": ("{vdd - 0.9}", "{vdd - 1.2}")}

# timing in ns: the clock rises at 0.5 + k, the step rises at 1.25 and falls at 5.25
PERIOD = 1.0
STEP_RISE = 1.25
STEP_FALL = 5.25
EDGE = 0.02

# array: slice whose output is measured, check, clock of the measured slice, and the rising clock edges
# from a data step to the output (check "step") or the division ratio (check "divide")
TABLE = {
    "zc_array_latch_latch": ("right", "step", "high", 0),
    "zc_array_latch_dff": ("right", "step", "clock", 2),
    "zc_array_latch_div2": ("right", "divide", "clock", 2),
    "zc_array_latch_buf": ("right", "step", None, 0),
    "zc_array_latch_empty": ("left", "step", "high", 0),
    "zc_array_dff_latch": ("right", "step", "clock", 1),
    "zc_array_dff_dff": ("right", "step", "clock", 2),
    "zc_array_dff_div2": ("right", "divide", "clock", 2),
    "zc_array_dff_buf": ("right", "step", None, 0),
    "zc_array_dff_empty": ("left", "step", "clock", 1),
    "zc_array_div2_latch": ("right", "step", "high", 0),
    "zc_array_div2_dff": ("right", "step", "clock", 1),
    "zc_array_div2_div2": ("right", "divide", "clock", 4),
    "zc_array_div2_buf": ("right", "step", None, 0),
    "zc_array_div2_empty": ("left", "divide", "clock", 2),
    "zc_array_buf_latch": ("right", "step", "high", 0),
    "zc_array_buf_dff": ("right", "step", "clock", 1),
    "zc_array_buf_div2": ("right", "divide", "clock", 2),
    "zc_array_buf_buf": ("right", "step", None, 0),
    "zc_array_buf_empty": ("left", "step", None, 0),
    "zc_array_empty_latch": ("right", "step", "high", 0),
    "zc_array_empty_dff": ("right", "step", "clock", 1),
    "zc_array_empty_div2": ("right", "divide", "clock", 2),
    "zc_array_empty_buf": ("right", "step", None, 0),
}


class BenchError(ValueError):
    pass


def bench_name(entry):
    return f"{SHORT[entry['left']]}_{SHORT[entry['right']]}"


def pulse(pin, level, delay, width, period):
    high, low = LEVELS[level]
    first, second = (low, high) if not pin.endswith("_N") else (high, low)
    return f"PULSE({first} {second} {delay:g}n {EDGE * 1000:g}p {EDGE * 1000:g}p {width:g}n {period:g}n)"


def static(pin, level):
    high, low = LEVELS[level]
    return low if pin.endswith("_N") else high


def describe(entry, side, check, number):
    cell = entry[side]
    kind = SHORT[cell]
    if check == "divide":
        return f"the divider output runs at 1/{number} of the input clock"
    if kind == "buf":
        return "the buffer output follows its input"
    if number == 0:
        return "with the clock high the latch output follows its data"
    return f"the output takes the data on rising clock edge {number}"


def sources(entry, nets, side, check, clock):
    """One source for every input net that no slice output drives, keyed by net. A measured input that the
    other slice drives moves the stimulus to that slice's own input, the head of the chain."""
    measured = entry[side]
    other = "left" if side == "right" else "right"
    driven = set()
    for owner in arrays.SIDES:
        if entry[owner] in OUTPUTS:
            driven |= {nets[(owner, OUTPUTS[entry[owner]])], nets[(owner, OUTPUTS[entry[owner]] + "_N")]}

    # stimulated nets
    targets = {}
    wanted = []
    if check == "step":
        wanted.append((STEPPED[measured], "step"))
    if clock == "clock":
        wanted.append((CLOCKED[measured], "clock"))
    for base, kind in wanted:
        owner, pin = side, base
        if nets[(side, base)] in driven:
            owner, pin = other, THROUGH[entry[other]]
        targets[nets[(owner, pin)]] = (kind, pin)
        targets[nets[(owner, pin + "_N")]] = (kind, pin + "_N")

    waves = {}
    for owner in arrays.SIDES:
        for base, level in INPUTS[entry[owner]].items():
            for pin in (base, base + "_N"):
                net = nets[(owner, pin)]
                if net in driven or net in waves:
                    continue
                kind, _ = targets.get(net, ("static", pin))
                if kind == "step":
                    waves[net] = pulse(pin, level, STEP_RISE, STEP_FALL - STEP_RISE - EDGE, 20.0)
                elif kind == "clock":
                    waves[net] = pulse(pin, level, PERIOD / 2, PERIOD / 2 - EDGE, PERIOD)
                else:
                    waves[net] = static(pin, level)
    missing = set(targets) - set(waves)
    if missing:
        raise BenchError(f"{entry['name']}: no source reaches {sorted(missing)}")
    return waves


def step_measures(out, out_n, edges):
    before = max(edges + 0.45, STEP_RISE - 0.05)
    after = max(edges, 1) + 0.95
    high = max(edges + 4.45, STEP_FALL - 0.05)
    low = max(edges, 1) + 4.95
    lines = [f".tran 2p {low + 0.55:g}n"]
    for name, net in (("p", out), ("n", out_n)):
        for moment, time in (("before", before), ("after", after), ("high", high), ("low", low)):
            lines.append(f".meas tran {name}_{moment} find v({net}) at={time:g}n")
    lines += [
        ".meas tran swing_mv param='(p_high - p_low) * 1000'",
        ".meas tran swing_n_mv param='(n_low - n_high) * 1000'",
        ".meas tran high_drop_mv param='(vdd - p_high) * 1000'",
        ".meas tran high_drop_n_mv param='(vdd - n_low) * 1000'",
        ".meas tran follows param='(p_after - p_before > 0.2) && (p_high - p_low > 0.2) && "
        "(n_before - n_after > 0.2) && (n_low - n_high > 0.2) ? 1 : 0'",
    ]
    return lines


def divide_measures(out, out_n, ratio):
    """The ratio from two output periods once the divider has settled, and the levels from two samples taken
    half an output period apart, each just before an input clock edge, so that no overshoot enters the swing."""
    settled = PERIOD * 2 * ratio
    stop = settled + PERIOD * (3.5 * ratio + 1)
    first = settled + PERIOD * 0.45
    second = first + PERIOD * ratio / 2
    lines = [f".tran 2p {stop:g}n",
             f".meas tran rise_first when v({out})=v({out_n}) rise=1 td={settled:g}n",
             f".meas tran rise_third when v({out})=v({out_n}) rise=3 td={settled:g}n",
             f".meas tran ratio param='(rise_third - rise_first) / 2 / {PERIOD:g}n'"]
    for name, net in (("p", out), ("n", out_n)):
        for moment, time in (("first", first), ("second", second)):
            lines.append(f".meas tran {name}_{moment} find v({net}) at={time:g}n")
    lines += [
        ".meas tran swing_mv param='abs(p_first - p_second) * 1000'",
        ".meas tran swing_n_mv param='abs(n_first - n_second) * 1000'",
        ".meas tran high_drop_mv param='(vdd - max(p_first, p_second)) * 1000'",
        ".meas tran high_drop_n_mv param='(vdd - max(n_first, n_second)) * 1000'",
        f".meas tran follows param='abs(ratio - {ratio}) < 0.05 ? 1 : 0'",
    ]
    return lines


def deck(entry, ports, nets):
    side, check, clock, number = TABLE[entry["name"]]
    measured = entry[side]
    if measured not in OUTPUTS:
        raise BenchError(f"{entry['name']}: the {side} slice {measured} has no output to measure")
    out = nets[(side, OUTPUTS[measured])]
    out_n = nets[(side, OUTPUTS[measured] + "_N")]
    lines = [f"generated by python -m zocal.array_benches, {entry['name']}: {describe(entry, side, check, number)}",
             f"* port order of {entry['name']}: {' '.join(ports)}",
             f"XA {' '.join(ports)} {entry['name']}",
             "VCC VCC 0 {vdd}",
             "VEE VEE 0 0",
             "VB VBIAS 0 {vbias}"]
    for net, wave in sources(entry, nets, side, check, clock).items():
        lines.append(f"V{net} {net} 0 {wave}")
    if check == "step":
        lines += step_measures(out, out_n, number)
    else:
        lines += divide_measures(out, out_n, number)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def write(folder=BENCHES, table=arrays.JUNCTIONS, cdl_folder=template.ROOT / "cdl"):
    entries = {entry["name"]: entry for entry in arrays.read_junctions(table)}
    stray = sorted(set(TABLE) - set(entries))
    if stray:
        raise BenchError(f"benches for arrays that {table} lacks: {stray}")
    written = []
    for name, entry in entries.items():
        if name not in TABLE:
            continue
        _, ports, nets = arrays.compose(entry, cdl_folder)
        path = Path(folder) / f"array_{bench_name(entry)}.sp"
        path.write_text(deck(entry, ports, nets))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zocal.array_benches")
    parser.add_argument("--out", type=Path, default=BENCHES)
    args = parser.parse_args(argv)
    try:
        for path in write(args.out):
            print(f"wrote {path}")
    except (BenchError, arrays.JunctionError, template.TemplateError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
