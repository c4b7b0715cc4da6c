from pathlib import Path

import gdsfactory as gf
import klayout.db as db

from zocal import layout as draw
from zocal import frame, pcells, template

LANE = 0.2
TAP_COLUMN_BOTTOM = frame.TAP_COLUMN_BOTTOM


class Slice:
    """A slice on the template: rails, tap strip, track wires and edge pins, with the routines that
    connect devices to them. The height always comes from the template."""

    def __init__(self, name, width, template_path=template.SLICE_FILE):
        self.t = template.load(template_path)
        if name not in self.t.edges:
            raise template.TemplateError(f"{self.t.path}: no edges entry for {name}")
        self.name = name
        self.width = self.t.width_for(width)
        self.height = self.t.height
        self.component = gf.Component(name)
        self.cell = self.component.kdb_cell
        self.layout = self.cell.layout()
        self.paint = draw.Drawing(self.cell)
        self.edges = self.t.edges[name]
        self.wrapped = {}
        self.rails()
        self.tap_strip()
        self.pass_tracks()
        self.bias_tracks()

    # primitives

    def add(self, primitive, params, x, y, rotation=0):
        cell = pcells.variant(self.layout, primitive, params)
        if cell.name not in self.wrapped:
            kcl = self.component.kcl
            # a variant that an earlier slice of the same build wrapped is registered already, and cannot be again
            if cell.cell_index() in kcl.tkcells:
                self.wrapped[cell.name] = gf.Component(base=kcl[cell.cell_index()].base)
            else:
                self.wrapped[cell.name] = gf.Component(kcl=kcl, kdb_cell=cell)
        reference = self.component.add_ref(self.wrapped[cell.name])
        if rotation:
            reference.drotate(rotation)
        reference.dmove((x, y))
        return reference

    def place_tap(self, length, width, vertical, x, y):
        self.add("TapStrip", {"length": length, "width": width, "vertical": vertical}, x, y)

    # rails

    def rail_span(self, rail):
        return frame.rail_span(self.t, rail)

    def rails(self):
        frame.rails(self.paint, self.t, self.width)

    def tap_strip(self):
        frame.tap_strip(self.t, self.width, self.place_tap)

    def tap_column(self, x, bottom, top):
        """A vertical ptap1 strip from just above the VEE rail; its Metal1 joins the rail."""
        return frame.tap_column(self.paint, self.t, x, bottom, top, self.place_tap)

    def pair_tap(self, x, bottom, top, reach, rows):
        """A tap column beside a pair, with its pSD bridged out to the rings' pSD edges in reach (x0, x1)
        over rows (y0, y1), so that no pSD gap falls below pSD.b."""
        centre = self.tap_column(x, bottom, top)
        width = self.t.tap_column_width
        self.paint.rect("pSD", min(x - frame.TAP_PSD_OVERHANG, *reach), rows[0],
                        max(x + width + frame.TAP_PSD_OVERHANG, *reach), rows[1])
        return centre

    # tracks

    def wire(self, y, x1, x2):
        self.paint.hwire("Metal2", x1, x2, y, self.t.track_width)

    def pass_tracks(self):
        for group in ("data", "clock", "T1", "T2", "T3"):
            left, right = self.edges["left"][group], self.edges["right"][group]
            if left == "pass" and right == "pass":
                for y in (self.t.track(group), self.t.track(group + "_N")):
                    self.wire(y, 0, self.width)

    def bias_tracks(self):
        for name in ("VEE_LOW", "VEE_HIGH"):
            self.wire(self.t.track(name), 0, self.width)
        y = self.t.track("VBIAS")
        self.wire(y, 0, self.width)
        for x in (0.0, self.width - self.t.track_width):
            self.paint.pin("VBIAS", "Metal2", x, y - self.t.track_width / 2, x + self.t.track_width,
                           y + self.t.track_width / 2)

    def tie_guards(self, x):
        """Join both VEE guard tracks to a tap column's Metal1."""
        frame.tie_guards(self.paint, self.t, x)

    def edge_pin(self, pin, group, side, inner):
        """Bring a differential pair to the slice edge on its tracks, from inner x (P, N); returns the track ys."""
        ys = (self.t.track(group), self.t.track(group + "_N"))
        width = self.t.track_width
        for name, y, inner_x in zip((pin, pin + "_N"), ys, inner):
            if side == "left":
                self.wire(y, 0, inner_x)
                self.paint.pin(name, "Metal2", 0, y - width / 2, width, y + width / 2)
            else:
                self.wire(y, inner_x, self.width)
                self.paint.pin(name, "Metal2", self.width - width, y - width / 2, self.width, y + width / 2)
        return ys

    def through_pair(self, pin, group):
        """A pair that enters and leaves under the same pin name, tapped inside."""
        ys = (self.t.track(group), self.t.track(group + "_N"))
        width = self.t.track_width
        for name, y in zip((pin, pin + "_N"), ys):
            self.wire(y, 0, self.width)
            for x in (0.0, self.width - width):
                self.paint.pin(name, "Metal2", x, y - width / 2, x + width, y + width / 2)
        return ys

    # routing on Metal3 lanes

    def lane(self, x, y1, y2):
        """A Metal3 lane between two Via2 landings."""
        reach = draw.VIA_LANDING / 2
        self.paint.vwire("Metal3", x, min(y1, y2) - reach, max(y1, y2) + reach, LANE)
        for y in (y1, y2):
            self.paint.via("Metal2", "Metal3", x, y, None, None)

    def connect_to_rail(self, x, y, rail, metal="Metal1", width=0.4):
        """Run a vertical wire from a point to a rail on the named metal."""
        (m1_bottom, m1_top), (strap_bottom, strap_top) = self.rail_span(rail)
        bottom, top = (m1_bottom, m1_top) if metal == "Metal1" else (strap_bottom, strap_top)
        end = top - 0.1 if rail == "VEE" else bottom + 0.1
        self.paint.vwire(metal, x, min(y, end), max(y, end), width)

    # output

    def finish(self):
        draw.make_static(self.layout)
        self.paint.rect("prBoundary", 0, 0, self.width, self.height, "boundary")
        return self.component

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.add_cell(self.cell.cell_index())
        self.layout.write(str(path), options)
        return path
