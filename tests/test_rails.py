import os
import subprocess
import sys
from pathlib import Path

import pytest

from zocal.checks import rails

TECH = Path(__file__).resolve().parents[1] / "tech"
METAL_TEXT = (TECH / "metal.toml").read_text()
SLICE_TEXT = (TECH / "slice.toml").read_text()
OLD_STACK = {"Metal1": 2.0, "Metal3": 3.0, "Metal5": 3.0}


@pytest.fixture
def metal():
    return rails.load_metal(TECH / "metal.toml")


@pytest.fixture
def stack():
    return rails.load_stack(TECH / "slice.toml")


def worst(report):
    return {row.layer: row for row in report.worst}


def edited(tmp_path, text, old, new, name="metal.toml"):
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# hand values

def test_template_stack(stack, metal):
    assert stack == {"Metal1": 2.0, "Metal2": 3.0, "Metal3": 3.0, "Metal4": 3.0, "Metal5": 3.0}
    report = rails.check_rails(stack, 10.0, metal)
    rows = worst(report)

    # Metal1 at 85 and the straps at 103 mOhm/sq give Metal1 206/1226 of the current
    assert rows["Metal1"].share == pytest.approx(206 / 1226, rel=1e-6)
    assert rows["Metal1"].density == pytest.approx(0.840, abs=0.005)
    assert rows["Metal1"].limit == 1.0
    # a strap at 73 with every other layer at its maximum takes 28.7% of the current
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
        assert rows[layer].density == pytest.approx(0.956, abs=0.005)
        assert rows[layer].limit == 2.0
    assert report.ok


def test_old_stack_fails_on_metal1(metal):
    report = rails.check_rails(OLD_STACK, 10.0, metal)
    rows = worst(report)
    assert rows["Metal1"].share == pytest.approx(206 / 716, rel=1e-6)
    assert rows["Metal1"].density == pytest.approx(1.44, abs=0.01)
    assert not rows["Metal1"].ok
    assert rows["Metal3"].ok and rows["Metal5"].ok
    assert not report.ok


def test_just_past_metal1_limit(stack, metal):
    # Metal1 reaches 1 mA/um at 2.0 * 1226 / 206 = 11.903 mA
    above = rails.check_rails(stack, 11.95, metal)
    below = rails.check_rails(stack, 11.85, metal)
    assert worst(above)["Metal1"].density == pytest.approx(1.004, abs=0.001)
    assert not above.ok
    assert [row.layer for row in above.worst if not row.ok] == ["Metal1"]
    assert worst(below)["Metal1"].density == pytest.approx(0.996, abs=0.001)
    assert below.ok


# worst-case selection

def test_extremes_in_both_orders(stack, metal):
    report = rails.check_rails(stack, 10.0, metal)
    density = {(row.layer, row.case): row.density for row in report.rows}
    assert density[("Metal1", "Metal1 min")] > density[("Metal1", "typical")] > density[("Metal1", "Metal1 max")]
    assert density[("Metal2", "Metal1 max")] > density[("Metal2", "typical")] > density[("Metal2", "Metal1 min")]

    rows = worst(report)
    assert rows["Metal1"].case == "Metal1 min"
    # Metal2 is worst at its own minimum with the rest, Metal1 too, at their maximum
    assert rows["Metal2"].case == "Metal2 min"
    assert rows["Metal2"].density == pytest.approx(10 * (3 / 73) / (2 / 135 + 3 / 73 + 3 * 3 / 103) / 3, rel=1e-6)
    assert rows["Metal2"].density == pytest.approx(0.956, abs=0.001)


def test_bottom_layer_sets_the_cases(metal):
    report = rails.check_rails({"Metal3": 3.0, "Metal2": 3.0}, 10.0, metal)
    rows = worst(report)
    assert rows["Metal2"].case == "Metal2 min"
    assert rows["Metal3"].case == "Metal3 min"
    assert rows["Metal2"].density == pytest.approx(10 * 103 / 176 / 3, rel=1e-6)


def test_worst_rows_in_either_order():
    low = rails.Row("Metal1", "a", 0.1, 0.5, 1.0, True)
    high = rails.Row("Metal1", "b", 0.2, 0.9, 1.0, True)
    assert rails.worst_rows([low, high]) == [high]
    assert rails.worst_rows([high, low]) == [high]


# vias

def test_via_need(stack, metal):
    report = rails.check_rails(stack, 10.0, metal)
    assert [(row.cut, row.need, row.ok) for row in report.vias] == [
        ("Via1", 25, None), ("Via2", 25, None), ("Via3", 25, None), ("Via4", 25, None)]
    assert report.ok


