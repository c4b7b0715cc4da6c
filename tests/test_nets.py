import klayout.db as db
import pytest

from conftest import run_build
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
