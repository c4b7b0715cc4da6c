import copy
import itertools
import re
import subprocess

import klayout.db as db
import pytest

from conftest import run_build
from zocal import array_benches, arrays, template

SLICES = ["zc_latch_x1", "zc_dff_x1", "zc_div2_x1", "zc_buf_x1", "zc_slice_empty", "zc_bias"]
CDL = template.ROOT / "cdl"
STARTUP = template.ROOT / "benches/array_bias_div2.sp"


def entry(name):
    return copy.deepcopy(next(item for item in arrays.read_junctions() if item["name"] == name))


@pytest.fixture(scope="session")
def slice_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slices")
    result = run_build("zc_latch_x1", "zc_slice_empty", "--out", folder)
    assert result.returncode == 0, result.stderr
    return folder


def top_labels(layout, top):
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((round(shape.dtext.x, 3), round(shape.dtext.y, 3)))
    return found


# table

def test_every_ordered_pair_once():
    pairs = [(item["left"], item["right"]) for item in arrays.read_junctions()]
    assert sorted(pairs) == sorted(itertools.product(SLICES, repeat=2))


def test_every_entry_composes():
    for item in arrays.read_junctions():
        _, ports, _ = arrays.compose(item, CDL)
        assert {"VBIAS", "VCC", "VEE"} <= set(ports), item["name"]


def test_classes_of_supplies_and_bias():
    for item in arrays.read_junctions():
        classes = {left: kind for left, right, kind in item["joins"] if left == right}
        assert classes["VBIAS"] == "bias" and classes["VCC"] == classes["VEE"] == "supply", item["name"]


def test_unknown_class_fails(tmp_path):
    table = tmp_path / "junctions.toml"
    text = arrays.JUNCTIONS.read_text().replace('["Q", "D", "L0"]', '["Q", "D", "L2"]', 1)
    table.write_text(text)
    with pytest.raises(arrays.JunctionError, match="class 'L2'"):
        arrays.read_junctions(table)


def test_garbled_join_fails(tmp_path):
    table = tmp_path / "junctions.toml"
    table.write_text(arrays.JUNCTIONS.read_text().replace('["Q", "D", "L0"]', '["Q", "D"]', 1))
    with pytest.raises(arrays.JunctionError, match="a join must be"):
        arrays.read_junctions(table)


def test_repeated_array_fails(tmp_path):
    table = tmp_path / "junctions.toml"
    text = arrays.JUNCTIONS.read_text()
    first = text[text.index("[[array]]"):text.index("[[array]]", text.index("[[array]]") + 1)]
    table.write_text(text + "\n" + first)
    with pytest.raises(arrays.JunctionError, match="listed twice"):
        arrays.read_junctions(table)


# composition

def test_pin_that_a_slice_lacks_fails():
    item = entry("zc_array_latch_latch")
    item["joins"][0] = ["Q", "A", "L0"]
    with pytest.raises(arrays.JunctionError, match="lacks"):
        arrays.compose(item, CDL)


def test_pin_free_on_both_slices_fails():
    item = entry("zc_array_latch_latch")
    item["joins"] = [join for join in item["joins"] if join[0] != "CK"]
    with pytest.raises(arrays.JunctionError, match="CK is free on both slices"):
        arrays.compose(item, CDL)


def test_pin_joined_twice_fails():
    item = entry("zc_array_latch_latch")
    item["joins"].append(["Q", "CK", "L0"])
    with pytest.raises(arrays.JunctionError, match="joined twice"):
        arrays.compose(item, CDL)


def test_stale_apart_fails():
    item = entry("zc_array_latch_latch")
    item["apart"] = ["D"]
    with pytest.raises(arrays.JunctionError, match="not free on both"):
        arrays.compose(item, CDL)


def test_net_name_given_twice_fails(tmp_path):
    (tmp_path / "zc_one.cdl").write_text(".SUBCKT zc_one Q Q_D VCC\n.ENDS zc_one\n")
    (tmp_path / "zc_two.cdl").write_text(".SUBCKT zc_two D VCC\n.ENDS zc_two\n")
    item = {"name": "zc_array_one_two", "left": "zc_one", "right": "zc_two",
            "joins": [["Q", "D", "L0"], ["VCC", "VCC", "supply"]]}
    with pytest.raises(arrays.JunctionError, match="net name Q_D"):
        arrays.compose(item, tmp_path)


