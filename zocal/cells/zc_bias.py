import klayout.db as db

from zocal import pdk, template
from zocal.frame import GROUND_HEAD_OVERLAP
from zocal.layout import PAD, VIA_LANDING, npn, rppd
from zocal.pcells import (BASE_Y, COLLECTOR_Y, EMITTER_PITCH, HEAD_BLOCK_END, NPNG2_D2_SPACE, PSD_BOTTOM,
                          PSD_HALF_X, PSD_TOP, RING_HALF_X, RING_TOP, RPPD_HEAD, RPPD_HEAD_METAL,
                          RPPD_HEAD_METAL_INSET, STRAP_WIDTH, TRANS_BOTTOM, TRANS_TOP, block_overhang,
                          TAIL_RISER_RIGHT, place_resistor, require, shared_pitch)
from zocal.pcells.follower import ground_head
from zocal.pcells.mirror import draw_mirror, edge_height, well_width
from zocal.slice import TAP_COLUMN_BOTTOM, Slice

NAME = "zc_bias"
HBTS = ("XQ1", "XQ2", "XQ3", "XQC", "XQ4", "XQSU", "XQS1", "XQS2", "XQS3")
RESISTORS = ("XRG", "XRE4", "XRA", "XRB", "XR1", "XR3", "XRSB1", "XRSB2", "XRSB3", "XRSB4", "XRSE")
REQUIRED = {**{f"nx.{name}": int for name in HBTS},
            **{f"rppd.{name}.{size}": float for name in RESISTORS for size in ("w", "l")},
            "mirror.w": float, "mirror.l": float, "mirror.ng": int}
LOWER = ("XQ4", "XQ1", "XQ2", "XQ3", "XQC")
UNDER = ("XR1", "XRA", "XR3", "XRB")
UPPER = ("XQSU", "XQS1", "XQS2", "XQS3")
FEED = ("XRSB1", "XRSB2", "XRSB3", "XRSB4")

# emitters of the kit's npn13G2, and the least rppd width (Rppd.a)
NX_RANGE = (1, 10)
RPPD_LEAST_W = 0.5

FIRST_TAP_INSET = 0.24
# Via1 on a base or collector pin, from the device centre, and lane offsets beside a device
PIN_VIA = 0.6
LANE_NEAR = 0.96
LANE_FAR = 1.44
# an npn13G2's base and collector bars past its outer emitter centres, and their y ranges; the collector bar
# of a device with several emitters is taller
BASE_REACH = 0.975
COLLECTOR_REACH = 0.925
BASE_PIN = (-1.26, -1.02)
COLLECTOR_PIN = (1.01, 1.25)
WIDE_COLLECTOR_TOP = 1.46
# a Metal1 stub runs this far onto a pin
PIN_OVERLAP = 0.05
# a diode's collector-to-base hook on Metal1, left of its pins
HOOK = 1.4
WIRE = 0.4
# the riser from a resistor head to an emitter clears the base pin by this much, as in the tail
RISER_TO_PIN = 0.225
# the K joint lies this far right of XQ2's last emitter, between XQ2's emitter riser and XQ3's base pin
K_JOINT = 2.4
# the start-up emitter leaves on a strap this far left of XQSU
START_UP_EMITTER = 1.5
# Metal2 of a via stack on a resistor head
STACK_PAD = (0.5, VIA_LANDING)
# overlap of a rise with the VCC Metal1
RAIL_OVERLAP = 0.1
# gap between the GatPoly heads of two resistors joined end to end, whose EXTBlock then overlaps
HEAD_GAP = 0.3
# the mirror's NWell: inset from the keep-out, space above the resistor lines, space to the feed string
WELL_INSET = 0.48
WELL_TO_LINES = 0.6
WELL_TO_FEED = 0.66
# feed string lines, the top one below the VCC strap and the others below it, centre to centre
FEED_BELOW_STRAP = 0.98
FEED_PITCH = 1.4
# local tracks: S and the XRSE drop, the C4 wire, and the mirror's output bus in the top zone
S_TRACK = 20
C4_TRACK = 21
DRAIN_TRACK = 39


def head_span(l):
    """Head Metal1 centre to head Metal1 centre of an rppd unit."""
    return round(l + 2 * RPPD_HEAD - RPPD_HEAD_METAL, 6)


def under_row_y(w, row):
    """Centre y of a resistor lying under a row, clear of TRANS by npnG2.d2 and of the rings' pSD by EXTB.c."""
    overhang = block_overhang()
    top = min(TRANS_BOTTOM - NPNG2_D2_SPACE - overhang, PSD_BOTTOM - pdk.rule("EXTB_c") - overhang)
    return round(row + top - w / 2, 3)


