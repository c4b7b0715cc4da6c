from zocal import pdk, template
from zocal.layout import VIA_LANDING
from zocal.pcells import (BASE_Y, COLLECTOR_PIN_BOTTOM, COLLECTOR_Y, EMITTER_PITCH, NPNG2_D2_SPACE, PSD_BOTTOM,
                          PSD_HALF_X, PSD_TOP, RING_HALF_X, RING_TOP, RPPD_HEAD, RPPD_HEAD_METAL, STRAP_WIDTH,
                          TRANS_TOP, block_overhang, tail_ground_head)
from zocal.slice import LANE, TAP_COLUMN_BOTTOM, Slice

NAME = "zc_latch_x1"
REQUIRED = template.TAIL_CELL

# Metal3 lane offsets from a device centre, and the Via1 offset on a base or collector pin
LANE_NEAR = 0.96
LANE_FAR = 1.44
PIN_VIA = 0.6

# x offsets of the columns, the output lanes and the tail jog
FIRST_TAP_INSET = 0.24
OUTPUT_LANE_GAP = 0.5
OUTPUT_LANE_PITCH = 0.48
TAIL_JOG = 1.7
# hold-pair collector risers, x from the device centre
COLLECTOR_RISER = (0.55, 0.85)
# the VEE drop overlaps the emitter resistor's free head by this much
GROUND_HEAD_OVERLAP = 0.3