def test_compose_div2_beside_div2():
    text, ports, nets = arrays.compose(entry("zc_array_div2_div2"), CDL)
    lines = text.splitlines()
    assert lines[1] == ".SUBCKT zc_array_div2_div2 CK_TAP_IN CK_TAP_IN_N Q_CK Q_CK_N TAP_IN TAP_IN_N VBIAS VCC VEE Q Q_N"
    assert lines[2] == "XLEFT CK_TAP_IN CK_TAP_IN_N Q_CK Q_CK_N TAP_IN TAP_IN_N VBIAS VCC VEE zc_div2_x1"
    assert lines[3] == "XRIGHT Q_CK Q_CK_N Q Q_N CK_TAP_IN CK_TAP_IN_N VBIAS VCC VEE zc_div2_x1"
    assert lines[4] == ".ENDS zc_array_div2_div2"
    assert text.count(".SUBCKT zc_div2_x1") == 1
    assert nets[("right", "TAP_IN")] == nets[("left", "CK")] == "CK_TAP_IN"


def test_compose_keeps_like_names_apart():
    _, ports, nets = arrays.compose(entry("zc_array_latch_div2"), CDL)
    assert ports == ["D", "D_N", "LEFT_CK", "LEFT_CK_N", "LEFT_Q", "LEFT_Q_N", "VBIAS", "VCC", "VEE",
                     "RIGHT_CK", "RIGHT_CK_N", "RIGHT_Q", "RIGHT_Q_N", "TAP_IN", "TAP_IN_N"]
    assert nets[("left", "CK")] != nets[("right", "CK")]


def test_reference_meets_its_neighbour_on_bias_and_rails_alone():
    for item in arrays.read_junctions():
        if "zc_bias" in (item["left"], item["right"]):
            assert sorted(join[0] for join in item["joins"]) == ["VBIAS", "VCC", "VEE"], item["name"]
            assert "apart" not in item, item["name"]


def test_compose_carries_the_reference_devices():
    text, ports, nets = arrays.compose(entry("zc_array_bias_div2"), CDL)
    lines = text.splitlines()
    assert lines[1] == ".SUBCKT zc_array_bias_div2 VBIAS VCC VEE CK CK_N Q Q_N TAP_IN TAP_IN_N"
    assert lines[2] == "XLEFT VBIAS VCC VEE zc_bias"
    source = (CDL / "zc_bias.cdl").read_text()
    assert source[source.index(".SUBCKT zc_bias"):] in text
    assert re.findall(r"(?m)^(MP\d) .* sg13_hv_pmos ", text) == ["MP1", "MP2"]
    assert re.search(r"(?m)^XQSU G S SE VEE npn13G2 ", text)


def test_compose_bias_beside_bias_defines_it_once():
    text, ports, _ = arrays.compose(entry("zc_array_bias_bias"), CDL)
    assert ports == ["VBIAS", "VCC", "VEE"]
    assert text.count(".SUBCKT zc_bias ") == 1
    assert text.count("sg13_hv_pmos") == 2


# layout

def test_build_labels_every_port(slice_gds):
    item = entry("zc_array_latch_latch")
    _, ports, nets = arrays.compose(item, CDL)
    layout, top = arrays.build(item, slice_gds, nets)
    labels = top_labels(layout, top)
    assert sorted(labels) == sorted(ports)
    assert all(len(spots) == 1 for spots in labels.values())
    width = top.dbbox().width()
    # CK sits on both edges of each latch and is labelled at the array's left edge
    assert labels["CK"][0][0] == pytest.approx(0.2)
    assert labels["Q"][0][0] == pytest.approx(width - 0.2)
    assert labels["Q_D"][0][0] == pytest.approx(width / 2 - 0.2)
    assert top.dbbox().height() == pytest.approx(template.load().height)


def test_build_beside_empty(slice_gds):
    item = entry("zc_array_empty_latch")
    _, ports, nets = arrays.compose(item, CDL)
    layout, top = arrays.build(item, slice_gds, nets)
    instances = [(layout.cell(child.cell_index).name, child.dcplx_trans.disp.x, child.dcplx_trans.is_mirror())
                 for child in top.each_inst()]
    assert instances == [("zc_slice_empty", 0, False), ("zc_latch_x1", pytest.approx(4.8), False)]
    assert sorted(top_labels(layout, top)) == sorted(ports)


def test_missing_gds_fails(tmp_path):
    item = entry("zc_array_latch_latch")
    _, _, nets = arrays.compose(item, CDL)
    with pytest.raises(arrays.JunctionError, match="is not built"):
        arrays.build(item, tmp_path, nets)


def test_main_refuses_a_missing_gds(slice_gds, tmp_path, capsys):
    out_gds, out_cdl = tmp_path / "gds", tmp_path / "cdl"
    assert arrays.main([str(slice_gds), str(CDL), str(out_gds), str(out_cdl)]) == 2
    assert "is not built" in capsys.readouterr().err
    assert not out_gds.exists() and not out_cdl.exists()