def test_via_count_against_plan(stack, metal):
    short = rails.check_rails(stack, 10.0, metal, drawn_vias=34, required_vias=35)
    enough = rails.check_rails(stack, 10.0, metal, drawn_vias=35, required_vias=35)
    assert {row.need for row in short.vias} == {35}
    assert not short.ok
    assert enough.ok
    assert not rails.check_rails(stack, 10.0, metal, drawn_vias=24).ok
    assert rails.check_rails(stack, 10.0, metal, drawn_vias=25).ok


# bad input

@pytest.mark.parametrize("old, new, key", [
    ('Metal3 = { typical = 88, minimum = 73, maximum = 103 }\n', "", "sheet.Metal3"),
    ("Metal3 = { typical = 88, minimum = 73, maximum = 103 }", "Metal3 = { typical = 88, minimum = 73 }",
     "sheet.Metal3.maximum"),
    ("Metal4 = { typical = 88,", 'Metal4 = { typical = "88",', "sheet.Metal4.typical"),
    ("Metal2 = { limit = 2.0,", "Metal2 = { limit = -2.0,", "current.Metal2.limit"),
    ("Via2 = 0.4", "Via2 = 0", "via.Via2"),
])
def test_garbled_metal_table(tmp_path, stack, old, new, key):
    path = edited(tmp_path, METAL_TEXT, old, new)
    with pytest.raises(rails.RailInputError) as error:
        rails.check_rails(stack, 10.0, rails.load_metal(path))
    assert str(path) in str(error.value)
    assert key in str(error.value)


@pytest.mark.parametrize("old, new, key", [
    ("strap_width = 3.0\n", "", "rails.strap_width"),
    ("metal1_width = 2.0", 'metal1_width = "2.0"', "rails.metal1_width"),
    ("strap_width = 3.0", "strap_width = -3.0", "rails.strap_width"),
])
def test_garbled_slice(tmp_path, old, new, key):
    path = edited(tmp_path, SLICE_TEXT, old, new, name="slice.toml")
    with pytest.raises(rails.RailInputError) as error:
        rails.load_stack(path)
    assert str(path) in str(error.value)
    assert key in str(error.value)


def test_layer_without_sheet_values(metal):
    with pytest.raises(rails.RailInputError, match=r"metal\.toml: sheet\.Metal6"):
        rails.check_rails({"Metal1": 2.0, "Metal6": 3.0}, 10.0, metal)


def test_missing_files(tmp_path):
    for load in (rails.load_metal, rails.load_stack):
        path = tmp_path / "absent.toml"
        with pytest.raises(rails.RailInputError, match="absent.toml: file not found"):
            load(path)


def test_narrow_line_and_bad_current(metal):
    with pytest.raises(rails.RailInputError, match="Metal1"):
        rails.check_rails({"Metal1": 0.3, "Metal2": 3.0}, 10.0, metal)
    for current in (0.0, -10.0, "10"):
        with pytest.raises(rails.RailInputError, match="current_ma"):
            rails.check_rails({"Metal1": 2.0}, current, metal)


# command line

def test_cli_exit_codes(tmp_path, capsys):
    assert rails.main([]) == 0
    assert "rails: pass" in capsys.readouterr().out
    assert rails.main(["--stack", "Metal1=2.0,Metal3=3.0,Metal5=3.0"]) == 1
    assert "rails: FAIL" in capsys.readouterr().out
    assert rails.main(["--current-ma", "11.95"]) == 1
    assert rails.main(["--vias-drawn", "34", "--vias-required", "35"]) == 1
    capsys.readouterr()

    assert rails.main(["--metal", str(tmp_path / "absent.toml")]) == 2
    assert "absent.toml: file not found" in capsys.readouterr().err
    assert rails.main(["--stack", "Metal1=wide"]) == 2
    assert rails.main(["--stack", "Metal1"]) == 2
    assert rails.main(["--current-ma", "-1"]) == 2
    with pytest.raises(SystemExit) as stop:
        rails.main(["--current-ma", "ten"])
    assert stop.value.code == 2


# vias counted in a drawn slice

def _slice_gds(tmp_path, bottom, top, cut="Via1"):
    import klayout.db as db

    from zocal import pdk

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("slice")
    index = layout.layer(*pdk.layer(cut))
    for count, y in ((bottom, 1.0), (top, 40.5)):
        for n in range(count):
            cell.shapes(index).insert(db.DBox(0.145 + 0.48 * n, y - 0.095, 0.335 + 0.48 * n, y + 0.095))
    path = tmp_path / "slice.gds"
    layout.write(str(path))
    return path


