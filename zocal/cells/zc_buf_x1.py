from zocal import pdk, template
from zocal.frame import COLUMN_METAL_INSET, GROUND_HEAD_OVERLAP, TAP_PSD_OVERHANG
from zocal.layout import VIA_LANDING, npn
from zocal.pcells import (BASE_Y, COLLECTOR_PIN_BOTTOM, COLLECTOR_Y, EMITTER_PITCH, HEAD_BLOCK_END, NPNG2_D2_SPACE,
                          PSD_BOTTOM, PSD_HALF_X, PSD_TOP, RING_HALF_X, RING_TOP, RPPD_HEAD, RPPD_HEAD_METAL,
                          RPPD_HEAD_METAL_INSET, STRAP_WIDTH, TRANS_TOP, block_overhang, tail_ground_head)
from zocal.pcells.follower import ground_head
from zocal.slice import LANE, TAP_COLUMN_BOTTOM, Slice

NAME = "zc_buf_x1"
REQUIRED = {**template.TAIL_CELL, "follower.nx": int, "follower.w": float, "follower.l": float}

# Metal3 lane offsets from a device centre, and the Via1 offset on a base or collector pin
LANE_NEAR = 0.96
LANE_FAR = 1.44
LANE_OUTER = 1.92
PIN_VIA = 0.6

FIRST_TAP_INSET = 0.24
# the tail collector reaches the input pair's emitter strap on a Metal2 jog left of the tail's emitter riser
TAIL_JOG = 2.2

# local tracks of the load nodes and of the Y_N return
LOAD_TRACK = 20
RETURN_TRACK = 14


