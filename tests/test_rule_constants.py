import re

import klayout.db as db
import pytest

from zocal import layout as draw
from zocal import pcells, pdk, template


@pytest.fixture
def layout():
    fresh = db.Layout()
    fresh.dbu = 0.001
    return fresh


def region(cell, name, purpose="drawing"):
    layout = cell.layout()
    index = layout.find_layer(*pdk.layer(name, purpose))
    assert index is not None, f"{cell.name} has no {name}.{purpose}"
    return db.Region(cell.begin_shapes_rec(index))


def bounds(cell, name, purpose="drawing"):
    box = region(cell, name, purpose).bbox().to_dtype(cell.layout().dbu)
    return box.left, box.bottom, box.right, box.top


def pins(cell, name):
    dbu = cell.layout().dbu
    boxes = [polygon.bbox().to_dtype(dbu) for polygon in region(cell, name, "pin").each()]
    return sorted(boxes, key=lambda box: box.bottom)


# npn13G2 outline, drawn by the kit

@pytest.mark.parametrize("nx", [1, 2])
def test_npn_outline(layout, nx):
    cell = draw.npn(layout, nx)
    extra = (nx - 1) * pcells.EMITTER_PITCH
    outline = {
        "Activ": (-pcells.RING_HALF_X, pcells.RING_BOTTOM, pcells.RING_HALF_X + extra, pcells.RING_TOP),
        "pSD": (-pcells.PSD_HALF_X, pcells.PSD_BOTTOM, pcells.PSD_HALF_X + extra, pcells.PSD_TOP),
        "TRANS": (-pcells.TRANS_HALF_X, pcells.TRANS_BOTTOM, pcells.TRANS_HALF_X + extra, pcells.TRANS_TOP),
    }
    for name, expected in outline.items():
        assert bounds(cell, name) == pytest.approx(expected, abs=1e-9), name
    assert bounds(cell, "Activ")[2] - bounds(cell, "Activ")[0] == pytest.approx(pcells.ring_width(nx), abs=1e-9)


@pytest.mark.parametrize("nx", [1, 2])
def test_npn_ring_bar(layout, nx):
    cell = draw.npn(layout, nx)
    across = db.Region(db.DBox(-10, -0.01, 10, 0.01).to_itype(layout.dbu))
    pieces = sorted((region(cell, "Activ") & across).merged().each(), key=lambda polygon: polygon.bbox().left)
    left, right = pieces[0].bbox().to_dtype(layout.dbu), pieces[-1].bbox().to_dtype(layout.dbu)
    assert left.width() == pytest.approx(pcells.RING_BAR, abs=1e-9)
    assert right.width() == pytest.approx(pcells.RING_BAR, abs=1e-9)


@pytest.mark.parametrize("nx", [1, 2])
def test_npn_pins(layout, nx):
    cell = draw.npn(layout, nx)
    emitter = pins(cell, "Metal2")
    assert len(emitter) == 1
    assert (emitter[0].bottom, emitter[0].top) == pytest.approx(pcells.EMITTER_HALF_Y, abs=1e-9)
    base, collector = pins(cell, "Metal1")
    assert base.center().y == pytest.approx(pcells.BASE_Y, abs=1e-9)
    assert base.left == pytest.approx(pcells.BASE_PIN_LEFT, abs=1e-9)
    # a Via1 at COLLECTOR_Y lies inside the collector pin with its V1.c enclosure
    reach = draw.VIA_SIZE / 2 + pdk.rule("V1_c")
    assert collector.bottom <= pcells.COLLECTOR_Y - reach + 1e-9
    assert collector.top >= pcells.COLLECTOR_Y + reach - 1e-9
    if nx == 1:
        assert collector.center().y == pytest.approx(pcells.COLLECTOR_Y, abs=1e-9)
        assert collector.bottom == pytest.approx(pcells.COLLECTOR_PIN_BOTTOM, abs=1e-9)


def test_emitter_pitch(layout):
    one, two = draw.npn(layout, 1), draw.npn(layout, 2)
    assert bounds(two, "TRANS")[2] - bounds(one, "TRANS")[2] == pytest.approx(pcells.EMITTER_PITCH, abs=1e-9)
    assert pins(two, "Metal2")[0].right - pins(one, "Metal2")[0].right == pytest.approx(pcells.EMITTER_PITCH, abs=1e-9)


