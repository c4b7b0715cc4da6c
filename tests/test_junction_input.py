from zocal import arrays


def test_junction_table_not_utf8(tmp_path, capsys):
    table = tmp_path / "junctions.toml"
    table.write_bytes(b"# \xfe\n" + arrays.JUNCTIONS.read_bytes())
    out_gds, out_cdl = tmp_path / "gds", tmp_path / "cdl"
    assert arrays.main([str(tmp_path), str(tmp_path), str(out_gds), str(out_cdl), str(table)]) == 2
    assert capsys.readouterr().err == f"error: {table}: not UTF-8 text (byte 2 is 0xfe)\n"
    assert not out_gds.exists() and not out_cdl.exists()
