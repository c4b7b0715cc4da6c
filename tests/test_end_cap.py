import klayout.db as db
import pytest

from zocal import frame, pcells, pdk, template
from zocal import layout as draw
from zocal.checks import nets
from zocal.pcells.end_cap import EndCap, column_x, end_cap_width

POLYGONS = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths


@pytest.fixture
def layout():
    fresh = db.Layout()
    fresh.dbu = 0.001
    return fresh


def end_cap(layout, side):
    return pcells.variant(layout, "EndCap", {"side": side})


def region(cell, name, purpose="drawing"):
    layout = cell.layout()
    index = layout.find_layer(*pdk.layer(name, purpose))
    if index is None:
        return db.Region()
    shapes = db.RecursiveShapeIterator(layout, cell, index)
    shapes.shape_flags = POLYGONS
    return db.Region(shapes).merged()


def labels(cell, metal):
    index = cell.layout().find_layer(*pdk.layer(metal, "pin"))
    return sorted((shape.text_string, round(shape.dtext.x, 3), round(shape.dtext.y, 3))
                  for shape in cell.shapes(index).each() if shape.is_text())


# parameters

@pytest.mark.parametrize("side", ["left", "right"])
def test_side_accepted(side):
    EndCap().check_params(side)


@pytest.mark.parametrize("side", ["middle", "Left", "", "leftright"])
def test_side_rejected(side):
    with pytest.raises(pcells.ParameterError, match="end cap side must be left or right"):
        EndCap().check_params(side)


def test_variant_names(layout):
    assert end_cap(layout, "left").name == "zc_endcap_sideleft"
    assert end_cap(layout, "right").name == "zc_endcap_sideright"
    assert [cell.name for cell in layout.each_cell() if cell.is_proxy() or "$" in cell.name] == []


# outline on the template grid

@pytest.mark.parametrize("side", ["left", "right"])
def test_outline_on_the_template(layout, side):
    t = template.load()
    cell = end_cap(layout, side)
    width = end_cap_width(t)
    assert width == pytest.approx(2.4)
    steps = width / t.width_step
    assert steps == pytest.approx(round(steps))
    assert cell.dbbox() == db.DBox(0, 0, width, t.height)
    boundary = region(cell, "prBoundary", "boundary")
    assert boundary.count() == 1 and boundary.bbox() == cell.bbox()


def test_width_rounds_up_to_the_step():
    t = template.load()
    # 0.72 + 0.78 + 0.72 is 2.22 um of content
    assert end_cap_width(t) == pytest.approx(t.width_for(2.22)) == pytest.approx(2.4)


# rails as in a slice

@pytest.mark.parametrize("side", ["left", "right"])
def test_rails_match_the_slice(layout, side):
    t = template.load()
    cell = end_cap(layout, side)
    width = end_cap_width(t)
    metal1 = region(cell, "Metal1")
    for rail in ("VEE", "VCC"):
        (bottom, top), (strap_bottom, strap_top) = frame.rail_span(t, rail)
        band = db.Region(draw.box(0, bottom, width, top))
        assert (band - metal1).is_empty()
        for metal in t.strap_layers:
            strap = db.Region(draw.box(0, strap_bottom, width, strap_top))
            assert (strap - region(cell, metal)).is_empty(), f"{rail} strap on {metal}"
    # rows of cuts at the rail via pitch, five columns across 2.4 um
    for cut in ("Via1", "Via2", "Via3", "Via4"):
        cuts = region(cell, cut).count()
        assert cuts == 2 * t.rail_via_rows * 5 + (2 if cut == "Via1" else 0)
    middle = width / 2
    assert labels(cell, "Metal2") == [("VCC", middle, round(t.height - t.strap_width / 2, 3)),
                                      ("VEE", middle, t.strap_width / 2)]


# taps and guards

@pytest.mark.parametrize("side", ["left", "right"])
def test_tap_column_at_the_outer_side(layout, side):
    t = template.load()
    cell = end_cap(layout, side)
    x = column_x(t, side)
    assert x == pytest.approx(t.keepout if side == "left" else 2.4 - t.keepout - t.tap_column_width)
    children = {layout.cell(index).name for index in cell.each_child_cell()}
    assert children == {"ptap1_w2p02_l1", "ptap1_w0p78_l36p98"}


