import re
from pathlib import Path

import pytest

from zocal import template
from zocal.checks import density, hbt

each_check = pytest.mark.parametrize("check", [hbt, density], ids=["hbt", "density"])

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests/fixtures/zc_latch_x1.extracted.spice"

NETLIST = """\
.subckt zc_latch_x1 D D_N CK CK_N Q Q_N VBIAS VCC VEE
XQA Q D nc VEE npn13g2 nx=1
XQB Q_N D_N nc VEE npn13g2 nx=1
XQT nc VBIAS ne VEE npn13g2 nx=2
.ends zc_latch_x1
"""
DECK = "a latch\nXDUT D D_N CK CK_N Q Q_N VBIAS VCC VEE zc_latch_x1\n.end\n"
TERMINALS = {"xqa": ("q", "d", "xdut.nc"), "xqb": ("q_n", "d_n", "xdut.nc"), "xqt": ("xdut.nc", "vbias", "xdut.ne")}
NX = {"xqa": 1, "xqb": 1, "xqt": 2}
LIMITS = {"vce_max_v": 1.40, "vcb_reverse_max_v": 3.80, "veb_reverse_max_v": 1.00, "vbc_forward_max_v": 0.40,
          "ic_per_emitter_ma": 3.5}
TT = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27, "res": "typ", "cap": "typ", "hbt": "typ"}
# the bench's replica tail holds V_RE here
TT_VRE = 0.60


def probe(device, kind):
    return f"@q.xdut.{device}.qnpn13g2[{kind}]"


def quiet():
    """Every device well inside its limits: V_CE 1.2 V, tail 1 mA shared by XQA and XQB."""
    row = {"d": 2.6, "d_n": 2.6, "q": 3.0, "q_n": 3.0, "vbias": 1.5, "xdut.nc": 1.8, "xdut.ne": 0.6}
    for device, share in (("xqa", 0.5), ("xqb", 0.5), ("xqt", 1.0)):
        row[probe(device, "ic")] = share * 1e-3
        row[probe(device, "ie")] = -share * 1e-3
    return row


def place(row, device, figure, value):
    """Set one figure of one device by moving its collector, base or collector current."""
    collector, base, emitter = TERMINALS[device]
    if figure == "vce_max_v":
        row[collector] = row[emitter] + value
    elif figure == "vcb_reverse_max_v":
        row[base] = row[collector] - value
    elif figure == "veb_reverse_max_v":
        row[base] = row[emitter] - value
    elif figure == "vbc_forward_max_v":
        row[base] = row[collector] + value
    else:
        row[probe(device, "ic")] = value * 1e-3 * NX[device]
    return row


def write_run(folder, rows, netlist=NETLIST, deck=DECK, drop=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / hbt.NETLIST).write_text(netlist)
    (folder / hbt.DECK).write_text(deck)
    names = [name for name in rows[0] if name not in drop]
    lines = [" time " + " ".join(name if name.startswith("@") else f"v({name})" for name in names)]
    for index, row in enumerate(rows):
        lines.append(f" {index * 1e-12:.10e} " + " ".join(f"{row[name]:.10e}" for name in names))
    (folder / hbt.WAVES).write_text("\n".join(lines) + "\n")
    return folder


def verdicts(folder):
    return {verdict.figure: verdict for verdict in hbt.check_folder(folder).verdicts}


# limits

def test_limits_file_matches_the_spec_rows():
    limits = hbt.read_limits()
    rows = template.read_toml(ROOT / "signoff/zocal.limits.toml")["spec"]
    maxima = {row["figure"].split(".", 1)[1]: row["max"] for row in rows if row["figure"].startswith("latch_hbt.")}
    assert maxima.pop("rppd_ma_per_um") == density.LIMIT_MA_PER_UM
    assert maxima == LIMITS
    assert {figure: limits[figure] for figure in LIMITS} == LIMITS
    assert limits["vbc_tail_share"] == 0.10


@pytest.mark.parametrize("figure", list(LIMITS))
@pytest.mark.parametrize("step,ok", [(0.001, False), (-0.001, True)])
def test_just_past_each_limit(tmp_path, figure, step, ok):
    value = LIMITS[figure] + step
    verdict = verdicts(write_run(tmp_path, [quiet(), place(quiet(), "xqa", figure, value)]))[figure]
    assert verdict.worst.device == "XQA"
    assert verdict.worst.value == pytest.approx(value, abs=1e-9)
    assert verdict.ok is ok


