import json
import os
import shutil
from pathlib import Path

import pytest

from zocal.characterise import config, datasheet, liberty, measure, verilog
from zocal.characterise.deck import edge_points
from zocal.characterise.libparse import ParseError, delay_thresholds, max_transition, parse
from zocal.characterise.runner import RunError, Runner
from zocal.characterise.waves import WaveError, Waves, transition

ROOT = Path(__file__).resolve().parents[1]
THRESHOLDS = {"input_pct": 50.0, "output_pct": 50.0, "slew_lower_pct": 20.0, "slew_upper_pct": 80.0}
CORNER = config.Corner("tt", "tt", 3.3, 27.0, "typ", "typ", "typ", {"vbias": 1.442})


# expressions

def test_levels_by_hand():
    assert config.evaluate("vdd - 0.3", CORNER) == pytest.approx(3.0)
    assert config.evaluate("vbias", CORNER) == pytest.approx(1.442)
    assert config.evaluate(0.5, CORNER) == 0.5


@pytest.mark.parametrize("text", ["vdd -", "foo + 1", "__import__('os')", "vdd ** 2"])
def test_garbled_level_fails(text):
    with pytest.raises(config.ConfigError):
        config.evaluate(text, CORNER)


def test_sequence():
    assert config.sequence("CK=1 D=0; CK=0") == [{"CK": 1, "D": 0}, {"CK": 0}]
    for text in ("CK=2", "CK=1;", "CK 1"):
        with pytest.raises(config.ConfigError):
            config.sequence(text)


# set-up files

def write_setup(folder, **changes):
    text = (ROOT / "tech/characterise.toml").read_text()
    for old, new in changes.items():
        assert old in text
        text = text.replace(old, new)
    path = folder / "characterise.toml"
    path.write_text(text)
    return path


def write_config(folder, waveform="[[0, 0], [1, 1]]"):
    text = (ROOT / "signoff/zocal.toml").read_text().replace("waveform = [[0, 0], [1, 1]]", f"waveform = {waveform}")
    path = folder / "zocal.toml"
    path.write_text(text)
    return path


def test_project_setup_loads():
    setup = config.setup()
    assert setup.waveform == ((0.0, 0.0), (1.0, 1.0))
    assert setup.thresholds == THRESHOLDS


@pytest.mark.parametrize("old,new,problem", [
    ("slew_lower_pct = 20", "slew_lower_pct = 80", "below"),
    ("slew_upper_pct = 80", "slew_upper_pct = 100", "between 0 and 100"),
    ("slew_ps = [5, 10, 20, 40]", "slew_ps = [5, 20, 10, 40]", "rising"),
    ("load_ff = [2, 5, 10, 20, 40]", "load_ff = [2]", "two or more"),
    ("search_ps = [-60, 60]", "search_ps = [60, -60]", "low, high"),
    ("input_pct = 50", "input_pct = \"half\"", "wrong type"),
])
def test_broken_setup_fails(tmp_path, old, new, problem):
    with pytest.raises(config.ConfigError, match=problem):
        config.setup(write_setup(tmp_path, **{old: new}), write_config(tmp_path))


@pytest.mark.parametrize("waveform", ["[[0, 0], [1, 0.9]]", "[[0, 0.1], [1, 1]]", "[[1, 0], [0, 1]]", "[[0, 0], [1, \"x\"]]"])
def test_broken_waveform_fails(tmp_path, waveform):
    with pytest.raises(config.ConfigError, match="waveform"):
        config.waveform(write_config(tmp_path, waveform))


def test_missing_waveform_fails(tmp_path):
    path = tmp_path / "zocal.toml"
    path.write_text((ROOT / "signoff/zocal.toml").read_text().replace("[models]", "[ignored]"))
    with pytest.raises(config.ConfigError):
        config.waveform(path)


def test_missing_setup_fails(tmp_path):
    with pytest.raises(config.ConfigError, match="not found"):
        config.setup(tmp_path / "none.toml")


def test_latch_cell_from_the_configuration():
    cell = config.cell("zc_latch_x1")
    assert cell.inputs == ("D", "D_N", "CK", "CK_N")
    assert cell.outputs == ("Q", "Q_N")
    assert cell.pairs == {"D": "D_N", "CK": "CK_N", "Q": "Q_N"}
    assert cell.level("CK", 1, CORNER) == pytest.approx(2.4)
    with pytest.raises(config.ConfigError, match="no \\[\\[cell\\]\\]"):
        config.cell("nokit_cell")



