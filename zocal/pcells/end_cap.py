import klayout.db as db

from zocal import frame, template
from zocal import layout as draw
from zocal.pcells import require

SIDES = ("left", "right")
GUARDS = ("VEE_LOW", "VEE_HIGH")


class EndCap(db.PCellDeclarationHelper):
    """The piece at either end of a slice row, with the outer tap column and the VEE guards ended on it."""

    def __init__(self):
        super().__init__()
        self.param("side", self.TypeString, "Row end (left or right)", default="left")

    def check_params(self, side):
        require(side in SIDES, f"end cap side must be left or right, not {side!r}")

    def produce_impl(self):
        self.check_params(self.side)
        draw_end_cap(self.cell, self.side)


def end_cap_width(t):
    """A keep-out on each side of the tap column, rounded up to the width step."""
    return t.width_for(2 * t.keepout + t.tap_column_width)


def column_x(t, side):
    if side == "left":
        return t.keepout
    return round(end_cap_width(t) - t.keepout - t.tap_column_width, 3)


def draw_end_cap(cell, side):
    t = template.load()
    paint = draw.Drawing(cell)
    width = end_cap_width(t)
    place = frame.kit_tap(paint)

    # rails and tap strip as in a slice
    frame.rails(paint, t, width)
    frame.tap_strip(t, width, place)

    # outer tap column between the rails
    top = round(t.height - frame.TAP_COLUMN_BOTTOM, 3)
    centre = frame.tap_column(paint, t, column_x(t, side), frame.TAP_COLUMN_BOTTOM, top, place)

    # guards from the inner edge end on the column
    frame.tie_guards(paint, t, centre)
    reach = draw.PAD / 2
    start, end = (centre - reach, width) if side == "left" else (0.0, centre + reach)
    for name in GUARDS:
        paint.hwire(t.track_layer, start, end, t.track(name), t.track_width)

    paint.rect("prBoundary", 0, 0, width, t.height, "boundary")
