import pytest

from slice_checks import *
from zocal import template
from zocal.cells.latch_core import CoreError, EdgeData, LatchCore
from zocal.checks import coupling

NAME = "zc_latch_x1"
PINS = LATCH_PINS


@pytest.fixture(scope="module")
def gds(latch_gds):
    return latch_gds


# hierarchy

def test_tail_holds_nx2(layout):
    tails = [cell for cell in layout.each_cell() if cell.name.startswith("zc_tailsource_")]
    assert [cell.name for cell in tails] == ["zc_tailsource_nx2_w1p2_l1p12_units2"]
    children = {layout.cell(index).name for index in tails[0].each_child_cell()}
    assert "npn13G2_nx2" in children


def test_load_named_with_its_device(layout):
    assert layout.cell("zc_loadpair_devicerppd_w1p2_l1p12_spacing5p8") is not None


# speed rules

def test_outputs_share_no_neighbouring_track(latch_gds, t):
    assert coupling.neighbour_runs(latch_gds, NAME, ("Q", "Q_N"), t) == []


@pytest.mark.parametrize("outputs", [(20, 21), (14, 15), (20, 16), (20,)])
def test_core_refuses_outputs_on_neighbours(outputs):
    core = LatchCore(template.case(NAME), 0.96)
    with pytest.raises(CoreError, match="one must lie above"):
        core.check_outputs(outputs)


def test_edge_data_needs_q_n_below():
    core = LatchCore(template.case(NAME), 0.96)
    with pytest.raises(CoreError, match="edge data needs Q_N below"):
        core.draw(None, EdgeData(), outputs=(15, 20))
