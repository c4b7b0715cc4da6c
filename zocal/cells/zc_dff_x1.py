from zocal import pdk, template
from zocal.cells.latch_core import LANE_NEAR, LANE_OUTER, EdgeData, LatchCore, TrackData
from zocal.frame import TAP_PSD_OVERHANG
from zocal.slice import LANE, Slice

NAME = "zc_dff_x1"
REQUIRED = template.TAIL_CELL

# the first tap column's inset from the keep-out
FIRST_TAP_INSET = 0.24
# Q and Q_N lanes: clear of the last tap column, and one free lane between them
OUTPUT_LANE_GAP = 0.5
OUTPUT_LANE_PITCH = 0.48
# M runs above the upper row and M_N below it. The slave puts Q below the row and Q_N above it, so that each
# slave output starts right of where the master wire on its side ends and none runs beside M or M_N.
MASTER_TRACKS = (20, 15)
SLAVE_TRACKS = (15, 20)


def build(case=None, template_path=template.SLICE_FILE):
    case = case or template.case(NAME)
    t = template.load(template_path)
    master = LatchCore(case, t.keepout + FIRST_TAP_INSET, template_path)
    core_gap = pdk.rule("pSD_b") + 2 * TAP_PSD_OVERHANG
    slave = LatchCore(case, round(master.right + core_gap, 3), template_path)

    # slice width from the slave's output lanes
    lane_q = slave.c3 + LANE_OUTER
    lane_qn = max(slave.right + OUTPUT_LANE_GAP, lane_q + 2 * OUTPUT_LANE_PITCH)
    cell = Slice(NAME, lane_qn + LANE / 2 + t.keepout, template_path)
    lane_qn = round(cell.width - t.keepout - LANE / 2, 3)

    cell.through_pair("CK", "clock")

    # master, transparent while CK is low
    data_p = round(slave.c0 - LANE_NEAR, 3)
    data_n = round(slave.c1 - LANE_NEAR, 3)
    ports = master.draw(cell, EdgeData("data"), "clock", crossed=True, outputs=MASTER_TRACKS, reach=(data_p, data_n))
    m, m_n = ports.outputs

    # slave, transparent while CK is high, fed by M and M_N where the master's tracks end
    ports = slave.draw(cell, TrackData(m.y, m_n.y), "clock", crossed=False, outputs=SLAVE_TRACKS,
                       reach=(lane_q, lane_qn))
    if ports.data != (data_p, data_n):
        raise ValueError(f"slave data lanes at {ports.data}, the master's tracks end at {(data_p, data_n)}")

    # outputs to the right edge
    q, qn = ports.outputs
    half = t.track_width / 2
    out_p, out_n = cell.edge_pin("Q", "data", "right", (lane_q - half, lane_qn - half))
    cell.lane(lane_q, q.y, out_p)
    cell.lane(lane_qn, qn.y, out_n)

    cell.finish()
    return cell