LATCH_ENTRY = """
[[cell]]
name = "zc_latch_x1"
ports = "D D_N CK CK_N Q Q_N VBIAS VCC VEE"
levels = { D = ["vdd - 0.3", "vdd"], D_N = ["vdd - 0.3", "vdd"], CK = ["vdd - 1.2", "vdd - 0.9"], CK_N = ["vdd - 1.2", "vdd - 0.9"], Q = ["vdd - 0.25", "vdd - 0.05"], Q_N = ["vdd - 0.25", "vdd - 0.05"] }
bias = { VBIAS = "vbias" }
"""


def test_cells_and_corners_from_a_list_of_included_files(tmp_path):
    fragment = tmp_path / "fragment.toml"
    fragment.write_text(LATCH_ENTRY)
    path = tmp_path / "zocal.toml"
    path.write_text(f'include = ["{ROOT / "signoff/zocal.limits.toml"}", "{fragment}"]\n')
    assert [corner.name for corner in config.corners(path)] == ["tt", "ss", "ff"]
    assert config.cell("zc_latch_x1", config=path).outputs == ("Q", "Q_N")

# driver edge

def test_straight_ramp_by_hand():
    # a 5 ps 20-80% slew is a 8.333 ps full ramp, centred on its 50% point
    points = edge_points(((0, 0), (1, 1)), THRESHOLDS, 3.0, 3.3, 100.0, 5.0)
    assert points[0] == pytest.approx((100 - 8.3333 / 2, 3.0), abs=1e-3)
    assert points[1] == pytest.approx((100 + 8.3333 / 2, 3.3), abs=1e-3)


def test_shaped_edge_keeps_its_slew():
    points = edge_points(((0, 0), (1, 0.7), (3, 1)), THRESHOLDS, 0.0, 1.0, 50.0, 10.0)
    lower = next(time for (time, volts), (later, after) in zip(points, points[1:]) if volts <= 0.2 <= after)
    assert points[-1][1] == 1.0 and points[0][1] == 0.0
    times = [time for time, _ in points]
    assert times == sorted(times) and lower < 50.0


# waveforms

def write_waves(path, rows, names=("time", "v(q)")):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def ramp(start_v, end_v):
    rows = []
    for step in range(0, 301):
        time = step * 1e-12
        share = min(max((step - 100) / 10, 0), 1)
        rows.append((time, start_v + (end_v - start_v) * share))
    return rows


def test_rising_output_by_hand(tmp_path):
    waves = Waves(write_waves(tmp_path / "wave.txt", ramp(3.0, 3.3)))
    moved = transition(waves, "v(q)", 90.0, 300.0, THRESHOLDS)
    assert moved["rising"] is True
    assert moved["cross_ps"] == pytest.approx(105.0, abs=0.01)
    assert moved["slew_ps"] == pytest.approx(6.0, abs=0.01)


def test_falling_output_by_hand(tmp_path):
    waves = Waves(write_waves(tmp_path / "wave.txt", ramp(3.3, 3.0)))
    moved = transition(waves, "v(q)", 90.0, 300.0, THRESHOLDS)
    assert moved["rising"] is False
    assert moved["cross_ps"] == pytest.approx(105.0, abs=0.01)


def test_starting_level_is_read_at_rest(tmp_path):
    # the output dips by 0.1 V while the input edge runs, before it rises; read at rest, 50% is 3.15 V
    rows = []
    for step in range(0, 301):
        value = 3.0 if step < 90 else 2.9 if step < 100 else min(2.9 + (step - 100) * 0.04, 3.3)
        rows.append((step * 1e-12, value))
    waves = Waves(write_waves(tmp_path / "wave.txt", rows))
    at_rest = transition(waves, "v(q)", 95.0, 300.0, THRESHOLDS, rest_ps=80.0)
    assert at_rest["cross_ps"] == pytest.approx(100 + 0.25 / 0.04, abs=0.01)
    early = transition(waves, "v(q)", 95.0, 300.0, THRESHOLDS)
    assert early["cross_ps"] < at_rest["cross_ps"] - 1


def test_still_output_is_none(tmp_path):
    waves = Waves(write_waves(tmp_path / "wave.txt", ramp(3.0, 3.0)))
    assert transition(waves, "v(q)", 90.0, 300.0, THRESHOLDS) is None


