#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
CDL = HERE.parents[1] / "cdl" / "zc_latch_x1.cdl"
PDK_ROOT = "/opt/pdk"
SPICEINIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

SWING = 0.3
FOLLOWER_CURRENT = 0.5e-3
VCE_LIMIT = 1.40
VBC_LIMIT = 0.40
VCE_MODEL_FLOOR = 0.40
SWING_FLOOR = 0.25
CLOCK_PERIOD = 50e-12
LOADS = (0, 10, 25, 50)
LOAD_VRE = 0.60

CORNERS = {
    "cold_wcs": {"vcc": 3.135, "temp": -40, "hbt": "hbt_wcs", "res": "res_wcs"},
    "hot_bcs": {"vcc": 3.465, "temp": 125, "hbt": "hbt_bcs", "res": "res_bcs"},
    "tt": {"vcc": 3.3, "temp": 27, "hbt": "hbt_typ", "res": "res_typ"},
    "ss": {"vcc": 3.135, "temp": 125, "hbt": "hbt_wcs", "res": "res_wcs"},
}

LATCH_HBTS = {
    "qd1": ("qn", "x1.nd"),
    "qd2": ("q", "x1.nd"),
    "qh1": ("qn", "x1.nh"),
    "qh2": ("q", "x1.nh"),
    "qc1": ("x1.nd", "x1.nc"),
    "qc2": ("x1.nh", "x1.nc"),
    "qt": ("x1.nc", "x1.ne"),
}


class StudyError(RuntimeError):
    pass


def latch(tail_nx):
    drawn = r"\g<2>" if tail_nx is None else tail_nx
    text, count = re.subn(r"^(XQT\s.*\snpn13G2\s+Nx=)(\d+)\b", rf"\g<1>{drawn}",
                          CDL.read_text(), flags=re.M)
    if count != 1:
        raise StudyError(f"tail XQT with an Nx not found exactly once in {CDL}")
    return text


def header(title, corner, tail_nx=1, with_latch=True):
    spec = CORNERS[corner]
    lines = [title,
             f".lib cornerHBT.lib {spec['hbt']}",
             f".lib cornerRES.lib {spec['res']}",
             f".temp {spec['temp']}"]
    if with_latch:
        lines.append(latch(tail_nx))
    return "\n".join(lines) + "\n"


def followers(length, ck_base="ckb", ck_n_base="cknb"):
    return (f"VFC vcc fcc 0\n"
            f"XFC fcc {ck_base} ck 0 npn13G2 Nx=1\n"
            f"XRC ck 0 0 rppd w=0.5u l={length:.3f}u\n"
            f"VFN vcc fcn 0\n"
            f"XFN fcn {ck_n_base} ckn 0 npn13G2 Nx=1\n"
            f"XRN ckn 0 0 rppd w=0.5u l={length:.3f}u\n")


def bias_search(vre):
    return ("dc vb 0.8 1.8 2m\n"
            f"meas dc vbias_set find v(vbias) when v(x1.ne)={vre}\n"
            "alter vb dc = $&vbias_set\n")


def echo(tag, expressions):
    lets = [f"let {tag}_{name} = {expr}" for name, expr in expressions.items()]
    shown = " ".join(f"{tag}_{name} $&{tag}_{name}" for name in expressions)
    return "\n".join(lets) + f"\necho RESULT {shown}\n"


def tail_static():
    return {"vbias": "v(vbias)", "vre": "v(x1.ne)",
            "vbc": "v(vbias)-v(x1.nc)", "vce": "v(x1.nc)-v(x1.ne)",
            "ifol": "i(vfc)", "vbefol": "v(ckb)-v(ck)"}


def follower_deck(corner, length):
    vcc = CORNERS[corner]["vcc"]
    return (header(f"follower pull-down sizing, {corner}", corner, with_latch=False)
            + f"VCC vcc 0 {vcc}\n"
            + f"VCKB ckb 0 {vcc - SWING:.4f}\n"
            + f"VCKNB cknb 0 {vcc - SWING:.4f}\n"
            + followers(length)
            + ".control\nset num_threads=1\nop\n"
            + echo("low", {"ifol": "i(vfc)", "vbefol": "v(ckb)-v(ck)"})
            + ".endc\n.end\n")