def test_drawn_vias_take_the_poorer_rail(tmp_path):
    stack = {"Metal1": 2.0, "Metal2": 3.0}
    few_below = rails.count_rail_vias(_slice_gds(tmp_path, 34, 40), "slice", stack)
    few_above = rails.count_rail_vias(_slice_gds(tmp_path, 40, 34), "slice", stack)
    assert few_below == few_above == {"Via1": 34}


def test_drawn_vias_just_short_fail(tmp_path, metal):
    # 2 mA keeps both layers within their density, so only the via count decides
    stack = {"Metal1": 2.0, "Metal2": 3.0}
    short = rails.count_rail_vias(_slice_gds(tmp_path, 34, 34), "slice", stack)
    assert not rails.check_rails(stack, 2.0, metal, short, 35).ok
    enough = rails.count_rail_vias(_slice_gds(tmp_path, 35, 35), "slice", stack)
    assert rails.check_rails(stack, 2.0, metal, enough, 35).ok


def test_missing_cut_layer_counts_zero(tmp_path, metal):
    stack = {"Metal1": 2.0, "Metal2": 3.0, "Metal3": 3.0}
    drawn = rails.count_rail_vias(_slice_gds(tmp_path, 40, 40), "slice", stack)
    assert drawn == {"Via1": 40, "Via2": 0}
    report = rails.check_rails(stack, 2.0, metal, drawn, 35)
    assert [row.ok for row in report.vias] == [True, False]


def test_drawn_vias_bad_input(tmp_path):
    stack = {"Metal1": 2.0, "Metal2": 3.0}
    with pytest.raises(rails.RailInputError, match="file not found"):
        rails.count_rail_vias(tmp_path / "none.gds", "slice", stack)
    with pytest.raises(rails.RailInputError, match="no cell other"):
        rails.count_rail_vias(_slice_gds(tmp_path, 1, 1), "other", stack)


# inputs that cannot be read: one line on stderr and exit 2, never a traceback

def _garbage(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 4)
    return path


def _empty(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    return path


def _truncated(tmp_path):
    whole = _slice_gds(tmp_path, 35, 35).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path


@pytest.mark.parametrize("make, problem", [(_garbage, "not a readable GDS"), (_empty, "empty file, not a GDS"),
                                           (_truncated, "not a readable GDS")])
def test_unreadable_gds(tmp_path, capsys, make, problem):
    path = make(tmp_path)
    assert rails.main(["--gds", str(path), "--cell", "slice"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"rails: {path}: {problem}")
    assert captured.err.count("\n") == 1


@pytest.mark.parametrize("option, name", [("--slice", "slice.toml"), ("--metal", "metal.toml")])
def test_toml_not_utf8(tmp_path, capsys, option, name):
    path = tmp_path / name
    text = SLICE_TEXT if name == "slice.toml" else METAL_TEXT
    path.write_bytes(b"# \xff\n" + text.encode())
    assert rails.main([option, str(path)]) == 2
    assert capsys.readouterr().err == f"rails: {path}: not UTF-8 text (byte 2 is 0xff)\n"


def test_gds_without_kit(tmp_path, capsys, monkeypatch):
    path = _slice_gds(tmp_path, 35, 35)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert rails.main(["--gds", str(path), "--cell", "slice"]) == 2
    assert capsys.readouterr().err.startswith("rails: PDK_ROOT is not set")


def test_cli_unreadable_inputs(tmp_path):
    root = Path(__file__).resolve().parents[1]
    environment = dict(os.environ, PYTHONPATH=str(root))
    unset = {key: value for key, value in environment.items() if key != "PDK_ROOT"}
    garbage = _garbage(tmp_path)
    cases = [(["--gds", str(garbage), "--cell", "slice"], environment, f"{garbage}: not a readable GDS"),
             (["--gds", str(_slice_gds(tmp_path, 35, 35)), "--cell", "slice"], unset, "PDK_ROOT is not set")]
    for arguments, env, problem in cases:
        result = subprocess.run([sys.executable, "-m", "zocal.checks.rails", *arguments], cwd=root, env=env,
                                capture_output=True, text=True)
        assert result.returncode == 2, result.stderr
        assert "Traceback" not in result.stderr
        assert result.stderr.startswith(f"rails: {problem}")
        assert result.stderr.count("\n") == 1
