import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT, run_build
from zocal import pdk, template
from zocal.checks import nets


@pytest.fixture(scope="module")
def empty_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("empty")
    result = run_build("zc_slice_empty", "--out", folder)
    assert result.returncode == 0, result.stderr
    return folder / "zc_slice_empty.gds"


def guards():
    t = template.load()
    return [("VEE", "Metal2", 2.4, t.track("VEE_LOW")), ("VEE", "Metal2", 2.4, t.track("VEE_HIGH"))]


def edited(source, target, draw):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell("zc_slice_empty")
    draw(layout, cell)
    layout.write(str(target))
    return target


# signoff's lvs, in a configuration of kind "cells", judges the empty slice's ports and shorts; this
# trace stays only for what signoff does not judge there, both VEE guard tracks on VEE
def test_empty_slice_passes(empty_gds):
    assert nets.check(empty_gds, "zc_slice_empty", guards()) == []


def test_bias_is_not_vee(empty_gds):
    t = template.load()
    faults = nets.check(empty_gds, "zc_slice_empty", [("VEE", "Metal2", 2.4, t.track("VBIAS"))])
    assert faults and "not on VEE" in faults[0]


def test_short_between_bias_and_guard_fails(empty_gds, tmp_path):
    t = template.load()
    def bridge(layout, cell):
        cell.shapes(layout.layer(*pdk.layer("Metal2"))).insert(db.DBox(2.0, t.track("VEE_LOW"), 2.4, t.track("VBIAS")))
    faults = nets.check(edited(empty_gds, tmp_path / "short.gds", bridge), "zc_slice_empty")
    assert any("shorted" in fault for fault in faults)


def test_same_name_on_two_nets_fails(empty_gds, tmp_path):
    t = template.load()
    def second(layout, cell):
        y = t.track("T1")
        cell.shapes(layout.layer(*pdk.layer("Metal2", "pin"))).insert(db.DText("VBIAS", 0.2, y))
    faults = nets.check(edited(empty_gds, tmp_path / "split.gds", second), "zc_slice_empty")
    assert any("separate nets" in fault for fault in faults)


def test_missing_inputs_fail(empty_gds, tmp_path):
    with pytest.raises(nets.NetInputError, match="file not found"):
        nets.check(tmp_path / "none.gds", "zc_slice_empty")
    with pytest.raises(nets.NetInputError, match="no cell"):
        nets.check(empty_gds, "other")
    with pytest.raises(nets.NetInputError, match="no label named VDD"):
        nets.check(empty_gds, "zc_slice_empty", [("VDD", "Metal2", 1.0, 1.0)])


def test_unlabelled_cell_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(*pdk.layer("Metal2"))).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(nets.NetInputError, match="no pin labels"):
        nets.check(tmp_path / "bare.gds", "bare")


def test_cli_codes(empty_gds):
    t = template.load()
    assert nets.main([str(empty_gds), "zc_slice_empty", f"VEE:Metal2:2.4:{t.track('VEE_LOW')}"]) == 0
    assert nets.main([str(empty_gds), "zc_slice_empty", f"VEE:Metal2:2.4:{t.track('VBIAS')}"]) == 1
    assert nets.main([str(empty_gds), "zc_slice_empty", "VEE:Metal2:2.4"]) == 2


def test_cli_guards(empty_gds):
    assert nets.main([str(empty_gds), "zc_slice_empty", "--guards"]) == 0


# inputs that cannot be read: one line on stderr and exit 2, never a traceback

@pytest.mark.parametrize("content, problem", [(bytes(range(256)) * 4, "not a readable GDS"),
                                              (b"", "empty file, not a GDS")])
def test_unreadable_gds(tmp_path, capsys, content, problem):
    path = tmp_path / "slice.gds"
    path.write_bytes(content)
    assert nets.main([str(path), "zc_slice_empty", "--guards"]) == 2
    captured = capsys.readouterr()
    assert captured.err.startswith(f"nets: {path}: {problem}")
    assert captured.err.count("\n") == 1
    assert "pass" not in captured.out


def test_truncated_gds(empty_gds, tmp_path, capsys):
    whole = Path(empty_gds).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    assert nets.main([str(path), "zc_slice_empty"]) == 2
    assert capsys.readouterr().err.startswith(f"nets: {path}: not a readable GDS")


def test_without_kit(empty_gds, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert nets.main([str(empty_gds), "zc_slice_empty", "--guards"]) == 2
    assert capsys.readouterr().err.startswith("nets: PDK_ROOT is not set")


def test_cli_garbled_gds(tmp_path):
    path = tmp_path / "slice.gds"
    path.write_bytes(bytes(range(256)) * 4)
    result = subprocess.run([sys.executable, "-m", "zocal.checks.nets", str(path), "zc_slice_empty", "--guards"],
                            cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
    assert result.stderr.startswith(f"nets: {path}: not a readable GDS")
    assert result.stderr.count("\n") == 1
