import os
import subprocess
import sys
from pathlib import Path

import pytest

from zocal import pdk

ROOT = Path(__file__).resolve().parents[1]


def test_kit_found():
    assert pdk.kit_root().name == "ihp-sg13g2"


def test_missing_root():
    with pytest.raises(pdk.KitError, match="/nonexistent/ihp-sg13g2"):
        pdk.kit_root("/nonexistent")


def test_missing_kit(tmp_path):
    with pytest.raises(pdk.KitError) as error:
        pdk.kit_root(pdk_root=str(tmp_path), kit="nokit")
    assert str(tmp_path / "nokit") in str(error.value)


def test_partial_kit(tmp_path):
    (tmp_path / "nokit/libs.tech/klayout/tech").mkdir(parents=True)
    (tmp_path / "nokit/libs.tech/klayout/tech/sg13g2.lyp").write_text("<layer-properties/>")
    with pytest.raises(pdk.KitError, match="sg13g2_pycell_lib"):
        pdk.kit_root(pdk_root=str(tmp_path), kit="nokit")


def test_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError, match="PDK_ROOT is not set"):
        pdk.kit_root()


def test_metal2_layers():
    assert pdk.layer("Metal2") == (10, 0)
    assert pdk.layer("Metal2", "text") == (10, 25)
    assert pdk.layer("prBoundary", "boundary") == (189, 4)


def test_unknown_layer():
    with pytest.raises(pdk.KitError, match="Metal9.drawing"):
        pdk.layer("Metal9")


def test_cli_without_kit(tmp_path, build_cli):
    out = tmp_path / "gds"
    env = dict(os.environ, PDK_ROOT="/tmp/nokit-root")
    result = build_cli("zc_latch_x1", "--out", out, env=env)
    assert result.returncode != 0
    assert "/tmp/nokit-root" in result.stderr
    assert not out.exists() or not list(out.rglob("*.gds"))


# rule values from the kit's tech file

def test_rule_values():
    assert pdk.rule("pSD_b") == 0.31
    assert pdk.rule("Mn_b") == 0.21
    assert pdk.rule("grid") == 0.005


def test_unknown_rule():
    with pytest.raises(pdk.KitError, match="no rule value pSD_zz"):
        pdk.rule("pSD_zz")


def test_rule_that_is_not_a_number():
    with pytest.raises(pdk.KitError, match="no rule value techName"):
        pdk.rule("techName")


def test_unset_root_fails_after_the_kit_was_read(monkeypatch):
    pdk.layer("Metal2")
    pdk.rule("Mn_b")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError, match="PDK_ROOT is not set"):
        pdk.layer("Metal2")
    with pytest.raises(pdk.KitError, match="PDK_ROOT is not set"):
        pdk.rule("Mn_b")


def test_garbled_tech_file(tmp_path):
    python = tmp_path / "nokit/libs.tech/klayout/python"
    (python / "pycell4klayout-api/source/python/cni").mkdir(parents=True)
    (python / "sg13g2_pycell_lib").mkdir()
    (python / "sg13g2_pycell_lib/__init__.py").write_text("")
    (python / "sg13g2_pycell_lib/sg13g2_tech.json").write_text('{"techParams": ')
    (tmp_path / "nokit/libs.tech/klayout/tech").mkdir()
    (tmp_path / "nokit/libs.tech/klayout/tech/sg13g2.lyp").write_text("<layer-properties/>")
    with pytest.raises(pdk.KitError, match="sg13g2_tech.json: no readable techParams"):
        pdk.rules(pdk_root=str(tmp_path), kit="nokit")


def test_parallel_kit_loads_do_not_race(tmp_path):
    # the kit's loader writes and deletes fixed file names in the temp folder
    script = ("import tempfile\nfrom zocal import pdk\npdk.load_pcells()\n"
              "print(tempfile.gettempdir())\n")
    environment = dict(os.environ, PYTHONPATH=str(ROOT), TMPDIR=str(tmp_path))
    runs = [subprocess.Popen([sys.executable, "-c", script], cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True) for _ in range(6)]
    results = [run.communicate(timeout=600) + (run.returncode,) for run in runs]
    for out, error, code in results:
        assert code == 0, error[-400:]
        assert out.strip() == str(tmp_path)
    assert not list(tmp_path.glob("*_pre.py"))
    assert not list(tmp_path.glob("zocal-kit-*"))


def test_kit_cni_wins_over_an_installed_one(tmp_path):
    # ihp-gdsfactory installs a cni package with an __init__.py, which would shadow the kit's folder
    (tmp_path / "cni").mkdir()
    (tmp_path / "cni/__init__.py").write_text("")
    script = "from zocal import pdk\npdk.load_pcells()\nimport cni.tech\nprint(cni.tech.__file__)\n"
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT), str(tmp_path)]))
    run = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment, capture_output=True, text=True,
                         timeout=600)
    assert run.returncode == 0, run.stderr[-400:]
    kit = pdk.kit_root() / "libs.tech/klayout/python/pycell4klayout-api/source/python/cni"
    assert Path(run.stdout.strip().splitlines()[-1]).parent == kit


def test_foreign_cni_loaded_first_fails(tmp_path):
    (tmp_path / "cni").mkdir()
    (tmp_path / "cni/__init__.py").write_text("")
    script = "import cni\nfrom zocal import pdk\npdk.load_pcells()\n"
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT), str(tmp_path)]))
    run = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment, capture_output=True, text=True,
                         timeout=600)
    assert run.returncode != 0
    assert "cni was imported from" in run.stderr
