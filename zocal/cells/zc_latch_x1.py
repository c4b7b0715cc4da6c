from zocal import template
from zocal.pcells import (BASE_Y, COLLECTOR_Y, EMITTER_PITCH, PSD_BOTTOM, PSD_HALF_X, PSD_TOP, RING_HALF_X,
                          TRANS_TOP, tail_ground_head)
from zocal.slice import Slice

NAME = "zc_latch_x1"
REQUIRED = template.TAIL_CELL

# Metal3 lane offsets from a device centre, and the Via1 offset on a base or collector pin
LANE_NEAR = 0.96
LANE_FAR = 1.44
PIN_VIA = 0.6


def build(case=None, template_path=template.SLICE_FILE):
    case = case or template.case(NAME)
    t = template.load(template_path)
    nx = case["cell"]["nx"]
    w, l = case["load"]["w"], case["load"]["l"]
    tail_nx = case["tail"]["nx"]
    units = case["tail"]["emitter_units"]

    # columns: tap, two devices, tap, two devices, tap, output lanes
    pitch, tap, gap = t.hbt_pitch, t.tap_column_width, t.tap_to_ring
    taps = [round(t.keepout + 0.24, 3)]
    # a tail of several emitters ends under QD1, so the columns move right by its extra emitters
    c0 = taps[0] + tap + gap + RING_HALF_X + (tail_nx - 1) * EMITTER_PITCH
    tail_x = c0 - (tail_nx - 1) * EMITTER_PITCH
    c1 = c0 + pitch
    taps.append(round(c1 + RING_HALF_X + gap, 3))
    c2 = taps[1] + tap + gap + RING_HALF_X
    c3 = c2 + pitch
    taps.append(round(c3 + RING_HALF_X + gap, 3))
    lane_q = taps[2] + tap + 0.5
    lane_qn = lane_q + 0.48
    cell = Slice(NAME, lane_qn + 0.1 + t.keepout, template_path)
    low, up = t.row_lower, t.row_upper

    # devices
    pair = {"nx": nx, "spacing": pitch}
    cell.add("DiffPair", pair, f"zc_diffpair_nx{nx}_s{_tag(pitch)}", c0, up)
    cell.add("DiffPair", pair, f"zc_diffpair_nx{nx}_s{_tag(pitch)}", c2, up)
    clock_spacing = round(c2 - c1, 3)
    cell.add("DiffPair", {"nx": nx, "spacing": clock_spacing}, f"zc_diffpair_nx{nx}_s{_tag(clock_spacing)}", c1, low)
    tail = {"nx": tail_nx, "w": w, "l": l, "units": units}
    cell.add("TailSource", tail, f"zc_tail_nx{tail_nx}_w{_tag(w)}_l{_tag(l)}", tail_x, low)
    load_y = up + PSD_TOP + 0.31 + 0.2 + w / 2
    load_y = round(max(load_y, up + TRANS_TOP + 1.1 + w / 2), 3)
    cell.add("LoadPair", {"device": case["load"]["device"], "w": w, "l": l, "spacing": pitch},
             f"zc_loadpair_w{_tag(w)}_l{_tag(l)}_s{_tag(pitch)}", c0, load_y)

    # substrate taps on both sides of every pair
    rows = (low + PSD_BOTTOM, up + PSD_TOP)
    reaches = [(c0 - PSD_HALF_X, c0 - PSD_HALF_X), (c1 + PSD_HALF_X, c2 - PSD_HALF_X), (c3 + PSD_HALF_X, c3 + PSD_HALF_X)]
    for x, reach in zip(taps, reaches):
        cell.tie_guards(cell.pair_tap(x, 2.3, up + 3.58, reach, rows))

    paint = cell.paint

    def pad(device_x, y, side, lane):
        via = device_x + side * PIN_VIA
        paint.via("Metal1", "Metal2", via, y, None, None)
        paint.rect("Metal2", min(via, lane) - 0.145, y - 0.145, max(via, lane) + 0.145, y + 0.145)

    # inputs D, D_N to the data pair's bases
    lane_d, lane_dn = c0 - LANE_FAR, c1 - LANE_FAR
    data_p, data_n = cell.edge_pin("D", "data", "left", (lane_d + 0.2, lane_dn + 0.2))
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
    paint.hwire("Metal2", c1, c1 + LANE_FAR + 0.145, up, 0.4)
    pad(c1, low + COLLECTOR_Y, 1, c1 + LANE_FAR)
    cell.lane(c1 + LANE_FAR, up, low + COLLECTOR_Y)

    # hold pair emitters to the other clock device's collector
    paint.hwire("Metal2", c2 - LANE_FAR - 0.145, c2, up, 0.4)
    pad(c2, low + COLLECTOR_Y, -1, c2 - LANE_FAR)
    cell.lane(c2 - LANE_FAR, up, low + COLLECTOR_Y)

    # clock pair emitters to the tail collector, all on Metal2
    jog = c0 + 1.7
    pad(c0, low + COLLECTOR_Y, 1, jog)
    paint.vwire("Metal2", jog, low - 0.2, low + COLLECTOR_Y + 0.145, 0.4)
    paint.hwire("Metal2", jog - 0.2, c1, low, 0.4)

    # emitter resistor to VEE
    left, right, bottom = tail_ground_head(tail_nx, w, l, units)
    cell.connect_to_rail(tail_x + (left + right) / 2, low + bottom + 0.3, "VEE", width=right - left)

    # loads: VCC on the left head, collector riser on the right head
    head_left = (-l / 2 - 0.43, -l / 2 - 0.13)
    head_right = (l / 2 + 0.13, l / 2 + 0.43)
    for x in (c0, c1):
        paint.rect("Metal1", x + head_right[0], up + 1.01, x + head_right[1], load_y)
        cell.connect_to_rail(x + sum(head_left) / 2, load_y, "VCC", width=head_left[1] - head_left[0])

    # hold pair collectors rise to the local tracks
    q_track, qn_track = t.track_y(20), t.track_y(21)
    riser = (0.55, 0.85)
    paint.rect("Metal1", c2 + riser[0], up + 1.01, c2 + riser[1], qn_track + 0.2)
    paint.rect("Metal1", c3 + riser[0], up + 1.01, c3 + riser[1], q_track + 0.2)
    middle = sum(riser) / 2
    head = sum(head_right) / 2

    # Q joins the right load, QH2's collector and QH1's base
    paint.hwire("Metal2", c1 + head - 0.2, lane_q + 0.145, q_track, 0.4)
    paint.via("Metal1", "Metal2", c1 + head, q_track, None, None)
    paint.via("Metal1", "Metal2", c3 + middle, q_track, None, None)
    pad(c2, up + BASE_Y, 1, c2 + LANE_FAR)
    cell.lane(c2 + LANE_FAR, up + BASE_Y, q_track)

    # Q_N joins the left load, QH1's collector and QH2's base
    paint.hwire("Metal2", c0 + head - 0.2, lane_qn + 0.145, qn_track, 0.4)
    paint.via("Metal1", "Metal2", c0 + head, qn_track, None, None)
    paint.via("Metal1", "Metal2", c2 + middle, qn_track, None, None)
    pad(c3, up + BASE_Y, 1, c3 + LANE_FAR)
    cell.lane(c3 + LANE_FAR, up + BASE_Y, qn_track)

    # outputs to the right edge
    out_p, out_n = cell.edge_pin("Q", "data", "right", (lane_q - 0.2, lane_qn - 0.2))
    cell.lane(lane_q, q_track, out_p)
    cell.lane(lane_qn, qn_track, out_n)

    cell.finish()
    return cell


def _tag(value):
    return f"{value:g}".replace(".", "p")