def crossing_deck(corner, vre, tail_nx, length, transient):
    vcc = CORNERS[corner]["vcc"]
    low = vcc - SWING
    mid = vcc - SWING / 2
    period = 100e-12
    edge = 20e-12
    clock = f"{30e-12:.4g} {edge:.4g} {edge:.4g} {period / 2 - edge:.4g} {period:.4g}"
    data = f"{55e-12:.4g} {edge:.4g} {edge:.4g} {period - edge:.4g} {2 * period:.4g}"
    deck = (header(f"clock crossing, {corner}, V_RE {vre} V, tail Nx={tail_nx}",
                   corner, tail_nx)
            + f"VCC vcc 0 {vcc}\n"
            + "VB vbias 0 1.2\n"
            + f"VD d 0 dc {vcc} pulse({vcc} {low:.4f} {data})\n"
            + f"VDN dn 0 dc {low:.4f} pulse({low:.4f} {vcc} {data})\n"
            + f"VCKB ckb 0 dc {vcc} pulse({vcc} {low:.4f} {clock})\n"
            + f"VCKNB cknb 0 dc {low:.4f} pulse({low:.4f} {vcc} {clock})\n"
            + followers(length)
            + "X1 d dn ck ckn q qn vbias vcc 0 zc_latch_x1\n"
            + ".control\nset num_threads=1\n"
            + bias_search(vre)
            + "op\n" + echo("high", tail_static())
            + f"alter vckb dc = {mid:.4f}\nalter vcknb dc = {mid:.4f}\n"
            + "op\n" + echo("cross", tail_static()))
    if transient:
        deck += ("tran 0.5p 600p 0 0.5p\n"
                 "let tail_vbc = v(vbias)-v(x1.nc)\n"
                 "let tail_vce = v(x1.nc)-v(x1.ne)\n"
                 "meas tran tran_vbc_max max tail_vbc from=200p to=600p\n"
                 "meas tran tran_vce_min min tail_vce from=200p to=600p\n"
                 "meas tran tran_vce_max max tail_vce from=200p to=600p\n"
                 "meas tran tran_q_pp pp v(q) from=200p to=600p\n"
                 "let clock = v(ck)-v(ckn)\n"
                 "let output = v(q)-v(qn)\n"
                 "meas tran tran_delay trig clock val=0 rise=3 targ output val=0 cross=3\n"
                 "echo RESULT tran_vbc_max $&tran_vbc_max tran_vce_min $&tran_vce_min"
                 " tran_vce_max $&tran_vce_max tran_q_pp $&tran_q_pp tran_delay $&tran_delay\n")
    return deck + ".endc\n.end\n"


def load_deck(corner, vre, length, load):
    vcc = CORNERS[corner]["vcc"]
    low = vcc - SWING
    edge = 10e-12
    clock = f"{10e-12:.4g} {edge:.4g} {edge:.4g} {CLOCK_PERIOD / 2 - edge:.4g} {CLOCK_PERIOD:.4g}"
    start, stop = 5 * CLOCK_PERIOD, 8 * CLOCK_PERIOD
    window = f"from={start:.4g} to={stop:.4g}"
    falls = "".join(f"meas tran fall_{n} trig v(ck) val=$&ck_top td={start:.4g} fall={n}"
                    f" targ v(ck) val=$&ck_bottom td={start:.4g} fall={n}\n"
                    for n in (1, 2, 3))
    deck = (header(f"clock follower load, {corner}, C_load {load} fF, V_RE {vre} V, tail as drawn",
                   corner, tail_nx=None)
            + f"VCC vcc 0 {vcc}\n"
            + "VB vbias 0 1.2\n"
            + f"VD d 0 {vcc}\n"
            + f"VDN dn 0 {low:.4f}\n"
            + f"VCKB ckb 0 dc {vcc} pulse({vcc} {low:.4f} {clock})\n"
            + f"VCKNB cknb 0 dc {low:.4f} pulse({low:.4f} {vcc} {clock})\n"
            + followers(length)
            + (f"CL ck 0 {load}f\n" if load else "")
            + "X1 d dn ck ckn q qn vbias vcc 0 zc_latch_x1\n"
            + ".control\nset num_threads=1\n"
            + bias_search(vre)
            + "op\n" + echo("bias", {"vre": "v(x1.ne)"})
            + f"tran 0.25p {stop:.4g} 0 0.25p\n"
            + f"meas tran ck_high max v(ck) {window}\n"
            + f"meas tran ck_low min v(ck) {window}\n"
            + "let ck_top = ck_high - 0.1 * (ck_high - ck_low)\n"
            + "let ck_bottom = ck_low + 0.1 * (ck_high - ck_low)\n"
            + falls
            + echo("load", {"pp": "ck_high - ck_low", "fall_1": "fall_1",
                            "fall_2": "fall_2", "fall_3": "fall_3"}))
    return deck + ".endc\n.end\n"


