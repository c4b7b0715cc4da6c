from zocal import pdk, template
from zocal.cells.latch_core import LANE_NEAR, LANE_OUTER, PIN_VIA, LatchCore, TrackData
from zocal.frame import GROUND_HEAD_OVERLAP, TAP_PSD_OVERHANG
from zocal.layout import VIA_LANDING
from zocal.pcells import (BASE_Y, COLLECTOR_PIN_BOTTOM, HEAD_BLOCK_END, PSD_BOTTOM, PSD_HALF_X, PSD_TOP, RING_HALF_X,
                          RING_TOP, tail_geometry)
from zocal.pcells.follower import ground_head
from zocal.slice import LANE, TAP_COLUMN_BOTTOM, Slice

NAME = "zc_div2_x1"
REQUIRED = {**template.TAIL_CELL, "follower.nx": int, "follower.w": float, "follower.l": float}

# the first tap column's inset from the keep-out
FIRST_TAP_INSET = 0.24
LANE_PITCH = 0.48
# gap between facing tap columns, and from the last tap column to the edge lanes
CORE_GAP = 0.3
LANE_GAP = 0.4
# master outputs M, M_N and slave outputs S, S_N on the local tracks, one above and one below the upper row,
# chosen so that no master wire runs beside a slave wire
MASTER_OUTPUTS = (20, 15)
SLAVE_OUTPUTS = (14, 20)
# inside tracks of the bus: the clock pair has three free tracks between its wires, and the tap pair runs on the
# outermost local tracks, away from the clock pair and every local pair
INSIDE = {"CK": 30, "CK_N": 26, "TAP_IN": 44, "TAP_IN_N": 5}
# the slave feeds the master back above the data pair; S climbs on the lane of its loaded collector and S_N on a
# lane of its own over the slave's first data device
FEEDBACK = {"S": 38, "S_N": 40}
# follower outputs climb past the bus to these tracks, right of the feedback
DETOUR = {"Q": 38, "Q_N": 40}
# lane slots at the left and right edge, counted in lane pitches. A wire that leaves a track and one that arrives
# on it are two slots apart, so their Metal2 ends keep their space. The first left slot stays empty, because the
# left neighbour's T3 wire ends there, and the bus lanes on the right stay clear of the Q lanes.
LEFT_SLOTS = {"TAP_IN": 1, "TAP_IN_N": 2, "CK_N": 4}
RIGHT_SLOTS = {"TAP_IN_N": -7, "TAP_IN": -6, "CK": -4, "Q_N": -2, "Q": 0}
# A follower's base lane couples to its own emitter lane, so the base lane is kept at the outer lane offset, and
# S_N drops to the track of S between the followers to keep both base lanes short.
BASE_LANE = LANE_OUTER
BASE_TRACK = 14
# S_N runs four tracks under TAP_IN over the master and S six, so a VEE shield lies between them, tied to VEE_HIGH
# this many lanes left of the master's D lane
SHIELD = 42
SHIELD_TIE_LANES = 4
# Metal1 riser from a follower's collector to VCC, x from the device centre
COLLECTOR_RISER_X = 0.4
COLLECTOR_RISER_WIDTH = 0.4