@pytest.mark.parametrize("step,ok", [(0.001, False), (-0.001, True)])
def test_tail_current_limit_scales_with_nx(tmp_path, step, ok):
    row = quiet()
    row[probe("xqt", "ic")] = (2 * 3.5 + step) * 1e-3
    verdict = verdicts(write_run(tmp_path, [row]))["ic_per_emitter_ma"]
    assert verdict.worst.device == "XQT"
    assert verdict.worst.value == pytest.approx(3.5 + step / 2, abs=1e-9)
    assert verdict.ok is ok


# worst device and time

WORSE = {"vce_max_v": (1.30, 1.35), "vcb_reverse_max_v": (2.0, 2.5), "veb_reverse_max_v": (0.30, 0.35),
         "vbc_forward_max_v": (0.30, 0.35), "ic_per_emitter_ma": (2.0, 2.5)}


@pytest.mark.parametrize("figure", list(WORSE))
def test_worst_device_in_both_orders(tmp_path, figure):
    lower, higher = WORSE[figure]
    for first, second, name in ((lower, higher, "XQB"), (higher, lower, "XQA")):
        row = place(place(quiet(), "xqa", figure, first), "xqb", figure, second)
        verdict = verdicts(write_run(tmp_path / name, [row]))[figure]
        assert verdict.worst.device == name
        assert verdict.worst.value == pytest.approx(higher, abs=1e-9)


def test_worst_time_is_named(tmp_path):
    rows = [place(quiet(), "xqa", "vce_max_v", value) for value in (1.30, 1.36, 1.33)]
    verdict = verdicts(write_run(tmp_path, rows))["vce_max_v"]
    assert (verdict.worst.device, verdict.worst.time) == ("XQA", pytest.approx(1e-12))


# forward V_BC gated on the emitter's share of the tail

def test_swapped_and_case_fails(tmp_path):
    # the emitter carries the whole tail and only 5.7% of it reaches the collector
    row = place(quiet(), "xqa", "vbc_forward_max_v", 1.04)
    row[probe("xqa", "ie")] = -1e-3
    row[probe("xqa", "ic")] = 0.057e-3
    row[probe("xqb", "ie")] = 0.0
    row[probe("xqb", "ic")] = 0.0
    verdict = verdicts(write_run(tmp_path, [row]))["vbc_forward_max_v"]
    assert (verdict.worst.device, verdict.ok) == ("XQA", False)
    assert verdict.worst.value == pytest.approx(1.04)


def test_forward_vbc_only_under_ten_percent_passes(tmp_path):
    starved = place(quiet(), "xqa", "vbc_forward_max_v", 0.60)
    starved[probe("xqa", "ie")] = -0.09e-3
    carrying = place(quiet(), "xqa", "vbc_forward_max_v", 0.20)
    verdict = verdicts(write_run(tmp_path, [starved, carrying]))["vbc_forward_max_v"]
    assert (verdict.worst.device, verdict.ok) == ("XQA", True)
    assert verdict.worst.value == pytest.approx(0.20)


@pytest.mark.parametrize("share,ok", [(0.099, True), (0.101, False)])
def test_ten_percent_share_on_both_sides(tmp_path, share, ok):
    row = place(quiet(), "xqa", "vbc_forward_max_v", 0.60)
    row[probe("xqa", "ie")] = -share * 1e-3
    assert verdicts(write_run(tmp_path, [row]))["vbc_forward_max_v"].ok is ok


def test_tail_is_always_judged_against_itself(tmp_path):
    row = place(quiet(), "xqt", "vbc_forward_max_v", 0.41)
    verdict = verdicts(write_run(tmp_path, [row]))["vbc_forward_max_v"]
    assert (verdict.worst.device, verdict.ok) == ("XQT", False)


# command line

def test_cli_exit_codes(tmp_path, capsys):
    assert hbt.main([str(write_run(tmp_path / "quiet", [quiet()]))]) == 0
    failing = write_run(tmp_path / "hot", [place(quiet(), "xqt", "vce_max_v", 1.43)])
    assert hbt.main([str(failing)]) == 1
    output = capsys.readouterr().out
    assert "V_CE 1.4300 V at XQT" in output and "vce_max_v = 1.43000" in output and "hbt limits: FAIL" in output