def startup_deck(corner, vre, tail_nx, length, bias_after_supply):
    vcc = CORNERS[corner]["vcc"]
    bias_ramp = "pwl(0 0 1u 0 2u {vbop})" if bias_after_supply else "pwl(0 0 1u {vbop})"
    when = "after" if bias_after_supply else "with"
    latch_vce = {name: f"vecmax(v({c})-v({e}))" for name, (c, e) in LATCH_HBTS.items()}
    latch_vce["fol"] = "vecmax(v(vcc)-v(ck))"
    return (header(f"start-up, {corner}, V_RE {vre} V, tail Nx={tail_nx}, VBIAS ramp {when} VCC",
                   corner, tail_nx)
            + ".param vbop=1.2\n"
            + f"VCC vcc 0 dc {vcc} pwl(0 0 1u {vcc})\n"
            + "VB vbias 0 dc {vbop} " + bias_ramp + "\n"
            + followers(length, ck_base="vcc", ck_n_base="vcc")
            + "X1 vcc vcc ck ckn q qn vbias vcc 0 zc_latch_x1\n"
            + ".control\nset num_threads=1\n"
            + bias_search(vre)
            + "echo RESULT start_vbias $&vbias_set\n"
            # alter cannot reach a pwl point, so the swept value goes in through vbop and reset
            + "alterparam vbop = $&vbias_set\nreset\n"
            + "tran 1n 3u 0 1n\n"
            + "let tail_vce = v(x1.nc)-v(x1.ne)\n"
            + "let top = tail_vce ge (vecmax(tail_vce) - 1m)\n"
            + f"let over = tail_vce gt {VCE_LIMIT}\n"
            + echo("start", {"vre_end": "v(x1.ne)[length(time)-1]",
                             "tail_vce_max": "vecmax(tail_vce)",
                             "tail_vre_lo": "vecmin(v(x1.ne) + (1 - top) * 10)",
                             "tail_vre_hi": "vecmax(v(x1.ne) * top)",
                             "tail_t_lo": "vecmin(time + (1 - top) * 1)",
                             "tail_t_hi": "vecmax(time * top)",
                             "vre_over": "vecmax(v(x1.ne) * over)",
                             "vcc_over": "vecmin(v(vcc) + (1 - over) * 10)"})
            + echo("vce", latch_vce)
            + ".endc\n.end\n")


def run_deck(name, text, keys):
    folder = Path(os.environ.get("REVIEW_CASES_RUN", "/tmp/review_cases_run")) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = folder / "ngspice.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"{name}: ngspice exit {done.returncode}, see {log}")
    return parse(done.stdout, keys, f"{name} ({log})")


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
                raise StudyError(f"{where}: {key} is {text!r}, not a number") from None
    missing = [key for key in keys if key not in values]
    if missing:
        raise StudyError(f"{where}: missing {', '.join(missing)}")
    return values


def size_follower(corner):
    length = 10.0
    for _ in range(10):
        values = run_deck(f"follower_{corner}", follower_deck(corner, length),
                          ["low_ifol", "low_vbefol"])
        ratio = values["low_ifol"] / FOLLOWER_CURRENT
        if abs(ratio - 1) < 0.003:
            return length, values
        length = round(length * ratio, 3)
    raise StudyError(f"follower pull-down for {corner} did not reach 0.5 mA")


def check_vre(name, measured, target):
    if abs(measured - target) > 2e-3:
        raise StudyError(f"{name}: V_RE {measured:.4f} V, wanted {target:.2f} V")


def tag(vre):
    return f"{vre:.2f}".replace(".", "p")


def crossing(corner, vre, tail_nx, length, transient):
    keys = [f"{state}_{name}" for state in ("high", "cross") for name in tail_static()]
    if transient:
        keys += ["tran_vbc_max", "tran_vce_min", "tran_vce_max", "tran_q_pp", "tran_delay"]
    kind = "case1" if transient else "breakdown"
    name = f"{kind}_{corner}_vre{tag(vre)}_nx{tail_nx}"
    values = run_deck(name, crossing_deck(corner, vre, tail_nx, length, transient), keys)
    check_vre(name, values["high_vre"], vre)
    return values


