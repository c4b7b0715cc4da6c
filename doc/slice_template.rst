Slice template
==============

Every Zocal slice has the same height, the same VCC and VEE rails and the same
grid of horizontal Metal2 tracks. A block is one row of slices placed side by
side, all unmirrored (R0), and the slices connect only where their tracks meet
at the shared edge. The numbers below are defined once, in ``tech/slice.toml``,
and every generator reads them from there. No PCell or cell sets its own
height.

Template numbers
----------------

Track *k* is centred at 0.42 + 0.84 *k* µm above the bottom edge. Lengths are
in µm and lie on the kit's 5 nm grid.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - item
     - value
     - reason
   * - slice height
     - 41.58
     - Eleven rows of the kit's 3.78 µm CoreSite, so slices line up with
       standard-cell rows.
   * - slice width
     - a multiple of 0.48
     - The CoreSite width and the rail via pitch, so the rail via arrays
       continue across every abutment.
   * - edge keep-out
     - 0.72 from the left and right edge
     - Only the rails, the tap strip, edge pins and track wires may be drawn
       there. Devices and local wiring of two neighbours therefore stay at
       least 1.44 µm apart, and everything that does reach the edge is drawn
       to continue into the neighbour.
   * - tracks
     - Metal2, 0.40 wide, 0.84 pitch
     - The pitch is twice the 0.42 µm pitch of the kit's horizontal routing
       layers. The 0.44 µm space between tracks clears Mn.e (0.24 µm), which
       applies because the tracks are wider than 0.39 µm.
   * - usable tracks
     - 4 to 44
     - Tracks 0 to 3 and 45 to 49 lie under the 3.0 µm rail straps or closer
       to them than Mn.b (0.21 µm). Track 4 is 0.58 µm above the VEE strap and
       track 44 is 1.0 µm below the VCC strap.
   * - VCC rail
     - top edge, Metal1 2.0, Metal2 to Metal5 3.0 each
     - At 10 mA per fed end, Metal1 carries at most 17% of the current
       (0.84 mA/µm against 1 mA/µm) and each strap at most 29%
       (0.96 mA/µm against 2 mA/µm), each layer taken at its lowest sheet
       resistance with the others at their highest (SG13G2 Process
       Specification, sections 2.13 and 2.15). The rail check
       ``python -m zocal.checks.rails`` computes these shares and counts the
       vias of each rail, at least 35 per cut layer.
   * - VEE rail
     - bottom edge, same stack as VCC
     - As for VCC. VEE is also the substrate.
   * - rail via arrays
     - 4 rows per cut layer, columns on a 0.48 pitch starting 0.24 from each
       edge
     - A 0.19 µm via on a 0.48 µm pitch leaves 0.29 µm, the V1.b1 space for
       arrays of more than three rows and columns. Because the first and last
       columns sit half a pitch from the edge, the array continues across an
       abutment at the same 0.29 µm space.
   * - substrate-tap strip
     - ptap1, 1.0 wide, centred 1.0 above the bottom edge, inset 0.19 from
       each side edge
     - The strip lies under the VEE Metal1 and is contacted to it. The inset
       leaves 0.38 µm between the strips of two neighbours and 0.32 µm between
       their pSD, which keeps pSD.b (0.31 µm).
   * - lower HBT row
     - centred at 7.56, midway between tracks 8 and 9
     - The kit draws the npn13G2 emitter on Metal2, and the base and collector
       pads of a row are on Metal2 too. Tracks 7 to 10 therefore carry no
       pass-through wire.
   * - upper HBT row
     - centred at 15.12, midway between tracks 17 and 18
     - As for the lower row. Tracks 16 to 19 carry no pass-through wire.
   * - HBT ring pitch
     - 5.8
     - The two devices of a pair share their substrate-tie rings, which
       npnG2.f allows. An Nx=1 ring is 6.3 µm wide, so neighbours overlap by
       0.5 µm.
   * - tap columns
     - ptap1, 0.78 wide, 0.3 from a ring, on both sides of every pair
     - Vertical strips that rise from just above the VEE rail. Their Metal1 is
       joined to the VEE rail.

Track map
---------

A differential pair uses two adjacent tracks with P on the upper one. Pairs are
separated by one empty track, so they repeat every 2.52 µm. VBIAS has its own
track with a VEE guard track on each side. Each slice ties both guard tracks
to VEE (zc_latch_x1 does so with Via1 on every tap column).