def test_post_hands_a_failing_figure_to_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path, [place(quiet(), "xqt", "vce_max_v", 1.43)])))
    assert hbt.main(["--post"]) == 0
    assert "vce_max_v = 1.43000" in capsys.readouterr().out
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "nothing"))
    assert hbt.main(["--post"]) == 2


def test_missing_column(tmp_path, capsys):
    write_run(tmp_path, [quiet()], drop=[probe("xqb", "ie")])
    assert hbt.main([str(tmp_path)]) == 2
    assert "no column @q.xdut.xqb.qnpn13g2[ie] (XQB ie)" in capsys.readouterr().err


def test_missing_voltage_column(tmp_path, capsys):
    write_run(tmp_path, [quiet()], drop=["xdut.ne"])
    assert hbt.main([str(tmp_path)]) == 2
    assert "no column xdut.ne (XQT emitter)" in capsys.readouterr().err


def test_deck_without_the_instance(tmp_path, capsys):
    write_run(tmp_path, [quiet()], deck="a latch\nXOTHER D D_N CK CK_N Q Q_N VBIAS VCC VEE zc_latch_x1\n")
    assert hbt.main([str(tmp_path)]) == 2
    assert "no instance xdut" in capsys.readouterr().err


def test_netlist_without_the_tail(tmp_path, capsys):
    write_run(tmp_path, [quiet()], netlist=NETLIST.replace("XQT nc VBIAS ne VEE npn13g2 nx=2\n", ""))
    assert hbt.main([str(tmp_path)]) == 2
    assert "no tail (an HBT whose base is on vbias)" in capsys.readouterr().err


def test_named_tail_that_is_missing(tmp_path, capsys):
    write_run(tmp_path, [quiet()])
    assert hbt.main([str(tmp_path), "--tail", "xqt9"]) == 2
    assert "the tail xqt9 is not among the HBTs" in capsys.readouterr().err


def test_device_with_no_tail_under_it(tmp_path, capsys):
    write_run(tmp_path, [quiet()], netlist=NETLIST.replace("XQB Q_N D_N nc", "XQB Q_N D_N ne"))
    assert hbt.main([str(tmp_path)]) == 2
    assert "no tail lies under XQB" in capsys.readouterr().err


# an emitter follower has no tail under it and is judged at every point

FOLLOWER = """\
.subckt zc_div2_x1 CK CK_N Q Q_N VBIAS VCC VEE
XQA s CK nc VEE npn13g2 nx=1
XQT nc VBIAS ne VEE npn13g2 nx=2
XQF VCC s Q VEE npn13g2 nx=1
.ends zc_div2_x1
"""
FOLLOWER_DECK = "a divider\nXDUT CK CK_N Q Q_N VBIAS VCC VEE zc_div2_x1\n.end\n"


def follower_run(tmp_path, base_over_vcc):
    """XQF's base base_over_vcc above its collector on VCC, everything else well inside its limits."""
    row = {"ck": 2.4, "ck_n": 2.1, "q": 2.3, "q_n": 2.3, "vbias": 1.5, "vcc": 3.3, "xdut.s": 3.3 + base_over_vcc,
           "xdut.nc": 2.0, "xdut.ne": 0.6}
    for device, current in (("xqa", 1e-3), ("xqt", 1e-3), ("xqf", 0.7e-3)):
        row[probe(device, "ic")] = current
        row[probe(device, "ie")] = -current
    folder = write_run(tmp_path, [row], netlist=FOLLOWER, deck=FOLLOWER_DECK)
    return hbt.check_folder(folder, cell="zc_div2_x1")


@pytest.mark.parametrize("over,ok", [(0.39, True), (0.41, False)])
def test_follower_forward_vbc_on_both_sides(tmp_path, over, ok):
    verdict = {item.figure: item for item in follower_run(tmp_path, over).verdicts}["vbc_forward_max_v"]
    assert (verdict.worst.device, verdict.ok) == ("XQF", ok)


def test_follower_is_judged_while_its_pair_is_off(tmp_path):
    report = follower_run(tmp_path, -0.4)
    assert report.peaks["XQF"]["vbc_forward_max_v"].value == pytest.approx(-0.4)


# two latches in one cell, each device judged against the tail under it

