import klayout.db as db
import pytest

from slice_checks import *
from zocal import pdk, template

NAME = "zc_buf_x1"
PINS = {
    "A": ("clock", {"left", "right"}), "A_N": ("clock_N", {"left", "right"}),
    "Y": ("T1", {"right"}), "Y_N": ("T1_N", {"right"}),
    "VBIAS": ("VBIAS", {"left", "right"}),
}
LANE_PITCH = 0.48
# Y and Y_N meet the neighbouring T1 tracks only over the stretch from the Y_N lane to the right edge
EDGE_STRETCH = 1.2
LOAD_TRACK = 20
# a follower's base lane and its emitter lane sit at the outer offset on opposite sides of the device
LOAD_TO_OUTPUT = 3.84
EPSILON = 1e-6


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return build_gds(NAME, tmp_path_factory)


# pins

def test_pin_names(labels):
    assert {name for name, _, _ in labels} == set(PINS) | set(RAILS)


# tracks at the edges

def metal2_at(layout, top, x, y):
    region = db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer("Metal2"))))
    return not region.interacting(db.Region(db.Box(nm(layout, x) - 1, nm(layout, y) - 1,
                                                   nm(layout, x) + 1, nm(layout, y) + 1))).is_empty()


@pytest.mark.parametrize("group", ["T1", "T1_N"])
def test_left_t1_ends(layout, top, t, group):
    assert not metal2_at(layout, top, 0.1, t.track(group))


@pytest.mark.parametrize("group", ["data", "data_N", "T2", "T2_N", "T3", "T3_N"])
def test_pass_tracks_reach_both_edges(layout, top, outline, t, group):
    width = outline.width() * layout.dbu
    assert metal2_at(layout, top, 0.1, t.track(group))
    assert metal2_at(layout, top, width - 0.1, t.track(group))


# outputs on neighbouring tracks and lanes

@pytest.fixture(scope="module")
def nets(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]
    layers = {name: l2n.make_layer(layout.layer(*pdk.layer(name)), name) for name in names}
    for name in names:
        l2n.connect(layers[name])
    for lower, upper in zip(names, names[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def net_wires(nets, layout, x, y):
    """Horizontal Metal2 boxes and vertical Metal3 boxes of the net through a Metal2 point, in um."""
    l2n, layers = nets
    net = l2n.probe_net(layers["Metal2"], db.DPoint(x, y))
    assert net is not None, f"no net on Metal2 at ({x}, {y})"
    found = {}
    for name in ("Metal2", "Metal3"):
        region = l2n.shapes_of_net(net, layers[name], True)
        found[name] = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]
    return net, found


def overlap(first, second):
    return min(first[1], second[1]) - max(first[0], second[0])


def neighbouring_runs(positive, negative, t):
    """Lengths over which the two nets run on neighbouring tracks or neighbouring lanes."""
    runs = []
    for p in positive["Metal2"]:
        for n in negative["Metal2"]:
            if abs(abs(p.center().y - n.center().y) - t.pitch) < EPSILON and p.height() <= t.track_width + EPSILON:
                runs.append(("track", overlap((p.left, p.right), (n.left, n.right)), max(p.left, n.left)))
    for p in positive["Metal3"]:
        for n in negative["Metal3"]:
            if abs(p.center().x - n.center().x) < LANE_PITCH + EPSILON:
                runs.append(("lane", overlap((p.bottom, p.top), (n.bottom, n.top)), None))
    return [run for run in runs if run[1] > EPSILON]


def test_outputs_apart(nets, layout, outline, t):
    width = outline.width() * layout.dbu
    y_net, y_wires = net_wires(nets, layout, width - 0.1, t.track("T1"))
    yn_net, yn_wires = net_wires(nets, layout, width - 0.1, t.track("T1_N"))
    assert y_net.cluster_id != yn_net.cluster_id
    runs = neighbouring_runs(y_wires, yn_wires, t)
    # the stretch at the edge pins is the one neighbouring run, and finding it shows that the trace sees runs
    assert len(runs) == 1
    kind, length, start = runs[0]
    assert kind == "track" and start >= width - EDGE_STRETCH, (kind, length, start)


def load_nodes(nets, layout, top, t):
    region = db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer("Metal2"))))
    track = t.track_y(LOAD_TRACK)
    band = db.Region(db.Box(0, nm(layout, track) - 1, top.bbox().right, nm(layout, track) + 1))
    pieces = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.interacting(band).merged().each()]
    assert len(pieces) == 2, pieces
    return [net_wires(nets, layout, piece.center().x, track) for piece in pieces]


def test_load_nodes_apart(nets, layout, top, t):
    (first, first_wires), (second, second_wires) = load_nodes(nets, layout, top, t)
    assert first.cluster_id != second.cluster_id
    assert neighbouring_runs(first_wires, second_wires, t) == []


def test_load_lanes_clear_of_outputs(nets, layout, top, outline, t):
    width = outline.width() * layout.dbu
    outputs = [net_wires(nets, layout, width - 0.1, t.track(group))[1] for group in ("T1", "T1_N")]
    side_by_side = []
    for _, load in load_nodes(nets, layout, top, t):
        for output in outputs:
            for load_lane in load["Metal3"]:
                for output_lane in output["Metal3"]:
                    if overlap((load_lane.bottom, load_lane.top), (output_lane.bottom, output_lane.top)) > EPSILON:
                        side_by_side.append(abs(load_lane.center().x - output_lane.center().x))
    assert side_by_side, "no load lane runs beside an output lane, so the trace sees nothing"
    assert min(side_by_side) >= LOAD_TO_OUTPUT - EPSILON, side_by_side


# hierarchy

def test_followers_from_the_case(layout):
    case = template.case(NAME, required={"follower.w": float, "follower.l": float})
    follower = case["follower"]
    names = [cell.name for cell in layout.each_cell() if cell.name.startswith("zc_emitterfollower_")]
    assert names == [f"zc_emitterfollower_nx1_w{follower['w']:g}_l{follower['l']:g}".replace(".", "p")]