.. list-table::
   :header-rows: 1
   :widths: 22 18 16 44

   * - tracks
     - centre (µm)
     - class
     - use
   * - 11
     - 9.66
     -
     - VEE guard below VBIAS
   * - 12
     - 10.50
     - bias
     - VBIAS
   * - 13
     - 11.34
     -
     - VEE guard above VBIAS
   * - 36 (P), 35 (N)
     - 30.66, 29.82
     - L0
     - data
   * - 33 (P), 32 (N)
     - 28.14, 27.30
     - L1
     - clock
   * - 30 (P), 29 (N)
     - 25.62, 24.78
     - L1
     - divider bus T1
   * - 27 (P), 26 (N)
     - 23.10, 22.26
     - L1
     - divider bus T2
   * - 24 (P), 23 (N)
     - 20.58, 19.74
     - L1
     - divider bus T3
   * - 22, 25, 28, 31, 34, 37
     -
     -
     - separators, always empty
   * - 4, 5, 14, 15, 20, 21, 38 to 44
     -
     -
     - local wiring inside a slice
   * - 7 to 10, 16 to 19
     -
     -
     - taken by the HBT rows

Slice edges
-----------

The edge table in ``tech/slice.toml`` states, for every slice, what lies on
each track group at its left and right edge. A signal that leaves one slice on
the right enters its right-hand neighbour on the same tracks, so this table
fixes which output feeds which input.

.. list-table::
   :header-rows: 1
   :widths: 18 9 11 11 11 11 13 16

   * - slice
     - edge
     - data
     - clock
     - T1
     - T2
     - T3
     - VBIAS
   * - zc_latch_x1
     - left
     - D
     - CK
     - pass
     - pass
     - pass
     - VBIAS
   * - zc_latch_x1
     - right
     - Q
     - CK
     - pass
     - pass
     - pass
     - VBIAS
   * - zc_dff_x1
     - left
     - D
     - CK
     - pass
     - pass
     - pass
     - VBIAS
   * - zc_dff_x1
     - right
     - Q
     - CK
     - pass
     - pass
     - pass
     - VBIAS
   * - zc_div2_x1
     - left
     - pass
     - pass
     - CK
     - TAP_IN
     - end
     - VBIAS
   * - zc_div2_x1
     - right
     - pass
     - pass
     - Q
     - CK
     - TAP_IN
     - VBIAS
   * - zc_buf_x1
     - left
     - pass
     - A
     - end
     - pass
     - pass
     - VBIAS
   * - zc_buf_x1
     - right
     - pass
     - A
     - Y
     - pass
     - pass
     - VBIAS
   * - zc_lsf_x1
     - left
     - A
     - pass
     - end
     - pass
     - pass
     - VBIAS
   * - zc_lsf_x1
     - right
     - end
     - pass
     - Y
     - pass
     - pass
     - VBIAS
   * - zc_and2_x1
     - left
     - A
     - pass
     - B
     - pass
     - pass
     - VBIAS
   * - zc_and2_x1
     - right
     - Y
     - pass
     - B
     - pass
     - pass
     - VBIAS
   * - zc_bias
     - left
     - pass
     - pass
     - pass
     - pass
     - pass
     - VBIAS
   * - zc_bias
     - right
     - pass
     - pass
     - pass
     - pass
     - pass
     - VBIAS

A pin name means that the pair meets the edge as that pin, with its ``_N``
partner on the lower track. A pin name that appears at both edges of one group
is a wire that runs through and is tapped inside (CK in zc_latch_x1, A in
zc_buf_x1, B in zc_and2_x1). "pass" is a wire that runs through unbroken and
that nothing inside the slice touches. "end" marks the side on which a track
group is empty: at a left edge the incoming wire stops inside the slice, and at
a right edge nothing leaves on that track.

The divider bus shifts by one pair in every zc_div2_x1, which is the only slice
in which a track changes its role. The stage clocks on its left T1 (pin CK) and
drives its output Q on its right T1. Its clock input leaves again on the right
T2, the pair that enters on the left T2 leaves on the right T3 (pin TAP_IN at
both ends), and the pair that enters on the left T3 ends inside. After a
zc_buf_x1 and three zc_div2_x1 stages, the right edge of the last stage
therefore carries Q8 on T1, Q4 on T2 and Q2 on T3.

In that tiling the buffer's Y and the first stage's Q each drive the CK of the
next stage and the TAP_IN of the stage after it. By the pin capacitances of the
Liberty files that ``make characterise`` wrote on 46b15fb, that is
31.02 + 13.65 = 44.7 fF on Y and Q and 42.5 fF on Y_N and Q_N at tt before any
wire, and the sums are above 40 fF at ss and ff as well. This is more than the
max_capacitance of 40 fF on the outputs of zc_buf_x1 and zc_div2_x1, so STA
flags both nets and extrapolates their delays beyond the tables.

A slice that drives a track breaks the incoming wire on it inside itself, so
two outputs never meet. zc_buf_x1 and zc_lsf_x1 end the incoming T1 and drive Y
on the right T1, and in zc_div2_x1 the incoming T1 stops at the clock input
while Q leaves on the right T1. Every slice has VBIAS at both edges, and a row
holds exactly one zc_bias to drive it.

