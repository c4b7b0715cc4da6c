from dataclasses import dataclass

from zocal import layout as draw
from zocal import pdk
from zocal.pcells import require

# The gate bar's contacts sit this far below the Activ, so that the bar's Metal1 clears the source and drain
# strips by more than M1.b and the contacts clear the Activ by more than Cnt.e.
GATE_CONTACT_TO_ACTIV = 0.285
# GatPoly of the gate bar below its contacts, a little over Cnt.d
GATE_BAR_MARGIN = 0.105
# Metal1 that holds an output drain's Via1, on a strip narrower than the via
DRAIN_PAD = (0.29, draw.PAD)
DRAIN_BUS_WIDTH = 0.4
# the NWell tie between the two devices, 1 um wide for NBL.a
TIE_GAP = 0.5
TIE_WIDTH = 1.0
# the tie's Metal1 rise overlaps the tie's own Metal1
TIE_OVERLAP = 0.1


@dataclass(frozen=True)
class Mirror:
    """Where the pair landed, in the cell's um."""
    well: tuple
    gate_y: float
    drains_out: tuple


def outline(device, name):
    """Bounding box of everything a cell draws on one layer."""
    layout = device.layout()
    box = device.dbbox_per_layer(layout.layer(*pdk.layer(name)))
    require(not box.empty(), f"{device.name} draws no {name}")
    return box


def _boxes(device, name):
    layout = device.layout()
    index = layout.layer(*pdk.layer(name))
    return sorted((shape.dbbox() for shape in device.shapes(index).each() if not shape.is_text()),
                  key=lambda box: box.left)


def strips(device):
    """Source and drain Metal1 strips of the kit's PMOS, left to right; the even ones are sources."""
    found = [box for box in _boxes(device, "Metal1") if box.height() > box.width()]
    require(len(found) >= 3 and len(found) % 2, f"{device.name} has no source-drain-source strips")
    return found


def fingers(device):
    found = [box for box in _boxes(device, "GatPoly") if box.height() > box.width()]
    require(found, f"{device.name} has no gate fingers")
    return found


def well_width(layout, w, l, ng):
    """Width of the pair's NWell, tie included."""
    device = draw.pmos_hv(layout, w, l, ng)
    active, well = outline(device, "Activ"), outline(device, "NWell")
    return round(2 * active.width() + 2 * TIE_GAP + TIE_WIDTH + 2 * (active.left - well.left), 6)


def edge_height(layout, w, l, ng):
    """Height over the NWell's lower edge of the middle of the band from the gate bar's Metal1 to the Activ, where
    the strips end."""
    device = draw.pmos_hv(layout, w, l, ng)
    active, well = outline(device, "Activ"), outline(device, "NWell")
    activ = active.bottom - well.bottom
    bar = activ - GATE_CONTACT_TO_ACTIV - pdk.rule("Cnt_a") - pdk.rule("M1_c1")
    return round((activ + bar) / 2, 6)


def draw_mirror(paint, x, y, w, l, ng, supply_y, drain_y):
    """Two hv PMOS side by side with an ntap1 between them, in one NWell and one ThickGateOx region whose lower
    left corner is x, y. A GatPoly bar under the fingers joins the gates, and its Metal1 takes the first device's
    drains, which makes that device the diode. The sources and the tie rise on Metal1 to supply_y, and the
    second device's drains meet on a Metal2 bus at drain_y."""
    layout = paint.layout
    device = draw.pmos_hv(layout, w, l, ng)
    active, well = outline(device, "Activ"), outline(device, "NWell")
    first = round(x - well.left, 3)
    bottom = round(y - well.bottom, 3)
    top = bottom + active.height()
    tie_x = round(first + active.right + TIE_GAP, 3)
    second = round(tie_x + TIE_WIDTH + TIE_GAP, 3)
    tie = draw.ntap(layout, TIE_WIDTH, active.height())
    for origin in (first, second):
        paint.place(device, origin, bottom)
    paint.place(tie, tie_x, bottom)

    # one NWell and one ThickGateOx over both devices and the tie
    box = (x, y, second + well.right, bottom + well.top)
    for name in ("NWell", "ThickGateOx"):
        paint.rect(name, *box)

    # gate bar, a contact under every finger
    poly = [(origin + item.left, origin + item.right) for origin in (first, second) for item in fingers(device)]
    contact = pdk.rule("Cnt_a")
    contact_top = bottom - GATE_CONTACT_TO_ACTIV
    contact_bottom = contact_top - contact
    finger_bottom = bottom + min(item.bottom for item in fingers(device))
    paint.rect("GatPoly", poly[0][0], contact_bottom - GATE_BAR_MARGIN, poly[-1][1], finger_bottom)
    for left, right in poly:
        middle = (left + right) / 2
        paint.rect("Cont", middle - contact / 2, contact_bottom, middle + contact / 2, contact_top)
    endcap = pdk.rule("M1_c1")
    gate = (contact_bottom - endcap, contact_top + endcap)
    paint.rect("Metal1", poly[0][0], gate[0], poly[-1][1], gate[1])

    # the first device's drains into the gate bar, every source and the tie up to the supply
    found = strips(device)
    for index, item in enumerate(found):
        if index % 2:
            paint.rect("Metal1", first + item.left, gate[0], first + item.right, bottom)
        else:
            for origin in (first, second):
                paint.rect("Metal1", origin + item.left, top, origin + item.right, supply_y)
    tie_metal = outline(tie, "Metal1")
    paint.rect("Metal1", tie_x + tie_metal.left, bottom + tie_metal.top - TIE_OVERLAP, tie_x + tie_metal.right,
               supply_y)

    # the second device's drains on a Metal2 bus
    drains = [second + item.center().x for index, item in enumerate(found) if index % 2]
    for middle in drains:
        paint.via("Metal1", "Metal2", middle, drain_y, DRAIN_PAD, None)
    paint.hwire("Metal2", drains[0] - draw.PAD / 2, drains[-1] + draw.PAD / 2, drain_y, DRAIN_BUS_WIDTH)

    return Mirror(well=box, gate_y=sum(gate) / 2, drains_out=tuple(drains))
