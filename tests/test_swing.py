import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from zocal import template
from zocal.checks import swing

ROOT = Path(__file__).resolve().parents[1]
LATCH_CDL = ROOT / "cdl/zc_latch_x1.cdl"
SHEETS = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
CORNERS = {"tt": ("typ", 27.0), "ss": ("wcs", 125.0), "ff": ("bcs", -40.0)}
RATIO_TOLERANCE = 1e-6
MEASURED = {"tt": (297.1, 1.0012), "ss": (292.8, 0.92565), "ff": (298.6, 1.083)}


@pytest.fixture
def case():
    return template.case("zc_latch_x1")


def expected(case, corner, tail_ma=1.0):
    res, temp = CORNERS[corner]
    return tail_ma * swing.rppd_ohm(case["load"]["w"], case["load"]["l"], SHEETS[res], temp)


def measured_at(case, scale):
    return {corner: (expected(case, corner) * scale.get(corner, 1.0), 1.0) for corner in CORNERS}


def write_values(path, measured=MEASURED, swing_unit="mV", tail_unit="mA", netlist="layout", tail_first=False):
    lines = []
    for corner, (swing_mv, tail_ma) in measured.items():
        pair = [f"latch_swing,{corner},{swing_mv},{swing_unit},{netlist}",
                f"latch_tail_current,{corner},{tail_ma},{tail_unit},{netlist}"]
        lines += pair[::-1] if tail_first else pair
    path.write_text("\n".join(["row,where,value,unit,netlist", *lines]) + "\n")
    return path


def run_cli(path):
    return swing.main(["zc_latch_x1", "--values", str(path)])


# kit-matched rppd

def test_load_by_hand():
    # 260 * 1.12 / (1.2 + 0.006 + 0.006) + 2 * 35 / 1.2
    hand = 260 * 1.12 / 1.212 + 70 / 1.2
    assert swing.rppd_ohm(1.2, 1.12, 260.0) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(298.597, abs=0.001)


def test_hot_load_by_hand():
    # 286 * (1 + 170e-6 * 98 + 0.4e-6 * 98^2) * 1.12 / 1.212 + 70 / 1.2 * (1 - 950e-6 * 98)
    hand = 286 * (1 + 0.01666 + 0.0038416) * 1.12 / 1.212 + 70 / 1.2 * (1 - 0.0931)
    assert swing.rppd_ohm(1.2, 1.12, 286.0, 125.0) == pytest.approx(hand, rel=1e-6)
    assert hand == pytest.approx(322.61, abs=0.01)


def test_cold_load_by_hand():
    # 234 * (1 - 170e-6 * 67 + 0.4e-6 * 67^2) * 1.12 / 1.212 + 70 / 1.2 * (1 + 950e-6 * 67)
    hand = 234 * (1 - 0.01139 + 0.0017956) * 1.12 / 1.212 + 70 / 1.2 * (1 + 0.06365)
    assert swing.rppd_ohm(1.2, 1.12, 234.0, -40.0) == pytest.approx(hand, rel=1e-6)
    assert hand == pytest.approx(276.21, abs=0.01)


