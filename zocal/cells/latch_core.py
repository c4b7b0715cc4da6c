from dataclasses import dataclass

from zocal import pdk, template
from zocal.frame import GROUND_HEAD_OVERLAP
from zocal.layout import VIA_LANDING
from zocal.pcells import (BASE_Y, COLLECTOR_PIN_BOTTOM, COLLECTOR_Y, EMITTER_PITCH, NPNG2_D2_SPACE, PSD_BOTTOM,
                          PSD_HALF_X, PSD_TOP, RING_HALF_X, RING_TOP, RPPD_HEAD, RPPD_HEAD_METAL, STRAP_WIDTH,
                          TRANS_TOP, block_overhang, tail_ground_head)
from zocal.slice import TAP_COLUMN_BOTTOM

# Metal3 lane offsets from a device centre, and the Via1 offset on a base or collector pin
LANE_NEAR = 0.96
LANE_FAR = 1.44
LANE_OUTER = 1.92
PIN_VIA = 0.6
# the two clock lanes sit either side of the middle tap column
CLOCK_LANE_OFFSET = 0.48
# data lanes at the left edge, three free lanes apart
EDGE_LANE_SPACING = 1.92
TAIL_JOG = 1.7
# hold-pair collector risers, x from the device centre
COLLECTOR_RISER = (0.55, 0.85)

# local tracks that can carry an output, above and below the upper HBT row
ABOVE = (20, 21)
BELOW = (14, 15)


class CoreError(ValueError):
    pass


@dataclass(frozen=True)
class EdgeData:
    """The data pair enters at the slice's left edge on a track group of the template."""
    group: str = "data"


@dataclass(frozen=True)
class TrackData:
    """The data pair comes from Metal2 wires at these ys, which the caller draws to the returned lanes. A side of
    -1 puts a base's via and lane left of its device, 1 right of it."""
    p: float
    n: float
    p_side: int = -1
    n_side: int = -1


@dataclass(frozen=True)
class Output:
    y: float
    left: float
    right: float


@dataclass(frozen=True)
class Ports:
    data: tuple
    clock: tuple
    outputs: tuple


