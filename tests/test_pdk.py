import os

import pytest

from zocal import pdk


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
