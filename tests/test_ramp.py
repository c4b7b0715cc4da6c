import pytest

from zocal.checks import hbt, ramp

NETLIST = """\
.subckt zc_latch_x1 D D_N CK CK_N Q Q_N VBIAS VCC VEE
XQA Q D nc VEE npn13g2 nx=1
XQB Q_N D_N nc VEE npn13g2 nx=1
XQT nc VBIAS ne VEE npn13g2 nx=2
.ends zc_latch_x1
.subckt zc_bias VBIAS VCC VEE
XQ4 c4 VBIAS e4 VEE npn13g2 nx=1
XQSU g s se VEE npn13g2 nx=1
.ends zc_bias
"""
DECK = """\
a row
XBIAS VBIAS VCC VEE zc_bias
XLAT D D_N CK CK_N Q Q_N VBIAS VCC VEE zc_latch_x1
XF VCC VCC D VEE npn13G2 Nx=1
.end
"""
TERMINALS = {("xlat", "xqa"): ("q", "d", "xlat.nc"), ("xlat", "xqb"): ("q_n", "d_n", "xlat.nc"),
             ("xlat", "xqt"): ("xlat.nc", "vbias", "xlat.ne"), ("xbias", "xq4"): ("xbias.c4", "vbias", "xbias.e4"),
             ("xbias", "xqsu"): ("xbias.g", "xbias.s", "xbias.se")}
NX = {"xqt": 2}
LIMITS = {"vce_max_v": 1.40, "vcb_reverse_max_v": 3.80, "veb_reverse_max_v": 1.00, "vbc_forward_max_v": 0.40,
          "ic_per_emitter_ma": 3.5}
OWN = ["zc_bias"]


def probe(instance, device, kind):
    return f"@q.{instance}.{device}.qnpn13g2[{kind}]"


def quiet(vcc=3.3):
    """Every device well inside its limits: V_CE 1.2 V in the latch, the tail's 1 mA shared by XQA and XQB."""
    row = {"vcc": vcc, "d": 2.6, "d_n": 2.6, "q": 3.0, "q_n": 3.0, "vbias": 1.5, "xlat.nc": 1.8, "xlat.ne": 0.6,
           "xbias.c4": 2.0, "xbias.e4": 0.8, "xbias.g": 2.3, "xbias.s": 2.2, "xbias.se": 1.6}
    currents = {("xlat", "xqa"): 0.5e-3, ("xlat", "xqb"): 0.5e-3, ("xlat", "xqt"): 1e-3, ("xbias", "xq4"): 0.7e-3,
                ("xbias", "xqsu"): 0.05e-3}
    for (instance, device), current in currents.items():
        row[probe(instance, device, "ic")] = current
        row[probe(instance, device, "ie")] = -current
    return row


def place(row, instance, device, figure, value):
    """Set one figure of one device by moving its collector, base or collector current."""
    collector, base, emitter = TERMINALS[instance, device]
    if figure == "vce_max_v":
        row[collector] = row[emitter] + value
    elif figure == "vcb_reverse_max_v":
        row[base] = row[collector] - value
    elif figure == "veb_reverse_max_v":
        row[base] = row[emitter] - value
    elif figure == "vbc_forward_max_v":
        row[base] = row[collector] + value
    else:
        row[probe(instance, device, "ic")] = value * 1e-3 * NX.get(device, 1)
    return row


def write_run(folder, rows, netlist=NETLIST, deck=DECK, drop=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / hbt.NETLIST).write_text(netlist)
    (folder / hbt.DECK).write_text(deck)
    names = [name for name in rows[0] if name not in drop]
    lines = [" time " + " ".join(name if name.startswith("@") else f"v({name})" for name in names)]
    for index, row in enumerate(rows):
        lines.append(f" {index * 1e-9:.10e} " + " ".join(f"{row[name]:.10e}" for name in names))
    (folder / hbt.WAVES).write_text("\n".join(lines) + "\n")
    return folder


def ramp_rows(*settled):
    """Two rows on the way up, then the given rows with the supply in its window."""
    return [quiet(1.0), quiet(2.5), *settled]


def worst(folder, **options):
    return {item.figure if item.limit is not None else ramp.RAMP_FIGURE: item
            for item in ramp.check_folder(folder, own_tails=OWN, **options).worst}


# limits, in the latch and in the reference

@pytest.mark.parametrize("figure", list(LIMITS))
@pytest.mark.parametrize("step,ok", [(0.001, False), (-0.001, True)])
@pytest.mark.parametrize("instance,device", [("xlat", "xqa"), ("xbias", "xqsu")])
def test_just_past_each_limit(tmp_path, figure, step, ok, instance, device):
    value = LIMITS[figure] + step
    found = worst(write_run(tmp_path, ramp_rows(quiet(), place(quiet(), instance, device, figure, value))))[figure]
    assert (found.instance, found.device.lower()) == (instance, device)
    assert found.value == pytest.approx(value, abs=1e-9)
    assert found.ok is ok