def startup(corner, vre, tail_nx, length, bias_after_supply):
    keys = ["start_vbias", "start_vre_end", "start_tail_vce_max", "start_tail_vre_lo",
            "start_tail_vre_hi", "start_tail_t_lo", "start_tail_t_hi", "start_vre_over",
            "start_vcc_over"]
    keys += [f"vce_{name}" for name in [*LATCH_HBTS, "fol"]]
    when = "after" if bias_after_supply else "with"
    name = f"case4_{corner}_vre{tag(vre)}_nx{tail_nx}_bias_{when}"
    values = run_deck(name, startup_deck(corner, vre, tail_nx, length, bias_after_supply), keys)
    check_vre(name, values["start_vre_end"], vre)
    return values


def slowest_fall(falls):
    if not falls or not all(fall > 0 for fall in falls):
        raise StudyError(f"fall times {falls} are not all positive")
    return max(falls)


def loads_keeping_swing(points, corner):
    swings = {load: values["load_pp"] for (where, load), values in points.items() if where == corner}
    if not swings:
        raise StudyError(f"no load points for {corner}")
    if not all(swing > 0 for swing in swings.values()):
        raise StudyError(f"{corner}: swings {swings} are not all positive")
    return [load for load, swing in swings.items() if swing >= SWING_FLOOR]


def follower_load(corner, length, load):
    keys = ["bias_vre", "load_pp", "load_fall_1", "load_fall_2", "load_fall_3"]
    name = f"load_{corner}_{load}ff"
    values = run_deck(name, load_deck(corner, LOAD_VRE, length, load), keys)
    check_vre(name, values["bias_vre"], LOAD_VRE)
    values["load_fall"] = slowest_fall([values[f"load_fall_{n}"] for n in (1, 2, 3)])
    return values


def mark(value, ok):
    return f"{value:.3f}" if ok else f"**{value:.3f}**"