def collector_top(nx):
    return COLLECTOR_PIN[1] if nx == 1 else WIDE_COLLECTOR_TOP


def chain(names, first, nx):
    """Centres of devices placed left to right with their rings shared."""
    found, x = {}, first
    for name in names:
        found[name] = round(x, 3)
        x += shared_pitch(nx[name])
    return found


def check_line(line, joined):
    """Resistors along one line, each (left head centre, l), left to right: the GatPoly heads of a unit in joined
    and the next one keep HEAD_GAP, and every other pair keeps EXTB.b between their EXTBlock."""
    for index, ((left, l), (following, _)) in enumerate(zip(line, line[1:])):
        end = left + head_span(l) + RPPD_HEAD_METAL / 2
        start = following - RPPD_HEAD_METAL / 2
        least = HEAD_GAP if index in joined else 2 * HEAD_BLOCK_END + pdk.rule("EXTB_b")
        require(start - end >= least - 1e-9, f"the resistors under the lower row overlap: unit {index + 1} ends at "
                                             f"{end:.3f} um and the next starts at {start:.3f} um")


def check_case(case):
    """Sizes the generator can draw: emitter counts of the kit's npn13G2, rppd at least Rppd.a wide, and every
    length on the 5 nm grid, which the kit's DRC checks."""
    for name in HBTS:
        value = case["nx"][name]
        require(NX_RANGE[0] <= value <= NX_RANGE[1], f"{name} has Nx={value}, outside {NX_RANGE[0]} to {NX_RANGE[1]}")
    for name in RESISTORS:
        w, l = case["rppd"][name]["w"], case["rppd"][name]["l"]
        require(w >= RPPD_LEAST_W - 1e-9, f"{name} is {w:g} um wide, under Rppd.a ({RPPD_LEAST_W:g} um)")
        require(l > 0, f"{name} has length {l:g} um")
        for key, value in (("w", w), ("l", l)):
            require(template.on_grid(value), f"{name} {key}={value:g} um is off the 5 nm grid")
    w, l, ng = case["mirror"]["w"], case["mirror"]["l"], case["mirror"]["ng"]
    require(ng >= 1 and w > 0 and l > 0, f"the mirror's w={w:g} um, l={l:g} um and ng={ng} cannot be drawn")
    require(template.on_grid(w / ng) and template.on_grid(l), "the mirror's finger width or length is off the 5 nm grid")