@pytest.mark.parametrize("step,ok", [(0.001, False), (-0.001, True)])
def test_tail_current_limit_scales_with_nx(tmp_path, step, ok):
    row = quiet()
    row[probe("xlat", "xqt", "ic")] = (2 * 3.5 + step) * 1e-3
    found = worst(write_run(tmp_path, ramp_rows(row)))["ic_per_emitter_ma"]
    assert (found.device, found.ok) == ("XQT", ok)


# the worst instance, in both orders

WORSE = {"vce_max_v": (1.30, 1.35), "vcb_reverse_max_v": (2.0, 2.5), "veb_reverse_max_v": (0.30, 0.35),
         "vbc_forward_max_v": (0.30, 0.35), "ic_per_emitter_ma": (2.0, 2.5)}


@pytest.mark.parametrize("figure", list(WORSE))
def test_worst_instance_in_both_orders(tmp_path, figure):
    lower, higher = WORSE[figure]
    for first, second, name in ((lower, higher, "xbias"), (higher, lower, "xlat")):
        row = place(place(quiet(), "xlat", "xqa", figure, first), "xbias", "xqsu", figure, second)
        found = worst(write_run(tmp_path / name, ramp_rows(row)))[figure]
        assert found.instance == name
        assert found.value == pytest.approx(higher, abs=1e-9)


def test_ramp_figure_worst_in_both_orders(tmp_path):
    for first, second, name in ((0.6, 0.7, "xbias"), (0.7, 0.6, "xlat")):
        row = place(place(quiet(2.0), "xlat", "xqt", "vbc_forward_max_v", first), "xbias", "xqsu",
                    "vbc_forward_max_v", second)
        found = worst(write_run(tmp_path / name, [quiet(1.0), row, quiet()]))[ramp.RAMP_FIGURE]
        assert (found.instance, found.value, found.limit) == (name, pytest.approx(0.7), None)


# forward V_BC from the moment the supply reaches its window

def test_saturation_on_the_ramp_is_reported_and_not_judged(tmp_path):
    saturated = place(quiet(2.0), "xlat", "xqt", "vbc_forward_max_v", 0.75)
    report = ramp.check_folder(write_run(tmp_path, [quiet(1.0), saturated, quiet()]), own_tails=OWN)
    found = worst(tmp_path)
    assert found["vbc_forward_max_v"].ok and found["vbc_forward_max_v"].value < 0.40
    assert (found[ramp.RAMP_FIGURE].device, found[ramp.RAMP_FIGURE].value) == ("XQT", pytest.approx(0.75))
    assert found[ramp.RAMP_FIGURE].ok
    assert report.ok and report.settled_at == pytest.approx(2e-9)
    # every other figure is judged over the ramp as well
    hot = place(quiet(2.0), "xlat", "xqt", "vce_max_v", 1.45)
    assert not worst(write_run(tmp_path / "hot", [quiet(1.0), hot, quiet()]))["vce_max_v"].ok


@pytest.mark.parametrize("supply,judged", [(3.135, True), (3.134, False)])
def test_window_opens_on_the_level(tmp_path, supply, judged):
    row = place(quiet(supply), "xlat", "xqt", "vbc_forward_max_v", 0.41)
    found = worst(write_run(tmp_path, [quiet(1.0), row, quiet(3.135)]))["vbc_forward_max_v"]
    assert found.ok is not judged


def test_level_can_be_set(tmp_path):
    row = place(quiet(3.0), "xlat", "xqt", "vbc_forward_max_v", 0.41)
    folder = write_run(tmp_path, [quiet(1.0), row, quiet()])
    assert worst(folder)["vbc_forward_max_v"].ok
    assert not worst(folder, level=3.0)["vbc_forward_max_v"].ok


def test_supply_that_never_reaches_the_window(tmp_path, capsys):
    folder = write_run(tmp_path, [quiet(1.0), quiet(3.134)])
    assert ramp.main([str(folder), "--own-tails", "zc_bias"]) == 2
    assert "vcc never reaches 3.135 V (highest 3.1340 V)" in capsys.readouterr().err


# instances

def test_every_placed_cell_is_judged_by_default(tmp_path):
    report = ramp.check_folder(write_run(tmp_path, ramp_rows(quiet())), own_tails=OWN)
    assert [(item.name, item.cell) for item in report.instances] == [("xbias", "zc_bias"), ("xlat", "zc_latch_x1")]


