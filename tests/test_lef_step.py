import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT, run_build
from zocal import pdk

SCRIPT = ROOT / "scripts/write_lef.tcl"


@pytest.fixture(scope="module")
def magic():
    found = shutil.which("magic")
    assert found, "magic is not on PATH, and the LEF step cannot run without it"
    return found


@pytest.fixture(scope="module")
def magicrc():
    path = pdk.kit_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    assert path.is_file(), f"no {path}"
    return path


@pytest.fixture(scope="module")
def empty_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    result = run_build("zc_slice_empty", "--out", folder)
    assert result.returncode == 0, result.stderr
    return folder / "zc_slice_empty.gds"


def write_lef(magic, magicrc, gds, cell, folder):
    lef = folder / f"{cell}.lef"
    environment = dict(os.environ, ZOCAL_GDS=str(gds), ZOCAL_CELL=cell, ZOCAL_LEF=str(lef))
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)], cwd=folder,
                            env=environment, capture_output=True, text=True, timeout=600)
    return result, lef


def pin_names(lef):
    return re.findall(r"^\s*PIN\s+(\S+)", lef.read_text(), re.M)


def cell_gds(path, name, draw=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if draw:
        draw(layout, cell)
    layout.write(str(path))
    return path


def metal1_box(layout, cell):
    cell.shapes(layout.layer(*pdk.layer("Metal1"))).insert(db.DBox(0, 0, 2, 1))


# the Tcl script alone, run as the Makefile runs it

def test_empty_slice_passes(magic, magicrc, empty_gds, tmp_path):
    result, lef = write_lef(magic, magicrc, empty_gds, "zc_slice_empty", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "MACRO zc_slice_empty" in lef.read_text()
    assert "SIZE 4.800 BY 41.580 ;" in lef.read_text()
    assert sorted(pin_names(lef)) == ["VBIAS", "VCC", "VEE"]


def test_garbage_gds_fails(magic, magicrc, tmp_path):
    garbage = tmp_path / "zc_slice_empty.gds"
    garbage.write_bytes(bytes(range(256)) * 8)
    result, lef = write_lef(magic, magicrc, garbage, "zc_slice_empty", tmp_path)
    assert result.returncode != 0
    assert f"write_lef: no cell zc_slice_empty read from {garbage}" in result.stderr + result.stdout
    assert not lef.exists()


def test_missing_gds_fails(magic, magicrc, tmp_path):
    result, lef = write_lef(magic, magicrc, tmp_path / "none.gds", "zc_slice_empty", tmp_path)
    assert result.returncode != 0
    assert not lef.exists()


def test_wrong_cell_fails(magic, magicrc, empty_gds, tmp_path):
    result, lef = write_lef(magic, magicrc, empty_gds, "zc_latch_x1", tmp_path)
    assert result.returncode != 0
    assert "write_lef: no cell zc_latch_x1" in result.stderr + result.stdout
    assert not lef.exists()


def test_empty_cell_fails(magic, magicrc, tmp_path):
    gds = cell_gds(tmp_path / "hollow.gds", "hollow")
    result, lef = write_lef(magic, magicrc, gds, "hollow", tmp_path)
    assert result.returncode != 0
    assert "write_lef: cell hollow" in result.stderr + result.stdout
    assert not lef.exists()


# the Makefile's lef recipe on its own, with gds taken as made

@pytest.fixture
def make_tree(tmp_path):
    assert shutil.which("make"), "make is not on PATH"
    (tmp_path / "scripts").mkdir()
    (tmp_path / "build/gds").mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copy(SCRIPT, tmp_path / "scripts")
    for name in ("zocal", ".venv"):
        (tmp_path / name).symlink_to(ROOT / name)
    return tmp_path


def make_lef(tree, cell, outputs=None):
    """The recipe takes a cell's outputs from its case table, or from ZOCAL_OUTPUTS where that is set."""
    environment = dict(os.environ, PDK_ROOT=str(pdk.kit_root().parent))
    environment.pop("ZOCAL_OUTPUTS", None)
    if outputs is not None:
        environment["ZOCAL_OUTPUTS"] = outputs
    return subprocess.run(["make", "-s", "-o", "gds", "lef", f"CELLS={cell}"], cwd=tree, env=environment,
                          capture_output=True, text=True, timeout=600)


def test_recipe_passes_the_empty_slice(magic, make_tree, empty_gds):
    shutil.copy(empty_gds, make_tree / "build/gds")
    result = make_lef(make_tree, "zc_slice_empty")
    assert result.returncode == 0, result.stdout + result.stderr
    text = (make_tree / "build/lef/zc_slice_empty.lef").read_text()
    assert "PIN VEE" in text and "USE GROUND" in text
    assert re.search(r"PIN VBIAS\s+DIRECTION INPUT", text)


def test_recipe_gives_the_latch_outputs(magic, make_tree, latch_gds):
    shutil.copy(latch_gds, make_tree / "build/gds")
    result = make_lef(make_tree, "zc_latch_x1")
    assert result.returncode == 0, result.stdout + result.stderr
    text = (make_tree / "build/lef/zc_latch_x1.lef").read_text()
    for name, direction in (("Q", "OUTPUT"), ("Q_N", "OUTPUT"), ("D", "INPUT"), ("CK_N", "INPUT"), ("VCC", "INOUT")):
        assert re.search(rf"PIN {name}\s+DIRECTION {direction}", text), name


def test_recipe_refuses_an_output_that_is_no_port(magic, make_tree, empty_gds):
    shutil.copy(empty_gds, make_tree / "build/gds")
    result = make_lef(make_tree, "zc_slice_empty", "Q")
    assert result.returncode != 0


def test_recipe_refuses_a_lef_without_pins(magic, make_tree):
    cell_gds(make_tree / "build/gds/bare.gds", "bare", metal1_box)
    result = make_lef(make_tree, "bare", "")
    assert result.returncode != 0
    assert "the LEF of bare has no PIN" in result.stdout


def test_recipe_refuses_garbage(magic, make_tree):
    (make_tree / "build/gds/junk.gds").write_bytes(bytes(range(256)) * 8)
    (make_tree / "build/lef").mkdir()
    # a LEF left from an earlier run must not pass for this one
    (make_tree / "build/lef/junk.lef").write_text("MACRO junk\n  PIN A\nEND junk\n")
    result = make_lef(make_tree, "junk", "")
    assert result.returncode != 0
    assert "magic wrote no LEF for junk" in result.stdout
    assert not (make_tree / "build/lef/junk.lef").exists()