def simulated_rppd_ohm(folder, res, temp, w=1.2, l=1.12, current_ma=1.0):
    """One kit rppd under a DC current in ngspice, in ohm."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    assert (kit / ".spiceinit").is_file(), f"no .spiceinit in {kit}"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    deck = folder / "rppd.sp"
    deck.write_text(f"one rppd, res_{res}, {temp} C\n"
                    f".lib {kit}/models/cornerRES.lib res_{res}\n"
                    f".temp {temp}\n"
                    f"IR 0 top dc {current_ma}m\n"
                    f"XR top 0 0 rppd w={w}u l={l}u m=1 b=0\n"
                    ".control\nset num_threads=1\nop\n"
                    f"let ohm = v(top) / {current_ma}e-3\nprint ohm\n"
                    ".endc\n.end\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    found = re.findall(r"^ohm\s*=\s*(\S+)\s*$", result.stdout, re.M)
    assert len(found) == 1, f"no single ohm line in the ngspice output:\n{log}"
    return float(found[0])


@pytest.mark.parametrize("res,temp", [("typ", 27.0), ("wcs", 125.0), ("bcs", -40.0)])
def test_load_matches_ngspice(tmp_path, res, temp):
    simulated = simulated_rppd_ohm(tmp_path, res, temp)
    assert swing.rppd_ohm(1.2, 1.12, SHEETS[res], temp) == pytest.approx(simulated, rel=5e-4)


def test_kit_sheet_values():
    assert swing.kit_sheet_values() == SHEETS


def test_kit_sheet_values_nokit(tmp_path):
    with pytest.raises(swing.SwingInputError, match="nokit"):
        swing.kit_sheet_values(tmp_path / "nokit")


# load to emitter resistor

def to_um(text):
    number = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(u|n)?", text, re.I)
    if number is None:
        raise AssertionError(f"cannot read the length {text!r}")
    scale = {"u": 1.0, "n": 1e-3, None: 1e6}[number.group(2) and number.group(2).lower()]
    return float(number.group(1)) * scale


def cdl_rppd(path, cell="zc_latch_x1"):
    """{instance: (end, end, w, l)} for every rppd of the cell's subcircuit, w and l in um."""
    body = re.search(rf"^\.SUBCKT\s+{cell}\s.*?$(.*?)^\.ENDS", Path(path).read_text(), re.M | re.S | re.I)
    if body is None:
        raise AssertionError(f"{path}: no subcircuit {cell}")
    units = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if words and words[0].startswith("+"):
            raise AssertionError(f"{path}: continuation lines are not read")
        if not words or "rppd" not in words:
            continue
        model = words.index("rppd")
        params = dict(word.split("=", 1) for word in words[model + 1:])
        if params.get("m", "1") != "1" or params.get("b", "0") != "0":
            raise AssertionError(f"{path}: {words[0]} has m={params.get('m')} b={params.get('b')}, not m=1 b=0")
        units[words[0]] = (words[1], words[2], to_um(params["w"]), to_um(params["l"]))
    return units


def emitter_chain(units, start="NE", end="VEE"):
    """The rppd units in series from the tail emitter to VEE, with no branch on the way."""
    chain, node = [], start
    while node != end:
        touching = [name for name, (one, other, _, _) in units.items() if node in (one, other) and name not in chain]
        if len(touching) != 1:
            raise AssertionError(f"{len(touching)} rppd units continue the emitter resistor at {node}")
        one, other = units[touching[0]][:2]
        chain.append(touching[0])
        node = other if one == node else one
    return chain


def ratio_failures(path):
    """Each load's R_L/R_E at the three resistor corners where it is not 0.5."""
    units = cdl_rppd(path)
    loads = [name for name, (one, other, _, _) in units.items() if {one, other} in ({"VCC", "Q"}, {"VCC", "Q_N"})]
    if len(loads) != 2:
        return [f"{len(loads)} load units between VCC and Q or Q_N"]
    chain = emitter_chain(units)
    if len(chain) != 2:
        return [f"the emitter resistor is {len(chain)} units in series, not 2"]
    failures = []
    for corner, (res, temp) in CORNERS.items():
        emitter = sum(swing.rppd_ohm(*units[name][2:], SHEETS[res], temp) for name in chain)
        for load in loads:
            ratio = swing.rppd_ohm(*units[load][2:], SHEETS[res], temp) / emitter
            if abs(ratio / 0.5 - 1) > RATIO_TOLERANCE:
                failures.append(f"{corner}: {load} over {'+'.join(chain)} is {ratio:.6f}")
    return failures


def test_load_to_emitter_ratio_is_half():
    assert ratio_failures(LATCH_CDL) == []


def test_planted_emitter_unit_breaks_the_ratio(tmp_path):
    text = LATCH_CDL.read_text()
    planted, count = re.subn(r"^(XRE2\s.*\sl=)1\.12u", r"\g<1>1.13u", text, flags=re.M)
    assert count == 1
    path = tmp_path / "zc_latch_x1.cdl"
    path.write_text(planted)
    failures = ratio_failures(path)
    assert len(failures) == 6
    assert all("XRE1+XRE2" in failure for failure in failures)


