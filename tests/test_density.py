import re
from pathlib import Path

import pytest

from zocal.checks import density, hbt, swing

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests/fixtures/zc_latch_x1.extracted.spice"

NETLIST = """\
.subckt zc_latch_x1 D D_N CK CK_N Q Q_N VBIAS VCC VEE
XA VCC Q VEE rppd l=1.12u w=1.2u b=0
XB VCC Q_N VEE rppd l=1.12u w={width} b=0
.ends zc_latch_x1
"""
DECK = "a latch\n.temp {temp}\nXDUT D D_N CK CK_N Q Q_N VBIAS VCC VEE zc_latch_x1\n.end\n"
TT = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27, "res": "typ", "cap": "typ", "hbt": "typ"}
# the bench's replica tail holds V_RE here
TT_VRE = 0.60


def probe(name):
    return f"@n.xdut.{name}.nr1[ibody]"


def write_run(folder, currents_ma, width="1.2u", temp=27, netlist=NETLIST, drop=()):
    """currents_ma: one (XA, XB) pair of currents in mA for each time point."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / hbt.NETLIST).write_text(netlist.format(width=width))
    (folder / hbt.DECK).write_text(DECK.format(temp=temp))
    names = [name for name in ("xa", "xb") if name not in drop]
    lines = [" time " + " ".join(probe(name) for name in names)]
    for index, pair in enumerate(currents_ma):
        values = dict(zip(("xa", "xb"), pair))
        lines.append(f" {index * 1e-12:.10e} " + " ".join(f"{values[name] * 1e-3:.10e}" for name in names))
    (folder / hbt.WAVES).write_text("\n".join(lines) + "\n")
    return folder


# limit

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("per_um,ok", [(1.201, False), (1.199, True)])
def test_just_past_the_limit(tmp_path, sign, per_um, ok):
    report = density.check_folder(write_run(tmp_path, [(0.5, 0.5), (sign * per_um * 1.2, 0.5)]))
    assert (report.worst.name, report.ok) == ("XA", ok)
    assert report.worst.density == pytest.approx(per_um, abs=1e-9)
    assert report.worst.time == pytest.approx(1e-12)


def test_worst_in_both_orders(tmp_path):
    one = density.check_folder(write_run(tmp_path / "one", [(1.0, 1.1)]))
    other = density.check_folder(write_run(tmp_path / "other", [(1.1, 1.0)]))
    assert [row.name for row in one.rows] == ["XB", "XA"]
    assert [row.name for row in other.rows] == ["XA", "XB"]


def test_divides_by_each_drawn_width(tmp_path):
    report = density.check_folder(write_run(tmp_path, [(2.0, 2.0)], width="2.4u"))
    rows = {row.name: row for row in report.rows}
    assert rows["XA"].density == pytest.approx(2.0 / 1.2)
    assert rows["XB"].density == pytest.approx(2.0 / 2.4)
    assert (rows["XA"].ok, rows["XB"].ok, report.worst.name) == (False, True, "XA")


@pytest.mark.parametrize("per_um,code", [(1.199, 0), (1.201, 1)])
def test_hot_run_keeps_the_limit_and_notes_the_rating(tmp_path, capsys, per_um, code):
    assert density.main([str(write_run(tmp_path, [(per_um * 1.2, 0.5)], temp=125))]) == code
    output = capsys.readouterr().out
    assert "rated 1.2 mA/um at 105 C, and nothing rates it at 125 C" in output
    assert "this run at 125 C included" in output
    assert f"rppd_ma_per_um = {per_um:.5f}" in output


# bad input

def bad(tmp_path, capsys, **written):
    folder = write_run(tmp_path, [(1.0, 1.0), (1.0, 1.0)], **written)
    code = density.main([str(folder)])
    return code, capsys.readouterr().err


def test_missing_column(tmp_path, capsys):
    code, error = bad(tmp_path, capsys, drop=("xb",))
    assert code == 2 and "no column @n.xdut.xb.nr1[ibody] (XB current)" in error


def test_multiplied_resistor_is_refused(tmp_path, capsys):
    netlist = NETLIST.replace("w=1.2u b=0\nXB", "w=1.2u b=0 m=2\nXB")
    code, error = bad(tmp_path, capsys, netlist=netlist)
    assert code == 2 and "XA has m=2" in error


def test_resistor_without_width_is_refused(tmp_path, capsys):
    code, error = bad(tmp_path, capsys, netlist=NETLIST.replace(" w={width}", ""))
    assert code == 2 and "XB has no w" in error


# the extracted latch against a hand value

def test_every_rppd_of_the_extracted_latch():
    found = {unit.name: unit for unit in density.resistors(FIXTURE)}
    assert sorted(found) == ["X0", "X1", "X2", "X3"]
    assert {unit.w_um for unit in found.values()} == {1.2}
    assert found["X2"].ends == ("VCC", "Q_N")


STATIC = """\
.meas tran load_v find par('v(vcc)-v(q_n)') at=100p
.meas tran v_re find v(xdut.ne) at=100p
"""


def test_density_against_the_kit_formula(tmp_path, low_vre_study):
    bench = tmp_path / "bench"
    low_vre_study.prepare(bench, FIXTURE)
    low_vre_study.ngspice(bench, hbt.DECK, low_vre_study.deck("latch_hbt at tt", TT, TT_VRE))

    # CK is held high up to 200 ps, so the rows before it are the static state that the hand value describes
    lines = (bench / hbt.WAVES).read_text().splitlines()
    static = [line for line in lines[1:] if float(line.split()[0]) <= 150e-12]
    (bench / hbt.WAVES).write_text("\n".join(lines[:1] + static) + "\n")
    rows = {row.name: row for row in density.check_folder(bench).rows}

    plain = tmp_path / "plain"
    low_vre_study.prepare(plain, FIXTURE)
    output = low_vre_study.ngspice(plain, "plain.sp", low_vre_study.deck("latch_hbt at tt, measured", TT, TT_VRE, STATIC))
    load_v, v_re = (float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", output)[1]) for name in ("load_v", "v_re"))

    # load on Q_N, then the two units of R_E in series, by the kit's rppd formula at 27 C
    unit_ohm = swing.rppd_ohm(1.2, 1.12, 260.0)
    load = load_v / unit_ohm * 1e3 / 1.2
    emitter = v_re / (2 * unit_ohm) * 1e3 / 1.2
    assert load == pytest.approx(0.83, abs=0.03)
    assert rows["X2"].density == pytest.approx(load, rel=0.01)
    assert rows["X0"].density == pytest.approx(emitter, rel=0.01)
    assert rows["X3"].density == pytest.approx(emitter, rel=0.01)