class LatchCore:
    """One CML latch (data, hold and clock pairs, tail with R_E, loads and tap columns) placed from x, the left
    edge of its first tap column. The columns are known before the slice exists, so that a cell can size itself."""

    def __init__(self, case, x, template_path=template.SLICE_FILE):
        self.t = t = template.load(template_path)
        self.nx = case["cell"]["nx"]
        self.w, self.l = case["load"]["w"], case["load"]["l"]
        self.device = case["load"]["device"]
        self.tail_nx = case["tail"]["nx"]
        self.units = case["tail"]["emitter_units"]

        # columns: tap, two devices, tap, two devices, tap
        pitch, tap, gap = t.hbt_pitch, t.tap_column_width, t.tap_to_ring
        self.taps = [round(x, 3)]
        # a tail of several emitters ends under QD1, so the columns move right by its extra emitters
        self.c0 = self.taps[0] + tap + gap + RING_HALF_X + (self.tail_nx - 1) * EMITTER_PITCH
        self.tail_x = self.c0 - (self.tail_nx - 1) * EMITTER_PITCH
        self.c1 = self.c0 + pitch
        self.taps.append(round(self.c1 + RING_HALF_X + gap, 3))
        self.c2 = self.taps[1] + tap + gap + RING_HALF_X
        self.c3 = self.c2 + pitch
        self.taps.append(round(self.c3 + RING_HALF_X + gap, 3))
        self.middle = self.taps[1] + tap / 2
        self.left = self.taps[0]
        self.right = self.taps[2] + tap

        # loads clear the ring's pSD by EXTB.c and TRANS by npnG2.d2
        up = t.row_upper
        overhang = block_overhang()
        load_y = up + PSD_TOP + pdk.rule("EXTB_c") + overhang + self.w / 2
        self.load_y = round(max(load_y, up + TRANS_TOP + NPNG2_D2_SPACE + overhang + self.w / 2), 3)
        head = (self.l / 2 + RPPD_HEAD - RPPD_HEAD_METAL, self.l / 2 + RPPD_HEAD)
        self.head_left = (-head[1], -head[0])
        self.head_right = head

    def draw(self, cell, data=EdgeData(), clock="clock", crossed=False, outputs=(20, 15), reach=None):
        """Draw the latch into cell. clock names a track pair of the template; crossed gives the data-side clock
        device the N track. outputs are the local tracks of Q and Q_N, one above and one below the upper row, and
        reach the x to which each output track runs (default: the core's right end)."""
        self.check_outputs(outputs)
        if isinstance(data, EdgeData):
            self.crossing_track(outputs)
        self.cell, self.paint = cell, cell.paint
        self.devices()
        self.tap_columns()
        data_lanes = self.data_pair(data, outputs)
        clock_lanes = self.clock_pair(clock, crossed)
        self.bias_and_tail()
        self.loads()
        reach = reach or (self.right, self.right)
        found = (self.output(self.c1, self.c3, self.c2, self.t.track_y(outputs[0]), reach[0]),
                 self.output(self.c0, self.c2, self.c3, self.t.track_y(outputs[1]), reach[1]))
        return Ports(data=data_lanes, clock=clock_lanes, outputs=found)

    def check_outputs(self, outputs):
        if len(outputs) != 2 or not (set(outputs) & set(ABOVE) and set(outputs) & set(BELOW)):
            raise CoreError(f"latch outputs on tracks {outputs}: one must lie above the upper row {ABOVE} and one "
                            f"below it {BELOW}, so that Q and Q_N never share neighbouring tracks")

    def crossing_track(self, outputs):
        """The above-row track that D_N takes to its device, free only while Q_N runs below the row."""
        free = [index for index in ABOVE if index not in outputs]
        if len(free) != 1 or outputs[1] not in BELOW:
            raise CoreError(f"edge data needs Q_N below the upper row and one free track of {ABOVE}, not {outputs}")
        return free[0]

    # steps

    def devices(self):
        t, cell = self.t, self.cell
        pair = {"nx": self.nx, "spacing": t.hbt_pitch}
        cell.add("DiffPair", pair, self.c0, t.row_upper)
        cell.add("DiffPair", pair, self.c2, t.row_upper)
        cell.add("DiffPair", {"nx": self.nx, "spacing": round(self.c2 - self.c1, 3)}, self.c1, t.row_lower)
        cell.add("TailSource", {"nx": self.tail_nx, "w": self.w, "l": self.l, "units": self.units}, self.tail_x,
                 t.row_lower)

    def tap_columns(self):
        low, up = self.t.row_lower, self.t.row_upper
        rows = (low + PSD_BOTTOM, up + PSD_TOP)
        c0, c1, c2, c3 = self.c0, self.c1, self.c2, self.c3
        reaches = [(c0 - PSD_HALF_X, c0 - PSD_HALF_X), (c1 + PSD_HALF_X, c2 - PSD_HALF_X),
                   (c3 + PSD_HALF_X, c3 + PSD_HALF_X)]
        for x, reach in zip(self.taps, reaches):
            self.cell.tie_guards(self.cell.pair_tap(x, TAP_COLUMN_BOTTOM, up + RING_TOP, reach, rows))

    def pad(self, device_x, y, side, lane):
        """Via1 on a base or collector pin, and Metal2 across to a lane."""
        landing = VIA_LANDING / 2
        via = device_x + side * PIN_VIA
        self.paint.via("Metal1", "Metal2", via, y, None, None)
        self.paint.rect("Metal2", min(via, lane) - landing, y - landing, max(via, lane) + landing, y + landing)

    def data_pair(self, data, outputs):
        """Data pair bases to their lanes; returns the lane x of P and N."""
        base_y = self.t.row_upper + BASE_Y
        if isinstance(data, EdgeData):
            return self.edge_data(data.group, outputs)
        if not isinstance(data, TrackData):
            raise CoreError(f"latch data must be EdgeData or TrackData, not {data!r}")
        sides = (data.p_side, data.n_side)
        if any(side not in (-1, 1) for side in sides):
            raise CoreError(f"data sides must be -1 or 1, not {sides}")
        lanes = (round(self.c0 + data.p_side * LANE_NEAR, 3), round(self.c1 + data.n_side * LANE_NEAR, 3))
        for device_x, side, lane, y in zip((self.c0, self.c1), sides, lanes, (data.p, data.n)):
            self.pad(device_x, base_y, side, lane)
            self.cell.lane(lane, y, base_y)
        return lanes

    def edge_data(self, group, outputs):
        """D and D_N drop from their edge tracks just inside the keep-out, so they are neighbours only that far and
        the clock track beside them sees both alike. D_N, on the outer lane, crosses to its device on the free local
        track above the row."""
        t, cell = self.t, self.cell
        base_y = t.row_upper + BASE_Y
        lane_n = round(t.keepout + VIA_LANDING / 2, 3)
        lane_p = round(lane_n + EDGE_LANE_SPACING, 3)
        half = t.track_width / 2
        edge_p, edge_n = cell.edge_pin(cell.edges["left"][group], group, "left", (lane_p + half, lane_n + half))

        self.pad(self.c0, base_y, -1, lane_p)
        cell.lane(lane_p, edge_p, base_y)

        cross = t.track_y(self.crossing_track(outputs))
        drop = self.c1 - LANE_NEAR
        cell.lane(lane_n, edge_n, cross)
        cell.wire(cross, lane_n - half, drop + half)
        self.pad(self.c1, base_y, -1, drop)
        cell.lane(drop, cross, base_y)
        return lane_p, lane_n

    def clock_pair(self, clock, crossed):
        """clock is a track pair name of the template, or the Metal2 ys (P, N) of wires that the caller draws."""
        base_y = self.t.row_lower + BASE_Y
        ys = (self.t.track(clock), self.t.track(clock + "_N")) if isinstance(clock, str) else tuple(clock)
        if crossed:
            ys = ys[::-1]
        lanes = (round(self.middle - CLOCK_LANE_OFFSET, 3), round(self.middle + CLOCK_LANE_OFFSET, 3))
        self.pad(self.c1, base_y, 1, lanes[0])
        self.pad(self.c2, base_y, -1, lanes[1])
        for lane, y in zip(lanes, ys):
            self.cell.lane(lane, base_y, y)
        return lanes

    def bias_and_tail(self):
        t, paint, cell = self.t, self.paint, self.cell
        low, up = t.row_lower, t.row_upper
        c0, c1, c2 = self.c0, self.c1, self.c2
        landing = VIA_LANDING / 2

        # tail bias
        self.pad(c0, low + BASE_Y, 1, c0 + LANE_NEAR)
        cell.lane(c0 + LANE_NEAR, t.track("VBIAS"), low + BASE_Y)

        # data pair emitters to the clock device's collector
        paint.hwire("Metal2", c1, c1 + LANE_FAR + landing, up, STRAP_WIDTH)
        self.pad(c1, low + COLLECTOR_Y, 1, c1 + LANE_FAR)
        cell.lane(c1 + LANE_FAR, up, low + COLLECTOR_Y)

        # hold pair emitters to the other clock device's collector, clear of QH1's collector lane
        paint.hwire("Metal2", c2 - LANE_OUTER - landing, c2, up, STRAP_WIDTH)
        self.pad(c2, low + COLLECTOR_Y, -1, c2 - LANE_OUTER)
        cell.lane(c2 - LANE_OUTER, up, low + COLLECTOR_Y)

        # clock pair emitters to the tail collector, all on Metal2
        jog = c0 + TAIL_JOG
        self.pad(c0, low + COLLECTOR_Y, 1, jog)
        paint.vwire("Metal2", jog, low - STRAP_WIDTH / 2, low + COLLECTOR_Y + landing, STRAP_WIDTH)
        paint.hwire("Metal2", jog - STRAP_WIDTH / 2, c1, low, STRAP_WIDTH)

        # emitter resistor to VEE
        left, right, bottom = tail_ground_head(self.tail_nx, self.w, self.l, self.units)
        cell.connect_to_rail(self.tail_x + (left + right) / 2, low + bottom + GROUND_HEAD_OVERLAP, "VEE",
                             width=right - left)

    def loads(self):
        up = self.t.row_upper
        self.cell.add("LoadPair", {"device": self.device, "w": self.w, "l": self.l, "spacing": self.t.hbt_pitch},
                      self.c0, self.load_y)

        # VCC on the left head, collector riser on the right head
        left, right = self.head_left, self.head_right
        for x in (self.c0, self.c1):
            self.paint.rect("Metal1", x + right[0], up + COLLECTOR_PIN_BOTTOM, x + right[1], self.load_y)
            self.cell.connect_to_rail(x + sum(left) / 2, self.load_y, "VCC", width=left[1] - left[0])

    def output(self, load_x, collector_x, base_x, y, reach):
        """One output node: the loaded data device's collector at load_x, a hold device's collector at
        collector_x and the other hold device's base at base_x, joined on the Metal2 track at y."""
        t, paint, cell = self.t, self.paint, self.cell
        up = t.row_upper
        track = t.track_width
        if y > up:
            # collectors rise on Metal1, the base climbs a lane
            head = sum(self.head_right) / 2
            paint.via("Metal1", "Metal2", load_x + head, y, None, None)
            riser = COLLECTOR_RISER
            paint.rect("Metal1", collector_x + riser[0], up + COLLECTOR_PIN_BOTTOM, collector_x + riser[1],
                       y + track / 2)
            paint.via("Metal1", "Metal2", collector_x + sum(riser) / 2, y, None, None)
            self.pad(base_x, up + BASE_Y, 1, base_x + LANE_NEAR)
            cell.lane(base_x + LANE_NEAR, up + BASE_Y, y)
            joins = [load_x + head, collector_x + sum(riser) / 2, base_x + LANE_NEAR]
        else:
            # collectors drop down lanes over their devices, the base drops straight down on Metal2
            self.pad(load_x, up + COLLECTOR_Y, 1, load_x + LANE_NEAR)
            cell.lane(load_x + LANE_NEAR, up + COLLECTOR_Y, y)
            self.pad(collector_x, up + COLLECTOR_Y, -1, collector_x - LANE_NEAR)
            cell.lane(collector_x - LANE_NEAR, up + COLLECTOR_Y, y)
            stub = base_x + PIN_VIA
            paint.via("Metal1", "Metal2", stub, up + BASE_Y, None, None)
            paint.vwire("Metal2", stub, y, up + BASE_Y + VIA_LANDING / 2, VIA_LANDING)
            joins = [load_x + LANE_NEAR, collector_x - LANE_NEAR, stub]
        left = round(min(joins) - track / 2, 3)
        right = round(max(max(joins), reach) + track / 2, 3)
        cell.wire(y, left, right)
        return Output(y, left, right)
