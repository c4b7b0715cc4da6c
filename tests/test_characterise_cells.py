import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from zocal import template
from zocal.characterise import config, datasheet, liberty, measure, verilog
from zocal.characterise.deck import DeckError, Stimulus, deck, kit_models
from zocal.characterise.libparse import parse
from zocal.characterise.runner import Runner

ROOT = Path(__file__).resolve().parents[1]
CORNER = config.Corner("tt", "tt", 3.3, 27.0, "typ", "typ", "typ", {"vbias": 1.442})

# the [[cell]] entries as signoff takes them, kept here so that the tests do not wait for signoff/zocal.toml
ENTRIES = '''
[[cell]]
name = "zc_buf_x1"
ports = "A A_N Y Y_N VBIAS VCC VEE"
legal = "(A ^ A_N)"
levels = { A = ["vdd - 1.2", "vdd - 0.9"], A_N = ["vdd - 1.2", "vdd - 0.9"], Y = ["vdd - vbias + 0.35", "vdd - vbias + 0.55"], Y_N = ["vdd - vbias + 0.35", "vdd - vbias + 0.55"] }
bias = { VBIAS = "vbias" }

[[cell]]
name = "zc_dff_x1"
ports = "D D_N CK CK_N Q Q_N VBIAS VCC VEE"
legal = "(D ^ D_N) & (CK ^ CK_N)"
levels = { D = ["vdd - 0.3", "vdd"], D_N = ["vdd - 0.3", "vdd"], CK = ["vdd - 1.2", "vdd - 0.9"], CK_N = ["vdd - 1.2", "vdd - 0.9"], Q = ["vdd - 0.25", "vdd - 0.05"], Q_N = ["vdd - 0.25", "vdd - 0.05"] }
bias = { VBIAS = "vbias" }

[[cell]]
name = "zc_div2_x1"
ports = "CK CK_N Q Q_N TAP_IN TAP_IN_N VBIAS VCC VEE"
legal = "(CK ^ CK_N) & (TAP_IN ^ TAP_IN_N)"
levels = { CK = ["vdd - 1.2", "vdd - 0.9"], CK_N = ["vdd - 1.2", "vdd - 0.9"], TAP_IN = ["vdd - 1.2", "vdd - 0.9"], TAP_IN_N = ["vdd - 1.2", "vdd - 0.9"], Q = ["vdd - vbias + 0.35", "vdd - vbias + 0.55"], Q_N = ["vdd - vbias + 0.35", "vdd - vbias + 0.55"] }
bias = { VBIAS = "vbias" }
start = { S_N = "vdd" }
'''