def build(case=None, template_path=template.SLICE_FILE):
    case = case or template.case(NAME, required=REQUIRED)
    t = template.load(template_path)
    follower = case["follower"]
    fw, fl, fnx = follower["w"], follower["l"], follower["nx"]

    # columns: master, slave, followers, edge lanes
    master = LatchCore(case, t.keepout + FIRST_TAP_INSET, template_path)
    slave = LatchCore(case, round(master.right + CORE_GAP, 3), template_path)
    tap_left = round(slave.right + CORE_GAP, 3)
    first = round(tap_left + t.tap_column_width + t.tap_to_ring + RING_HALF_X, 3)
    _, _, follower_pitch = tail_geometry(fnx, fw, fl, 1)
    second = round(first + follower_pitch, 3)
    # the last tap column clears the second pull-down's EXTBlock by EXTB.c
    tap_right = round(second + tail_end(fnx, fw, fl) + pdk.rule("EXTB_c") + TAP_PSD_OVERHANG, 3)
    span = -min(RIGHT_SLOTS.values()) * LANE_PITCH
    cell = Slice(NAME, tap_right + t.tap_column_width + LANE_GAP + span + LANE + t.keepout, template_path)
    # Q lands on its edge track within half a lane of the keep-out, as in zc_latch_x1
    left = {name: round(t.keepout + VIA_LANDING / 2 + LANE_PITCH * slot, 3) for name, slot in LEFT_SLOTS.items()}
    right = {name: round(cell.width - t.keepout - LANE / 2 + LANE_PITCH * slot, 3)
             for name, slot in RIGHT_SLOTS.items()}
    half = t.track_width / 2
    inside = {name: t.track_y(index) for name, index in INSIDE.items()}

    # divider bus: CK enters on T1 and TAP_IN on T2, each wire climbs or drops to its inside track
    ck_p, ck_n = cell.edge_pin("CK", "T1", "left", (right["CK"] + half, left["CK_N"] + half))
    tap_p, tap_n = cell.edge_pin("TAP_IN", "T2", "left", (left["TAP_IN"] + half, left["TAP_IN_N"] + half))
    cell.lane(left["CK_N"], ck_n, inside["CK_N"])
    cell.lane(left["TAP_IN"], tap_p, inside["TAP_IN"])
    cell.wire(inside["TAP_IN"], left["TAP_IN"] - half, right["TAP_IN"] + half)
    cell.lane(left["TAP_IN_N"], tap_n, inside["TAP_IN_N"])
    cell.wire(inside["TAP_IN_N"], left["TAP_IN_N"] - half, right["TAP_IN_N"] + half)

    # divider bus: CK leaves on T2 and TAP_IN on T3; CK_N stays on its inside track, which is T2 N
    out_p, out_n = cell.edge_pin("CK", "T2", "right", (right["CK"] - half, left["CK_N"] - half))
    cell.lane(right["CK"], ck_p, out_p)
    out_p, out_n = cell.edge_pin("TAP_IN", "T3", "right", (right["TAP_IN"] - half, right["TAP_IN_N"] - half))
    cell.lane(right["TAP_IN"], inside["TAP_IN"], out_p)
    cell.lane(right["TAP_IN_N"], inside["TAP_IN_N"], out_n)

    # master, transparent while CK is low, data from the slave's feedback tracks
    clock = (inside["CK"], inside["CK_N"])
    feedback_s, feedback_sn = t.track_y(FEEDBACK["S"]), t.track_y(FEEDBACK["S_N"])
    m_ports = master.draw(cell, TrackData(feedback_sn, feedback_s), clock, crossed=True, outputs=MASTER_OUTPUTS,
                          reach=(slave.c0 - LANE_NEAR, slave.c1 - LANE_NEAR))
    m, m_n = m_ports.outputs

    # slave, transparent while CK is high, data from M and M_N
    base_first = first - BASE_LANE
    base_second = second - BASE_LANE
    drop = round((first + PIN_VIA + base_second) / 2, 3)
    s_ports = slave.draw(cell, TrackData(m.y, m_n.y), clock, crossed=False, outputs=SLAVE_OUTPUTS,
                         reach=(base_first, drop))
    s, s_n = s_ports.outputs

    # one pSD over facing tap columns, which would otherwise lie under pSD.b apart
    for facing in ((master.right, slave.left), (slave.right, tap_left)):
        cell.paint.rect("pSD", facing[0], TAP_COLUMN_BOTTOM - TAP_PSD_OVERHANG, facing[1], t.row_upper + PSD_TOP)

    # feedback to the master's data lanes
    lane_d, lane_dn = m_ports.data
    climb_s, climb_sn = slave.c1 + LANE_NEAR, slave.c0 + LANE_NEAR
    cell.lane(climb_s, s.y, feedback_s)
    cell.wire(feedback_s, lane_dn - half, climb_s + half)
    cell.lane(climb_sn, s_n.y, feedback_sn)
    cell.wire(feedback_sn, lane_d - half, climb_sn + half)

    # shield over the feedback
    tie = round(lane_d - SHIELD_TIE_LANES * LANE_PITCH, 3)
    cell.wire(t.track_y(SHIELD), tie - half, climb_s + half)
    cell.lane(tie, t.track_y(SHIELD), t.track("VEE_HIGH"))

    # output followers and their taps
    for x in (first, second):
        cell.add("EmitterFollower", {"nx": fnx, "w": fw, "l": fl}, x, t.row_lower)
    follower_taps(cell, t, tap_left, tap_right, first)
    for x in (first, second):
        follower_supplies(cell, t, x, fnx, fw, fl)

    # follower bases from S and S_N
    base_y = t.row_lower + BASE_Y
    low_sn = t.track_y(BASE_TRACK)
    cell.lane(drop, s_n.y, low_sn)
    cell.wire(low_sn, drop - half, base_second + half)
    for x, lane, y in ((first, base_first, s.y), (second, base_second, low_sn)):
        pad(cell, x, base_y, -1, lane)
        cell.lane(lane, base_y, y)

    # Q and Q_N climb over the bus and drop to their edge tracks at the keep-out
    edge_q, edge_qn = cell.edge_pin("Q", "T1", "right", (right["Q"] - half, right["Q_N"] - half))
    for name, x, y in (("Q", first, edge_q), ("Q_N", second, edge_qn)):
        emitter = x + PIN_VIA
        detour = t.track_y(DETOUR[name])
        cell.lane(emitter, t.row_lower, detour)
        cell.wire(detour, emitter - half, right[name] + half)
        cell.lane(right[name], detour, y)

    cell.finish()
    return cell


def tail_end(nx, w, l):
    """Right end of a follower's pull-down EXTBlock, from the device centre."""
    _, right, _ = ground_head(nx, w, l)
    return right + HEAD_BLOCK_END


def pad(cell, device_x, y, side, lane):
    landing = VIA_LANDING / 2
    via = device_x + side * PIN_VIA
    cell.paint.via("Metal1", "Metal2", via, y, None, None)
    cell.paint.rect("Metal2", min(via, lane) - landing, y - landing, max(via, lane) + landing, y + landing)


def follower_taps(cell, t, left, right, first):
    low, up = t.row_lower, t.row_upper
    rows = (low + PSD_BOTTOM, up + PSD_TOP)
    reach_left = (first - PSD_HALF_X, first - PSD_HALF_X)
    for x, reach in ((left, reach_left), (right, (right, right))):
        cell.tie_guards(cell.pair_tap(x, TAP_COLUMN_BOTTOM, up + RING_TOP, reach, rows))


def follower_supplies(cell, t, x, nx, w, l):
    low = t.row_lower
    cell.connect_to_rail(x + COLLECTOR_RISER_X, low + COLLECTOR_PIN_BOTTOM, "VCC", width=COLLECTOR_RISER_WIDTH)
    left, right, bottom = ground_head(nx, w, l)
    cell.connect_to_rail(x + (left + right) / 2, low + bottom + GROUND_HEAD_OVERLAP, "VEE", width=right - left)