TWO_TAILS = """\
.subckt zc_dff_x1 D D_N CK CK_N Q Q_N VBIAS VCC VEE
XQA m D mc VEE npn13g2 nx=1
XQT1 mc VBIAS me VEE npn13g2 nx=2
XQB Q m sd VEE npn13g2 nx=1
XQC3 sd CK sc VEE npn13g2 nx=1
XQT2 sc VBIAS se VEE npn13g2 nx=2
.ends zc_dff_x1
"""
TWO_TAILS_DECK = "a flip-flop\nXDUT D D_N CK CK_N Q Q_N VBIAS VCC VEE zc_dff_x1\n.end\n"


def two_tails(tail_1, tail_2, xqb_ie):
    """XQB sits on XQT2 through XQC3 and has a forward V_BC of 0.6 V."""
    row = {"d": 1.5, "ck": 2.2, "q": 1.4, "vbias": 1.5, "xdut.m": 2.0, "xdut.mc": 1.8, "xdut.me": 0.6,
           "xdut.sd": 1.9, "xdut.sc": 1.2, "xdut.se": 0.6}
    currents = {"xqa": tail_1, "xqt1": tail_1, "xqb": xqb_ie, "xqc3": tail_2, "xqt2": tail_2}
    for device, current in currents.items():
        row[probe(device, "ic")] = current
        row[probe(device, "ie")] = -current
    return row


@pytest.mark.parametrize("tail_1,tail_2,ok", [(1e-3, 0.1e-3, False), (0.1e-3, 1e-3, True)])
def test_share_taken_from_the_own_tail(tmp_path, tail_1, tail_2, ok):
    # XQB carries 0.05 mA, which is over 10% of a 0.1 mA tail and under 10% of a 1 mA one
    folder = write_run(tmp_path, [two_tails(tail_1, tail_2, 0.05e-3)], netlist=TWO_TAILS, deck=TWO_TAILS_DECK)
    report = hbt.check_folder(folder)
    assert [tail.name for tail in hbt.find_tails(report.devices)] == ["XQT1", "XQT2"]
    assert (report.peaks["XQB"]["vbc_forward_max_v"] is not None) is not ok
    verdict = {verdict.figure: verdict for verdict in report.verdicts}["vbc_forward_max_v"]
    assert verdict.ok is ok



# shared with the density check

def run_for_both(folder, rows, netlist=NETLIST, deck=DECK, currents_ma=(1.0,)):
    """A run that both checks can judge, with an rppd load on VCC for each of currents_ma."""
    loads = "".join(f"XR{index} VCC Q VEE rppd l=1.12u w=1.2u b=0\n" for index in range(len(currents_ma)))
    for row in rows:
        row.update({f"@n.xdut.xr{index}.nr1[ibody]": current * 1e-3 for index, current in enumerate(currents_ma)})
    return write_run(folder, rows, netlist=netlist.replace(".ends", loads + ".ends"), deck=deck)


@each_check
def test_no_folder_is_an_input_error(monkeypatch, capsys, check):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert check.main([]) == 2
    assert "run folder" in capsys.readouterr().err


def garble_line_3(garble):
    def change(waves):
        lines = waves.read_text().splitlines()
        lines[2] = garble(lines[2])
        waves.write_text("\n".join(lines) + "\n")
    return change


@each_check
@pytest.mark.parametrize("change,message", [
    (lambda waves: waves.unlink(), "waves.dat: file not found"),
    (lambda waves: waves.write_text(""), "empty file"),
    (garble_line_3(lambda line: line.replace("3.0000000000e+00", "3.0e+0x", 1)),
     "line 3 holds a field that is not a number"),
    (garble_line_3(lambda line: line.rsplit(" ", 1)[0]), "line 3 has"),
    (garble_line_3(lambda line: line.replace("3.0000000000e+00", "nan", 1)), "not finite"),
], ids=["missing", "empty", "not a number", "short line", "not finite"])
def test_unreadable_waves(tmp_path, capsys, check, change, message):
    folder = run_for_both(tmp_path, [quiet(), quiet()])
    change(folder / hbt.WAVES)
    assert check.main([str(folder)]) == 2
    assert message in capsys.readouterr().err


def test_instances_of_one_model(tmp_path):
    netlist = run_for_both(tmp_path, [quiet()]) / hbt.NETLIST
    assert [name for name, _, _ in hbt.instances_of(netlist, "zc_latch_x1", "npn13g2")] == ["XQA", "XQB", "XQT"]
    assert list(hbt.instances_of(netlist, "zc_latch_x1", "rppd")) == [("XR0", ["VCC", "Q", "VEE"],
                                                                        {"l": "1.12u", "w": "1.2u", "b": "0"})]


