Cells
=====

Every cell is a slice of the template in ``tech/slice.toml``. Every data pin is
a differential pair (D with D_N and so on), every cell has VCC, VEE and VBIAS
except where stated, and the tail sources of a row share the VBIAS track. The
edge table in the template gives the track of every pin at both edges of every
slice.

.. list-table::
   :header-rows: 1
   :widths: 18 34 16 16 16

   * - cell
     - function
     - inputs (class)
     - outputs (class)
     - state
   * - zc_latch_x1
     - D latch, transparent while CK is high
     - D (L0), CK (L1)
     - Q (L0)
     - drawn and characterised, with Liberty, Verilog and a datasheet
       (``doc/datasheets/zc_latch_x1.md``)
   * - zc_slice_empty
     - rails, taps and every track passed through
     - none
     - none
     - drawn, drc and lvs clean, judged by a bench in place of logic
   * - zc_dff_x1
     - master-slave flip-flop, rising edge
     - D (L0), CK (L1)
     - Q (L0)
     - drawn on two latch cores and characterised, with Liberty, Verilog
       and a datasheet
   * - zc_div2_x1
     - divide-by-2, flip-flop with Q_N fed to D
     - CK on T1 (L1)
     - Q on T1 (L1)
     - drawn on two latch cores and two followers and characterised, with
       Liberty, Verilog and a datasheet
   * - zc_buf_x1
     - CML buffer with a common-base pair and follower outputs
     - A on the clock pair (L1)
     - Y on T1 (L1)
     - drawn and characterised, with Liberty, Verilog and a datasheet
   * - zc_bias
     - bias reference with start-up
     - none
     - VBIAS
     - drawn, judged by its benches in place of logic, with a LEF and a
       datasheet (``doc/datasheets/zc_bias.md``)
   * - zc_and2_x1
     - two-level series-gated AND
     - A on the data pair (L0), B on T1 (L1)
     - Y on the data pair (L0)
     - not drawn
   * - zc_lsf_x1
     - level-shift follower, L0 to L1
     - A on the data pair (L0)
     - Y on T1 (L1)
     - not drawn
   * - zc_prescaler
     - zc_bias, input buffer, three zc_div2_x1 stages and end caps
     - CK (L1)
     - Q2, Q4, Q8 (L1)
     - not drawn

The open items of each cell are listed in ``signoff/pending``.

Track use at the edges
----------------------

A slice that drives a track draws nothing on that track at its left edge, so
the wire of the left neighbour stops at the boundary. zc_buf_x1 drives Y on
right T1 and leaves left T1 empty. zc_div2_x1 shifts the divider bus by one
pair: CK enters on left T1 and leaves again on right T2, TAP_IN enters on
left T2 and leaves on right T3, Q leaves on right T1, and left T3 is empty.
Inside zc_div2_x1 each bus wire runs on its own track with a free track on
both sides, because a bus pair on neighbouring tracks across the cell put
11.9 fF between CK and CK_N and held the top input frequency at ss to
24.5 GHz. Those two figures come from runs on a working copy of that layout
whose output was not kept.

Emitter followers
-----------------

Every follower that drives an L1 pin is an Nx=1 npn13G2 with a 3.2 kΩ rppd
pull-down (w 0.9 µm, l 10.95 µm). It carries 0.57 to 0.79 mA over the
corners at -40, 27 and 125 °C (rows ``buf_follower_current`` and
``div2_follower_current`` of ``signoff run signoff/zocal.toml`` on a25f3ba), so a lower pair that it drives keeps its tail's
forward V_BC under 0.40 V at the clock crossing. A 1.0 mA follower, which the
plan's 0.5 to 1.0 mA range allows, put that V_BC at 0.413 V at ss and
-40 °C.

Bias reference
--------------

zc_bias holds V_RE, not a current, so every tail of the row carries V_RE over
its own R_E. A delta-V_BE core (XQ1 at Nx=1 and XQ2 at Nx=8 with XR3 in its
emitter) draws a PTAT current through the upper resistor XRA of a V_BE
multiplier, whose transistor XQ3 shunts VBIAS through the diode XQC. VBIAS is
then a multiple of V_BE plus a PTAT term, and the tail's own V_BE is taken off
again at each tail, so V_RE has almost no temperature coefficient. The
reference is fed by an hv PMOS mirror (MP1, MP2) whose input current is set
by VBIAS through XQ4 and XRE4, so the feed does not follow VCC. XRG keeps the
V_CE of XQ4 under 1.40 V at 3.465 V.

The mirror loop can rest at zero current. The start-up device XQSU, whose
base sits on three diodes fed from VCC, pulls the mirror on while VBIAS is
low and is close to off once VBIAS is up. Without it V_RE stays at 0 V
through a supply ramp.

A tail whose bias lags the supply reached 2.50 V V_CE in the start-up study
(``python studies/review_cases/run.py``), against the 1.40 V limit, so
zc_bias must bring V_RE above 0.56 V before VCC passes 2.45 V on a ramp at
ff and 125 °C. The fastest ramp that the datasheet allows is 100 ns. On the
schematic with a full prescaler row's tail bases as load (``make
bias-study``, whose output is ``studies/bias_reference/results.md``),
V_RE holds 0.5805 to 0.5989 V over tt, ss and ff, -40 to 125 °C and 3.135 to
3.465 V, and reaches 0.5743 V (1 µs ramp) and 0.5771 V (100 ns ramp) when
VCC passes 2.45 V. On a 10 ns ramp V_RE is only 0.1926 V at that moment.

zc_bias is drawn 56.64 µm wide on the slice template. The lower HBT row holds
XQ4, XQ1, XQ2, XQ3 and XQC with their rings shared, and XRE4, XR1, XRA, XR3
and XRB lie under it, as the emitter resistors of a tail do. The upper row
holds XQSU and the diode stack XQS1 to XQS3. XRG and XRSE lie above the upper
row, and above them the mirror, MP1 and MP2 with an ntap1 between them in one
NWell and one ThickGateOx region. The gates are joined by a GatPoly bar under
the fingers, whose Metal1 also takes the drains of MP1. The four XRSB units
run as a serpentine in the top zone beside the mirror. Every pass track
crosses the cell untouched, and lanes from XR1, XQC, XQ4, XRSE and MP2 land
on the VBIAS track.

Every drawn length lies on the kit's 5 nm grid, because the kit's DRC flags
off-grid shapes. The schematic therefore gives XRG, XRE4 and XRA 3.505 µm,
XR3 0.720 µm, each XRSB 29.250 µm and XRSE 3.660 µm, and the figures above
come from ``make bias-study`` with these lengths. They moved V_RE by at most
0.1 mV against the first lengths of the study.

Rules for cells not yet drawn
-----------------------------

zc_prescaler states a maximum load for each of its outputs Q2, Q4 and Q8.
Q2 and Q4 also clock the next stage, so its logic, swing, delay and
toggle-rate rows run with all three outputs at that load together. Inside the
prescaler the buffer's Y and Q2 already carry a CK and a TAP_IN each, which is
more than the 40 fF Liberty max_capacitance before any outside load (Slice
template, section Slice edges). STA therefore flags those two nets and
extrapolates their delays, and the stated load of Q2 comes on top. Isolating
followers are added if those rows fail. At 20 GHz on Q2, a follower of
0.5 mA kept a swing of 250 mV or more into 25 fF and fell to 231 mV (tt) and
219 mV (ss) into 50 fF in the schematic study, with one latch clock input as
the next stage.