def test_planted_third_emitter_unit_is_reported(tmp_path):
    text = LATCH_CDL.read_text().replace("XRE2 NM VEE", "XRE2 NM NM2").replace(
        ".ENDS", "XRE3 NM2 VEE VEE rppd w=1.2u l=1.12u m=1 b=0\n.ENDS")
    path = tmp_path / "zc_latch_x1.cdl"
    path.write_text(text)
    assert ratio_failures(path) == ["the emitter resistor is 3 units in series, not 2"]


def test_drawn_tail_is_two_load_units(monkeypatch, case):
    from zocal import slice as slices
    from zocal.cells import zc_latch_x1

    drawn = {}
    add = slices.Slice.add

    def record(self, primitive, params, *args, **kwargs):
        drawn.setdefault(primitive, []).append(dict(params))
        return add(self, primitive, params, *args, **kwargs)

    monkeypatch.setattr(slices.Slice, "add", record)
    zc_latch_x1.build(case)
    (tail,), (load,) = drawn["TailSource"], drawn["LoadPair"]
    assert tail["units"] == 2
    assert (tail["w"], tail["l"]) == (load["w"], load["l"])
    for res, temp in CORNERS.values():
        load_ohm = swing.rppd_ohm(load["w"], load["l"], SHEETS[res], temp) * case["load"]["units"]
        emitter_ohm = swing.rppd_ohm(tail["w"], tail["l"], SHEETS[res], temp) * tail["units"]
        assert load_ohm / emitter_ohm == pytest.approx(0.5, rel=RATIO_TOLERANCE)


# limits

@pytest.mark.parametrize("scale,ok", [(1.099, True), (1.101, False), (0.901, True), (0.899, False), (2.0, False), (0.5, False)])
def test_just_past_ten_percent(case, scale, ok):
    rows = swing.check(case, measured_at(case, {"ss": scale}), CORNERS, SHEETS)
    assert rows[0].corner == "ss"
    assert rows[0].ok is ok


def test_worst_corner_first_in_both_orders(case):
    one = swing.check(case, measured_at(case, {"tt": 1.05, "ff": 0.93}), CORNERS, SHEETS)
    other = swing.check(case, measured_at(case, {"tt": 0.93, "ff": 1.05}), CORNERS, SHEETS)
    assert [row.corner for row in one][:2] == ["ff", "tt"]
    assert [row.corner for row in other][:2] == ["tt", "ff"]


def test_reference_table_holds(case):
    measured = {corner: (case["measured"]["swing_mv"][corner], case["measured"]["tail_ma"][corner]) for corner in CORNERS}
    rows = swing.check(case, measured, CORNERS, SHEETS)
    assert all(row.ok for row in rows)
    reference = case["reference"]
    unit = swing.rppd_ohm(case["load"]["w"], case["load"]["l"], reference["rsh_typ"])
    assert reference["load_ohm"] == pytest.approx(unit, abs=0.01)
    assert reference["emitter_ohm"] == pytest.approx(case["tail"]["emitter_units"] * unit, abs=0.01)
    assert reference["swing_mv"] == pytest.approx(reference["tail_ma"] * reference["load_ohm"], rel=0.001)


@pytest.mark.parametrize("tail_ma", [0.0, -1.0, -1e-9])
def test_tail_not_positive_is_bad_input(case, tail_ma):
    measured = measured_at(case, {})
    measured["ss"] = (-297.1 if tail_ma < 0 else 297.1, tail_ma)
    with pytest.raises(swing.SwingInputError, match="ss: the tail current is .* mA, and I x R needs a positive one"):
        swing.check(case, measured, CORNERS, SHEETS)


def test_tail_just_above_zero_is_judged(case):
    measured = measured_at(case, {})
    measured["ss"] = (297.1, 1e-9)
    rows = swing.check(case, measured, CORNERS, SHEETS)
    assert rows[0].corner == "ss"
    assert not rows[0].ok


