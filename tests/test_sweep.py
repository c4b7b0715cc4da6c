import pytest

from zocal import pcells, sweep


def test_grid_points():
    found = sweep.points()
    kinds = [primitive for primitive, _ in found]
    assert kinds.count("DiffPair") == 6
    assert kinds.count("LoadPair") == 9 + 4 + 4 + 2
    assert kinds.count("TailSource") == 6
    assert kinds.count("TapStrip") == 6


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


def test_schematic_counts_devices():
    assert len(sweep.circuit(0, "DiffPair", {"nx": 2, "spacing": 7.65})) == 2
    assert len(sweep.circuit(0, "TailSource", {"nx": 1, "w": 1.1, "l": 1.12, "units": 2})) == 3
    assert sweep.circuit(0, "TapStrip", {"length": 2.0, "width": 0.78, "vertical": True}) == []
    line = sweep.circuit(3, "LoadPair", {"device": "rsil", "w": 0.5, "l": 2.0, "spacing": 5.8})[0]
    assert line == "XP3A P3_A1 P3_A2 VEE rsil w=0.5u l=2u m=1 b=0"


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
