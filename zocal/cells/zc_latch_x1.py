from zocal import template
from zocal.cells.latch_core import LANE_OUTER, EdgeData, LatchCore
from zocal.slice import LANE, Slice

NAME = "zc_latch_x1"
REQUIRED = template.TAIL_CELL

# the first tap column's inset from the keep-out
FIRST_TAP_INSET = 0.24
# Q and Q_N lanes: clear of the last tap column, and one free lane between them
OUTPUT_LANE_GAP = 0.5
OUTPUT_LANE_PITCH = 0.48
OUTPUT_TRACKS = (20, 15)


def build(case=None, template_path=template.SLICE_FILE):
    case = case or template.case(NAME)
    t = template.load(template_path)
    core = LatchCore(case, t.keepout + FIRST_TAP_INSET, template_path)

    # Q_N drops onto its edge track at the keep-out, so Q and Q_N are neighbours only from there on
    lane_q = core.c3 + LANE_OUTER
    lane_qn = max(core.right + OUTPUT_LANE_GAP, lane_q + 2 * OUTPUT_LANE_PITCH)
    cell = Slice(NAME, lane_qn + LANE / 2 + t.keepout, template_path)
    lane_qn = round(cell.width - t.keepout - LANE / 2, 3)

    cell.through_pair("CK", "clock")
    ports = core.draw(cell, EdgeData("data"), "clock", crossed=False, outputs=OUTPUT_TRACKS, reach=(lane_q, lane_qn))

    # outputs to the right edge
    q, qn = ports.outputs
    half = t.track_width / 2
    out_p, out_n = cell.edge_pin("Q", "data", "right", (lane_q - half, lane_qn - half))
    cell.lane(lane_q, q.y, out_p)
    cell.lane(lane_qn, qn.y, out_n)

    cell.finish()
    return cell