def test_named_instances_only(tmp_path):
    folder = write_run(tmp_path, ramp_rows(place(quiet(), "xlat", "xqa", "vce_max_v", 1.45)))
    report = ramp.check_folder(folder, instances=["XBIAS"], own_tails=OWN)
    assert [item.name for item in report.instances] == ["xbias"] and report.ok
    assert not ramp.check_folder(folder, instances=["xbias", "xlat"], own_tails=OWN).ok


def test_named_instance_that_is_missing(tmp_path, capsys):
    write_run(tmp_path, ramp_rows(quiet()))
    assert ramp.main([str(tmp_path), "--own-tails", "zc_bias", "--instance", "xdiv"]) == 2
    assert "no instance xdiv" in capsys.readouterr().err


def test_bias_without_own_tails_is_refused(tmp_path, capsys):
    # its HBTs sit on no tail, so the CML rule cannot place them
    write_run(tmp_path, ramp_rows(quiet()))
    assert ramp.main([str(tmp_path)]) == 2
    assert "no tail lies under XQSU" in capsys.readouterr().err


def test_own_tails_of_an_unknown_cell(tmp_path, capsys):
    write_run(tmp_path, ramp_rows(quiet()))
    assert ramp.main([str(tmp_path), "--own-tails", "zc_bias", "--own-tails", "nocell"]) == 2
    assert "no .subckt nocell" in capsys.readouterr().err


def test_deck_that_places_no_cell(tmp_path, capsys):
    write_run(tmp_path, ramp_rows(quiet()), deck="a row\nXF VCC VCC D VEE npn13G2 Nx=1\n.end\n")
    assert ramp.main([str(tmp_path), "--own-tails", "zc_bias"]) == 2
    assert "places none of the cells" in capsys.readouterr().err


def test_netlist_without_a_cell(tmp_path, capsys):
    write_run(tmp_path, ramp_rows(quiet()), netlist="* nothing\n")
    assert ramp.main([str(tmp_path)]) == 2
    assert "no .subckt" in capsys.readouterr().err


# missing or garbled input

@pytest.mark.parametrize("drop,message", [
    ("vcc", "no column vcc (the supply)"),
    ("xbias.g", "no column xbias.g (XQSU collector)"),
    (probe("xlat", "xqb", "ie"), "no column @q.xlat.xqb.qnpn13g2[ie] (XQB ie)"),
])
def test_missing_column(tmp_path, capsys, drop, message):
    write_run(tmp_path, ramp_rows(quiet()), drop=[drop])
    assert ramp.main([str(tmp_path), "--own-tails", "zc_bias"]) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("change,message", [
    (lambda waves: waves.unlink(), "waves.dat: file not found"),
    (lambda waves: waves.write_text(""), "empty file"),
    (lambda waves: waves.write_text(waves.read_text().replace("3.3000000000e+00", "3.3e+0x", 1)),
     "holds a field that is not a number"),
], ids=["missing", "empty", "not a number"])
def test_unreadable_waves(tmp_path, capsys, change, message):
    folder = write_run(tmp_path, ramp_rows(quiet()))
    change(folder / hbt.WAVES)
    assert ramp.main([str(folder), "--own-tails", "zc_bias"]) == 2
    assert message in capsys.readouterr().err


# command line

def test_cli_figures_and_exit_codes(tmp_path, capsys):
    saturated = place(quiet(2.0), "xlat", "xqt", "vbc_forward_max_v", 0.75)
    assert ramp.main([str(write_run(tmp_path / "quiet", [quiet(1.0), saturated, quiet()])),
                      "--own-tails", "zc_bias"]) == 0
    output = capsys.readouterr().out
    assert "vbc_forward_ramp_max_v = 0.75000" in output and "vbc_forward_max_v = -0.10000" in output
    assert "hbt limits over the ramp: pass" in output
    hot = write_run(tmp_path / "hot", ramp_rows(place(quiet(), "xbias", "xq4", "vce_max_v", 1.43)))
    assert ramp.main([str(hot), "--own-tails", "zc_bias"]) == 1
    output = capsys.readouterr().out
    assert "V_CE 1.4300 V at xbias.XQ4" in output and "vce_max_v = 1.43000" in output
    assert "hbt limits over the ramp: FAIL" in output


def test_post_hands_a_failing_figure_to_signoff(tmp_path, monkeypatch, capsys):
    hot = write_run(tmp_path, ramp_rows(place(quiet(), "xbias", "xq4", "vce_max_v", 1.43)))
    monkeypatch.setenv("SIGNOFF_DIR", str(hot))
    assert ramp.main(["--post", "--own-tails", "zc_bias"]) == 0
    assert "vce_max_v = 1.43000" in capsys.readouterr().out
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "nothing"))
    assert ramp.main(["--post", "--own-tails", "zc_bias"]) == 2