def build(case=None, template_path=template.SLICE_FILE):
    case = case or template.case(NAME, required=REQUIRED)
    check_case(case)
    t = template.load(template_path)
    nx, size, mirror = case["nx"], case["rppd"], case["mirror"]
    low, up = t.row_lower, t.row_upper
    tap, gap = t.tap_column_width, t.tap_to_ring
    landing = VIA_LANDING / 2

    # columns: a tap column, the two rows with every ring shared, a tap column
    taps = [round(t.keepout + FIRST_TAP_INSET, 3)]
    first = taps[0] + tap + gap + RING_HALF_X
    lower = chain(LOWER, first, nx)
    upper = chain(UPPER, first, nx)

    def last(row, name):
        return row[name] + (nx[name] - 1) * EMITTER_PITCH

    ring_right = max(last(lower, LOWER[-1]), last(upper, UPPER[-1])) + RING_HALF_X
    taps.append(round(ring_right + gap, 3))

    # the mirror over the start-up end of the rows, the feed string beside it in the top zone
    well_left = round(t.keepout + WELL_INSET, 3)
    feed_block = round(well_left + well_width(db.Layout(), mirror["w"], mirror["l"], mirror["ng"]) + WELL_TO_FEED, 3)
    feed = size[FEED[0]]
    feed_left = round(feed_block + HEAD_BLOCK_END + RPPD_HEAD_METAL / 2, 3)
    feed_right = round(feed_left + head_span(feed["l"]), 3)
    content = max(feed_right + RPPD_HEAD_METAL / 2 + HEAD_BLOCK_END, taps[-1] + tap)
    cell = Slice(NAME, content + t.keepout, template_path)
    paint = cell.paint

    def resistor(name, left, y):
        """An rppd unit along x from its left head's centre; returns both head centres."""
        w, l = size[name]["w"], size[name]["l"]
        heads = left, round(left + head_span(l), 3)
        middle = (heads[0] + heads[1]) / 2
        place_resistor(paint, rppd(cell.layout, w, l), middle, y, w, l)
        return heads

    def head(x, y, name, bottom=None, top=None):
        """A head's Metal1, stretched to a wire from bottom to top."""
        half = size[name]["w"] / 2 - RPPD_HEAD_METAL_INSET
        paint.rect("Metal1", x - RPPD_HEAD_METAL / 2, min(y - half, bottom if bottom is not None else y),
                   x + RPPD_HEAD_METAL / 2, max(y + half, top if top is not None else y))

    def stack(x, y):
        """Via1 and Via2 on a head, for a lane."""
        paint.via("Metal1", "Metal2", x, y, None, STACK_PAD)
        paint.via("Metal2", "Metal3", x, y, None, None)

    def pad(device_x, y, side, lane):
        via = device_x + side * PIN_VIA
        paint.via("Metal1", "Metal2", via, y, None, None)
        paint.rect("Metal2", min(via, lane) - landing, y - landing, max(via, lane) + landing, y + landing)

    def hook(x, row, name):
        """A diode's collector joined to its base on Metal1 left of both pins; returns the joint's x."""
        at = round(x - HOOK, 3)
        top = collector_top(nx[name])
        paint.vwire("Metal1", at, row + BASE_PIN[0], row + top, WIRE)
        paint.rect("Metal1", at, row + BASE_PIN[0], x - BASE_REACH + PIN_OVERLAP, row + BASE_PIN[1])
        paint.rect("Metal1", at, row + COLLECTOR_PIN[0], x - COLLECTOR_REACH + PIN_OVERLAP, row + top)
        return at

    def to_vee(x, y, name):
        """A free head at x, y down to the VEE rail."""
        bottom = y - size[name]["w"] / 2 + RPPD_HEAD_METAL_INSET
        cell.connect_to_rail(x, bottom + GROUND_HEAD_OVERLAP, "VEE", width=RPPD_HEAD_METAL)

    # devices
    xre4 = size["XRE4"]
    cell.add("EmitterFollower", {"nx": nx["XQ4"], "w": xre4["w"], "l": xre4["l"]}, lower["XQ4"], low)
    for name in LOWER[1:]:
        paint.place(npn(cell.layout, nx[name]), lower[name], low)
    for name in UPPER:
        paint.place(npn(cell.layout, nx[name]), upper[name], up)

    # substrate taps at both ends of the rows, each bridged to its rings' pSD
    rows = (low + PSD_BOTTOM, up + PSD_TOP)
    reaches = [(first - PSD_HALF_X,) * 2, (ring_right + PSD_HALF_X - RING_HALF_X,) * 2]
    columns = [cell.pair_tap(x, TAP_COLUMN_BOTTOM, up + RING_TOP, reach, rows) for x, reach in zip(taps, reaches)]
    for x in columns:
        cell.tie_guards(x)

    base, collector = BASE_Y, COLLECTOR_Y
    vbias = t.track("VBIAS")

    # under the lower row: XR1 and XRA from the Q1B hook, XR3 under XQ2's last emitter, XRB from the K joint
    x1, x2, x3, xc, x4 = (lower[name] for name in LOWER[1:] + ("XQ4",))
    under = under_row_y(size["XR1"]["w"], low)
    q1b = round(x1 - HOOK, 3)
    ra_left = round(q1b + head_span(size["XR1"]["l"]) + RPPD_HEAD_METAL + HEAD_GAP, 3)
    riser = round(last(lower, "XQ2") + BASE_REACH + RISER_TO_PIN + RPPD_HEAD_METAL / 2, 3)
    k = round(last(lower, "XQ2") + K_JOINT, 3)
    line = [(x4 + TAIL_RISER_RIGHT - RPPD_HEAD_METAL / 2, xre4["l"]), (q1b, size["XR1"]["l"]),
            (ra_left, size["XRA"]["l"]), (riser - head_span(size["XR3"]["l"]), size["XR3"]["l"]),
            (k, size["XRB"]["l"])]
    check_line(line, joined={1})
    require(len({size[name]["w"] for name in UNDER}) == 1, f"{', '.join(UNDER)} share one line, so one width")
    hook(x1, low, "XQ1")
    r1 = resistor("XR1", q1b, under)
    ra = resistor("XRA", ra_left, under)
    r3 = resistor("XR3", round(line[3][0], 3), under)
    rb = resistor("XRB", k, under)

    # Q1B: XQ1's hook down to XR1, bridged to XQ2's base
    head(q1b, under, "XR1", top=low)
    paint.rect("Metal1", x1 + BASE_REACH - PIN_OVERLAP, low + BASE_PIN[0], x2 - BASE_REACH + PIN_OVERLAP,
               low + BASE_PIN[1])

    # VBIAS: the joint of XR1 and XRA, up a lane to the track
    paint.hwire("Metal1", r1[1], ra[0], under, WIRE)
    stack(r1[1], under)
    cell.lane(r1[1], under, vbias)

    # K: XRA up a lane to XQ2's collector, XQ2's collector over to XQ3's base and down to XRB
    stack(ra[1], under)
    paint.via("Metal1", "Metal2", ra[1], low + collector, None, STACK_PAD)
    cell.lane(ra[1], under, low + collector)
    top = low + collector_top(nx["XQ2"])
    paint.rect("Metal1", last(lower, "XQ2") + COLLECTOR_REACH - PIN_OVERLAP, low + COLLECTOR_PIN[0], k + WIRE / 2,
               top)
    head(k, under, "XRB", top=top)
    paint.vwire("Metal1", k, under, top, WIRE)
    paint.rect("Metal1", k - WIRE / 2, low + BASE_PIN[0], x3 - BASE_REACH + PIN_OVERLAP, low + BASE_PIN[1])

    # E2: XR3's right head rises to XQ2's emitter strap
    head(riser, under, "XR3", top=low)
    paint.via("Metal1", "Metal2", riser, low, (RPPD_HEAD_METAL, PAD), (PAD, STRAP_WIDTH))
    paint.hwire("Metal2", last(lower, "XQ2"), riser, low, STRAP_WIDTH)

    # emitters and free heads to VEE
    for x in (x1, x3):
        paint.vwire("Metal2", x, t.strap_width - 0.1, low, STRAP_WIDTH)
    to_vee(r3[0], under, "XR3")
    to_vee(rb[1], under, "XRB")
    left, right, bottom = ground_head(nx["XQ4"], xre4["w"], xre4["l"])
    cell.connect_to_rail(x4 + (left + right) / 2, low + bottom + GROUND_HEAD_OVERLAP, "VEE", width=right - left)

    # C3: XQ3's collector to XQC's emitter
    turn = round((x3 + xc) / 2, 3)
    pad(x3, low + collector, 1, turn)
    paint.vwire("Metal2", turn, low, low + collector + landing, VIA_LANDING)
    paint.hwire("Metal2", turn - landing, xc, low, STRAP_WIDTH)

    # XQC, a diode on VBIAS
    diode = round(xc + LANE_FAR, 3)
    pad(xc, low + base, 1, diode)
    pad(xc, low + collector, 1, diode)
    paint.via("Metal2", "Metal3", diode, low + collector, None, None)
    cell.lane(diode, low + base, vbias)

    # XQ4: base on VBIAS, collector up a lane to C4
    pad(x4, low + base, 1, x4 + LANE_NEAR)
    cell.lane(x4 + LANE_NEAR, low + base, vbias)
    c4_lane = round(x4 + LANE_FAR, 3)
    pad(x4, low + collector, 1, c4_lane)

    # diode stack: XQS1 on S, each emitter strapped to the next hook, XQS3's emitter to the right tap column
    hooks = {name: hook(upper[name], up, name) for name in UPPER[1:]}
    for name, following in zip(UPPER[1:], UPPER[2:]):
        paint.hwire("Metal2", last(upper, name), hooks[following] + PAD / 2, up, STRAP_WIDTH)
        paint.via("Metal1", "Metal2", hooks[following], up, (WIRE, PAD), None)
    paint.hwire("Metal2", last(upper, "XQS3"), columns[1] + PAD / 2, up, STRAP_WIDTH)
    paint.via("Metal1", "Metal2", columns[1], up, (PAD, PAD), None)
    s_track = t.track_y(S_TRACK)
    paint.vwire("Metal1", hooks["XQS1"], up, s_track, WIRE)
    paint.via("Metal1", "Metal2", hooks["XQS1"], s_track, (WIRE, PAD), None)

    # resistor lines above the upper row: XRG from the G spine, XRSE above it
    overhang = block_overhang()
    xrg, xrse = size["XRG"], size["XRSE"]
    rg_y = max(up + PSD_TOP + pdk.rule("EXTB_c"), up + TRANS_TOP + NPNG2_D2_SPACE) + overhang + xrg["w"] / 2
    rg_y = round(rg_y, 3)
    rse_y = round(rg_y + xrg["w"] / 2 + 2 * overhang + pdk.rule("Sal_b") + xrse["w"] / 2, 3)
    spine = upper["XQSU"]
    rg = resistor("XRG", spine, rg_y)
    rse = resistor("XRSE", round(spine - START_UP_EMITTER, 3), rse_y)

    # C4: XRG's far head down to its track, over to the lane from XQ4's collector
    c4_track = t.track_y(C4_TRACK)
    head(rg[1], rg_y, "XRG", bottom=c4_track)
    paint.via("Metal1", "Metal2", rg[1], c4_track, (PAD, PAD), None)
    paint.hwire("Metal2", c4_lane - landing, rg[1] + PAD / 2, c4_track, VIA_LANDING)
    cell.lane(c4_lane, low + collector, c4_track)

    # The mirror lies above the lines, raised until the band where its strips end lies under a separator track, so
    # that no pass pair has one wire over the strips and the other beside them.
    lowest = rse_y + xrse["w"] / 2 + overhang + WELL_TO_LINES
    edge = edge_height(cell.layout, mirror["w"], mirror["l"], mirror["ng"])
    separators = sorted(t.track_y(index) for index in t.separators)
    separator = next((y for y in separators if y >= lowest + edge - 1e-9), None)
    require(separator is not None, "no separator track lies above the mirror's lowest place")
    well_bottom = round(round((separator - edge) / template.GRID) * template.GRID, 3)
    supply = t.height - t.metal1_width + RAIL_OVERLAP
    drain_track = t.track_y(DRAIN_TRACK)
    placed = draw_mirror(paint, well_left, well_bottom, mirror["w"], mirror["l"], mirror["ng"], supply, drain_track)

    # G spine from XRG's head up into the gate bar
    head(spine, rg_y, "XRG", top=placed.gate_y)
    paint.vwire("Metal1", spine, rg_y, placed.gate_y, WIRE)

    # MP2's drains down a lane to VBIAS, on the lane of XR1's VBIAS head
    drain_lane = r1[1]
    reach = (min(drain_lane, placed.drains_out[0]) - PAD / 2, max(drain_lane, placed.drains_out[-1]) + PAD / 2)
    paint.hwire("Metal2", *reach, drain_track, t.track_width)
    cell.lane(drain_lane, vbias, drain_track)

    # feed string in the top zone, a serpentine from VCC down to S
    feed_top = t.height - t.strap_width - FEED_BELOW_STRAP
    lines = [round(feed_top - FEED_PITCH * index, 3) for index in range(len(FEED))]
    for name, y in zip(FEED, lines):
        resistor(name, feed_left, y)
    head(feed_left, lines[0], FEED[0], top=supply)
    for index, (upper_y, lower_y) in enumerate(zip(lines, lines[1:])):
        x = feed_right if index % 2 == 0 else feed_left
        head(x, lower_y, FEED[0], top=upper_y)
    head(feed_left, lines[-1], FEED[-1], bottom=s_track)
    paint.via("Metal1", "Metal2", feed_left, s_track, (RPPD_HEAD_METAL, PAD), None)
    cell.wire(s_track, hooks["XQS1"] - WIRE / 2, feed_left + PAD / 2)

    spine_bottom = rg_y - xrg["w"] / 2 + RPPD_HEAD_METAL_INSET
    start_up(cell, upper["XQSU"], spine_bottom, hooks["XQS1"], rse, (rse_y, xrse["w"]), s_track)

    cell.finish()
    return cell


