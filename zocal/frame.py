from zocal import layout as draw

# tap columns start just above the VEE Metal1 rail
TAP_COLUMN_BOTTOM = 2.3
# Metal1 that joins a tap column to the VEE rail
COLUMN_METAL_INSET = 0.08
# pSD of the kit's ptap1 past its Activ
TAP_PSD_OVERHANG = 0.03
# a VEE drop overlaps a resistor's free head by this much
GROUND_HEAD_OVERLAP = 0.3
COLUMN_RAIL_OVERLAP = 0.1
COLUMN_TAP_OVERLAP = 0.3


def rail_span(t, rail):
    """Metal1 and strap y ranges of a rail."""
    strap = t.strap_width
    metal1 = t.metal1_width
    if rail == "VEE":
        return (0.0, metal1), (0.0, strap)
    return (t.height - metal1, t.height), (t.height - strap, t.height)


def rail_cuts(t, metal1, strap):
    metals = ["Metal1", *t.strap_layers]
    for lower, upper in zip(metals, metals[1:]):
        yield lower, upper, (metal1 if lower == "Metal1" else strap)


def rails(paint, t, width):
    """VEE and VCC across the full width, with their via arrays and Metal2 pins."""
    pitch = t.rail_via_pitch
    columns = [pitch / 2 + pitch * index for index in range(int(round(width / pitch)))]
    for rail in ("VEE", "VCC"):
        (m1_bottom, m1_top), (strap_bottom, strap_top) = rail_span(t, rail)
        paint.rect("Metal1", 0, m1_bottom, width, m1_top)
        for metal in t.strap_layers:
            paint.rect(metal, 0, strap_bottom, width, strap_top)
        for lower, upper, (bottom, top) in rail_cuts(t, (m1_bottom, m1_top), (strap_bottom, strap_top)):
            rows = t.rail_via_rows
            step = (top - bottom) / rows
            for row in range(rows):
                y = round(bottom + step * (row + 0.5), 3)
                for x in columns:
                    paint.via(lower, upper, x, y, None, None)
        y = (strap_bottom + strap_top) / 2
        paint.pin(rail, "Metal2", 0, strap_bottom, width, strap_top, at=(width / 2, y))


def tap_strip(t, width, place):
    """The ptap1 strip under VEE; place(length, width, vertical, x, y) draws a strip."""
    inset = t.tap_inset
    length = round(width - 2 * inset, 3)
    y = t.tap_centre - t.tap_width / 2
    place(length, t.tap_width, False, inset, y)


def tap_column(paint, t, x, bottom, top, place):
    """A vertical ptap1 strip from just above the VEE rail, its Metal1 joined to the rail; returns its centre x."""
    length = round(top - bottom, 3)
    width = t.tap_column_width
    place(length, width, True, x, bottom)
    metal1_top = t.metal1_width
    paint.rect("Metal1", x + COLUMN_METAL_INSET, metal1_top - COLUMN_RAIL_OVERLAP,
               x + width - COLUMN_METAL_INSET, bottom + COLUMN_TAP_OVERLAP)
    return x + width / 2


def tie_guards(paint, t, x):
    """Join both VEE guard tracks to a tap column's Metal1."""
    for name in ("VEE_LOW", "VEE_HIGH"):
        paint.via("Metal1", "Metal2", x, t.track(name), (draw.PAD, draw.PAD), None)


def kit_tap(paint):
    """A strip placer that draws the kit's ptap1 directly into the painted cell."""

    def place(length, width, vertical, x, y):
        if vertical:
            device = draw.ptap(paint.layout, width, length)
        else:
            device = draw.ptap(paint.layout, length, width)
        paint.place(device, x, y)

    return place
