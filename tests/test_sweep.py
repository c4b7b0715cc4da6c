import pytest

from zocal import layout as draw
from zocal import pcells, sweep


def test_grid_points():
    found = sweep.points()
    kinds = [primitive for primitive, _ in found]
    assert kinds.count("DiffPair") == 6
    assert kinds.count("LoadPair") == 9 + 4 + 4 + 2
    assert kinds.count("TailSource") == 6
    assert kinds.count("EmitterFollower") == 8
    assert kinds.count("TapStrip") == 8
    assert kinds.count("EndCap") == 2
    assert len(found) == 49


def test_pair_spacings_follow_the_rings():
    spacings = {(params["nx"], params["spacing"]) for primitive, params in sweep.points() if primitive == "DiffPair"}
    assert (1, 5.8) in spacings and (1, 6.91) in spacings
    assert (4, pytest.approx(11.35)) in [(nx, spacing) for nx, spacing in spacings]


def test_least_load_pitch_is_swept():
    least = [(params["device"], params["l"], params["spacing"]) for primitive, params in sweep.points()
             if primitive == "LoadPair" and params["spacing"] < 5.8]
    # l + 2 * (head + 0.18) + 0.31 by hand
    assert ("rppd", 0.5, pytest.approx(2.03)) in least
    assert ("rppd", 4.0, pytest.approx(5.53)) in least
    assert ("rsil", 0.5, pytest.approx(1.87)) in least


def test_every_point_is_legal():
    for primitive, params in sweep.points():
        declaration = pcells.library().layout().pcell_declaration(primitive)
        declaration.check_params(**params)


def kit_rppd_ohm(w, l):
    # rppd at 27 C, sheet 260 ohm with 0.012 um line-width delta and 35 ohm um at each end
    return 260 * l / (w + 0.012) + 70 / w


def test_follower_pulldowns_near_2_and_8_kohm():
    followers = [params for primitive, params in sweep.points() if primitive == "EmitterFollower"]
    assert sorted({params["nx"] for params in followers}) == [1, 2]
    for target in (2000, 8000):
        near = [params for params in followers if abs(kit_rppd_ohm(params["w"], params["l"]) / target - 1) < 0.005]
        assert sorted((params["nx"], params["w"]) for params in near) == [(1, 0.5), (1, 1.0), (2, 0.5), (2, 1.0)]


def test_end_caps_on_both_sides():
    sides = [params["side"] for primitive, params in sweep.points() if primitive == "EndCap"]
    assert sides == ["left", "right"]


def test_schematic_counts_devices():
    assert len(sweep.circuit(0, "DiffPair", {"nx": 2, "spacing": 7.65})) == 2
    assert len(sweep.circuit(0, "TailSource", {"nx": 1, "w": 1.1, "l": 1.12, "units": 2})) == 3
    assert sweep.circuit(0, "TapStrip", {"length": 2.0, "width": 0.78, "vertical": True}) == []
    line = sweep.circuit(3, "LoadPair", {"device": "rsil", "w": 0.5, "l": 2.0, "spacing": 5.8})[0]
    assert line == "XP3A P3_A1 P3_A2 VEE rsil w=0.5u l=2u m=1 b=0"
    assert sweep.circuit(0, "EndCap", {"side": "left"}) == []


def test_follower_schematic_lines():
    lines = sweep.circuit(7, "EmitterFollower", {"nx": 2, "w": 1.0, "l": 30.865})
    assert lines == ["XP7Q P7_C P7_B P7_E VEE npn13G2 Nx=2",
                     "XP7R0 P7_E P7_G VEE rppd w=1u l=30.865u m=1 b=0"]


@pytest.fixture(scope="module")
def sheet():
    return sweep.build()


def test_new_points_on_the_sheet_with_their_lines(sheet):
    layout, top, text = sheet
    placed = [layout.cell(item.cell_index).name for item in top.each_inst()]
    lines = text.splitlines()
    checked = 0
    for index, (primitive, params) in enumerate(sweep.points()):
        if primitive not in ("EmitterFollower", "EndCap"):
            continue
        assert pcells.variant_name(primitive, params) in placed
        expected = sweep.circuit(index, primitive, params)
        assert [line for line in lines if line.startswith(f"XP{index}") and line[len(f"XP{index}")].isalpha()] == expected
        checked += 1
    assert checked == 10
    assert placed.count("zc_endcap_sideleft") == placed.count("zc_endcap_sideright") == 1
    assert sum(line.startswith("X") for line in lines) == 6 * 2 + 19 * 2 + 6 * 3 + 8 * 2


def test_points_keep_apart(sheet):
    layout, top, _ = sheet
    half = draw.um(sweep.GAP / 2) - 1
    outlines = [item.bbox().enlarged(half, half) for item in top.each_inst()]
    for first in range(len(outlines)):
        for second in range(first + 1, len(outlines)):
            assert not outlines[first].overlaps(outlines[second]), (first, second)


