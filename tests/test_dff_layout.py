import klayout.db as db
import pytest

from slice_checks import *
from zocal import pdk, template
from zocal.cells import zc_dff_x1
from zocal.cells.latch_core import LatchCore
from zocal.checks import nets
from zocal.slice import LANE

NAME = "zc_dff_x1"
PINS = LATCH_PINS


@pytest.fixture(scope="module")
def gds(dff_gds):
    return dff_gds


# hierarchy

def test_two_tails_of_nx2(layout, top):
    tails = [cell for cell in layout.each_cell() if cell.name.startswith("zc_tailsource_")]
    assert [cell.name for cell in tails] == ["zc_tailsource_nx2_w1p2_l1p12_units2"]
    children = {layout.cell(index).name for index in tails[0].each_child_cell()}
    assert "npn13G2_nx2" in children
    placed = [instance for instance in top.each_inst() if instance.cell.name == tails[0].name]
    assert len(placed) == 2


def test_load_named_with_its_device(layout):
    assert layout.cell("zc_loadpair_devicerppd_w1p2_l1p12_spacing5p8") is not None


# the two speed layout rules

@pytest.fixture(scope="module")
def cores(t):
    case = template.case(NAME)
    master = LatchCore(case, t.keepout + zc_dff_x1.FIRST_TAP_INSET)
    slave = LatchCore(case, master.right + pdk.rule("pSD_b") + 2 * zc_dff_x1.TAP_PSD_OVERHANG)
    return master, slave


@pytest.fixture(scope="module")
def traced(dff_gds):
    return nets.connectivity(dff_gds, NAME)


def net_of(traced, name, x, y):
    l2n, layers, _ = traced
    net = l2n.probe_net(layers["Metal2"], db.DPoint(x, y))
    assert net is not None, f"no Metal2 at ({x}, {y}) for {name}"
    return net


def neighbour_runs(traced, first, second, t, allowed=lambda box: False):
    """Stretches of one pitch or more where no third wire fits between the two nets on Metal2 or Metal3."""
    l2n, layers, _ = traced
    dbu = 0.001
    runs = []
    for metal, wire in (("Metal2", t.track_width), ("Metal3", LANE)):
        gap = int(round((2 * pdk.rule("Mn_b") + wire) / dbu))
        one = l2n.shapes_of_net(first, layers[metal], True)
        other = l2n.shapes_of_net(second, layers[metal], True)
        for edges in one.separation_check(other, gap, False, db.Metrics.Projection, None, None).each():
            length = min(edges.first.length(), edges.second.length()) * dbu
            box = edges.bbox().to_dtype(dbu)
            if length >= t.pitch - 1e-6 and not allowed(box):
                runs.append((metal, round(length, 3), round(box.center().x, 3), round(box.center().y, 3)))
    return runs


def test_master_outputs_reach_the_slave(traced, cores, t):
    master, slave = cores
    between = (master.right + slave.left) / 2
    for track, lane in zip(zc_dff_x1.MASTER_TRACKS, (slave.c0, slave.c1)):
        y = t.track_y(track)
        assert net_of(traced, "M", between, y).cluster_id == net_of(traced, "M", master.middle, y).cluster_id
        assert net_of(traced, "M", lane - 1.0, y).cluster_id == net_of(traced, "M", between, y).cluster_id


def test_master_outputs_never_neighbours(traced, cores, t):
    master, slave = cores
    between = (master.right + slave.left) / 2
    m, m_n = (net_of(traced, name, between, t.track_y(track))
              for name, track in zip(("M", "M_N"), zc_dff_x1.MASTER_TRACKS))
    assert m.cluster_id != m_n.cluster_id
    assert neighbour_runs(traced, m, m_n, t) == []


def test_outputs_neighbours_only_at_the_edge(traced, layout, outline, t):
    l2n, layers, labels = traced
    found = {}
    for name in ("Q", "Q_N"):
        spots = [(x, y) for label, metal, x, y in labels if label == name and metal == "Metal2"]
        assert spots, f"no Metal2 pin label {name}"
        found[name] = l2n.probe_net(layers["Metal2"], db.DPoint(*spots[0]))
    width = outline.width() * layout.dbu
    window = t.keepout + LANE / 2 + t.track_width / 2
    assert neighbour_runs(traced, found["Q"], found["Q_N"], t, lambda box: box.left >= width - window - 1e-6) == []


def test_tracer_flags_the_clock_pair(traced, labels, t):
    l2n, layers, _ = traced
    ck, ck_n = (l2n.probe_net(layers["Metal2"], db.DPoint(0.2, t.track(track))) for track in ("clock", "clock_N"))
    assert neighbour_runs(traced, ck, ck_n, t)
