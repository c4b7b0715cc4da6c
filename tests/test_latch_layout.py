import klayout.db as db
import pytest

from zocal import template
from zocal.cells.latch_core import CoreError, EdgeData, LatchCore
from zocal.checks import coupling

NAME = "zc_latch_x1"
RAILS = ("VCC", "VEE")
# Metal2 text and Metal2 pin
METAL2_TEXT = [(10, 25), (10, 2)]


@pytest.fixture(scope="module")
def layout(latch_gds):
    loaded = db.Layout()
    loaded.read(str(latch_gds))
    return loaded


@pytest.fixture(scope="module")
def top(layout):
    cell = layout.cell(NAME)
    assert cell is not None, f"no cell {NAME} in the GDS"
    return cell


@pytest.fixture(scope="module")
def t():
    return template.load()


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


# outline

def test_single_top_cell(layout):
    assert [cell.name for cell in layout.top_cells()] == [NAME]


def test_height(layout, outline, t):
    assert outline.bottom == 0
    assert outline.height() == nm(layout, t.height) == 41580


def test_rails_span_the_height(layout, top, t):
    assert top.bbox().bottom == 0
    assert top.bbox().top == nm(layout, t.height)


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
            assert 0 <= x <= outline.width(), (name, x, y)
        else:
            assert x in edges, (name, x, y)


def test_signal_labels_on_tracks(layout, labels):
    for name, x, y in labels:
        if name not in RAILS:
            assert (y - nm(layout, 0.42)) % nm(layout, 0.84) == 0, (name, x, y)


@pytest.mark.parametrize("name, sides", [
    ("D", {"left"}), ("D_N", {"left"}),
    ("Q", {"right"}), ("Q_N", {"right"}),
    ("CK", {"left", "right"}), ("CK_N", {"left", "right"}),
    ("VBIAS", {"left", "right"}),
])
def test_pin_sides(layout, outline, labels, name, sides):
    side = {nm(layout, 0.2): "left", outline.width() - nm(layout, 0.2): "right"}
    found = positions(labels, name)
    assert sorted(side.get(x, x) for x, _ in found) == sorted(sides)


@pytest.mark.parametrize("name", RAILS)
def test_rail_labels(labels, name):
    assert len(positions(labels, name)) == 1


@pytest.mark.parametrize("name, track", [
    ("D", "data"), ("D_N", "data_N"),
    ("Q", "data"), ("Q_N", "data_N"),
    ("CK", "clock"), ("CK_N", "clock_N"),
    ("VBIAS", "VBIAS"),
])
def test_pins_on_template_tracks(layout, labels, t, name, track):
    found = positions(labels, name)
    assert found
    assert {y for _, y in found} == {nm(layout, t.track(track))}


# hierarchy

@pytest.mark.parametrize("name", ["npn13G2_nx1", "npn13G2_nx2"])
def test_hbt_cell_present(layout, name):
    cell = layout.cell(name)
    assert cell is not None, f"no cell {name}"
    assert not cell.is_empty()


@pytest.mark.parametrize("name", ["npn13G2_nx1", "npn13G2_nx2"])
def test_hbt_placed_as_instance(layout, top, name):
    cell = layout.cell(name)
    assert cell is not None, f"no cell {name}"
    assert cell.parent_cells() > 0
    assert cell.cell_index() in top.called_cells()


def test_tail_holds_nx2(layout):
    tails = [cell for cell in layout.each_cell() if cell.name.startswith("zc_tailsource_")]
    assert [cell.name for cell in tails] == ["zc_tailsource_nx2_w1p2_l1p12_units2"]
    children = {layout.cell(index).name for index in tails[0].each_child_cell()}
    assert "npn13G2_nx2" in children


def test_load_named_with_its_device(layout):
    assert layout.cell("zc_loadpair_devicerppd_w1p2_l1p12_spacing5p8") is not None


def test_plain_cell_names(layout):
    assert [cell.name for cell in layout.each_cell() if "$" in cell.name] == []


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