def test_main_skips_only_listed_cells(slice_gds, tmp_path, capsys):
    out_gds, out_cdl = tmp_path / "gds", tmp_path / "cdl"
    arguments = [str(slice_gds), str(CDL), str(out_gds), str(out_cdl), "--unbuilt", "zc_dff_x1", "zc_div2_x1", "zc_bias"]
    assert arrays.main(arguments) == 2
    assert "zc_buf_x1.gds is not built" in capsys.readouterr().err
    assert arrays.main(arguments + ["zc_buf_x1"]) == 0
    out = capsys.readouterr().out
    assert sorted(path.stem for path in out_gds.iterdir()) == [
        "zc_array_empty_empty", "zc_array_empty_latch", "zc_array_latch_empty", "zc_array_latch_latch"]
    assert out.count("skipped ") == 32
    assert "skipped zc_array_bias_div2: zc_bias, zc_div2_x1 not built yet" in out
    assert "skipped zc_array_dff_div2: zc_dff_x1, zc_div2_x1 not built yet" in out


def test_main_refuses_an_unknown_unbuilt_cell(slice_gds, tmp_path, capsys):
    arguments = [str(slice_gds), str(CDL), str(tmp_path / "gds"), str(tmp_path / "cdl"), "--unbuilt", "zc_and2_x1"]
    assert arrays.main(arguments) == 2
    assert "zc_and2_x1" in capsys.readouterr().err


def test_built_layout_reads_back(slice_gds, tmp_path):
    out_gds = tmp_path / "gds"
    arguments = [str(slice_gds), str(CDL), str(out_gds), str(tmp_path / "cdl"),
                 "--unbuilt", "zc_dff_x1", "zc_div2_x1", "zc_buf_x1", "zc_bias"]
    assert arrays.main(arguments) == 0
    layout = db.Layout()
    layout.read(str(out_gds / "zc_array_latch_empty.gds"))
    assert layout.top_cell().name == "zc_array_latch_empty"


# benches

def test_benches_are_generated(tmp_path):
    written = array_benches.write(tmp_path)
    assert len(written) == 24
    for path in written:
        assert (template.ROOT / "benches" / path.name).read_text() == path.read_text(), path.name


def test_every_array_without_the_reference_but_empty_beside_empty_has_a_generated_bench():
    names = {item["name"] for item in arrays.read_junctions() if "zc_bias" not in (item["left"], item["right"])}
    assert set(array_benches.TABLE) == names - {"zc_array_empty_empty"}


def test_bench_drives_the_head_of_a_chain():
    item = entry("zc_array_buf_div2")
    _, ports, nets = arrays.compose(item, CDL)
    deck = array_benches.deck(item, ports, nets)
    assert "VA A 0 PULSE(" in deck
    assert "VY_CK" not in deck
    assert "when v(Q)=v(Q_N) rise=3" in deck


def test_arrays_config_lists_every_array_and_bench():
    data = template.read_toml(template.ROOT / "signoff/arrays.toml")
    names = [item["name"] for item in arrays.read_junctions()]
    assert data["library"]["cells"] == names + ["zc_sweep"]
    benches = {bench["name"]: bench["deck"] for bench in data["bench"]}
    for item in arrays.read_junctions():
        if item["name"] in array_benches.TABLE:
            name = array_benches.bench_name(item)
            assert benches[name] == f"benches/array_{name}.sp"
    assert benches["bias_div2"] == "benches/array_bias_div2.sp"
    assert sorted(name for name in benches if name.startswith("bias_")) == ["bias_div2"]
    figures = {row["figure"] for row in data["spec"]}
    for name in names:
        assert f"{name}.height_um" in figures


def test_bench_of_an_empty_slice_fails(monkeypatch):
    item = entry("zc_array_latch_empty")
    _, ports, nets = arrays.compose(item, CDL)
    monkeypatch.setitem(array_benches.TABLE, "zc_array_latch_empty", ("right", "step", "high", 0))
    with pytest.raises(array_benches.BenchError, match="no output"):
        array_benches.deck(item, ports, nets)


def test_bench_for_an_unknown_array_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(array_benches.TABLE, "zc_array_and2_latch", ("right", "step", "high", 0))
    with pytest.raises(array_benches.BenchError, match="zc_array_and2_latch"):
        array_benches.write(tmp_path)


# start-up deck of the reference beside the divider

STUB = """
.subckt zc_array_bias_div2 VBIAS VCC VEE CK CK_N Q Q_N TAP_IN TAP_IN_N
XRIGHT Q Q_N stub_div2
RBIAS VBIAS 0 1k
.ends zc_array_bias_div2
.subckt stub_div2 Q Q_N
VME me 0 {me}
VSE se 0 {se}
VMC mc 0 {mc}
VSC sc 0 {sc}
VQ Q 0 PULSE(2.4 2.7 0.5n 20p 20p 0.98n 2n)
VQN Q_N 0 PULSE(2.7 2.4 0.5n 20p 20p 0.98n 2n)
.ends stub_div2
"""