Note that the abutment arrays are not checked against this table. Each array's
schematic is composed from a junction table written from the circuit and kept
apart from ``tech/slice.toml``, so that lvs compares the drawn junction with the
intended one.

Drawing on the template
-----------------------

zc_latch_x1 is the first cell drawn to the template and is 32.16 µm wide (67
steps of 0.48 µm). It is drawn by the latch core (``zocal/cells/latch_core.py``),
which draws one latch at an x offset and is shared with the flip-flop and the
divider. The tail (Nx=2) and the clock pair sit in the lower row, and the data
pair and the hold pair in the upper row. From left to right the columns are a
tap column, the data pair, a tap column, the hold pair, a tap column and the
Q_N output lane. The two devices of each upper pair share one ring at the 5.8 µm
pitch. The clock devices lie under QD2 and QH1, 7.68 µm apart, with separate
rings joined by pSD. The tail's last emitter lies under QD1, so its second
emitter moves every column to the right by one emitter pitch.

Metal1 carries the short device connections. The load pair (rppd, 1.2 µm by
1.12 µm) lies above the upper row, with one head of each load rising to the VCC
rail and the other dropping to its collector. The emitter resistor, two load
units in series, lies below the tail, and its free head drops to the VEE rail.

Metal2 carries the tracks. Q runs on local track 20 above the upper row, where
the QD2 load and the QH2 collector rise to it on Metal1. Q_N runs on local track
15 below the upper row, where the QD1 and QH1 collectors drop to it on lanes and
the QH2 base drops to it on Metal2. D and D_N enter on the data tracks at the
left edge, and Q and Q_N leave on the data tracks at the right edge. CK and CK_N
run through on the clock tracks and are tapped, VBIAS runs on track 12, and T1
to T3 pass through untouched. The emitter straps and the joins from each upper
pair to its clock device, and from the clock pair to the tail collector, are
drawn on Metal2 within the blocked tracks of the rows.

Metal3 carries vertical lanes 0.2 µm wide, each joining a Metal2 track to a
Via1 pad on a base or collector. D_N drops at the left keep-out to local track
21, which takes it to QD2, and D drops 1.92 µm further in to the QD1 base. The
clock lanes rise 0.48 µm either side of the middle tap column. The Q lane rises
1.92 µm right of QH2, and the Q_N lane rises at the right keep-out, so Q and Q_N
share neighbouring tracks only over the last 1.02 µm before their pins.

The three tap columns run from 2.3 µm to the top of the upper ring, and pSD
bridges each column to its neighbouring ring. Each column's Metal1 joins the
VEE rail and, through Via1, both VEE guard tracks.

Output and clock wiring
-----------------------

Every cell follows the two layout rules of the plan's Speed section. The two
wires of a differential output never run on neighbouring Metal2 tracks or
Metal3 lanes inside a cell, and a clock or other switching wire couples to both
wires of a pair alike (within 20% of the larger) or to each by less than 0.5 fF.
``make coupling`` checks both on every cell whose case table has a
``[coupling]`` table. The second rule is judged on the extracted netlist and the
first in the GDS, because a coupling capacitance does not show which tracks it
comes from. A stretch of Metal2 shorter than one track pitch counts as a via
landing, not a run.

The latch as first drawn ran Q and Q_N on tracks 20 and 21 and on output lanes
0.48 µm apart, and its CK lane ran 0.48 µm beside the D_N lane. Its extracted
netlist held 4.12 fF between Q and Q_N and 2.71 fF between CK and D_N (0.05 fF
to D). The redrawn latch holds 0.59 fF between Q and Q_N and at most 0.17 fF
between any clock or output wire and either wire of another pair.

Changes
-------

No number of the template changed while zc_latch_x1 was drawn. The first
``signoff run signoff/zocal.toml --only drc,lvs`` on the latch passed lvs and
failed drc on pSD.b (8 places) and EXTB.c (4 places), where the emitter
resistor and the loads came within 0.31 µm of the rings' pSD. Both were cured
inside the cell, by moving the emitter resistor 0.31 µm further below the lower
ring and the loads 0.02 µm further above the upper ring, so the template kept
its numbers.

The tail HBT went from Nx=1 to Nx=2 after the clock-crossing case of the
design review. This is a change of the cell, not of the template. It widens
the drawn content of every cell with a tail by one emitter pitch (1.85 µm),
and zc_latch_x1 grew from 30.72 µm to 32.64 µm.

After both changes ``signoff run signoff/zocal.toml`` passed drc (1 of 1
item), lvs (2 of 2), pex, lef, original and rebuilt on zc_latch_x1, and
``signoff run signoff/arrays.toml`` passed drc and lvs on the latch-beside-latch
array.