# a latch that holds only the device that the other check judges
ONLY_THE_OTHER = {hbt: "XR0 VCC Q VEE rppd l=1.12u w=1.2u b=0\n", density: "XQT nc VBIAS ne VEE npn13g2 nx=2\n"}


@each_check
def test_cell_without_the_model(tmp_path, capsys, check):
    netlist = NETLIST.splitlines()[0] + "\n" + ONLY_THE_OTHER[check] + ".ends zc_latch_x1\n"
    write_run(tmp_path, [quiet()], netlist=netlist)
    assert check.main([str(tmp_path)]) == 2
    assert f".subckt zc_latch_x1 holds no {check.MODEL}" in capsys.readouterr().err


# the flip-flop with loads of 1.0 and 1.1 mA, so the worst density is 1.1 mA over 1.2 um
FROM_THE_DECK = {hbt: ("5 HBTs", "vbc_forward_max_v = 0.60000", 1),
                 density: ("2 rppd", "rppd_ma_per_um = 0.91667", 0)}


@each_check
def test_cell_taken_from_the_deck(tmp_path, capsys, check):
    folder = run_for_both(tmp_path, [two_tails(1e-3, 1e-3, 0.5e-3)], netlist=TWO_TAILS, deck=TWO_TAILS_DECK,
                          currents_ma=(1.0, 1.1))
    count, figure, code = FROM_THE_DECK[check]
    assert check.main([str(folder)]) == code
    output = capsys.readouterr().out
    assert count in output and figure in output
    assert check.main([str(folder), "--cell", "zc_latch_x1"]) == 2
    assert "no .subckt zc_latch_x1" in capsys.readouterr().err


# the extracted latch

def test_every_hbt_of_the_extracted_latch():
    found = {device.name: device for device in hbt.hbts(FIXTURE)}
    assert sorted(found) == ["XQC1", "XQC2", "XQD1", "XQD2", "XQH1", "XQH2", "XQT"]
    assert found["XQT"] == hbt.Device("XQT", "nc", "vbias", "ne", 2)
    assert {name: device.nx for name, device in found.items() if name != "XQT"} == dict.fromkeys(
        ["XQC1", "XQC2", "XQD1", "XQD2", "XQH1", "XQH2"], 1)


MEASURES = """\
.meas tran tail_vce max par('v(xdut.nc)-v(xdut.ne)')
.meas tran tail_vbc max par('v(vbias)-v(xdut.nc)')
.meas tran tail_ic max @q.xdut.xqt.qnpn13g2[ic]
.meas tran qd1_vcb max par('v(q_n)-v(d)')
.meas tran qc2_veb max par('v(xdut.nc)-v(ck_n)')
"""


def measured(output, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", output)
    assert match, f"ngspice printed no {name}"
    return float(match[1])


def test_figures_agree_with_a_second_ngspice_run(tmp_path, low_vre_study):
    bench = tmp_path / "bench"
    low_vre_study.prepare(bench, FIXTURE)
    low_vre_study.ngspice(bench, hbt.DECK, low_vre_study.deck("latch_hbt at tt", TT, TT_VRE))
    report = hbt.check_folder(bench)

    plain = tmp_path / "plain"
    low_vre_study.prepare(plain, FIXTURE)
    output = low_vre_study.ngspice(plain, "plain.sp", low_vre_study.deck("latch_hbt at tt, measured", TT, TT_VRE, MEASURES))

    tail, qd1, qc2 = (report.peaks[name] for name in ("XQT", "XQD1", "XQC2"))
    assert tail["vce_max_v"].value == pytest.approx(measured(output, "tail_vce"), abs=1e-4)
    assert tail["vbc_forward_max_v"].value == pytest.approx(measured(output, "tail_vbc"), abs=1e-4)
    assert tail["ic_per_emitter_ma"].value == pytest.approx(measured(output, "tail_ic") * 1e3 / 2, rel=1e-3)
    assert qd1["vcb_reverse_max_v"].value == pytest.approx(measured(output, "qd1_vcb"), abs=1e-4)
    assert qc2["veb_reverse_max_v"].value == pytest.approx(measured(output, "qc2_veb"), abs=1e-4)
    assert 0.9 < tail["vce_max_v"].value < 1.4