def startup_figures(tmp_path, vdd=3.3, me=0.58, se=0.58, mc=1.9, sc=1.9):
    """The deck's start-up figures with the array replaced by fixed tail voltages."""
    deck = STARTUP.read_text().replace(".end\n", "")
    deck += f".param vdd={vdd} me={me} se={se} mc={mc} sc={sc}\n{STUB}.end\n"
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout):
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = value
    return values


def element_lines():
    for line in STARTUP.read_text().splitlines()[1:]:
        if line and line[0].isalpha():
            yield line.split()


def test_startup_deck_has_no_other_reference_on_vbias():
    on_vbias = [words[0] for words in element_lines() if "VBIAS" in words[1:]]
    assert on_vbias == ["XA"]


def test_startup_deck_uses_the_array_port_order():
    _, ports, _ = arrays.compose(entry("zc_array_bias_div2"), CDL)
    instances = [words for words in element_lines() if words[0].upper().startswith("X")]
    assert instances == [["XA", *ports, "zc_array_bias_div2"]]


def test_startup_deck_probes_the_divider_tails():
    """Every tail is an npn13G2 whose base is VBIAS; the deck reads each one's collector and emitter."""
    tails = re.findall(r"(?m)^XQ\w+ (\S+) VBIAS (\S+) VEE npn13G2", (CDL / "zc_div2_x1.cdl").read_text())
    deck = STARTUP.read_text()
    assert len(tails) == 2
    for collector, emitter in tails:
        assert f"v(xa.xright.{emitter.lower()}) when v(VCC)=2.45" in deck
        assert f"v(xa.xright.{collector.lower()}) - v(xa.xright.{emitter.lower()})" in deck


def test_startup_ramp_is_100_ns():
    assert "VCC VCC 0 PWL(0 0 100n {vdd})" in STARTUP.read_text()


@pytest.mark.parametrize("me,se", [(0.58, 0.57), (0.57, 0.58)])
def test_startup_takes_the_lower_tail(tmp_path, me, se):
    values = startup_figures(tmp_path, me=me, se=se)
    assert values["vre_at_2v45_v"] == pytest.approx(0.57)


@pytest.mark.parametrize("mc,sc", [(1.9, 2.0), (2.0, 1.9)])
def test_startup_takes_the_higher_tail_vce(tmp_path, mc, sc):
    values = startup_figures(tmp_path, me=0.58, se=0.58, mc=mc, sc=sc)
    assert values["tail_vce_max_v"] == pytest.approx(1.42)


def test_startup_output_figures_are_read(tmp_path):
    values = startup_figures(tmp_path)
    assert values["follows"] == 1
    assert values["swing_mv"] == pytest.approx(300, abs=1)
    assert values["high_drop_mv"] == pytest.approx(600, abs=1)


def test_startup_without_a_crossing_gives_no_figure(tmp_path):
    values = startup_figures(tmp_path, vdd=2.4)
    assert not isinstance(values.get("vre_at_2v45_v"), float)


# dead start-up fault

FAULT = template.ROOT / "tests/faults/dead_bias_startup.patch"


def test_fault_says_it_is_a_test_bug():
    assert FAULT.read_text().startswith("Deliberate test bug for the fault entry dead_bias_startup")


def test_fault_names_the_startup_row():
    data = template.read_toml(template.ROOT / "signoff/arrays.toml")
    fault = next(item for item in data["fault"] if item["name"] == "dead_bias_startup")
    row = next(item for item in data["spec"] if f"spec:{item['name']}" == fault["fails"])
    assert row["figure"] == "bias_div2.vre_at_2v45_v" and row["min"] == 0.56
    assert row["corners"] == ["ff"] and row["at"] == {"temp": [125]}


def test_fault_cuts_only_the_startup_collector(tmp_path):
    for name in ("cdl/zc_bias.cdl", "zocal/cells/zc_bias.py"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text((template.ROOT / name).read_text())
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    before = [line for line in (CDL / "zc_bias.cdl").read_text().splitlines() if not line.startswith("*")]
    after = [line for line in (tmp_path / "cdl/zc_bias.cdl").read_text().splitlines() if not line.startswith("*")]
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert changed == [("XQSU G S SE VEE npn13G2 Nx=1", "XQSU CSU S SE VEE npn13G2 Nx=1")]
    # the collector's new net touches nothing else
    assert sum(line.split().count("CSU") for line in after) == 1
    generator = (tmp_path / "zocal/cells/zc_bias.py").read_text()
    assert generator.count("paint.") == (template.ROOT / "zocal/cells/zc_bias.py").read_text().count("paint.") - 1