def test_tail_riser_clears_the_base_pin():
    assert pcells.TAIL_RISER_TO_BASE_PIN >= pdk.rule("M1_b")
    assert pcells.TAIL_RISER_RIGHT == pytest.approx(pcells.BASE_PIN_LEFT - pcells.TAIL_RISER_TO_BASE_PIN)


# rppd heads and blocks, drawn by the kit

@pytest.mark.parametrize("w, l", [(1.2, 1.12), (0.5, 4.0), (2.4, 0.5)])
def test_rppd_heads(layout, w, l):
    cell = draw.rppd(layout, w, l)
    assert bounds(cell, "GatPoly") == pytest.approx((0, -pcells.RPPD_HEAD, w, l + pcells.RPPD_HEAD), abs=1e-9)
    assert pcells.rppd_length(w, l) == pytest.approx(l + 2 * pcells.RPPD_HEAD)
    lower, upper = pins(cell, "Metal1")
    inset = pcells.RPPD_HEAD_METAL_INSET
    for head, outer in ((lower, lower.bottom), (upper, upper.top)):
        assert head.height() == pytest.approx(pcells.RPPD_HEAD_METAL, abs=1e-9)
        assert (head.left, head.right) == pytest.approx((inset, w - inset), abs=1e-9)
    assert (lower.bottom, upper.top) == pytest.approx((-pcells.RPPD_HEAD, l + pcells.RPPD_HEAD), abs=1e-9)


@pytest.mark.parametrize("w, l", [(1.2, 1.12), (2.4, 0.5)])
def test_rppd_block_overhang(layout, w, l):
    cell = draw.rppd(layout, w, l)
    overhang = pcells.block_overhang()
    assert overhang == pdk.rule("Sal_c")
    assert bounds(cell, "SalBlock") == pytest.approx((-overhang, 0, w + overhang, l), abs=1e-9)
    left, _, right, _ = bounds(cell, "EXTBlock")
    assert (left, right) == pytest.approx((-overhang, w + overhang), abs=1e-9)


@pytest.mark.parametrize("device, head, w, l", [("rppd", pcells.RPPD_HEAD, 1.2, 1.12), ("rsil", pcells.RSIL_HEAD, 0.5, 0.5)])
def test_head_block_end(layout, device, head, w, l):
    cell = getattr(draw, device)(layout, w, l)
    assert bounds(cell, "GatPoly")[1::2] == pytest.approx((-head, l + head), abs=1e-9)
    assert bounds(cell, "EXTBlock")[1::2] == pytest.approx((-head - pcells.HEAD_BLOCK_END,
                                                            l + head + pcells.HEAD_BLOCK_END), abs=1e-9)


# named rule values against the kit

def test_via_values():
    assert draw.VIA_SIZE == pdk.rule("V1_a") == pdk.rule("Vn_a")
    assert draw.VIA_ENDCAP == pdk.rule("V1_c1") == pdk.rule("Vn_c1") == pdk.rule("Mn_c1")
    assert draw.PAD >= draw.VIA_LANDING
    assert draw.PAD * draw.PAD >= pdk.rule("Mn_d")


def test_template_values():
    assert template.GRID == pdk.rule("grid")
    assert template.METAL_SPACE == pdk.rule("Mn_b")


def test_core_row_is_the_kit_core_site():
    lef = pdk.kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    assert lef.is_file(), f"no {lef}"
    site = re.search(r"^SITE\s+CoreSite\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef.read_text(), re.S | re.M)
    assert site, f"{lef} defines no CoreSite size"
    assert float(site.group(2)) == template.CORE_ROW
    assert float(site.group(1)) == template.load().width_step


def test_npn_salblock_space_from_the_rule_deck():
    deck = pdk.kit_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
    assert deck.is_file(), f"no {deck}"
    rule = re.search(r'output\("npnG2\.d2", "[^"]*= ([\d.]+)"\)', deck.read_text())
    assert rule, f"{deck} states no npnG2.d2"
    assert float(rule.group(1)) == pcells.NPNG2_D2_SPACE