def build(case=None, template_path=template.SLICE_FILE):
    case = case or template.case(NAME)
    t = template.load(template_path)
    nx = case["cell"]["nx"]
    w, l = case["load"]["w"], case["load"]["l"]
    tail_nx = case["tail"]["nx"]
    units = case["tail"]["emitter_units"]

    # columns: tap, two devices, tap, two devices, tap, output lanes
    pitch, tap, gap = t.hbt_pitch, t.tap_column_width, t.tap_to_ring
    taps = [round(t.keepout + FIRST_TAP_INSET, 3)]
    # a tail of several emitters ends under QD1, so the columns move right by its extra emitters
    c0 = taps[0] + tap + gap + RING_HALF_X + (tail_nx - 1) * EMITTER_PITCH
    tail_x = c0 - (tail_nx - 1) * EMITTER_PITCH
    c1 = c0 + pitch
    taps.append(round(c1 + RING_HALF_X + gap, 3))
    c2 = taps[1] + tap + gap + RING_HALF_X
    c3 = c2 + pitch
    taps.append(round(c3 + RING_HALF_X + gap, 3))
    lane_q = taps[2] + tap + OUTPUT_LANE_GAP
    lane_qn = lane_q + OUTPUT_LANE_PITCH
    cell = Slice(NAME, lane_qn + LANE / 2 + t.keepout, template_path)
    low, up = t.row_lower, t.row_upper

    # devices
    pair = {"nx": nx, "spacing": pitch}
    cell.add("DiffPair", pair, c0, up)
    cell.add("DiffPair", pair, c2, up)
    clock_spacing = round(c2 - c1, 3)
    cell.add("DiffPair", {"nx": nx, "spacing": clock_spacing}, c1, low)
    cell.add("TailSource", {"nx": tail_nx, "w": w, "l": l, "units": units}, tail_x, low)

    # loads clear the ring's pSD by EXTB.c and TRANS by npnG2.d2
    overhang = block_overhang()
    load_y = up + PSD_TOP + pdk.rule("EXTB_c") + overhang + w / 2
    load_y = round(max(load_y, up + TRANS_TOP + NPNG2_D2_SPACE + overhang + w / 2), 3)
    cell.add("LoadPair", {"device": case["load"]["device"], "w": w, "l": l, "spacing": pitch}, c0, load_y)

    # substrate taps on both sides of every pair
    rows = (low + PSD_BOTTOM, up + PSD_TOP)
    reaches = [(c0 - PSD_HALF_X, c0 - PSD_HALF_X), (c1 + PSD_HALF_X, c2 - PSD_HALF_X), (c3 + PSD_HALF_X, c3 + PSD_HALF_X)]
    for x, reach in zip(taps, reaches):
        cell.tie_guards(cell.pair_tap(x, TAP_COLUMN_BOTTOM, up + RING_TOP, reach, rows))

    paint = cell.paint
    landing = VIA_LANDING / 2
    track = t.track_width

    def pad(device_x, y, side, lane):
        via = device_x + side * PIN_VIA
        paint.via("Metal1", "Metal2", via, y, None, None)
        paint.rect("Metal2", min(via, lane) - landing, y - landing, max(via, lane) + landing, y + landing)

    # inputs D, D_N to the data pair's bases
    lane_d, lane_dn = c0 - LANE_FAR, c1 - LANE_FAR
    data_p, data_n = cell.edge_pin("D", "data", "left", (lane_d + track / 2, lane_dn + track / 2))
    pad(c0, up + BASE_Y, -1, lane_d)
    cell.lane(lane_d, data_p, up + BASE_Y)
    pad(c1, up + BASE_Y, -1, lane_dn)
    cell.lane(lane_dn, data_n, up + BASE_Y)

    # clock pair, passed through and tapped
    clock_p, clock_n = cell.through_pair("CK", "clock")
    pad(c1, low + BASE_Y, -1, c1 - LANE_NEAR)
    cell.lane(c1 - LANE_NEAR, clock_p, low + BASE_Y)
    pad(c2, low + BASE_Y, 1, c2 + LANE_NEAR)
    cell.lane(c2 + LANE_NEAR, clock_n, low + BASE_Y)

    # tail bias
    pad(c0, low + BASE_Y, 1, c0 + LANE_NEAR)
    cell.lane(c0 + LANE_NEAR, t.track("VBIAS"), low + BASE_Y)

    # data pair emitters to the clock device's collector
    paint.hwire("Metal2", c1, c1 + LANE_FAR + landing, up, STRAP_WIDTH)
    pad(c1, low + COLLECTOR_Y, 1, c1 + LANE_FAR)
    cell.lane(c1 + LANE_FAR, up, low + COLLECTOR_Y)

    # hold pair emitters to the other clock device's collector
    paint.hwire("Metal2", c2 - LANE_FAR - landing, c2, up, STRAP_WIDTH)
    pad(c2, low + COLLECTOR_Y, -1, c2 - LANE_FAR)
    cell.lane(c2 - LANE_FAR, up, low + COLLECTOR_Y)

    # clock pair emitters to the tail collector, all on Metal2
    jog = c0 + TAIL_JOG
    pad(c0, low + COLLECTOR_Y, 1, jog)
    paint.vwire("Metal2", jog, low - STRAP_WIDTH / 2, low + COLLECTOR_Y + landing, STRAP_WIDTH)
    paint.hwire("Metal2", jog - STRAP_WIDTH / 2, c1, low, STRAP_WIDTH)

    # emitter resistor to VEE
    left, right, bottom = tail_ground_head(tail_nx, w, l, units)
    cell.connect_to_rail(tail_x + (left + right) / 2, low + bottom + GROUND_HEAD_OVERLAP, "VEE", width=right - left)

    # loads: VCC on the left head, collector riser on the right head
    head_left = (-l / 2 - RPPD_HEAD, -l / 2 - RPPD_HEAD + RPPD_HEAD_METAL)
    head_right = (l / 2 + RPPD_HEAD - RPPD_HEAD_METAL, l / 2 + RPPD_HEAD)
    for x in (c0, c1):
        paint.rect("Metal1", x + head_right[0], up + COLLECTOR_PIN_BOTTOM, x + head_right[1], load_y)
        cell.connect_to_rail(x + sum(head_left) / 2, load_y, "VCC", width=head_left[1] - head_left[0])

    # hold pair collectors rise to the local tracks
    q_track, qn_track = t.track_y(20), t.track_y(21)
    riser = COLLECTOR_RISER
    paint.rect("Metal1", c2 + riser[0], up + COLLECTOR_PIN_BOTTOM, c2 + riser[1], qn_track + track / 2)
    paint.rect("Metal1", c3 + riser[0], up + COLLECTOR_PIN_BOTTOM, c3 + riser[1], q_track + track / 2)
    middle = sum(riser) / 2
    head = sum(head_right) / 2

    # Q joins the right load, QH2's collector and QH1's base
    paint.hwire("Metal2", c1 + head - track / 2, lane_q + landing, q_track, track)
    paint.via("Metal1", "Metal2", c1 + head, q_track, None, None)
    paint.via("Metal1", "Metal2", c3 + middle, q_track, None, None)
    pad(c2, up + BASE_Y, 1, c2 + LANE_FAR)
    cell.lane(c2 + LANE_FAR, up + BASE_Y, q_track)

    # Q_N joins the left load, QH1's collector and QH2's base
    paint.hwire("Metal2", c0 + head - track / 2, lane_qn + landing, qn_track, track)
    paint.via("Metal1", "Metal2", c0 + head, qn_track, None, None)
    paint.via("Metal1", "Metal2", c2 + middle, qn_track, None, None)
    pad(c3, up + BASE_Y, 1, c3 + LANE_FAR)
    cell.lane(c3 + LANE_FAR, up + BASE_Y, qn_track)

    # outputs to the right edge
    out_p, out_n = cell.edge_pin("Q", "data", "right", (lane_q - track / 2, lane_qn - track / 2))
    cell.lane(lane_q, q_track, out_p)
    cell.lane(lane_qn, qn_track, out_n)

    cell.finish()
    return cell