@pytest.mark.parametrize("side, inner", [("left", 2.3), ("right", 0.1)])
def test_guards_end_on_vee(layout, side, inner, tmp_path):
    t = template.load()
    cell = end_cap(layout, side)
    path = tmp_path / f"{cell.name}.gds"
    layout.write(str(path))
    joined = [("VEE", "Metal2", inner, t.track(name)) for name in ("VEE_LOW", "VEE_HIGH")]
    assert nets.check(path, cell.name, joined) == []


def test_guard_cut_off_the_column_fails(layout, tmp_path):
    t = template.load()
    cell = end_cap(layout, "left")
    # a 0.5 um gap in the upper guard, between the column and the inner edge
    cut = db.Region(draw.box(1.7, t.track("VEE_HIGH") - 0.3, 2.2, t.track("VEE_HIGH") + 0.3))
    metal2 = layout.layer(*pdk.layer("Metal2"))
    remaining = region(cell, "Metal2") - cut
    cell.shapes(metal2).clear()
    cell.shapes(metal2).insert(remaining)
    path = tmp_path / "cut.gds"
    layout.write(str(path))
    joined = [("VEE", "Metal2", 2.3, t.track("VEE_HIGH"))]
    faults = nets.check(path, cell.name, joined)
    assert faults and "not on VEE" in faults[0]


def test_left_and_right_mirror_each_other(layout):
    left, right = end_cap(layout, "left"), end_cap(layout, "right")
    mirror = db.Trans(db.Trans.M90, left.bbox().width(), 0)
    compared = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = [db.RecursiveShapeIterator(layout, cell, index) for cell in (left, right)]
        for item in shapes:
            item.shape_flags = POLYGONS
        first, second = (db.Region(item).merged() for item in shapes)
        assert (first.transformed(mirror) ^ second).is_empty(), f"layer {info}"
        compared += not first.is_empty()
    assert compared >= 10
    assert labels(left, "Metal2") == labels(right, "Metal2")


def test_mirror_test_sees_a_moved_column(layout):
    left, right = end_cap(layout, "left"), end_cap(layout, "right")
    mirror = db.Trans(db.Trans.M90, left.bbox().width(), 0)
    # the right cap's column drawn one 5 nm step inward
    shifted = region(right, "Activ").moved(-5, 0)
    assert not (region(left, "Activ").transformed(mirror) ^ shifted).is_empty()


# abutment beside a slice

def edge_spans(metal, x, inside):
    """y ranges of the metal crossing a thin band just inside an edge at x; inside is +1 or -1."""
    band = db.Region(draw.box(x, 0, x + inside * 0.002, 100.0))
    return sorted((round(item.bbox().bottom * pdk.DBU, 3), round(item.bbox().top * pdk.DBU, 3))
                  for item in (metal & band).merged().each())


def test_caps_meet_the_latch_edge_on_rails_and_guards(latch_gds):
    t = template.load()
    layout = db.Layout()
    layout.read(str(latch_gds))
    latch = layout.cell("zc_latch_x1")
    latch_width = latch.dbbox().width()
    latch_metal = region(latch, "Metal2")
    half = t.track_width / 2
    guards = [(round(t.track(name) - half, 3), round(t.track(name) + half, 3)) for name in ("VEE_LOW", "VEE_HIGH")]
    straps = [(0.0, t.strap_width), (round(t.height - t.strap_width, 3), t.height)]
    for side, edge, inward in (("left", 0.0, 1), ("right", latch_width, -1)):
        cap = end_cap(layout, side)
        shift = -end_cap_width(t) if side == "left" else latch_width
        cap_metal = region(cap, "Metal2").moved(draw.um(shift), 0)
        cap_spans = edge_spans(cap_metal, edge, -inward)
        assert cap_spans == sorted(straps + guards)
        # each wire of the cap meets a latch wire of the same height across the edge
        assert set(cap_spans) <= set(edge_spans(latch_metal, edge, inward))