def report(sizes, case1, breakdown, case4, load_sizes, loads):
    out = ["| corner | pull-down l (µm) | follower I at low (mA) | follower V_BE (V) |",
           "|---|---|---|---|"]
    for corner, (length, values) in sizes.items():
        out.append(f"| {corner} | {length:.3f} | {values['low_ifol'] * 1e3:.3f} "
                   f"| {values['low_vbefol']:.3f} |")

    out += ["", "| V_RE (V) | tail Nx | VBIAS (V) | V_BC high | V_CE high "
            "| V_BC crossing | V_CE crossing | V_BC max, 10 GHz | V_CE min, 10 GHz "
            "| Q peak-to-peak, 10 GHz (V) | CK to Q, 10 GHz (ps) |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (vre, nx), values in case1.items():
        out.append(
            f"| {vre:.2f} | {nx} | {values['high_vbias']:.3f} "
            f"| {mark(values['high_vbc'], values['high_vbc'] <= VBC_LIMIT)} "
            f"| {mark(values['high_vce'], values['high_vce'] >= VCE_MODEL_FLOOR)} "
            f"| {mark(values['cross_vbc'], values['cross_vbc'] <= VBC_LIMIT)} "
            f"| {mark(values['cross_vce'], values['cross_vce'] >= VCE_MODEL_FLOOR)} "
            f"| {mark(values['tran_vbc_max'], values['tran_vbc_max'] <= VBC_LIMIT)} "
            f"| {mark(values['tran_vce_min'], values['tran_vce_min'] >= VCE_MODEL_FLOOR)} "
            f"| {values['tran_q_pp']:.3f} | {values['tran_delay'] * 1e12:.1f} |")

    out += ["", "| V_RE (V) | tail Nx | VBIAS (V) | follower I (mA) | follower V_BE (V) "
            "| tail V_CE (V) | tail V_BC (V) |", "|---|---|---|---|---|---|---|"]
    for (vre, nx), values in breakdown.items():
        out.append(f"| {vre:.2f} | {nx} | {values['high_vbias']:.3f} "
                   f"| {values['high_ifol'] * 1e3:.3f} | {values['high_vbefol']:.3f} "
                   f"| {mark(values['high_vce'], values['high_vce'] <= VCE_LIMIT)} "
                   f"| {values['high_vbc']:.3f} |")

    out += ["", "| VBIAS ramp | V_RE end (V) | tail Nx | tail V_CE max (V) "
            "| V_RE at the maximum (V) | time (µs) | tail V_CE above 1.40 V from VCC (V) "
            "| up to V_RE (V) | worst latch HBT V_CE (V) | next latch HBT V_CE (V) "
            "| follower V_CE max (V) |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (vre, nx, after), values in case4.items():
        ranked = sorted(LATCH_HBTS, key=lambda name: values[f"vce_{name}"], reverse=True)
        worst, second = ranked[:2]
        worst_vce = values[f"vce_{worst}"]
        over = values["start_vcc_over"] < 9
        vcc_over = f"{values['start_vcc_over']:.3f}" if over else "never"
        vre_over = f"{values['start_vre_over']:.3f}" if over else "none"
        out.append(f"| {'after VCC' if after else 'with VCC'} | {values['start_vre_end']:.3f} | {nx} "
                   f"| {mark(values['start_tail_vce_max'], values['start_tail_vce_max'] <= VCE_LIMIT)} "
                   f"| {values['start_tail_vre_lo']:.3g} to {values['start_tail_vre_hi']:.3g} "
                   f"| {values['start_tail_t_lo'] * 1e6:.3f} to {values['start_tail_t_hi'] * 1e6:.3f} "
                   f"| {vcc_over} | {vre_over} "
                   f"| {mark(worst_vce, worst_vce <= VCE_LIMIT)} (X{worst.upper()}) "
                   f"| {values[f'vce_{second}']:.3f} (X{second.upper()}) "
                   f"| {values['vce_fol']:.3f} |")

    out += ["", "| corner | pull-down l (µm) | C_load (fF) | emitter swing (mV) "
            "| fall 10-90% (ps) | mean fall slew 10-90% (mV/ps) |", "|---|---|---|---|---|---|"]
    for (corner, load), values in loads.items():
        swing = values["load_pp"] * 1e3
        shown = f"{swing:.0f}" if values["load_pp"] >= SWING_FLOOR else f"**{swing:.0f}**"
        fall = values["load_fall"] * 1e12
        out.append(f"| {corner} | {load_sizes[corner][0]:.3f} | {load} | {shown} "
                   f"| {fall:.1f} | {0.8 * swing / fall:.1f} |")

    out += ["", "| corner | C_load with swing from 250 mV (fF) |", "|---|---|"]
    for corner in load_sizes:
        kept = loads_keeping_swing(loads, corner)
        out.append(f"| {corner} | {', '.join(map(str, kept)) if kept else 'none'} |")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    # follower pull-downs per corner
    sizes = {corner: size_follower(corner) for corner in ("cold_wcs", "hot_bcs")}
    load_sizes = {corner: size_follower(corner) for corner in ("tt", "ss")}
    length = {corner: size[0] for corner, size in (sizes | load_sizes).items()}

    # study points
    case1_points = [(vre, nx) for vre in (0.56, 0.60, 0.66) for nx in (1, 2, 4)]
    breakdown_points = [(0.56, nx) for nx in (1, 2, 4)]
    case4_points = [(0.60, nx, True) for nx in (1, 2, 4)] + [(0.60, 1, False)]
    load_points = [(corner, load) for corner in load_sizes for load in LOADS]
    with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        case1 = {point: pool.submit(crossing, "cold_wcs", *point, length["cold_wcs"], True)
                 for point in case1_points}
        breakdown = {point: pool.submit(crossing, "hot_bcs", *point, length["hot_bcs"], False)
                     for point in breakdown_points}
        case4 = {(vre, nx, after): pool.submit(startup, "hot_bcs", vre, nx, length["hot_bcs"], after)
                 for vre, nx, after in case4_points}
        loads = {(corner, load): pool.submit(follower_load, corner, length[corner], load)
                 for corner, load in load_points}
        case1 = {point: job.result() for point, job in case1.items()}
        breakdown = {point: job.result() for point, job in breakdown.items()}
        case4 = {point: job.result() for point, job in case4.items()}
        loads = {point: job.result() for point, job in loads.items()}

    print(report(sizes, case1, breakdown, case4, load_sizes, loads))


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        raise SystemExit(f"review_cases: {error}")