def test_integral_by_hand(tmp_path):
    waves = Waves(write_waves(tmp_path / "wave.txt", [(0, 1.0), (1e-12, 1.0), (2e-12, 1.0)]))
    assert waves.integral("v(q)", 0, 2, 0.5) == pytest.approx(1e-12)


def test_bad_waveform_files_fail(tmp_path):
    with pytest.raises(WaveError, match="no waveform"):
        Waves(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(WaveError, match="no data"):
        Waves(tmp_path / "empty.txt")
    (tmp_path / "garbled.txt").write_text("time v(q)\n0 3.0\n1e-12 abc\n2e-12 3.0\n")
    with pytest.raises(WaveError, match="not numbers"):
        Waves(tmp_path / "garbled.txt")
    (tmp_path / "short.txt").write_text("time v(q)\n0 3.0 1\n1e-12 3.0 1\n2e-12 3.0 1\n")
    with pytest.raises(WaveError, match="do not match"):
        Waves(tmp_path / "short.txt")
    waves = Waves(write_waves(tmp_path / "wave.txt", ramp(3.0, 3.3)))
    with pytest.raises(WaveError, match="no column"):
        waves["v(d)"]


# constraint search

def test_boundary_found_to_the_resolution():
    assert measure.boundary(lambda offset: offset >= 3.37, (-60, 60), 0.1, "step") == pytest.approx(3.37, abs=0.1)
    assert measure.boundary(lambda offset: offset >= -3.37, (-60, 60), 0.1, "step") == pytest.approx(-3.37, abs=0.1)


def test_boundary_outside_the_window_fails():
    with pytest.raises(measure.MeasureError, match="bottom"):
        measure.boundary(lambda offset: True, (-60, 60), 0.1, "always")
    with pytest.raises(measure.MeasureError, match="top"):
        measure.boundary(lambda offset: False, (-60, 60), 0.1, "never")


# ngspice runner

def test_runner_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice"):
        Runner(tmp_path / "runs")


def test_runner_without_kit_fails(tmp_path, monkeypatch):
    with pytest.raises(RunError, match="spiceinit"):
        Runner(tmp_path / "runs", pdk_root=tmp_path / "nokit")


def test_failed_run_fails(tmp_path):
    runner = Runner(tmp_path / "runs")
    with pytest.raises((RunError, WaveError)):
        runner.run("* broken\nR1 a 0\n.control\ntran 1p 2p\nwrdata wave.txt v(a)\nquit\n.endc\n.end\n")


# Liberty and Verilog from a made-up result

def made_up(delay_rise=10.0, delay_fall=8.0):
    setup = config.setup()
    arcs = []
    for arc, related in (("rising_edge", "CK"), ("combinational", "D")):
        for slew in setup.slews_ps:
            for load in setup.loads_ff:
                for output, rising in (("Q", True), ("Q_N", False), ("Q", False), ("Q_N", True)):
                    delay = (delay_rise if rising else delay_fall) + load / 10 + slew / 100
                    arcs.append({"related": related, "output": output, "rising": rising, "slew_in": slew, "load": load,
                                 "delay_ps": delay, "slew_ps": 2 * delay, "energy_fj": -load})
    constraints = []
    for kind, value in (("setup", 3.5), ("hold", -3.0)):
        for rising in (True, False):
            for related_slew in setup.constraint_slews_ps:
                for data_slew in setup.constraint_slews_ps:
                    constraints.append({"pin": "D", "related": "CK", "edge": "fall", "kind": kind, "rising": rising,
                                        "related_slew": related_slew, "data_slew": data_slew,
                                        "boundary_ps": value - 0.2, "value_ps": value})
    leakage = [{"state": "", "inputs": {"CK": ck, "D": d}, "outputs": {}, "power_uw": 3300.0 + ck}
               for ck in (0, 1) for d in (0, 1)]
    return setup, {"cell": "zc_latch_x1", "corner": "tt", "arcs": arcs, "constraints": constraints, "leakage": leakage,
                   "capacitance_ff": {"D": [8.0, 10.0], "D_N": [10.0, 12.0], "CK": [19.0, 20.0], "CK_N": [17.0, 18.0]}}


def test_liberty_round_trip():
    setup, result = made_up()
    text = liberty.write([result], setup, ROOT / "lef", {"zc_latch_x1": config.cell("zc_latch_x1")}, CORNER)
    library = parse(text)
    cell = library.one("cell", "zc_latch_x1")
    assert float(cell.attributes["area"]) == pytest.approx(liberty.area("zc_latch_x1", ROOT / "lef"))
    assert float(cell.one("pin", "D").attributes["capacitance"]) == pytest.approx((8.0 * 10.0) ** 0.5, rel=1e-3)
    timing = [item for item in cell.one("pin", "Q").find("timing") if item.attributes["related_pin"] == "D"][0]
    assert timing.attributes["timing_sense"] == "positive_unate"
    assert timing.one("cell_rise").values()[0][0] == pytest.approx(10.0 + 0.2 + 0.05)
    assert timing.one("cell_fall").values()[0][0] == pytest.approx(8.0 + 0.2 + 0.05)
    other = [item for item in cell.one("pin", "Q_N").find("timing") if item.attributes["related_pin"] == "D"][0]
    assert other.attributes["timing_sense"] == "negative_unate"
    slowest = max(setup.slews_ps)
    assert float(library.attributes["default_max_transition"]) == slowest
    assert {max_transition(library, "zc_latch_x1", pin) for pin in ("D", "D_N", "CK", "CK_N")} == {slowest}
    assert "max_transition" not in cell.one("pin", "VBIAS").attributes


def test_liberty_missing_point_fails():
    setup, result = made_up()
    result["arcs"] = result["arcs"][1:]
    with pytest.raises(liberty.LibertyError, match="values of delay_ps"):
        liberty.write([result], setup, ROOT / "lef", {"zc_latch_x1": config.cell("zc_latch_x1")}, CORNER)


def test_liberty_without_lef_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no LEF"):
        liberty.area("zc_latch_x1", tmp_path)


def test_liberty_cli_without_results_fails(tmp_path):
    assert liberty.main(["zc_latch_x1", "--results", str(tmp_path), "--out", str(tmp_path / "lib")]) == 2
    (tmp_path / "zc_latch_x1").mkdir()
    for corner in ("tt", "ss", "ff"):
        (tmp_path / "zc_latch_x1" / f"{corner}.json").write_text("{garbled")
    assert liberty.main(["zc_latch_x1", "--results", str(tmp_path), "--out", str(tmp_path / "lib")]) == 2


@pytest.mark.parametrize("rise,fall", [(10.0, 8.0), (8.0, 10.0)])
def test_verilog_takes_rise_and_fall_from_their_tables(rise, fall):
    setup, result = made_up(rise, fall)
    text = liberty.write([result], setup, ROOT / "lef", {"zc_latch_x1": config.cell("zc_latch_x1")}, CORNER)
    order = ["D", "D_N", "CK", "CK_N", "Q", "Q_N", "VBIAS"]
    model = verilog.module(parse(text), "zc_latch_x1", 10.0, 10.0, "made-up", order)
    assert f"(D => Q) = ({rise + 1.1:g}, {fall + 1.1:g});" in model
    assert f"(D => Q_N) = ({rise + 1.1:g}, {fall + 1.1:g});" in model
    assert "$setuphold(negedge CK, D, 3.5, -3);" in model
    with pytest.raises(verilog.VerilogError, match="no grid point"):
        verilog.module(parse(text), "zc_latch_x1", 11.0, 10.0, "made-up", order)


def test_committed_verilog_is_the_generators():
    library = parse((ROOT / "lib/zocal_tt.lib").read_text())
    order = [port for port in config.cell("zc_latch_x1").ports if port not in ("VCC", "VEE")]
    point = config._read(config.SETUP)["verilog"]
    expected = verilog.module(library, "zc_latch_x1", float(point["slew_ps"]), float(point["load_ff"]),
                              "lib/zocal_tt.lib", order)
    assert (ROOT / "verilog/zc_latch_x1.v").read_text() == expected


def bounded(text, bound):
    """The Liberty text with every input's max_transition set to bound."""
    return text.replace("max_transition : 40;", f"max_transition : {bound};")


def test_verilog_states_the_input_bound():
    setup, result = made_up()
    text = liberty.write([result], setup, ROOT / "lef", {"zc_latch_x1": config.cell("zc_latch_x1")}, CORNER)
    order = ["D", "D_N", "CK", "CK_N", "Q", "Q_N", "VBIAS"]
    model = verilog.module(parse(bounded(text, 30)), "zc_latch_x1", 10.0, 10.0, "made-up", order)
    assert "// D, D_N, CK, CK_N: 20 to 80% transitions of at most 30 ps, the Liberty max_transition" in model
    for bad in ("x", "-5"):
        with pytest.raises(ParseError, match="max_transition"):
            verilog.module(parse(bounded(text, bad)), "zc_latch_x1", 10.0, 10.0, "made-up", order)


@pytest.mark.parametrize("bounds", [(40, 30, 40), (30, 40, 40), (40, 40, 30)])
def test_datasheet_takes_the_least_bound_of_the_corners(bounds):
    setup, result = made_up()
    text = liberty.write([result], setup, ROOT / "lef", {"zc_latch_x1": config.cell("zc_latch_x1")}, CORNER)
    corners = [config.Corner(name, name, 3.3, 27.0, "typ", "typ", "typ", {}) for name in ("tt", "ss", "ff")]
    libraries = {corner.name: parse(bounded(text, bound)) for corner, bound in zip(corners, bounds)}
    assert datasheet.transition_sentences(libraries, corners, "zc_latch_x1") == [
        "Every signal input needs 20 to 80% transitions of at most 30 ps (the Liberty max_transition)."]


def test_a_library_without_input_bounds_fails():
    setup, result = made_up()
    text = liberty.write([result], setup, ROOT / "lef", {"zc_latch_x1": config.cell("zc_latch_x1")}, CORNER)
    text = text.replace("      max_transition : 40;\n", "").replace("  default_max_transition : 40;\n", "")
    with pytest.raises(ParseError, match="no max_transition"):
        max_transition(parse(text), "zc_latch_x1", "CK")


def test_delay_thresholds_from_the_library():
    setup, result = made_up()
    text = liberty.write([result], setup, ROOT / "lef", {"zc_latch_x1": config.cell("zc_latch_x1")}, CORNER)
    assert delay_thresholds(parse(text)) == (50.0, 50.0)
    changed = text.replace("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 40;")
    changed = changed.replace("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 40;")
    assert delay_thresholds(parse(changed)) == (50.0, 40.0)


@pytest.mark.parametrize("old,new,problem", [
    ("  input_threshold_pct_fall : 50;\n", "", "no input delay threshold"),
    ("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : half;", "not a number"),
    ("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : 60;", "differ"),
    ("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 60;", "differ"),
])
def test_bad_delay_thresholds_fail(old, new, problem):
    setup, result = made_up()
    text = liberty.write([result], setup, ROOT / "lef", {"zc_latch_x1": config.cell("zc_latch_x1")}, CORNER)
    assert old in text
    with pytest.raises(ParseError, match=problem):
        delay_thresholds(parse(text.replace(old, new)))


def test_garbled_liberty_fails():
    with pytest.raises(ParseError):
        parse("library (x) { cell (y) { area : 1; }")
    with pytest.raises(ParseError):
        parse("cell (y) { area : 1; }")


# datasheet

def values_file(path, netlist="layout", drop=None):
    lines = ["row,where,value,unit,netlist"]
    for row, unit, value in (("latch_swing", "mV", 297.1), ("latch_tail_current", "mA", 1.0),
                             ("latch_ck_q_delay", "ps", 9.5), ("latch_toggle_rate", "GHz", 36.0)):
        for corner in ("tt", "ss", "ff"):
            if (row, corner) != drop:
                lines.append(f"{row},{corner},{value},{unit},{netlist}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_datasheet_names_its_run(tmp_path):
    code = datasheet.main(["zc_latch_x1", "--values", str(values_file(tmp_path / "values.csv")), "--out",
                           str(tmp_path), "--revision", "abc1234"])
    assert code == 0
    text = (tmp_path / "zc_latch_x1.md").read_text()
    assert "commit abc1234" in text and "signoff run signoff/zocal.toml" in text
    assert "Nothing rates rppd at 125 °C" in text
    assert "| CK | input | L1 | clock, left and right |" in text
    assert "| Q | output | L0 | data, right |" in text
    assert "single-ended from CK at 50% to Q at 50% |" in text
    assert "measured 400 ps after the step before it" in text


@pytest.mark.parametrize("netlist,drop", [("schematic", None), ("layout", ("latch_toggle_rate", "ss"))])
def test_datasheet_refuses_missing_or_unextracted_figures(tmp_path, netlist, drop):
    code = datasheet.main(["zc_latch_x1", "--values", str(values_file(tmp_path / "values.csv", netlist, drop)),
                           "--out", str(tmp_path), "--revision", "abc1234"])
    assert code == 2


def test_datasheet_without_values_fails(tmp_path):
    assert datasheet.main(["zc_latch_x1", "--values", str(tmp_path / "none.csv"), "--out", str(tmp_path),
                           "--revision", "x"]) == 2