def start_up(cell, x, spine_bottom, s_hook, rse, line, s_track):
    """XQSU's three connections: the collector up to the G spine, the base over to the S hook, and the emitter
    through XRSE (heads rse on the line at y, w) down to VBIAS."""
    paint = cell.paint
    up = cell.t.row_upper
    y, w = line

    # collector
    paint.vwire("Metal1", x, up + COLLECTOR_PIN[0], spine_bottom + RAIL_OVERLAP, WIRE)

    # base
    paint.rect("Metal1", x + BASE_REACH - PIN_OVERLAP, up + BASE_PIN[0], s_hook, up + BASE_PIN[1])

    # emitter to XRSE, whose far head drops to a lane down to VBIAS
    emitter, far = rse
    paint.hwire("Metal2", emitter - PAD / 2, x, up, STRAP_WIDTH)
    paint.via("Metal1", "Metal2", emitter, up, (WIRE, PAD), None)
    paint.vwire("Metal1", emitter, up - PAD / 2, y, WIRE)
    half = w / 2 - RPPD_HEAD_METAL_INSET
    paint.rect("Metal1", far - RPPD_HEAD_METAL / 2, s_track - PAD / 2, far + RPPD_HEAD_METAL / 2, y + half)
    paint.via("Metal1", "Metal2", far, s_track, (RPPD_HEAD_METAL, PAD), (PAD, PAD))
    paint.via("Metal2", "Metal3", far, s_track, None, None)
    cell.lane(far, cell.t.track("VBIAS"), s_track)
