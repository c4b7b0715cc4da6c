import pytest

from zocal import arrays


def test_junction_table_not_utf8(tmp_path, capsys):
    table = tmp_path / "junctions.toml"
    table.write_bytes(b"# \xfe\n" + arrays.JUNCTIONS.read_bytes())
    out_gds, out_cdl = tmp_path / "gds", tmp_path / "cdl"
    assert arrays.main([str(tmp_path), str(tmp_path), str(out_gds), str(out_cdl), str(table)]) == 2
    assert capsys.readouterr().err == f"error: {table}: not UTF-8 text (byte 2 is 0xfe)\n"
    assert not out_gds.exists() and not out_cdl.exists()


def test_junction_table_missing(tmp_path, capsys):
    table = tmp_path / "junctions.toml"
    out_gds, out_cdl = tmp_path / "gds", tmp_path / "cdl"
    assert arrays.main([str(tmp_path), str(tmp_path), str(out_gds), str(out_cdl), str(table)]) == 2
    assert capsys.readouterr().err == f"error: {table}: file not found\n"
    assert not out_gds.exists() and not out_cdl.exists()


def test_junction_table_not_toml(tmp_path, capsys):
    table = tmp_path / "junctions.toml"
    table.write_text(arrays.JUNCTIONS.read_text().replace("joins = [", "joins = ", 1))
    out_gds, out_cdl = tmp_path / "gds", tmp_path / "cdl"
    assert arrays.main([str(tmp_path), str(tmp_path), str(out_gds), str(out_cdl), str(table)]) == 2
    assert capsys.readouterr().err.startswith(f"error: {table}: not valid TOML")
    assert not out_gds.exists()


def test_junction_table_without_arrays(tmp_path):
    table = tmp_path / "junctions.toml"
    table.write_text("# nothing\n")
    with pytest.raises(arrays.JunctionError, match="no \\[\\[array\\]\\] entries"):
        arrays.read_junctions(table)


def test_slice_schematic_missing(tmp_path, capsys):
    out_gds, out_cdl = tmp_path / "gds", tmp_path / "cdl"
    assert arrays.main([str(tmp_path), str(tmp_path), str(out_gds), str(out_cdl)]) == 2
    assert "zc_latch_x1.cdl" in capsys.readouterr().err
