import klayout.db as db
import pytest
from slice_checks import (build_gds, labels, layout, nm, outline, positions, t, test_height, test_hbt_placed_as_instance,
                          test_labels_at_edges_or_rails, test_plain_cell_names, test_single_top_cell,
                          test_width_on_step, top)

from zocal import pdk
from zocal.cells.zc_div2_x1 import INSIDE, SHIELD
from zocal.checks import nets

NAME = "zc_div2_x1"
# each pin and the track groups it lands on at the left and right edge
PINS = {
    "CK": {"left": "T1", "right": "T2"},
    "TAP_IN": {"left": "T2", "right": "T3"},
    "Q": {"right": "T1"},
    "VBIAS": {"left": "VBIAS", "right": "VBIAS"},
}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return build_gds(NAME, tmp_path_factory)


@pytest.fixture(scope="module")
def traced(gds):
    l2n, layers, _ = nets.connectivity(gds, NAME)
    return l2n, layers


def net_at(traced, layout, x, y):
    l2n, layers = traced
    return l2n.probe_net(layers["Metal2"], db.DPoint(x * layout.dbu, y * layout.dbu))


# pins

@pytest.mark.parametrize("pin", sorted(PINS))
def test_pins_on_their_edge_tracks(layout, outline, labels, t, pin):
    side = {nm(layout, 0.2): "left", outline.width() - nm(layout, 0.2): "right"}
    for suffix, track in (("", ""), ("_N", "_N")):
        if pin == "VBIAS" and suffix:
            continue
        found = {side[x]: y for x, y in positions(labels, pin + suffix)}
        wanted = {where: nm(layout, t.track(group + track)) for where, group in PINS[pin].items()}
        assert found == wanted, pin + suffix


def test_nothing_enters_on_left_t3(layout, top, t):
    index = layout.find_layer(*pdk.layer("Metal2"))
    probe = db.Region(db.Box(0, nm(layout, t.track("T3_N") - 0.2), nm(layout, t.keepout),
                             nm(layout, t.track("T3") + 0.2)))
    assert (db.Region(top.begin_shapes_rec(index)) & probe).is_empty()


@pytest.mark.parametrize("track", ["data", "data_N", "clock", "clock_N"])
def test_pass_tracks_unbroken(layout, top, outline, t, track):
    index = layout.find_layer(*pdk.layer("Metal2"))
    y = nm(layout, t.track(track))
    wire = db.Region(db.Box(0, y - 1, outline.width(), y + 1))
    assert (wire - db.Region(top.begin_shapes_rec(index))).is_empty()


# nets

def test_bus_shifts_by_one_pair(layout, outline, t, traced):
    left, right = nm(layout, 0.2), outline.width() - nm(layout, 0.2)

    def at(x, group):
        return net_at(traced, layout, x, nm(layout, t.track(group)))

    for pin_p, pin_n, (enter, leave) in (("CK", "CK_N", ("T1", "T2")), ("TAP_IN", "TAP_IN_N", ("T2", "T3"))):
        assert at(left, enter).cluster_id == at(right, leave).cluster_id, pin_p
        assert at(left, enter + "_N").cluster_id == at(right, leave + "_N").cluster_id, pin_n
    clusters = [at(right, group).cluster_id for group in ("T1", "T1_N", "T2", "T2_N", "T3", "T3_N")]
    assert len(set(clusters)) == 6


@pytest.mark.parametrize("wire, group", [("CK", "T1"), ("CK_N", "T1_N"), ("TAP_IN", "T2"), ("TAP_IN_N", "T2_N")])
def test_bus_on_inside_tracks(layout, outline, t, traced, wire, group):
    middle = outline.width() // 2
    inside = net_at(traced, layout, middle, nm(layout, t.track_y(INSIDE[wire])))
    pin = net_at(traced, layout, nm(layout, 0.2), nm(layout, t.track(group)))
    assert inside is not None and inside.cluster_id == pin.cluster_id, wire


def test_feedback_shield_on_vee(layout, t, traced):
    x = nm(layout, 20.0)
    shield = net_at(traced, layout, x, nm(layout, t.track_y(SHIELD)))
    guard = net_at(traced, layout, x, nm(layout, t.track("VEE_HIGH")))
    assert shield is not None and shield.cluster_id == guard.cluster_id


def test_q_never_beside_q_n_inside(layout, outline, t, traced):
    l2n, layers = traced
    right = outline.width() - nm(layout, 0.2)
    q = net_at(traced, layout, right, nm(layout, t.track("T1")))
    q_n = net_at(traced, layout, right, nm(layout, t.track("T1_N")))
    window = nm(layout, t.keepout + 0.1 + t.track_width / 2)
    for metal, wire in (("Metal2", t.track_width), ("Metal3", 0.2)):
        gap = nm(layout, 2 * 0.21 + wire)
        first = l2n.shapes_of_net(q, layers[metal], True)
        second = l2n.shapes_of_net(q_n, layers[metal], True)
        runs = first.separation_check(second, gap, False, db.Metrics.Projection, None, None)
        for edges in runs.each():
            length = min(edges.first.length(), edges.second.length())
            if length < nm(layout, t.pitch) or edges.bbox().left >= outline.width() - window:
                continue
            pytest.fail(f"Q and Q_N neighbours on {metal} for {length * layout.dbu:g} um at {edges.bbox()}")


# hierarchy

def test_two_tails_and_two_followers(layout, top):
    counts = {}
    for instance in top.each_inst():
        counts[instance.cell.name] = counts.get(instance.cell.name, 0) + 1
    assert counts.get("zc_tailsource_nx2_w1p2_l1p12_units2") == 2
    assert counts.get("zc_emitterfollower_nx1_w0p9_l10p95") == 2