@pytest.fixture
def entries(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(ENTRIES)
    return path


def cases_copy(folder, name, old=None, new=None):
    """The case folder with one table edited."""
    cases = folder / "cases"
    cases.mkdir(exist_ok=True)
    text = (ROOT / f"tests/cases/{name}.toml").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    (cases / f"{name}.toml").write_text(text)
    return cases


def entries_copy(folder, old, new):
    assert old in ENTRIES
    path = folder / "edited.toml"
    path.write_text(ENTRIES.replace(old, new))
    return path


# case tables

def test_new_cells_load(entries):
    buffer = config.cell("zc_buf_x1", entries)
    assert buffer.inputs == ("A", "A_N") and buffer.outputs == ("Y", "Y_N")
    divider = config.cell("zc_div2_x1", entries)
    assert divider.inputs == ("CK", "CK_N", "TAP_IN", "TAP_IN_N")
    assert divider.start == {"S_N": "vdd"}
    assert config.cell("zc_dff_x1", entries).liberty["ff"] == {"clocked_on": "CK", "next_state": "D"}


def test_output_level_follows_the_tail_vbe(entries):
    # Y is high at vdd - (vbias - V_RE) less about 20 mV, so the lowest 1 lies 50 mV under that
    buffer = config.cell("zc_buf_x1", entries)
    assert buffer.level("Y", 1, CORNER) == pytest.approx(3.3 - (1.442 - 0.6) - 0.05)
    assert buffer.level("Y", 0, CORNER) == pytest.approx(3.3 - (1.442 - 0.6) - 0.25)


GARBLED = [
    ("zc_dff_x1", 'timing_type = "rising_edge"', 'timing_type = "rising"', "timing_type"),
    ("zc_dff_x1", 'edge = "rise"', 'edge = "up"', "edge must be"),
    ("zc_dff_x1", 'next_state = "D" }', 'nextstate = "D" }', "missing next_state"),
    ("zc_dff_x1", 'related = "CK"\ntiming_type', 'related = "CLK"\ntiming_type', "no input"),
    ("zc_dff_x1", 'related = "CK"\ntiming_type', 'related = "CK_N"\ntiming_type', "no input that a sequence sets"),
    ("zc_dff_x1", 'output = "Q"', 'output = "Z"', "no output"),
    ("zc_dff_x1", 'rise = "CK=0 D=0; CK=1; CK=0 D=1; CK=1"', 'rise = "CK=0 D=0; CK=1; CK=0 D=1; D=0"', "must move CK"),
    ("zc_dff_x1", 'rise = "CK=0 D=0; CK=1; CK=0 D=1; CK=1"', 'rise = "CK=0; CK=1; CK=0 D=1; CK=1"', "leaves D unset"),
    ("zc_dff_x1", 'rise = "CK=0 D=0; CK=1; CK=0 D=1; CK=1"', 'rise = "CK=0 D=0; CK=2"', "cannot read"),
    ("zc_dff_x1", 'rise = "CK=0 D=0; CK=1; CK=0 D=1; CK=1"', 'rise = "CK=0 D=0 Q=1; CK=1"', "no input"),
    ("zc_dff_x1", 'open = "CK=0"', 'open = "CK=0; CK=1"', "one step"),
    ("zc_dff_x1", 'ff = { clocked_on', 'latch = { enable = "CK", data_in = "D" }\nff = { clocked_on', "not both"),
    ("zc_dff_x1", 'outputs = { Q = "IQ", Q_N = "IQN" }', 'outputs = { Q = "IQ", Q_N = "" }', "no function"),
    ("zc_dff_x1", 'outputs = { Q = "IQ", Q_N = "IQN" }', 'outputs = { Q = "IQ", QB = "IQN" }', "no ports"),
    ("zc_buf_x1", 'timing_type = "combinational"', 'timing_type = "rising_edge"', "needs a latch or ff"),
    ("zc_buf_x1", 'leakage = ["A=0", "A=1"]', 'leakage = []', "leakage"),
    ("zc_buf_x1", '[[liberty.arc]]\nrelated = "A"\ntiming_type = "combinational"\nrise = "A=0; A=1"\nfall = "A=1; A=0"\n', '',
     "no \\[\\[liberty.arc\\]\\]"),
    ("zc_div2_x1", 'rise = "CK=0 TAP_IN=0; CK=1"', 'rise = "CK=1 TAP_IN=0; CK=0; CK=1"', "every input low"),
    ("zc_div2_x1", 'outputs = { Q = "IQ", Q_N = "IQN" }', '', "missing outputs"),
]


@pytest.mark.parametrize("name,old,new,problem", GARBLED)
def test_garbled_case_table_fails(tmp_path, entries, name, old, new, problem):
    with pytest.raises(config.ConfigError, match=problem):
        config.cell(name, entries, cases_copy(tmp_path, name, old, new))


def test_case_table_without_liberty_fails(tmp_path, entries):
    cases = cases_copy(tmp_path, "zc_buf_x1")
    path = cases / "zc_buf_x1.toml"
    path.write_text(path.read_text().split("\n[liberty]")[0])
    with pytest.raises(config.ConfigError, match="no \\[liberty\\] table"):
        config.cell("zc_buf_x1", entries, cases)


def test_missing_case_table_fails(tmp_path, entries):
    (tmp_path / "cases").mkdir()
    with pytest.raises(config.ConfigError, match="not found"):
        config.cell("zc_buf_x1", entries, tmp_path / "cases")


@pytest.mark.parametrize("old,new,problem", [
    ('start = { S_N = "vdd" }', 'start = "S_N"', "start must be a table"),
    ('start = { S_N = "vdd" }', 'start = { S_N = ["vdd"] }', "start must be a table"),
    ('ports = "CK CK_N Q Q_N TAP_IN TAP_IN_N VBIAS VCC VEE"', 'ports = "CK CK_N Q Q_N VBIAS VCC VEE"', "TAP_IN"),
])
def test_garbled_cell_entry_fails(tmp_path, old, new, problem):
    with pytest.raises(config.ConfigError, match=problem):
        config.cell("zc_div2_x1", entries_copy(tmp_path, old, new))


def test_cell_entries_of_included_files(tmp_path, entries):
    path = tmp_path / "top.toml"
    path.write_text(f'include = ["signoff/zocal.limits.toml", "{entries}"]\n')
    assert config.cell("zc_buf_x1", path).name == "zc_buf_x1"
    assert [corner.name for corner in config.corners(path)] == ["tt", "ss", "ff"]


# start state in the deck

def test_start_nets_become_initial_conditions(entries):
    divider = config.cell("zc_div2_x1", entries)
    stimulus = Stimulus([(0.0, {"CK": 0, "TAP_IN": 0})], 400.0)
    netlist = ROOT / "cdl/zc_div2_x1.cdl"
    text = deck(divider, CORNER, config.setup(), stimulus, netlist, "start", kit="kit")
    assert ".ic v(XDUT.S_N)=3.3" in text.splitlines()
    on_port = dataclasses.replace(divider, start={"Q_N": "vdd - 0.9"})
    text = deck(on_port, CORNER, config.setup(), stimulus, netlist, "start", kit="kit")
    assert ".ic v(Q_N)=2.4" in text.splitlines()


@pytest.mark.parametrize("start,netlist,problem", [({"S_NN": "vdd"}, "cdl/zc_div2_x1.cdl", "no net"),
                                                   ({"S_N": "vdd"}, "cdl/none.cdl", "no netlist")])
def test_missing_start_net_fails(entries, start, netlist, problem):
    divider = dataclasses.replace(config.cell("zc_div2_x1", entries), start=start)
    stimulus = Stimulus([(0.0, {"CK": 0, "TAP_IN": 0})], 400.0)
    with pytest.raises(DeckError, match=problem):
        deck(divider, CORNER, config.setup(), stimulus, ROOT / netlist, "start", kit="kit")


# constraints against a rising edge, on a made-up flip-flop that samples D 2.5 ps before CK crosses its middle

class SampledWaves:
    def __init__(self, value, levels):
        self.value, self.levels = value, levels

    def at(self, name, time_ps):
        return self.levels[self.value]


class FlipFlopRunner:
    def __init__(self, aperture_ps=2.5, edge="rise"):
        self.aperture_ps, self.edge = aperture_ps, edge

    @staticmethod
    def source(text, pin):
        match = re.search(rf"^V{pin} {pin} 0 PWL\(([^)]*)\)", text, re.M)
        numbers = [float(item) for item in match.group(1).split()]
        return [(time * 1e12, volts) for time, volts in zip(numbers[::2], numbers[1::2])]

    @staticmethod
    def crossings(points, middle, rising):
        found = []
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if (v0 - middle) * (v1 - middle) < 0 and (v1 > v0) == rising:
                found.append(t0 + (middle - v0) / (v1 - v0) * (t1 - t0))
        return found

    def run(self, text):
        clock = self.source(text, "CK")
        data = self.source(text, "D")
        levels = sorted({volts for _, volts in clock})
        edges = self.crossings(clock, (levels[0] + levels[-1]) / 2, self.edge == "rise")
        value = 0
        if edges:
            sample = edges[-1] - self.aperture_ps
            volts = float(numpy.interp(sample, [time for time, _ in data], [volts for _, volts in data]))
            value = int(volts > (3.0 + 3.3) / 2)
        return SampledWaves(value, {0: 3.03, 1: 3.3})

    def map(self, function, items):
        return [function(item) for item in items]


def test_setup_and_hold_against_a_rising_edge(entries):
    flop = config.cell("zc_dff_x1", entries)
    setup = config.setup()
    results = measure.constraints(flop, CORNER, setup, FlipFlopRunner(), Path("none.spice"))
    assert {item["edge"] for item in results} == {"rise"}
    for item in results:
        wanted = 2.5 if item["kind"] == "setup" else -2.5
        assert item["boundary_ps"] == pytest.approx(wanted, abs=setup.resolution_ps), item
        assert item["value_ps"] == pytest.approx(item["boundary_ps"] + setup.margin_ps)


def test_constraint_against_the_wrong_edge_fails(entries):
    # a flip-flop that samples on the falling edge gives one answer at every offset, so no boundary is found
    flop = config.cell("zc_dff_x1", entries)
    with pytest.raises(measure.MeasureError):
        measure.constraints(flop, CORNER, config.setup(), FlipFlopRunner(edge="fall"), Path("none.spice"))


# Liberty and Verilog of the new cells from made-up results

def lef_folder(folder, *names):
    for name in names:
        (folder / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 20.16 BY 41.58 ;\nEND {name}\n")
    return folder


def made_up(cell, setup, delay_rise=7.0, delay_fall=8.0, constraint=None):
    arcs = []
    for arc in cell.liberty["arc"]:
        for slew in setup.slews_ps:
            for load in setup.loads_ff:
                for output, rising in ((cell.outputs[0], True), (cell.outputs[1], False),
                                       (cell.outputs[0], False), (cell.outputs[1], True)):
                    delay = (delay_rise if rising else delay_fall) + load / 10 + slew / 100
                    arcs.append({"related": arc["related"], "output": output, "rising": rising, "slew_in": slew,
                                 "load": load, "delay_ps": delay, "slew_ps": 2 * delay, "energy_fj": -load})
    constraints = []
    for item in cell.liberty.get("constraint", []):
        for kind, value in (constraint or {"setup": 3.0, "hold": -2.5}).items():
            for rising in (True, False):
                for related_slew in setup.constraint_slews_ps:
                    for data_slew in setup.constraint_slews_ps:
                        constraints.append({"pin": item["pin"], "related": item["related"], "edge": item["edge"],
                                            "kind": kind, "rising": rising, "related_slew": related_slew,
                                            "data_slew": data_slew, "boundary_ps": value - 0.2, "value_ps": value})
    bases = [pin for pin in cell.inputs if pin not in cell.pairs.values()]
    leakage = [{"state": "", "inputs": {pin: 0 for pin in bases}, "outputs": {}, "power_uw": 6600.0}]
    return {"cell": cell.name, "corner": "tt", "arcs": arcs, "constraints": constraints, "leakage": leakage,
            "capacitance_ff": {pin: [5.0, 6.0] for pin in cell.inputs}}


def library_of(tmp_path, entries, *names, **changes):
    setup = config.setup()
    cells = {name: config.cell(name, entries) for name in names}
    results = [made_up(cells[name], setup, **changes) for name in names]
    text = liberty.write(results, setup, lef_folder(tmp_path, *names), cells, CORNER)
    return text, cells


def test_flip_flop_liberty(tmp_path, entries):
    text, _ = library_of(tmp_path, entries, "zc_dff_x1", "zc_div2_x1")
    library = parse(text)
    flop = library.one("cell", "zc_dff_x1")
    group = flop.one("ff")
    assert group.names == ["IQ", "IQN"]
    assert group.attributes == {"clocked_on": "CK", "next_state": "D"}
    kinds = sorted(timing.attributes["timing_type"] for timing in flop.one("pin", "D").find("timing"))
    assert kinds == ["hold_rising", "setup_rising"]
    assert not flop.one("pin", "D_N").find("timing")
    divider = library.one("cell", "zc_div2_x1")
    assert divider.one("ff").attributes["next_state"] == "IQN"
    assert divider.one("pin", "TAP_IN").attributes["direction"] == "input"
    assert not divider.one("pin", "TAP_IN").find("timing")
    arc = divider.one("pin", "Q_N").one("timing")
    assert arc.attributes["timing_type"] == "rising_edge"
    assert arc.one("cell_fall").values()[0][0] == pytest.approx(8.0 + 0.2 + 0.05)


def test_buffer_liberty_senses(tmp_path, entries):
    text, _ = library_of(tmp_path, entries, "zc_buf_x1")
    buffer = parse(text).one("cell", "zc_buf_x1")
    assert not buffer.find("ff") and not buffer.find("latch")
    assert buffer.one("pin", "Y").attributes["function"] == "A"
    assert buffer.one("pin", "Y").one("timing").attributes["timing_sense"] == "positive_unate"
    assert buffer.one("pin", "Y_N").attributes["function"] == "!A"
    assert buffer.one("pin", "Y_N").one("timing").attributes["timing_sense"] == "negative_unate"


def model(tmp_path, entries, name, **changes):
    text, cells = library_of(tmp_path, entries, name, **changes)
    order = [port for port in cells[name].ports if port not in ("VCC", "VEE")]
    return verilog.module(parse(text), name, 10.0, 10.0, "made-up", order, bool(cells[name].start))


@pytest.mark.parametrize("rise,fall", [(7.0, 8.0), (8.0, 7.0)])
def test_flip_flop_verilog(tmp_path, entries, rise, fall):
    text = model(tmp_path, entries, "zc_dff_x1", delay_rise=rise, delay_fall=fall,
                 constraint={"setup": 3.0, "hold": -2.5})
    assert "  always @(posedge CK) IQ <= D;" in text
    assert "initial" not in text
    assert f"(posedge CK => (Q +: D)) = ({rise + 1.1:g}, {fall + 1.1:g});" in text
    assert f"(posedge CK => (Q_N -: D)) = ({rise + 1.1:g}, {fall + 1.1:g});" in text
    assert "$setuphold(posedge CK, D, 3, -2.5);" in text


def test_divider_and_buffer_verilog(tmp_path, entries):
    divider = model(tmp_path, entries, "zc_div2_x1")
    assert "  initial IQ = 1'b0;" in divider
    assert "  always @(posedge CK) IQ <= ~IQ;" in divider
    assert "  input CK, CK_N, TAP_IN, TAP_IN_N, VBIAS;" in divider
    assert "$setuphold" not in divider
    buffer = model(tmp_path, entries, "zc_buf_x1")
    assert "reg" not in buffer
    assert "  assign Y = A;" in buffer and "  assign Y_N = ~A;" in buffer
    assert "(A => Y_N) = (8.1, 9.1);" in buffer


def test_divider_model_toggles_from_zero(tmp_path, entries):
    # the model must start at 0 and toggle on every rising edge, as signoff's start state and Liberty assume
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not on PATH")
    (tmp_path / "zc_div2_x1.v").write_text(model(tmp_path, entries, "zc_div2_x1"))
    (tmp_path / "bench.v").write_text(
        "`timescale 1ps/1fs\nmodule bench;\n  reg CK = 0;\n  wire Q, Q_N;\n"
        "  zc_div2_x1 dut (.CK(CK), .CK_N(~CK), .Q(Q), .Q_N(Q_N), .TAP_IN(1'b0), .TAP_IN_N(1'b1), .VBIAS(1'b1));\n"
        "  initial begin\n    #1 $display(\"%b\", Q);\n"
        "    repeat (4) begin #50 CK = 1; #50 CK = 0; $display(\"%b\", Q); end\n    $finish;\n  end\nendmodule\n")
    subprocess.run(["iverilog", "-o", "bench.vvp", "bench.v", "zc_div2_x1.v"], cwd=tmp_path, check=True)
    shown = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    assert shown.stdout.split()[:5] == ["0", "1", "0", "1", "0"]


@pytest.mark.parametrize("text,names", [("A B", {"A": "A", "B": "B"}), ("A + B", {"A": "A", "B": "B"}),
                                        ("C", {"A": "A"}), ("", {"A": "A"})])
def test_garbled_function_fails(text, names):
    with pytest.raises(verilog.VerilogError):
        verilog.expression(text, names)


def test_function_by_hand():
    assert verilog.expression("!(A & B_N) | IQN", {"A": "A", "B_N": "B_N", "IQN": "~IQ"}) == "~(A & B_N) | ~IQ"


def test_start_without_storage_fails(tmp_path, entries):
    text, cells = library_of(tmp_path, entries, "zc_buf_x1")
    with pytest.raises(verilog.VerilogError, match="stores nothing"):
        verilog.module(parse(text), "zc_buf_x1", 10.0, 10.0, "made-up", ["A", "A_N", "Y", "Y_N", "VBIAS"], True)


# datasheet pins and delay row of the new cells

def test_divider_pins_change_track(tmp_path):
    classes = datasheet.pin_classes("zc_div2_x1", template.load())
    assert classes["CK"] == ("L1", "T1, left and T2", "right")
    assert classes["TAP_IN_N"] == ("L1", "T2, left and T3", "right")
    assert classes["Q"] == ("L1", "T1", "right")


def test_buffer_datasheet_delay_row(tmp_path, entries):
    text, cells = library_of(tmp_path, entries, "zc_buf_x1")
    libraries = {name: parse(text) for name in ("tt", "ss", "ff")}
    corners = config.corners()
    values = {(row, corner.name): (300.0, unit, "layout") for _, row, unit in cells["zc_buf_x1"].case["datasheet"]["rows"]
              for corner in corners}
    grid = {"delay_template": [[5.0, 10.0, 20.0, 40.0], [2.0, 5.0, 10.0, 20.0, 40.0]]}
    page = datasheet.sheet(cells["zc_buf_x1"], corners, libraries, values, "abc1234", template.load(), (10.0, 10.0, grid),
                           400.0)
    assert ("| A to Y delay, Liberty at 10 ps and 10 fF, slower edge, single-ended from A at 50% to Y at 50% | ps "
            "| 9.1 | 9.1 | 9.1 |") in page
    assert "| Y_N | output | L1 | T1, right |" in page
    assert "Each Liberty delay arc is measured 400 ps after the step before it" in page
    assert "not at either wire's 50% point." in page


@pytest.mark.parametrize("odd", ["tt", "ff"])
def test_datasheet_refuses_corners_with_other_thresholds(tmp_path, entries, odd):
    text, cells = library_of(tmp_path, entries, "zc_buf_x1")
    other = text.replace("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 40;")
    other = other.replace("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 40;")
    libraries = {name: parse(other if name == odd else text) for name in ("tt", "ss", "ff")}
    corners = config.corners()
    values = {(row, corner.name): (300.0, unit, "layout") for _, row, unit in cells["zc_buf_x1"].case["datasheet"]["rows"]
              for corner in corners}
    grid = {"delay_template": [[5.0, 10.0, 20.0, 40.0], [2.0, 5.0, 10.0, 20.0, 40.0]]}
    with pytest.raises(datasheet.DatasheetError, match="different delay thresholds"):
        datasheet.sheet(cells["zc_buf_x1"], corners, libraries, values, "abc1234", template.load(), (10.0, 10.0, grid),
                        400.0)


def test_garbled_datasheet_rows_fail(tmp_path, entries):
    cases = cases_copy(tmp_path, "zc_buf_x1", '["tail current", "buf_tail_current", "mA"]', '["tail current", "mA"]')
    buffer = config.cell("zc_buf_x1", entries, cases)
    with pytest.raises(datasheet.DatasheetError, match="rows"):
        datasheet.sheet(buffer, config.corners(), {}, {}, "abc1234", template.load(), None, 400.0)


# ngspice on the schematics, with the kit's models

@pytest.fixture
def runner(tmp_path):
    return Runner(tmp_path / "runs", 2)


def test_flip_flop_delay_against_a_plain_deck(tmp_path, entries, runner):
    # the characteriser's CK to Q rise at 10 ps and 10 fF against a deck written out by hand, timed by .meas
    flop = config.cell("zc_dff_x1", entries)
    setup = dataclasses.replace(config.setup(), slews_ps=(10.0,), loads_ff=(10.0,))
    netlist = ROOT / "cdl/zc_dff_x1.cdl"
    found = measure.delay_tables(flop, CORNER, setup, runner, netlist)
    rise = next(item for item in found if item["output"] == "Q" and item["rising"])

    models = kit_models()
    ramp = 10.0 / 0.6
    edges = {"ck": [(400, 1), (800, 0), (1200, 1)], "d": [(800, 1)]}

    def pwl(low, high, changes, width):
        points = [(0.0, low)]
        level = low
        for at, value in changes:
            target = high if value else low
            points += [(at - width / 2, level), (at + width / 2, target)]
            level = target
        return " ".join(f"{time}p {volts}" for time, volts in points)

    lines = ["* zc_dff_x1 CK to Q by hand",
             *(f".lib {models}/{name}" for name in ("cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt",
                                                     "cornerRES.lib res_typ", "cornerCAP.lib cap_typ",
                                                     "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_tt")),
             ".temp 27", f".include {netlist}",
             "x1 d dn ck ckn q qn vb vcc 0 zc_dff_x1", "vcc vcc 0 3.3", "vb vb 0 1.442",
             f"vck ck 0 pwl({pwl(2.1, 2.4, edges['ck'], ramp)})", f"vckn ckn 0 pwl({pwl(2.4, 2.1, edges['ck'], ramp)})",
             f"vd d 0 pwl({pwl(3.0, 3.3, edges['d'], 20 / 0.6)})", f"vdn dn 0 pwl({pwl(3.3, 3.0, edges['d'], 20 / 0.6)})",
             "cq q 0 10f", "cqn qn 0 10f",
             ".control", "set num_threads=1", "tran 0.1p 1600p 0 1p",
             "meas tran low find v(q) at=1170p", "meas tran high find v(q) at=1600p",
             "let middle = (low + high) / 2",
             "meas tran crossed when v(q)=$&middle rise=1 from=1170p",
             "echo delay_ps $&crossed", "quit", ".endc", ".end"]
    folder = tmp_path / "plain"
    folder.mkdir()
    shutil.copy(runner.spiceinit, folder / ".spiceinit")
    (folder / "plain.sp").write_text("\n".join(lines) + "\n")
    shown = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, env=runner.environment, capture_output=True,
                           text=True, timeout=300)
    match = re.search(r"^delay_ps\s+(\S+)", shown.stdout, re.M)
    assert match, shown.stdout[-2000:] + shown.stderr[-2000:]
    by_hand = float(match.group(1)) * 1e12 - 1200
    assert 3 < by_hand < 30
    assert rise["delay_ps"] == pytest.approx(by_hand, abs=0.3)


def test_buffer_arcs_on_follower_outputs(entries, runner):
    buffer = config.cell("zc_buf_x1", entries)
    setup = dataclasses.replace(config.setup(), slews_ps=(10.0,), loads_ff=(10.0,))
    found = measure.delay_tables(buffer, CORNER, setup, runner, ROOT / "cdl/zc_buf_x1.cdl")
    assert sorted((item["output"], item["rising"]) for item in found) == [("Y", False), ("Y", True),
                                                                           ("Y_N", False), ("Y_N", True)]
    for item in found:
        assert 1 < item["delay_ps"] < 30 and 1 < item["slew_ps"] < 40

    # A=1 leaves Y above the middle of its window and Y_N below it
    leakage = measure.leakage(buffer, CORNER, setup, runner, ROOT / "cdl/zc_buf_x1.cdl")
    assert [item["outputs"] for item in leakage] == [{"Y": 0, "Y_N": 1}, {"Y": 1, "Y_N": 0}]


@pytest.mark.parametrize("start,stored", [({"S_N": "vdd"}, 0), ({"S": "vdd"}, 1)])
def test_divider_starts_from_its_start_nets(entries, runner, start, stored):
    divider = dataclasses.replace(config.cell("zc_div2_x1", entries), start=start)
    divider.liberty["leakage"] = ["CK=0 TAP_IN=0", "CK=0 TAP_IN=0; CK=1"]
    found = measure.leakage(divider, CORNER, config.setup(), runner, ROOT / "cdl/zc_div2_x1.cdl")
    assert [item["outputs"]["Q"] for item in found] == [stored, 1 - stored]


@pytest.mark.parametrize("item, good", [
    (["swing", "div2_swing", "mV"], True),
    (["top frequency", {"tt": "div2_top_frequency_tt", "ss": "div2_top_frequency"}, "GHz"], True),
    (["top frequency", {}, "GHz"], False),
    (["top frequency", {"tt": ""}, "GHz"], False),
    (["top frequency", {"tt": 3}, "GHz"], False),
    (["swing", "div2_swing"], False),
    (["", "div2_swing", "mV"], False),
])
def test_datasheet_row_shapes(item, good):
    assert datasheet.row_shape(item) is good
