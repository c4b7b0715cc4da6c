import klayout.db as db
import pytest

from zocal import layout as draw
from zocal import pcells
from zocal.pcells.follower import EmitterFollower, ground_head

LEGAL = {"nx": 1, "w": 0.9, "l": 10.95}
NAME = "zc_emitterfollower_nx1_w0p9_l10p95"


def check(**changes):
    EmitterFollower().check_params(**{**LEGAL, **changes})


@pytest.mark.parametrize("changes", [
    {"nx": 1}, {"nx": 2},
    {"w": 0.5}, {"w": 1.2},
    {"l": 2.0}, {"l": 32.0},
    # the ends of the sweep grid, 2 and 8 kohm at w 0.5 and 1.0 um
    {"w": 0.5, "l": 3.66}, {"w": 1.0, "l": 30.87},
])
def test_limit_accepted(changes):
    check(**changes)


@pytest.mark.parametrize("changes, problem", [
    ({"nx": 0}, "nx must be 1 or 2"),
    ({"nx": 3}, "nx must be 1 or 2"),
    ({"nx": 1.0}, "nx must be 1 or 2"),
    ({"w": 0.495}, "w 0.495"),
    ({"w": 1.205}, "w 1.205"),
    ({"l": 1.995}, "l 1.995"),
    ({"l": 32.005}, "l 32.005"),
    ({"w": 0.9025}, "5 nm grid"),
    ({"l": 10.9525}, "5 nm grid"),
])
def test_limit_rejected(changes, problem):
    with pytest.raises(pcells.ParameterError, match=problem):
        check(**changes)


@pytest.fixture
def layout():
    fresh = db.Layout()
    fresh.dbu = 0.001
    return fresh


def test_variant_name(layout):
    cell = pcells.variant(layout, "EmitterFollower", LEGAL)
    assert cell.name == NAME == pcells.variant_name("EmitterFollower", LEGAL)
    assert not cell.is_proxy()
    assert [item.name for item in layout.each_cell() if item.is_proxy() or "$" in item.name] == []


def test_name_fills_in_defaults():
    assert pcells.variant_name("EmitterFollower", {}) == NAME
    assert pcells.variant_name("EmitterFollower", {"nx": 2, "w": 0.5, "l": 3.66}) == \
        "zc_emitterfollower_nx2_w0p5_l3p66"


def test_one_hbt_and_one_pulldown(layout):
    cell = pcells.variant(layout, "EmitterFollower", {"nx": 2, "w": 1.0, "l": 30.87})
    children = sorted(layout.cell(index).name for index in cell.each_child_cell())
    assert children == ["npn13G2_nx2", "rppd_w1_l30p87"]


def test_variant_checks_params(layout):
    params = {**LEGAL, "w": 1.205}
    with pytest.raises(pcells.ParameterError, match="w 1.205"):
        pcells.variant(layout, "EmitterFollower", params)
    assert layout.cell(pcells.variant_name("EmitterFollower", params)) is None


@pytest.mark.parametrize("nx, w, l", [(1, 0.9, 10.95), (2, 0.5, 3.66), (1, 1.0, 30.87)])
def test_ground_head_is_the_far_head(layout, nx, w, l):
    cell = pcells.variant(layout, "EmitterFollower", {"nx": nx, "w": w, "l": l})
    left, right, bottom = ground_head(nx, w, l)
    heads = db.Region(cell.begin_shapes_rec(layout.layer(*draw.pdk.layer("Metal1", "pin"))))
    far = max(heads.each(), key=lambda shape: shape.bbox().right).bbox()
    assert (draw.um(left), draw.um(right), draw.um(bottom)) == (far.left, far.right, far.bottom)
    # the pull-down lies below the device's pSD
    assert far.top < draw.um(pcells.PSD_BOTTOM)
