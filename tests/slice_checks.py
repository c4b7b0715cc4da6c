import klayout.db as db
import pytest

from conftest import run_build
from zocal import template

RAILS = ("VCC", "VEE")
HBTS = ("npn13G2_nx1", "npn13G2_nx2")
# Metal2 text and Metal2 pin
METAL2_TEXT = [(10, 25), (10, 2)]
PR_BOUNDARY = (189, 4)
SLICE_HEIGHT_NM = 41580
LABEL_INSET = 0.2
TRACK_ORIGIN = 0.42
TRACK_PITCH = 0.84

# signal pins of the latch and the flip-flop: track group and the edges they reach
LATCH_PINS = {
    "D": ("data", {"left"}), "D_N": ("data_N", {"left"}),
    "Q": ("data", {"right"}), "Q_N": ("data_N", {"right"}),
    "CK": ("clock", {"left", "right"}), "CK_N": ("clock_N", {"left", "right"}),
    "VBIAS": ("VBIAS", {"left", "right"}),
}

# a cell module takes these with a star import and supplies its own gds fixture, NAME and PINS
__all__ = [
    "RAILS", "LATCH_PINS", "nm", "positions", "build_gds", "pytest_generate_tests",
    "layout", "top", "t", "outline", "labels",
    "test_single_top_cell", "test_height", "test_rails_span_the_height", "test_width_on_step",
    "test_labels_at_edges_or_rails", "test_signal_labels_on_tracks", "test_pin_sides", "test_rail_labels",
    "test_pins_on_template_tracks", "test_hbt_cell_present", "test_hbt_placed_as_instance",
    "test_plain_cell_names",
]


def nm(layout, value):
    return int(round(value / layout.dbu))


def positions(labels, name):
    return [(x, y) for label, x, y in labels if label == name]


def build_gds(name, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    result = run_build(name, "--out", folder)
    assert result.returncode == 0, result.stderr
    path = folder / f"{name}.gds"
    assert path.is_file(), f"the build wrote no {path}"
    return path


def pytest_generate_tests(metafunc):
    if metafunc.function is test_pin_sides:
        metafunc.parametrize("name, sides", [(name, sides) for name, (_, sides) in metafunc.module.PINS.items()])
    elif metafunc.function is test_pins_on_template_tracks:
        metafunc.parametrize("name, track", [(name, track) for name, (track, _) in metafunc.module.PINS.items()])


# loaded cell

@pytest.fixture(scope="module")
def layout(gds):
    loaded = db.Layout()
    loaded.read(str(gds))
    return loaded


@pytest.fixture(scope="module")
def top(request, layout):
    name = request.module.NAME
    cell = layout.cell(name)
    assert cell is not None, f"no cell {name} in the GDS"
    return cell


@pytest.fixture(scope="module")
def t():
    return template.load()


@pytest.fixture(scope="module")
def outline(layout, top):
    index = layout.find_layer(*PR_BOUNDARY)
    assert index is not None, "no prBoundary (189/4) layer in the GDS"
    boxes = [shape.bbox() for shape in top.shapes(index).each()]
    assert len(boxes) == 1, f"{len(boxes)} boundary shapes in {top.name}"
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
    assert found, f"no Metal2 text labels in {top.name}"
    return sorted(found)


# outline

def test_single_top_cell(layout, top):
    assert [cell.name for cell in layout.top_cells()] == [top.name]


def test_height(layout, outline, t):
    assert outline.bottom == 0
    assert outline.height() == nm(layout, t.height) == SLICE_HEIGHT_NM


def test_rails_span_the_height(layout, top, t):
    assert top.bbox().bottom == 0
    assert top.bbox().top == nm(layout, t.height)


def test_width_on_step(layout, outline, t):
    assert outline.left == 0
    assert outline.width() > 0
    assert outline.width() % nm(layout, t.width_step) == 0


# pins

def test_labels_at_edges_or_rails(layout, outline, labels, t):
    edges = {nm(layout, LABEL_INSET), outline.width() - nm(layout, LABEL_INSET)}
    strap = nm(layout, t.strap_width)
    rail_band = {"VEE": (0, strap), "VCC": (outline.top - strap, outline.top)}
    for name, x, y in labels:
        if name in RAILS:
            assert rail_band[name][0] <= y <= rail_band[name][1], (name, x, y)
            assert 0 <= x <= outline.width(), (name, x, y)
        else:
            assert x in edges, (name, x, y)


def test_signal_labels_on_tracks(layout, labels, t):
    assert (t.first_centre, t.pitch) == (TRACK_ORIGIN, TRACK_PITCH)
    for name, x, y in labels:
        if name not in RAILS:
            assert (y - nm(layout, TRACK_ORIGIN)) % nm(layout, TRACK_PITCH) == 0, (name, x, y)


def test_pin_sides(layout, outline, labels, name, sides):
    side = {nm(layout, LABEL_INSET): "left", outline.width() - nm(layout, LABEL_INSET): "right"}
    found = positions(labels, name)
    assert sorted(side.get(x, x) for x, _ in found) == sorted(sides)


@pytest.mark.parametrize("name", RAILS)
def test_rail_labels(labels, name):
    assert len(positions(labels, name)) == 1


def test_pins_on_template_tracks(layout, labels, t, name, track):
    found = positions(labels, name)
    assert found
    assert {y for _, y in found} == {nm(layout, t.track(track))}


# hierarchy

@pytest.mark.parametrize("name", HBTS)
def test_hbt_cell_present(layout, name):
    cell = layout.cell(name)
    assert cell is not None, f"no cell {name}"
    assert not cell.is_empty()


@pytest.mark.parametrize("name", HBTS)
def test_hbt_placed_as_instance(layout, top, name):
    cell = layout.cell(name)
    assert cell is not None, f"no cell {name}"
    assert cell.parent_cells() > 0
    assert cell.cell_index() in top.called_cells()


def test_plain_cell_names(layout):
    assert [cell.name for cell in layout.each_cell() if "$" in cell.name] == []