def test_placement_on_the_5nm_grid(sheet):
    _, top, _ = sheet
    assert all(item.trans.disp.x % 5 == 0 and item.trans.disp.y % 5 == 0 for item in top.each_inst())


def test_missing_primitive_fails(tmp_path):
    path = tmp_path / "sweep.toml"
    path.write_text("[[DiffPair]]\nnx = [1]\nspacing = ['shared']\n")
    with pytest.raises(sweep.SweepError, match="no grid for LoadPair"):
        sweep.points(path)


def test_scalar_grid_fails(tmp_path):
    path = tmp_path / "sweep.toml"
    path.write_text("[[DiffPair]]\nnx = 1\nspacing = ['shared']\n[[LoadPair]]\n[[TailSource]]\n[[TapStrip]]\n")
    with pytest.raises(sweep.SweepError, match="list of values"):
        sweep.points(path)


def grid_with(tmp_path, old, new):
    text = sweep.GRID.read_text()
    assert old in text
    path = tmp_path / "sweep.toml"
    path.write_text(text.replace(old, new))
    return path


def test_missing_end_cap_grid_fails(tmp_path):
    path = grid_with(tmp_path, "[[EndCap]]\nside = [\"left\", \"right\"]\n", "")
    with pytest.raises(sweep.SweepError, match="no grid for EndCap"):
        sweep.points(path)


def test_misspelt_primitive_fails(tmp_path):
    path = grid_with(tmp_path, "[[EmitterFollower]]", "[[Follower]]")
    with pytest.raises(sweep.SweepError, match="Follower is not a swept primitive"):
        sweep.points(path)


def test_single_table_fails(tmp_path):
    path = grid_with(tmp_path, "[[EndCap]]", "[EndCap]")
    with pytest.raises(sweep.SweepError, match=r"EndCap must be written as \[\[EndCap\]\] tables"):
        sweep.points(path)


def test_unknown_parameter_fails(tmp_path):
    path = grid_with(tmp_path, 'side = ["left", "right"]', 'end = ["left", "right"]')
    with pytest.raises(pcells.ParameterError, match="EndCap has no parameter end"):
        sweep.points(path)


def test_end_cap_side_past_the_choices_stops_the_build(tmp_path):
    path = grid_with(tmp_path, 'side = ["left", "right"]', 'side = ["left", "middle"]')
    with pytest.raises(pcells.ParameterError, match="end cap side must be left or right, not 'middle'"):
        sweep.build(path)


def test_follower_past_a_limit_stops_the_build(tmp_path):
    path = grid_with(tmp_path, "l = [7.51, 30.865]", "l = [7.51, 32.005]")
    with pytest.raises(pcells.ParameterError, match="follower pull-down l 32.005"):
        sweep.build(path)


@pytest.mark.parametrize("old, new, problem", [
    ('spacing = ["shared", "clear"]', 'spacing = ["shared", "clean"]', "'shared' or 'clear', not 'clean'"),
    ('spacing = ["least"]', 'spacing = ["lest"]', "a number or 'least', not 'lest'"),
    ("nx = [1, 2, 4]\nspacing", "nx = [1.0]\nspacing", "needs a whole nx, not 1.0"),
])
def test_garbled_spacing_fails(tmp_path, old, new, problem):
    with pytest.raises(sweep.SweepError, match=problem):
        sweep.points(grid_with(tmp_path, old, new))


def test_point_past_a_limit_stops_the_build(tmp_path):
    path = tmp_path / "sweep.toml"
    text = (sweep.GRID.read_text()).replace("w = [0.5, 1.2, 2.4]", "w = [0.5, 1.2, 2.45]")
    path.write_text(text)
    with pytest.raises(pcells.ParameterError, match="2.45"):
        sweep.build(path)


def test_sheet_cells_named_from_parameters():
    layout, top, _ = sweep.build()
    names = {cell.name for cell in layout.each_cell()}
    for primitive, params in sweep.points():
        assert pcells.variant_name(primitive, params) in names
    assert [name for name in names if "$" in name] == []


def test_cli_grid_not_utf8(tmp_path, capsys):
    path = tmp_path / "sweep.toml"
    path.write_bytes(sweep.GRID.read_bytes().replace(b"# Parameter", b"# Param\xe8ter", 1))
    assert sweep.main([str(tmp_path / "gds"), str(tmp_path / "cdl"), str(path)]) == 2
    assert capsys.readouterr().err.strip() == f"error: {path}: not UTF-8 text (byte 7 is 0xe8)"
    assert not (tmp_path / "gds").exists()


def test_cli_without_folders_fails():
    assert sweep.main([]) == 2
    assert sweep.main(["only_one"]) == 2