@pytest.mark.parametrize("swing_mv", [-297.1, 0.0, 1e-9])
def test_swing_not_positive_fails(case, swing_mv):
    measured = measured_at(case, {})
    measured["ff"] = (swing_mv, 1.0)
    rows = swing.check(case, measured, CORNERS, SHEETS)
    assert rows[0].corner == "ff"
    assert not rows[0].ok
    assert ("not positive" in rows[0].note) is (swing_mv <= 0)


# bad input

def test_missing_corner_fails(case):
    measured = measured_at(case, {})
    del measured["ff"]
    with pytest.raises(swing.SwingInputError, match="corner ff"):
        swing.check(case, measured, CORNERS, SHEETS)


def test_values_file_missing(tmp_path):
    with pytest.raises(swing.SwingInputError, match="file not found"):
        swing.read_values(tmp_path / "values.csv")


def test_values_garbled(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlatch_swing,tt,abc,mV,layout\n")
    with pytest.raises(swing.SwingInputError, match="line 2"):
        swing.read_values(path)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_values_not_finite(tmp_path, value):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\nlatch_swing,tt,{value},mV,layout\n")
    with pytest.raises(swing.SwingInputError, match="line 2"):
        swing.read_values(path)


def test_values_repeated_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlatch_swing,tt,297,mV,layout\nlatch_swing,tt,298,mV,layout\n")
    with pytest.raises(swing.SwingInputError, match="line 3 repeats row latch_swing at tt"):
        swing.read_values(path)


def test_values_without_header(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("latch_swing,tt,297,mV,layout\n")
    with pytest.raises(swing.SwingInputError, match="header"):
        swing.read_values(path)


def test_values_without_unit_and_netlist(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nlatch_swing,tt,297\n")
    with pytest.raises(swing.SwingInputError, match="unit and netlist"):
        swing.read_values(path)


def test_cli_missing_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlatch_swing,tt,297,mV,layout\n")
    assert run_cli(path) == 2


def test_cli_reads_a_full_table(tmp_path):
    path = write_values(tmp_path / "values.csv")
    assert run_cli(path) == 0
    path.write_text(path.read_text().replace("292.8", "592.8"))
    assert run_cli(path) == 1


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("tail_first", [False, True])
def test_cli_line_order_does_not_matter(tmp_path, capsys, reverse, tail_first):
    measured = {**MEASURED, "ss": (592.8, 0.92565)}
    if reverse:
        measured = dict(reversed(measured.items()))
    assert run_cli(write_values(tmp_path / "values.csv", measured, tail_first=tail_first)) == 1
    first = capsys.readouterr().out.splitlines()[0]
    assert first.startswith("zc_latch_x1 ss:") and first.endswith("FAIL")


def test_cli_negative_tail_and_swing(tmp_path, capsys):
    path = write_values(tmp_path / "values.csv", {**MEASURED, "tt": (-297.1, -1.0)})
    assert run_cli(path) == 2
    assert "tt: the tail current is -1 mA" in capsys.readouterr().err


def test_cli_zero_tail(tmp_path, capsys):
    path = write_values(tmp_path / "values.csv", {**MEASURED, "tt": (297.1, 0.0)})
    assert run_cli(path) == 2
    assert "tt: the tail current is 0 mA" in capsys.readouterr().err


def test_cli_negative_swing(tmp_path, capsys):
    path = write_values(tmp_path / "values.csv", {**MEASURED, "ff": (-298.6, 1.083)})
    assert run_cli(path) == 1
    assert "FAIL (the swing is not positive)" in capsys.readouterr().out


@pytest.mark.parametrize("column,given,message", [
    ("swing_unit", "V", "latch_swing at tt is in 'V', not in mV"),
    ("swing_unit", "", "latch_swing at tt is in 'no unit', not in mV"),
    ("tail_unit", "uA", "latch_tail_current at tt is in 'uA', not in mA"),
    ("netlist", "schematic", "measured on the 'schematic' netlist, not on the extracted layout"),
])
def test_cli_wrong_unit_or_netlist(tmp_path, capsys, column, given, message):
    path = write_values(tmp_path / "values.csv", **{column: given})
    assert run_cli(path) == 2
    assert message in capsys.readouterr().err