def build(case=None, template_path=template.SLICE_FILE):
    case = case or template.case(NAME, required=REQUIRED)
    t = template.load(template_path)
    nx = case["cell"]["nx"]
    w, l = case["load"]["w"], case["load"]["l"]
    tail_nx = case["tail"]["nx"]
    units = case["tail"]["emitter_units"]
    follower = {"nx": case["follower"]["nx"], "w": case["follower"]["w"], "l": case["follower"]["l"]}
    low, up = t.row_lower, t.row_upper
    pitch, tap, gap = t.hbt_pitch, t.tap_column_width, t.tap_to_ring
    track = t.track_width
    landing = VIA_LANDING / 2
    overhang = block_overhang()

    # lower row from the left: follower, input pair around a tap column, tail, follower.
    # the pull-downs run right under the row, so the second follower sits past the tail's emitter resistor.
    taps = [round(t.keepout + FIRST_TAP_INSET, 3)]
    left_follower = taps[0] + tap + gap + RING_HALF_X
    c1 = left_follower + pitch
    taps.append(round(c1 + RING_HALF_X + gap, 3))
    c2 = taps[1] + tap + gap + RING_HALF_X
    tail_x = c2 + pitch
    right_follower = tail_x + (tail_nx - 1) * EMITTER_PITCH + pitch
    right_edge = right_follower + (follower["nx"] - 1) * EMITTER_PITCH + PSD_HALF_X
    taps.append(round(right_edge - PSD_HALF_X + RING_HALF_X + gap, 3))

    pulldown_left, pulldown_right, pulldown_bottom = ground_head(**follower)
    block_end = right_follower + pulldown_right + HEAD_BLOCK_END
    cell = Slice(NAME, block_end + t.keepout, template_path)
    width = cell.width

    # devices
    cell.add("TailSource", {"nx": tail_nx, "w": w, "l": l, "units": units}, tail_x, low)
    cell.add("DiffPair", {"nx": nx, "spacing": round(c2 - c1, 3)}, c1, low)
    cell.add("EmitterFollower", follower, left_follower, low)
    cell.add("EmitterFollower", follower, right_follower, low)
    upper = npn(cell.layout, nx)
    for x in (c1, c2):
        cell.paint.place(upper, x, up)

    # loads clear the ring's pSD by EXTB.c and TRANS by npnG2.d2
    load_y = up + PSD_TOP + pdk.rule("EXTB_c") + overhang + w / 2
    load_y = round(max(load_y, up + TRANS_TOP + NPNG2_D2_SPACE + overhang + w / 2), 3)
    cell.add("LoadPair", {"device": case["load"]["device"], "w": w, "l": l, "spacing": round(c2 - c1, 3)}, c1, load_y)

    # substrate taps, each column over a pull-down starting where the rings' pSD does
    rows = (low + PSD_BOTTOM, up + PSD_TOP)
    raised = round(low + PSD_BOTTOM + TAP_PSD_OVERHANG, 3)
    columns = [
        (taps[0], TAP_COLUMN_BOTTOM, (left_follower - PSD_HALF_X, left_follower - PSD_HALF_X)),
        (taps[1], raised, (c1 + PSD_HALF_X, c2 - PSD_HALF_X)),
        (taps[2], raised, (right_edge, right_edge)),
    ]
    for x, bottom, reach in columns:
        cell.tie_guards(cell.pair_tap(x, bottom, up + RING_TOP, reach, rows))

    paint = cell.paint

    def pad(device_x, y, side, lane):
        via = device_x + side * PIN_VIA
        paint.via("Metal1", "Metal2", via, y, None, None)
        paint.rect("Metal2", min(via, lane) - landing, y - landing, max(via, lane) + landing, y + landing)

    def to_vcc(x, y):
        # the lane ends in the Metal3 strap with no Via2 of its own, clear of the rail's via array
        paint.via("Metal2", "Metal3", x, y, None, None)
        cell.connect_to_rail(x, y - landing, "VCC", metal="Metal3", width=LANE)

    # input pair bases on the clock tracks, passed through
    clock_p, clock_n = cell.through_pair("A", "clock")
    pad(c1, low + BASE_Y, -1, c1 - LANE_NEAR)
    cell.lane(c1 - LANE_NEAR, clock_p, low + BASE_Y)
    pad(c2, low + BASE_Y, 1, c2 + LANE_NEAR)
    cell.lane(c2 + LANE_NEAR, clock_n, low + BASE_Y)

    # input pair collectors to the common-base emitters above
    pad(c1, low + COLLECTOR_Y, 1, c1 + LANE_FAR)
    cell.lane(c1 + LANE_FAR, low + COLLECTOR_Y, up)
    paint.hwire("Metal2", c1, c1 + LANE_FAR + landing, up, STRAP_WIDTH)
    pad(c2, low + COLLECTOR_Y, -1, c2 - LANE_FAR)
    cell.lane(c2 - LANE_FAR, low + COLLECTOR_Y, up)
    paint.hwire("Metal2", c2 - LANE_FAR - landing, c2, up, STRAP_WIDTH)

    # common-base bases to VCC
    pad(c1, up + BASE_Y, -1, c1 - LANE_FAR)
    to_vcc(c1 - LANE_FAR, up + BASE_Y)
    pad(c2, up + BASE_Y, 1, c2 + LANE_FAR)
    to_vcc(c2 + LANE_FAR, up + BASE_Y)

    # tail bias
    bias_x = tail_x + (tail_nx - 1) * EMITTER_PITCH
    pad(bias_x, low + BASE_Y, 1, bias_x + LANE_NEAR)
    cell.lane(bias_x + LANE_NEAR, t.track("VBIAS"), low + BASE_Y)

    # tail collector to the input pair's emitter strap, all on Metal2
    jog = tail_x - TAIL_JOG
    pad(tail_x, low + COLLECTOR_Y, -1, jog)
    paint.vwire("Metal2", jog, low - STRAP_WIDTH / 2, low + COLLECTOR_Y + landing, STRAP_WIDTH)
    paint.hwire("Metal2", c2, jog + STRAP_WIDTH / 2, low, STRAP_WIDTH)

    # emitter resistor to VEE
    left, right, bottom = tail_ground_head(tail_nx, w, l, units)
    cell.connect_to_rail(tail_x + (left + right) / 2, low + bottom + GROUND_HEAD_OVERLAP, "VEE", width=right - left)

    # pull-downs to VEE
    # a free head within M1.b of a tap column's drop is joined to that drop over the head's full height.
    head_top = low + pulldown_bottom + follower["w"] - 2 * RPPD_HEAD_METAL_INSET
    for x in (left_follower, right_follower):
        head = (x + pulldown_left, x + pulldown_right)
        top = low + pulldown_bottom + GROUND_HEAD_OVERLAP
        for column in taps[1:]:
            drop = (column + COLUMN_METAL_INSET, column + tap - COLUMN_METAL_INSET)
            if drop[0] < head[1] + pdk.rule("M1_b") and head[0] < drop[1] + pdk.rule("M1_b"):
                head, top = (min(head[0], drop[0]), max(head[1], drop[1])), head_top
        cell.connect_to_rail((head[0] + head[1]) / 2, top, "VEE", width=head[1] - head[0])

    # follower collectors to VCC
    for x in (left_follower, right_follower):
        pad(x, low + COLLECTOR_Y, 1, x + LANE_NEAR)
        to_vcc(x + LANE_NEAR, low + COLLECTOR_Y)

    # loads: VCC on the left head, collector riser on the right head
    head_left = (-l / 2 - RPPD_HEAD, -l / 2 - RPPD_HEAD + RPPD_HEAD_METAL)
    head_right = (l / 2 + RPPD_HEAD - RPPD_HEAD_METAL, l / 2 + RPPD_HEAD)
    head = sum(head_right) / 2
    for x in (c1, c2):
        paint.rect("Metal1", x + head_right[0], up + COLLECTOR_PIN_BOTTOM, x + head_right[1], load_y)
        cell.connect_to_rail(x + sum(head_left) / 2, load_y, "VCC", width=head_left[1] - head_left[0])

    # load nodes to the follower bases, NO_N leftwards and NO rightwards on the same track
    load_track = t.track_y(LOAD_TRACK)
    for collector, base in ((c1, left_follower), (c2, right_follower)):
        paint.via("Metal1", "Metal2", collector + head, load_track, None, None)
        lane = base - LANE_OUTER
        paint.hwire("Metal2", min(lane, collector + head) - landing, max(lane, collector + head) + landing,
                    load_track, track)
        pad(base, low + BASE_Y, -1, lane)
        cell.lane(lane, low + BASE_Y, load_track)

    # follower emitters out to lanes on the far side from the base lanes
    # a follower's base lane couples to its own emitter lane, so both keep the outer offset on opposite sides.
    y_lane, y_n_lane = right_follower + LANE_OUTER, left_follower + LANE_OUTER
    for x in (left_follower, right_follower):
        paint.hwire("Metal2", x, x + LANE_OUTER + landing, low, STRAP_WIDTH)

    # outputs, Y_N brought back between the rows to a lane at the right edge
    return_track = t.track_y(RETURN_TRACK)
    return_lane = round(width - t.keepout - LANE / 2, 3)
    cell.lane(y_n_lane, low, return_track)
    paint.hwire("Metal2", y_n_lane - landing, return_lane + landing, return_track, track)
    y_p, y_n = cell.edge_pin("Y", "T1", "right", (y_lane - track / 2, return_lane - track / 2))
    cell.lane(return_lane, return_track, y_n)
    cell.lane(y_lane, low, y_p)

    cell.finish()
    return cell
