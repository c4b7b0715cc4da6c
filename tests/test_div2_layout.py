import klayout.db as db
import pytest
from conftest import run_build

from zocal import pdk, template
from zocal.checks import nets

NAME = "zc_div2_x1"
RAILS = ("VCC", "VEE")
# Metal2 text and Metal2 pin
METAL2_TEXT = [(10, 25), (10, 2)]
# each pin and the track groups it lands on at the left and right edge
PINS = {
    "CK": {"left": "T1", "right": "T2"},
    "TAP_IN": {"left": "T2", "right": "T3"},
    "Q": {"right": "T1"},
    "VBIAS": {"left": "VBIAS", "right": "VBIAS"},
}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    result = run_build(NAME, "--out", folder)
    assert result.returncode == 0, result.stderr
    path = folder / f"{NAME}.gds"
    assert path.is_file(), f"the build wrote no {path}"
    return path


@pytest.fixture(scope="module")
def layout(gds):
    loaded = db.Layout()
    loaded.read(str(gds))
    return loaded


@pytest.fixture(scope="module")
def top(layout):
    cell = layout.cell(NAME)
    assert cell is not None, f"no cell {NAME} in the GDS"
    return cell


@pytest.fixture(scope="module")
def t():
    return template.load()


@pytest.fixture(scope="module")
def traced(gds):
    l2n, layers, _ = nets.connectivity(gds, NAME)
    return l2n, layers


def nm(layout, value):
    return int(round(value / layout.dbu))


@pytest.fixture(scope="module")
def outline(layout, top):
    index = layout.find_layer(189, 4)
    assert index is not None, "no prBoundary (189/4) layer in the GDS"
    boxes = [shape.bbox() for shape in top.shapes(index).each()]
    assert len(boxes) == 1, f"{len(boxes)} boundary shapes in {NAME}"
    return boxes[0]


@pytest.fixture(scope="module")
def labels(layout, top):
    """Metal2 text labels of the top cell as (name, x, y) in dbu, from the text and pin purposes."""
    found = set()
    for number, datatype in METAL2_TEXT:
        index = layout.find_layer(number, datatype)
        if index is not None:
            found |= {(shape.text.string, shape.text.x, shape.text.y)
                      for shape in top.shapes(index).each() if shape.is_text()}
    assert found, f"no Metal2 text labels in {NAME}"
    return sorted(found)


def positions(labels, name):
    return [(x, y) for label, x, y in labels if label == name]


def net_at(traced, layout, x, y):
    l2n, layers = traced
    return l2n.probe_net(layers["Metal2"], db.DPoint(x * layout.dbu, y * layout.dbu))


# outline

def test_single_top_cell(layout):
    assert [cell.name for cell in layout.top_cells()] == [NAME]


def test_height(layout, outline, t):
    assert outline.bottom == 0
    assert outline.height() == nm(layout, t.height) == 41580


def test_width_on_step(layout, outline, t):
    assert outline.left == 0
    assert outline.width() > 0
    assert outline.width() % nm(layout, t.width_step) == 0


# pins

def test_labels_at_edges_or_rails(layout, outline, labels, t):
    edges = {nm(layout, 0.2), outline.width() - nm(layout, 0.2)}
    strap = nm(layout, t.strap_width)
    rail_band = {"VEE": (0, strap), "VCC": (outline.top - strap, outline.top)}
    for name, x, y in labels:
        if name in RAILS:
            assert rail_band[name][0] <= y <= rail_band[name][1], (name, x, y)
        else:
            assert x in edges, (name, x, y)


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

@pytest.mark.parametrize("name", ["npn13G2_nx1", "npn13G2_nx2"])
def test_hbt_placed_as_instance(layout, top, name):
    cell = layout.cell(name)
    assert cell is not None, f"no cell {name}"
    assert cell.cell_index() in top.called_cells()


def test_two_tails_and_two_followers(layout, top):
    counts = {}
    for instance in top.each_inst():
        counts[instance.cell.name] = counts.get(instance.cell.name, 0) + 1
    assert counts.get("zc_tailsource_nx2_w1p2_l1p12_units2") == 2
    assert counts.get("zc_emitterfollower_nx1_w0p9_l10p95") == 2


def test_plain_cell_names(layout):
    assert [cell.name for cell in layout.each_cell() if "$" in cell.name] == []
